# Reset charge in the other phase's aperture

Each slicer enters reset on the edge at which the other phase samples. Its drains and tail fall by about 1.7 V and the input pair's gate capacitance carries that charge through the input switch onto the shared input. In `slicer_offset` at tt without mismatch, with the lane's input network and both phases running, the four trip points sat 11.1 mV above the threshold at code 32, against 0.4 mV in `slicer` with one pair on a plain 50 ohm drive. After the calibration search they remained 0.9 to 7.3 mV high, because calibration ties each input to its own threshold and never sees the dump. At ss without mismatch the calibrated trip points reached 9.4 mV. Over four mismatch samples at tt they reached 18.1 mV, and in two of five mismatch samples at ss `slicer_timing` decided some 20 mV inputs wrong after calibration. With the other phase's clock stopped, a slicer of the first-cut pair at its calibrated code tripped 1.9 to 2.6 mV below the threshold, which is its own evaluation kick. These figures were read against the threshold source rather than the threshold node, which was still settling (see the note on thresholds still settling in the slicer benches).

## Cause

Read against the threshold node, the other phase's reset charge moves the trip points by 3 mV or less at tt without mismatch. There the trip points at code 32 are 4.6 to 7.8 mV with both phases running and 4.0 to 6.0 mV for phase a with clkb stopped. The larger error is the common-mode kick of a slicer's own evaluation. When the tail rises, both input gates of the sampling slicer jump by about 270 mV at tt, and each gate recovers through its own switch. The reference gate recovers through its always-on switch into the decoupled threshold. The input gate recovers through the input switch and the input network in mission mode, and through the calibration switch in calibration. Any difference between those two paths turns part of the common-mode kick into an offset that calibration can't see. With 1 um switches, a 2 % narrower input switch moved all four mission trip points by 3.0 mV at tt, so the random mismatch between the input and calibration switches alone spread the trimmed offsets over several mV in each sample. The decision of the other slicer of the same phase adds a kick of its own through the shared input, which depends on that slicer's decision.

## Wider switches and shorter trim varactors

With the input and reference switches 3 um wide, the switches' resistance falls by three and their mismatch in ohms by about five. The calibration switch is narrower, so that the input gate sees in calibration about the resistance that the input network adds in mission mode. The wider switches raised the trim step in `slicer` to 3.16 mV at ff, where the plan allows 3.0 mV, so the trim varactors, including the fixed and dummy units, are now 0.17 um long instead of 0.19 um.

| varactor length, `slicer`, schematic | step at ss | step at tt | step at ff | ss range above code 32 |
|---|---|---|---|---|
| 0.19 um | 2.02 mV | 2.58 mV | 3.16 mV | 57.5 mV |
| 0.17 um | 1.73 mV | 2.29 mV | 2.81 mV | 50.2 mV |
| 0.16 um | 1.64 mV | | 2.64 mV | 48.2 mV |
| 0.15 um | | | 2.46 mV | |

The 0.17 um row is the design with its 2.85 um calibration switch, and the others have a 2.8 um calibration switch, which moves none of these figures by more than 0.1 mV. At 0.17 um the ss range below code 32 is 57.2 mV, and settle in `slicer` at ss is 388.5 ps. A 0.16 um unit leaves the ss range 2.2 mV above the plan's 46 mV.

The calibration switch sets the mean of the trimmed offsets. With 0.19 um varactors, a 2.7 um calibration switch left the trimmed offsets of the sign-off's 10 samples at ss averaging +2.3 mV over the 40 slicers, and 2.6 mV per 0.1 um at ss moved them. With 0.17 um varactors and a 2.8 um calibration switch, sample 1 at ss reached 12.3 mV on lo_b, and the calibration switch is now 2.85 um.

| run, schematic, `slicer_offset` trimmed offsets | hi_a | lo_a | hi_b | lo_b |
|---|---|---|---|---|
| 1 um switches, tt | -1.9 | -7.6 | 5.1 | -1.1 |
| 3 um switches, 2.7 um calibration switch, tt | 4.4 | 1.4 | 3.4 | 1.7 |
| 1 um switches, ss | -1.8 | -13.6 | 12.1 | -3.7 |
| 3 um switches, 2.7 um calibration switch, ss | -4.7 | -2.6 | 2.6 | 5.9 |

Offsets are in mV against the threshold node at the sampling edge, all four rows with 0.19 um varactors and the kit's mismatch drawn from seed 1 in a plain ngspice run of the bench, which draws other values than the sign-off's sample 1.

`signoff sim ... slicer_offset --samples 10` gave these worst trimmed offsets on the schematic.

| corner | 0.19 um varactors, 2.8 um calibration switch | 0.17 um varactors, 2.85 um calibration switch |
|---|---|---|
| tt | 4.3 mV | 3.7 mV |
| ss | 10.9 mV | 9.8 mV |
| ff | 9.7 mV | 5.6 mV |

In the samples that come nearest the limit, the two slicers of one phase sit on opposite sides. Sample 5 at ss has hi_a at -9.8 mV and lo_a at +7.0 mV, and sample 1 has hi_a at +8.3 mV and lo_a at -7.5 mV. That is the other slicer's decision kick, since the bench trips both slicers of a phase near the same input and calibration ties each to its own threshold.

With the 0.17 um varactors and the 2.85 um calibration switch, `slicer_timing` at ss settled in 522.7 ps without mismatch, and in 4 of 5 mismatch samples it decided every input right. Sample 2 held 8 wrong decisions, which were first put down to the other slicer's kick. They were lo_a's, and came from the benches' calibration and the slicers' memory of their previous decision (design note "Calibration in the slicer benches"). The worst trimmed offsets in the table above were read with that earlier calibration.

## Attempts

| attempt | result |
|---|---|
| capacitors from the inverted clock onto both input gates, 2 to 4 um MIM | the net charge cancels, but the clock edge leads the drains, so the input shows a bipolar transient of the same peak-to-peak size |
| a 2 um clock-inverter PMOS, so that reset starts late and slowly | on an earlier sizing the trimmed trip points moved to -3.9 to +7.1 mV, with the phases on opposite sides |
| a separate weak inverter for the reset gates, 0.42 or 0.6 um PMOS | the dip disappears at tt, but `slicer_timing` at ss held 12 wrong decisions in 28 |
| reset from a NOR of the clock and a 0.5 um delayed copy | the same 12 wrong decisions at ss, and at tt trimmed trip points moved away from the threshold |
| all three switches 3 um, calibration switch equal | at tt with seed 1 the trimmed offsets spread over 2.7 mV instead of 12.7 mV but sat near -3 mV, and at ss with seed 1 lo_b stayed at -16.8 mV and `slicer_timing` decided 4 inputs wrong |
| all three switches 6 um | at ss with seed 1 lo_b at -18.0 mV, as with 3 um |
| 1.5 um MIM from each drain onto the opposite gate, with 3 um switches | at ss with seed 1 lo_b's mission trip point no longer followed its own trim code (-5.8 mV at codes 27 and 32), not taken further |
| 3 um switches with a 2.7 um calibration switch | at ss the worst of 10 samples was 10.9 mV, 3 samples above 10 mV |
| 3 um switches with a 2.8 um calibration switch, 0.19 um varactors | the worst of 10 samples was 10.9 mV at ss, and the trim step at ff was 3.16 mV |
| 0.17 um varactors with the 2.8 um calibration switch | at ss sample 1 reached 12.3 mV on lo_b, and the run was stopped after 3 samples |
| 0.17 um varactors with a 2.85 um calibration switch | trimmed offsets within 10 mV at tt, ss and ff, which is the design |

With the wider switches, the other slicer's decision kick reaches the input more strongly. At ss with seed 1 and equal 3 um switches, moving lo_b from code 32 to 27 moved lo_b's mission trip point by 26.5 mV and hi_b's by 8.5 mV. The narrower calibration switch does not remove that coupling.

A later reset start was not tried here. At ss the drains are still at 0.10 to 0.15 V when the next evaluation starts, so a reset that starts later needs stronger reset devices, which load the drains that the loop's settle time depends on.

# Calibration in the slicer benches

`slicer_timing` and `slicer_offset` trim the four slicers in the order of the sequencer's calibration ("Training sequencer", section Calibration). The calibration switch is closed, so each slicer's input is tied to its own threshold while the line, pad and termination stay on the input node as in mission mode. Both phases run for eight periods before the first trial code in `slicer_timing`, and `slicer_offset` calibrates after its untrimmed search, so the thresholds have settled (design note "Thresholds still settling in the slicer benches"). The hi slicers are trimmed first with the lo slicers at code 32, then the lo slicers. Each trial code takes the majority of the next decisions of the slicer under trim, and one more majority at the final code sets the bench's failure when an end code still points beyond the range, as cal_fail does. Phase a and phase b are trimmed in the same periods.

All steps run in one transient. The deck stops the transient after each decision, reads it, and sets the next code on the trim sources about 300 ps before the next sampling edge, while the slicer is in reset.

## Majority length

The sequencer takes 64 decisions a code. In a noiseless simulation the decisions at one code differ only through the slicer's memory of its previous decision, so a majority of three is used. A majority ends as soon as two decisions agree. The bench parameter `majority` sets the length, and `make slicer-majority-check CORNER=ss` runs `slicer_offset` with 3 and 64 decisions on the mismatch samples.

## The failing sample at ss

The earlier benches ran each trial code as its own transient from the operating point and read one decision at zero input about 1.3 ns after the first sampling edge, while the thresholds and the slicers' own nodes were still settling. In `slicer_timing` at ss, mismatch sample 2, that gave codes 32, 30, 18 and 25 (hi_a, lo_a, hi_b, lo_b), and lo_a decided 1 on three inputs 17.3 to 17.4 mV below its threshold, each time after it had decided 1. After a 0 it decided 0 on an input 18.2 mV below. The errors are lo_a's, not hi_b's.

Calibrated as above, the same sample's codes are 31, 32, 15 and 31, and no slicer decides an input wrong. The decisions were read from a plain ngspice run of the bench with signoff's header and `.spiceinit` for that sample.

The slicers keep a memory of their previous decision at ss. `slicer_offset` reads each slicer's trip point separately after a 0 and after a 1 (hysteresis, the first less the second), and in sample 2 at ss these differ by 8.4 to 19.2 mV. The trip after a 1 of lo_a at code 30 then lies near 17 mV below its threshold, which is the failure above. The memory is listed as an open item of the slicer cell.

## Trip points in `slicer_offset`

With the calibration switch open and both phases running, the input is set before each sampling edge to a level against that edge's threshold node, and the decision is read before the next edge. Each slicer's trip point is bracketed twice, after a 0 and after a 1, and a trial level goes halfway into a bracket that the present decisions lead to. Where the widest bracket of the phase is not reachable that way, an edge with the input 64 mV beyond both thresholds gives the slicers the previous decision it needs. The search stops when every bracket is narrower than 0.5 mV, and the bench fails when one is wider than 1 mV after 48 edges. The trip point is the mean of the two, and the untrimmed trip points at code 32 come from one bracket each.

The transient's time step is capped at 20 ps. The demux flip-flops, which load only d, are left out of this bench.

# Slicer memory of its previous decision

In mission mode a slicer's trip point depends on its previous decision. `slicer_offset` reads both trip points of every slicer against the threshold node at the sampling edge (design note "Calibration in the slicer benches"). The hysteresis is the trip point after a 0 less that after a 1, so it is positive where a slicer tends to repeat its last decision, as in `slicer` and the model's tables. The row slicer_memory holds its largest magnitude over the four slicers within 5 mV in every sample, and the trimmed offset is the worse of the two trip points (design review, cases L1 and M2).

## Results

All runs are `signoff sim signoff/lane.toml slicer_offset --corner c --samples 10` on the schematic, each slicer's hysteresis read in every sample. The latch-node reset NMOS are 1.68 um and the drain reset NMOS 0.84 um unless the row says otherwise.

| corner | hi_a | lo_a | hi_b | lo_b | hysteresis_max_mv, worst sample | offset_trimmed_mv |
|---|---|---|---|---|---|---|
| tt | -0.03 to 4.90 mV | -1.14 to 3.55 mV | -0.20 to 2.90 mV | -1.32 to 2.03 mV | 4.90 (sample 5) | 4.61 |
| ss | -2.57 to -0.26 mV | -2.46 to -0.56 mV | -2.42 to 0.10 mV | -2.87 to 1.13 mV | 2.87 (sample 9) | 3.89 |
| ff | -0.99 to 2.26 mV | -1.21 to 2.40 mV | -1.47 to 3.84 mV | -1.49 to 2.11 mV | 3.84 (sample 8) | 4.41 |

The same command on two other schematics gave these hysteresis ranges over the four slicers. The first was run before the trimmed offset became the worse trip point, so it has no offset beside it.

| schematic | tt | ss | ff |
|---|---|---|---|
| latch-node and drain reset 0.84 um | -0.7 to 4.2 mV | 6.7 to 19.2 mV | -1.5 to 4.5 mV |
| latch-node reset 1.68 um, drain reset 1.26 um | -1.72 to 5.01 mV, offset 9.41 mV | -1.92 to 3.59 mV, offset 3.80 mV | -1.60 to 4.63 mV, offset 8.35 mV |

The row is met at every corner, with 0.1 mV to spare at tt.

## Cause at ss

With 0.84 um latch-node resets, the reset at 105 C was still discharging the last winner at the next sampling edge, and the other latch node started below it (design review, case L1). The 1.68 um resets leave the latch nodes under 1 mV apart after either decision. The drains, still reset by 0.84 um, end the reset 6 to 12 mV further apart after one decision than after the other, and up to 27 mV above ground, in samples 2, 9 and 10 at ss with the clock inverter's output read as it falls through half the supply. A slicer at ss now leans slightly toward changing its decision (-2.9 to 1.1 mV).

Drain resets of 1.26 um clear the drains to 0.2 to 0.8 mV apart in sample 9, and take its largest hysteresis from 2.9 to 1.1 mV. Over 10 samples they raised the memory at tt and ff and the worst trimmed offset to 9.4 mV (second table), so the drains keep 0.84 um. An equaliser NMOS of 0.84 um between the two drains, tried earlier in a plain ngspice run of one sample at ss, raised the memory from 8.4 to 19.2 mV to 16.3 to 26.0 mV.

## Cause at tt and ff

Each slicer's q drives a transmission gate of its selector, which opens 80 ps after the sampling edge when the other phase's decision selects that slicer, and joins q to the retiming latch's node. q is pulled down by an NMOS whose gate is the latch node, so a step on q while the latch nodes still rise together reaches the latch node through that NMOS's gate-drain capacitance. The step depends on q and on the select, so the trip point follows the slicer's last decision and the other phase's.

Each change below was made alone in a plain ngspice run of the deck that the table's run wrote for the sample, with signoff's header and `.spiceinit`. The figures are the hysteresis of hi_a, lo_a, hi_b and lo_b, schematic.

| change | tt, sample 5 | ff, sample 8 | ss, sample 9 |
|---|---|---|---|
| none | 4.90, 3.55, 1.79, -0.56 | 1.83, 2.40, 3.84, 2.11 | -2.15, -1.96, -1.31, -2.87 |
| selectors driven from ideal copies of q, q loaded by 5 fF | -0.68, -0.61, -0.63, -0.64 | -0.46, -0.78, -0.87, -0.12 | -1.87, -1.50, -2.46, -2.08 |
| q pull-down gates driven from ideal copies of the latch nodes, 4.5 fF on each latch node | -0.16, -0.01, -0.22, -0.62 | -0.02, 0.13, 0.64, 0.52 | -1.66, -2.39, -1.42, -1.82 |
| select held at the hi slicers | 2.52, -1.00, 2.20, -1.50 | 2.71, -1.63, 2.82, -0.74 | |
| select held at the lo slicers | -1.13, 1.74, -1.30, 2.76 | -1.37, 1.90, -1.83, 1.66 | |
| line, pad and termination replaced by an ideal source | 1.20, -1.10, 1.74, 1.49 | | |
| thresholds from ideal sources | 1.65, 0.14, 1.72, -0.24 | | |
| varactor gates driven from ideal copies of their drivers | 1.14, 0.83, 1.94, -0.71 | | |
| drain reset 1.26 um | 2.06, 1.64, 2.14, -0.13 | 2.26, -0.58, 2.23, -0.78 | 1.09, -0.61, 0.48, -0.35 |

The selected slicer leans toward its last decision by 1.7 to 2.8 mV and the other slicer away from it by 0.7 to 1.8 mV. Kickback through the input and threshold networks, the varactor drivers and the drain reset each move the worst slicer of tt sample 5 by 3 to 4 mV, but only the two changes that cut the path from q to the latch node bring all four slicers within 0.9 mV at tt and ff. What remains with the selectors buffered, -0.1 to -0.9 mV, has the sign and size of q's own state through the same NMOS (design note "Hysteresis from the output keeper"). At ss neither change removes the drains' memory. The calibration switch was not tried alone, because tying it to its own source moves the calibration.

## Fix

The path lies in the output stage and the selector, which are not changed here. A mend must keep the selector's step on q off the latch nodes, for example by driving the selector from a buffered q or by opening its gates after the latch nodes have split, and it adds to the loop's decision time at ss_cold (design review, case L7). The reset devices keep their sizes. The drain reset at 1.26 um cost 4.5 ps of settle and 1.3 % of slicer energy at ss without mismatch (`slicer_timing`, 511.0 to 515.5 ps and 1.540 to 1.561 pJ/bit, plain ngspice runs of the deck of `signoff sim signoff/lane.toml slicer_timing --corner ss`), and was not kept.

## Effect on the trained h1

Training on the model centres h1 on the eye that the slicers' tables give, and those tables hold each slicer's hysteresis. A slicer that trips lower after a 1 lowers vth_hi's trip point exactly when vth_hi is selected, so the DAC must set a larger offset to put the effective threshold at half the post-cursor. With the 0.84 um latch-node resets the lane at ss trained on the model at delay 34 and h1 code 10, where half the post-cursor one UI after the decision instant (40.0 mV) is 7.93 of the DAC's 2.69 mV steps, so the DAC code sat 2.07 codes high while the eye was centred (`signoff sim signoff/lane.toml lane --corner ss`, which then carried 128 bits with no bit or selection error). The larger cause of that offset was that h1 was centred at the first pick's delay and kept after the delay moved (design note "h1 centring", section "h1 centred at the first pick's delay"). With h1 centred again at the trained delay, one lane on the ss tables of `make ber TARGET=1e-12 CORNER=ss` trains h1 code 8, 0.03 codes below half the post-cursor.

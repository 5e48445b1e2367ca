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

## Extracted pair

Every bench of the lane simulates the drawn pair through its merged extraction (design note "Slicer pair layout", section "Simulated netlist"). There the trip point follows the last decision more than on the schematic. The sign-off run of the lane at commit b419abe gave these figures for `slicer_offset`, extracted, 10 samples a corner.

| corner | hysteresis_max_mv, worst sample | offset_trimmed_mv, worst sample |
|---|---|---|
| tt | 5.45 (sample 8) | 5.93 (sample 6) |
| ss | 7.88 (sample 4) | 8.53 (sample 4) |
| ff | 15.17 (sample 6) | 16.25 (sample 6) |

In ss sample 4 slicer lo_a trims at code 63, the end of its range, and the run reports it. On the schematic at ff, after the loop was resized for ss_cold, the same bench gave 6.04 mV (sample 9, `signoff sim signoff/lane.toml slicer_offset --corner ff --samples 10 --schematic`). The schematic figures of section Results predate that resize.

### Cause

Each row below is a plain ngspice run of a copy of that sign-off run's `slicer_offset` deck for one sample, with the lane's `.spiceinit` of the same run beside it and one change made in its cells netlist or in the deck. Each copy ran as `nice -n 10 ngspice -b run.sp` in its folder, and the copies without a change give the sign-off run's figures to the last digit. The figures are the hysteresis of hi_a, lo_a, hi_b and lo_b in mV and the trim codes after calibration, extracted.

| change | ff, sample 6 | codes | tt, sample 8 | codes |
|---|---|---|---|---|
| none | 5.10, 0.88, 4.54, 15.17 | 38, 39, 32, 33 | 5.36, 5.45, 4.45, 0.39 | 35, 34, 47, 26 |
| selectors driven from ideal copies of q, q loaded by 5 fF | -0.45, -0.46, -0.96, -0.86 | 38, 40, 29, 33 | -0.79, -0.58, -1.12, -0.42 | 34, 34, 46, 26 |
| q pull-down gates driven from ideal copies of the sense latch nodes, 4.5 fF on each sense latch node | 0.07, -0.13, -0.35, -0.14 | 42, 44, 35, 38 | -0.80, 0.22, 0.03, -0.19 | 41, 40, 53, 32 |
| q pull-down 3 um | 2.54, 1.78, 2.61, -0.04 | 18, 20, 10, 13 | 1.67, 2.13, 1.07, 2.46 | 15, 16, 25, 6 |
| capacitors from clk to q, q_bar and set_bar removed | 2.51, 2.98, 13.25, 4.76 | 39, 40, 31, 34 | 5.30, 3.19, 3.30, 0.73 | 35, 35, 47, 26 |
| capacitors from q, q_bar, set_bar and reset_bar to the latch nodes removed | 2.46, 1.16, -0.92, 15.10 | 38, 39, 32, 33 | 5.36, 5.45, 3.91, 0.38 | 35, 34, 47, 26 |
| every capacitor on q and q_bar removed | 5.86, 3.80, 1.05, 0.69 | 39, 40, 31, 33 | 5.87, 4.89, 4.32, 1.05 | 35, 34, 47, 26 |
| capacitors from clk and the internal clock to the latch nodes removed | 1.33, 2.63, 3.65, -0.72 | 50, 53, 41, 46 | 3.50, 0.61, 3.90, 0.57 | 48, 49, 59, 38 |
| capacitors from the drains to the latch nodes removed | 2.95, -0.47, 2.65, 0.23 | 29, 30, 23, 23 | 2.85, -0.36, 2.80, 1.08 | 26, 25, 39, 19 |
| capacitors from the latch nodes to vdd and vss removed | 3.29, -1.40, 6.36, 4.88 | 27, 33, 17, 25 | 1.10, 2.40, 6.51, 4.36 | 24, 26, 33, 14 |
| every capacitor on the latch nodes removed | 3.11, 4.38, 5.46, -0.64 | 32, 33, 24, 27 | 0.63, 4.48, 4.77, 3.67 | 29, 29, 41, 21 |

The path is the schematic's (section "Cause at tt and ff"). The other phase's selector steps q after the sampling edge, and the step reaches the sense latch node through the gate-drain capacitance of q's 4.5 um pull-down. Cutting either end of that path leaves every slicer within 1.2 mV at both samples. The reference latch node has no such path, since the set inverter's NMOS, its counterpart, drains onto set_bar, which the selector does not reach.

No extracted capacitor carries the step. Removing the couplings of q, q_bar, set_bar and clk leaves the worst slicer between 5.3 and 15.1 mV. The worst slicer of ff sample 6 moves from lo_b to hi_b or hi_a with such small changes, because the step also depends on the select, which the trip point search leaves free. The latch nodes' capacitance sets how far the step moves the trip point. With all of it removed the two samples fall to 5.46 and 4.77 mV, the schematic's size. Each of the three groups removed alone moves the trim by 5 to 15 codes and takes ff sample 6 to 3.0 to 6.4 mV and tt sample 8 to 2.9 to 6.5 mV, so no one group is the cause.

A q pull-down of 3 um, as before the loop was resized for ss_cold, takes the two samples to 2.6 and 2.5 mV but moves the trim 18 to 22 codes down, because the two latch nodes' loads are no longer even (design note "Slicer loop at ss_cold", section Design).

### Candidate fix

A capacitor of 1.2 fF from q to the reference latch node puts the selector's step on both latch nodes alike, where the latch rejects it as common mode. A second capacitor of 1.2 fF from q_bar to the sense latch node gives the sense node the same load and the mirrored coupling, so the trim codes stay where they were. Both stand in each slicer of the pair. They were measured as ideal capacitors added to copies of the merged extraction and are not drawn.

Over the 10 samples of every corner, copies of the same sign-off run's decks with the capacitors added gave these figures, extracted. The ranges are over the four slicers and the 10 samples.

| corner | hysteresis, extracted | hysteresis with the capacitors | offset_trimmed_mv with the capacitors, worst sample |
|---|---|---|---|
| tt | -1.09 to 5.45 mV | -0.39 to 0.87 mV | 2.18 (sample 4) |
| ss | -7.88 to 0.23 mV | -7.98 to -1.03 mV | 8.46 (sample 4) |
| ff | -1.13 to 15.17 mV | -0.68 to 1.14 mV | 3.68 (sample 4) |

The loop at ss, from `signoff sim signoff/lane.toml slicer_timing --corner ss --samples 0 --out build/run/timing-ss` without mismatch and the same command with `--samples 5 -j 1 --out build/run/timing-ss5`, and plain ngspice runs of copies of their decks with the capacitors added:

| figure | extracted | with the capacitors |
|---|---|---|
| settle | 542.5 ps | 548.7 ps |
| settle in the 5 samples | 538.0 to 545.3 ps | 537.4 to 551.7 ps |
| slicer's part of it | 427.4 ps | 433.2 ps |
| setup slack | 221.6 ps | 215.7 ps |
| hold margin | 148.2 ps | 143.1 ps |
| slicer energy, both pairs, a bit | 2.058 pJ | 2.068 pJ |
| calibration codes, all four slicers | 37 | 37 |

Sample 4 trims slicer lo_a at code 63 with and without the capacitors, and its run exits with an error after printing its figures. At ss_cold the loop on the extracted pair is not closed (design note "Slicer loop at ss_cold", section "Extracted pair"). A copy of the deck of `signoff sim benches/crossed_corners.toml slicer_timing --corner ss_cold --samples 0` with the capacitors settled in 648.4 ps against 641.1 ps, with 90.6 ps of setup slack against 97.6 ps and 16 wrong selected decisions against 13.

With 0.8 fF in place of 1.2 fF ff sample 6 gives 1.00, -0.07, -0.62 and 0.71 mV and tt sample 8 gives 1.12, 0.64, 0.86 and 0.97 mV. With 1.6 fF they give 0.91, 1.59, -0.10 and -0.58 mV and 0.13, -1.47, 0.70 and 0.79 mV. The trim codes stay within 3 of the sign-off run's, so a drawn value a third off either way still holds every slicer within 1.6 mV in these two samples.

Other mends were measured the same way, each on ff sample 6, tt sample 8 and the loop at ss.

| change | ff, sample 6 | tt, sample 8 | codes, ff sample 6 | settle at ss |
|---|---|---|---|---|
| 1.2 fF from q to the reference latch node alone | -0.47, -0.45, -0.92, -1.08 | -0.59, 0.05, -0.50, -0.14 | 22, 24, 14, 17 | 546.7 ps, codes 18 |
| the same, 1.2 fF from the sense latch node to vss | -0.48, -1.09, -1.26, -0.98 | -0.38, -1.01, -0.98, -0.06 | 38, 39, 30, 33 | 553.2 ps |
| q pull-down 3 um | as in section Cause | | | 548.1 ps, codes 10 |
| q pull-down 3 um, set inverter NMOS 2.67 um | 2.05, 2.15, 1.25, 1.55 | 2.20, -0.10, 3.02, 0.34 | 36, 39, 28, 31 | 560.5 ps |
| q buffered by two inverters, 2/1 and 6/3 um, before the selector | -0.31, -0.29, -0.42, -0.71 | -0.24, -0.51, -0.33, -0.62 | 38, 40, 29, 33 | 680.5 ps |

The buffers were added as devices of the deck after every other instance, so that the mismatch of the others is drawn as before, with 1 fF between the two inverters and no other wiring. Larger buffers settled in 642.9 ps (3/1.5 and 16/8 um), 623.7 ps (4/2 and 12/6 um) and 606.1 ps (6/3 and 16/8 um), all above the specification's 600 ps. With the capacitor from q alone the trim at ss sits 19 codes low, and the pull-down of 3 um alone 27 codes low.

### At ss

The memory at ss has the other sign, and cutting the selector's path does not remove it. Over the 10 samples it leans toward changing the decision, and ss sample 4 stays the worst with the capacitors, its lo_a again at code 63. Buffering q before the selector took that sample to -6.27, -9.30, -4.76 and -4.51 mV. Its path was not traced here. On the schematic section "Cause at ss" found it in the drains' reset.

### Not run

The capacitors are in neither the schematic nor `layout/rx_slicer_pair.py`, so neither changes here. A drawn version might run q's track beside the reference latch node's and q_bar's beside the sense node's for the length that extracts to 1.2 fF, which was not tried. Not run with the capacitors: extraction, LVS and the pair's sign-off, the `slicer`, `slicer_aperture` and `pair_decision` benches, and the lane bench at ss, whose mission trip deck stops on slicer lo_b.

### At ss in the lane

At ss the extracted slicers lean toward changing their decision, the other way from tt and ff (slicer bench hysteresis -2.9 mV at ss against -0.8 mV on the schematic). With the input held at a trip point they decide 1, 0, 1 in turn, as the echoed decisions of slicer_timing's calibration at ss showed. In the lane bench's mission trip deck this makes slicer lo_b decide both ways over 75.6 to 78.1 mV of the input ramp, wider than the 2 mV that the trip measure accepts, so the lane bench at ss stops before its transient (clean-clone run of b419abe, `build/signoff/lane/spec/lane/ss/command.log`). The trip measure's 2 mV stays, because a wider band would hide this memory from the lane's own figures. The path of the memory at ss is not traced.

## Effect on the trained h1

Training on the model centres h1 on the eye that the slicers' tables give, and those tables hold each slicer's hysteresis. A slicer that trips lower after a 1 lowers vth_hi's trip point exactly when vth_hi is selected, so the DAC must set a larger offset to put the effective threshold at half the post-cursor. With the 0.84 um latch-node resets the lane at ss trained on the model at delay 34 and h1 code 10, where half the post-cursor one UI after the decision instant (40.0 mV) is 7.93 of the DAC's 2.69 mV steps, so the DAC code sat 2.07 codes high while the eye was centred (`signoff sim signoff/lane.toml lane --corner ss`, which then carried 128 bits with no bit or selection error). The larger cause of that offset was that h1 was centred at the first pick's delay and kept after the delay moved (design note "h1 centring", section "h1 centred at the first pick's delay"). With h1 centred again at the trained delay, one lane on the ss tables of `make ber TARGET=1e-12 CORNER=ss` trains h1 code 8, 0.03 codes below half the post-cursor.

# Slicer pair layout

`layout/rx_slicer_pair.py` draws rx_slicer_pair in KLayout's Python module, layer by layer, and writes `build/layout/rx_slicer_pair.gds` (`make layout`). Each device's width, finger count and length stand in one table at the top of the script. `signoff/slicer_pair.toml` checks the drawing (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction) and holds one row on the block alone, and `signoff/lane.toml` names the GDS, so every bench of the lane simulates the extracted pair.

## Floorplan

The two slicers are mirror images about a vertical clock axis, the hi slicer on the left. The clk input runs up the axis on metal3. The calibration inverter, which both slicers share, sits astride the axis at the bottom. Each half is a stack of device rows. A row's devices have their gates joined by a poly bar on one side and their diffusions strapped by metal1 on the other. Between two rows a channel of horizontal metal2 tracks takes the diffusion nets of one row and the gate nets of the next, and metal3 risers at fixed places join a net's tracks in different channels. Some rows are drawn upside down so that the nets that must be short share one channel.

| row, bottom up | devices | ring |
|---|---|---|
| 1 | trim line drivers, NMOS and PMOS | |
| 2 | clock inverter NMOS, input, calibration and reference switches | |
| 3 | clock inverter PMOS, tail | n-tap, vdd |
| 4 | input pair, first row | n-tap, vdd |
| 5 | input pair, second row, upside down | n-tap, vdd |
| 6 | reference side's trim varactors, upside down | |
| 7 | sense side's varactors | |
| 8 | latch PMOS in their own wells, latch NMOS, latch and drain resets | p-tap, vss |
| 9 | SR latch inputs, set precharge | |
| 10 | SR latch outputs and keepers | |

The two varactor rows face each other across one channel, which holds only the drains' tracks. The risers of the input pair's gates, the tail, the drains and the latch nodes stand in a strip between the axis and the devices, so that no riser of one side runs over a device or beside the clock. The clock's riser stands beyond the devices.

## Matching

| part | arrangement |
|---|---|
| input pair | each side's four 4 um fingers in two rows, reference-reference-sense-sense above sense-sense-reference-reference, common-centroid; a dummy finger at each end of each row, its gate and both diffusions on the tail, which LVS drops |
| trim varactors | one unit (0.42 by 0.17 um) a finger as in the schematic, bit 5 nearest the axis; the sense side's row is the reference side's row mirrored about their channel, finger for finger |
| slicers | mirrored about the clock axis, so the clock reaches both along equal paths |
| guard rings | an n-tap ring on vdd around the tail and the input pair, a p-tap ring on vss around the latch and its resets, each strapped to its supply's riser |

## Check figures

Sizes are the schematic's after the timing and memory branches' settled sizes, with the latch nodes' wiring balanced (section Failures met). Node capacitances are the wiring that `signoff extract signoff/slicer_pair.toml rx_slicer_pair` adds to each node, summed over the extracted netlist's capacitors, hi slicer (the lo slicer's are equal).

| figure | value | run |
|---|---|---|
| area | 7966 um2 | `signoff run signoff/slicer_pair.toml`, figure rx_slicer_pair.area_um2 |
| wiring capacitance, all nets | 753.7 fF | the same run, figure rx_slicer_pair.wiring_fF |
| DRC errors, KLayout deck and Magic's full rules | 0, 0 | the same run |
| LVS | match | the same run |
| drain nodes, sense and reference | 28.8, 29.4 fF | signoff extract |
| latch nodes, sense and reference | 18.0, 17.7 fF | signoff extract |
| tail, clock | 30.9, 22.9 fF | signoff extract |
| q, q_bar | 14.2, 12.0 fF | signoff extract |

The schematic's estimates that the extraction replaced were 2.5 fF on each drain, 1 fF on each latch node, 1.5 fF on the tail, 2 fF on q and 1.2 fF on q_bar.

The row pair_decision_time times the sampling edge at the pair's clock pin to q at half the supply, with 20 mV at the pad to either side of each threshold, after each slicer is trimmed with its input on its own threshold (`benches/pair_decision.sp`).

| corner | extracted | schematic | trimmed codes hi, lo, extracted | schematic |
|---|---|---|---|---|
| tt | 379.6 ps | 254.7 ps | 32, 32 | 30, 30 |
| ss | 452.7 ps | 314.9 ps | 32, 32 | 31, 31 |
| ff | 284.6 ps | 188.2 ps | 32, 31 | 30, 30 |

Extracted figures are from `signoff run signoff/slicer_pair.toml`, schematic ones from `signoff sim signoff/slicer_pair.toml pair_decision --corner c --schematic`.

The lane's loop bench at ss, `signoff sim signoff/lane.toml slicer_timing --corner ss`, on the extracted pair (nominal, then 5 mismatch samples), and with `--schematic`:

| figure | extracted | schematic | limit |
|---|---|---|---|
| settle | 611.0 ps, samples 600.6 to 619.6 | 441.8 ps | at most 600 |
| slicer's part of it | 494.4 ps | 331.2 ps | |
| setup slack | 196.8 ps, samples 180.9 to 220.2 | 353.0 ps, samples 339.2 to 357.4 | above 0 |
| calibration codes, hi a, lo a, hi b, lo b | 40, 39, 40, 39 | 32, 32, 32, 32 | 0 to 63 |
| selection errors | 0 | 0 | 0 |

On the extracted pair the bench's calibration ran past its transient without mismatch and in 3 of the 5 samples, so those runs exit with an error after printing their figures and latch_setup gets no value.

## Simulated netlist

Magic extracts every finger and every trim varactor unit as a transistor of its own, 448 in the pair against the schematic's 101 instances, and ngspice evaluates each one. On that netlist one table build of the model at tt took 978 CPU seconds against 352 on the schematic, its offset deck 359 against 60 (`signoff sim signoff/lane.toml lane --corner tt` on the first drawn layout, stopped after the build). `layout/merge_parallel.py` therefore writes Magic's extraction (`signoff extract signoff/slicer_pair.toml rx_slicer_pair`) again with each set of parallel transistors of one model, size and set of nets as one instance with `mult` and `m`. The set's junction areas and perimeters are shared out over its devices, every capacitor stays, and the kit's mismatch takes the set's whole width from `mult`, as the schematic's instances do. The pair then has 102 instances. `make layout` writes it to `build/layout/rx_slicer_pair_merged.spice`, and `signoff/lane.toml` names it as the pair's extracted netlist, which signoff matches against the schematic before any bench uses it. `slicer_timing` at ss on it took 83 CPU seconds (`signoff sim signoff/lane.toml slicer_timing --corner ss --samples 0`).

## Failures met

| failure | cause | fix |
|---|---|---|
| mcon.2 and ct.2, 4,528 errors | contacts stacked at the licon pitch of 0.34 um, under mcon's 0.19 um spacing | contacts at 0.36 um |
| LVS, two PMOS too many in each slicer | dummy fingers with the gate on vdd and both diffusions on the tail are not shorted devices, so LVS kept them | the dummy's gate on the tail as well |
| diff/tap.9, nwell.2a, licon.10 beside the n-tap ring | varactors placed in a ring row fell inside the ring and its n-well | devices outside a ring start past the ring's far side |
| licon.4 | one npc strip along the whole row crossed the ring's contacts | npc over each device's gate contacts only |
| nsdm.1, 0.35 um | an n-tap's implant and the next NMOS's implant drawn apart | one implant over each run of devices and taps that need the same one |
| licon.2 at two ring corners | a horizontal band's last contact came within 0.17 um of the side's contacts | band contacts stop 0.63 um short of the far side |
| drains 38 to 41 fF and latch nodes 15 to 18 fF in the first two floorplans | one tall stack with the varactors far from the drains, then the varactors beside the pair and the latch, with tracks 0.16 um apart | rows upside down where two rows share nets, the varactors in two rows about one channel with one gate bar each, tracks 0.28 um apart: drains 29 fF, latch nodes still 17 to 18 fF |
| sense input 3.06 fF to the clock against 0.44 fF for the reference input | the clock's riser ran beside the sense gate's riser for 29 um | the clock's riser beyond the devices, the inner risers apart from the devices |
| decisions that the row's bench called wrong, on the schematic too | the bench changed the input 90 ps before the sampling edge, and once that was moved, read the level 600 ps after the edge, where the next level stood | levels change 400 ps after each sampling edge and are read at the edge |
| the extracted pair trimmed at codes 40 to 43 in its bench where the schematic trims at 30, and at 53 and 54 in slicer_timing at ss, where mismatch took 7 of 20 slicers to code 63 | the sense latch node carried 1.4 fF more wiring than the reference one, its tracks running 1.4 um further each to its riser; a copy of the extracted netlist without the latch nodes' capacitors trims at 30, one without the drains' still at 41 | the reference latch node's longest track runs 11 um further, which takes both nodes to 18 fF and the trim to codes 31 and 32 |

A variant with four varactor units a finger was tried while the bench still had that error, so its failing run says nothing. The drawing keeps one unit a finger, so that each unit is simulated at the schematic's width. Balancing the drains instead (the sense drain 0.86 fF heavier) moved the code the wrong way, from 41 to 45.

## Open

The loop misses its 600 ps at ss on the extracted pair by 11.0 ps, and slicer_timing's calibration needs more decisions than its transient holds there, trimming 7 and 8 codes above the schematic's where the pair's own bench trims 1 or 2 above. The wiring on the drains and latch nodes is ten to eighteen times the schematic's estimate, and the latch nodes' 18 fF did not fall with any floorplan tried. Before the balance, at tt, the latch nodes' wiring alone cost 75 ps of the pair's decision time and the drains' 42 ps (the row's bench at tt on copies of the extracted netlist without those capacitors, outside sign-off: 378.0 ps with all, 302.8 without the latch nodes', 335.9 without the drains', 246.5 without any).

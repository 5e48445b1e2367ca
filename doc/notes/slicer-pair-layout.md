# Slicer pair layout

`layout/rx_slicer_pair.py` draws rx_slicer_pair in KLayout's Python module, layer by layer, and writes `build/layout/rx_slicer_pair.gds` (`make layout`). Each device's width, finger count and length stand in one table at the top of the script. `signoff/slicer_pair.toml` checks the drawing (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction) and holds one row on the block alone, and `signoff/lane.toml` names the GDS, so every bench of the lane simulates the extracted pair.

## Floorplan

The two slicers are mirror images about a vertical clock axis, the hi slicer on the left. The clk input runs up the axis on metal3. The calibration inverter, which both slicers share, sits astride the axis at the bottom. Each half is a stack of device rows. A row's devices have their gates joined by a poly bar on one side. On the other side each contacted diffusion column is strapped in li, and metal1 leaves it from its contact nearest the channel, so that neighbouring columns do not face each other in metal1 along the whole finger. Between two rows a channel of horizontal metal2 tracks takes the diffusion nets of one row and the gate nets of the next, and metal3 risers at fixed places join a net's tracks in different channels. Some rows are drawn upside down so that the nets that must be short share one channel.

| row, bottom up | devices | ring |
|---|---|---|
| 1 | trim line drivers, NMOS and PMOS | |
| 2 | clock inverter NMOS, input, calibration and reference switches | |
| 3 | clock inverter PMOS, tail | n-tap, vdd |
| 4 | input pair, first row | n-tap, vdd |
| 5 | input pair, second row, upside down | n-tap, vdd |
| 6 | reference side's trim varactors, upside down | |
| 7 | sense side's varactors | |
| 8 | latch, its resets and the drain resets | p-tap, vss |
| 9 | the latch nodes' loads: SR latch inputs and q pull-downs | |
| 10 | SR latch outputs, keepers, set precharge | |

The two varactor rows face each other across one channel, which holds only the drains' tracks. The varactor rows' gate bars meet their tracks on the slicer's centre line, the input pair's centre line.

Rows 8 and 9 are centred on that line, and each is its own mirror image with the sense half toward the clock axis. Row 8, from the centre out on each side:

| place | device | drain at | gate |
|---|---|---|---|
| centre | both latch NMOS in one diffusion | between each device's two fingers | |
| next | latch reset | its inner end | clock |
| next | latch PMOS in a well on its own drain node | between its two fingers | |
| next | the well's n-tap | | |
| end | drain reset | its inner end | clock |

Row 9 holds each latch node's three loads at mirrored places, from the outside in the q pull-down and the reset inverter's NMOS and PMOS on the sense side and the set inverter's NMOS, the q_bar pull-down and the set inverter's PMOS on the reference side, with the PMOS's n-tap on the centre line. The set precharge stands in row 10, so that no clk track runs between rows 8 and 9 past the sense node's loads alone.

A latch node has one metal2 track between rows 8 and 9, met from below by the latch's drains and from above by its loads' gates, and one track below row 8 for the latch gates. A metal3 riser joins the two. Below row 8 the clock's track lies next to the row and the sense node's furthest from it.

| riser | place from the slicer's centre line |
|---|---|
| tail | on it |
| latch nodes | 0.43 um either side, sense toward the axis |
| drains | 1.15 um either side, sense toward the axis |

The risers of the input pair's gates stand in a strip between the axis and the devices, and the clock's riser beyond the devices.

## Matching

| part | arrangement |
|---|---|
| input pair | each side's four 4 um fingers in two rows, reference-reference-sense-sense above sense-sense-reference-reference, common-centroid; a dummy finger at each end of each row, its gate and both diffusions on the tail, which LVS drops |
| trim varactors | one unit (0.42 by 0.17 um) a finger as in the schematic, bit 5 nearest the axis; the sense side's row is the reference side's row mirrored about their channel, finger for finger |
| slicers | mirrored about the clock axis, so the clock reaches both along equal paths |
| latch | row 8 mirrored about the slicer's centre line and row 9 at mirrored places, each node on one shared track and one riser mirrored with the other's; no wire added to balance them |
| guard rings | an n-tap ring on vdd around the tail and the input pair, a p-tap ring on vss around the latch and its resets, each strapped to its supply's riser |

## Check figures

Sizes are the schematic's after the timing and memory branches' settled sizes. Node capacitances are the wiring that `signoff extract signoff/slicer_pair.toml rx_slicer_pair` adds to each node, summed over the extracted netlist's capacitors, hi slicer (the lo slicer's are equal).

| figure | value | run |
|---|---|---|
| area | 7918 um2 | `signoff run signoff/slicer_pair.toml`, figure rx_slicer_pair.area_um2 |
| wiring capacitance, all nets | 678.0 fF | the same run, figure rx_slicer_pair.wiring_fF |
| DRC errors, KLayout deck and Magic's full rules | 0, 0 | the same run |
| LVS | match | the same run |
| drain nodes, sense and reference | 23.6, 24.4 fF | signoff extract |
| latch nodes, sense and reference | 8.9, 9.1 fF | signoff extract |
| tail, clock | 17.9, 21.0 fF | signoff extract |
| q, q_bar | 12.1, 11.8 fF | signoff extract |

The schematic's estimates that the extraction replaced were 2.5 fF on each drain, 1 fF on each latch node, 1.5 fF on the tail, 2 fF on q and 1.2 fF on q_bar.

The row pair_decision_time times the sampling edge at the pair's clock pin to q at half the supply, with 20 mV at the pad to either side of each threshold, after each slicer is trimmed with its input on its own threshold (`benches/pair_decision.sp`).

| corner | extracted | schematic | trimmed codes hi, lo, extracted | schematic |
|---|---|---|---|---|
| tt | 331.8 ps | 254.7 ps | 34, 35 | 30, 30 |
| ss | 404.7 ps | 314.9 ps | 37, 37 | 31, 31 |
| ff | 251.0 ps | 188.2 ps | 34, 35 | 30, 30 |

Extracted figures are from `signoff run signoff/slicer_pair.toml`, schematic ones from `signoff sim signoff/slicer_pair.toml pair_decision --corner c --schematic`.

The lane's loop bench on the extracted pair (nominal, then 5 mismatch samples) at ss, `signoff sim signoff/lane.toml slicer_timing --corner ss`, and at ss_cold, `signoff sim benches/crossed_corners.toml slicer_timing --corner ss_cold`. The schematic's figures at ss are from the first command with `--schematic`.

| figure | ss, extracted | ss, schematic | ss_cold, extracted | limit |
|---|---|---|---|---|
| settle | 546.1 ps, samples 539.9 to 549.0 | 441.8 ps | 641.1 ps | at most 600 |
| slicer's part of it | 430.9 ps | 331.2 ps | 528.5 ps | |
| setup slack | 218.1 ps, samples 202.7 to 234.7 | 353.0 ps, samples 339.2 to 357.4 | 97.5 ps | above 0 |
| calibration codes without mismatch, hi a, lo a, hi b, lo b | 39, 39, 39, 39 | 32, 32, 32, 32 | 35, 35, 35, 35 | 0 to 63 |
| calibration codes in the samples | 19 to 57 | | not run | 0 to 63 |
| selection errors | 0 | 0 | 13 | 0 |

At ss the bench's calibration ran past its transient without mismatch (89 decisions) and in sample 2, so those runs exit with an error after printing their figures, and settle, latch_setup and latch_hold get no value in the command's own rows. At ss_cold the run has no mismatch samples. Its calibration ended in 70 decisions, but 13 selected decisions were wrong (3 from hi a, 3 from lo a, 2 from hi b), so it exits with an error too. On the schematic the same command gives 544.1 ps and 188.6 ps of setup slack (design note "Slicer loop at ss_cold", section Results). The drawing before the mirrored latch, run the same way from a copy of the configuration that named its GDS, outside sign-off, settled in 701.6 ps with -65.8 ps of setup slack, trimmed at codes 31, 32, 32, 32 and made 9 wrong selected decisions, so the wrong decisions at ss_cold predate this drawing.

## Simulated netlist

Magic extracts every finger and every trim varactor unit as a transistor of its own, 448 in the pair against the schematic's 101 instances, and ngspice evaluates each one. On that netlist one table build of the model at tt took 978 CPU seconds against 352 on the schematic, its offset deck 359 against 60 (`signoff sim signoff/lane.toml lane --corner tt` on the first drawn layout, stopped after the build). `layout/merge_parallel.py` therefore writes Magic's extraction (`signoff extract signoff/slicer_pair.toml rx_slicer_pair`) again with each set of parallel transistors of one model, size and set of nets as one instance with `mult` and `m`. The set's junction areas and perimeters are shared out over its devices, every capacitor stays, and the kit's mismatch takes the set's whole width from `mult`, as the schematic's instances do. The pair then has 102 instances. `make layout` writes it to `build/layout/rx_slicer_pair_merged.spice`, and `signoff/lane.toml` names it as the pair's extracted netlist, which signoff matches against the schematic before any bench uses it. `slicer_timing` at ss on it took 83 CPU seconds (`signoff sim signoff/lane.toml slicer_timing --corner ss --samples 0`).

## Extracted against schematic

The same benches on the schematic, which has no wire loads once the pair is drawn, and on the merged extraction. Extracted figures are from the clean-clone sign-off run of b419abe unless the row says otherwise, schematic figures from `signoff sim signoff/lane.toml BENCH --corner c --schematic`. The slicer bench drives one pair from a 50 ohm source with 20 mV about each trip point and no mismatch, and slicer_offset reads trip points in mission mode through the lane's input network with 10 mismatch samples.

| figure | corner | schematic | extracted |
|---|---|---|---|
| decision time, slicer bench | tt | 264.3 ps | 337.7 ps |
| decision time, slicer bench | ss | 322.7 ps | 405.8 ps |
| decision time, slicer bench | ff | 201.6 ps | 264.1 ps |
| sampling edge to settled selected decision, slicer_timing | ss | 441.9 ps | 542.5 ps |
| retiming latch setup slack, slicer_timing | ss | 307.9 ps | 221.6 ps |
| offset of the hi slicer at code 32, slicer bench | tt | -6.50 mV | -8.61 mV |
| offset of the hi slicer at code 32, slicer bench | ss | -6.68 mV | -5.51 mV |
| offset of the hi slicer at code 32, slicer bench | ff | -10.84 mV | -14.00 mV |
| hysteresis, slicer bench | tt | -0.47 mV | -0.23 mV |
| hysteresis, slicer bench | ss | -0.82 mV | -2.93 mV |
| hysteresis, slicer bench | ff | 0 mV | -0.47 mV |
| largest hysteresis of 10 samples, slicer_offset | ff | 6.04 mV | 15.17 mV |
| kickback, the input's largest move from its 50 ohm source over a decision, slicer bench | tt | 40.8 mV | 30.7 mV |
| input capacitance in reset at 100 MHz, slicer bench | tt | 39.4 fF | 62.4 fF |
| energy a decision, slicer bench | tt | 0.827 pJ | 1.202 pJ |
| energy a decision, slicer bench | ss | 0.771 pJ | 1.097 pJ |
| energy a decision, slicer bench | ff | 0.924 pJ | 1.341 pJ |
| slicer energy a bit, both pairs, slicer_timing | ss | 1.482 pJ | 2.058 pJ |

The kickback and the input capacitance on the extracted pair are from `signoff sim signoff/lane.toml slicer --corner tt`, since the kickback figure was added to the bench after that sign-off run. The drawn wiring adds about a quarter to the decision time and two fifths to the energy. The extracted input carries 23 fF more capacitance, the likely reason that its kickback is smaller, which was not isolated.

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
| the extracted pair trimmed at codes 40 to 43 in its bench where the schematic trims at 30, and at 53 and 54 in slicer_timing at ss, where mismatch took 7 of 20 slicers to code 63 | the sense latch node carried 1.4 fF more wiring than the reference one, its tracks running 1.4 um further each to its riser; a copy of the extracted netlist without the latch nodes' capacitors trims at 30, one without the drains' still at 41 | the reference latch node's longest track ran 11 um further, which took both nodes to 18 fF and the trim to codes 31 and 32, until the mirrored latch replaced it |
| latch nodes 18 fF, drains 29 fF and the tail 31 fF, and the loop 11.0 ps over its 600 ps at ss | the latch nodes' risers stood 5 to 7 um beyond the nearest latch device, each latch node ran three tracks in two channels out to them, the 11 um balance wire sat on one node, and every diffusion column carried metal1 along its whole finger beside its neighbours | rows 8 and 9 centred on the slicer's centre line and mirrored, the risers beside that line, one shared track per latch node between rows 8 and 9, both latch NMOS in one diffusion, columns strapped in li with metal1 from the contact nearest the channel, the balance wire taken out: figures in section Check figures |
| via.1a_b, 8 errors | on a shared track a via from below and one from above stood 115 nm apart and merged into one long via | one via where two would overlap, the metal1 of both reaching it |
| after the mirror, trim codes 52 and 53 at tt and 61 and 62 at ss in the pair's bench | the clock's track lay between the two latch tracks below row 8, and the sense node's gate verticals crossed it alone: 0.80 fF from the sense node to the clock against 0.68 fF from the reference node. A copy of the extracted netlist without the latch nodes' capacitors trimmed at 28 at tt, one without the drains' at 42 (outside sign-off). With the clock's track furthest from the row it was 0.73 against 0.41 fF and codes 59 and 61 at tt, 63 at ss | the clock's track next to the row, beyond both latch tracks: 0.52 fF from the sense node to the clock and 0.77 fF from the reference node |
| LVS shorts with row 8 upside down, and with the shared tracks next to row 8 | the loads' gate verticals then came down past the latch row's own verticals at the same places | row 8 upright and the shared tracks beyond the row's other nets |

A variant with four varactor units a finger was tried while the bench still had that error, so its failing run says nothing. The drawing keeps one unit a finger, so that each unit is simulated at the schematic's width. Balancing the drains instead (the sense drain 0.86 fF heavier) moved the code the wrong way, from 41 to 45.

## Trim step on the extracted pair

Each drain carries about 24 fF of wiring against the schematic's 2.5 fF estimate (section Check figures). The trim varactors sit on the same node, so the wiring dilutes every unit's share of the drain's capacitance, and the extracted pair's step and range fall below the schematic's. At tt the extracted pair gives a 1.46 mV step and 44.9 mV above code 32, against 2.46 and 74.1 mV on the schematic (`signoff sim signoff/lane.toml slicer --corner tt`, then with `--schematic`).

Larger units were tried on the extracted pair, the same size in the schematic and in the script's table, each run with `signoff sim signoff/lane.toml slicer --corner c`. Hysteresis is the bench's figure hysteresis_hi_mv, the trip point at code 32 after a zero less that after a one.

| unit, W by L | corner | step | range above code 32 | range below code 32 | hysteresis |
|---|---|---|---|---|---|
| 0.42 by 0.17 um | ss | 1.05 mV | 30.8 mV | -35.5 mV | -2.9 mV |
| 0.84 by 0.17 um | tt | 1.79 mV | 52.6 mV | -63.0 mV | -1.8 mV |
| 0.84 by 0.17 um | ss | 0.94 mV | 19.9 mV | -38.0 mV | -11.8 mV |
| 0.84 by 0.17 um | ff | 2.31 mV | 71.0 mV | -79.3 mV | -0.5 mV |
| 0.42 by 0.25 um | tt | 2.23 mV | 66.6 mV | -75.7 mV | -0.5 mV |
| 0.42 by 0.25 um | ss | 1.49 mV | 38.0 mV | -54.5 mV | -5.9 mV |
| 0.42 by 0.25 um | ff | 2.72 mV | 83.9 mV | -93.1 mV | -0.4 mV |
| 0.42 by 0.28 um | tt | 2.40 mV | 71.4 mV | -82.9 mV | -0.6 mV |
| 0.42 by 0.28 um | ss | 1.52 mV | 36.2 mV | -57.6 mV | -7.0 mV |
| 0.42 by 0.28 um | ff | 3.003 mV | 91.5 mV | -102.2 mV | -0.4 mV |

A wider unit adds inversion and overlap capacitance alike, and at tt the step gains only a fifth for twice the width. A longer unit adds mostly inversion capacitance and does better, but the longer gate bar adds wiring too, 26.3 fF on the reference drain at 0.25 um (the merged extraction's capacitors summed). At ss every larger unit deepens the slicer's memory, and the range above code 32 is larger at 0.25 um than at 0.28 um. The step at ff is 1.8 times that at ss with 0.25 um units and 2.0 times with 0.28 um units, the whole width of the row's window, so no length meets the step row at both ss and ff with any margin. The 46 mV range above code 32 at ss is not reached at any size tried. The drawing keeps the 0.42 by 0.17 um unit.

The longer unit costs the loop little. With 0.42 by 0.25 um units the loop at ss on the extracted pair settles in 546.9 ps, the slicer's part 431.7 ps, with 217.3 ps of setup slack and calibration codes 37, 37, 40, 37 (`signoff sim signoff/lane.toml slicer_timing --corner ss --samples 0`, no mismatch samples).

## Open

The latch nodes carry 8.9 and 9.1 fF against about 5 fF aimed for, and the drains 23.6 and 24.4 fF against about 15 fF. A latch node still has a track in each of two channels and a riser of about 10 um across row 8 and its ring's two bands. Reaching 5 fF needs the cross-coupling wired in li and metal1 within the latch, which the script's scheme of rows and channels does not draw. Each drain meets a varactor row whose gate bar runs 31 um along 63 one-unit fingers, and its riser runs about 29 um from the input pair's channel to the one above row 8; shortening them needs the varactors beside the drains, not two rows away. The two drains differ by 0.75 fF, since the reference side's varactor diffusions are the trim lines and the sense side's are the supplies.

The trim settles 6 to 8 codes above the schematic's. With the majority rounded (design note "Calibration in the slicer benches"), slicer_timing calibrates inside its transient at ss, and its one run without a value is sample 4, whose lo_a slicer needs more trim than the extracted pair reaches at ss (section Trim step on the extracted pair). At ss_cold the loop on the extracted pair settles over the specification's 600 ps and makes wrong decisions (design note "Slicer loop at ss_cold", section Extracted pair).

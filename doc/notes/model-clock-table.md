# Clock table from one transient

The model's clock table gives the far-end clock edge to clka and clkb rising for every delay code. It is built from one deck of the whole clock path at code 0 and three spliced decks of the receiver's clock path that share the codes between them, all at the receiver's corner.

## Design

The clock path is split at the receiver pads.

| deck | simulates | gives |
|---|---|---|
| clock | rx_clock whole, code 0 held, 10 periods | far-end edge to clka and clkb at code 0, low and high level of each received leg across its termination |
| clock_line_0 to clock_line_2 | receiver pads, rx_term, rx_ckrx with the spine load, rx_dly and the slicer clock loads, about a third of the codes stepped in each, every line node written | received edge to clka and clkb for every code |

The spliced decks drive each pad from a 50 ohm source with 60 ps edges whose levels are twice those that the clock deck measured, so the pad sees the received levels. A code's table entry is the clock deck's delay at code 0 plus the spliced delay at that code less the spliced delay at code 0. The clock legs and the far-end clock driver do not depend on the code, so they run for a few periods only. A clock deck of seven periods, two of them before the missing one, failed to find the missing period among its edges, so the deck keeps three before it and six after.

## Spliced codes

The line is two to four periods long, longer than a code is held, so no edge crosses the whole line under one code. Each spliced deck writes the two spines, every node of both lines (input, a0 to a24 and b0 to b24, the output drivers and the clocks) and the seven line nets. A code's window runs from the end of its line nets' ramp to the start of the next one, both found in the record from the line nets' crossings of 10 % and 90 % of the supply.

Every source edge is followed through the nodes, each node's next crossing of the threshold in the direction that the edge takes there. Inside the window an edge yields a piece from two nodes after the first node it crosses in the window to two nodes before the last one, or from the source or to the clock where it crosses them there, so that both ends of a piece see the same code on both sides. From the source, the piece on the edge that reaches furthest is taken, and the next one begins at the node where it ends. The delay of the code is the sum of its pieces.

| schedule | periods |
|---|---|
| first code of a deck, from the operating point, read over the two periods before the first ramp | 8 |
| a code whose step from the code before switches no unit off | 2 |
| a code whose step switches units off | 3 |
| last code of a deck, from its step to the end of the deck | 10 |

Codes are applied three quarters of a period after a far-end rising edge. At a quarter period, where the stepped deck applies them, the registers' sampling edge falls on the step, and at tt some codes reached the line one period later than others (2.3 and 3.3 periods after they were applied), which left the code before them one period to be read in. Applied at three quarters, every code's line nets start to ramp 2.78 to 2.81 periods after it at tt and 2.94 to 2.98 at ss.

A unit that is switched off still loads its node on that node's next transition, and the edge that entered at the carry into bit 6 came out 25 ps late in an earlier splice. At a code that switches units off each node is read only after its first transition in the window. The first edges after the operating point cross a line that is still loading its registers, and code 0 read from there came out 23 ps long on clkb, so a deck's first code is read only over the two periods before its first ramp.

The last code of each deck is read on its last whole edge, and also spliced over the window that a code held two or three periods has. The largest difference between the two is the table's `clock_spread`, and a build stops when it exceeds 10 ps. The model's clock table serves the sampling instant, whose agreement with the transistor lane is held to 62.5 ps, so 10 ps is a sixth of that and within the stepped table's own error of 6 to 9 ps against held codes.

## Build

`model.tables.build` runs the table decks three at a time. The whole clock deck starts first, because the spliced decks need its received levels, and they go ahead of the other decks when it ends. The slicer decks follow, then the whole pulse, driver, network, receiver and DAC decks. When one deck fails, the others are stopped and the build raises the first failure. The build writes each deck's CPU seconds, their sum and its wall seconds to `seconds.txt` in its folder.

## Reference

`make clock-table-check CORNER=ss` runs the clock deck, the stepped deck of every code and the three spliced decks, three at a time, and prints the largest difference of the spliced table from the stepped one for each clock with its code, the whole-edge check and each deck's CPU seconds. It fails when the difference exceeds the build's own limit on the whole-edge check. The stepped deck costs more than a whole build, so it is not part of any sign-off bench.

The stepped deck holds code 0 and code 1 ten periods each, every later code five, and reads each code on the first edge that enters the line one period after the first edge that shows code 1's delay. The switching time is found once, from code 1, whose one unit sits in the middle of the line.

## Results

The check ran at ss as `python3 -m model.clock_check --corner ss --decks 2`, the make target's command with two decks at a time, on a machine loaded with other runs. The whole-edge check is from the build of `make ber TARGET=1e-12 CORNER=ss DECKS=1`, whose spliced decks give the same table as the check's.

| figure at ss | stepped | spliced |
|---|---|---|
| CPU seconds of the deck or decks | 1418 | 876 (281, 301 and 294) |
| largest difference from the stepped table, clka | | 6.89 ps at code 123 |
| largest difference from the stepped table, clkb | | 6.74 ps at code 124 |
| mean difference from the stepped table, clka and clkb | | 2.65 and 1.57 ps |
| range, code 0 to code 127, clka | 2870.2 ps | 2872.0 ps |
| steps, clka and clkb | 8.74 to 32.21 ps | 7.72 to 37.05 ps |
| whole edge against the splice at a deck's last code | | 6.21 ps |

The eleven codes that differ by more than 5 ps all lie above code 95, on one clock at a time, and the splice runs long there.

At tt the check was not run as one command. The stepped deck alone (1421 CPU seconds) ran on the clock deck's record of an earlier tt build of the same cells and was compared with the table of `make ber TARGET=1e-12 CORNER=tt DECKS=1`. The spliced table differs from it by at most 4.20 ps on clka (code 21) and 2.26 ps on clkb (code 42), with steps of 6.73 to 19.38 ps against the stepped table's 6.71 to 19.67 ps. The check's own whole-edge line printed 0.00 ps, because the check was started with an earlier reading of each deck's last code that spliced it over its whole window and so took the whole edge itself. The committed reading gives the same table from the check's records.

Whole builds ran one deck at a time, as `make ber TARGET=1e-12 CORNER=c DECKS=1`, beside other runs on the same cores. Each trained its lane.

| build | tt | ss | ff |
|---|---|---|---|
| CPU seconds of all table decks | 1234 | 1196 | 1332 |
| spliced clock decks | 870 | 829 | 985 |
| clock deck | 115 | 112 | 119 |
| slicer decks | 200 | 201 | 175 |
| other decks | 50 | 54 | 55 |
| wall seconds, one deck at a time | 1317 | 1720 | 1348 |
| whole edge against the splice | 0.34 ps | | 0.61 ps |

At tt the build also ran with more decks at a time, on cores less loaded than for the runs above. The same decks took 1059 to 1234 CPU seconds at tt as the load on the cores changed.

| build at tt | CPU seconds | wall seconds |
|---|---|---|
| two decks at a time, `make ber TARGET=1e-12 CORNER=tt DECKS=2` | 1166 | 688 |
| three decks at a time, `model.tables.build` with its default | 1059 | 477 |

With three at a time the build ends with the third spliced deck, which starts when the slicer decks end. The stepped deck alone took 1421 CPU seconds at tt and 1418 at ss, and a build with it lasted at least that long.

## History

The whole clock path stepped through all codes took 3053 CPU seconds at tt. Splitting it at the pads into the clock deck and one stepped deck of the receiver's path brought the clock table to 1207 CPU seconds at tt, 1105 of them the stepped deck. On the cross-coupled line the stepped deck first read codes on the edge after their switch, which gave dips at the carries and a table that was not monotonic, and a 20 ps time step left about 2 ps of noise on an edge against tolerances of 1 and 0.5 ps. Both were fixed as described under Reference, and the tolerances became 2.5 and 2 ps. At ff two time points 0.5 fs apart printed alike, so every model and lane deck sets `numdgt` to 15.

Two cheaper tables were weighed at tt. Stage sums from 25 held codes missed the stepped table by 11.8 ps, because the 20 ps time step's error does not cancel in a sum of stages taken from different codes. The first spliced deck, with every code in one deck and checked against codes held six periods, came within 1.27 ps of the stepped table at tt, 7.20 ps at ss and 4.81 ps at ff for 605 to 692 CPU seconds, but was not kept because its check differed from the splice by 5.76 ps at ss against a 2 ps tolerance.

## Settling of the whole clock path on the RC legs

On the RC-dominated clock legs the first early lane run at ss stopped in the clock deck, because the last three of six edges after the missing period spread 3.0 ps against the 2 ps check. The legs' long tail was still settling after the gap, at 0.1 to 0.3 ps a period. The whole path now runs eight periods after the gap, where the same run's last three edges spread 0.6 ps (model decks at ss, run by hand with six and twelve periods).

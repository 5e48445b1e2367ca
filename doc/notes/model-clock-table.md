# Clock table from one transient

The model's clock table gives the far-end clock edge to clka and clkb rising for every delay code. It is built from one deck of the clock path up to the receiver's spines, one deck of the delay line at code 0 and one spliced deck of the delay line that steps every code, all at the receiver's corner.

## Design

The clock path is split at the spines, the receiver's outputs.

| deck | simulates | gives |
|---|---|---|
| clock_spine | rx_clock up to the spines, with this lane's delay-line input as 10 fF, 12 periods | far-end edge to each spine, low and high level of each received leg across its termination, each spine's voltage and current |
| clock_anchor | rx_dly with the spine load and the slicer clock loads, driven at the spines, code 0 held, 8 periods at a 5 ps time step | spine edge to clka and clkb at code 0 |
| clock_line_0 | the same, every code stepped at a 20 ps time step, every line node written | spine edge to clka and clkb for every code |

The clock deck records one period of each spine's open-circuit voltage, the spine plus 50 ohm times the current into it, from the received leg's last settled rising edge at its mid level, as the points whose straight lines stay within 2 mV of the record, and the build stops when the spine's edges in that period and the one before differ by more than 2 ps. The anchor and spliced decks drive each spine through 50 ohm, about the receiver's output resistance (33 ohm pulling down and 68 ohm pulling up at tt, from an operating point of rx_ckrx with 50 mV across each output), from a source that repeats the period from every far-end rising edge on, so that the spine in those decks follows the recorded one. The source is an expression of the time within the period and sets no breakpoints, at each of which ngspice would cut its time step. A code's table entry is the clock deck's delay from the far-end edge to the spine, plus the anchor deck's delay from the spine to the clock at code 0, plus the spliced delay at that code less the spliced delay at code 0. The spliced deck's 20 ps time step makes code 0 15 to 19 ps longer at tt and ss, which cancels in the difference between codes, so code 0 comes from the anchor deck at the clock deck's 5 ps. The clock legs, the far-end clock driver, the pads, the terminations and the receiver do not depend on the code, so they run in the clock deck only, for a few periods. In the clock deck the delay line's own input loads the spine as 10 fF, as the other fifteen lanes' inputs do in every deck. The first edges after the operating point cross a line that is still loading its registers, so the anchor deck reads the last three of the edges that cross the whole line and stops the build when they differ by more than 2 ps. A clock deck of seven periods, two of them before the missing one, failed to find the missing period among its edges, so the deck keeps three before it and eight after.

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

`model.tables.build` runs the table decks three at a time. The clock deck starts first, because the anchor and spliced decks need its spine edges, and they go ahead of the other decks when it ends. A second spliced deck would shorten the build's wall time at the cost of one more start and 18 more periods of first and last codes. The slicer decks follow, then the whole pulse, driver, network, receiver and DAC decks. The logic bench's builds leave the whole pulse deck out, because none of its cases reads the pulse error, and hold that error as not measured, which the model's figures refuse. When one deck fails, the others are stopped and the build raises the first failure. The build writes each deck's CPU seconds, their sum and its wall seconds to `seconds.txt` in its folder.

## Reference

`make clock-table-check CORNER=ss` runs the whole clock path with the line at code 0, the clock deck to the spines, the stepped deck of every code and the spliced deck, three at a time, and prints the largest difference of the spliced table from the stepped one for each clock with its code, the whole-edge check and each deck's CPU seconds. It fails when the difference exceeds the build's own limit on the whole-edge check. The stepped deck costs more than a whole build, so it is not part of any sign-off bench.

The stepped table takes its code 0 from the whole path, so the check also covers the split at the spines. The stepped deck keeps the receiver pads, rx_term and rx_ckrx, and drives each pad from a 50 ohm source with 60 ps edges whose levels are twice those that the clock deck measured, so the pad sees the received levels. The check therefore also covers the anchor and spliced decks' spine sources. The stepped deck holds code 0 and code 1 ten periods each, every later code five, and reads each code on the first edge that enters the line one period after the first edge that shows code 1's delay. The switching time is found once, from code 1, whose one unit sits in the middle of the line.

## Results

The check ran at ss as `make clock-table-check CORNER=ss DECKS=2`, two decks at a time, on a machine loaded by other runs, and passed.

| figure at ss | stepped | spliced |
|---|---|---|
| CPU seconds of the deck or decks | 379 | 185, with 3 for the path to the spines and 22 for the anchor |
| largest difference from the stepped table, clka | | -6.60 ps at code 124 |
| largest difference from the stepped table, clkb | | 9.24 ps at code 124 |
| mean difference from the stepped table, clka and clkb | | 2.02 and 3.83 ps |
| difference at code 0, clka and clkb | | 1.67 and 1.82 ps |
| range, code 0 to code 127, clka | 2868.0 ps | 2868.8 ps |
| steps, clka | 8.60 to 28.85 ps | 9.34 to 36.91 ps |
| steps, clkb | 8.85 to 28.86 ps | 8.11 to 32.95 ps |
| whole edge against the splice at the deck's last code | | 4.39 ps |

The codes that differ by more than 5 ps are 3, 4, 110, 114, 118, 123 and 124 on clka and 3, 4, 12, 13, 15, 83, 87, 100, 103, 105, 108, 116 and 124 on clkb. The whole path, which the check runs only to anchor the stepped deck, took 45 CPU seconds, and the check 459 s of wall time.

Whole builds ran one deck at a time as `make ber TARGET=1e-12 CORNER=c DECKS=1`, at a1c31f6 and at this change, on a machine loaded by other runs. Each trained its lane.

| CPU seconds | tt at a1c31f6 | tt | ss at a1c31f6 | ss |
|---|---|---|---|---|
| clock deck, the whole path or the path to the spines | 44.4 | 3.4 | 38.8 | 2.9 |
| anchor deck | | 16.3 | | 17.1 |
| spliced clock decks | 218.1 in two | 208.7 in one | 181.4 in two | 158.4 in one |
| slicer decks | 83.4 | 75.5 | 81.3 | 74.8 |
| other decks | 20.6 | 19.2 | 20.3 | 20.1 |
| all table decks | 366.3 | 322.8 | 321.8 | 273.3 |
| wall seconds, one deck at a time | 423 | 349 | 334 | 287 |

At tt the build at a1c31f6 started beside one of this change without the anchor deck, whose spliced deck took 203.6 CPU seconds, and the build of this change 7 minutes later. At ss the build of this change started 3 minutes before the one at a1c31f6. The decks' CPU seconds move with the load on the cores by as much as a fifth, so the figures of builds that did not run together differ by more than the decks do. The tables differ from those of a1c31f6 by at most 4.2 ps at tt and 5.7 ps at ss, and by 1.0 to 1.8 ps at code 0.

| trained lane | tt at a1c31f6 | tt | ss at a1c31f6 | ss |
|---|---|---|---|---|
| eye width at an estimated 1e-12 | 0.8296 UI | 0.8301 UI | 0.8218 UI | 0.8086 UI |
| delay code | 36 | 36 | 36 | 35 |
| h1 and ref codes | 7 and 4 | 7 and 4 | 8 and 4 | 8 and 4 |
| trim codes, hi_a, lo_a, hi_b, lo_b | 35 | 35 | 32, 32, 33, 33 | 33, 33, 34, 34 |

At ss training moved the delay code from 36 to 35 and the trims up one code, and the eye width at an estimated 1e-12 fell by 0.013 UI, more than the 0.01 UI that this change was held to. At the same codes the two tables give eyes within 0.002 UI of each other: the tables of this change at a1c31f6's codes give 0.8198 UI, and those of a1c31f6 at this change's codes 0.8081 UI (`model.figures.estimate_at_codes` on each build's tables). The table's mean shift of 1.5 ps on clka and 3.1 ps on clkb at ss moved training across one delay code, and the narrower eye is that code's.

## History

The whole clock path stepped through all codes took 3053 CPU seconds at tt. Splitting it at the pads into the clock deck and one stepped deck of the receiver's path brought the clock table to 1207 CPU seconds at tt, 1105 of them the stepped deck. On the cross-coupled line the stepped deck first read codes on the edge after their switch, which gave dips at the carries and a table that was not monotonic, and a 20 ps time step left about 2 ps of noise on an edge against tolerances of 1 and 0.5 ps. Both were fixed as described under Reference, and the tolerances became 2.5 and 2 ps. At ff two time points 0.5 fs apart printed alike, so every model and lane deck sets `numdgt` to 15.

Two cheaper tables were weighed at tt. Stage sums from 25 held codes missed the stepped table by 11.8 ps, because the 20 ps time step's error does not cancel in a sum of stages taken from different codes. The first spliced deck, with every code in one deck and checked against codes held six periods, came within 1.27 ps of the stepped table at tt, 7.20 ps at ss and 4.81 ps at ff for 605 to 692 CPU seconds, but was not kept because its check differed from the splice by 5.76 ps at ss against a 2 ps tolerance.

Up to 915a2e5 the spliced decks kept the receiver pads, rx_term and rx_ckrx, in three decks of about 121 periods. At ss they came within 6.89 ps of the stepped table for 876 CPU seconds on a slower machine.

The spines were first driven from ramps fitted to their recorded edges. The two corners of each ramp are breakpoints, at which ngspice cuts its time step, and the two spines' corners fell at different times, so those decks wrote 99 time points a period against 83 with the receiver and took 283 CPU seconds at tt against 279 (`make ber TARGET=1e-12 CORNER=tt DECKS=1` at both commits, started together). As an expression of time the source has no breakpoints. A 24-period spliced deck at code 0 and tt, run by hand beside one with the receiver, then wrote 1718 time points against 2076 and took 21 % less CPU.

Further cuts were weighed at ss on the records of the clean-clone run of 915a2e5 and on a stepped deck of the same cells, and none was kept.

| cut | result at ss |
|---|---|
| a code that switches off only units on three nodes or fewer held two periods, waiting for the first transition at those nodes alone | no edge crossed node 17 in one window |
| a 40 ps time step, against 20 ps | code 127 less code 0 9.4 ps shorter |
| a 10 ps time step, against 20 ps | code 127 less code 0 7.4 ps longer |
| the clock deck at a 10 ps time step | stopped on a time step too small at a receiver pad |
| every second or fourth code read and the rest interpolated, or two low bits' effects added | 4 to 9 ps from the stepped table on its own values, on top of the splice's difference |
| sums of node delays from each code's own window | scattered by up to 8 ps |

The time step's own error is larger than the check shows, because the stepped deck shares it: at 20 ps the table from code 0 to code 127 is about 7 ps shorter at ss than at 10 ps. The 62.5 ps reach of the sampling agreement holds it.

With the whole path at code 0 and two spliced decks (a5d6fe8) the check at ss came within 5.68 ps on clka and 5.00 ps on clkb for 163 CPU seconds of spliced decks, and builds took 351.8 CPU seconds at tt and 300.0 at ss against 408.6 and 375.5 for 915a2e5, started together. The clock deck of the whole path took 29 to 44 CPU seconds a build, most of them in the delay line, and the path to the spines alone takes 3.6 to 4.4. Its far-end edge to the spine came within 0.7 ps of the whole path's at ss, with the delay line's input as 10 fF. Three ways of joining the two halves were tried at tt and ss.

| join at the spine | result |
|---|---|
| spliced deck from the spine on, its spine source the recorded spine voltage through 50 ohm | every code 19.3 to 24.5 ps later than the table of a1c31f6 at tt, the spine to clka at code 0 19 ps slower than in the whole path at ss |
| the same with the open-circuit source | code 0 17.1 and 18.8 ps later at tt and 15.4 and 15.0 ps at ss, clka and clkb, against the whole path |
| anchor deck at a 5 ps time step, eight periods | spine to clka and clkb at code 0 1.7 and 1.8 ps longer than in the whole path at ss |

With seven periods the anchor's last three edges on clka differ by 2.7 ps, against the 2 ps check. In the builds under Results the anchor took 16.3 and 17.1 CPU seconds at tt and ss and the path to the spines 3.4 and 2.9, against 44.4 and 38.8 for the whole path at a1c31f6, so the spliced deck is now most of the clock table's cost.

All codes in one spliced deck took 203.6 CPU seconds at tt against 218.1 for the two decks of a1c31f6, started together on a loaded machine (`make ber TARGET=1e-12 CORNER=tt DECKS=1`, at this change without the anchor deck and at a1c31f6). Stepping the codes along the 35 symmetric chains of seven bits, along each of which a step only switches units on, would hold 34 codes three periods against 63 when counting up, and run 305 periods against 334. The step from code 127 to code 2 then lost the edges of code 2's window, where no edge crossed line node 19 at ss and node 24 at tt, and counting up was kept.

## Settling of the whole clock path on the RC legs

On the RC-dominated clock legs the first early lane run at ss stopped in the clock deck, because the last three of six edges after the missing period spread 3.0 ps against the 2 ps check. The legs' long tail was still settling after the gap, at 0.1 to 0.3 ps a period. The whole path now runs eight periods after the gap, where the same run's last three edges spread 0.6 ps (model decks at ss, run by hand with six and twelve periods).

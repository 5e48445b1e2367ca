# Clock table from one transient

The model's clock table gives the far-end clock edge to clka and clkb rising for every delay code. It is built from one deck of the whole clock path at code 0 and two spliced decks of the delay line that share the codes between them, all at the receiver's corner.

## Design

The clock path is split at the spines, the receiver's outputs.

| deck | simulates | gives |
|---|---|---|
| clock | rx_clock whole, code 0 held, 12 periods | far-end edge to clka and clkb at code 0, low and high level of each received leg across its termination, each spine's edges |
| clock_line_0, clock_line_1 | rx_dly with the spine load and the slicer clock loads, driven at the spines, about half the codes stepped in each, every line node written | spine edge to clka and clkb for every code |

The clock deck records one period of each spine, from the received leg's last settled rising edge at its mid level, as the points whose straight lines stay within 2 mV of the record, and the build stops when the spine's edges in that period and the one before differ by more than 2 ps. The spliced decks drive each spine through 50 ohm, about the receiver's output resistance (33 ohm pulling down and 68 ohm pulling up at tt, from an operating point of rx_ckrx with 50 mV across each output), from a source that repeats the period from every far-end rising edge on, so the received edge falls where the stepped deck's pads see it. The source is an expression of the time within the period and sets no breakpoints, at each of which ngspice would cut its time step. A code's table entry is the clock deck's delay at code 0 plus the spliced delay at that code less the spliced delay at code 0. The clock legs, the far-end clock driver, the pads, the terminations and the receiver do not depend on the code, so they run in the clock deck only, for a few periods. A clock deck of seven periods, two of them before the missing one, failed to find the missing period among its edges, so the deck keeps three before it and eight after.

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

`model.tables.build` runs the table decks three at a time. The whole clock deck starts first, because the spliced decks need its spine edges, and they go ahead of the other decks when it ends. The two spliced decks are split where the longer is shortest, 174 periods each. A third deck would shorten the build's wall time at the cost of one more start and 18 more periods of first and last codes. The slicer decks follow, then the whole pulse, driver, network, receiver and DAC decks. When one deck fails, the others are stopped and the build raises the first failure. The build writes each deck's CPU seconds, their sum and its wall seconds to `seconds.txt` in its folder.

## Reference

`make clock-table-check CORNER=ss` runs the clock deck, the stepped deck of every code and the two spliced decks, three at a time, and prints the largest difference of the spliced table from the stepped one for each clock with its code, the whole-edge check and each deck's CPU seconds. It fails when the difference exceeds the build's own limit on the whole-edge check. The stepped deck costs more than a whole build, so it is not part of any sign-off bench.

The stepped deck keeps the receiver pads, rx_term and rx_ckrx, and drives each pad from a 50 ohm source with 60 ps edges whose levels are twice those that the clock deck measured, so the pad sees the received levels. The check therefore also covers the spliced decks' spine sources. The stepped deck holds code 0 and code 1 ten periods each, every later code five, and reads each code on the first edge that enters the line one period after the first edge that shows code 1's delay. The switching time is found once, from code 1, whose one unit sits in the middle of the line.

## Results

The check ran at ss as `make clock-table-check CORNER=ss`, three decks at a time, on a machine with little other load, and passed.

| figure at ss | stepped | spliced |
|---|---|---|
| CPU seconds of the deck or decks | 331 | 163 (83 and 80) |
| largest difference from the stepped table, clka | | 5.68 ps at code 123 |
| largest difference from the stepped table, clkb | | 5.00 ps at code 124 |
| mean difference from the stepped table, clka and clkb | | 1.47 and -0.18 ps |
| range, code 0 to code 127, clka | 2869.8 ps | 2870.9 ps |
| steps, clka | 8.49 to 32.13 ps | 7.71 to 37.06 ps |
| steps, clkb | 8.60 to 28.67 ps | 9.01 to 33.54 ps |
| whole edge against the splice at a deck's last code | | 6.07 ps |

The five codes that differ by more than 5 ps, 96, 110, 119, 123 and 124, all lie above code 95, on one clock at a time. The clock deck took 39 CPU seconds and the check 372 s of wall time.

Whole builds ran one deck at a time as `make ber TARGET=1e-12 CORNER=c DECKS=1`, at 915a2e5 with the receiver in three spliced decks and at this change, the two started together on the same machine beside other runs. Each trained its lane.

| CPU seconds | tt at 915a2e5 | tt | ss at 915a2e5 | ss |
|---|---|---|---|---|
| clock deck | 38.2 | 46.9 | 38.5 | 32.0 |
| spliced clock decks | 277.7 in three | 207.7 in two | 249.3 in three | 178.7 in two |
| slicer decks | 74.5 | 75.7 | 68.7 | 69.5 |
| other decks | 18.2 | 21.6 | 19.0 | 19.7 |
| all table decks | 408.6 | 351.8 | 375.5 | 300.0 |
| wall seconds, one deck at a time | 421 | 367 | 404 | 327 |

The decks' CPU seconds move with the load on the cores by as much as a tenth, so only builds started together are compared. The two commits' tables differ by at most 5.1 ps at tt and 4.9 ps at ss. Training chose delay code 37 against 36 at tt and 34 against 35 at ss, and the eye width at an estimated 1e-12 stayed within 0.001 UI.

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

## Settling of the whole clock path on the RC legs

On the RC-dominated clock legs the first early lane run at ss stopped in the clock deck, because the last three of six edges after the missing period spread 3.0 ps against the 2 ps check. The legs' long tail was still settling after the gap, at 0.1 to 0.3 ps a period. The whole path now runs eight periods after the gap, where the same run's last three edges spread 0.6 ps (model decks at ss, run by hand with six and twelve periods).

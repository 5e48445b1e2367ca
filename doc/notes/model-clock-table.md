# Clock table from one transient

The model's clock table gives the far-end clock edge to clka and clkb rising for every delay code. It is built from two decks at the receiver's corner and never from a deck per code.

## Design

The clock path is split at the receiver pads.

| deck | simulates | gives |
|---|---|---|
| clock | rx_clock whole, code 0 held, 10 periods | far-end edge to clka and clkb at code 0, low and high level of each received leg across its termination |
| clock_line | receiver pads, rx_term, rx_ckrx with the spine load, rx_dly and the slicer clock loads, codes 0 to 127 stepped | received edge to clka and clkb for every code |

The clock_line deck drives each pad from a 50 ohm source with 60 ps edges whose levels are twice those that the clock deck measured, so the pad sees the received levels. A code's table entry is the clock deck's delay at code 0 plus the clock_line deck's delay at that code less its delay at code 0. The clock legs and the far-end clock driver do not depend on the code, so they run for a few periods only. A clock deck of seven periods, two of them before the missing one, failed to find the missing period among its edges, so the deck keeps three before it and six after.

## Stepped codes

Each code is held four periods and read on the first edge that enters the line after its own switch. The switching time is found once, from code 1, which is held ten periods so that its delay shows a plateau, and a code whose registers switch at that time after it is applied is read on the first edge after it. A model test checks this against a line whose edges in flight at a switch come out 80 ps early.

The first version held each code two periods and took its second edge. At tt the table came out with dips at the carries into bits 5 and 6 (code 63 read 2706 ps between 2864 and 2904 ps) and 168 ps between the two edges of one code. The line is two to three periods long, so an edge that is still inside it when its registers switch comes out with neither code's delay.

A hold of three periods was weighed against the four-period record at tt. The edge that enters one period after the read edge, which a three-period hold would read, differs from the table by up to 5.3 ps on clkb at the high codes, so the hold stays at four.

## Cost and accuracy

The whole clock path stepped through all codes ran 540 periods and took all the model's decks to 3053 CPU seconds at tt, nearly all of it that one deck.

The split decks were run at tt on the cells of the run that made the whole-path table, with the 20 ps maximum time step that `LINE_STEP` sets for the clock_line deck. The held codes are benches/rx_dly.sp on the same cells, which drives cka_in and ckb_in directly, so they are compared as the delay at a code less the delay at code 0.

| figure | whole path stepped | split |
|---|---|---|
| CPU seconds of the clock decks | about 2750 | 1207 (102 whole, 1105 stepped) |
| code 0, clka and clkb | 2148.2 and 2148.1 ps | within 0.02 ps of the whole path |
| range, code 0 to code 127, clka | 1897.6 ps | 1889.2 ps, held 1895.5 ps |
| steps, clka | 6.5 to 19.8 ps | 6.1 to 20.7 ps |
| largest difference from the whole path stepped, all codes | | 9.1 ps, clkb at code 115 |
| largest difference from the 16 held codes, both clocks | 4.7 ps | 6.3 ps |
| spread of the first two edges of the short codes | 0.7 ps | 2.3 ps |

The split table runs short of the whole path's by an amount that grows with the code, about 0.4 % of the range. That error is the time step's and not the split's. The clock_line deck through codes 0 to 31 with a 5 ps maximum step, the whole path's, agrees with the whole path within 0.19 ps on both clocks, but it took 729 CPU seconds for its 152 periods, which puts all 128 codes near the whole path's own cost. A sum of single-bit increments was weighed on the whole path's table and misses code 127 by 443 ps, because a stage's delay grows faster than its load, and a cubic in the code with one term a bit still misses by 3.9 ps, so every code stays simulated.

## The cross-coupled line

The split decks were first checked on the cells of the earlier line. On the cross-coupled line of 24 stages, the clean-clone signoff run stopped at tt because code 1's held edges spread 1.7 ps against a 1 ps tolerance, and at ss because the whole path's last three edges at code 0 spread 1.03 ps against 0.5 ps. Both tolerances were below the noise that a 20 ps time step leaves on an edge, and far below one code step (6 ps or more), so they are now 2.5 ps and 2 ps.

With those tolerances the tt record of that run gave a table that was not monotonic (steps from -15.3 to 50.4 ps, 16.2 ps between the first two edges of a short code). On this line a code reaches its loads about 1.75 periods after it is applied, and the edge that enters just before the switch still passes the middle of the line afterwards. Code 1, whose one unit sits in the middle, shows its delay on that edge, but codes whose units are spread along the line do not, and the carries into bits 4, 5 and 6 came out 15 to 37 ps high. Each code is now read one period after the first edge that shows code 1's delay, and a code is held five periods so that the edge read at the top code at ss (3.7 periods of line) still leaves the line before the next switch. Read this way, the same tt record gives a monotonic table with steps of 7.0 to 19.5 ps, 2028.4 ps of range and 2.3 ps between the first two edges of the short codes.

After these changes `make ber TARGET=1e-12` built the tables at tt (1649 CPU seconds) and at ss (1412). At ff the stepped record holds two time points 0.5 fs apart that wrdata prints alike (7.88845000e-07, line 53858), and the reader rejects a time that does not increase, so the ff tables did not build. Every model and lane deck now sets `numdgt` to 15 before it writes its record, and the ff tables build (`make ber TARGET=1e-12 CORNER=ff`, trained = 1).

## Cheaper tables weighed

Two ways to cut the stepped deck were tried at tt against the tables of the `make ber` runs, on the same cells, models and received levels. Neither is in the model.

### Stage sums from held codes

Each code was held alone in the clock_line deck with its code pins tied, for eleven periods, and every node of both lines (a0 to a24, b0 to b24, the output taper and the clock) was read at the middle of its swing. Held this way, 33 codes agree with the stepped table within 2.7 ps, at 15 CPU seconds a code.

A code's delay was then built as a sum of stage delays, each looked up by the stage's own switched units and those of the stage before it. The held codes that cover every such key used by the 128 codes, picked greedily from the switch devices in the netlist, number 25, and 14 when stages with the same units are taken as alike.

| stage key | held codes | largest difference from the stepped table, clka and clkb |
|---|---|---|
| stage, own units, previous stage's units | 25 | 11.8 and 11.0 ps |
| own and previous units, stages alike | 14 | 17.0 and 18.6 ps |
| least-squares fit on own, previous and next units, from all 33 | 33 | 8.0 and 7.7 ps |

Most of the miss is the 20 ps time step's. The last stage read 41.8 ps in code 0 and 42.7 ps in code 1, which load it and the stages near it alike, where a 5 ps step reads 41.9 ps in both. One edge cancels these errors along the line, but a sum of stages taken from different codes does not. With a 5 ps step code 1 differs from code 0 only on stages 12 to 14, yet the stage two after a switched unit still moves by 1.2 ps, so the keys need two stages before each (32 held codes), and a held code took 61 CPU seconds at that step.

### Spliced stepped codes

The stepped deck was changed to hold each code two periods and write every line node and the seven line nets. A code's window runs from the end of its line nets' ramp to the start of the next one, and its delay is spliced from the edges that cross the line inside it, each piece following one edge as far as the window allows and starting two nodes before the last one reached, so no edge has to cross the whole line under one code. Check codes 31, 64, 126 and 127, and 123 in the runs at tt and ss, were held six periods and their last whole edge compared with the splice.

Two hazards showed up. A unit that is switched off still loads its node on that node's next transition, and the edge that entered at the carry into bit 6 came out 25 ps late, so at a code that switches units off each node was read only after its first transition. The first edges after the operating point cross a line that is still loading its registers, and code 0 read from there came out 23 ps long on clkb, so code 0 was read over the two periods before code 1's ramp.

| figure | tt | ss | ff |
|---|---|---|---|
| CPU seconds of the stepped deck | 692 | 605 | 614 |
| largest difference from the stepped table, clka and clkb | 1.27 and 1.13 ps | 6.43 and 7.20 ps | 4.81 and 4.24 ps |
| largest check difference | 0.68 ps | 5.76 ps | 1.23 ps |
| steps | 6.45 to 20.15 ps | 8.85 to 38.24 ps | 4.84 to 14.71 ps |

The tt and ss runs hold codes that switch units off three periods, because two left no edge to read at 55 codes at ss. The ff run holds every code two periods. At ss the splice of line a runs about 5 ps long at codes 123 to 127, where the whole edges are steady from the start of the window, so the error is in the joints and not in a load that settles late. A check tolerance of 2 ps would stop the ss build, so the five-period hold stays.

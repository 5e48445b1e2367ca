# Setup of the retiming latch

The retiming latch in rx_dfe_sel passes the selected q to d through transmission gates while its clock and the 80 ps copy are both high, and a clocked keeper driven by the feedback inverter's output d_bar holds d once it closes. The keeper holds whatever d_bar says when it turns on, so a new bit is taken once d_bar has crossed half the supply. A rising bit needs more setup than a falling one, because the keeper's NMOS and the pass PMOS are switched by the NAND output enable_n, which rises 40 to 55 ps before the enable falls, and the keeper's NMOS pulls a rising d back while the pass PMOS closes.

## Measurement

slicer_timing counts the setup slack of each changed decision from d_bar's last half-supply crossing to enable_n's half-supply crossing as the latch closes, and latch_setup takes the least over the bits. enable_n is the NAND output that closes the pass PMOS and turns on the keeper's NMOS, 40 to 55 ps before the enable itself falls through half the supply at ss. The latch's own setup, the transit from q through the pass gate and the feedback inverter and the keeper's early turn-on, is then inside the slack. The bench fails when d_bar or enable_n does not cross after a changed decision. The count adds two measures a bit to the existing transient and no simulation time. The earlier count ran from d at 90 % of its swing to the enable's crossing and left out 74 to 97 ps that the latch needs at ss (design note "Late slicer decisions in the selector bench").

## Check against the latch's boundary

Plain ngspice runs of the rx_dfe_sel bench's deck at ss, as `signoff sim signoff/lane.toml rx_dfe_sel --corner ss` writes it, schematic, without mismatch, with the clock sources' low time cut from 565 ps so that clka and clkb are high for less and the enable falls sooner, moved the latch's closing edge onto q. Times are before the enable's half-supply crossing, q at 90 % of its swing, for bits that changed d. These runs were made with the selector before its feedback inverter and keeper were resized.

| source low time | selection, forced errors | rising bits held, q at 90 % | d_bar crossing, held rising bits | rising bits lost, q at 90 % | falling bits held, q at 90 % | d_bar crossing, held falling bits |
|---|---|---|---|---|---|---|
| 300 ps | 4, 0 | 93.1 to 126.2 ps | -6.0 to 81.6 ps | 93.8 to 94.0 ps | 95.0 to 155.1 ps | 59.3 to 124.9 ps |
| 290 ps | 14, 2 | 117.4 to 118.6 ps | 69.8 to 72.1 ps | 85.9 to 86.9 ps | 84.2 ps | 48.2 ps |
| 275 ps | 14, 2 | 105.5 to 106.5 ps | 50.5 to 53.0 ps | 73.7 to 75.2 ps | 67.6 ps | 29.4 ps |
| 245 ps | 15, 6 | none | | 45.3 and 83.0 ps | none | |

A rising bit was held with q at 90 % 93.6 ps before the enable's crossing and lost at 93.8 ps, so a rising bit's margin is the time by which q at 90 % leads the enable's crossing by more than 93.7 ps. d_bar never crossed in a lost bit. The count against that margin, for the rising bits held:

| source low time | margin | count |
|---|---|---|
| 300 ps | 32.0 to 32.5 ps | 26.6 to 27.5 ps |
| 290 ps | 23.7 to 24.7 ps | 15.9 to 17.9 ps |
| 300 ps | 18.0 ps | -24.6 ps |
| 275 ps | 11.8 to 12.8 ps | -2.8 to -0.3 ps |
| 300 ps | -0.6 to -0.1 ps | -58.2 to -53.2 ps |

The count is 5 to 8 ps below the margin where that is 24 ps or more and further below it closer in, where the keeper's NMOS already slows d_bar, and it never reads above the margin. No falling bit was lost in these runs, because every falling bit follows a rising one that the shorter runs already lost, so the falling side of the boundary is not checked. A falling bit is fought by the keeper's PMOS, which turns on with the enable's fall after enable_n, so the count is lower than a falling bit's margin.

## The resized latch

The feedback inverter is now 2/1 um and the keeper 1.5/0.75 um (design note "Slicer loop at ss_cold"), and the slicers decide sooner. The same runs with the cells as they stand, at source low times of 250 and 235 ps, held every rising bit whose q reached 90 % 71.6 ps or more before the enable's crossing, against 93.7 ps before. At 250 ps there was no error, and the count on the rising bits held was 4.5 to 51.2 ps. At 235 ps three rising bits were lost with q at 77.1 to 126.0 ps before the enable's crossing, but in each the selected pass gate had closed about 30 ps before the enable_n crossing, because the other phase's d moved inside the shortened window and changed the select. Those are select hazards of the shortened clock, not setup failures, and none of them gave a count. The rising bits held at 71.6 ps read -21.9 to -21.4 ps.

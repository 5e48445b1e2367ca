# Setup of the retiming latch

The retiming latch in rx_dfe_sel passes the selected q to d through transmission gates while its clock and the 80 ps copy are both high, and a clocked keeper driven by the feedback inverter's output d_bar holds d once the enable falls. The keeper holds whatever d_bar says when it turns on, so a new bit is taken once d_bar has crossed half the supply, and the latch stops passing one at the enable's half-supply crossing. A rising bit needs more setup than a falling one, because the keeper's NMOS is gated by the NAND output enable_n, which rises about 50 ps before the enable falls, and it pulls a rising d back while the pass PMOS is closing.

## Measurement

slicer_timing counts the setup slack of each changed decision from d_bar's last half-supply crossing to the enable's half-supply crossing, and latch_setup takes the least over the bits. The latch's own setup, the transit from q through the pass gate and the feedback inverter, is then inside the slack. The bench fails when d_bar does not cross after a changed decision. The count adds two measures a bit to the existing transient and no simulation time. The earlier count ran from d at 90 % of its swing to the same crossing and left out 74 to 97 ps that the latch needs at ss (design note "Late slicer decisions in the selector bench").

## Check against the latch's boundary

Plain ngspice runs of the rx_dfe_sel bench's deck at ss, as `signoff sim signoff/lane.toml rx_dfe_sel --corner ss` writes it, schematic, without mismatch, with the clock sources' low time cut from 565 ps so that clka and clkb are high for less and the enable falls sooner, moved the latch's closing edge onto q. Times are before the enable's half-supply crossing, q at 90 % of its swing, for bits that changed d. These runs were made with the selector before its feedback inverter and keeper were resized.

| source low time | selection, forced errors | rising bits held, q at 90 % | d_bar crossing, held rising bits | rising bits lost, q at 90 % | falling bits held, q at 90 % | d_bar crossing, held falling bits |
|---|---|---|---|---|---|---|
| 300 ps | 4, 0 | 93.1 to 126.2 ps | -6.0 to 81.6 ps | 93.8 to 94.0 ps | 95.0 to 155.1 ps | 59.3 to 124.9 ps |
| 290 ps | 14, 2 | 117.4 to 118.6 ps | 69.8 to 72.1 ps | 85.9 to 86.9 ps | 84.2 ps | 48.2 ps |
| 275 ps | 14, 2 | 105.5 to 106.5 ps | 50.5 to 53.0 ps | 73.7 to 75.2 ps | 67.6 ps | 29.4 ps |
| 245 ps | 15, 6 | none | | 45.3 and 83.0 ps | none | |

A rising bit was held with q at 90 % 93.6 ps before the enable's crossing and lost at 93.8 ps. d_bar never crossed in a lost bit, and crossed up to 6.0 ps after the enable's crossing in a held one, so the count reads up to 6 ps low at the boundary and never high. No falling bit was lost in these runs, because every falling bit follows a rising one that the shorter runs already lost, so the falling side of the boundary is not checked by them.

# Late slicer decisions in the selector bench

The rx_dfe_sel bench counted 14 selection errors in 32 bits and 2 forced errors in 16 at ss, ss_cold and ss_passive_low. The selector did not make them. The bench made its q inputs with kit inverters whose inputs switched 440 ps after each sampling edge, and at ss the inverter that drove d through the open transmission gate took up to 180 ps more. In the bench's run at ss (`signoff sim signoff/lane.toml rx_dfe_sel --corner ss`, waveforms written from the same deck), q crossed half the supply 433 to 623 ps after the clock pin's crossing and settled at up to 719 ps, d crossed half the supply at up to 729 ps, and the latch closed, with its enable at half the supply, 739 to 744 ps after the crossing. d was still rising slowly through the closing edge. The latch's feedback inverter had not turned when its clocked keeper came on, and the keeper put d back to the bit before. Each latch then held the previous bit, which is why d_a followed the expected bit one bit late. At tt the same drive left 113 ps from d at half the supply to the closing edge, and still two of five mismatch samples at tt made 3 and 4 selection errors (`signoff sim signoff/lane.toml rx_dfe_sel --corner tt --samples 5` on the earlier bench).

The lane presents q far earlier. In the lane's transient at ss of a full sign-off run of c1049b5, whose cells are the present ones, q crosses half the supply 297 to 376 ps after the clock pin's crossing and settles by 426 ps, d crosses by 383 ps, and the latch closes 755 to 760 ps after the crossing. A plain ngspice deck of rx_dly at the trained code 34, loaded by the lane's slicer pairs, selectors, demux and wire, gives clka_d 115.6 ps after clka at ss, where the bench's ideal sources gave 80 ps.

## Fix

The bench now makes q with two rx_slicer_pair cells at the middle trim code. Each slicer's threshold moves 60 mV to one side of a 0.1 V input while that slicer is in reset, 300 ps before its sampling edge, so the four slicers decide the same 24 bits as before and their q edges come at each corner's own decision time. 60 mV is about half the lane's eye height at ss (131.8 mV), the least the selected slicer sees there, and it lies above the untrimmed offset and hysteresis of the slicers' mismatch samples. The clocks pass the delay line's output stage and its 80 ps copy, as in slicer_timing, and d carries the demux flip-flop and the lane's wire. Each decision is read where its latch closes and d just before the latch opens again. The bench fails when a slicer leaves the pattern or a latch edge is not found, since the check would then cover fewer cases than it counts.

With this drive at ss, q crosses half the supply 279 to 367 ps after the clock pin's crossing and settles by 436 ps, clka_d follows clka by 111 to 114 ps, and the latch closes 777 to 783 ps after the crossing (`signoff sim signoff/lane.toml rx_dfe_sel --corner ss`, waveforms written from the same deck). The selector makes no selection or forced error at any corner, crossing or mismatch sample run (design note "Crossed corners", section Slicer pair and selector). The cell is unchanged.

## Setup of the retiming latch at ss

The latch needs q settled well before its enable falls, because its transmission gates begin to close before the enable reaches half the supply and its feedback inverter is slow to turn. Plain ngspice runs of the bench's ss deck with clka and clkb high 250, 275 and 300 ps shorter moved the closing edge toward q. With the edge at least 97.4 ps after every q had settled to 90 % of its swing the selector made no error, and at 74.4 ps it made 14 selection and 2 forced errors. In the passing run d had settled to 90 % of its swing 78.5 ps before the edge. slicer_timing's setup slack then counted from that point of d to the same edge, which left up to about 80 ps of the latch's own setup out of the row. It now counts from the latch's feedback node (design note "Setup of the retiming latch").

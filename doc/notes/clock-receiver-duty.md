# Clock receiver duty under mismatch

The delay line keeps clka and clkb crossing together, so the clka to clkb spacing is the duty cycle of the clocks that rx_ckrx puts on the spine. rx_ckrx makes cka and ckb from two single-ended decisions, a PMOS pair over a low-threshold mirror and an inverter chain on each side, and each decision has its own offset. On the forwarded clock's slow edges an offset moves a rising and a falling edge in opposite directions. The cross pairs pull cka and ckb toward complementary, which only averages the two sides. One decision for both clocks, or a cross pair strong enough to force them complementary, would leave the spacing set by the same kind of offset, so the cell keeps its two decisions and lowers their offsets instead. Neither alternative was simulated. With mismatch on, the first cut spread the spine's spacing far more than the received clock's own duty.

## Where the spread arises

Each spine edge was timed at each stage of its side against the received crossing that starts it, in three mismatch samples at tt. In the first cut about half of the spacing error was already at the converter output y, and the first inverter doubled it. The stages after that added little. Four times the area in the first two inverters alone left the error unchanged. A larger pair and mirror and more tail current each reduced it, both at y and through the first inverter. The tail current counts because a converter that slews turns small differences in its current and load into time.

| receiver | tail, times the reference | pair | mirror | first inverter n, p | spacing less the received high time, worst of 3 samples at ss |
|---|---|---|---|---|---|
| first cut | 6 | 12/0.15 | 6/0.3 | 2, 1.5 | -50.9 ps |
| larger pair and tail | 24 | 96/0.15 | 24/0.3 | 8, 6 | -14.1 ps |
| as built | 48 | 192/0.15 | 32/0.3 | 8, 6 | -11.1 ps |
| mirror 96/0.3 | 48 | 96/0.15 | 96/0.3 | 8, 6 | -15.1 ps |

A wider or longer mirror slows its diode node and gives back more than its matching wins. A first inverter with a lower trip point (8 um NMOS over a 1 or 2 um PMOS) also made the error worse and skewed cka against ckb by up to 84 ps at ss. The table comes from a copy of `benches/clock_receiver.sp` that times every stage, schematic.

## Results

| corner | received high time | spine spacing | receiver delay | supply current |
|---|---|---|---|---|
| tt | 623.9 to 625.5 ps | 618.9 to 631.1 ps | 316.2 ps | 5.53 mA |
| ss | 623.3 to 626.2 ps | 613.3 to 636.7 ps | 407.0 ps | 5.23 mA |
| ff | 624.3 to 625.3 ps | 621.3 to 628.8 ps | 233.9 ps | 6.44 mA |

The received high time and spine spacing come from `benches/clock_receiver.sp` in three mismatch samples (`signoff sim ... clock_receiver --corner C --samples 3`), and the delay and current from `benches/rx_ckrx.sp`, all schematic. The first cut read 596.6 to 653.5 ps at tt in three samples and 573.3 to 676.7 ps at ss in four on the spine, with 432.8, 548.7 and 346.0 ps of delay and 2.38, 2.36 and 2.51 mA at tt, ss and ff. In ten samples the spine spacing stays between 618.0 and 632.0 ps at tt and between 611.6 and 638.4 ps at ss. The jitter estimate of `benches/rx_ckrx.sp` falls from 0.76 to 0.21 ps rms at tt, and the skew between cka and ckb is 2.4 ps at tt.

Through the whole clock path at the top code (`benches/clock_spacing.sp`, three samples) clka to clkb reads as below. At tt the delay line's own mismatch now sets the larger part, and at ss the line still multiplies the receiver's duty error (design note "Delay line gain on a duty error at ss").

| corner | clka to clkb, first cut | clka to clkb, as built |
|---|---|---|
| tt | 599.0 to 651.0 ps | 608.7 to 641.3 ps |
| ss | 281.6 to 967.9 ps | 577.3 to 672.7 ps |
| ff | 606.9 to 643.1 ps | 614.4 to 635.6 ps |

From the first cut to the cell as built, the pads to clka delay at code 0 falls from 1715.6 to 1607.1 ps at tt (`benches/clock_fixed_delay.sp`), and the clock path's drift at code 64 from 426.5 to 386.8 ps (`benches/clock_drift.sp`). The model's whole clock path deck (`model.blocks.whole_clock`) starts and settles at every corner, with clka 2008.0, 2621.7 and 1577.2 ps after the far-end edge at tt, ss and ff.

The receiver's supply current is about twice that of the first cut. Divided among 16 lanes it adds about 0.22 pJ a bit at tt.

## Duty loop

A duty loop was tried before the sizes above. Each spine clock was averaged by a kit poly resistor and a MIM capacitor (about 4 ns), and an NMOS pair driven by the two averages pulled the converter input of the longer half down. On the first cut it held the spine between 616.7 and 633.2 ps at tt and between 613.2 and 636.7 ps at ss in four samples, and raised the delay at tt by 60 ps.

The loop is not in rx_ckrx because the model's whole clock path deck does not start with it. That deck leaves out one period and requires the last three edges, six periods later, to agree within 2 ps. The stopped clock drives the averages toward the rails, and their recovery left 32.3 ps at tt and 20.7 ps at ff between those edges. From the operating point the loop also held clka low for the deck's first three periods at tt. Averages of about 1 ns left 3.6 ps at tt and narrowed the spread at ss only to 604.6 to 645.4 ps.

# Clock receiver duty under mismatch

The delay line keeps clka and clkb crossing together, so the clka to clkb spacing is the duty cycle of the clocks that rx_ckrx puts on the spine. rx_ckrx makes cka and ckb from two single-ended decisions, a PMOS pair over a low-threshold mirror and an inverter chain on each side, and each decision has its own offset. On the forwarded clock's slow edges an offset moves a rising and a falling edge in opposite directions, and the cross pairs only average the two sides. With mismatch on, the spine's spacing spread far more than the received clock's own duty.

| corner | received clock high time | spine spacing, as built | spine spacing, with a duty loop |
|---|---|---|---|
| tt | 623.9 to 626.0 ps | 596.6 to 653.5 ps | 616.7 to 633.2 ps |
| ss | 623.4 to 626.2 ps | 573.3 to 676.7 ps | 613.2 to 636.7 ps |

A duty loop was tried that holds the two halves of the spine clock equal. Each spine clock is averaged by a kit poly resistor and a MIM capacitor (about 4 ns), and an NMOS pair driven by the two averages pulls the converter input of the longer half down. Two PMOS copies of the bias return the pair's common current to the converter inputs. Larger pairs and mirrors (24/0.3 um and 12/0.6 um) without the loop still left the spine's high time between 589.6 and 639.0 ps at ss in four samples, and with the loop they cost 178 ps of receiver delay at tt against 60 ps for the loop alone. A correction tail of 200 uA rather than 120 uA lost the clock in one of four samples at ss, and correction pairs on the mirror diodes rather than the converter inputs skewed cka and ckb by 15 ps without mismatch.

The table comes from `benches/clock_receiver.sp`, both halves of the period in four mismatch samples, schematic. The loop raises the receiver's delay at tt from 433 ps to 493 ps (`benches/rx_ckrx.sp`) and the pads to clka delay from 1716 ps to 1770 ps (`benches/clock_fixed_delay.sp`), and the clock path drifts 447 ps (`benches/clock_drift.sp`), all schematic. Through the whole clock path it gives 604.8 to 645.2 ps at tt and 611.9 to 638.0 ps at ff in three mismatch samples (`benches/clock_spacing.sp`), so at tt the line's own mismatch is then the larger part.

The loop is not in rx_ckrx. The model's whole clock path deck leaves out one period and times the slicer clocks six periods later, and it requires the last three edges to agree within 2 ps. The stopped clock drives the loop's averages toward the rails, and its recovery left 32.3 ps at tt and 20.7 ps at ff between those edges. From the operating point the loop also held clka low for the deck's first three periods at tt, because the averages start at the rails. Averages of about 1 ns and 0.7 ns left 3.6 ps and 6.0 ps at tt, and the 1 ns loop narrowed the spread at ss only to 604.6 to 645.4 ps.

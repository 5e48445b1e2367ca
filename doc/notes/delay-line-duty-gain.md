# Delay line gain on a duty error at ss

At ss and the top code the loaded nodes of rx_dly do not settle within a half period. The rising edges stop up to 90 mV short of vdd, so a node that was high for less time starts its next fall from a lower level and falls sooner. A high time shorter than half the period therefore shrinks further at every stage, and the line multiplies a duty error at its input rather than passing it on. The cross pairs keep clka and clkb crossing together but do not restore the duty, so the error reaches the clka to clkb spacing.

| line | corner | input high time | clka to clkb, both halves | gain on the duty error |
|---|---|---|---|---|
| 24 stages as built | ss | 625.0 ps | 625.0, 625.0 ps | |
| 24 stages as built | ss | 595.0 ps | 446.4, 803.6 ps | 6.0 |
| 24 stages as built | tt | 595.0 ps | 592.7, 657.3 ps | 1.1 |
| 24 stages, stage inverters 3/5 um | ss | 595.0 ps | 556.2, 693.8 ps | 2.3 |
| 24 stages, stage inverters 2/7 um | ss | 595.0 ps | 555.7, 694.3 ps | 2.3 |
| 24 stages, stage inverters 3/7 um, 2.65 um units | ss | 595.0 ps | clock lost | |
| 32 stages | ss | 595.0 ps | 560.6, 689.4 ps | 2.2 |

Along the line at ss the high time of the even nodes went from 594 ps at the first node to 565 ps at node 12 and 453 ps at node 24. At tt it stayed between 589 and 596 ps. The runs drove rx_dly alone from 50 ohm sources at the top code without mismatch, schematic.

The stronger stages gain less only because they carry less range: with 2.1 um units they give 1096 ps (3/5 um) and 1114 ps (2/7 um) at ff against the 1250 ps that the line needs, and 3/7 um stages reach 1210 ps only with 2.5 um units. Restoring the range with larger units brings the gain back, because the loaded time constant of a stage is set by its share of the range. Thirty-two stages lower the gain by spreading the range thinner and add eight stages to the delay at code 0.

Through the whole clock path at ss this gain turns the receiver's duty error into 281.6 to 967.9 ps as built, and 507.9 to 792.7 ps with the duty loop tried in the receiver (design note "Clock receiver duty under mismatch"), in three mismatch samples of `benches/clock_spacing.sp`.

# Thresholds still settling in the slicer benches

The offset and timing benches drive vth_hi and vth_lo through 2 kohm onto 30 by 30 um of decoupling, a time constant of 3.6 ns. The operating point has both pairs in reset. The first evaluations move enough gate charge onto the thresholds to lift them by about 11 mV, and the excursion decays over several time constants. `slicer_offset` read its trip points within 5.2 ns of the start and compared them with the source's 0.1 V, not with the threshold that the slicer saw. Calibration ties both inputs of a slicer to its threshold and can't see the excursion, so every trimmed trip point read high by the threshold's excursion at its sampling edge. At tt without mismatch that was 7.1 mV for hi_a, 5.9 mV for hi_b, 4.8 mV for lo_a and 3.9 mV for lo_b. In `slicer_timing` the same excursion took margin from the first bits of the pattern.

`slicer_offset` now measures each threshold at its slicer's sampling edge and gives the trip point against it. With the cell unchanged, the worst trimmed offset at tt without mismatch falls from 4.4 to 2.7 mV (`slicer_offset`, schematic). `slicer_timing` starts its pattern eight periods after the clocks, when the mean excursion over a period has decayed to 0.7 mV at tt. The ripple of about 4 mV that each period's kicks leave on the bench's decoupling stays, because the slicer sees it.

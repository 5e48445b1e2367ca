# Crosstalk against the plan's budget

The plan budgets 11 mV of crosstalk from two aligned aggressors. The channel's pulse check (`signoff sim signoff/lane.toml channel_pulse --corner tt`, schematic) gives 0.18 mV at the victim's sampling cursor, a worst-pattern sum over all bits of both aggressors of 0.36 mV at the cursor and 0.72 mV at the worst phase of the UI, and a far-end precursor of 0.07 mV. The planes 2 um above and below the strip hold the coupling coefficient to 0.0019. The coupling formula leaves out the strips' side walls, whose parallel-plate bound is under 1 % of the strip's capacitance. The vertical budget is to be recomputed by make budget, which is not written yet.

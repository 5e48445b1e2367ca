# Crosstalk against the plan's budget

The plan budgets 11 mV of crosstalk from two aligned aggressors. The channel's pulse check (`python3 benches/channel_pulse.py --corner tt`, schematic) gives 10.9 mV at the victim's sampling cursor, but the worst-pattern sum over all bits of both aggressors is 23 mV, and the far-end precursor is 0.46 mV rather than the planned 7 mV. The vertical budget is to be recomputed by make budget, which is not written yet.

# Trim step and centre

Trim varactors on both integrating nodes gave a 3.05 mV step at tt, above the 3.0 mV limit of the plan. The trim is one-sided with 0.2 um varactors. Its offset at code 32 was then -4 to -9 mV, and 29 fixed units on the other node, instead of 32, centre it.

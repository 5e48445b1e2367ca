# Integrating nodes left unreset

Leaving the StrongARM's integrating nodes unreset, with an equaliser, to gain speed kept 17 to 25 mV of history and gave -45 to -74 mV of hysteresis. All four nodes reset to ground, which costs about 130 ps at ss.

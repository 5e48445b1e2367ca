# Half units of the threshold DAC string

The half-step units beside Vref were first one kit resistor with m=2. ngspice ignores m on the kit resistor's subcircuit, so the unit stayed whole and h1 at code 0 came out at -2.80 mV with a 5.6 mV step. Each half unit is now two separate units in parallel.

# Slicer outputs stalled near 0.8 V

The regular PMOS threshold is about 0.8 V at minimum length, so the StrongARM's outputs stalled near a 0.8 V common mode and the decision took 580 to 650 ps at ss. A low-threshold NMOS cross pair, latch PMOS with body on source, and a larger tail and input pair bring it to 516 ps at ss.

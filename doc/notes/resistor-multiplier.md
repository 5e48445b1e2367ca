# Multiplier on fixed-width kit resistors

ngspice ignores m on the kit's fixed-width poly resistors (res_high_po_5p73 and the like) and on the resistor subcircuits generally, so an instance with m=5 simulated as one unit. Parallel units are separate instances, or the scalable res_high_po with mult.

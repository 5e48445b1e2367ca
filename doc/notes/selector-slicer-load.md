# Slicer output loaded by pass gates

A pass-gate mux driven straight from q_hi and q_lo took up to 229 ps, depending on the driver, because the slicer output had to charge both pass gates and the store node. The slicer outputs now see only gate capacitance.

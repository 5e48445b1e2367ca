# Wrapped subcircuit line in xschem netlists

xschem wraps a long .subckt line and comments out its continuation together with the line itself. Restoring only the first line left rx_slicer_pair with 14 of its 21 ports. The Makefile now restores the continuation lines too.

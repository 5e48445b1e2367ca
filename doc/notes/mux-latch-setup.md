# Setup time of the far-end mux latch

The first tx_mux2 latch needed 185 ps of setup at tt, because its input stack and the inverter after it were too small to pull the latch node up. The stack is now 1.5/3 um and the inverter 1/2 um.

# Skewed code bits in the delay line

In the first binary-load rx_dly, bit 6 came from a larger flop driving 128 switch gates and switched 113 ps after the other bits, so a code step shortened a clock pulse by about 100 ps at tt. Every load line now has the same flop, the same buffer and the same gate load, and the lines switch within 12 to 18 ps of each other.

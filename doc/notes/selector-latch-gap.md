# Short gap between the retiming latches

The gap from one latch closing to the other opening was 24 ps rather than about 80 ps. Closing went through a 1 um NAND PMOS and was slower than opening, and the bench's kit clock buffers made their falling output about 22 ps later than their rising one. A wide NAND3 PMOS and a strong inverter NMOS in the closing path, and bench clocks taken straight from the 50 ohm sources, give 69 ps at tt.

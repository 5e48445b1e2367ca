# Symmetric sections

The first ladder with T lines, on the earlier 52 ohm cross-section, placed each strip's whole series loss at the input of its section. Its transmission matched a ladder of 200 sections within 0.01 dB up to 6 GHz, but the impedance read from its open and short input impedances did not. The lumped 5.9 ohm at the port made sqrt(Zopen Zshort) 60.4 ohm at 10 GHz against 57.0 ohm for the converged line, and the extracted L 0.400 nH/mm against 0.365 nH/mm at 1 GHz. The series loss is now split in two halves about the T line, which gives 0.362 nH/mm with 20 sections. Both were found with a numpy cascade of the sections' ABCD matrices outside the project and confirmed by the channel bench.

# Frequency vector of a one-point ac run

After an ac analysis at one frequency, ngspice holds frequency as a scalar, so frequency[0] is an error. The channel bench reads frequency directly, and compares the frequency grid of written data to 1e-6 because wrdata keeps nine significant digits.

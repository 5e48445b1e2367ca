# Delayed clock copy too slow

Two balanced inverters could not bring the delayed clock copy below 86 ps. Skewed inverters, timed on the rising edge alone, give 79 ps at tt.

# Driver resistor with a false operating point

The first tx_sst used the 2 kohm/sq extra-high poly resistor. Its voltage coefficient makes the model's resistance negative above about 3.7 V across it, and the operating point of a static off leg landed on a false solution with 491 V across the resistor. The legs now use the linear high poly resistor.

# Varactor trim line drivers

Trim lines driven through 1 kohm or by minimum inverters made the top bit 13 mV non-linear. Each line now has its own inverter sized with its bit weight.

# Clock pulses shortened at a carry

Binary load lines switch many units at a carry, on every stage at once. A switch that turns off while its node is high leaves its capacitor charged, and the next falling edge pulls the capacitor's bottom plate below ground, where the off switch conducts again and the unit still loads that edge. A switch that turns on while its node is high takes charge from the node. With the line drivers ramping together over 300 ps the step from code 63 to 64 shortened a clka pulse to 458 ps at ss, and with the rising lines later than the falling ones to 481 ps. Switches between the node and a grounded capacitor kept the pulse above 585 ps only with units too weak for 1250 ps of range at ff (635 ps).

The line registers now drive fast lines through one more inverter, and the rising lines run about 150 ps ahead of the falling ones at ss, so that new units are on before old ones go and no edge sees an unloaded stage. The shortest pulse across the step is 588.8 ps at ss (`benches/rx_dly_step.sp`, pulse_min_ps). A smaller head start (116 ps) gave 587.7 ps and more (248 ps) 576.6 ps, so the margin is small and the head start must be checked at every corner. With the wire loads of the design note "Wire load estimates" the head start is 146 ps and the pulse 586.9 ps (`signoff sim signoff/lane.toml rx_dly_step --corner ss`).

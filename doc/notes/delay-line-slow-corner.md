# Delay line loses the clock at ss

At ss the first-cut rx_dly passes the 800 MHz clock only up to about code 64. Each loaded node's time constant approaches the half period, and the NMOS switch's slow source-follower tail adds memory, so a pulse-width error grows along the 32 loaded stages until the pulses vanish. At code 127 there is no output. Scratch runs at ss passed with two units a stage and failed with four. The fix is lighter nodes, about 110 ps or less each at ss, over more stages with at most two units each and a lighter wire estimate. The minimum delay of 2.4 ns at tt also makes the clock path drift far more than the eye allows (case R4 of the design review). This failure is open and stands in the list of open items.

# Bit lag of the model at ff

The logic bench judges a trained lane by the errors of a copy of its lane at fixed codes, counted against the PRBS7 it was sent at the best bit lag. Lags of 0 to 15 bits were tried. LaneModel's latency grows with the reach of its pulse, and the ff tables' pulse stays above its support threshold from 5963 ps before the far-end edge that launches it, which makes a latency of 18 slots against 14 at tt. At delay codes below 57 the decisions then lag the bits sent by 16 bits or more, and a map of LaneModel errors against delay code on the ff tables showed every code from 0 to 56 closed, where the sequencer's self-synchronising checker saw open eyes.

Every lag of one PRBS7 period, 0 to 126 bits, is now tried. The bench runs its model case on the tt tables, whose lag stays near 11 bits, so no bench result had depended on it.

# Clock path supply sensitivity

The forwarded clock reaches the slicers through rx_ckrx and rx_dly, both on the receiver's vdd, one to three clock periods after the receiver pads. Every stage of that path is a CMOS gate whose delay falls as vdd rises, and the data path does not pass through the same gates, so noise on the receiver's vdd moves the sampling instant against the data. The design review found this sensitivity large against the model's clock jitter (case J6).

## Bench

`benches/clock_supply.sp` runs the whole clock path of the lane (rx_clock with the slicer clock loads on clka, clkb and their delayed copies). The far-end clock driver keeps its own supplies, and the receiver's and the delay line's vdd step up by 1 % in 100 ps at 13.4 ns. Two edges before the step and two after it are each followed from the crossing of the receiver pads through the spine and along the line to clka, and timed at half the nominal supply on both sides of the step. The two edges before the step leave the line before it starts at every code, and those after it start from the pads 1.5 ns after it. The bench runs codes 0, 64 and 127 in turn and fails if the two edges of a pair differ by more than 0.5 ps. It prints the shortening of the path per mV of step, and that of the receiver alone (pads to spine).

## Results

Schematic, tt, from `signoff sim signoff/lane.toml clock_supply --corner tt`. The edges of a pair agreed within 0.27 ps. The deck that signoff wrote for that run, rerun in ngspice with a 2 ps maximum step in place of 5 ps, gave 1.291 ps/mV at code 0 and 3.288 ps/mV at code 127, so the time step moves the sensitivity by less than 0.3 %.

| code | receiver pads to clka | sensitivity, whole path | sensitivity, pads to spine |
|---|---|---|---|
| 0 | 1607.0 ps | 1.287 ps/mV | 0.244 ps/mV |
| 64 | 2528.3 ps | 2.276 ps/mV | 0.244 ps/mV |
| 127 | 3648.1 ps | 3.289 ps/mV | 0.244 ps/mV |

A 1 % step shortens the path by 1.44 % at code 0 and by 1.62 % at codes 64 and 127. The receiver carries a fixed 0.244 ps/mV, and the rest is the line's and grows with the code's load. The design review's figures of case J6 lie about 5 % above these.

## Jitter budget

Typical lanes train the delay at codes of about 30 to 60. The sensitivity rises by nearly the same amount from code 0 to 64 as from 64 to 127, so it is interpolated linearly in the code, and the path moves 1.75 ps/mV at code 30 and 2.21 ps/mV at code 60. Supply noise on the receiver's vdd of 2.9 mV rms at code 30, and of 2.3 mV rms at code 60, alone makes the 5 ps rms clock jitter that the model assumes, when none of it is shared with the data path. That is 0.16 % and 0.13 % of the supply. The model holds one jitter figure for every source, so the receiver's supply noise must stay well under these levels for its estimates to hold, or the jitter that it assumes must grow.

# Lane transient time step

The whole-lane transient is the longest single run of a sign-off run, 1397 CPU seconds at tt for 102 ns (`python3 -m simulation.lane --corner tt`, trapezoidal integration with a 5 ps step cap). Its deck was rerun by hand with a larger cap and with Gear integration to see whether the step cap sets its cost.

| integration and step cap | result | CPU seconds |
|---|---|---|
| trapezoidal, 5 ps | 102 ns, the lane's own run | 1397 |
| trapezoidal, 10 ps | stopped at 45.0 ns, time step too small at an ESD diode's inner node of the receiver pad | 1057 to the stop |
| trapezoidal, 20 ps | stopped at 20.7 ns, time step too small at an aggressor pad's ESD diode | 568 to the stop |
| Gear, 5, 10 and 20 ps | still running after 1380 CPU seconds each, stopped by hand | more than 1380 |

The larger caps ran slower per nanosecond before they stopped, and Gear was no faster at any cap, so the circuit's own edges set the step and the 5 ps cap stays. Each run was a plain `ngspice -b` of the tt lane deck with only its `tran` line or `.option` line changed, on a machine shared with other runs.

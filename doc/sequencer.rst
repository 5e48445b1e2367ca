Training sequencer
==================

The sequencer is not built yet. This page holds the rules that its design must keep, including those from the second reading of the plan (cases R1, R2 and R4 of the design review). It runs on the host's 100 MHz clock, on 16-bit words from the lane's gearbox and FIFO, and discards a fixed number of words after every code change.

Steps
-----

1. Offset calibration of the four slicers with the calibration switch on and h1 at code 0, by successive approximation on each 6-bit trim code with a majority of 64 decisions a step, then one more majority at the final code. A slicer's cal_fail is set only when that code is 0 or 63 and the last majority still points beyond it.
2. A sweep of all 128 delay codes against the 32 h1 codes, counting errors over a set number of words at each point without waiting for lock. The delay code moves one step at a time along a serpentine path and leaves the sequencer Gray-coded, because rx_dly synchronises it on the forwarded clock.
3. The pick is the centre of the widest error-free delay run that touches neither end code, at the h1 code where that run is widest. rx_dly covers at least 2 UI at the fast corner, so every eye of up to 1 UI lies whole inside the code range at some phase (R1).
4. Threshold centring sweeps a common offset added to the four trim codes and centres its error-free range. The sweep runs at an h1 code raised above the picked one until both failing edges lie inside every slicer's trim range. The trim sums saturate at 0 and 63, and a sweep that finds no failing edge on one side ends in the fail state (R2).
5. Lock at the chosen codes, within a time-out. Every wait has a time-out that ends in the fail state.
6. Tracking after lock. On periodic PRBS bursts the delay code is tried one step early and one step late, and moved one step toward the side with fewer errors, so supply and temperature drift of the clock path stays inside the eye (R4).

Checks
------

The logic bench around the model will carry a case for each rule above: a good eye that straddles code 0, a mid-level error beyond one side of the trim range, and a lane trained at one supply and temperature end and run at the other.

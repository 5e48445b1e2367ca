# Lane bench

`python3 -m simulation.lane --corner c` is the `lane` sign-off bench, and with `--model` the `model` bench. Both run from the corner's models and the netlisted leaf cells, which signoff hands over as `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and which `simulation.spice.setup` writes under `build/run/lane/CORNER/` outside signoff. Nothing is kept between runs.

## Codes

The model's tables are built at the corner (`model.tables.build`), the logic trains one lane on them (`logic.train.train`), and the model's figures are taken at the trained codes (`model.figures.figures`). The `model` bench prints those figures, the codes and `trained` and stops there. The `lane` bench goes on to the transistors with the trained codes, the model's slicer apertures and the model's clock delay at the trained delay code.

With `--own-codes`, or where the model or the logic is missing, the lane chooses its codes from its own block runs and prints no `trained` figure. The h1 code is the DAC code nearest half of the pulse's first post-cursor. Each trim code is the flip of its slicer with the calibration switch closed. The delay code is chosen last, so that the decision instant lies a whole number of unit intervals after the middle of the pulse, nearest the middle of the delay line's range. The `model` bench refuses to run without training.

## Decks

| deck | circuit | measures |
|---|---|---|
| pulse | far-end mux and driver, pads, channel, termination, slicer pairs held in reset | launch time to the pulse peak, h0, precursor and six post-cursors against the settled line |
| clock | clock driver, clock legs, clock receiver, delay line | far-end clock edge to clka and clkb for one delay code |
| dac | threshold DAC | h1 at every code |
| trim | DAC and both slicer pairs, calibration switch closed | each slicer's decision at a set of trim codes |
| trip | 50 ohm source, pads, channel, termination, DAC and both slicer pairs running | each slicer's trip point in mission mode, input ramped up and down |
| aperture | 50 ohm source into the receiver pad, termination, DAC and both slicer pairs | each slicer's delay from its clock pin's crossing to its decision instant |
| lane | the whole lane with PRBS7 on the victim and on both aggressors | bits, selections, eye, sampling time, latch gap, energy |

The pulse bit is sent 3.75 ns after the far-end mux has started sending zeros. Its baseline is the mean over the four unit intervals before its launch edge, and the measurement fails when the baseline moves by more than 1 mV there, when h0 is not positive or when a post-cursor exceeds half of h0.

The trip deck ramps the slicer input across both thresholds and back, beyond them by 20 mV plus 3 mV for every code that a trim lies away from 32, at 2.5 mV a clock period, because the threshold centring after calibration moves the trip points away from the thresholds on purpose. A slicer's trip point is the middle between the highest input it decided 0 and the lowest it decided 1, averaged over both ramps, and the ramps' difference is its hysteresis. The aperture deck steps the input by 20 mV beyond both thresholds once for each phase a period, from 80 ps before to 220 ps after the clock edge in 12 ps steps, rising for one phase and falling for the other, then the reverse. The decision instant is where the slicer's decisions flip, with the step timed where it crosses the slicer's own mission trip point. It runs only where the model's tables, which measure the same delay, are not used.

## Selection

The selection check reads every decision of both phases from the end of the delay line's code load to the end of the record. A selected decision is rx_dfe_sel's d, read halfway through its latch's hold, from the latch's first closing after the sampling edge to its next opening. A slicer holds its decision until it decides again, so each slicer's decision is read at its next decision instant, its clock pin's crossing one period on plus its aperture. The previous decided bit is the other phase's selected decision from its latest sampling edge. A selected decision counts as a selection error where it differs from q_hi after a 1 or from q_lo after a 0, so a latch that holds an old decision, or a slicer that decides after its latch has closed, counts wherever the decisions differ. Each slicer is also compared with the bits sent, apart where it was the selected slicer and where not, so that a wrong slicer shows where selection hides it.

A wrong select can only show where the two slicers of a phase differ, which `slicer_disagreements` counts. Where the eye is open by far more than the two thresholds' spacing they differ on no bit. At tt on the trained codes they differed on none of the 143 decisions checked (`signoff sim signoff/lane.toml lane --corner tt`), so an inverted select passes the lane. The rx_dfe_sel bench drives differing decisions and prints their selection errors as `sel_errors`.

A decision read between a quarter and three quarters of the supply, a latch that does not close within a period of its sampling edge or does not open again, a missing vector, and checks that cover fewer than each phase's half of the compared bits end the run with an error.

## Figures

The eye height and the sampling time are read at each phase's decision instant, its clock pin's crossing plus the mean aperture of its two slicers. The eye height is the lowest one less the highest zero after the DFE tap. The sampling time is the mean offset of the decision instants from the pulse peaks of the bits they decide.

| figure | meaning |
|---|---|
| bit_errors, bits_compared | PRBS7 errors at the best cyclic alignment and the bits compared |
| alignment_margin | errors at the next best alignment |
| selection_errors, selections_checked | selected decisions that differ from the decision of the slicer that the previous decided bit selects, and the decisions checked, both phases |
| slicer_disagreements | checked decisions at which the two slicers of a phase differ |
| slicer_errors_SLICER_selected, slicer_errors_SLICER_unselected | a slicer's decisions against the bits sent, where the previous decided bit selected it and where not |
| eye_height_mv | eye at the slicer input at the decision instants |
| sample_offset_ps, sample_spread_ps | decision instant against the pulse peak, mean and spread |
| clock_pin_offset_ps | the same at the clock pins' crossings |
| aperture_SLICER_ps | clock pin's crossing to decision instant |
| mission_offset_SLICER_mv, hysteresis_SLICER_mv | trip point in mission mode against the slicer's threshold at its trim code, and the difference between the ramps |
| model_offset_SLICER_mv | the model's offset table at the same trim code, which calibration on the model used |
| trim_SLICER, delay_code, h1_code, ref_code | codes the lane ran with |
| latch_gap_ps | smallest time from one retiming latch closing to the other opening |
| energy_pj_per_bit | all rails, the clock driver and clock receiver divided by 16 |
| cpu_seconds | CPU time of the whole-lane transient |
| pulse_h0_mv, pulse_hK_mv, pulse_precursor_mv, pulse_baseline_drift_mv | the pulse deck's cursors |
| launch_ps, pulse_centre_ps | far-end clock edge to the pulse's peak and to the middle of its half-height crossings |
| trained, done, fail, cal_fail | training's result |
| model_NAME | each of the model's figures |
| eye_height_error_pct | model against transistors on the eye height, in percent of the transistors' |
| sample_time_difference_ps | transistor sampling time less the model's |

The figures are also written to `lane.figures` in the run folder, where `doc/plots/eye.py` reads the apertures. Every failed simulation or measurement ends the run with a non-zero exit.

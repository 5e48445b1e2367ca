# Error-rate model

The model in `model/` estimates the lane's error rate from tables that its own decks simulate at a corner. It evaluates one decision as the sum of the cursors times the bits, the crosstalk, noise at the sampling instant and jitter on that instant, and decides with the selected threshold, the slicer's trimmed trip point, its hysteresis and a resolution-time limit. Every rate it prints is an estimate that assumes 2 mV rms noise at the slicer input and 5 ps rms clock jitter.

## Tables

`model.tables.build(corner, folder, header, netlist)` runs the decks of `model/decks/` in `folder`, three at a time with the clock decks first, and returns the tables, which `Tables.save` writes as one file and `model.tables.load` reads back. A missing field, a wrong shape, a value that is not finite or a file that is not a readable archive fails the load. Nothing is kept between runs.

| deck | simulates | table |
|---|---|---|
| driver | tx_lane into pads, one channel_line and rx_term, one bit | open-circuit pulse spectrum, launch to driver output delay |
| source | tx_sst held low and held high, the driver deck's load, ac | output impedance (mean of the two states), load impedance, far vddl |
| network | pads and channel_3line, six ports held at 0.1 V, ac | six-port admittance |
| receiver | rx_term with both slicer pairs and the input wire, clocks low, ac | receiver input impedance, aggressor termination impedance |
| dac | rx_dac, operating points | vth_hi and vth_lo at every h1 code at the default ref code, Vref at every ref code, and the other rows moved with Vref |
| hysteresis, offset | both slicer pairs through the line end, pad and rx_term, both clocks running | trip point at every trim code of each slicer, hysteresis |
| timing | the same, with both selectors forced | resolution time against input overdrive, aperture delay |
| clock | rx_clock from the far-end clock at code 0 | far-end edge to clka and clkb rising at code 0, received clock levels |
| clock_line_0 to clock_line_2 | receiver pads, rx_term, rx_ckrx and rx_dly from 50 ohm sources at the received levels, a third of the codes stepped in each, every line node written | delay at every code less the delay at code 0, spliced from the edges that cross the line under each code |
| pulse | driver, pads, channel and receiver input in one transient | check of the composed pulse |

The link is split at the pads. The driver's pulse and impedance, the six-port and the two receiver impedances are combined in the frequency domain on a 25 MHz grid to 20 GHz and turned into the victim pulse and both crosstalk pulses by FFT, so the far end's driver can come from one corner and the rest from another (`model.tables.far_end` and `model.tables.combine`). The clock path stays at the receiver's corner, because one deck holds the far-end clock driver and the receiver's clock path together. The aggressors are the lane bench's sources, one UI of far-end vddl with 60 ps edges behind 50 ohm, launched with the driver's delay. The composed pulse is compared with the whole pulse deck at the same corner, and the largest difference over the record in percent of the peak is kept as `pulse_error_pct`.

The trip points are found by a successive approximation inside the transient (see the note on the offset search). A trip point is the input less the threshold at which a slicer's decision changes, the mean of its values after a one and after a zero. The hysteresis is the trip point after a zero less the trip point after a one. A slicer's resolution margin is the overdrive at which its time from clock to selected decision reaches the other phase's sampling edge less 20 ps of latch setup, and a decision closer than that to its trip point counts as an error in the estimate and as a coin toss in the lane model.

## Lane model

`model.lane.LaneModel(tables, seed).run(codes, sent)` returns the receiver's decisions for the far end's bits, one slot each, phase a on even slots. A slot samples at its clock's far-end edge plus the clock path at the delay code, the slicer's aperture delay and the jitter, a fixed number of slots late, so every bit it sees has been sent. The aggressors send random bits. With `cal` set each slicer's input sits on its threshold and its own noise decides, and with `force_en` set each phase passes q_hi or q_lo as `force_val` says. `offset_mv(slicer, trim)` reads the trip point table, and `margins(codes)` gives the decision instant against the pulse's peak in ps and the centre of the thresholds against the mid level in mV.

## Module

`model.module.Module(tables, seed)` holds the sixteen lanes of a module, which share the forwarded clock's receiver and spine and differ by what each lane owns. Each lane's delay line adds its own skew to both of its clocks at every delay code, and its four slicers add their own offsets to their trip points at every trim code. The skew and the offsets are drawn once per lane from the corner's mismatch with fixed seeds, so a module is the same on every run. The spine is lumped in the clock table's deck, so no skew from a lane's place along it is modelled. The logic bench's model case and `make train LANES=16` train these lanes, and the lane bench and `make ber` train one lane without them, because the transistor lane they serve has no drawn mismatch.

| corner | skew of a lane, rms | slicer offset before trim, rms |
|---|---|---|
| tt | 1.14 ps | 5.75 mV |
| ss | 3.33 ps | 7.59 mV |
| ff | 0.85 ps | 8.32 mV |

The skew is from `signoff sim signoff/lane.toml rx_dly_spacing --corner tt,ss,ff --samples 2`, the difference between the two samples' delays at codes 0 and 127, and the offset from `signoff sim signoff/lane.toml slicer_offset --corner tt,ss,ff --samples 2`, the difference between the two samples' untrimmed offsets of each slicer, both schematic. Two samples give only a rough rms. The skew is a few picoseconds against delay steps of 7 to 19.5 ps, so the lanes differ mostly in their trims. Sixteen lanes trained by `python3 -m logic.train --tables build/run/logic/first/tables-cold/tables.npz --lanes 16` (typical devices at 1.89 V and 0 C) all trained at delay 53 with h1 at code 0 or 1 and trims from 34 to 44, each lane's own. The logic bench's model case alone (`logic.train.simulate` of the case `model`) on tt tables built by `logic.bench.model_tables` trained all 16 lanes at delay 40 or 41 with trims, common offset included, from 32 to 44.

## Estimator

For each phase and each sampling offset the estimator draws bit patterns, with the decided bit and the one before it in equal numbers. A pattern's distance at a point of the jitter grid is the sum of the squares of the jitter and of the noise needed there to reach the decision boundary, each in units of its rms value. Every local minimum of that distance along the grid is the nearest point of one error region, so a pattern that fails on both sides of the sampling instant, as at the peak of a pulse that falls away both ways, has two. The noise and jitter are drawn from a mixture of normal densities, one centred on each of the four nearest such points and weighted by the normal density there, exp(-d/2). Each error is weighted by f(n)/f*(n), with f* the whole mixture, which keeps the estimate unbiased whichever component drew it. This is the improved importance sampling of "4-PAM System Simulation for 25 Gbps Designs" by Gupta, Lu and Kladopoulos, section "The IIS Estimator", with a mixture in place of its single shifted density.

The jitter grid reaches 12 rms jitters either side of the sampling instant in 97 points, and the signal between its points is interpolated linearly.

A wrong previous decision selects the other slicer, so each phase is estimated after a right and after a wrong decision of the other phase, and the two-state chain of the alternating phases is solved for the stationary rate. A phase counts as open when the chain's rate from the upper 95 % bounds is at or below the target. The eye width is the widest open run of offsets, scanned at 1/32 UI and each edge refined by six halvings.

### Tests

`python3 -m pytest -q tests/test_model_estimate.py` checks the estimator against exact rates on fixed seeds. Each case's 95 % interval must hold the exact rate.

| case | exact rate | what it covers |
|---|---|---|
| four cursors fixed in time, one-tap DFE, 5 mV rms noise | Q-function summed over every pattern | noise shift, DFE selection |
| five cursors that move with jitter, 5 ps rms | plain Monte Carlo on 8,000,000 draws | jitter shift |
| triangular pulse of 100 mV with 1 mV/ps edges at its peak against 70 mV, 2 mV rms noise, 5 ps rms jitter | Q(30/sqrt(29)) = 1.267e-8 | error regions on both sides of the sampling instant |
| pulse of 100 mV with a Gaussian shape of 60 ps rms, 40 ps past its peak against 33 mV, 1 mV rms noise, 5 ps rms jitter | 2.04e-22 by quadrature, its error density peaking at 9.4 rms jitters | the grid's 12-sigma reach |

The estimator that shifted toward the single nearest point on a grid of 8 rms jitters gave 0.50 of the exact rate on the triangular pulse and 5.1e-10 of it on the Gaussian pulse, both outside their intervals (the same tests with that estimator, seed 1, 40,000 draws).

On the tt tables of `make ber TARGET=1e-12 CORNER=tt`, whose pulse has 0.51 mV of h1, the mixture and the 12-sigma reach move the eye width at 1e-12 from 0.8623 to 0.8628 UI and leave it at 0.8477 UI at 1e-15 (the same command with `TABLES=` on those tables after the change).

## Commands

`make ber TARGET=1e-12 CORNER=tt` builds the tables in `build/run/model/ber-tt`, trains one lane with `logic.train` on them and prints the figures at the trained codes as `name = number` lines with the samples drawn. `FAR=ss` takes the far end's driver from another corner. `TABLES=build/run/model/ber-tt/tables.npz` takes the tables saved by an earlier run in place of building them, and trains and prints as before. `PULSE=file.csv` takes a pulse of `time_s,volts` alone with ideal slicers and a one-tap DFE at half its first post-cursor, and prints its eye width (`tests/cases/model_pulse.csv`, written by `tests/cases/model_pulse.py`, is a first-order low-pass bit).

| figure | meaning |
|---|---|
| eye_width_ui | eye width at an estimated 1e-12 |
| eye_width_1e15_ui | eye width at an estimated 1e-15 |
| eye_width_h1_zero_ui | eye width at an estimated 1e-12 with the h1 code at 0 and the other codes as trained |
| eye_height_mv | noise-free eye height at the slicer input over the lane bench's PRBS7 and aggressors, after the DFE tap |
| sample_time_ps | decision instant against the data pulse's peak |
| pulse_h1_mv | the pulse's first post-cursor, one UI after its peak |
| decision_h1_mv | the pulse's post-cursor one UI after the decision instant at the trained codes |
| h1_code_offset | trained h1 code less the code whose threshold offset is half of decision_h1_mv |
| ber_upper | upper 95 % bound of the estimate at the codes' own sampling instant |
| pulse_error_pct | composed pulse against the whole pulse deck |
| clock_code_spread_ps | largest difference between a whole edge and the splice at the last code of a spliced clock deck |
| cpu_seconds | CPU time of the table decks |

Code k of h1 sets each threshold (k - 1/2) DAC steps from Vref. For h1_code_offset the step is the size of the mean step of the DAC table's threshold offsets at the trained ref code, so a DAC with swapped taps still names the code that the design intends, and a table whose offset does not move with the code stops the figures with an error. On the RC line training puts the decision instant about 150 ps before the pulse's peak at tt, where the post-cursor is 37.1 mV against 21.5 mV one UI after the peak (`make ber TARGET=1e-12 CORNER=tt`, trained delay 37 and h1 8), so the figure takes the post-cursor at the decision instant.

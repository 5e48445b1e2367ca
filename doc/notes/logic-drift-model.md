# Drift case on the model

The logic bench's drift case trains one lane on the model with typical devices at the supply and temperature of the ff corner (1.89 V, 0 C) and runs it to those of the ss corner (1.71 V, 105 C) with tracking on. vddl keeps its ratio to vdd, as in the locked corners.

## Design

`simulation.spice.header(corner, vdd, temp)` gives a corner's model files at another supply and temperature, and `setup` with the same arguments writes it with the cells into a run folder. `logic.bench.drift_tables` builds the tables at each end (`DRIFT_ENDS`), and the bench builds the typical, cold and hot tables at once (`TABLE_BUILDS`), each one deck at a time, unless `--tables`, `--cold` or `--hot` gives them.

The lane moves from the cold to the hot tables in `DRIFT_STEPS` equal steps over `DRIFT_CYCLES` host cycles. Each step is `model.tables.blend`, every field interpolated between the two ends, and `LaneModel.move`, which keeps the bits in flight and the slicer states. Interpolation moves the clock path about 14 ps a step, less than one delay code, so the case tests tracking of a slow drift. Switching at a few points would move the sample by a large part of the eye at once, which tracking is not built to follow. The conditions between the ends are not simulated, and the interpolation assumes each field changes smoothly between them. The lane is built with the latency of both ends, so the decision slot of a bit does not change during the move.

After `SETTLE_CYCLES` on the hot tables the bench stops tracking and reads the codes. Both the tracked codes and the codes read at the end of training are judged on the hot tables by the error count of a 65536-bit PRBS7 stream and by `model.figures.estimate_at_codes`, the eye width at 1e-12 and the upper bound of the error rate at the codes' own sampling instant. The case passes when the lane trained and locked, the tracked codes count no error and their bound is at or below 1e-12.

## Results

Two runs, model, typical devices. The first, `python3 -m logic.bench --tables build/run/model/ber-tt/tables.npz --cold build/run/drift/tables/tables-cold/tables.npz --hot build/run/drift/tables/tables-hot/tables.npz --folder build/run/drift/bench`, took its drift tables from cells that held a trial slicer pair with wider input switches (design note "Reset charge in the other phase's aperture"). The second is `signoff sim signoff/lane.toml logic` on the committed cells, which builds all three tables itself.

| figure | cold to hot |
|---|---|
| clock path at code 64, both clocks | 553 ps later |
| data pulse peak time | 34 ps later |
| data pulse peak | 153 mV to 112 mV |
| mid level | 74 mV to 55 mV |

| run | codes | delay | h1 | common trim | errors in 65536 bits | error rate bound | eye width at 1e-12 |
|---|---|---|---|---|---|---|---|
| trial slicer pair | trained | 45 | 16 | 38 | 3053 | 0.42 | 0 UI |
| trial slicer pair | tracked | 21 | 16 | 30 | 149 | 3.1e-3 | 0 UI |
| committed cells | trained | | | | 0 | 0.521 | 0.446 UI |
| committed cells | tracked | 25 codes earlier | | | 0 | 1.8e-38 | 0.854 UI |
| trial slicer pair, h1 centred and tracked | trained | 48 | 1 | 37 | 0 | 0.53 | 0.833 UI |
| trial slicer pair, h1 centred and tracked | tracked | 21 | 0 | 34 | 0 | 1.3e-149 | 0.854 UI |

On the committed cells the case passes, and the bench prints no h1 or trim codes for the drift lane. On the trial slicer pair's tables it failed. Tracking follows the clock path, 24 codes earlier, but it moves only the delay code and the common trim offset, and h1 stays at the code that training picked at the cold end. The pulse's first post-cursor shrinks with the pulse, so the tap that suited the cold end overcorrects at the hot end. On the hot tables at the tracked delay and trims, h1 code 12 opens the eye to 0.54 UI with a bound of 8.7e-15, while codes 14 and 18 leave it closed. The tracked trims also stop 8.2 mV below the mid level, and raising them by four codes alone opens 0.12 UI.

With h1 centred in training and balanced in tracking ("Training sequencer", sections "H1 centring" and "Lock and tracking"), the same command on the same trial tables (folder build/run/h1/bench) passes the case. Training picks h1 code 1 at the cold end, and tracking ends at code 0 with the thresholds 1.4 mV from the mid level. The trained codes also count no error on the hot tables, though their bound of 0.53 still fails the target, because the sample sits 306 ps before the pulse's peak until tracking moves it.

The clock_drift bench gave 427 ps at code 64 for the same two conditions on the receiver of those runs, before it was widened for its duty under mismatch. It starts at the receiver's input with a 0.6 V source at both ends and folds its phase into one period, while the model's table runs from the far-end clock driver at the scaled vddl.

On tables of the widened clock receiver and the slicer pair with matched switches, built by `signoff sim signoff/lane.toml logic` on a clean copy, the case fails with either sequencer. With h1 centring the lane trains at delay 54 and h1 1, tracks to delay 50 and h1 6 and ends in the fail state after a time-out, with no error counted at either set of codes. The sequencer before h1 centring, run on the same three tables with the drift case alone, keeps delay 52 and ends untrained with its trims 13 codes down. The clock drifts 514 ps between the two ends. The cause is not yet found.

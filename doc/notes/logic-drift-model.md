# Drift case on the model

The logic bench's drift case trains one lane on the model with typical devices at the supply and temperature of the ff corner (1.89 V, 0 C) and runs it to those of the ss corner (1.71 V, 105 C) with tracking on. vddl keeps its ratio to vdd, as in the locked corners.

## Design

`simulation.spice.header(corner, vdd, temp)` gives a corner's model files at another supply and temperature, and `setup` with the same arguments writes it with the cells into a run folder. `logic.bench.drift_tables` builds the tables at each end (`DRIFT_ENDS`), and the bench builds the typical, cold and hot tables at once (`TABLE_BUILDS`), each one deck at a time, unless `--tables`, `--cold` or `--hot` gives them.

The lane moves from the cold to the hot tables in `DRIFT_STEPS` equal steps over `DRIFT_CYCLES` host cycles. Each step is `model.tables.blend`, every field interpolated between the two ends, and `LaneModel.move`, which keeps the bits in flight and the slicer states. Interpolation moves the clock path about 14 ps a step, less than one delay code, so the case tests tracking of a slow drift. Switching at a few points would move the sample by a large part of the eye at once, which tracking is not built to follow. The conditions between the ends are not simulated, and the interpolation assumes each field changes smoothly between them. The lane is built with the latency of both ends, so the decision slot of a bit does not change during the move.

The codes at the end of training are read with tracking held for a moment, so that they are the centre codes and not a probe's. After `SETTLE_CYCLES` on the hot tables the bench stops tracking and reads the codes again. Both sets are judged on the hot tables by the error count of a 65536-bit PRBS7 stream and by `model.figures.estimate_at_codes`, the eye width at 1e-12 and the upper bound of the error rate at the codes' own sampling instant. The case passes when the lane trained and locked, the tracked codes count no error and their bound is at or below 1e-12.

`python3 -m logic.drift --cold FILE --hot FILE` runs the drift case alone and prints the error counts at every probe of every tracking burst and the centre codes each burst leaves. `--fields` names the table fields that drift, and the others stay at the cold end.

## Failure

On the tables of the widened clock receiver and the slicer pair with matched switches, built by `signoff sim signoff/lane.toml logic` on a clean copy, the lane trained at delay 54 and h1 1, tracked to delay 50 and h1 6 and ended in the fail state on a lock time-out, with 514 ps of clock drift between the two ends. Around the behavioural lane the same sequencer followed a drift of the same size.

## Cause

Tracking balanced the error counts of two probes held at a fixed distance either side of each centre: the first failing delay codes, offsets and h1 codes either side of the trained runs. Such a count carries information only while its probe sits on the edge of the eye. A probe inside a closed region counts errors near its largest, so the difference of two such counts is noise, and the centre walks at random. It happens in two ways on the model. An eye open over nearly a whole UI has closed bands only a few delay codes wide, and both delay probes start in them. A pulse that shrinks from the cold to the hot end shrinks the vertical eye, so both offset probes and both h1 probes end up deep in the closed region.

The synthetic tables of `tests/cases/drift_tables.py` show the second way. They are the model tests' small link, whose eye is open for 576 ps of the 625 ps UI with a closed band of 4 to 7 delay codes, and at the hot end the clock path is 514 ps later and the pulse 0.73 of its height, as on the current cells. In every run below the delay followed the clock path. With balanced counts, from the 22nd of the 40 drift steps on, the offset probes and the h1 probes each counted 100 to 260 errors of the 512 bits of a probe at nearly every burst, and the common offset walked from 0 to -15 steps and h1 from code 4 to code 9. Whether the lane survived that walk was chance. The committed sequencer ended with its thresholds 12.8 mV below the mid level, and the same balancing with only the delay probes changed lost lock in the last steps.

The model's side was checked by drifting parts of the tables with `--fields`. With the clock delay alone drifting, tracking moved the delay 42 codes earlier and left the thresholds where training put them. With every other field drifting, it moved the delay one code and the common offset 8 steps down, as the mid level fell with the pulse. Both ended with no error (results below). Neither `LaneModel.move` nor `model.tables.blend` was found at fault.

## Fix

Each probe now follows its own edge ("Training sequencer", section "Lock and tracking"). After a clean burst it moves one step outward and after errors one step inward, and the centre moves one step toward the middle of its two probes. A probe then stays on its edge whatever the shape of the eye, and the centre stays between two edges that move with the drift.

## Results

Model and logic, synthetic tables from `python3 tests/cases/drift_tables.py build/run/logic/synthetic`, drift case alone with `python3 -m logic.drift --cold build/run/logic/synthetic/cold.npz --hot build/run/logic/synthetic/hot.npz`, the committed sequencer run from a copy of the tree. The errors are those of the tracked codes on the hot tables in 65536 bits.

| sequencer | fields that drift | lane at the end | errors | tracked delay | thresholds against the mid level |
|---|---|---|---|---|---|
| balanced probes | all | trained, locked | 0 | 24 | -12.8 mV |
| delay probes on their edges, the others balanced | all | failed on a lock time-out | 2010 | 27 | -14.6 mV |
| every probe on its edge | all | trained, locked | 0 | 24 | -1.3 mV |
| every probe on its edge | clock delay alone | trained, locked | 0 | 23 | -1.0 mV |
| every probe on its edge | all but the clock delay | trained, locked | 0 | 66 | -1.3 mV |

On the current cells' tables, built by `python3 -m logic.bench` (`all_tables`) into build/run/logic/first, the drift case alone (`python3 -m logic.drift --cold build/run/logic/first/tables-cold/tables.npz --hot build/run/logic/first/tables-hot/tables.npz`) passes with every probe on its edge. The figures from the model are `logic.bench.drift_figures` at the codes the case read.

| figure | trained codes | tracked codes |
|---|---|---|
| delay, h1, trims | 53, 1, 39 | 23, 1, 35 |
| errors in 65536 bits on the hot tables | 0 | 0 |
| sample against the pulse's peak | 278.9 ps | -194.9 ps |
| thresholds against the mid level | 10.9 mV | 2.6 mV |
| eye width at an estimated 1e-12 | 0.820 UI | 0.856 UI |
| upper bound of the error rate at the codes' own sampling instant | 0.53 | 5.3e-142 |

The clock path at code 64 moved 513 ps between the ends. The lane stayed locked through all 40 steps, and the delay probes followed their edges from codes 31 and 71 to codes 3 and 45.

The committed sequencer, run the same way from a copy of the tree on the same tables, also ended trained and locked with no error (delay 23, thresholds 1.7 mV below the mid level). From the 14th drift step on, however, its offset probes counted 107 to 220 errors at nearly every burst, the random walk that the synthetic runs show, so that whether it passes depends on the run.

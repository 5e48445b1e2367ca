# h1 centring

Training took the h1 code of the widest delay run. Many h1 codes give runs of the same width, so the pick fell anywhere in the passing range, and one lane on each corner's model tables picked codes 12, 9 and 4 at tt, ss and ff while the pulse's own first post-cursor is 0.5, 1.1 and 0.2 mV. A tap far from the post-cursor spends vertical margin that drift then needs.

## Design

After the sweep's pick the sequencer centres h1 at the picked delay, measures the delay row again at the centred h1 and only then centres the common offset ("Training sequencer", sections "Sweep and pick" and "H1 centring"). Tracking balances the errors at the two h1 probes as it balances the delay's two probes.

On the model the passing range of h1 starts at code 0, so its middle is not the post-cursor. The lower edge lies below the DAC's range and is read in forced mode, where a slicer's threshold h1 above Vref meets the bits after a 0 as a DFE tap of the opposite sign would. The half step of code 0 makes forced code c the mirror of DFE code 1 - c.

## Failures met on the way

The first build raised the centring h1 to code 31 and failed every lane on the tt tables. `5'(31 - CENTRE_RAISE)` of a signed integer compared as -2 against a signed middle code, so every middle looked above code 30. The middle is now an unsigned code before the compare.

With h1 centred at the first pick's delay, 3 of the 16 behavioural lanes of the lanes case failed the centred check. The eye at the centred h1 is wider than at the tied pick and reached delay code 0, so the delay found at the other h1 no longer lay in a bounded run. The delay row swept again at the centred h1 picks a bounded run, and all 16 lanes train.

The first build of the shift for the top code used the trim bounds in a continuous assignment placed above their declaration. Verilator built it and every case of the logic bench passed, but Icarus refused to elaborate it, so the bench's reset test failed (`python3 -m logic.bench` on the clean-clone run's tables). The assignment now follows the declaration, and a test elaborates the RTL in Icarus.

## Results

Behavioural lanes of the logic bench's lanes case, h1 against the code that matches the stub's first post-cursor at the trained delay, with 2 codes allowed by the case h1_centred. The new sequencer ran in `python3 -m logic.bench --tables build/run/model/ber-tt/tables.npz --cold build/run/drift/tables/tables-cold/tables.npz --hot build/run/drift/tables/tables-hot/tables.npz --folder build/run/h1/bench`, and the sequencer before this change ran the lanes case alone on a copy of the tree.

| sequencer | lanes trained | h1 within 2 codes | largest h1 error |
|---|---|---|---|
| before | 16 | 8 of 16 | 5.6 codes |
| now | 16 | 16 of 16 | 1.5 codes |

One model lane on each corner's tables (`python3 -m logic.train --tables build/run/model/ber-CORNER/tables.npz --lanes 1`). The lane bench's training before this change picked h1 codes 12, 9 and 4.

| corner | delay | h1 | ref_code | trim_hi_a |
|---|---|---|---|---|
| tt | 33 | 1 | 3 | 36 |
| ss | 28 | 1 | 3 | 34 |
| ff | 83 | 1 | 3 | 35 |

The logic bench's sixteen model lanes on the tt tables trained with h1 codes 0 and 1. In the trace of one lane on the tt tables, the DFE codes 0 to 17 passed, forced hi passed 0 to 27 and forced lo 0 to 16. The lower edge mirrors to code -15 and the middle is code 1. The forced edges differ by 11 codes because fine centring, which comes later, had not yet moved the thresholds to the mid level.

## Post-cursors from 1 to 25 mV

The behavioural lane's main pulse is a Gaussian 0.8 UI wide, which still adds about 20 mV to the level one UI after its peak, so a lane given a post-cursor of 1 mV really has a first post-cursor near 20 mV at its sampling instant and trains h1 near code 4. The h1 case of the logic bench therefore narrows the main pulse to 0.4 UI, where it adds less than 0.3 mV one UI on, and gives eight lanes post-cursors of 1, 2, 4, 7, 10, 14, 19 and 25 mV with tracking off. Each trained h1 must lie within one code of the code whose tap is half the first post-cursor at the lane's sampling instant, code k setting a threshold offset of k - 1/2 DAC steps.

| post-cursor | 1 mV | 2 mV | 4 mV | 7 mV | 10 mV | 14 mV | 19 mV | 25 mV |
|---|---|---|---|---|---|---|---|---|
| code for half the post-cursor at the sampling instant | 0.71 | 0.88 | 1.25 | 1.78 | 2.31 | 3.03 | 3.91 | 4.95 |
| trained h1 | 0 | 1 | 1 | 2 | 2 | 3 | 3 | 5 |

The table is from the h1 case alone (`logic.train.simulate` of the case `h1`) with the sequencer whose probes follow their edges. Every lane trained and the largest error is 0.91 codes.

## h1 centred at the first pick's delay

On the RC line training set h1 one to two codes above the code whose threshold offset is half the first post-cursor one UI after the decision instant (h1_trained, pending after the clean-clone run of 479b2a6 read 2.05 codes at tt and 2.07 at ss).

### Cause

h1 was centred at the first pick's delay, and the delay row swept again at the centred h1 then moved the delay later. The post-cursor at the sampling instant falls as the sample moves later on the RC line's decaying tail, so the trained h1 belonged to the first delay. The trace of one lane on the tt tables of `make ber TARGET=1e-12 CORNER=tt` shows it. h1 was centred at delay code 33, where half the post-cursor is 23.0 mV and the noise-free conditional eyes centre 8.6 codes above Vref's code 0, and the trained delay was code 37, where half the post-cursor is 18.4 mV (code 7.0). The passing codes at delay 33 ran from the forced mirror -14 to code 31, whose middle is code 8.

### Fix

After the delay row at the centred h1, the sequencer centres h1 once more at the trained delay, and that centre is the trained h1 ("Training sequencer", section "Sweep and pick").

### Results

One lane on the tables of `make ber TARGET=1e-12 CORNER=c` (`logic.train.simulate` of the trace case). The offset is the trained code less the code for half the post-cursor, as the model bench prints h1_code_offset.

| tables | delay | h1 before | h1 now | code for half the post-cursor | offset now |
|---|---|---|---|---|---|
| tt | 37 | 8 | 7 | 7.01 | -0.01 |
| ss | 34 | 9 | 8 | 8.03 | -0.03 |

In the clean-clone `.ci/run` of 8d2653c the model bench read 0.05 codes at tt (code 7) and 0.07 at ss (code 8), and -1.40 at ff (code 4, half the post-cursor 5.40 codes), so h1_trained stays open at ff.

### The top code at ff

The trace of one lane on that run's ff tables shows why. At the trained delay every DFE code from 0 to 31 passes, forced hi passes to code 26 and forced lo to code 23, so the passing range runs from the mirror -22 to code 31 and its middle is code 4. Half the post-cursor lies at 5.40 codes, so the range's true upper edge is near code 33, beyond the DAC, and the cut moves the middle down by about a code. On the ff tables of `make ber TARGET=1e-12 CORNER=ff` the forced lo edge lay one code higher and the lane trained code 5 (-0.47).

### Fix for the top code

A threshold offset d of Vref from the mid level narrows the DFE's passing codes and the forced ones by the same amount from the side that binds them, so the upper edge U and the forced edge F read e + p - |d| and e - p - |d| for a half opening e and half post-cursor p, and (U - F) / 2 is p at any d. When code 31 passes, the sequencer moves the four trip points together by 8 trim steps toward the binding side, which the lower forced edge names, and measures both edges again. It does so up to three times while code 31 passes, and keeps the last pass's middle ("Training sequencer", section "H1 centring"). A common offset moves the slicers' own trip points and not the DAC's output, so it reaches below the lo threshold's floor near ground, which a lower ref_code would not.

The h1 case of the logic bench gained a ninth lane with a 240 mV main pulse, a 10 mV post-cursor and its mid level 4 mV below Vref. The sequencer before this change trained it to code 0, 2.36 codes from the target, and the case failed. With the change it trains code 2 and the case passes (`logic.train.simulate` of the case `h1` on each tree).

### Results of the fix

The model bench on the tables of the clean-clone run of c1049b5 (`signoff sim signoff/lane.toml model --corner ff` and `--corner tt,ss`), with the sequencer of this change.

| corner | delay | h1 | h1_code_offset before | h1_code_offset now |
|---|---|---|---|---|
| tt | 36 | 7 | 0.05 | -0.33 |
| ss | 34 | 8 | 0.07 | 0.07 |
| ff | 87 | 6 | -1.40 | 0.32 |

The clean-clone runs of d764c4c and b6e05c7, whose model lanes draw their noise in blocks since the logic bench's speed-up, read 0.05 at tt (code 7), 0.07 at ss (code 8) and -0.68 at ff (code 5, at delay 87), and h1_trained and h1_trained_slow are met.

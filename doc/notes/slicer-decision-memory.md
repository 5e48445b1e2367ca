# Slicer memory of its previous decision at ss

In mission mode at ss each slicer trips lower after a 1 than after a 0, so it tends to repeat its last decision. `slicer_offset` reads both trip points of every slicer against the threshold node at the sampling edge (design note "Calibration in the slicer benches"). The difference, given as the hysteresis, is the trip point after a 0 less that after a 1.

| `signoff sim signoff/lane.toml slicer_offset --samples 10`, schematic | hysteresis, lowest | hysteresis, highest |
|---|---|---|
| tt | -0.7 mV | 4.2 mV |
| ss | 6.7 mV | 19.2 mV |
| ff | -1.5 mV | 4.5 mV |

The mean of the two trip points meets the offset row, but a slicer whose trip point after a 1 lies further below its threshold than `slicer_timing`'s smallest inputs decides them wrong. With the earlier calibration, lo_a of sample 2 at ss did exactly that (3 wrong decisions, each after a 1).

## Cause

Not yet found. In sample 2 at ss with the earlier codes, the StrongARM's drains still sat at 0.08 to 0.11 V at the next sampling edge, and their difference changed with the previous decision, by 13 mV after a 1 and -30 mV after a 0 for lo_a. An NMOS of 0.84 um between the two drains of each slicer, on the reset clock, was tried in a plain ngspice run of `slicer_offset` for the same sample at ss. It raised the four slicers' hysteresis from 8.4 to 19.2 mV to 16.3 to 26.0 mV, so the drains' difference alone does not explain the memory, and the cell was left unchanged.

## Effect on the trained h1

Training on the model centres h1 on the eye that the slicers' tables give, and those tables hold each slicer's hysteresis. A slicer that trips lower after a 1 lowers vth_hi's trip point exactly when vth_hi is selected, so the DAC must set a larger offset to put the effective threshold at half the post-cursor. At ss the lane trained on the model at delay 34 and h1 code 10, where half the post-cursor one UI after the decision instant (40.0 mV) is 7.93 of the DAC's 2.69 mV steps, so the DAC code sits 2.07 codes high while the eye is centred (`signoff sim signoff/lane.toml lane --corner ss`, which then carried 128 bits with no bit or selection error). At ff, where the hysteresis is a few mV, the same figure reads 0.60 codes. At tt it read 0.95 codes (code 8) on tables built before the spliced clock table and 2.05 codes (code 9) in the clean-clone run of 479b2a6, so the memory is not the whole cause there. The larger cause was that h1 was centred at the first pick's delay and kept after the delay moved (design note "h1 centring", section "h1 centred at the first pick's delay"). With h1 centred again at the trained delay, one lane on the ss tables of `make ber TARGET=1e-12 CORNER=ss` trains h1 code 8, 0.03 codes below half the post-cursor, so the memory moves the trained code by much less than a code.

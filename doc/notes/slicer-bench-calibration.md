# Calibration in the slicer benches

`slicer_timing` and `slicer_offset` trim the four slicers in the order of the sequencer's calibration ("Training sequencer", section Calibration). The calibration switch is closed, so each slicer's input is tied to its own threshold while the line, pad and termination stay on the input node as in mission mode. The hi slicers are trimmed first with the lo slicers at code 32, then the lo slicers, phase a and phase b in the same periods. Each trial code takes the majority of the next decisions of the slicer under trim, and one more majority at the final code fails the bench when an end code still points beyond the range, as cal_fail does.

The thresholds settle before the first trial code. `slicer_timing` runs both phases for eight periods first, and `slicer_offset` calibrates after its untrimmed search (design note "Thresholds still settling in the slicer benches"). All steps run in one transient. The deck stops the transient after each decision, reads it, and sets the next code on the trim sources about 300 ps before the next sampling edge, while the slicer is in reset.

## Majority length

The sequencer takes 64 decisions a code. In a noiseless simulation the decisions at one code differ only through the slicer's memory of its previous decision, so the benches take three, and a majority ends as soon as two decisions agree. The bench parameter `majority` sets the length. `make slicer-majority-check CORNER=ss` runs `slicer_offset` with 3 and with 64 decisions on the mismatch samples, outside CI.

The check was run at ss on the five samples of latch_setup, the 64-decision runs as `signoff sim signoff/lane.toml slicer_offset --corner ss --samples 5 --at majority=64` and the three-decision runs as the sign-off run of `slicer_offset` at ss. Every slicer got the same code.

| sample | codes hi_a, lo_a, hi_b, lo_b | worst trimmed offset, 3 decisions | worst trimmed offset, 64 decisions |
|---|---|---|---|
| 1 | 32, 32, 24, 31 | 5.56 mV | 5.56 mV |
| 2 | 32, 32, 16, 31 | 3.82 mV | 3.89 mV |
| 3 | 31, 32, 31, 32 | 6.36 mV | 6.34 mV |
| 4 | 33, 24, 19, 30 | 4.40 mV | 4.40 mV |
| 5 | 32, 24, 31, 35 | 5.85 mV | 5.86 mV |

The trimmed offsets differ only where the search after calibration starts from another history. A 64-decision run took about 280 CPU seconds.

## The failing sample at ss

The earlier benches ran each trial code as its own transient from the operating point and read one decision at zero input about 1.3 ns after the first sampling edge, while the thresholds and the slicers' own nodes were still settling. In `slicer_timing` at ss, mismatch sample 2, that gave codes 32, 30, 18 and 25 (hi_a, lo_a, hi_b, lo_b). With those codes lo_a decided 1 on three inputs 17.3 to 17.4 mV below its threshold, each time after it had decided 1, and decided 0 on an input 18.2 mV below after a 0. The errors are lo_a's, and hi_b decided every input right. These decisions were read from a plain ngspice run of the bench with signoff's header and `.spiceinit` for that sample.

Calibrated as above, the same sample trims to codes 31, 32, 15 and 31 and decides every input right. The trip point after a 1 lies lower than after a 0 at ss (design note "Slicer memory of its previous decision at ss"), and a few codes of calibration error were enough to bring lo_a's trip point after a 1 within 3 mV of the 20 mV inputs.

## Trip points in `slicer_offset`

With the calibration switch open and both phases running, the input is set before each sampling edge to a level against that phase's threshold node at its last edge, and each decision is read before the phase's next edge. Each slicer's trip point is bracketed twice, after a 0 and after a 1, and a trial level goes halfway into a bracket that the present decisions lead to. When the widest bracket of the phase is not reachable that way, an edge with the input 64 mV beyond both thresholds gives the slicers the previous decision it needs. The search stops when every bracket is narrower than 0.5 mV, and the bench fails when one is wider than 2 mV after 64 edges. At ff a trial can miss a bracket narrower than about 0.8 mV, because the threshold node moves between edges. The trimmed offset of a slicer is the worse of the two trip points, the one further from its threshold, so that the offset row bounds the trip point after either bit (design review, case M2). The hysteresis is the trip point after a 0 less that after a 1, and `hysteresis_max_mv` is its largest magnitude over the four slicers, which the row slicer_memory holds. The untrimmed trip points at code 32 come from one bracket each.

The transient's time step is capped at 20 ps, which was not compared with a finer cap, and the demux flip-flops, which load only d, are left out of this bench.

## Majority read back from the deck

`slicer_offset` and `slicer_timing` read the majority's length from a source whose value is the deck's parameter `majority`. ngspice gives it back as 3 + 4.4e-16, so the number of zeros that ended a step came out at 2 + 4.4e-16 and a step ended on two ones or on three zeros. A slicer whose decision alternated at its trip point then took four decisions a step instead of three. On the extracted slicer pair at ss, where each slicer alternated at its trip point through most of the search, `slicer_timing` used 89 decisions and ran past its calibration transient, which is sized for three a step (`signoff sim signoff/lane.toml slicer_timing --corner ss` on the first drawn layout, traced by echoing each decision in a copy of its deck). The benches now round the majority to an integer, so a majority of ones and a majority of zeros each take two of three decisions, as in the sequencer.

## Results

All on the schematic.

| run | figure | value |
|---|---|---|
| `signoff sim signoff/lane.toml slicer_timing --corner ss --samples 5` | setup slack, 5 samples | 221.4 to 241.7 ps |
| same | settle without mismatch | 524.4 ps |
| same | wrong decisions of each slicer and selected, every run | 0 |
| `signoff sim signoff/lane.toml slicer_offset --corner tt --samples 10` | worst trimmed offset, worse trip point | 4.6 mV |
| same, `--corner ss` | worst trimmed offset, worse trip point | 3.9 mV |
| same, `--corner ff` | worst trimmed offset, worse trip point | 4.4 mV |

The 30 runs of `slicer_offset` cost about 5,000 CPU seconds with the earlier calibration and search. A plain ngspice run of sample 2 at ss now takes 61 CPU seconds on a lightly loaded machine. The earlier sign-off runs of the same command took 59 to 76 CPU seconds at tt and 56 to 111 at ff, read from the process while it ran, with about 20 runs sharing 8 cores.

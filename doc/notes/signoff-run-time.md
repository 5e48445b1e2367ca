# Sign-off run time

A clean-clone `.ci/run` builds the netlists and then runs `signoff run signoff/lane.toml` with the tests beside it. Nearly all of its time is the sign-off run's benches, and the plan holds the whole run under 50 minutes before the layout, the flow and the faults, and under 80 with them.

## Order of the runs

signoff starts one run for each bench, corner and mismatch sample that a row needs, eight at a time on eight cores, in the order of the rows. The rows of the locked limits come first, because the configuration includes them before its own, and the project's rows follow in the order of `signoff/lane.toml`, which lists its benches longest first. The lane, model, return-loss, slicer offset and slicer timing rows lead the locked list, and the logic bench's rows follow the blocks'. In the clean-clone run of 479b2a6 the lane and model benches and all 30 slicer_offset samples started first, and the logic bench started about 30 minutes in and ended the run. The logic bench's three table builds therefore run two decks each, which shortens them when the cores have emptied.

## Cost of one run

| part | CPU or wall time | run |
|---|---|---|
| model tables at one corner, three decks at a time | 1097 to 1295 CPU s, about 1000 s wall under load | ci, model bench |
| whole-lane transient at one corner | 1419 to 1473 CPU s | ci, lane bench |
| all 128 delay codes stepped at ss | about 1700 CPU s | ci, rx_dly_codes |
| logic bench, three table builds one deck each and 16 cases | about 45 minutes wall | sim logic, ci |

In the clean-clone run of 479b2a6 the tests and netlists took about 3 minutes and the spec check 4045 s, so the run is over the 50 minutes that the plan sets before the layout, the flow and the faults. Its faults took about 25 minutes more, most of it the DAC fault's reruns of the model bench at tt and ff against the trained-h1 row. That fault is now aimed at the h1_high row of the DAC bench, which runs in seconds. The lane benches cost about 35 minutes each, and the logic bench about 45, so the run can't fall under 50 minutes while the logic bench starts 30 minutes in and the model's tables cost four times the 300 CPU seconds of model_cpu.

## Each bench's own tables and runs side by side

Every lane, model and logic bench builds its own tables in its own run folder, and the lane and model benches each train their own lane on them. A run therefore makes nine table builds, the lane's and the model's at each corner and the logic bench's typical and two drift builds, and six trainings, and a fault's copy builds every table that its run uses. Nothing is kept between benches or runs, and nothing writes under `build/tables` or `build/training` (design review, case L2). Up to 915a2e5 a store under `build/` named tables and trainings by a hash of their sources, so that a run made five builds and three trainings, and the rx_dac fault's copy read the clock and slicer parts of its tables. The clock decks were cut to pay for the difference (design note "Clock table from one transient").

Inside the lane bench the transistor pulse deck runs beside the table build, and the mission-mode trip deck beside the lane's transient, each in a worker process that is reaped at the end so that neither adds to the CPU seconds of the table build or of the lane. The logic bench builds its two drift tables while the cases around the behavioural lane run, and its sixteen model lanes run on a second thread.

| part | before | now | run |
|---|---|---|---|
| table builds in a run, trainings | 5, 3 with the store | 9, 6 | configuration |
| lane bench at tt after training, pulse and trip decks | 39 s and 236 s in series | beside other runs | `python3 -m simulation.lane --corner tt` |
| logic bench wall time, two drift builds and the cases | 2017 s | 901 s | `python3 -m logic.bench --tables` on the tt tables of `make ber`, both on the same machine with other runs |

## Cost of each bench's own tables

The clean-clone `.ci/run` of 915a2e5, with the store, ran on this machine at a niceness of 10 beside other runs. It took 67.8 minutes and 10,125 CPU seconds, and ended SIGNOFF OPEN with the faults passed. Its table builds are the figures before the change in the table below. The run after it is estimated from them: each build a run now makes, at its CPU before times the ratio of the spliced clock decks' builds to the old ones at the same corner (351.8 against 408.6 CPU seconds at tt and 300.0 against 375.5 at ss, `make ber TARGET=1e-12 CORNER=c DECKS=1` at both commits, started together), plus three more trainings at 70.6 CPU seconds each (`python3 -m model.ber --target 1e-12 --tables build/run/model/ber-tt/tables.npz`, which trains on the tt tables and runs the figures). The ff builds and the logic bench's typical-device builds take the tt ratio, and the logic bench's own tt build the mean CPU of its two drift builds.

| build | CPU seconds in the run of 915a2e5 | estimate with each bench's own tables |
|---|---|---|
| lane and model benches, tt | 432.6, once | 372.5, twice |
| lane and model benches, ss | 406.7, once | 325.0, twice |
| lane and model benches, ff | 452.5, once | 389.6, twice |
| logic bench, tt | read from the store | 468.5 |
| logic bench, cold and hot | 578.0 and 510.3 | 497.7 and 439.4 |
| rx_dac fault, model bench at ss | 19.5, the clock and slicer parts read | 325.0 |
| all builds | 2,399.6 | 3,904.8 |
| three more trainings | | 211.8 |
| whole run | 10,125 | about 11,840 |

The run's CPU thus rises by about 17 %, against the 10 % that the design review allows (case M4). With the spliced decks of 915a2e5 the same nine builds and the fault's would have made it about 12,560, 24 % more. The logic bench's drift builds ran at a niceness of 5 with two decks at a time and took 510 to 578 CPU seconds against 407 to 453 for the lane benches' builds, so the estimate moves with the load on the cores as much as with the decks. The clean-clone run with this change has not been made.

## Cuts to the table builds

The clock table now comes from the clock path to the spines, a deck of the delay line alone at code 0 and one spliced deck of every code (design note "Clock table from one transient"). The logic bench's three builds leave out the whole pulse deck, because none of its cases reads the pulse error. The builds of a1c31f6 and of this change ran as `make ber TARGET=1e-12 CORNER=c DECKS=1` on a machine loaded by other runs.

| CPU seconds of a build | a1c31f6 | this change | ratio |
|---|---|---|---|
| tt | 366.3 | 322.8 | 0.881 |
| ss | 321.8 | 273.3 | 0.849 |

The run is estimated as in the section before, each build at its estimate there times the ratio at its corner, the ff builds and the logic bench's builds at the tt ratio, and the logic bench's builds less the pulse deck that they took in the run of 915a2e5 (13.3 and 15.7 CPU seconds in the cold and hot builds, and their mean in its tt build).

| build | estimate with the clock decks of a5d6fe8 | estimate now |
|---|---|---|
| lane and model benches, tt | 372.5, twice | 328.3, twice |
| lane and model benches, ss | 325.0, twice | 276.0, twice |
| lane and model benches, ff | 389.6, twice | 343.3, twice |
| logic bench, tt | 468.5 | 398.4 |
| logic bench, cold and hot | 497.7 and 439.4 | 425.3 and 371.5 |
| rx_dac fault, model bench at ss | 325.0 | 276.0 |
| all builds | 3,904.8 | 3,366.4 |
| whole run | about 11,840 | about 11,300 |

The run's CPU is thus estimated to rise by about 11.6 % for each bench's own tables, against the 10 % of design review case M4, which is not met.

| attempt | change | estimated run, CPU seconds |
|---|---|---|
| 915a2e5 | each bench's own tables with the clock decks of the store | about 12,560, 24 % more |
| a5d6fe8 | spliced clock decks of the delay line alone, two in place of three | about 11,840, 17 % more |
| this change | clock path to the spines, code-0 anchor of the line, one spliced deck, no pulse deck in the logic bench | about 11,300, 11.6 % more |

The clean-clone run with this change has not been made.

### Cuts weighed and dropped

The offset deck finds each slicer's trip point at all 64 trim codes in about 60 CPU seconds. Linear interpolation between measured codes was checked against the full tables of the clean-clone run of 915a2e5, in trim steps of each table's own mean step.

| codes measured | tt | ss | ff | cold | hot |
|---|---|---|---|---|---|
| every second, and 63 | 0.11 | 0.57 | 0.09 | 0.19 | 0.36 |
| every fourth, and 63 | 0.29 | 1.08 | 0.13 | 0.19 | 0.41 |
| 0, 1, 2, 4, 8, 16, 32 and 63 | 0.35 | 1.08 | 0.18 | 0.20 | 0.44 |

The full table at ss rises by steps of 0.22 to 3.70 mV around a mean of 1.72 mV, so no interpolation comes within a small fraction of a step of it there, and the trims must land within one step of the bench's own zero crossing (design review, case F3). Bit weights taken from the single-bit codes missed by up to 7.8 steps at ss. The offset and hysteresis decks at a 20 ps time step against 10 ps took 42.6 CPU seconds against 58.5 at tt, run one after the other, and tilted the trip points by about 0.03 mV a code, from 0.8 mV high at code 0 to as much as 1.6 mV low near code 63, 0.7 of a trim step. Both were dropped.

The lane bench's builds still run the whole pulse deck, because the lane bench prints the model's figures, pulse error among them.

## Clean-clone runs of 915a2e5 and b419abe

Both ran as `HOME= CI=true /usr/bin/time -v bash .ci/run` in a clone beside `shared` on one machine of eight cores. The run of 915a2e5 had the store and ran at a niceness of 10 while other runs shared the cores. The run of b419abe has every bench building its own tables and training its own lane, the cuts above, and the lane's benches on the slicer pair's merged extraction, and ran with less besides it.

| figure | 915a2e5 | b419abe |
|---|---|---|
| wall time | 67.8 minutes | 38.9 minutes |
| CPU seconds, user and system | 10,125 | 14,031 |
| table builds at tt, ss and ff, lane bench | 432.6, 406.7, 452.5 | 546.2, 495.5, 564.1 |
| model bench's build, model_cpu | read from the store | 538.4, 498.9, 557.2 |
| slicer offset deck of a build at tt | 60.2 | 108.2 |
| one spliced clock deck at tt | 280.9 for three | 320.0 |
| verdict of signoff/lane.toml | SIGNOFF OPEN | SIGNOFF FAIL, on misses of the extracted pair that the open items did not yet list |

The 39 % more CPU has two parts that one run can't separate. The removal of the store was estimated at 11.6 % on the schematic (section Cuts to the table builds). The extracted pair, even with its parallel devices merged (design note "Slicer pair layout", section Simulated netlist), makes the slicer decks of every build, the 30 slicer_offset samples and the lane's transients dearer, and the offset deck alone went from 60 to 108 CPU seconds a build. The spliced clock deck took 320 CPU seconds in the run against 209 in the quieter build of the section before, so a part of the rise is the load on the cores. The 10 % of case M4 is not met.

The run of 013b77d, which adds the slicer bench's kickback figure and the open items to b419abe, took 46.2 minutes and 13,814 CPU seconds with a `make slicer-layout` run and other deck runs beside it. Every figure but model_cpu equalled b419abe's, and it ended SIGNOFF OPEN for the lane and SIGNOFF PASS for the slicer pair.

## Delay codes in four runs

rx_dly_codes stepped all 128 codes in one transient of about 1700 CPU seconds at ss. Its rows follow the logic bench's, so that one run started late and could end a sign-off run on its own. The deck now steps count codes up from code first, which the line holds from the start, and the rows run it at first = 0, 31, 63 and 95 with 33 codes each, side by side. Each step between neighbouring codes lies inside one run. A code held from the start reads up to 1.6 ps later than the same code reached by stepping.

| code at tt | one run from code 0 | run from code 30 |
|---|---|---|
| 30 | 1667.6 ps | 1669.2 ps |
| 31 | 1682.1 ps | 1683.4 ps |
| 32 | 1696.5 ps | 1697.2 ps |
| 33 | 1711.4 ps | 1712.0 ps |

Both are `signoff sim benches/crossed_corners.toml rx_dly_codes --corner tt --at first=F --at count=N`, with 34 codes from code 0 and 4 codes from code 30.

A long line's first edges after the clock restarts are still settling, and the first runs from codes 31 and 63 at ss flagged their first code as lost. Each run now holds its first code one window longer and reads it on the fifth edge after the restart. The four runs at ss then pass every code, with the largest step 31.8 ps and no reversal (`signoff sim signoff/lane.toml rx_dly_codes --corner ss`), against 31.7 ps in the one run of all 128 codes in the design note "Delay line".

## Clean-clone run of 8d2653c

`.ci/run` on a clean clone with an empty HOME took 64.6 minutes of wall time and 25,819 CPU seconds, against about 83 minutes and 30,900 CPU seconds for 479b2a6. The spec check took 3425 s and the faults 356 s. The DAC fault's model run at ss read the clock part from the copied build and built the rest of its tables in 3.5 minutes.

The three lanes' table builds shared the cores with the slicer offset runs at a load of 10 to 13, and their transients then took 1461 to 1645 CPU seconds, so the lane benches ended about 52 minutes into the run. The slicer bench at ss and ff, whose rows come late in the configuration, started after them and ran alone for about 5 minutes before the faults. At this packing the 50 minutes of the plan need about a quarter less CPU, and the lane transients and the table builds are its largest parts.

## Clean-clone runs of d764c4c and b6e05c7

The order of the project's rows, the shared training, the logic bench's lower priority and the tests beside the sign-off run came together in d764c4c, and b6e05c7 added the slicer part, moved rx_dfe_sel earlier and returned the trip deck to the lane's priority. Both ran as `.ci/run` on a clean clone with an empty HOME, one after the other on the same machine, and both ended SIGNOFF OPEN with exit 0. Every lane and model figure was the same in both, so their differences are in scheduling and in the machine.

| figure | c1049b5 | d764c4c | b6e05c7 |
|---|---|---|---|
| wall time | 64.1 min | 55.8 min | 60.7 min |
| CPU seconds, user and system | 26,114 | 23,262 | 24,898 |
| spec check | 3442 s | 3052 s | 3462 s |
| faults | 306 s | 285 s | 170 s |
| lane transients, start to end | 36.5 min at tt | 27.2 to 28.4 min | 30.6 to 32.5 min |
| lane benches end | 50.2 to 53.7 min | 44.5 to 47.0 min | 45.2 to 48.1 min |
| logic bench, CPU and wall | 4385 s, 1548 s | 3166 s, 1944 s | 3550 s, 2322 s |
| logic bench ends | 46.5 min | 50.4 min | 57.7 min |

In d764c4c the trip deck ran at a niceness of 10 beside the transient and got 10 to 30 % of a core, so it ended 3.1 to 4.6 minutes after the transient and held the lane bench open that long. At the lane's own priority in b6e05c7 it ended inside the transient, and the transients took 3 to 4 minutes longer.

The logic bench runs at a niceness of 5, so its two drift builds share the cores left by the lanes' transients and the blocks' runs at normal priority. In d764c4c it ended 0.5 minutes before the last block run, and in b6e05c7 it ended the spec check 2.7 minutes after the last one. The slicer part cut the DAC fault's table build to the pulse, driver, network, receiver and DAC decks, and the faults took 170 s.

The same runs cost 7 % more CPU in b6e05c7, and runs that did the same work took longer in it, such as rx_dly at ff with 18.0 minutes against 15.2. The machine's other load is not known. Divided over eight cores, the CPU of d764c4c is 48 minutes and that of b6e05c7 51, so the 50 minutes of the plan need at least 2,000 CPU seconds less, which no order of the runs gives. The largest parts left are the three lane transients of 1410 to 1580 CPU seconds each, the three corners' table builds of 1220 to 1510 each and the two drift builds, of which the clock decks take about three quarters, and rx_dly_codes with four runs of about 450.

## Logic bench cases

In the clean-clone run of 8d2653c the logic bench took 4385 CPU seconds and 1548 s of wall time. Its two drift table builds took 1558 and 1385 of those CPU seconds, and the cases and their Verilator build most of the rest. Each case profiled with `cProfile` in its simulator's Python, and each lane model timed on its own, showed four costs.

- LaneModel took about 650 us for each call of 64 bits, most of it its decision loop at 6.4 us a bit, with a float and two integer modulos for every bit in flight, and the rest four draws from its generator and new arrays. The model case calls it once a batch of four host cycles for each of its sixteen lanes.
- The harness wrote `dout` after each of the eight clk edges of a batch and read seven code outputs, about 1.3 ms a batch with no lane model at all.
- The cocotb runner builds with `--public-flat-rw`, which keeps every signal of the sixteen lanes public. With the new harness and no lane model a batch then took 0.6 ms, against 0.27 ms with only the signals that the bench reads.
- The behavioural lane took about 80 us a call, and each case's process compiled its kernels again.

| file | change |
|---|---|
| `model/lane.py` | the loop visits only the bits within the pulse's support, keeps the bits in flight in a ring, and the lane draws noise, jitter, coins and aggressor bits 4096 slots at a time |
| `logic/stub.py` | values derived from the codes kept for each set of codes, the history kept in place, the noise drawn 8192 values at a time, the compiled kernels cached |
| `logic/bench_top.sv`, `logic/harness.py` | the harness hands over a batch of eight words at once, and the bench top steps one word on each clk edge. All lanes' codes come from one output, and only a lane whose codes changed is decoded again |
| `logic/bench_top.vlt`, `logic/train.py` | the build keeps public only the bench top's ports, the checker's word and the sequencer |
| `logic/bench.py` | the drift case's two estimates run at once |

The harness still reads the codes on the falling edge of clk that ends a batch, and the next batch still starts on the rising edge after it, so the lag from a code change to the checker is unchanged. Drawing one call at a time, the new loop gave the old decisions bit for bit over 600,000 decisions at random codes, with calibration, forced slicers and a move between tables, and with the new harness the whole bench printed every figure as before. The behavioural lane's blocks continue its generator's sequence, so the FIFO, sixteen-lane, h1 and faults cases and `make logic-check` give the same results as before. The model's blocks put other draws on each slot, so the model and drift cases train to codes within one step of the earlier ones, and every case still passes.

| case | before | now |
|---|---|---|
| model | 483 s | 157 s |
| FIFO | 8 s | 4 s |
| sixteen lanes | 121 s | 51 s |
| h1 | 55 s | 25 s |
| faults | 76 s | 32 s |
| drift | 162 s | 65 s |
| whole bench, CPU | 1018 s | 444 s |
| whole bench, wall | 538 s | 244 s |

Both columns are `python3 -m logic.bench --tables T --cold C --hot H` on the clean-clone run's tables of the typical corner and the two drift ends, before at 683c835 and now with this change, one after the other on the same machine with other runs beside them. The cases are cocotb's real time, and the whole bench is its own cpu_seconds and wall_seconds.

The bench with its table builds was not run again. There the drift case waits for the later of the two drift builds, which took 1324 s of wall time in the clean-clone run, so those builds now set the bench's wall time and most of its CPU.

## Failures met on the way

The first version of the logic bench's parallel cases passed each case its tables under the keys tt, cold and hot, while the cases read tables, cold and hot. The sixteen-lane case then found no tables and trained sixteen behavioural lanes in 147 s, and passed. The bench now maps the keys to the cases' names, and the module of model lanes refuses to start without tables.

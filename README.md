# nepad-dfe-rx

nepad-dfe-rx is a 1.6 Gb/s NRZ single-ended die-to-die receiver lane for chiplets on an organic package, in SKY130 at 1.8 V with a 0.6 V low rail. A half-rate 800 MHz clock is forwarded beside the data, and a loop-unrolled one-tap decision-feedback equaliser makes the decision. The far-end driver, the package channel and the receiver of one data bit and its clock path are transistors. SystemVerilog logic calibrates, trains and tracks each lane of a 16-lane module, and a Python model estimates the error rate by improved importance sampling from tables that its own block runs make at the corner. The slicer pair's layout, the logic's flow and the datasheet are not built yet (see Status).

## Block diagram

```
 far end                               package, 20 mm                receiver
 d_even, d_odd -> tx_mux2 -> tx_sst -> pad_esd -> victim ----------> pad_esd -> rx_term
                                         agg1, agg2 (bench sources)      |
 ck 800 MHz -> tx_ckdrv -> pad_esd x2 -> clock pair -> pad_esd x2, rx_term x2 -> rx_ckrx -> rx_dly -> clka, clkb
                                                                         |
        rx_dac -> vth_hi, vth_lo       rx_slicer_pair (phase a)   rx_slicer_pair (phase b)
                                                 |                         |
                                           rx_dfe_sel a  <-- select -->  rx_dfe_sel b
                                                 |                         |
                                                 +-------- rx_demux -------+--> dout[7:0], clk200
```

Each phase has two PMOS-input StrongARM slicers, one at Vref + h1 and one at Vref - h1. The other phase's previous decision selects between them through transmission gates, and a retiming latch that is open only while its clock and an 80 ps delayed copy are both high holds the selected decision. The delay line is two lines of 24 inverting stages, one for each clock phase, cross-coupled at every node and loaded by 127 switched unit capacitors. It takes a 7-bit Gray code through a two-flop synchroniser on its own clock, so a code step moves the sampling clock by exactly one step. rx_dac's 3-bit ref_code moves Vref both ways about its middle code 4, at 0.165 vddl, so that Vref can follow the received mid level.

The channel is a fine line 12 um wide with 2 um of dielectric of permittivity 3.5 to each plane and its aggressors 6 um away, about 14 ohm. Its L, C and mutual terms come from that cross-section, its copper carries 0.39 %/K, and its thickness is fitted for 7.1 dB at 800 MHz at tt. The line is RC-dominated, so its loss rises with frequency and the pulse has a first post-cursor for the DFE to cancel.

Training runs in the logic around the model. The sequencer calibrates the four slicers' offsets, sweeps the delay and h1 codes without waiting for lock, picks the widest error-free delay run, centres h1 at that delay and finds the delay run again at the centred h1, centres the threshold with ref_code and a common trim offset, locks and then tracks the eye's centre in delay and h1. `doc/sequencer.rst` describes it. The lane bench then runs the corner's transistor deck at the codes that training found.

## Results

Each figure names its source (schematic or model), its corner and the run that made it. `sim BENCH` is `signoff sim signoff/lane.toml BENCH --corner c`, `block BENCH` is `make block BENCH=BENCH CORNER=c`, `signoff run` is a clean-clone run of `make test` that was stopped once its lane benches had failed in the clock table (see the design note "Clock table from one transient"), and `sim lane` trains the codes with the logic on the model before its transient. Model figures are estimates that assume 2 mV rms noise at the slicer input and 5 ps rms clock jitter. A lane run compares about 130 bits, which proves no low error rate.

| figure | tt | ss | ff | limit | source and run |
|---|---|---|---|---|---|
| PRBS7 bit errors at the codes trained on the model, bits compared | 0 in 136 | 0 in 128 | 0 in 136 | 0 in at least 127 | schematic, sim lane |
| codes trained on the model, delay, h1, ref | 40, 1, 3 | 36, 1, 3 | 91, 0, 1 | | model and logic, sim lane |
| eye height at the slicer input, decision instant, trained codes | 132.0 mV | 112.2 mV | 134.8 mV | | schematic, sim lane |
| the model's eye height against the transistors' | 0.89 % | 0.78 % | 0.31 % | at most 20 | model and schematic, sim lane |
| decision instant, transistors less the model, against the pulse's peak | 24.9 ps | 23.6 ps | 19.6 ps | within 62.5 | model and schematic, sim lane |
| energy per bit, clock driver and receiver divided by 16 | 8.22 pJ | 7.65 pJ | 10.60 pJ | at most 20 at tt | schematic, sim lane |
| CPU time of the whole-lane transient | 1407 s | 1295 s | 1374 s | | sim lane |
| eye width at an estimated 1e-12, trained codes | 0.861 UI | 0.830 UI | 0.864 UI | at least 0.30 | model, sim lane |
| eye width at an estimated 1e-15, trained codes | 0.846 UI | 0.811 UI | 0.849 UI | at least 0.40 (stretch) | model, sim lane |
| composed pulse against the whole pulse deck | 0.94 % | 0.44 % | 1.60 % | at most 2 | model, sim lane |
| CPU time of the model's table runs | 1725 s | 1556 s | 1905 s | at most 300 | model, sim lane |
| victim loss at 800 MHz | 7.10 dB | 8.58 dB | 6.55 dB | at least 7 at tt | schematic, sim channel |
| line impedance, delay | 55.2 ohm, 6.55 ps/mm | 55.2 ohm, 6.55 ps/mm | 55.1 ohm, 6.55 ps/mm | 45 to 65 ohm, 5.8 to 7 ps/mm | schematic, sim channel |
| pad and ESD capacitance | 214 fF | 246 fF | 184 fF | at least 200 at tt | schematic, sim channel |
| received mid level | 68.2 mV | 60.1 mV | 70.8 mV | | schematic, long runs through tx_lane, channel and rx_term |
| h1 threshold at the lowest and top code | -1.42, 86.4 mV | -1.34, 82.0 mV | -1.49, 90.8 mV | at most 0, at least 80 | schematic, sim h1_dac |
| largest h1 step | 2.83 mV | 2.69 mV | 2.98 mV | at most 4 | schematic, sim h1_dac |
| largest Vref step between ref_codes | 12.8 mV | 12.2 mV | 13.5 mV | at most 15.3 | schematic, sim h1_dac |
| slicer offset after calibration against the threshold node, worst of 10 mismatch samples | 3.73 mV | 9.77 mV | 5.57 mV | at most 10 | schematic, sim slicer_offset --samples 10 |
| slicer trim step | 2.29 mV | 1.73 mV | 2.81 mV | 1.5 to 3.0 | schematic, sim slicer |
| sampling edge to settled selected decision, 20 mV | | 522.7 ps | 314.5 ps | at most 600 at ss | schematic, sim slicer_timing, tt not run on this slicer pair |
| retiming latch setup slack, other edge 15 ps early, 5 mismatch samples | | no value in 1 (sample 2 decides wrong with +172.9 ps of slack) | | above 0 in every sample at ss | schematic, sim slicer_timing --samples 5 |
| slicer aperture delay | 69.5 ps | | | | schematic, sim slicer_aperture, ss and ff not run on this slicer pair |
| delay-line range | 2038 ps | | 1348 ps | at least 1250 at ff | schematic, block rx_dly |
| largest delay step over 128 codes, codes that lose the clock | | 31.8 ps, 0 | | at most 40 ps, 0 | schematic, sim rx_dly_codes |
| shortest clock pulse across a Gray code step | | 588.8 ps | | at least 585 | schematic, block rx_dly_step |
| clka to clkb, 3 mismatch samples, rx_dly alone | 624.2 to 637.9 ps | | | 610 to 640 | schematic, sim rx_dly_spacing |
| cka to ckb at the clock spine, 3 mismatch samples | 618.9 to 631.1 ps | 613.3 to 636.7 ps | 621.3 to 628.8 ps | 610 to 640 | schematic, sim clock_receiver --samples 3 |
| clka to clkb, 3 mismatch samples, whole clock path | 608.7 to 641.3 ps | 577.3 to 672.7 ps | 614.4 to 635.6 ps | 610 to 640 | schematic, sim clock_spacing --samples 3 |
| receiver pads to clka at code 0 | 1607 ps | | | at most 1000 | schematic, sim clock_fixed_delay |
| clock path drift, 1.89 V and 0 C to 1.71 V and 105 C, code 64 | 387 ps | | | | schematic, block clock_drift |
| return loss, 50 to 800 MHz | 29.2 dB | 21.4 dB | 22.0 dB | at least 12 | schematic, signoff run of the first lane (termination and pads unchanged) |
| logic bench failures, cases, lanes trained, unknowns after reset | 1, 15, 16, 0 | | | 0, at least 4, 16, 0 | model and logic, sim logic (the drift case fails) |

`doc/plots/eye_tt.png` shows the lane's eye at tt, `doc/plots/channel_loss.png` the channel's loss and `doc/plots/training_trace.png` one lane's training. The crossed corners of `benches/crossed_corners.toml` are described in the design notes.

A 1 % step of the receiver's supply at tt moves the path from the receiver pads to clka by 1.29 ps/mV at code 0, 2.28 ps/mV at code 64 and 3.29 ps/mV at code 127 (schematic, sim clock_supply). Interpolated in the code, the typical trained codes of about 30 to 60 see 1.75 to 2.21 ps/mV, so 2.3 to 2.9 mV rms of noise on the receiver's vdd alone would use the whole 5 ps rms clock jitter that the model assumes, with none of it shared with the data path (design note "Clock path supply sensitivity").

## Use

The project needs ngspice, xschem, Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (numba for the model and cocotb for the logic bench), and the sign-off command `signoff`. `signoff` judges every figure against the specification, and only a run whose last line is SIGNOFF PASS is signed off.

```
make lane CORNER=tt       # block runs, model tables, training on the model, then PRBS7 on transistors
make train LANES=16       # the logic trained around the model in Verilator
make ber TARGET=1e-12     # the model's error-rate estimate at the trained codes
make test                 # netlists, tests, signoff run on each configuration, open items
```

Each target installs the packages of `requirements.txt` into the Python it runs (`PYTHON`, python3 by default) once, before its first use. `make block BENCH=name CORNER=tt` runs one block bench from `benches/` in its own folder under `build/run/`. Two checks are longer than CI allows and are run by hand, with their results in the design notes. `make logic-check` trains two lanes of the RTL around the behavioural lane, and is the short test that catches the logic fault.

| target | compares |
|---|---|
| make clock-table-check CORNER=ss | the model's spliced clock table against every code stepped on whole edges |
| make slicer-majority-check CORNER=ss | the slicer benches' three-decision calibration against the sequencer's 64-decision one |

| folder | content |
|---|---|
| cells | xschem leaf schematics, one block each, and the generators of the delay line and the DAC |
| spice | hand-written levels above the leaves, and the package channel |
| benches | block benches as plain ngspice decks |
| simulation | ngspice run helpers, the lane bench, its decks and its measurement code |
| model | the error-rate model, its table decks and `make ber` |
| rtl | the SystemVerilog logic, one module a file |
| logic | the logic's cocotb bench, its behavioural lane, the reset test and training |
| signoff | sign-off configuration, locked limits and the list of open items |
| doc | design review, sequencer rules, design notes and plots |

## Status

Every limit of the specification that is not met, and every part not built yet, is listed in `signoff/pending`, which `make test` prints after the sign-off run.

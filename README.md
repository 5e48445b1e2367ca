# nepad-dfe-rx

nepad-dfe-rx is a 1.6 Gb/s NRZ single-ended die-to-die receiver lane for chiplets on an organic package, in SKY130 at 1.8 V with a 0.6 V low rail. A half-rate 800 MHz clock is forwarded beside the data, and a loop-unrolled one-tap decision-feedback equaliser makes the decision. The far-end driver, the package channel and the receiver of one data bit and its clock path are transistors. SystemVerilog logic calibrates, trains and tracks each lane of a 16-lane module, and a Python model estimates the error rate by improved importance sampling from tables that its own block runs make at the corner. The slicer pair is drawn, checked and extracted, and every bench simulates its extracted netlist. The logic's flow and the datasheet are not built yet (see Status).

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

The channel is a fine line 12 um wide with 2 um of dielectric of permittivity 3.5 to each plane and its aggressors 6 um away, about 14 ohm. Its L, C and mutual terms come from that cross-section, and its copper carries 0.39 %/K. The copper's 0.69 um is an effective thickness, fitted for 7.1 dB at 800 MHz at tt, that stands in for the package's loss. An organic package has 2 to 15 um of copper. With 2 um the same section loses 4.73 dB at 800 MHz, and the strip that keeps 7.10 dB with it is 1.58 um wide, 40.8 ohm by the cross-section's formula and 50.4 ohm in the ladder at 1 GHz, with h1 of 0.57 mV at the pulse's peak and 2.78 mV at its decision instant (schematic, `sim channel` at tt with `--at channel_thickness=2u`, then `sim channel` and `sim channel_pulse` with `--at channel_width=1.58u` added, design note "Package trace cross-section"). So a physical line at this rate would leave the DFE little to do. The fitted line is RC-dominated, so its loss rises with frequency and the pulse has a first post-cursor for the DFE to cancel.

Training runs in the logic around the model. The sequencer calibrates the four slicers' offsets, sweeps the delay and h1 codes without waiting for lock, picks the widest error-free delay run, centres h1 at that delay, finds the delay run again at the centred h1 and centres h1 once more at the new delay, centres the threshold with ref_code and a common trim offset, locks and then tracks the eye's centre in delay and h1. `doc/sequencer.rst` describes it. The lane bench then runs the corner's transistor deck at the codes that training found.

## Results

Each figure names its source (schematic, extracted or model), its corner and the run that made it. `ci` is the clean-clone `.ci/run` of 95fd6ec with an empty HOME, on a machine where the model's table decks, which the change since b419abe leaves alone, took 1.85 to 1.91 times the CPU seconds of the clean-clone run of b419abe on an earlier machine, `sim BENCH` is `signoff sim signoff/lane.toml BENCH --corner c`, and `block BENCH` is `make block BENCH=BENCH CORNER=c`. Every bench simulates the slicer pair's merged extraction, rx_demux's kit cells as extracted from the kit's layouts, and the other blocks' schematics with their estimated wire loads. The lane bench trains the codes with the logic on the model at its corner before its transient. Model figures are estimates that assume 2 mV rms noise at the slicer input and 5 ps rms clock jitter. A lane run compares about 130 bits, which proves no low error rate. At ss the lane bench stops in its mission trip deck on the extracted pair, so it has no transistor figures there (see Status).

| figure | tt | ss | ff | limit | source and run |
|---|---|---|---|---|---|
| PRBS7 bit errors at the codes trained on the model, bits compared | 0 in 128 | | 0 in 128 | 0 in at least 127 | extracted, ci |
| selection errors, selections checked | 0 of 143 | | 0 of 143 | 0 | extracted, ci |
| selector bench, selection errors in 32 bits with 16 differing, forced errors in 16 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted, ci |
| demux bench, dout bits wrong in 64 | 0 | 0 | 0 | 0 | schematic with extracted kit cells, sim rx_demux |
| codes trained on the model, delay, h1, ref | 35, 8, 4 | 35, 8, 4 | 83, 6, 4 | | model and logic, ci |
| trained h1 less half the post-cursor at the decision instant, in DAC codes | 0.77 | -0.07 | 0.22 | within 1 | model, ci |
| eye height at the slicer input, decision instant, trained codes | 155.3 mV | | 178.4 mV | | extracted, ci |
| the model's eye height against the transistors' | 2.00 % | | 0.97 % | at most 20 | model and extracted, ci |
| decision instant, transistors less the model, against the pulse's peak | 48.1 ps | | 54.6 ps | within 62.5 | model and extracted, ci |
| energy per bit, clock driver and receiver divided by 16 | 9.74 pJ | | 12.38 pJ | at most 20 at tt | extracted, ci |
| CPU time of the whole-lane transient, with other runs on the same cores | 1542 s | | 1555 s | | ci |
| eye width at an estimated 1e-12, trained codes | 0.844 UI | 0.816 UI | 0.852 UI | at least 0.30 | model, ci |
| eye width at an estimated 1e-15, trained codes | 0.824 UI | 0.793 UI | 0.833 UI | at least 0.40 (stretch) | model, ci |
| eye width at an estimated 1e-12, h1 at code 0 | 0.773 UI | 0.706 UI | 0.810 UI | | model, ci |
| composed pulse against the whole pulse deck | 0.65 % | 0.33 % | 1.11 % | at most 2 | model, ci |
| CPU time of the model bench's own table build | 999 s | 924 s | 1064 s | at most 300 | model, ci |
| victim loss at 800 MHz, at 10 MHz | 7.10, 3.10 dB | 8.17, 3.86 dB | 6.71, 2.83 dB | at least 7 at 800 MHz at tt | schematic, ci |
| loss rise from 10 MHz to 800 MHz | 4.00 dB | 4.31 dB | 3.89 dB | at least 3.5 at tt | schematic, ci |
| line impedance over its cross-section formula's, delay | 1.036, 6.45 ps/mm | 1.037, 6.45 ps/mm | 1.036, 6.45 ps/mm | 0.9 to 1.1, 5.8 to 7 ps/mm | schematic, ci |
| pulse h0, h1, h2 at the peak | 189.4, 16.77, 2.02 mV | 184.5, 21.89, 3.13 mV | 181.0, 12.65, 1.32 mV | h1 at least 10 at tt | schematic, ci at tt, sim channel_pulse at ss and ff |
| pulse h0, h1, h2 at the decision instant that training's rules pick on the pulse, and that instant against the peak | 168.5, 35.51, 3.96 mV at -207.5 ps | 163.5, 40.25, 5.50 mV at -186.5 ps | 162.0, 30.02, 2.81 mV at -220.0 ps | | schematic, ci at tt, sim channel_pulse at ss and ff |
| pad and ESD capacitance | 212 fF | 244 fF | 184 fF | at least 200 at tt | schematic, ci |
| received mid level | 104.1 mV | 94.1 mV | 109.4 mV | | schematic, block channel_level |
| h1 threshold at the lowest and top code | -1.42, 86.4 mV | -1.34, 82.0 mV | -1.49, 90.8 mV | at most 0, at least 80 | schematic, ci |
| largest h1 step | 2.83 mV | 2.69 mV | 2.98 mV | at most 4 | schematic, ci |
| Vref over vddl at ref_code 0, 4 and 7 | 0.0736, 0.1653, 0.2321 | 0.0735, 0.1651, 0.2318 | 0.0736, 0.1655, 0.2325 | at most 0.0749, 0.163 to 0.167, at least 0.231 | schematic, ci |
| largest Vref step between ref_codes | 13.8 mV | 13.1 mV | 14.6 mV | at most 15.3 | schematic, ci |
| slicer offset after calibration at the worse trip point, worst of 10 mismatch samples, before calibration | 5.9, 29.4 mV | | 16.2, 31.3 mV | at most 10 after | extracted, ci |
| largest hysteresis of any slicer, 10 mismatch samples | 5.45 mV | | 15.17 mV | at most 5 | extracted, ci |
| slicer trim step, trim range above and below code 32 | 1.46, 44.9, -48.8 mV | 1.05, 30.8, -35.5 mV | 1.82, 56.3, -61.0 mV | 1.5 to 3.0, at least 46 each way | extracted, ci |
| sampling edge to settled selected decision, 20 mV | | 545.3 ps | 330.7 ps | at most 600 at ss | extracted, ci |
| retiming latch setup slack to where the latch stops passing a new bit, other edge 15 ps early, mismatch samples | | 214.4 to 237.5 ps | | above 0 in every sample at ss | extracted, ci |
| retiming latch hold margin | | | 97.0 ps | above 0 at ff | extracted, ci |
| slicer aperture delay | 72.7 ps | 89.1 ps | 50.0 ps | | extracted, ci |
| delay-line range | | | 1352 ps | at least 1250 at ff | schematic, ci |
| largest delay step over 128 codes in four runs of 33, codes that lose the clock | | 31.4 ps, 0 | | at most 40 ps, 0 | schematic, ci |
| shortest clock pulse across a Gray code step | | 586.9 ps | | at least 585 | schematic, ci |
| clka to clkb, 3 mismatch samples, rx_dly alone | 622.5 to 637.0 ps | | | 610 to 640 | schematic, ci |
| cka to ckb at the clock spine, 3 mismatch samples | 617.3 to 632.7 ps | | | 610 to 640 | schematic, ci |
| clka to clkb, 3 mismatch samples, whole clock path | 612.2 to 637.8 ps | | | 610 to 640 | schematic, ci |
| receiver pads to clka at code 0 | 1653 ps | | | at most 1000 | schematic, ci |
| clock path supply sensitivity at codes 0, 64 and 127 | 1.33, 2.32, 3.34 ps/mV | | | | schematic, ci |
| return loss, 50 to 800 MHz | 27.3 dB | 20.9 dB | 21.7 dB | at least 12 | schematic, ci |
| logic bench failures, cases, lanes trained, unknowns after reset | 1, 16, 16, 0 | | | 0, at least 4, 16, 0 | model and logic, ci |

The slicer offset and hysteresis at ss are left out above because one of the 10 samples, whose lo_a slicer needs more trim than the extracted pair reaches at ss, gives no value. The other nine reach 4.9 mV after calibration and 7.0 mV of hysteresis. The logic bench's failure is its drift case, which trains every trim to the top of its range on the cold tables of the extracted pair.

`doc/plots/channel_loss.png` shows the channel's loss, `doc/plots/eye_tt.png` the lane's eye at tt and `doc/plots/training_trace.png` one lane's training sweep on the tt tables of the clean-clone run of b6e05c7 (`python3 doc/plots/training_trace.py --tables` on those tables), which picked delay 37 and h1 7. `doc/plots/slicer_pair_layout.png`, below, shows the drawn slicer pair, rendered from the GDS of `make layout` by `doc/plots/slicer_pair_layout.py` in batch KLayout (the command is in the script). The crossed corners of `benches/crossed_corners.toml` are described in the design notes.

![slicer pair layout](doc/plots/slicer_pair_layout.png)

The clock path's supply sensitivity in the table is from a 1 % step of the receiver's vdd at tt. Interpolated in the code, the typical trained codes of about 30 to 60 see 1.8 to 2.2 ps/mV, so 2.2 to 2.8 mV rms of noise on the receiver's vdd alone would use the whole 5 ps rms clock jitter that the model assumes, with none of it shared with the data path (design note "Clock path supply sensitivity").

## Use

The project needs ngspice, xschem, Verilator, Icarus Verilog, OpenSTA (`sta`), the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (numba for the model and cocotb for the logic bench), and the sign-off command `signoff`. `signoff` judges every figure against the specification, and only a run whose last line is SIGNOFF PASS is signed off.

```
make lane CORNER=tt       # block runs, model tables, training on the model, then PRBS7 on transistors
make train LANES=16       # the logic trained around the model in Verilator
make ber TARGET=1e-12     # the model's error-rate estimate at the trained codes
make slicer-layout CORNER=tt  # draws, checks and extracts the slicer pair, then reruns the lane
make demux-timing         # rx_demux's 800 MHz paths in OpenSTA at four of the kit's Liberty corners
make test                 # netlists, the slicer pair's GDS, tests, signoff run on each configuration, open items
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
| layout | the slicer pair's drawing script, which writes its GDS under build/layout, and the merge of its extraction's parallel devices |
| simulation | ngspice run helpers, the lane bench, its decks and its measurement code |
| model | the error-rate model, its table decks and `make ber` |
| rtl | the SystemVerilog logic, one module a file |
| logic | the logic's cocotb bench, its behavioural lane, the reset test and training |
| signoff | sign-off configuration, locked limits and the list of open items |
| doc | design review, sequencer rules, design notes and plots |

## Status

Every limit of the specification that is not met, and every part not built yet, is listed in `signoff/pending`, which `make test` prints after the sign-off run.

The slicer pair is drawn, checked and extracted (`signoff run signoff/slicer_pair.toml` ends SIGNOFF PASS), and the lane carries its bits with no error on the extraction at tt and ff. Its drawn drains carry about ten times the wiring that the schematic's loop was sized with, which shrinks the trim range below the rows at tt and ss, and the extracted slicers remember their last decision by up to 15 mV at ff. Both stop runs at ss and the logic bench's drift case, and the loop at ss_cold is not closed on the extraction (design notes "Slicer pair layout", "Slicer memory of its previous decision" and "Slicer loop at ss_cold").

# Crossed corners

The three locked corners pair slow devices with high resistance and capacitance, low supply and heat, and fast devices with the opposite. The specification's ranges also allow crossings of these, and `benches/crossed_corners.toml` adds four of them beside the locked corners, for runs outside CI:

| corner | devices | vdd | vddl | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | 0.57 V | 0 C | high |
| ff_hot_low | ff | 1.71 V | 0.57 V | 105 C | low |
| ss_passive_low | ss | 1.71 V | 0.57 V | 105 C | low |
| ff_passive_high | ff | 1.89 V | 0.63 V | 0 C | high |

A bench runs at them with `signoff sim benches/crossed_corners.toml BENCH --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high`.

## Results

The far end, the demux and the receiver's return loss were run at all four crossings, on the schematic, with the far-end cells, pads, termination and demux that the lane still uses. The tx runs overlapped the refit of the package line that tx.sp drives, so their line may be the first or the refitted one. Nothing stopped working and no row was missed. Neither is the present 14 ohm line, and the tx runs have not been repeated on it. The rx_demux row is from the present demux, with its kit cells extracted from the kit's layouts (design note "Demux enable setup at the slow corner").

| bench | figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| tx | driver output impedance, high and low (ohm) | 54.5, 54.4 | 46.6, 46.9 | 46.3, 46.4 | 52.9, 52.4 |
| tx | PRBS7 bit errors in 127 bits | 0 | 0 | 0 | 0 |
| rx_demux | bit errors in 64 bits | 0 | 0 | 0 | 0 |
| rx_rl | lowest return loss, 50 to 800 MHz (dB) | 23.0 | 23.8 | 23.3 | 22.7 |

The channel and rx_dac were run at the four crossings after they were rebuilt, on the schematic, the channel with its 14 ohm cross-section. Both work there. The channel rows channel_loss and pad_cap hold at tt only, because the trace and the pad have no process corner, so the crossings show how far the copper's temperature and the passives move them.

| bench | figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| channel | loss at 10 MHz (dB) | 2.83 | 3.86 | 3.86 | 2.83 |
| channel | loss at 800 MHz (dB) | 6.71 | 8.17 | 8.17 | 6.71 |
| channel | rise from 10 MHz to 800 MHz (dB) | 3.89 | 4.31 | 4.31 | 3.89 |
| channel | pad and ESD capacitance (fF) | 242.6 | 187.4 | 202.8 | 227.7 |
| channel | impedance (ohm) | 14.36 | 14.37 | 14.37 | 14.36 |
| channel | impedance over the cross-section formula | 1.036 | 1.037 | 1.037 | 1.036 |
| channel | delay (ps/mm) | 6.45 | 6.45 | 6.45 | 6.45 |
| h1_dac | h1 at code 31 (mV) | 82.0 | 82.0 | 81.9 | 90.9 |
| h1_dac | largest h1 step (mV) | 2.69 | 2.69 | 2.68 | 2.98 |
| h1_dac | Vref at the default ref_code (mV) | 94.2 | 94.1 | 94.0 | 104.3 |
| h1_dac | largest ref_code step (mV) | 13.1 | 13.1 | 13.1 | 14.6 |
| h1_dac | Vref over vddl at ref_code 0 and 7 | 0.0735, 0.2320 | 0.0735, 0.2317 | 0.0735, 0.2313 | 0.0736, 0.2327 |

The h1 rows h1_low, h1_high, h1_step and h1_monotonic are met at all four, and ref_code moves Vref monotonically at each.

rx_ckrx and rx_dly were run at the four crossings, on the schematic, with their own benches. The receiver's bench drives it through the clock legs, and the line's bench holds 16 codes, 0 and 127 among them. Both pass the clock at every crossing. The rx_ckrx figures are those of the receiver widened for its duty under mismatch (design note "Clock receiver duty under mismatch"). ss_cold gives the line its longest range, longer than at ss, and the stepped run of all 128 codes was made there (section All delay codes at ss_cold).

| bench | figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| rx_ckrx | delay (ps) | 406.4 | 328.3 | 385.5 | 250.2 |
| rx_ckrx | duty (%) | 50.2 | 49.9 | 50.5 | 49.8 |
| rx_ckrx | skew between cka and ckb (ps) | 2.95 | 1.85 | 6.6 | 2.95 |
| rx_ckrx | jitter (ps rms) | 0.22 | 0.31 | 0.27 | 0.19 |
| rx_dly | delay at code 0, cka_in to clka (ps) | 1652.5 | 1218.2 | 1607.7 | 1081.2 |
| rx_dly | range, held codes (ps) | 3131.8 | 1541.4 | 2000.2 | 1989.8 |
| rx_dly | largest step between held codes (ps) | 26.4 | 12.8 | 16.6 | 16.6 |
| rx_dly | clka to clkb (ps) | 624.9 to 626.1 | 625.0 to 625.5 | 624.9 to 625.4 | 625.0 to 625.5 |

## All delay codes at ss_cold

rx_dly_codes steps the line through all 128 codes in one transient. It was run at ss_cold, where the line is longest, on the schematic (`signoff sim benches/crossed_corners.toml rx_dly_codes --corner ss_cold`). Every code passes the clock, and the delay rises at every step. The rows delay_codes_passed, delay_step_max and delay_monotonic, which sign-off holds at ss, are met at ss_cold as well.

| figure | ss_cold |
|---|---|
| codes that lose or deform the clock | 0 |
| largest step, code 39 to 40 | 32.3 ps |
| smallest step | 6.1 ps |
| steps that do not rise | 0 |
| delay at code 0, cka_in to clka | 1653.1 ps |
| range, code 0 to code 127 | 3131.1 ps |
| clka to clkb spacing, all codes | 624.6 to 627.4 ps |
| gap between the retiming latches | 111.6 ps |

## Slicer pair and selector

rx_slicer_pair and rx_dfe_sel were run at the four crossings on the schematic, without mismatch. The slicer benches calibrate as the sequencer does (design note "Calibration in the slicer benches"). The command is the one above with the bench `slicer`, `slicer_timing` or `rx_dfe_sel`.

| bench | figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| slicer | trim step about code 32 (mV) | 1.67 | 2.29 | 1.88 | 2.72 |
| slicer | trim range above code 32 (mV) | 51.0 | 69.8 | 53.8 | 81.9 |
| slicer | trim range below code 32 (mV) | -55.5 | -76.9 | -60.9 | -88.7 |
| slicer | decision time, 20 mV input (ps) | 471.8 | 282.8 | 378.2 | 251.3 |
| slicer_timing | trim codes hi_a, lo_a, hi_b, lo_b | 30, 31, 30, 29 | 32, 32, 32, 32 | 31, 31, 31, 31 | 30, 30, 30, 30 |
| slicer_timing | wrong decisions, each slicer and selected | 0 | 0 | 0 | 0 |
| slicer_timing | sampling edge to settled selected decision (ps) | 633.9 | 369.8 | 498.2 | 330.9 |
| slicer_timing | retiming latch setup slack (ps) | 106.8 | 333.0 | 256.7 | 350.4 |
| slicer_timing | retiming latch hold margin (ps) | 270.7 | 131.2 | 163.0 | 121.9 |
| rx_dfe_sel | q to d through the open latch (ps) | 38.9 | 22.6 | 33.9 | 21.4 |
| rx_dfe_sel | d at half the supply to latch closing (ps) | 281.6 | 441.7 | 392.5 | 449.2 |
| rx_dfe_sel | gap between the latches (ps) | 100.9 | 67.8 | 69.3 | 72.5 |
| rx_dfe_sel | selection errors in 32 bits and forced errors in 16 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

`benches/crossed_corners.toml` names the drawn pair's GDS, so runs from it simulate the pair's extracted netlist, and the figures above were made on the schematic before it did. slicer_timing at ss_cold on the extracted pair is in the design note "Slicer pair layout", section Check figures. The other crossings have not been run on the extracted pair.

At ss_cold the loop missed the specification's 600 ps for the slow corner in these runs, although every decision was right and the retiming latch kept its setup slack. The row holds at the locked ss corner only, so the crossing is listed in `signoff/pending`. The cells have since been resized for the loop at ss_cold, where it now settles in 544.1 ps with 188.6 ps of setup slack counted to the instant the latch stops passing a new bit (design note "Slicer loop at ss_cold").

The rx_dfe_sel figures above come from the bench as it now stands. It first failed at ss_cold and ss_passive_low, where its falling q-to-d case found d moving 174 to 217 ps before the q edge that the case timed, and its q-to-d cases have since read d from their q edge on. Its bit check then counted 14 selection errors in 32 bits and 2 forced errors in 16 at ss, ss_cold and ss_passive_low, and none at tt, ff and the two fast crossings.

The bench's q timing caused both, not the selector (design note "Late slicer decisions in the selector bench"). Its kit inverters switched 440 ps after each sampling edge, so at ss q settled up to 719 ps after the clock pin's crossing, and d reached half the supply 10 to 15 ps before the latch's closing edge, too late for the latch to hold it. Each latch kept the bit before. In the lane at ss q settles by 426 ps. The bench now makes q with two slicer pairs whose thresholds move to either side of the input, clocks them through the delay line's output stage and 80 ps copy, loads d with the demux flip-flop and the lane's wire, and reads each decision at its latch's closing edge. It keeps all 32 selection bits, 16 with differing slicers, and all 16 forced bits, and it fails when a slicer leaves the pattern. A run takes about 160 CPU seconds at ss against 26 before.

| run | selection errors | forced errors | q to d (ps) | d at half the supply to latch closing (ps) | gap between the latches (ps) |
|---|---|---|---|---|---|
| `signoff sim signoff/lane.toml rx_dfe_sel --corner tt` | 0 | 0 | 27.1 | 410.4 | 73.0 |
| same, `--corner ss` | 0 | 0 | 37.6 | 385.9 | 78.2 |
| same, `--corner ff` | 0 | 0 | 19.3 | 453.8 | 65.0 |
| same, `--corner ss --samples 5` | 0 in each | 0 in each | 37.4 to 38.2 | 384.0 to 398.3 | 50.6 to 84.6 |
| same, `--corner tt --samples 5` | 0 in each | 0 in each | 27.1 to 27.6 | 408.0 to 419.2 | 57.8 to 79.0 |

Every run, the crossings' among them, had 16 differing decisions and no slicer off its pattern. selector_errors and selector_forced_errors are met at every corner and have left `signoff/pending`.

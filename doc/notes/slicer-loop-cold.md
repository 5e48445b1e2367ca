# Slicer loop at ss_cold

At ss_cold the slicer loop settled in 619.2 ps with the 1.68 um latch-node reset, against the 480 ps on the schematic that leaves 120 ps of the specification's 600 ps for the layout. The loop is slowest there because the latch regenerates later at 0 C, and every stage after the latch nodes then drives a large load from a slowly rising node. The worst decision reached 0.2 V between its latch nodes 366 ps after the sampling edge, q crossed half the supply 137 ps later and d 24 ps after that.

## Design

The latch nodes carry the cross pair's gates and the output stage. A narrower latch PMOS and a wider lvt NMOS pair regenerate sooner, and the output stage now loads the latch nodes less.

| device | before | now | reason |
|---|---|---|---|
| lvt cross pair NMOS | 3 um | 5 um | regenerates sooner, 6 and 8 um loaded the nodes more than they gained |
| latch PMOS | 8 um | 5 um | less gate and drain capacitance on the latch nodes |
| set inverter | 4/2 um | 0.8/4 um | set_bar falls sooner and the latch node sees less gate |
| set_bar precharge PMOS | none | 1 um, gate clk | restores set_bar in reset, which the 0.8 um PMOS can't do in time |
| reset inverter | 4/2 um | 0.42/0.42 um | drives only the q_bar pull-up |
| q pull-down | 3 um | 4.5 um | with the set inverter it gives both latch nodes the same load |
| q_bar pull-down, pull-up | 3, 10 um | 0.42, 1 um | q_bar drives only the output keepers |
| q pull-up | 10 um | 14 um | drives q and d up |
| clock inverter NMOS | 8 um | 16 um | turns the tail on sooner |
| rx_dfe_sel feedback inverter | 1/0.5 um | 2/1 um | turns d_bar sooner |
| rx_dfe_sel keeper | 3/1.5 um | 1.5/0.75 um | pulls a late rising d back less |

The set inverter trips above the losing latch node's peak, which reaches 0.65 to 0.71 V at ss_cold, so the losing side's set_bar stays above 1.55 V and its pull-up stays off. Without the precharge the set inverter's 0.8 um PMOS left set_bar at 1.47 V at ss (run 22) and 1.55 V at ss_cold (run 19) at the next sampling edge, with the pull-up partly on when the next decision starts. With it set_bar is at the supply by then. The load on the two latch nodes is evened by the set inverter's PMOS and the q pull-down together, and the trim codes after calibration are those of the cell before (29 at ss_cold, 32 at ss).

## Attempts

Each row is a plain ngspice run of the slicer_timing deck as `signoff sim benches/crossed_corners.toml slicer_timing --corner ss_cold` writes it, schematic, without mismatch, with the cells' netlist edited for the change. Each row changes the row it names. Setup slack is counted from the latch's feedback node (design note "Setup of the retiming latch") and was not read in the runs before that count. Energies are the bench's, both slicer pairs and both selectors for a bit.

| run | change | settle | slicer decision | setup slack | slicer energy | selector energy |
|---|---|---|---|---|---|---|
| base | branch base, 1.68 um latch-node reset | 619.2 ps | 500.9 ps | | 1.412 pJ | 0.209 pJ |
| 1 | set and reset inverters 1/3 um, q and q_bar pull-downs 2 um | 610.3 ps | 491.4 ps | | 1.391 pJ | 0.213 pJ |
| 2 | 1 with the lvt pair at 4.5 um | 584.9 ps | 466.2 ps | | 1.406 pJ | 0.210 pJ |
| 3 | 1 with the lvt pair at 6 um | 577.1 ps | 460.7 ps | | 1.424 pJ | 0.209 pJ |
| 4 | 2 with the latch PMOS at 5 um | 581.9 ps | 464.9 ps | | 1.377 pJ | 0.211 pJ |
| 5 | 3 with the latch PMOS at 5 um and the clock NMOS at 16 um | 570.2 ps | 461.0 ps | 158.0 ps | 1.426 pJ | 0.207 pJ |
| 6 | 3 with the latch PMOS at 5 um and the tail at 56 um | 576.1 ps | 466.8 ps | | 1.523 pJ | 0.211 pJ |
| 7 | 5 with the set and reset inverters' NMOS at 5 um and both pull-ups at 16 um | 612.0 ps | 500.5 ps | 117.2 ps | 1.505 pJ | 0.212 pJ |
| 8 | 5 with the selector's feedback inverter at 2/1 um and keeper at 1.5/0.75 um | 572.6 ps | 459.6 ps | 184.8 ps | 1.427 pJ | 0.197 pJ |
| 9 | 8 with both pull-downs at 3 um | 580.7 ps | 457.4 ps | 206.1 ps | 1.438 pJ | 0.193 pJ |
| 10 | 9 with inverters at 0.42/2.5 um | 665.7 ps | 569.4 ps | 118.1 ps | 1.424 pJ | 0.202 pJ |
| 11 | 8 with the lvt pair at 8 um | 588.1 ps | 476.9 ps | 167.3 ps | 1.455 pJ | 0.201 pJ |
| 12 | 8 with the selector's pass gates at 4/8 um | 579.8 ps | 466.3 ps | 177.9 ps | 1.433 pJ | 0.206 pJ |
| 13 | 8 with the clock inverter at 24/24 um | 593.7 ps | 475.6 ps | 177.3 ps | 1.476 pJ | 0.194 pJ |
| 14 | 8 with the latch PMOS at 4 um and the lvt pair at 5 um | 577.3 ps | 466.8 ps | 177.6 ps | 1.406 pJ | 0.199 pJ |
| 15 | 8 with a minimum q_bar path and reset inverter | 555.5 ps | 434.2 ps | 208.0 ps | 1.324 pJ | 0.193 pJ |
| 16 | 15 with the q pull-down at 3.5 um | 563.0 ps | 437.7 ps | 224.8 ps | 1.362 pJ | 0.190 pJ |
| 17 | 16 with the set inverter at 0.8/4 um and the q pull-up at 14 um | 541.1 ps | 452.4 ps | 203.7 ps | 1.371 pJ | 0.193 pJ |
| 18 | 16 with the q pull-down at 4 um | 565.8 ps | 440.3 ps | 222.0 ps | 1.374 pJ | 0.190 pJ |
| 19 | 17 with the q pull-down at 4.5 um | 552.1 ps | 444.6 ps | 219.5 ps | 1.396 pJ | 0.191 pJ |
| 20 | 19 with the q pull-down at 5.5 um, set inverter NMOS 5 um, q pull-up 16 um | 596.6 ps | 522.8 ps | 142.4 ps | 1.398 pJ | 0.175 pJ |
| 21 | 19 with the q pull-up at 20 um | 566.2 ps | 487.1 ps | 174.2 ps | 1.387 pJ | 0.164 pJ |
| 22 | 19 with the lvt pair at 5 um | 548.0 ps | 466.7 ps | 222.8 ps | 1.383 pJ | 0.191 pJ |
| 23 | 22 with the set inverter's PMOS at 1.5 um | 542.9 ps | 432.6 ps | 235.7 ps | 1.366 pJ | 0.189 pJ |
| 24 | 22 with the set inverter's PMOS at 0.42 um and a 1 um set_bar precharge | 548.3 ps | 444.6 ps | 230.0 ps | 1.410 pJ | 0.189 pJ |
| 25 | 22 with a 1 um set_bar precharge, the cell as it stands | 544.1 ps | 435.2 ps | 234.3 ps | 1.400 pJ | 0.189 pJ |

Runs 10, 20 and 21 failed. In run 10 a closed latch output moved, and in runs 20 and 21 the held decision was wrong 9 and 8 times, for a cause that was not traced. Runs 15 to 17 and 23 moved the trim codes after calibration to 3, 25, 16 and 15 and 24 to 39, against 29 for the cell before, because the two latch nodes' loads were no longer even. Run 22 left set_bar 0.24 V below the supply at the next sampling edge at ss, which the precharge of run 25 removed. The clock and tail changes cost energy for little time, and a larger pull-up or inverter on the latch nodes cost more in regeneration than it gained in the output.

## Results

Schematic, the cells as they stand. The ss_cold column is `signoff sim benches/crossed_corners.toml slicer_timing --corner ss_cold`, the ss column `signoff sim signoff/lane.toml slicer_timing --corner ss --samples 5`, nominal and then the five samples, and the ff column `signoff sim signoff/lane.toml slicer_timing --corner ff`, run before the setup count ended at enable_n, which leaves its other figures alone. The figures before are the same commands on the cells before, without mismatch.

| figure | ss_cold | ss | ff |
|---|---|---|---|
| sampling edge to settled selected decision | 544.1 ps | 451.5 ps, 451.3 to 457.0 ps | 267.1 ps |
| the same before | 619.2 ps | 511.0 ps | |
| sampling edge to the selected slicer's decision | 435.3 ps | 339.9 ps | 202.6 ps |
| setup slack to enable_n's crossing | 188.6 ps | 301.1 ps, 286.3 to 308.1 ps | |
| hold margin | 211.5 ps | 149.8 ps, 131.5 to 157.8 ps | 104.9 ps |
| slicer energy, both pairs, a bit | 1.400 pJ | 1.526 pJ | 1.851 pJ |
| the same before | 1.412 pJ | 1.540 pJ | |
| selector energy, both, a bit | 0.185 pJ | 0.189 pJ | 0.220 pJ |
| the same before | 0.209 pJ | 0.206 pJ | |

At ss the loop is inside the 480 ps that leaves 120 ps for the layout. At ss_cold it is 64 ps above that, so the layout's 67 ps there would take it to about 611 ps, above the 600 ps that the specification sets at the slow corner, while the retiming latch would keep about 122 ps of setup slack. The losing latch node peaks at 0.70 V at ff as at ss_cold, and its set_bar stays 0.2 V or less below the supply there (a plain ngspice run of the ff deck with waveforms written).

The slicer bench alone, `signoff sim signoff/lane.toml slicer --corner tt,ss,ff`, schematic, without mismatch. The figures before are plain ngspice runs of the same tt and ff decks with the cell before.

| figure | tt | ss | ff |
|---|---|---|---|
| offset | -6.33 mV | -6.50 mV | -10.31 mV |
| the same before | -5.92 mV | | -9.90 mV |
| hysteresis | -0.35 mV | -1.17 mV | -0.12 mV |
| the same before | -0.94 mV | | -1.17 mV |
| trim step | 2.29 mV | 1.88 mV | 2.81 mV |
| trim range | -75.2 to 69.0 mV | -60.6 to 55.0 mV | -92.1 to 84.4 mV |
| decision time, 20 mV input | 272.9 ps | 332.5 ps | 208.5 ps |
| the same before | 308.6 ps | | 244.0 ps |
| energy a decision | 0.856 pJ | 0.796 pJ | 0.956 pJ |
| the same before | 0.866 pJ | | 0.975 pJ |

The aperture delay is 55.5 ps at tt, 71.9 ps at ss and 35.9 ps at ff (`signoff sim signoff/lane.toml slicer_aperture --corner tt,ss,ff`). rx_dfe_sel at tt, ss and ff (`signoff sim signoff/lane.toml rx_dfe_sel --corner tt,ss,ff`) made no selection or forced error, with 16 differing bits, and its latch gap is 71.2, 73.2 and 64.7 ps.

## Extracted pair

On the drawn pair the loop at ss_cold is not closed. Each row below is `signoff sim benches/crossed_corners.toml slicer_timing --corner ss_cold`. The first drawing ran from a copy of that configuration that named the pair's GDS, and the compacted one from the configuration itself, with the merged extraction that the lane simulates and the slicer benches' majority rounded (design note "Calibration in the slicer benches").

| attempt | settle | setup slack | wrong held decisions of 28 |
|---|---|---|---|
| schematic resized as above | 544.1 ps | 188.6 ps | 0 |
| first drawing, latch nodes 18 fF of wiring | 701.6 ps | -65.8 ps | 9 |
| compacted drawing, latch nodes 9 fF | 641.1 ps | 97.6 ps | 13 |

On the compacted drawing three decisions of the phase a hi slicer, three of the lo slicer and two of the phase b hi slicer are wrong at the slicer itself, and in those bits q does not reach its settled level before the measure's window ends, so the retiming latch holds the previous bit. The slack of 97.6 ps is that of the slowest decision that did settle. The drawn latch nodes still carry 9 fF of wiring each and the drains 24 fF (design note "Slicer pair layout"), against the 1 and 2.5 fF that the schematic's loop was closed with, and at 0 C the latch regenerates 1.2 times slower than at ss. The loop at ss_cold therefore needs latch nodes wired inside the latch in li and metal1, or a faster regeneration, before the lane can hold its bits at 1.71 V and 0 C.

# Demux enable setup at the slow corner

## Failure

With its kit cells extracted from the kit's layouts, rx_demux gave 13 wrong dout bits in 64 at ss and at ss_cold, and none at tt and ff (schematic of bc300ab, `signoff sim signoff/lane.toml rx_demux --corner C` and the crossed corners' configuration at ss_cold). Every wrong bit was a phase a bit, and dout0, dout2, dout4 and dout6 never changed after reset.

## Cause

The phase a output flops are edfxtp_1 cells, which load a new word where their enable pin DE is high. load was NOR(count0, count1), decoded from the dfrbp_1 divider that clock_rise advances, and the output flops sampled it on the next clock_rise, one 1.25 ns period later. The dfrbp_1's clock to Q, the NOR rising into four enable pins and the enable's own setup did not fit in that period at ss.

OpenSTA against the kit's Liberty gives the same answer for the schematic of 16a8290 (benches/demux_timing.py on its netlist). Its worst setup slack is on the four DE pins.

| Liberty | worst setup slack |
|---|---|
| ss_100C_1v60 | -0.47 ns |
| ss_n40C_1v76 | -0.42 ns |
| tt_025C_1v80 | 0.26 ns |
| ff_n40C_1v95 | 0.71 ns |

The benches had passed because every deck took the kit's cells from its SPICE netlist, which has neither junction areas nor the wiring of the cell layouts.

## Fix

The enable is registered. A dfxtp_2 takes NOR(count0, count1) and holds load high for the state after 00, so the enable pins see a flop output alone. The divider is two dfxtp_1 flops in a Johnson loop, whose feedback NOR also holds the count at 00 until a third flop has passed the synchronised release. A dfxtp_1 reaches Q in 0.56 ns at ss_100C_1v60 against 0.86 ns for the dfrbp_1. The phase b word clock and clk200 now come from count1, one clka cycle later, so each word still holds the same eight bits in time order and clk200 still rises two cycles after the words load.

Once the enable met its setup, 3 bits in 64 were still wrong at ss, in a schematic between the two commits that was not kept. The bench's da moves 180 ps after clka, and clock_rise comes out of its clkbuf_4 257 ps after clka at ss, so the first phase a flop sometimes took the next bit. da now reaches that flop through a dlygate4sd1_1. db needs none, because clock_fall comes from a single inverter.

## Results

Schematic of 95fd6ec, `signoff sim signoff/lane.toml rx_demux --corner C` at tt, ss and ff, and `signoff sim benches/crossed_corners.toml rx_demux --corner C` at the crossings, each with the kit cells extracted from the kit's layouts. load lead is the time from load crossing half the supply to the clock_rise edge that samples it, the smaller of its rising and falling edges.

| corner | dout bits wrong in 64 | load lead | energy per bit |
|---|---|---|---|
| tt | 0 | 869.5 ps | 0.724 pJ |
| ss | 0 | 703.0 ps | 0.653 pJ |
| ff | 0 | 963.4 ps | 0.802 pJ |
| ss_cold | 0 | 680.3 ps | 0.643 pJ |
| ff_hot_low | 0 | 910.2 ps | 0.670 pJ |
| ss_passive_low | 0 | 703.0 ps | 0.649 pJ |
| ff_passive_high | 0 | 963.4 ps | 0.808 pJ |

`make demux-timing` on the schematic of 95fd6ec times every register to register path of the clka domain with the clock buffers' delays. The worst setup slack is on the enable pins at the slow Liberty and the worst hold slack lies between the two shift registers.

| Liberty | worst setup slack | worst hold slack |
|---|---|---|
| ss_100C_1v60 | 0.11 ns | 0.67 ns |
| ss_n40C_1v76 | 0.18 ns | 0.52 ns |
| tt_025C_1v80 | 0.61 ns | 0.33 ns |
| ff_n40C_1v95 | 0.91 ns | 0.21 ns |

ss_100C_1v60 lies 110 mV below the specification's slow supply, so its 0.11 ns is a floor.

## Not covered

OpenSTA leaves da, db and the phase b word clock to the transistor bench, which reads them at every corner. The lane at ss still stops before its transient (design note "Slicer memory of its previous decision"), so the repaired demux has not carried the whole lane at ss.

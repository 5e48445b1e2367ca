# Wire load estimates

Until the cells are drawn, each node's routing is a plain capacitor to vss beside the node's devices, named Cwire or ending in _wire, with its estimate written beside it ("wire, 20 um of metal"). A plain capacitor is not a kit device, so LVS does not see it and it leaves the schematic once the cell is drawn and extracted, where the extraction counts the real wire once.

## Rule

Every estimate is a length of routed metal1 or metal2 at 0.1 fF per um. The length comes from what the node connects: the span of the devices it reaches, their fingers, and the distance to the next block in the cell's likely floorplan. The capacitance of the devices on the node is already in their models and is not counted again. Straps up to about 2 um wide are counted at the same rate, since their fringe field outweighs their area.

A plain capacitor does not follow the corner's capacitance setting, while the MIM devices that these replace did, so at ss (cap high) the estimates are the same as at tt.

## Estimates

| cell | node | what it connects | metal | capacitance |
|---|---|---|---|---|
| tx_mux2 | m, mb | four stack drains and the output inverter's gate | 15 um | 1.5 fF |
| tx_mux2 | ck, ckb | eight clock gates across both latches and the output mux | 30 um | 3 fF |
| tx_sst | leg_up | predriver to the 32 fingers of the 160 um pull-up | 40 um | 4 fF |
| tx_sst | leg_down | predriver to the 24 fingers of the 120 um pull-down | 30 um | 3 fF |
| tx_sst | pad | the pull-up's fingers and the five sink resistors to the pad | 60 um | 6 fF |
| tx_ckdrv | p_m, p_mb, n_m, n_mb | as in tx_mux2 | 15 um | 1.5 fF |
| tx_ckdrv | p_out, p_outb, n_out, n_outb | mux copy to the predriver | 20 um | 2 fF |
| tx_ckdrv | p_up, n_up, p_down, n_down, padp, padn | as in tx_sst | 40, 30, 60 um | 4, 3, 6 fF |
| tx_ckdrv | ck, ckb | sixteen clock gates across both mux copies | 50 um | 5 fF |
| pad_esd | core | end of the pad to core strap to the cell's edge | 40 um | 4 fF |
| rx_ckrx | y_a, y_b | drains of the 32-finger pair and the mirror, first inverter's gate | 50 um | 5 fF |
| rx_ckrx | x3_a, x3_b | third inverter to the 84 um output inverter and the cross pair | 40 um | 4 fF |
| rx_demux | clock_rise | clkbuf_4 to fourteen flop clocks | 90 um | 9 fF |
| rx_demux | clock_fall, word_clock | a buffer to four flop clocks | 30 um | 3 fF |
| rx_dly | clock, clock_bar | register clock past 21 flops in seven bit rows | 100 um | 10 fF |
| rx_dly | line0 to line6 | line driver along both lines' 24 stages | 200 um | 20 fF |
| rx_dly | a1 to a24, b1 to b24 | the stage's half row of units, the cross pair and the next stage | 30 um | 3 fF |

The mux-to-driver wire of the data lane, between tx_mux2 and tx_sst in the far end's lane netlist and in the tx bench, is the same 20 um as in tx_ckdrv's copy, so that the forwarded clock keeps its match to the data. With only the copy changed the clock led the data at the pads by 19.9 ps, and with both it leads by 13.8 ps as before the change (`signoff sim benches/crossed_corners.toml tx --corner tt`, clock_data_skew_ps).

The slicer pair's estimates follow the same rule and are written on its schematic. The wire estimates of the receiver's lane netlist (spice/rx_lane.spice) and the clock and DAC loads of the block benches are still MIM devices, and their figures above were run with them. The design capacitors stay MIM devices: the bond pad's stack in pad_esd, rx_dac's kickback and decoupling capacitors, and the delay line's unit loads and ramp padding.

## Delay line ramp padding

Each line of rx_dly carried one MIM device for its wire and its ramp padding together, which fills every line up to the same 90 fF so that all lines ramp together at a carry (design note "Delay line"). The padding is now a MIM of its own, sized for 90 fF less the switches' gates and the line's 20 fF of wire, and line 6, whose 64 switches alone carry 86 fF, has none and carries 106 fF. Its driver stays sized on its switches' gates. Scaling it with the wire to 7.07 um, with a buffer of 2.36 um, shortened the rising lines' head start at the carry to 130 ps at ss and the clock pulse across the step from 63 to 64 to 585.2 ps, against 146 ps and the pulse in the results below with the driver kept (`signoff sim signoff/lane.toml rx_dly_step --corner ss` on each). The register clock's 10 fF of wire, against about 3 fF in the old MIM, also costs some of the margin. With the scaled driver, 2.6 fF put back on the register clock in the same deck gave 587.3 ps.

## Results

Schematic, each from the run named. The figures before the change are the README's results, and for those the README does not give, the same deck on the schematics before the change. rx_dac has no wire estimates, and h1_dac at tt, ss and ff gives the README's figures unchanged.

| figure | corner | before | now | run |
|---|---|---|---|---|
| delay-line range, held codes | ff | 1348 ps | 1351.6 ps | `signoff sim signoff/lane.toml rx_dly --corner ff` |
| shortest clock pulse across a Gray code step | ss | 588.8 ps | 586.9 ps | `signoff sim signoff/lane.toml rx_dly_step --corner ss` |
| decode slack to the line registers | ss | 483.9 ps | 475.9 ps | the same |
| largest delay step over 128 codes in four runs of 33, codes that lose the clock | ss | 31.8 ps, 0 | 31.4 ps, 0 | `signoff sim signoff/lane.toml rx_dly_codes --corner ss` |
| clka to clkb, rx_dly alone, 3 mismatch samples | tt | 624.2 to 637.9 ps | 622.5 to 637.0 ps | `signoff sim signoff/lane.toml rx_dly_spacing --corner tt --samples 3` |
| cka to ckb at the clock spine, 3 mismatch samples | tt | 616.2 to 633.8 ps | 617.3 to 632.7 ps | `signoff sim signoff/lane.toml clock_receiver --corner tt --samples 3` |
| clka to clkb, whole clock path, 3 mismatch samples, row 610 to 640 ps | tt | 609.9 to 640.1 ps | 612.2 to 637.8 ps | `signoff sim signoff/lane.toml clock_spacing --corner tt --samples 3` |
| clock receiver delay, skew between cka and ckb | tt | 316.2 ps, 2.39 ps | 318.4 ps, 2.46 ps | `signoff sim benches/crossed_corners.toml rx_ckrx --corner tt` |
| receiver pads to clka at code 0 | tt | 1635 ps | 1653.4 ps | `signoff sim signoff/lane.toml clock_fixed_delay --corner tt` |
| pad and ESD capacitance | tt | 214 fF | 212.4 fF | `signoff sim signoff/lane.toml channel --corner tt` |
| return loss, 50 to 800 MHz | tt | 28.3 dB | 28.4 dB | `signoff sim signoff/lane.toml rx_rl --corner tt` |
| far end energy per bit | tt | 1.659 pJ | 1.635 pJ | `signoff sim benches/crossed_corners.toml tx --corner tt` |
| far end PRBS7 bit errors in 127 bits | tt | 0 | 0 | the same |
| demux energy per bit, kit cells extracted from the kit's layouts | tt | not run | 0.724 pJ | `signoff sim signoff/lane.toml rx_demux --corner tt` |
| demux bit errors in 64 bits, kit cells extracted from the kit's layouts | tt, ss | not run | 0 | the same, and at `--corner ss` |

The stepped runs of all 128 codes at ss also give a clka to clkb spacing of 623.6 to 631.3 ps without mismatch, no reversal, and at least 104.1 ps between the retiming latches.

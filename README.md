# nepad-dfe-rx

nepad-dfe-rx is a 1.6 Gb/s NRZ single-ended die-to-die receiver lane for chiplets on an organic package, in SKY130 at 1.8 V with a 0.6 V low rail. A half-rate 800 MHz clock is forwarded beside the data, and a loop-unrolled one-tap decision-feedback equaliser makes the decision. The far-end driver, the package channel and the receiver of one data bit and its clock path are transistors. Training logic, the error-rate model and the 16-lane module are not built yet (see Status).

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

Each phase has two PMOS-input StrongARM slicers, one at Vref + h1 and one at Vref - h1. The other phase's previous decision selects between them, and a retiming latch that is open only while its clock and an 80 ps delayed copy are both high holds the selected decision. The delay line takes a 7-bit Gray code through a two-flop synchroniser on its own clock, so a code step moves the sampling clock by exactly one step.

## Results

RESULTS

## Use

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` judges every figure against the specification, and only a run whose last line is SIGNOFF PASS is signed off.

```
make lane CORNER=tt    # netlists, code choice and 127 bits of PRBS7 on transistors at one corner
make test              # netlists, tests, signoff run on each configuration, open items
```

`make block BENCH=name CORNER=tt` runs one block bench from `benches/` in its own folder under `build/run/`.

| folder | content |
|---|---|
| cells | xschem leaf schematics, one block each |
| spice | hand-written levels above the leaves, and the package channel |
| benches | block benches as plain ngspice decks |
| bench | the lane bench, its decks and its measurement code |
| signoff | sign-off configuration, locked limits and the list of open items |
| doc | design review, sequencer rules, design notes and plots |

## Status

Every limit of the specification that is not met, and every part not built yet, is listed in `signoff/pending`, which `make test` prints after the sign-off run.

nepad-dfe-rx threshold DAC over its codes
vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}
xdac h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0 vth_hi vth_lo vref vdd_rx vddl_rx 0 rx_dac

* default ref_code 4, as lane.py sets it
rref_code2 vdd_rx ref_code2 1k
rref_code1 0 ref_code1 1k
rref_code0 0 ref_code0 1k
@CODES@

.control
set num_threads=1
@SWEEP@
.endc
.end

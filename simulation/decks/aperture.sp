nepad-dfe-rx slicer aperture, input steps swept against the clocks

vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}

* steps from a 50 ohm source straight into the receiver pad, levels set below
.param step_low=0 step_high=0
vstep step_source 0 dc 1 pwl(@STEP@)
rstep step_source rx_pad 50
xpad_rx rx_pad in vdd_rx 0 pad_esd

* the receiver's input network and both phases as in rx_lane
vclka clka_source 0 pwl(@CLKA@)
rclka clka_source clka 50
vclkb clkb_source 0 pwl(@CLKB@)
rclkb clkb_source clkb 50

xterm in 0 rx_term
xwire_in in 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xdac h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0 vth_hi vth_lo vref vdd_rx vddl_rx 0 rx_dac
xwire_vth_hi vth_hi 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_vth_lo vth_lo 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1

xslicer_a in vth_hi vth_lo clka cal
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ q_hi_a q_lo_a vdd_rx 0 rx_slicer_pair
xslicer_b in vth_hi vth_lo clkb cal
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ q_hi_b q_lo_b vdd_rx 0 rx_slicer_pair

* a selector input and its wire on each decision
xload_q_hi_a q_hi_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_a q_lo_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_hi_b q_hi_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_b q_lo_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

vcode_high code_high 0 {vdd}
@CODES@

.option klu

.control
set num_threads=1

* source levels that carry the slicer input across both thresholds by the overdrive
op
let gain = v(in)/v(step_source)
let middle = (v(vth_hi) + v(vth_lo))/2
let half = abs(v(vth_hi) - v(vth_lo))/2 + @SPAN@
let low = (middle - half)/gain
let high = (middle + half)/gain
echo step_gain = $&gain
alterparam step_low = $&low
alterparam step_high = $&high
reset

set wr_singlescale
set wr_vecnames
set numdgt=15
save v(in) v(vth_hi) v(vth_lo) v(clka) v(clkb) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b)
tran 1p @STOP@ 0 5p
wrdata @OUTPUT@ v(in) v(vth_hi) v(vth_lo) v(clka) v(clkb) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b)
.endc
.end

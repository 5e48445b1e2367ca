nepad-dfe-rx slicer resolution time against input and aperture delay, both phases
vdd_rx vdd_rx 0 {vdd}

* line end through 50 ohm, receiver pad, termination and input wire
vline line_source 0 pwl(@LINE@)
rline line_source rx_pad 50
xpad_rx rx_pad in vdd_rx 0 pad_esd
xterm in 0 rx_term
xwire_in in 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

vclka clka_source 0 pwl(@CLKA@)
rclka clka_source clka 50
vclkb clkb_source 0 pwl(@CLKB@)
rclkb clkb_source clkb 50
* the selectors take their clocks from sources of their own, so the slicers' clock pins are loaded as in the offset deck
vclka_select clka_select_source 0 pwl(@CLKA@)
rclka_select clka_select_source clka_select 50
vclkb_select clkb_select_source 0 pwl(@CLKB@)
rclkb_select clkb_select_source clkb_select 50
vclka_d clka_d_source 0 pwl(@CLKA_D@)
rclka_d clka_d_source clka_d 50
vclkb_d clkb_d_source 0 pwl(@CLKB_D@)
rclkb_d clkb_d_source clkb_d 50

* each threshold stepped by the bench about its own trip point
@THRESHOLDS@

xslicer_a in vth_hi_a vth_lo_a clka 0
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ q_hi_a q_lo_a vdd_rx 0 rx_slicer_pair
xslicer_b in vth_hi_b vth_lo_b clkb 0
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ q_hi_b q_lo_b vdd_rx 0 rx_slicer_pair

* selectors forced to pass q_hi in phase a and q_lo in phase b, each loading its pair as in the lane
xselect_a q_hi_a q_lo_a d_b clka_select clka_d code_high code_high d_a vdd_rx 0 rx_dfe_sel
xselect_b q_hi_b q_lo_b d_a clkb_select clkb_d code_high 0 d_b vdd_rx 0 rx_dfe_sel
xwire_d_a d_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_d_b d_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

vcode_high code_high 0 {vdd}
@CODES@

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clka) v(clkb) v(in) v(vth_hi_a) v(vth_lo_a) v(vth_hi_b) v(vth_lo_b) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b) v(d_a) v(d_b)
tran 2p @STOP@ 0 10p
wrdata @OUTPUT@ v(clka) v(clkb) v(in) v(vth_hi_a) v(vth_lo_a) v(vth_hi_b) v(vth_lo_b) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b) v(d_a) v(d_b)
.endc
.end

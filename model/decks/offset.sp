nepad-dfe-rx slicer trip points over the trim codes, both phases, through the lane's input network
vdd_rx vdd_rx 0 {vdd}

* line end at the mid level through 50 ohm, receiver pad, termination and input wire
vline line_source 0 pwl(@LINE@)
rline line_source rx_pad 50
xpad_rx rx_pad in vdd_rx 0 pad_esd
xterm in 0 rx_term
xwire_in in 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

vclka clka_source 0 pwl(@CLKA@)
rclka clka_source clka 50
vclkb clkb_source 0 pwl(@CLKB@)
rclkb clkb_source clkb 50

xslicer_a in vth_hi_a vth_lo_a clka 0
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ q_hi_a q_lo_a vdd_rx 0 rx_slicer_pair
xslicer_b in vth_hi_b vth_lo_b clkb 0
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ q_hi_b q_lo_b vdd_rx 0 rx_slicer_pair

* a selector input and its wire on each decision
xload_q_hi_a q_hi_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_a q_lo_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_hi_b q_hi_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_b q_lo_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

* Each threshold is found by a successive approximation: after a decision it climbs after a
* one or falls after a zero by the step that the gate source sets, which halves from one
* period to the next. The sources that do this are the bench's instrument, not the receiver's.
vgate_a gate_a 0 pwl(@GATE_A@)
vgate_b gate_b 0 pwl(@GATE_B@)
@LOOPS@

vcode_high code_high 0 {vdd}
@CODES@

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clka) v(clkb) v(in) v(track_hi_a) v(track_lo_a) v(track_hi_b) v(track_lo_b) v(forward_hi_a) v(forward_lo_a) v(forward_hi_b) v(forward_lo_b)
tran 2p @STOP@ 0 10p
wrdata @OUTPUT@ v(clka) v(clkb) v(in) v(track_hi_a) v(track_lo_a) v(track_hi_b) v(track_lo_b) v(forward_hi_a) v(forward_lo_a) v(forward_hi_b) v(forward_lo_b)
.endc
.end

nepad-dfe-rx single-bit pulse from the far-end mux to the slicer input
.include $ROOT/spice/channel_3line.spice
.include $ROOT/spice/tx_lane.spice

vdd_tx vdd_tx 0 {vdd}
vddl_tx vddl_tx 0 {vddl}
vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}

vck ck_source 0 pwl(@CK@)
rck ck_source ck 50
vckb ckb_source 0 pwl(@CKB@)
rckb ckb_source ckb 50
veven even_source 0 pwl(@EVEN@)
reven even_source d_even 50
vodd odd_source 0 pwl(@ODD@)
rodd odd_source d_odd 50

xtx d_even d_odd ck ckb tx_core vdd_tx vddl_tx 0 tx_lane
xpad_tx tx_pad tx_core vdd_tx 0 pad_esd

* quiet aggressors
ragg1 0 agg1_core 50
xpad_agg1_tx agg1_tx agg1_core vdd_tx 0 pad_esd
ragg2 0 agg2_core 50
xpad_agg2_tx agg2_tx agg2_core vdd_tx 0 pad_esd

xchannel tx_pad agg1_tx agg2_tx rx_pad agg1_rx agg2_rx 0 channel_3line

xpad_rx rx_pad rx_core vdd_rx 0 pad_esd
xpad_agg1_rx agg1_rx agg1_rx_core vdd_rx 0 pad_esd
xterm_agg1 agg1_rx_core 0 rx_term
xpad_agg2_rx agg2_rx agg2_rx_core vdd_rx 0 pad_esd
xterm_agg2 agg2_rx_core 0 rx_term

* the receiver's input network with both slicer pairs held in reset by low clocks; the
* selectors and demux sit behind the slicers and don't load the pad, so they are left out
xterm rx_core 0 rx_term
xwire_in rx_core 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xdac h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0 vth_hi vth_lo vref vdd_rx vddl_rx 0 rx_dac
xwire_vth_hi vth_hi 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_vth_lo vth_lo 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xslicer_a rx_core vth_hi vth_lo 0 cal
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ q_hi_a q_lo_a vdd_rx 0 rx_slicer_pair
xslicer_b rx_core vth_hi vth_lo 0 cal
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ q_hi_b q_lo_b vdd_rx 0 rx_slicer_pair
xload_q_hi_a q_hi_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_a q_lo_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_hi_b q_hi_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_b q_lo_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

vcode_high code_high 0 {vdd}
@CODES@

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ck) v(tx_core) v(rx_core)
tran 1p @STOP@ 0 5p
wrdata @OUTPUT@ v(ck) v(tx_core) v(rx_core)
.endc
.end

nepad-dfe-rx lane, PRBS7 from the far-end mux to the demux
.include $ROOT/spice/channel_3line.spice
.include $ROOT/spice/channel_line.spice
.include $ROOT/spice/tx_lane.spice
.include $ROOT/spice/rx_lane.spice
.include $ROOT/spice/rx_clock.spice

* supplies, one pair a block group
vdd_tx vdd_tx 0 {vdd}
vddl_tx vddl_tx 0 {vddl}
vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}

* far-end clock and data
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

* aggressors, driven and terminated like the victim
vagg1 agg1_source 0 pwl(@AGGRESSOR1@)
ragg1 agg1_source agg1_core 50
xpad_agg1_tx agg1_tx agg1_core vdd_tx 0 pad_esd
vagg2 agg2_source 0 pwl(@AGGRESSOR2@)
ragg2 agg2_source agg2_core 50
xpad_agg2_tx agg2_tx agg2_core vdd_tx 0 pad_esd

xchannel tx_pad agg1_tx agg2_tx rx_pad agg1_rx agg2_rx 0 channel_3line

xpad_rx rx_pad rx_core vdd_rx 0 pad_esd
xpad_agg1_rx agg1_rx agg1_rx_core vdd_rx 0 pad_esd
xterm_agg1 agg1_rx_core 0 rx_term
xpad_agg2_rx agg2_rx agg2_rx_core vdd_rx 0 pad_esd
xterm_agg2 agg2_rx_core 0 rx_term

xclock ck ckb delay_code6 delay_code5 delay_code4 delay_code3 delay_code2 delay_code1 delay_code0
+ clka clkb clka_d clkb_d vdd_ckdrv vddl_ckdrv vdd_ckrx vdd_dly 0 rx_clock

xrx rx_core clka clkb clka_d clkb_d cal force_en force_val rst
+ h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk200 vdd_rx vddl_rx 0 rx_lane

* the logic's inputs beyond the demux
xload_dout7 dout7 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout6 dout6 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout5 dout5 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout4 dout4 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout3 dout3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout2 dout2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout1 dout1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_dout0 dout0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_clk200 clk200 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

* codes and controls through 1 kohm
vcode_high code_high 0 {vdd}
@CODES@
vrst rst_source 0 pwl(@RESET@)
rrst rst_source rst 1k

* KLU runs the lane about 1.5 times faster than the default solver
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save @SAVE@
tran 1p @STOP@ 0 5p
wrdata @OUTPUT@ @SAVE@
.endc
.end

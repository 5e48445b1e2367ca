nepad-dfe-rx clock path from the far-end clock to the slicer clocks
.include $ROOT/spice/channel_line.spice
.include $ROOT/spice/rx_lane.spice
.include $ROOT/spice/rx_clock.spice

vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}

* one clock period is left out, so each output edge can be matched to its own input edge
vck ck_source 0 pwl(@CK@)
rck ck_source ck 50
vckb ckb_source 0 pwl(@CKB@)
rckb ckb_source ckb 50

xclock ck ckb delay_code6 delay_code5 delay_code4 delay_code3 delay_code2 delay_code1 delay_code0
+ clka clkb clka_d clkb_d vdd_ckdrv vddl_ckdrv vdd_ckrx vdd_dly 0 rx_clock

* the receiver as load, with no data
xrx rx_core clka clkb clka_d clkb_d cal force_en force_val rst
+ h1_code4 h1_code3 h1_code2 h1_code1 h1_code0
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk200 vdd_rx vddl_rx 0 rx_lane
xpad_rx rx_pad rx_core vdd_rx 0 pad_esd

vcode_high code_high 0 {vdd}
@CODES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(clka) v(clkb)
tran 1p @STOP@ 0 5p
wrdata @OUTPUT@ v(ck) v(clka) v(clkb)
.endc
.end

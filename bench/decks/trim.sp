nepad-dfe-rx slicer decisions with the calibration switch closed
.include $ROOT/spice/rx_lane.spice

vdd_rx vdd_rx 0 {vdd}
vddl_rx vddl_rx 0 {vddl}

vclka clka_source 0 pwl(@CLKA@)
rclka clka_source clka 50
vclkb clkb_source 0 pwl(@CLKB@)
rclkb clkb_source clkb 50
vclka_d clka_d_source 0 pwl(@CLKA_D@)
rclka_d clka_d_source clka_d 50
vclkb_d clkb_d_source 0 pwl(@CLKB_D@)
rclkb_d clkb_d_source clkb_d 50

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
save v(clka) v(clkb) v(xrx.q_hi_a) v(xrx.q_lo_a) v(xrx.q_hi_b) v(xrx.q_lo_b)
tran 1p @STOP@ 0 5p
wrdata @OUTPUT@ v(clka) v(clkb) v(xrx.q_hi_a) v(xrx.q_lo_a) v(xrx.q_hi_b) v(xrx.q_lo_b)
.endc
.end

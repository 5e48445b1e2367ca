nepad-dfe-rx far-end mux and driver into a line like the link's, one bit
.include $ROOT/spice/tx_lane.spice
.include $ROOT/spice/channel_line.spice

vdd_tx vdd_tx 0 {vdd}
vddl_tx vddl_tx 0 {vddl}

vck ck_source 0 pwl(@CK@)
rck ck_source ck 50
vckb ckb_source 0 pwl(@CKB@)
rckb ckb_source ckb 50
veven even_source 0 pwl(@EVEN@)
reven even_source d_even 50
vodd odd_source 0 pwl(@ODD@)
rodd odd_source d_odd 50

xtx d_even d_odd ck ckb tx_core vdd_tx vddl_tx 0 tx_lane
* pads, one line of the channel's cross-section and a termination, a load near the link's own,
* so that the driver's nonlinear source impedance matters little when the pulse is moved onto the link
xpad_load load_pad tx_core vdd_tx 0 pad_esd
xline load_pad load_far 0 channel_line
xpad_far load_far load_far_core vdd_tx 0 pad_esd
xterm_load load_far_core 0 rx_term

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ck) v(tx_core)
tran 1p @STOP@ 0 2p
wrdata @OUTPUT@ v(ck) v(tx_core)
.endc
.end

nepad-dfe-rx clock path from the far-end clock to the slicer clocks at one delay code
.include $ROOT/spice/channel_line.spice
.include $ROOT/spice/rx_clock.spice

vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}

* one period is left out early, so each slicer clock edge can be matched to its far-end edge
vck ck_source 0 pwl(@CK@)
rck ck_source ck 50
vckb ckb_source 0 pwl(@CKB@)
rckb ckb_source ckb 50

xclock ck ckb code6 code5 code4 code3 code2 code1 code0
+ clka clkb clka_d clkb_d vdd_ckdrv vddl_ckdrv vdd_ckrx vdd_dly 0 rx_clock

* slicer clock inputs and wires as kit capacitance, 60 fF a clock and 15 fF a delayed copy
xload_clka clka 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1
xload_clkb clkb 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1
xload_clka_d clka_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1
xload_clkb_d clkb_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1

* Gray code bits, each through 1 kohm
@CODES@

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ck) v(ckb) v(clka) v(clkb) v(xclock.rxp_core) v(xclock.rxn_core) v(xclock.spine_a) v(xclock.spine_b)
tran 2p @STOP@ 0 5p
wrdata @OUTPUT@ v(ck) v(ckb) v(clka) v(clkb) v(xclock.rxp_core) v(xclock.rxn_core) v(xclock.spine_a) v(xclock.spine_b)
.endc
.end

nepad-dfe-rx clock path from the far-end clock to the receiver's spines
.include $ROOT/spice/channel_line.spice

vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 {vdd}

* one period is left out early, so each spine edge can be matched to its far-end edge
vck ck_source 0 pwl(@CK@)
rck ck_source ck 50
vckb ckb_source 0 pwl(@CKB@)
rckb ckb_source ckb 50

* clock driver, legs, pads, terminations and receiver as in rx_clock
xdriver ck ckb txp_core txn_core vdd_ckdrv vddl_ckdrv 0 tx_ckdrv
xpad_txp txp txp_core vdd_ckdrv 0 pad_esd
xpad_txn txn txn_core vdd_ckdrv 0 pad_esd
xline_p txp rxp 0 channel_line
xline_n txn rxn 0 channel_line
xpad_rxp rxp rxp_core vdd_ckrx 0 pad_esd
xpad_rxn rxn rxn_core vdd_ckrx 0 pad_esd
xterm_p rxp_core 0 rx_term
xterm_n rxn_core 0 rx_term
xreceiver rxp_core rxn_core receiver_a receiver_b vdd_ckrx 0 rx_ckrx
* the current into each spine, from which the spliced deck's source is found
vsense_a receiver_a spine_a 0
vsense_b receiver_b spine_b 0

* spine of rx_clock, and this lane's delay-line input at about 10 fF
xspine_a spine_a 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xspine_b spine_b 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xlane_a spine_a 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mf=1
xlane_b spine_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mf=1

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ck) v(ckb) v(rxp_core) v(rxn_core) v(spine_a) v(spine_b) i(vsense_a) i(vsense_b)
tran 2p @STOP@ 0 5p
wrdata @OUTPUT@ v(ck) v(ckb) v(rxp_core) v(rxn_core) v(spine_a) v(spine_b) i(vsense_a) i(vsense_b)
.endc
.end

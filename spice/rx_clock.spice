.subckt rx_clock ck ckb code6 code5 code4 code3 code2 code1 code0 clka clkb clka_d clkb_d
+ vdd_driver vddl_driver vdd_receiver vdd_delay vss
xdriver ck ckb txp_core txn_core vdd_driver vddl_driver vss tx_ckdrv
xpad_txp txp txp_core vdd_driver vss pad_esd
xpad_txn txn txn_core vdd_driver vss pad_esd
xline_p txp rxp vss channel_line
xline_n txn rxn vss channel_line
xpad_rxp rxp rxp_core vdd_receiver vss pad_esd
xpad_rxn rxn rxn_core vdd_receiver vss pad_esd
xterm_p rxp_core vss rx_term
xterm_n rxn_core vss rx_term
xreceiver rxp_core rxn_core spine_a spine_b vdd_receiver vss rx_ckrx

* fifteen more lanes' delay-line inputs at 10 fF each and 150 fF of spine wire, as kit capacitance
xspine_a spine_a vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xspine_b spine_b vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1

xdelay spine_a spine_b code6 code5 code4 code3 code2 code1 code0 clka clkb clka_d clkb_d vdd_delay vss rx_dly
.ends

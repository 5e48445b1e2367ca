nepad-dfe-rx clock receiver and delay line from the received clock pair, every delay code stepped in one transient

vdd_ckrx vdd_ckrx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}

* the clock legs' far ends as 50 ohm sources with 60 ps edges, at twice the levels that the
* whole clock path delivers across its terminations
vrxp rxp_source 0 pwl(@RXP@)
rrxp rxp_source rxp 50
vrxn rxn_source 0 pwl(@RXN@)
rrxn rxn_source rxn 50

xpad_rxp rxp rxp_core vdd_ckrx 0 pad_esd
xpad_rxn rxn rxn_core vdd_ckrx 0 pad_esd
xterm_p rxp_core 0 rx_term
xterm_n rxn_core 0 rx_term
xreceiver rxp_core rxn_core spine_a spine_b vdd_ckrx 0 rx_ckrx

* fifteen more lanes' delay-line inputs and the spine wire, as in rx_clock
xspine_a spine_a 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xspine_b spine_b 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1

xdelay spine_a spine_b code6 code5 code4 code3 code2 code1 code0 clka clkb clka_d clkb_d vdd_dly 0 rx_dly

* slicer clock inputs and wires as kit capacitance, 60 fF a clock and 15 fF a delayed copy
xload_clka clka 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1
xload_clkb clkb 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1
xload_clka_d clka_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1
xload_clkb_d clkb_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1

* Gray code bits stepped through binary codes, each through 1 kohm
@CODES@

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save @SAVE@
tran 2p @STOP@ 0 @STEP@
wrdata @OUTPUT@ @SAVE@
.endc
.end

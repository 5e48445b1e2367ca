nepad-dfe-rx delay line from the receiver's spine edges, delay codes stepped in one transient

vdd_dly vdd_dly 0 {vdd}

* each spine's open-circuit source, the spine as the clock deck records it plus 50 ohm times the
* current into it, one period repeated, through the receiver's output resistance (33 ohm pulling
* down and 68 ohm pulling up at tt)
bspine_a spine_a_source 0 v = @SPINE_A@
rspine_a spine_a_source spine_a 50
bspine_b spine_b_source 0 v = @SPINE_B@
rspine_b spine_b_source spine_b 50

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

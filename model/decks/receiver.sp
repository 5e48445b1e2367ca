nepad-dfe-rx receiver input and aggressor termination impedances
vdd_rx vdd_rx 0 {vdd}

* slicer clocks held low, as in the whole pulse deck
xterm in 0 rx_term
xwire_in in 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
vthreshold threshold 0 dc @MID@
xslicer_a in threshold threshold 0 0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim5 trim4 trim3 trim2 trim1 trim0
+ q_hi_a q_lo_a vdd_rx 0 rx_slicer_pair
xslicer_b in threshold threshold 0 0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim5 trim4 trim3 trim2 trim1 trim0
+ q_hi_b q_lo_b vdd_rx 0 rx_slicer_pair
xload_q_hi_a q_hi_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_a q_lo_a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_hi_b q_hi_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xload_q_lo_b q_lo_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
vcode_high code_high 0 {vdd}
@CODES@

xterm_aggressor term 0 rx_term

* each node biased at the mid level by a current into its termination
iin 0 in dc {@MID@/50} ac 1
iterm 0 term dc {@MID@/50} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin @POINTS@ @FIRST@ @LAST@
wrdata @OUTPUT@ v(in) v(term)
.endc
.end

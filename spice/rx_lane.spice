* rx_demux's kit cells are leaves that the simulator is given, extracted; the demux is a level above them
.include ../build/netlist/rx_demux.spice

.subckt rx_lane in clka clkb clka_d clkb_d cal force_en force_val rst
+ h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk200 vdd vddl vss
xterm in vss rx_term
xdac h1_code4 h1_code3 h1_code2 h1_code1 h1_code0 ref_code2 ref_code1 ref_code0 vth_hi vth_lo vref vdd vddl vss rx_dac

* phase a samples on clka rising, phase b on clkb rising
xslicer_a in vth_hi vth_lo clka cal
+ trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0
+ q_hi_a q_lo_a vdd vss rx_slicer_pair
xslicer_b in vth_hi vth_lo clkb cal
+ trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0
+ q_hi_b q_lo_b vdd vss rx_slicer_pair

* each phase selects on the other phase's last decision
xselect_a q_hi_a q_lo_a d_b clka clka_d force_en force_val d_a vdd vss rx_dfe_sel
xselect_b q_hi_b q_lo_b d_a clkb clkb_d force_en force_val d_b vdd vss rx_dfe_sel
xdemux d_a d_b clka rst dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk200 vdd vss rx_demux

* wire estimates
xwire_in in vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_vth_hi vth_hi vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_vth_lo vth_lo vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_q_hi_a q_hi_a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_lo_a q_lo_a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_hi_b q_hi_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_lo_b q_lo_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_d_a d_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_d_b d_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_clka clka vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_clkb clkb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_clka_d clka_d vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_clkb_d clkb_d vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
.ends

.subckt tx_lane d_even d_odd ck ckb pad vdd vddl vss
xmux d_even d_odd ck ckb out outb vdd vss tx_mux2
* wire estimate, mux to driver
xwire_out out vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_outb outb vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xdriver out outb pad vdd vddl vss tx_sst
.ends

.subckt tx_lane d_even d_odd ck ckb pad vdd vddl vss
xmux d_even d_odd ck ckb out outb vdd vss tx_mux2
* wire, 20 um of metal, mux to driver
cwire_out out vss 2f
cwire_outb outb vss 2f
xdriver out outb pad vdd vddl vss tx_sst
.ends

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 model=res_high_po W=2.85 L=0.935 mult=5}
N 200.0 230.0 200.0 250.0 {lab=vss}
C {lab_pin.sym} 200.0 250.0 0 0 {name=l10 sig_type=std_logic lab=vss}
N 200.0 170.0 200.0 150.0 {lab=pad}
C {lab_pin.sym} 200.0 150.0 0 0 {name=l12 sig_type=std_logic lab=pad}
N 180.0 200.0 160.0 200.0 {lab=vss}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {5 x 250 ohm, heads 46 %, 50 ohm at tt} 140 250 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 40 0 0 {name=p2 lab=core}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1}
N 200.0 170.0 200.0 150.0 {lab=pad}
C {lab_pin.sym} 200.0 150.0 0 0 {name=l12 sig_type=std_logic lab=pad}
N 200.0 230.0 200.0 250.0 {lab=vss}
C {lab_pin.sym} 200.0 250.0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {bond pad and its stack, 150 ff} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 460 200 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=20 perim=24}
N 460.0 230.0 460.0 250.0 {lab=vss}
C {lab_pin.sym} 460.0 250.0 0 0 {name=l18 sig_type=std_logic lab=vss}
N 460.0 170.0 460.0 150.0 {lab=pad}
C {lab_pin.sym} 460.0 150.0 0 0 {name=l20 sig_type=std_logic lab=pad}
T {esd to vss, 10 x 2 um} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 200 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=20 perim=24}
N 720.0 230.0 720.0 250.0 {lab=pad}
C {lab_pin.sym} 720.0 250.0 0 0 {name=l24 sig_type=std_logic lab=pad}
N 720.0 170.0 720.0 150.0 {lab=vdd}
C {lab_pin.sym} 720.0 150.0 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {esd to vdd, 10 x 2 um} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 980 200 0 0 {name=R1 model=res_generic_m4 W=8 L=40 mult=1}
N 980.0 230.0 980.0 250.0 {lab=core}
C {lab_pin.sym} 980.0 250.0 0 0 {name=l30 sig_type=std_logic lab=core}
N 980.0 170.0 980.0 150.0 {lab=pad}
C {lab_pin.sym} 980.0 150.0 0 0 {name=l32 sig_type=std_logic lab=pad}
T {pad to core strap, 0.23 ohm} 920 250 0 0 0.2 0.2 {}
C {capa.sym} 1240 200 0 0 {name=Cwire_core m=1 value=4f}
N 1240.0 170.0 1240.0 150.0 {lab=core}
C {lab_pin.sym} 1240.0 150.0 0 0 {name=l36 sig_type=std_logic lab=core}
N 1240.0 230.0 1240.0 250.0 {lab=vss}
C {lab_pin.sym} 1240.0 250.0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire, 40 um of metal} 1180 250 0 0 0.2 0.2 {}

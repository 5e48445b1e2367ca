v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inb}
C {iopin.sym} -200 80 0 0 {name=p3 lab=pad}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vddl}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=24 nf=5}
N 220.0 230.0 240.0 230.0 {lab=leg_up}
C {lab_pin.sym} 240.0 230.0 0 0 {name=l14 sig_type=std_logic lab=leg_up}
N 180.0 200.0 160.0 200.0 {lab=inb}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l16 sig_type=std_logic lab=inb}
N 220.0 170.0 240.0 170.0 {lab=vdd}
C {lab_pin.sym} 240.0 170.0 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 220.0 200.0 240.0 200.0 {lab=vdd}
C {lab_pin.sym} 240.0 200.0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {strong pmos, equal pad edges} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=5 nf=1}
N 480.0 170.0 500.0 170.0 {lab=leg_up}
C {lab_pin.sym} 500.0 170.0 0 0 {name=l24 sig_type=std_logic lab=leg_up}
N 440.0 200.0 420.0 200.0 {lab=inb}
C {lab_pin.sym} 420.0 200.0 0 0 {name=l26 sig_type=std_logic lab=inb}
N 480.0 230.0 500.0 230.0 {lab=vss}
C {lab_pin.sym} 500.0 230.0 0 0 {name=l28 sig_type=std_logic lab=vss}
N 480.0 200.0 500.0 200.0 {lab=vss}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 L=0.15 W=12 nf=2}
N 740.0 230.0 760.0 230.0 {lab=leg_down}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l33 sig_type=std_logic lab=leg_down}
N 700.0 200.0 680.0 200.0 {lab=in}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l35 sig_type=std_logic lab=in}
N 740.0 170.0 760.0 170.0 {lab=vdd}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 740.0 200.0 760.0 200.0 {lab=vdd}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {fanout 7 into the switch} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=6 nf=1}
N 1000.0 170.0 1020.0 170.0 {lab=leg_down}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l43 sig_type=std_logic lab=leg_down}
N 960.0 200.0 940.0 200.0 {lab=in}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l45 sig_type=std_logic lab=in}
N 1000.0 230.0 1020.0 230.0 {lab=vss}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1000.0 200.0 1020.0 200.0 {lab=vss}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 1240 200 0 0 {name=Cwire_leg_up m=1 value=4f}
N 1240.0 170.0 1240.0 150.0 {lab=leg_up}
C {lab_pin.sym} 1240.0 150.0 0 0 {name=l52 sig_type=std_logic lab=leg_up}
N 1240.0 230.0 1240.0 250.0 {lab=vss}
C {lab_pin.sym} 1240.0 250.0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire, 40 um of metal} 1180 250 0 0 0.2 0.2 {}
C {capa.sym} 1500 200 0 0 {name=Cwire_leg_down m=1 value=3f}
N 1500.0 170.0 1500.0 150.0 {lab=leg_down}
C {lab_pin.sym} 1500.0 150.0 0 0 {name=l58 sig_type=std_logic lab=leg_down}
N 1500.0 230.0 1500.0 250.0 {lab=vss}
C {lab_pin.sym} 1500.0 250.0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 1440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R1 W=2.85 L=0.628 mult=5}
N 200.0 430.0 200.0 450.0 {lab=leg_source}
C {lab_pin.sym} 200.0 450.0 0 0 {name=l64 sig_type=std_logic lab=leg_source}
N 200.0 370.0 200.0 350.0 {lab=vddl}
C {lab_pin.sym} 200.0 350.0 0 0 {name=l66 sig_type=std_logic lab=vddl}
N 180.0 400.0 160.0 400.0 {lab=vss}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {5 short units, heads set most of it} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M5 L=0.15 W=160 nf=32}
N 480.0 370.0 500.0 370.0 {lab=leg_source}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l72 sig_type=std_logic lab=leg_source}
N 440.0 400.0 420.0 400.0 {lab=leg_up}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l74 sig_type=std_logic lab=leg_up}
N 480.0 430.0 500.0 430.0 {lab=pad}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l76 sig_type=std_logic lab=pad}
N 480.0 400.0 500.0 400.0 {lab=vss}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l78 sig_type=std_logic lab=vss}
T {nmos pull-up, about 4 of 49 ohm} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R2 W=2.85 L=0.565 mult=5}
N 720.0 430.0 720.0 450.0 {lab=leg_sink}
C {lab_pin.sym} 720.0 450.0 0 0 {name=l82 sig_type=std_logic lab=leg_sink}
N 720.0 370.0 720.0 350.0 {lab=pad}
C {lab_pin.sym} 720.0 350.0 0 0 {name=l84 sig_type=std_logic lab=pad}
N 700.0 400.0 680.0 400.0 {lab=vss}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M6 L=0.15 W=120 nf=24}
N 1000.0 370.0 1020.0 370.0 {lab=leg_sink}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l89 sig_type=std_logic lab=leg_sink}
N 960.0 400.0 940.0 400.0 {lab=leg_down}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l91 sig_type=std_logic lab=leg_down}
N 1000.0 430.0 1020.0 430.0 {lab=vss}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l93 sig_type=std_logic lab=vss}
N 1000.0 400.0 1020.0 400.0 {lab=vss}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l95 sig_type=std_logic lab=vss}
T {about 6 of 49 ohm} 920 450 0 0 0.2 0.2 {}
C {capa.sym} 1240 400 0 0 {name=Cwire_pad m=1 value=6f}
N 1240.0 370.0 1240.0 350.0 {lab=pad}
C {lab_pin.sym} 1240.0 350.0 0 0 {name=l99 sig_type=std_logic lab=pad}
N 1240.0 430.0 1240.0 450.0 {lab=vss}
C {lab_pin.sym} 1240.0 450.0 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire, 60 um of metal} 1180 450 0 0 0.2 0.2 {}

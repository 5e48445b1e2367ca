v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 40 0 0 {name=p2 lab=ckb}
C {iopin.sym} -200 80 0 0 {name=p3 lab=padp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=padn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vddl}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=3 nf=1}
N 220.0 230.0 240.0 230.0 {lab=p_sel_h_p}
C {lab_pin.sym} 240.0 230.0 0 0 {name=l15 sig_type=std_logic lab=p_sel_h_p}
N 180.0 200.0 160.0 200.0 {lab=vss}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l17 sig_type=std_logic lab=vss}
N 220.0 170.0 240.0 170.0 {lab=vdd}
C {lab_pin.sym} 240.0 170.0 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 220.0 200.0 240.0 200.0 {lab=vdd}
C {lab_pin.sym} 240.0 200.0 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {mux select copy, data tied} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=3 nf=1}
N 480.0 230.0 500.0 230.0 {lab=p_m}
C {lab_pin.sym} 500.0 230.0 0 0 {name=l25 sig_type=std_logic lab=p_m}
N 440.0 200.0 420.0 200.0 {lab=ckb}
C {lab_pin.sym} 420.0 200.0 0 0 {name=l27 sig_type=std_logic lab=ckb}
N 480.0 170.0 500.0 170.0 {lab=p_sel_h_p}
C {lab_pin.sym} 500.0 170.0 0 0 {name=l29 sig_type=std_logic lab=p_sel_h_p}
N 480.0 200.0 500.0 200.0 {lab=vdd}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=0.15 W=1.5 nf=1}
N 740.0 170.0 760.0 170.0 {lab=p_m}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l34 sig_type=std_logic lab=p_m}
N 700.0 200.0 680.0 200.0 {lab=ck}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l36 sig_type=std_logic lab=ck}
N 740.0 230.0 760.0 230.0 {lab=p_sel_h_n}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l38 sig_type=std_logic lab=p_sel_h_n}
N 740.0 200.0 760.0 200.0 {lab=vss}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=1.5 nf=1}
N 1000.0 170.0 1020.0 170.0 {lab=p_sel_h_n}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l43 sig_type=std_logic lab=p_sel_h_n}
N 960.0 200.0 940.0 200.0 {lab=vss}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1000.0 230.0 1020.0 230.0 {lab=vss}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1000.0 200.0 1020.0 200.0 {lab=vss}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=3 nf=1}
N 1260.0 230.0 1280.0 230.0 {lab=p_sel_l_p}
C {lab_pin.sym} 1280.0 230.0 0 0 {name=l52 sig_type=std_logic lab=p_sel_l_p}
N 1220.0 200.0 1200.0 200.0 {lab=vdd}
C {lab_pin.sym} 1200.0 200.0 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 1260.0 170.0 1280.0 170.0 {lab=vdd}
C {lab_pin.sym} 1280.0 170.0 0 0 {name=l56 sig_type=std_logic lab=vdd}
N 1260.0 200.0 1280.0 200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 200.0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=3 nf=1}
N 1520.0 230.0 1540.0 230.0 {lab=p_m}
C {lab_pin.sym} 1540.0 230.0 0 0 {name=l61 sig_type=std_logic lab=p_m}
N 1480.0 200.0 1460.0 200.0 {lab=ck}
C {lab_pin.sym} 1460.0 200.0 0 0 {name=l63 sig_type=std_logic lab=ck}
N 1520.0 170.0 1540.0 170.0 {lab=p_sel_l_p}
C {lab_pin.sym} 1540.0 170.0 0 0 {name=l65 sig_type=std_logic lab=p_sel_l_p}
N 1520.0 200.0 1540.0 200.0 {lab=vdd}
C {lab_pin.sym} 1540.0 200.0 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M7 L=0.15 W=1.5 nf=1}
N 220.0 370.0 240.0 370.0 {lab=p_m}
C {lab_pin.sym} 240.0 370.0 0 0 {name=l70 sig_type=std_logic lab=p_m}
N 180.0 400.0 160.0 400.0 {lab=ckb}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l72 sig_type=std_logic lab=ckb}
N 220.0 430.0 240.0 430.0 {lab=p_sel_l_n}
C {lab_pin.sym} 240.0 430.0 0 0 {name=l74 sig_type=std_logic lab=p_sel_l_n}
N 220.0 400.0 240.0 400.0 {lab=vss}
C {lab_pin.sym} 240.0 400.0 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M8 L=0.15 W=1.5 nf=1}
N 480.0 370.0 500.0 370.0 {lab=p_sel_l_n}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l79 sig_type=std_logic lab=p_sel_l_n}
N 440.0 400.0 420.0 400.0 {lab=vdd}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 480.0 430.0 500.0 430.0 {lab=vss}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l83 sig_type=std_logic lab=vss}
N 480.0 400.0 500.0 400.0 {lab=vss}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M9 L=0.15 W=3 nf=1}
N 740.0 430.0 760.0 430.0 {lab=p_selb_h_p}
C {lab_pin.sym} 760.0 430.0 0 0 {name=l88 sig_type=std_logic lab=p_selb_h_p}
N 700.0 400.0 680.0 400.0 {lab=vdd}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l90 sig_type=std_logic lab=vdd}
N 740.0 370.0 760.0 370.0 {lab=vdd}
C {lab_pin.sym} 760.0 370.0 0 0 {name=l92 sig_type=std_logic lab=vdd}
N 740.0 400.0 760.0 400.0 {lab=vdd}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M10 L=0.15 W=3 nf=1}
N 1000.0 430.0 1020.0 430.0 {lab=p_mb}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l97 sig_type=std_logic lab=p_mb}
N 960.0 400.0 940.0 400.0 {lab=ckb}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l99 sig_type=std_logic lab=ckb}
N 1000.0 370.0 1020.0 370.0 {lab=p_selb_h_p}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l101 sig_type=std_logic lab=p_selb_h_p}
N 1000.0 400.0 1020.0 400.0 {lab=vdd}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M11 L=0.15 W=1.5 nf=1}
N 1260.0 370.0 1280.0 370.0 {lab=p_mb}
C {lab_pin.sym} 1280.0 370.0 0 0 {name=l106 sig_type=std_logic lab=p_mb}
N 1220.0 400.0 1200.0 400.0 {lab=ck}
C {lab_pin.sym} 1200.0 400.0 0 0 {name=l108 sig_type=std_logic lab=ck}
N 1260.0 430.0 1280.0 430.0 {lab=p_selb_h_n}
C {lab_pin.sym} 1280.0 430.0 0 0 {name=l110 sig_type=std_logic lab=p_selb_h_n}
N 1260.0 400.0 1280.0 400.0 {lab=vss}
C {lab_pin.sym} 1280.0 400.0 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M12 L=0.15 W=1.5 nf=1}
N 1520.0 370.0 1540.0 370.0 {lab=p_selb_h_n}
C {lab_pin.sym} 1540.0 370.0 0 0 {name=l115 sig_type=std_logic lab=p_selb_h_n}
N 1480.0 400.0 1460.0 400.0 {lab=vdd}
C {lab_pin.sym} 1460.0 400.0 0 0 {name=l117 sig_type=std_logic lab=vdd}
N 1520.0 430.0 1540.0 430.0 {lab=vss}
C {lab_pin.sym} 1540.0 430.0 0 0 {name=l119 sig_type=std_logic lab=vss}
N 1520.0 400.0 1540.0 400.0 {lab=vss}
C {lab_pin.sym} 1540.0 400.0 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 L=0.15 W=3 nf=1}
N 220.0 630.0 240.0 630.0 {lab=p_selb_l_p}
C {lab_pin.sym} 240.0 630.0 0 0 {name=l124 sig_type=std_logic lab=p_selb_l_p}
N 180.0 600.0 160.0 600.0 {lab=vss}
C {lab_pin.sym} 160.0 600.0 0 0 {name=l126 sig_type=std_logic lab=vss}
N 220.0 570.0 240.0 570.0 {lab=vdd}
C {lab_pin.sym} 240.0 570.0 0 0 {name=l128 sig_type=std_logic lab=vdd}
N 220.0 600.0 240.0 600.0 {lab=vdd}
C {lab_pin.sym} 240.0 600.0 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M14 L=0.15 W=3 nf=1}
N 480.0 630.0 500.0 630.0 {lab=p_mb}
C {lab_pin.sym} 500.0 630.0 0 0 {name=l133 sig_type=std_logic lab=p_mb}
N 440.0 600.0 420.0 600.0 {lab=ck}
C {lab_pin.sym} 420.0 600.0 0 0 {name=l135 sig_type=std_logic lab=ck}
N 480.0 570.0 500.0 570.0 {lab=p_selb_l_p}
C {lab_pin.sym} 500.0 570.0 0 0 {name=l137 sig_type=std_logic lab=p_selb_l_p}
N 480.0 600.0 500.0 600.0 {lab=vdd}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M15 L=0.15 W=1.5 nf=1}
N 740.0 570.0 760.0 570.0 {lab=p_mb}
C {lab_pin.sym} 760.0 570.0 0 0 {name=l142 sig_type=std_logic lab=p_mb}
N 700.0 600.0 680.0 600.0 {lab=ckb}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l144 sig_type=std_logic lab=ckb}
N 740.0 630.0 760.0 630.0 {lab=p_selb_l_n}
C {lab_pin.sym} 760.0 630.0 0 0 {name=l146 sig_type=std_logic lab=p_selb_l_n}
N 740.0 600.0 760.0 600.0 {lab=vss}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M16 L=0.15 W=1.5 nf=1}
N 1000.0 570.0 1020.0 570.0 {lab=p_selb_l_n}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l151 sig_type=std_logic lab=p_selb_l_n}
N 960.0 600.0 940.0 600.0 {lab=vss}
C {lab_pin.sym} 940.0 600.0 0 0 {name=l153 sig_type=std_logic lab=vss}
N 1000.0 630.0 1020.0 630.0 {lab=vss}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l155 sig_type=std_logic lab=vss}
N 1000.0 600.0 1020.0 600.0 {lab=vss}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M17 L=0.15 W=6 nf=1}
N 1260.0 630.0 1280.0 630.0 {lab=p_outb}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l160 sig_type=std_logic lab=p_outb}
N 1220.0 600.0 1200.0 600.0 {lab=p_m}
C {lab_pin.sym} 1200.0 600.0 0 0 {name=l162 sig_type=std_logic lab=p_m}
N 1260.0 570.0 1280.0 570.0 {lab=vdd}
C {lab_pin.sym} 1280.0 570.0 0 0 {name=l164 sig_type=std_logic lab=vdd}
N 1260.0 600.0 1280.0 600.0 {lab=vdd}
C {lab_pin.sym} 1280.0 600.0 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-up predriver} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M18 L=0.15 W=3 nf=1}
N 1520.0 570.0 1540.0 570.0 {lab=p_outb}
C {lab_pin.sym} 1540.0 570.0 0 0 {name=l170 sig_type=std_logic lab=p_outb}
N 1480.0 600.0 1460.0 600.0 {lab=p_m}
C {lab_pin.sym} 1460.0 600.0 0 0 {name=l172 sig_type=std_logic lab=p_m}
N 1520.0 630.0 1540.0 630.0 {lab=vss}
C {lab_pin.sym} 1540.0 630.0 0 0 {name=l174 sig_type=std_logic lab=vss}
N 1520.0 600.0 1540.0 600.0 {lab=vss}
C {lab_pin.sym} 1540.0 600.0 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M19 L=0.15 W=4 nf=1}
N 220.0 830.0 240.0 830.0 {lab=p_out}
C {lab_pin.sym} 240.0 830.0 0 0 {name=l179 sig_type=std_logic lab=p_out}
N 180.0 800.0 160.0 800.0 {lab=p_mb}
C {lab_pin.sym} 160.0 800.0 0 0 {name=l181 sig_type=std_logic lab=p_mb}
N 220.0 770.0 240.0 770.0 {lab=vdd}
C {lab_pin.sym} 240.0 770.0 0 0 {name=l183 sig_type=std_logic lab=vdd}
N 220.0 800.0 240.0 800.0 {lab=vdd}
C {lab_pin.sym} 240.0 800.0 0 0 {name=l185 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-down predriver} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M20 L=0.15 W=2 nf=1}
N 480.0 770.0 500.0 770.0 {lab=p_out}
C {lab_pin.sym} 500.0 770.0 0 0 {name=l189 sig_type=std_logic lab=p_out}
N 440.0 800.0 420.0 800.0 {lab=p_mb}
C {lab_pin.sym} 420.0 800.0 0 0 {name=l191 sig_type=std_logic lab=p_mb}
N 480.0 830.0 500.0 830.0 {lab=vss}
C {lab_pin.sym} 500.0 830.0 0 0 {name=l193 sig_type=std_logic lab=vss}
N 480.0 800.0 500.0 800.0 {lab=vss}
C {lab_pin.sym} 500.0 800.0 0 0 {name=l195 sig_type=std_logic lab=vss}
C {capa.sym} 720 800 0 0 {name=Cwire_p_m m=1 value=1.5f}
N 720.0 770.0 720.0 750.0 {lab=p_m}
C {lab_pin.sym} 720.0 750.0 0 0 {name=l198 sig_type=std_logic lab=p_m}
N 720.0 830.0 720.0 850.0 {lab=vss}
C {lab_pin.sym} 720.0 850.0 0 0 {name=l200 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 660 850 0 0 0.2 0.2 {}
C {capa.sym} 980 800 0 0 {name=Cwire_p_mb m=1 value=1.5f}
N 980.0 770.0 980.0 750.0 {lab=p_mb}
C {lab_pin.sym} 980.0 750.0 0 0 {name=l204 sig_type=std_logic lab=p_mb}
N 980.0 830.0 980.0 850.0 {lab=vss}
C {lab_pin.sym} 980.0 850.0 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 920 850 0 0 0.2 0.2 {}
C {capa.sym} 1240 800 0 0 {name=Cwire_p_out m=1 value=2f}
N 1240.0 770.0 1240.0 750.0 {lab=p_out}
C {lab_pin.sym} 1240.0 750.0 0 0 {name=l210 sig_type=std_logic lab=p_out}
N 1240.0 830.0 1240.0 850.0 {lab=vss}
C {lab_pin.sym} 1240.0 850.0 0 0 {name=l212 sig_type=std_logic lab=vss}
T {wire, 20 um of metal} 1180 850 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=Cwire_p_outb m=1 value=2f}
N 1500.0 770.0 1500.0 750.0 {lab=p_outb}
C {lab_pin.sym} 1500.0 750.0 0 0 {name=l216 sig_type=std_logic lab=p_outb}
N 1500.0 830.0 1500.0 850.0 {lab=vss}
C {lab_pin.sym} 1500.0 850.0 0 0 {name=l218 sig_type=std_logic lab=vss}
T {wire, 20 um of metal} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M21 L=0.15 W=24 nf=5}
N 220.0 1030.0 240.0 1030.0 {lab=p_up}
C {lab_pin.sym} 240.0 1030.0 0 0 {name=l222 sig_type=std_logic lab=p_up}
N 180.0 1000.0 160.0 1000.0 {lab=p_outb}
C {lab_pin.sym} 160.0 1000.0 0 0 {name=l224 sig_type=std_logic lab=p_outb}
N 220.0 970.0 240.0 970.0 {lab=vdd}
C {lab_pin.sym} 240.0 970.0 0 0 {name=l226 sig_type=std_logic lab=vdd}
N 220.0 1000.0 240.0 1000.0 {lab=vdd}
C {lab_pin.sym} 240.0 1000.0 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {strong pmos, equal pad edges} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=M22 L=0.15 W=5 nf=1}
N 480.0 970.0 500.0 970.0 {lab=p_up}
C {lab_pin.sym} 500.0 970.0 0 0 {name=l232 sig_type=std_logic lab=p_up}
N 440.0 1000.0 420.0 1000.0 {lab=p_outb}
C {lab_pin.sym} 420.0 1000.0 0 0 {name=l234 sig_type=std_logic lab=p_outb}
N 480.0 1030.0 500.0 1030.0 {lab=vss}
C {lab_pin.sym} 500.0 1030.0 0 0 {name=l236 sig_type=std_logic lab=vss}
N 480.0 1000.0 500.0 1000.0 {lab=vss}
C {lab_pin.sym} 500.0 1000.0 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M23 L=0.15 W=12 nf=2}
N 740.0 1030.0 760.0 1030.0 {lab=p_down}
C {lab_pin.sym} 760.0 1030.0 0 0 {name=l241 sig_type=std_logic lab=p_down}
N 700.0 1000.0 680.0 1000.0 {lab=p_out}
C {lab_pin.sym} 680.0 1000.0 0 0 {name=l243 sig_type=std_logic lab=p_out}
N 740.0 970.0 760.0 970.0 {lab=vdd}
C {lab_pin.sym} 760.0 970.0 0 0 {name=l245 sig_type=std_logic lab=vdd}
N 740.0 1000.0 760.0 1000.0 {lab=vdd}
C {lab_pin.sym} 760.0 1000.0 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {fanout 7 into the switch} 660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=M24 L=0.15 W=6 nf=1}
N 1000.0 970.0 1020.0 970.0 {lab=p_down}
C {lab_pin.sym} 1020.0 970.0 0 0 {name=l251 sig_type=std_logic lab=p_down}
N 960.0 1000.0 940.0 1000.0 {lab=p_out}
C {lab_pin.sym} 940.0 1000.0 0 0 {name=l253 sig_type=std_logic lab=p_out}
N 1000.0 1030.0 1020.0 1030.0 {lab=vss}
C {lab_pin.sym} 1020.0 1030.0 0 0 {name=l255 sig_type=std_logic lab=vss}
N 1000.0 1000.0 1020.0 1000.0 {lab=vss}
C {lab_pin.sym} 1020.0 1000.0 0 0 {name=l257 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1000 0 0 {name=Cwire_p_up m=1 value=4f}
N 1240.0 970.0 1240.0 950.0 {lab=p_up}
C {lab_pin.sym} 1240.0 950.0 0 0 {name=l260 sig_type=std_logic lab=p_up}
N 1240.0 1030.0 1240.0 1050.0 {lab=vss}
C {lab_pin.sym} 1240.0 1050.0 0 0 {name=l262 sig_type=std_logic lab=vss}
T {wire, 40 um of metal} 1180 1050 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=Cwire_p_down m=1 value=3f}
N 1500.0 970.0 1500.0 950.0 {lab=p_down}
C {lab_pin.sym} 1500.0 950.0 0 0 {name=l266 sig_type=std_logic lab=p_down}
N 1500.0 1030.0 1500.0 1050.0 {lab=vss}
C {lab_pin.sym} 1500.0 1050.0 0 0 {name=l268 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 1440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R1 W=2.85 L=0.628 mult=5}
N 200.0 1230.0 200.0 1250.0 {lab=p_source}
C {lab_pin.sym} 200.0 1250.0 0 0 {name=l272 sig_type=std_logic lab=p_source}
N 200.0 1170.0 200.0 1150.0 {lab=vddl}
C {lab_pin.sym} 200.0 1150.0 0 0 {name=l274 sig_type=std_logic lab=vddl}
N 180.0 1200.0 160.0 1200.0 {lab=vss}
C {lab_pin.sym} 160.0 1200.0 0 0 {name=l276 sig_type=std_logic lab=vss}
T {5 short units, heads set most of it} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M25 L=0.15 W=160 nf=32}
N 480.0 1170.0 500.0 1170.0 {lab=p_source}
C {lab_pin.sym} 500.0 1170.0 0 0 {name=l280 sig_type=std_logic lab=p_source}
N 440.0 1200.0 420.0 1200.0 {lab=p_up}
C {lab_pin.sym} 420.0 1200.0 0 0 {name=l282 sig_type=std_logic lab=p_up}
N 480.0 1230.0 500.0 1230.0 {lab=padp}
C {lab_pin.sym} 500.0 1230.0 0 0 {name=l284 sig_type=std_logic lab=padp}
N 480.0 1200.0 500.0 1200.0 {lab=vss}
C {lab_pin.sym} 500.0 1200.0 0 0 {name=l286 sig_type=std_logic lab=vss}
T {nmos pull-up, about 4 of 49 ohm} 400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=R2 W=2.85 L=0.565 mult=5}
N 720.0 1230.0 720.0 1250.0 {lab=p_sink}
C {lab_pin.sym} 720.0 1250.0 0 0 {name=l290 sig_type=std_logic lab=p_sink}
N 720.0 1170.0 720.0 1150.0 {lab=padp}
C {lab_pin.sym} 720.0 1150.0 0 0 {name=l292 sig_type=std_logic lab=padp}
N 700.0 1200.0 680.0 1200.0 {lab=vss}
C {lab_pin.sym} 680.0 1200.0 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=M26 L=0.15 W=120 nf=24}
N 1000.0 1170.0 1020.0 1170.0 {lab=p_sink}
C {lab_pin.sym} 1020.0 1170.0 0 0 {name=l297 sig_type=std_logic lab=p_sink}
N 960.0 1200.0 940.0 1200.0 {lab=p_down}
C {lab_pin.sym} 940.0 1200.0 0 0 {name=l299 sig_type=std_logic lab=p_down}
N 1000.0 1230.0 1020.0 1230.0 {lab=vss}
C {lab_pin.sym} 1020.0 1230.0 0 0 {name=l301 sig_type=std_logic lab=vss}
N 1000.0 1200.0 1020.0 1200.0 {lab=vss}
C {lab_pin.sym} 1020.0 1200.0 0 0 {name=l303 sig_type=std_logic lab=vss}
T {about 6 of 49 ohm} 920 1250 0 0 0.2 0.2 {}
C {capa.sym} 1240 1200 0 0 {name=Cwire_padp m=1 value=6f}
N 1240.0 1170.0 1240.0 1150.0 {lab=padp}
C {lab_pin.sym} 1240.0 1150.0 0 0 {name=l307 sig_type=std_logic lab=padp}
N 1240.0 1230.0 1240.0 1250.0 {lab=vss}
C {lab_pin.sym} 1240.0 1250.0 0 0 {name=l309 sig_type=std_logic lab=vss}
T {wire, 60 um of metal} 1180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M27 L=0.15 W=3 nf=1}
N 1520.0 1230.0 1540.0 1230.0 {lab=n_sel_h_p}
C {lab_pin.sym} 1540.0 1230.0 0 0 {name=l313 sig_type=std_logic lab=n_sel_h_p}
N 1480.0 1200.0 1460.0 1200.0 {lab=vdd}
C {lab_pin.sym} 1460.0 1200.0 0 0 {name=l315 sig_type=std_logic lab=vdd}
N 1520.0 1170.0 1540.0 1170.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1170.0 0 0 {name=l317 sig_type=std_logic lab=vdd}
N 1520.0 1200.0 1540.0 1200.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1200.0 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {mux select copy, data tied} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M28 L=0.15 W=3 nf=1}
N 220.0 1430.0 240.0 1430.0 {lab=n_m}
C {lab_pin.sym} 240.0 1430.0 0 0 {name=l323 sig_type=std_logic lab=n_m}
N 180.0 1400.0 160.0 1400.0 {lab=ckb}
C {lab_pin.sym} 160.0 1400.0 0 0 {name=l325 sig_type=std_logic lab=ckb}
N 220.0 1370.0 240.0 1370.0 {lab=n_sel_h_p}
C {lab_pin.sym} 240.0 1370.0 0 0 {name=l327 sig_type=std_logic lab=n_sel_h_p}
N 220.0 1400.0 240.0 1400.0 {lab=vdd}
C {lab_pin.sym} 240.0 1400.0 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=M29 L=0.15 W=1.5 nf=1}
N 480.0 1370.0 500.0 1370.0 {lab=n_m}
C {lab_pin.sym} 500.0 1370.0 0 0 {name=l332 sig_type=std_logic lab=n_m}
N 440.0 1400.0 420.0 1400.0 {lab=ck}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l334 sig_type=std_logic lab=ck}
N 480.0 1430.0 500.0 1430.0 {lab=n_sel_h_n}
C {lab_pin.sym} 500.0 1430.0 0 0 {name=l336 sig_type=std_logic lab=n_sel_h_n}
N 480.0 1400.0 500.0 1400.0 {lab=vss}
C {lab_pin.sym} 500.0 1400.0 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M30 L=0.15 W=1.5 nf=1}
N 740.0 1370.0 760.0 1370.0 {lab=n_sel_h_n}
C {lab_pin.sym} 760.0 1370.0 0 0 {name=l341 sig_type=std_logic lab=n_sel_h_n}
N 700.0 1400.0 680.0 1400.0 {lab=vdd}
C {lab_pin.sym} 680.0 1400.0 0 0 {name=l343 sig_type=std_logic lab=vdd}
N 740.0 1430.0 760.0 1430.0 {lab=vss}
C {lab_pin.sym} 760.0 1430.0 0 0 {name=l345 sig_type=std_logic lab=vss}
N 740.0 1400.0 760.0 1400.0 {lab=vss}
C {lab_pin.sym} 760.0 1400.0 0 0 {name=l347 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1400 0 0 {name=M31 L=0.15 W=3 nf=1}
N 1000.0 1430.0 1020.0 1430.0 {lab=n_sel_l_p}
C {lab_pin.sym} 1020.0 1430.0 0 0 {name=l350 sig_type=std_logic lab=n_sel_l_p}
N 960.0 1400.0 940.0 1400.0 {lab=vss}
C {lab_pin.sym} 940.0 1400.0 0 0 {name=l352 sig_type=std_logic lab=vss}
N 1000.0 1370.0 1020.0 1370.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1370.0 0 0 {name=l354 sig_type=std_logic lab=vdd}
N 1000.0 1400.0 1020.0 1400.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1400.0 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=M32 L=0.15 W=3 nf=1}
N 1260.0 1430.0 1280.0 1430.0 {lab=n_m}
C {lab_pin.sym} 1280.0 1430.0 0 0 {name=l359 sig_type=std_logic lab=n_m}
N 1220.0 1400.0 1200.0 1400.0 {lab=ck}
C {lab_pin.sym} 1200.0 1400.0 0 0 {name=l361 sig_type=std_logic lab=ck}
N 1260.0 1370.0 1280.0 1370.0 {lab=n_sel_l_p}
C {lab_pin.sym} 1280.0 1370.0 0 0 {name=l363 sig_type=std_logic lab=n_sel_l_p}
N 1260.0 1400.0 1280.0 1400.0 {lab=vdd}
C {lab_pin.sym} 1280.0 1400.0 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M33 L=0.15 W=1.5 nf=1}
N 1520.0 1370.0 1540.0 1370.0 {lab=n_m}
C {lab_pin.sym} 1540.0 1370.0 0 0 {name=l368 sig_type=std_logic lab=n_m}
N 1480.0 1400.0 1460.0 1400.0 {lab=ckb}
C {lab_pin.sym} 1460.0 1400.0 0 0 {name=l370 sig_type=std_logic lab=ckb}
N 1520.0 1430.0 1540.0 1430.0 {lab=n_sel_l_n}
C {lab_pin.sym} 1540.0 1430.0 0 0 {name=l372 sig_type=std_logic lab=n_sel_l_n}
N 1520.0 1400.0 1540.0 1400.0 {lab=vss}
C {lab_pin.sym} 1540.0 1400.0 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M34 L=0.15 W=1.5 nf=1}
N 220.0 1570.0 240.0 1570.0 {lab=n_sel_l_n}
C {lab_pin.sym} 240.0 1570.0 0 0 {name=l377 sig_type=std_logic lab=n_sel_l_n}
N 180.0 1600.0 160.0 1600.0 {lab=vss}
C {lab_pin.sym} 160.0 1600.0 0 0 {name=l379 sig_type=std_logic lab=vss}
N 220.0 1630.0 240.0 1630.0 {lab=vss}
C {lab_pin.sym} 240.0 1630.0 0 0 {name=l381 sig_type=std_logic lab=vss}
N 220.0 1600.0 240.0 1600.0 {lab=vss}
C {lab_pin.sym} 240.0 1600.0 0 0 {name=l383 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1600 0 0 {name=M35 L=0.15 W=3 nf=1}
N 480.0 1630.0 500.0 1630.0 {lab=n_selb_h_p}
C {lab_pin.sym} 500.0 1630.0 0 0 {name=l386 sig_type=std_logic lab=n_selb_h_p}
N 440.0 1600.0 420.0 1600.0 {lab=vss}
C {lab_pin.sym} 420.0 1600.0 0 0 {name=l388 sig_type=std_logic lab=vss}
N 480.0 1570.0 500.0 1570.0 {lab=vdd}
C {lab_pin.sym} 500.0 1570.0 0 0 {name=l390 sig_type=std_logic lab=vdd}
N 480.0 1600.0 500.0 1600.0 {lab=vdd}
C {lab_pin.sym} 500.0 1600.0 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=M36 L=0.15 W=3 nf=1}
N 740.0 1630.0 760.0 1630.0 {lab=n_mb}
C {lab_pin.sym} 760.0 1630.0 0 0 {name=l395 sig_type=std_logic lab=n_mb}
N 700.0 1600.0 680.0 1600.0 {lab=ckb}
C {lab_pin.sym} 680.0 1600.0 0 0 {name=l397 sig_type=std_logic lab=ckb}
N 740.0 1570.0 760.0 1570.0 {lab=n_selb_h_p}
C {lab_pin.sym} 760.0 1570.0 0 0 {name=l399 sig_type=std_logic lab=n_selb_h_p}
N 740.0 1600.0 760.0 1600.0 {lab=vdd}
C {lab_pin.sym} 760.0 1600.0 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=M37 L=0.15 W=1.5 nf=1}
N 1000.0 1570.0 1020.0 1570.0 {lab=n_mb}
C {lab_pin.sym} 1020.0 1570.0 0 0 {name=l404 sig_type=std_logic lab=n_mb}
N 960.0 1600.0 940.0 1600.0 {lab=ck}
C {lab_pin.sym} 940.0 1600.0 0 0 {name=l406 sig_type=std_logic lab=ck}
N 1000.0 1630.0 1020.0 1630.0 {lab=n_selb_h_n}
C {lab_pin.sym} 1020.0 1630.0 0 0 {name=l408 sig_type=std_logic lab=n_selb_h_n}
N 1000.0 1600.0 1020.0 1600.0 {lab=vss}
C {lab_pin.sym} 1020.0 1600.0 0 0 {name=l410 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1600 0 0 {name=M38 L=0.15 W=1.5 nf=1}
N 1260.0 1570.0 1280.0 1570.0 {lab=n_selb_h_n}
C {lab_pin.sym} 1280.0 1570.0 0 0 {name=l413 sig_type=std_logic lab=n_selb_h_n}
N 1220.0 1600.0 1200.0 1600.0 {lab=vss}
C {lab_pin.sym} 1200.0 1600.0 0 0 {name=l415 sig_type=std_logic lab=vss}
N 1260.0 1630.0 1280.0 1630.0 {lab=vss}
C {lab_pin.sym} 1280.0 1630.0 0 0 {name=l417 sig_type=std_logic lab=vss}
N 1260.0 1600.0 1280.0 1600.0 {lab=vss}
C {lab_pin.sym} 1280.0 1600.0 0 0 {name=l419 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=M39 L=0.15 W=3 nf=1}
N 1520.0 1630.0 1540.0 1630.0 {lab=n_selb_l_p}
C {lab_pin.sym} 1540.0 1630.0 0 0 {name=l422 sig_type=std_logic lab=n_selb_l_p}
N 1480.0 1600.0 1460.0 1600.0 {lab=vdd}
C {lab_pin.sym} 1460.0 1600.0 0 0 {name=l424 sig_type=std_logic lab=vdd}
N 1520.0 1570.0 1540.0 1570.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1570.0 0 0 {name=l426 sig_type=std_logic lab=vdd}
N 1520.0 1600.0 1540.0 1600.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1600.0 0 0 {name=l428 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M40 L=0.15 W=3 nf=1}
N 220.0 1830.0 240.0 1830.0 {lab=n_mb}
C {lab_pin.sym} 240.0 1830.0 0 0 {name=l431 sig_type=std_logic lab=n_mb}
N 180.0 1800.0 160.0 1800.0 {lab=ck}
C {lab_pin.sym} 160.0 1800.0 0 0 {name=l433 sig_type=std_logic lab=ck}
N 220.0 1770.0 240.0 1770.0 {lab=n_selb_l_p}
C {lab_pin.sym} 240.0 1770.0 0 0 {name=l435 sig_type=std_logic lab=n_selb_l_p}
N 220.0 1800.0 240.0 1800.0 {lab=vdd}
C {lab_pin.sym} 240.0 1800.0 0 0 {name=l437 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1800 0 0 {name=M41 L=0.15 W=1.5 nf=1}
N 480.0 1770.0 500.0 1770.0 {lab=n_mb}
C {lab_pin.sym} 500.0 1770.0 0 0 {name=l440 sig_type=std_logic lab=n_mb}
N 440.0 1800.0 420.0 1800.0 {lab=ckb}
C {lab_pin.sym} 420.0 1800.0 0 0 {name=l442 sig_type=std_logic lab=ckb}
N 480.0 1830.0 500.0 1830.0 {lab=n_selb_l_n}
C {lab_pin.sym} 500.0 1830.0 0 0 {name=l444 sig_type=std_logic lab=n_selb_l_n}
N 480.0 1800.0 500.0 1800.0 {lab=vss}
C {lab_pin.sym} 500.0 1800.0 0 0 {name=l446 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=M42 L=0.15 W=1.5 nf=1}
N 740.0 1770.0 760.0 1770.0 {lab=n_selb_l_n}
C {lab_pin.sym} 760.0 1770.0 0 0 {name=l449 sig_type=std_logic lab=n_selb_l_n}
N 700.0 1800.0 680.0 1800.0 {lab=vdd}
C {lab_pin.sym} 680.0 1800.0 0 0 {name=l451 sig_type=std_logic lab=vdd}
N 740.0 1830.0 760.0 1830.0 {lab=vss}
C {lab_pin.sym} 760.0 1830.0 0 0 {name=l453 sig_type=std_logic lab=vss}
N 740.0 1800.0 760.0 1800.0 {lab=vss}
C {lab_pin.sym} 760.0 1800.0 0 0 {name=l455 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1800 0 0 {name=M43 L=0.15 W=6 nf=1}
N 1000.0 1830.0 1020.0 1830.0 {lab=n_outb}
C {lab_pin.sym} 1020.0 1830.0 0 0 {name=l458 sig_type=std_logic lab=n_outb}
N 960.0 1800.0 940.0 1800.0 {lab=n_m}
C {lab_pin.sym} 940.0 1800.0 0 0 {name=l460 sig_type=std_logic lab=n_m}
N 1000.0 1770.0 1020.0 1770.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1770.0 0 0 {name=l462 sig_type=std_logic lab=vdd}
N 1000.0 1800.0 1020.0 1800.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1800.0 0 0 {name=l464 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-up predriver} 920 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=M44 L=0.15 W=3 nf=1}
N 1260.0 1770.0 1280.0 1770.0 {lab=n_outb}
C {lab_pin.sym} 1280.0 1770.0 0 0 {name=l468 sig_type=std_logic lab=n_outb}
N 1220.0 1800.0 1200.0 1800.0 {lab=n_m}
C {lab_pin.sym} 1200.0 1800.0 0 0 {name=l470 sig_type=std_logic lab=n_m}
N 1260.0 1830.0 1280.0 1830.0 {lab=vss}
C {lab_pin.sym} 1280.0 1830.0 0 0 {name=l472 sig_type=std_logic lab=vss}
N 1260.0 1800.0 1280.0 1800.0 {lab=vss}
C {lab_pin.sym} 1280.0 1800.0 0 0 {name=l474 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=M45 L=0.15 W=4 nf=1}
N 1520.0 1830.0 1540.0 1830.0 {lab=n_out}
C {lab_pin.sym} 1540.0 1830.0 0 0 {name=l477 sig_type=std_logic lab=n_out}
N 1480.0 1800.0 1460.0 1800.0 {lab=n_mb}
C {lab_pin.sym} 1460.0 1800.0 0 0 {name=l479 sig_type=std_logic lab=n_mb}
N 1520.0 1770.0 1540.0 1770.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1770.0 0 0 {name=l481 sig_type=std_logic lab=vdd}
N 1520.0 1800.0 1540.0 1800.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1800.0 0 0 {name=l483 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-down predriver} 1440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M46 L=0.15 W=2 nf=1}
N 220.0 1970.0 240.0 1970.0 {lab=n_out}
C {lab_pin.sym} 240.0 1970.0 0 0 {name=l487 sig_type=std_logic lab=n_out}
N 180.0 2000.0 160.0 2000.0 {lab=n_mb}
C {lab_pin.sym} 160.0 2000.0 0 0 {name=l489 sig_type=std_logic lab=n_mb}
N 220.0 2030.0 240.0 2030.0 {lab=vss}
C {lab_pin.sym} 240.0 2030.0 0 0 {name=l491 sig_type=std_logic lab=vss}
N 220.0 2000.0 240.0 2000.0 {lab=vss}
C {lab_pin.sym} 240.0 2000.0 0 0 {name=l493 sig_type=std_logic lab=vss}
C {capa.sym} 460 2000 0 0 {name=Cwire_n_m m=1 value=1.5f}
N 460.0 1970.0 460.0 1950.0 {lab=n_m}
C {lab_pin.sym} 460.0 1950.0 0 0 {name=l496 sig_type=std_logic lab=n_m}
N 460.0 2030.0 460.0 2050.0 {lab=vss}
C {lab_pin.sym} 460.0 2050.0 0 0 {name=l498 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 400 2050 0 0 0.2 0.2 {}
C {capa.sym} 720 2000 0 0 {name=Cwire_n_mb m=1 value=1.5f}
N 720.0 1970.0 720.0 1950.0 {lab=n_mb}
C {lab_pin.sym} 720.0 1950.0 0 0 {name=l502 sig_type=std_logic lab=n_mb}
N 720.0 2030.0 720.0 2050.0 {lab=vss}
C {lab_pin.sym} 720.0 2050.0 0 0 {name=l504 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 660 2050 0 0 0.2 0.2 {}
C {capa.sym} 980 2000 0 0 {name=Cwire_n_out m=1 value=2f}
N 980.0 1970.0 980.0 1950.0 {lab=n_out}
C {lab_pin.sym} 980.0 1950.0 0 0 {name=l508 sig_type=std_logic lab=n_out}
N 980.0 2030.0 980.0 2050.0 {lab=vss}
C {lab_pin.sym} 980.0 2050.0 0 0 {name=l510 sig_type=std_logic lab=vss}
T {wire, 20 um of metal} 920 2050 0 0 0.2 0.2 {}
C {capa.sym} 1240 2000 0 0 {name=Cwire_n_outb m=1 value=2f}
N 1240.0 1970.0 1240.0 1950.0 {lab=n_outb}
C {lab_pin.sym} 1240.0 1950.0 0 0 {name=l514 sig_type=std_logic lab=n_outb}
N 1240.0 2030.0 1240.0 2050.0 {lab=vss}
C {lab_pin.sym} 1240.0 2050.0 0 0 {name=l516 sig_type=std_logic lab=vss}
T {wire, 20 um of metal} 1180 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M47 L=0.15 W=24 nf=5}
N 1520.0 2030.0 1540.0 2030.0 {lab=n_up}
C {lab_pin.sym} 1540.0 2030.0 0 0 {name=l520 sig_type=std_logic lab=n_up}
N 1480.0 2000.0 1460.0 2000.0 {lab=n_outb}
C {lab_pin.sym} 1460.0 2000.0 0 0 {name=l522 sig_type=std_logic lab=n_outb}
N 1520.0 1970.0 1540.0 1970.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1970.0 0 0 {name=l524 sig_type=std_logic lab=vdd}
N 1520.0 2000.0 1540.0 2000.0 {lab=vdd}
C {lab_pin.sym} 1540.0 2000.0 0 0 {name=l526 sig_type=std_logic lab=vdd}
T {strong pmos, equal pad edges} 1440 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=M48 L=0.15 W=5 nf=1}
N 220.0 2170.0 240.0 2170.0 {lab=n_up}
C {lab_pin.sym} 240.0 2170.0 0 0 {name=l530 sig_type=std_logic lab=n_up}
N 180.0 2200.0 160.0 2200.0 {lab=n_outb}
C {lab_pin.sym} 160.0 2200.0 0 0 {name=l532 sig_type=std_logic lab=n_outb}
N 220.0 2230.0 240.0 2230.0 {lab=vss}
C {lab_pin.sym} 240.0 2230.0 0 0 {name=l534 sig_type=std_logic lab=vss}
N 220.0 2200.0 240.0 2200.0 {lab=vss}
C {lab_pin.sym} 240.0 2200.0 0 0 {name=l536 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2200 0 0 {name=M49 L=0.15 W=12 nf=2}
N 480.0 2230.0 500.0 2230.0 {lab=n_down}
C {lab_pin.sym} 500.0 2230.0 0 0 {name=l539 sig_type=std_logic lab=n_down}
N 440.0 2200.0 420.0 2200.0 {lab=n_out}
C {lab_pin.sym} 420.0 2200.0 0 0 {name=l541 sig_type=std_logic lab=n_out}
N 480.0 2170.0 500.0 2170.0 {lab=vdd}
C {lab_pin.sym} 500.0 2170.0 0 0 {name=l543 sig_type=std_logic lab=vdd}
N 480.0 2200.0 500.0 2200.0 {lab=vdd}
C {lab_pin.sym} 500.0 2200.0 0 0 {name=l545 sig_type=std_logic lab=vdd}
T {fanout 7 into the switch} 400 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M50 L=0.15 W=6 nf=1}
N 740.0 2170.0 760.0 2170.0 {lab=n_down}
C {lab_pin.sym} 760.0 2170.0 0 0 {name=l549 sig_type=std_logic lab=n_down}
N 700.0 2200.0 680.0 2200.0 {lab=n_out}
C {lab_pin.sym} 680.0 2200.0 0 0 {name=l551 sig_type=std_logic lab=n_out}
N 740.0 2230.0 760.0 2230.0 {lab=vss}
C {lab_pin.sym} 760.0 2230.0 0 0 {name=l553 sig_type=std_logic lab=vss}
N 740.0 2200.0 760.0 2200.0 {lab=vss}
C {lab_pin.sym} 760.0 2200.0 0 0 {name=l555 sig_type=std_logic lab=vss}
C {capa.sym} 980 2200 0 0 {name=Cwire_n_up m=1 value=4f}
N 980.0 2170.0 980.0 2150.0 {lab=n_up}
C {lab_pin.sym} 980.0 2150.0 0 0 {name=l558 sig_type=std_logic lab=n_up}
N 980.0 2230.0 980.0 2250.0 {lab=vss}
C {lab_pin.sym} 980.0 2250.0 0 0 {name=l560 sig_type=std_logic lab=vss}
T {wire, 40 um of metal} 920 2250 0 0 0.2 0.2 {}
C {capa.sym} 1240 2200 0 0 {name=Cwire_n_down m=1 value=3f}
N 1240.0 2170.0 1240.0 2150.0 {lab=n_down}
C {lab_pin.sym} 1240.0 2150.0 0 0 {name=l564 sig_type=std_logic lab=n_down}
N 1240.0 2230.0 1240.0 2250.0 {lab=vss}
C {lab_pin.sym} 1240.0 2250.0 0 0 {name=l566 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 1180 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2200 0 0 {name=R3 W=2.85 L=0.628 mult=5}
N 1500.0 2230.0 1500.0 2250.0 {lab=n_source}
C {lab_pin.sym} 1500.0 2250.0 0 0 {name=l570 sig_type=std_logic lab=n_source}
N 1500.0 2170.0 1500.0 2150.0 {lab=vddl}
C {lab_pin.sym} 1500.0 2150.0 0 0 {name=l572 sig_type=std_logic lab=vddl}
N 1480.0 2200.0 1460.0 2200.0 {lab=vss}
C {lab_pin.sym} 1460.0 2200.0 0 0 {name=l574 sig_type=std_logic lab=vss}
T {5 short units, heads set most of it} 1440 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M51 L=0.15 W=160 nf=32}
N 220.0 2370.0 240.0 2370.0 {lab=n_source}
C {lab_pin.sym} 240.0 2370.0 0 0 {name=l578 sig_type=std_logic lab=n_source}
N 180.0 2400.0 160.0 2400.0 {lab=n_up}
C {lab_pin.sym} 160.0 2400.0 0 0 {name=l580 sig_type=std_logic lab=n_up}
N 220.0 2430.0 240.0 2430.0 {lab=padn}
C {lab_pin.sym} 240.0 2430.0 0 0 {name=l582 sig_type=std_logic lab=padn}
N 220.0 2400.0 240.0 2400.0 {lab=vss}
C {lab_pin.sym} 240.0 2400.0 0 0 {name=l584 sig_type=std_logic lab=vss}
T {nmos pull-up, about 4 of 49 ohm} 140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 2400 0 0 {name=R4 W=2.85 L=0.565 mult=5}
N 460.0 2430.0 460.0 2450.0 {lab=n_sink}
C {lab_pin.sym} 460.0 2450.0 0 0 {name=l588 sig_type=std_logic lab=n_sink}
N 460.0 2370.0 460.0 2350.0 {lab=padn}
C {lab_pin.sym} 460.0 2350.0 0 0 {name=l590 sig_type=std_logic lab=padn}
N 440.0 2400.0 420.0 2400.0 {lab=vss}
C {lab_pin.sym} 420.0 2400.0 0 0 {name=l592 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2400 0 0 {name=M52 L=0.15 W=120 nf=24}
N 740.0 2370.0 760.0 2370.0 {lab=n_sink}
C {lab_pin.sym} 760.0 2370.0 0 0 {name=l595 sig_type=std_logic lab=n_sink}
N 700.0 2400.0 680.0 2400.0 {lab=n_down}
C {lab_pin.sym} 680.0 2400.0 0 0 {name=l597 sig_type=std_logic lab=n_down}
N 740.0 2430.0 760.0 2430.0 {lab=vss}
C {lab_pin.sym} 760.0 2430.0 0 0 {name=l599 sig_type=std_logic lab=vss}
N 740.0 2400.0 760.0 2400.0 {lab=vss}
C {lab_pin.sym} 760.0 2400.0 0 0 {name=l601 sig_type=std_logic lab=vss}
T {about 6 of 49 ohm} 660 2450 0 0 0.2 0.2 {}
C {capa.sym} 980 2400 0 0 {name=Cwire_padn m=1 value=6f}
N 980.0 2370.0 980.0 2350.0 {lab=padn}
C {lab_pin.sym} 980.0 2350.0 0 0 {name=l605 sig_type=std_logic lab=padn}
N 980.0 2430.0 980.0 2450.0 {lab=vss}
C {lab_pin.sym} 980.0 2450.0 0 0 {name=l607 sig_type=std_logic lab=vss}
T {wire, 60 um of metal} 920 2450 0 0 0.2 0.2 {}
C {capa.sym} 1240 2400 0 0 {name=Cwire_ck m=1 value=5f}
N 1240.0 2370.0 1240.0 2350.0 {lab=ck}
C {lab_pin.sym} 1240.0 2350.0 0 0 {name=l611 sig_type=std_logic lab=ck}
N 1240.0 2430.0 1240.0 2450.0 {lab=vss}
C {lab_pin.sym} 1240.0 2450.0 0 0 {name=l613 sig_type=std_logic lab=vss}
T {wire, 50 um of metal} 1180 2450 0 0 0.2 0.2 {}
C {capa.sym} 1500 2400 0 0 {name=Cwire_ckb m=1 value=5f}
N 1500.0 2370.0 1500.0 2350.0 {lab=ckb}
C {lab_pin.sym} 1500.0 2350.0 0 0 {name=l617 sig_type=std_logic lab=ckb}
N 1500.0 2430.0 1500.0 2450.0 {lab=vss}
C {lab_pin.sym} 1500.0 2450.0 0 0 {name=l619 sig_type=std_logic lab=vss}
T {wire, 50 um of metal} 1440 2450 0 0 0.2 0.2 {}

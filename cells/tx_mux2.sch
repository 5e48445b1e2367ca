v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d_even}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d_odd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {opin.sym} -200 200 0 0 {name=p6 lab=outb}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=3 nf=1}
N 220.0 230.0 240.0 230.0 {lab=even_in_p}
C {lab_pin.sym} 240.0 230.0 0 0 {name=l16 sig_type=std_logic lab=even_in_p}
N 180.0 200.0 160.0 200.0 {lab=d_even}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l18 sig_type=std_logic lab=d_even}
N 220.0 170.0 240.0 170.0 {lab=vdd}
C {lab_pin.sym} 240.0 170.0 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 220.0 200.0 240.0 200.0 {lab=vdd}
C {lab_pin.sym} 240.0 200.0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {stack sized for setup at ss} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=3 nf=1}
N 480.0 230.0 500.0 230.0 {lab=even_b}
C {lab_pin.sym} 500.0 230.0 0 0 {name=l26 sig_type=std_logic lab=even_b}
N 440.0 200.0 420.0 200.0 {lab=ck}
C {lab_pin.sym} 420.0 200.0 0 0 {name=l28 sig_type=std_logic lab=ck}
N 480.0 170.0 500.0 170.0 {lab=even_in_p}
C {lab_pin.sym} 500.0 170.0 0 0 {name=l30 sig_type=std_logic lab=even_in_p}
N 480.0 200.0 500.0 200.0 {lab=vdd}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=0.15 W=1.5 nf=1}
N 740.0 170.0 760.0 170.0 {lab=even_b}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l35 sig_type=std_logic lab=even_b}
N 700.0 200.0 680.0 200.0 {lab=ckb}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l37 sig_type=std_logic lab=ckb}
N 740.0 230.0 760.0 230.0 {lab=even_in_n}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l39 sig_type=std_logic lab=even_in_n}
N 740.0 200.0 760.0 200.0 {lab=vss}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=1.5 nf=1}
N 1000.0 170.0 1020.0 170.0 {lab=even_in_n}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l44 sig_type=std_logic lab=even_in_n}
N 960.0 200.0 940.0 200.0 {lab=d_even}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l46 sig_type=std_logic lab=d_even}
N 1000.0 230.0 1020.0 230.0 {lab=vss}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l48 sig_type=std_logic lab=vss}
N 1000.0 200.0 1020.0 200.0 {lab=vss}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=2 nf=1}
N 1260.0 230.0 1280.0 230.0 {lab=even}
C {lab_pin.sym} 1280.0 230.0 0 0 {name=l53 sig_type=std_logic lab=even}
N 1220.0 200.0 1200.0 200.0 {lab=even_b}
C {lab_pin.sym} 1200.0 200.0 0 0 {name=l55 sig_type=std_logic lab=even_b}
N 1260.0 170.0 1280.0 170.0 {lab=vdd}
C {lab_pin.sym} 1280.0 170.0 0 0 {name=l57 sig_type=std_logic lab=vdd}
N 1260.0 200.0 1280.0 200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 200.0 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {also drives the complement select} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=1 nf=1}
N 1520.0 170.0 1540.0 170.0 {lab=even}
C {lab_pin.sym} 1540.0 170.0 0 0 {name=l63 sig_type=std_logic lab=even}
N 1480.0 200.0 1460.0 200.0 {lab=even_b}
C {lab_pin.sym} 1460.0 200.0 0 0 {name=l65 sig_type=std_logic lab=even_b}
N 1520.0 230.0 1540.0 230.0 {lab=vss}
C {lab_pin.sym} 1540.0 230.0 0 0 {name=l67 sig_type=std_logic lab=vss}
N 1520.0 200.0 1540.0 200.0 {lab=vss}
C {lab_pin.sym} 1540.0 200.0 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7 L=0.15 W=0.84 nf=1}
N 220.0 430.0 240.0 430.0 {lab=even_fb_p}
C {lab_pin.sym} 240.0 430.0 0 0 {name=l72 sig_type=std_logic lab=even_fb_p}
N 180.0 400.0 160.0 400.0 {lab=even}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l74 sig_type=std_logic lab=even}
N 220.0 370.0 240.0 370.0 {lab=vdd}
C {lab_pin.sym} 240.0 370.0 0 0 {name=l76 sig_type=std_logic lab=vdd}
N 220.0 400.0 240.0 400.0 {lab=vdd}
C {lab_pin.sym} 240.0 400.0 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {keeper, minimum} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M8 L=0.15 W=0.84 nf=1}
N 480.0 430.0 500.0 430.0 {lab=even_b}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l82 sig_type=std_logic lab=even_b}
N 440.0 400.0 420.0 400.0 {lab=ckb}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l84 sig_type=std_logic lab=ckb}
N 480.0 370.0 500.0 370.0 {lab=even_fb_p}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l86 sig_type=std_logic lab=even_fb_p}
N 480.0 400.0 500.0 400.0 {lab=vdd}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M9 L=0.15 W=0.42 nf=1}
N 740.0 370.0 760.0 370.0 {lab=even_b}
C {lab_pin.sym} 760.0 370.0 0 0 {name=l91 sig_type=std_logic lab=even_b}
N 700.0 400.0 680.0 400.0 {lab=ck}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l93 sig_type=std_logic lab=ck}
N 740.0 430.0 760.0 430.0 {lab=even_fb_n}
C {lab_pin.sym} 760.0 430.0 0 0 {name=l95 sig_type=std_logic lab=even_fb_n}
N 740.0 400.0 760.0 400.0 {lab=vss}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M10 L=0.15 W=0.42 nf=1}
N 1000.0 370.0 1020.0 370.0 {lab=even_fb_n}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l100 sig_type=std_logic lab=even_fb_n}
N 960.0 400.0 940.0 400.0 {lab=even}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l102 sig_type=std_logic lab=even}
N 1000.0 430.0 1020.0 430.0 {lab=vss}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l104 sig_type=std_logic lab=vss}
N 1000.0 400.0 1020.0 400.0 {lab=vss}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M11 L=0.15 W=3 nf=1}
N 1260.0 430.0 1280.0 430.0 {lab=odd_in_p}
C {lab_pin.sym} 1280.0 430.0 0 0 {name=l109 sig_type=std_logic lab=odd_in_p}
N 1220.0 400.0 1200.0 400.0 {lab=d_odd}
C {lab_pin.sym} 1200.0 400.0 0 0 {name=l111 sig_type=std_logic lab=d_odd}
N 1260.0 370.0 1280.0 370.0 {lab=vdd}
C {lab_pin.sym} 1280.0 370.0 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 1260.0 400.0 1280.0 400.0 {lab=vdd}
C {lab_pin.sym} 1280.0 400.0 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {stack sized for setup at ss} 1180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M12 L=0.15 W=3 nf=1}
N 1520.0 430.0 1540.0 430.0 {lab=odd_b}
C {lab_pin.sym} 1540.0 430.0 0 0 {name=l119 sig_type=std_logic lab=odd_b}
N 1480.0 400.0 1460.0 400.0 {lab=ckb}
C {lab_pin.sym} 1460.0 400.0 0 0 {name=l121 sig_type=std_logic lab=ckb}
N 1520.0 370.0 1540.0 370.0 {lab=odd_in_p}
C {lab_pin.sym} 1540.0 370.0 0 0 {name=l123 sig_type=std_logic lab=odd_in_p}
N 1520.0 400.0 1540.0 400.0 {lab=vdd}
C {lab_pin.sym} 1540.0 400.0 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13 L=0.15 W=1.5 nf=1}
N 220.0 570.0 240.0 570.0 {lab=odd_b}
C {lab_pin.sym} 240.0 570.0 0 0 {name=l128 sig_type=std_logic lab=odd_b}
N 180.0 600.0 160.0 600.0 {lab=ck}
C {lab_pin.sym} 160.0 600.0 0 0 {name=l130 sig_type=std_logic lab=ck}
N 220.0 630.0 240.0 630.0 {lab=odd_in_n}
C {lab_pin.sym} 240.0 630.0 0 0 {name=l132 sig_type=std_logic lab=odd_in_n}
N 220.0 600.0 240.0 600.0 {lab=vss}
C {lab_pin.sym} 240.0 600.0 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M14 L=0.15 W=1.5 nf=1}
N 480.0 570.0 500.0 570.0 {lab=odd_in_n}
C {lab_pin.sym} 500.0 570.0 0 0 {name=l137 sig_type=std_logic lab=odd_in_n}
N 440.0 600.0 420.0 600.0 {lab=d_odd}
C {lab_pin.sym} 420.0 600.0 0 0 {name=l139 sig_type=std_logic lab=d_odd}
N 480.0 630.0 500.0 630.0 {lab=vss}
C {lab_pin.sym} 500.0 630.0 0 0 {name=l141 sig_type=std_logic lab=vss}
N 480.0 600.0 500.0 600.0 {lab=vss}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M15 L=0.15 W=2 nf=1}
N 740.0 630.0 760.0 630.0 {lab=odd}
C {lab_pin.sym} 760.0 630.0 0 0 {name=l146 sig_type=std_logic lab=odd}
N 700.0 600.0 680.0 600.0 {lab=odd_b}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l148 sig_type=std_logic lab=odd_b}
N 740.0 570.0 760.0 570.0 {lab=vdd}
C {lab_pin.sym} 760.0 570.0 0 0 {name=l150 sig_type=std_logic lab=vdd}
N 740.0 600.0 760.0 600.0 {lab=vdd}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {also drives the complement select} 660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M16 L=0.15 W=1 nf=1}
N 1000.0 570.0 1020.0 570.0 {lab=odd}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l156 sig_type=std_logic lab=odd}
N 960.0 600.0 940.0 600.0 {lab=odd_b}
C {lab_pin.sym} 940.0 600.0 0 0 {name=l158 sig_type=std_logic lab=odd_b}
N 1000.0 630.0 1020.0 630.0 {lab=vss}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l160 sig_type=std_logic lab=vss}
N 1000.0 600.0 1020.0 600.0 {lab=vss}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M17 L=0.15 W=0.84 nf=1}
N 1260.0 630.0 1280.0 630.0 {lab=odd_fb_p}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l165 sig_type=std_logic lab=odd_fb_p}
N 1220.0 600.0 1200.0 600.0 {lab=odd}
C {lab_pin.sym} 1200.0 600.0 0 0 {name=l167 sig_type=std_logic lab=odd}
N 1260.0 570.0 1280.0 570.0 {lab=vdd}
C {lab_pin.sym} 1280.0 570.0 0 0 {name=l169 sig_type=std_logic lab=vdd}
N 1260.0 600.0 1280.0 600.0 {lab=vdd}
C {lab_pin.sym} 1280.0 600.0 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {keeper, minimum} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M18 L=0.15 W=0.84 nf=1}
N 1520.0 630.0 1540.0 630.0 {lab=odd_b}
C {lab_pin.sym} 1540.0 630.0 0 0 {name=l175 sig_type=std_logic lab=odd_b}
N 1480.0 600.0 1460.0 600.0 {lab=ck}
C {lab_pin.sym} 1460.0 600.0 0 0 {name=l177 sig_type=std_logic lab=ck}
N 1520.0 570.0 1540.0 570.0 {lab=odd_fb_p}
C {lab_pin.sym} 1540.0 570.0 0 0 {name=l179 sig_type=std_logic lab=odd_fb_p}
N 1520.0 600.0 1540.0 600.0 {lab=vdd}
C {lab_pin.sym} 1540.0 600.0 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M19 L=0.15 W=0.42 nf=1}
N 220.0 770.0 240.0 770.0 {lab=odd_b}
C {lab_pin.sym} 240.0 770.0 0 0 {name=l184 sig_type=std_logic lab=odd_b}
N 180.0 800.0 160.0 800.0 {lab=ckb}
C {lab_pin.sym} 160.0 800.0 0 0 {name=l186 sig_type=std_logic lab=ckb}
N 220.0 830.0 240.0 830.0 {lab=odd_fb_n}
C {lab_pin.sym} 240.0 830.0 0 0 {name=l188 sig_type=std_logic lab=odd_fb_n}
N 220.0 800.0 240.0 800.0 {lab=vss}
C {lab_pin.sym} 240.0 800.0 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M20 L=0.15 W=0.42 nf=1}
N 480.0 770.0 500.0 770.0 {lab=odd_fb_n}
C {lab_pin.sym} 500.0 770.0 0 0 {name=l193 sig_type=std_logic lab=odd_fb_n}
N 440.0 800.0 420.0 800.0 {lab=odd}
C {lab_pin.sym} 420.0 800.0 0 0 {name=l195 sig_type=std_logic lab=odd}
N 480.0 830.0 500.0 830.0 {lab=vss}
C {lab_pin.sym} 500.0 830.0 0 0 {name=l197 sig_type=std_logic lab=vss}
N 480.0 800.0 500.0 800.0 {lab=vss}
C {lab_pin.sym} 500.0 800.0 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M21 L=0.15 W=3 nf=1}
N 740.0 830.0 760.0 830.0 {lab=sel_h_p}
C {lab_pin.sym} 760.0 830.0 0 0 {name=l202 sig_type=std_logic lab=sel_h_p}
N 700.0 800.0 680.0 800.0 {lab=even_b}
C {lab_pin.sym} 680.0 800.0 0 0 {name=l204 sig_type=std_logic lab=even_b}
N 740.0 770.0 760.0 770.0 {lab=vdd}
C {lab_pin.sym} 760.0 770.0 0 0 {name=l206 sig_type=std_logic lab=vdd}
N 740.0 800.0 760.0 800.0 {lab=vdd}
C {lab_pin.sym} 760.0 800.0 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {true select, fanout 2} 660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M22 L=0.15 W=3 nf=1}
N 1000.0 830.0 1020.0 830.0 {lab=m}
C {lab_pin.sym} 1020.0 830.0 0 0 {name=l212 sig_type=std_logic lab=m}
N 960.0 800.0 940.0 800.0 {lab=ckb}
C {lab_pin.sym} 940.0 800.0 0 0 {name=l214 sig_type=std_logic lab=ckb}
N 1000.0 770.0 1020.0 770.0 {lab=sel_h_p}
C {lab_pin.sym} 1020.0 770.0 0 0 {name=l216 sig_type=std_logic lab=sel_h_p}
N 1000.0 800.0 1020.0 800.0 {lab=vdd}
C {lab_pin.sym} 1020.0 800.0 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M23 L=0.15 W=1.5 nf=1}
N 1260.0 770.0 1280.0 770.0 {lab=m}
C {lab_pin.sym} 1280.0 770.0 0 0 {name=l221 sig_type=std_logic lab=m}
N 1220.0 800.0 1200.0 800.0 {lab=ck}
C {lab_pin.sym} 1200.0 800.0 0 0 {name=l223 sig_type=std_logic lab=ck}
N 1260.0 830.0 1280.0 830.0 {lab=sel_h_n}
C {lab_pin.sym} 1280.0 830.0 0 0 {name=l225 sig_type=std_logic lab=sel_h_n}
N 1260.0 800.0 1280.0 800.0 {lab=vss}
C {lab_pin.sym} 1280.0 800.0 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M24 L=0.15 W=1.5 nf=1}
N 1520.0 770.0 1540.0 770.0 {lab=sel_h_n}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l230 sig_type=std_logic lab=sel_h_n}
N 1480.0 800.0 1460.0 800.0 {lab=even_b}
C {lab_pin.sym} 1460.0 800.0 0 0 {name=l232 sig_type=std_logic lab=even_b}
N 1520.0 830.0 1540.0 830.0 {lab=vss}
C {lab_pin.sym} 1540.0 830.0 0 0 {name=l234 sig_type=std_logic lab=vss}
N 1520.0 800.0 1540.0 800.0 {lab=vss}
C {lab_pin.sym} 1540.0 800.0 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M25 L=0.15 W=3 nf=1}
N 220.0 1030.0 240.0 1030.0 {lab=sel_l_p}
C {lab_pin.sym} 240.0 1030.0 0 0 {name=l239 sig_type=std_logic lab=sel_l_p}
N 180.0 1000.0 160.0 1000.0 {lab=odd_b}
C {lab_pin.sym} 160.0 1000.0 0 0 {name=l241 sig_type=std_logic lab=odd_b}
N 220.0 970.0 240.0 970.0 {lab=vdd}
C {lab_pin.sym} 240.0 970.0 0 0 {name=l243 sig_type=std_logic lab=vdd}
N 220.0 1000.0 240.0 1000.0 {lab=vdd}
C {lab_pin.sym} 240.0 1000.0 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=M26 L=0.15 W=3 nf=1}
N 480.0 1030.0 500.0 1030.0 {lab=m}
C {lab_pin.sym} 500.0 1030.0 0 0 {name=l248 sig_type=std_logic lab=m}
N 440.0 1000.0 420.0 1000.0 {lab=ck}
C {lab_pin.sym} 420.0 1000.0 0 0 {name=l250 sig_type=std_logic lab=ck}
N 480.0 970.0 500.0 970.0 {lab=sel_l_p}
C {lab_pin.sym} 500.0 970.0 0 0 {name=l252 sig_type=std_logic lab=sel_l_p}
N 480.0 1000.0 500.0 1000.0 {lab=vdd}
C {lab_pin.sym} 500.0 1000.0 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M27 L=0.15 W=1.5 nf=1}
N 740.0 970.0 760.0 970.0 {lab=m}
C {lab_pin.sym} 760.0 970.0 0 0 {name=l257 sig_type=std_logic lab=m}
N 700.0 1000.0 680.0 1000.0 {lab=ckb}
C {lab_pin.sym} 680.0 1000.0 0 0 {name=l259 sig_type=std_logic lab=ckb}
N 740.0 1030.0 760.0 1030.0 {lab=sel_l_n}
C {lab_pin.sym} 760.0 1030.0 0 0 {name=l261 sig_type=std_logic lab=sel_l_n}
N 740.0 1000.0 760.0 1000.0 {lab=vss}
C {lab_pin.sym} 760.0 1000.0 0 0 {name=l263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=M28 L=0.15 W=1.5 nf=1}
N 1000.0 970.0 1020.0 970.0 {lab=sel_l_n}
C {lab_pin.sym} 1020.0 970.0 0 0 {name=l266 sig_type=std_logic lab=sel_l_n}
N 960.0 1000.0 940.0 1000.0 {lab=odd_b}
C {lab_pin.sym} 940.0 1000.0 0 0 {name=l268 sig_type=std_logic lab=odd_b}
N 1000.0 1030.0 1020.0 1030.0 {lab=vss}
C {lab_pin.sym} 1020.0 1030.0 0 0 {name=l270 sig_type=std_logic lab=vss}
N 1000.0 1000.0 1020.0 1000.0 {lab=vss}
C {lab_pin.sym} 1020.0 1000.0 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=M29 L=0.15 W=3 nf=1}
N 1260.0 1030.0 1280.0 1030.0 {lab=selb_h_p}
C {lab_pin.sym} 1280.0 1030.0 0 0 {name=l275 sig_type=std_logic lab=selb_h_p}
N 1220.0 1000.0 1200.0 1000.0 {lab=even}
C {lab_pin.sym} 1200.0 1000.0 0 0 {name=l277 sig_type=std_logic lab=even}
N 1260.0 970.0 1280.0 970.0 {lab=vdd}
C {lab_pin.sym} 1280.0 970.0 0 0 {name=l279 sig_type=std_logic lab=vdd}
N 1260.0 1000.0 1280.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1280.0 1000.0 0 0 {name=l281 sig_type=std_logic lab=vdd}
T {complement select} 1180 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M30 L=0.15 W=3 nf=1}
N 1520.0 1030.0 1540.0 1030.0 {lab=mb}
C {lab_pin.sym} 1540.0 1030.0 0 0 {name=l285 sig_type=std_logic lab=mb}
N 1480.0 1000.0 1460.0 1000.0 {lab=ckb}
C {lab_pin.sym} 1460.0 1000.0 0 0 {name=l287 sig_type=std_logic lab=ckb}
N 1520.0 970.0 1540.0 970.0 {lab=selb_h_p}
C {lab_pin.sym} 1540.0 970.0 0 0 {name=l289 sig_type=std_logic lab=selb_h_p}
N 1520.0 1000.0 1540.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1000.0 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M31 L=0.15 W=1.5 nf=1}
N 220.0 1170.0 240.0 1170.0 {lab=mb}
C {lab_pin.sym} 240.0 1170.0 0 0 {name=l294 sig_type=std_logic lab=mb}
N 180.0 1200.0 160.0 1200.0 {lab=ck}
C {lab_pin.sym} 160.0 1200.0 0 0 {name=l296 sig_type=std_logic lab=ck}
N 220.0 1230.0 240.0 1230.0 {lab=selb_h_n}
C {lab_pin.sym} 240.0 1230.0 0 0 {name=l298 sig_type=std_logic lab=selb_h_n}
N 220.0 1200.0 240.0 1200.0 {lab=vss}
C {lab_pin.sym} 240.0 1200.0 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M32 L=0.15 W=1.5 nf=1}
N 480.0 1170.0 500.0 1170.0 {lab=selb_h_n}
C {lab_pin.sym} 500.0 1170.0 0 0 {name=l303 sig_type=std_logic lab=selb_h_n}
N 440.0 1200.0 420.0 1200.0 {lab=even}
C {lab_pin.sym} 420.0 1200.0 0 0 {name=l305 sig_type=std_logic lab=even}
N 480.0 1230.0 500.0 1230.0 {lab=vss}
C {lab_pin.sym} 500.0 1230.0 0 0 {name=l307 sig_type=std_logic lab=vss}
N 480.0 1200.0 500.0 1200.0 {lab=vss}
C {lab_pin.sym} 500.0 1200.0 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M33 L=0.15 W=3 nf=1}
N 740.0 1230.0 760.0 1230.0 {lab=selb_l_p}
C {lab_pin.sym} 760.0 1230.0 0 0 {name=l312 sig_type=std_logic lab=selb_l_p}
N 700.0 1200.0 680.0 1200.0 {lab=odd}
C {lab_pin.sym} 680.0 1200.0 0 0 {name=l314 sig_type=std_logic lab=odd}
N 740.0 1170.0 760.0 1170.0 {lab=vdd}
C {lab_pin.sym} 760.0 1170.0 0 0 {name=l316 sig_type=std_logic lab=vdd}
N 740.0 1200.0 760.0 1200.0 {lab=vdd}
C {lab_pin.sym} 760.0 1200.0 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=M34 L=0.15 W=3 nf=1}
N 1000.0 1230.0 1020.0 1230.0 {lab=mb}
C {lab_pin.sym} 1020.0 1230.0 0 0 {name=l321 sig_type=std_logic lab=mb}
N 960.0 1200.0 940.0 1200.0 {lab=ck}
C {lab_pin.sym} 940.0 1200.0 0 0 {name=l323 sig_type=std_logic lab=ck}
N 1000.0 1170.0 1020.0 1170.0 {lab=selb_l_p}
C {lab_pin.sym} 1020.0 1170.0 0 0 {name=l325 sig_type=std_logic lab=selb_l_p}
N 1000.0 1200.0 1020.0 1200.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1200.0 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=M35 L=0.15 W=1.5 nf=1}
N 1260.0 1170.0 1280.0 1170.0 {lab=mb}
C {lab_pin.sym} 1280.0 1170.0 0 0 {name=l330 sig_type=std_logic lab=mb}
N 1220.0 1200.0 1200.0 1200.0 {lab=ckb}
C {lab_pin.sym} 1200.0 1200.0 0 0 {name=l332 sig_type=std_logic lab=ckb}
N 1260.0 1230.0 1280.0 1230.0 {lab=selb_l_n}
C {lab_pin.sym} 1280.0 1230.0 0 0 {name=l334 sig_type=std_logic lab=selb_l_n}
N 1260.0 1200.0 1280.0 1200.0 {lab=vss}
C {lab_pin.sym} 1280.0 1200.0 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M36 L=0.15 W=1.5 nf=1}
N 1520.0 1170.0 1540.0 1170.0 {lab=selb_l_n}
C {lab_pin.sym} 1540.0 1170.0 0 0 {name=l339 sig_type=std_logic lab=selb_l_n}
N 1480.0 1200.0 1460.0 1200.0 {lab=odd}
C {lab_pin.sym} 1460.0 1200.0 0 0 {name=l341 sig_type=std_logic lab=odd}
N 1520.0 1230.0 1540.0 1230.0 {lab=vss}
C {lab_pin.sym} 1540.0 1230.0 0 0 {name=l343 sig_type=std_logic lab=vss}
N 1520.0 1200.0 1540.0 1200.0 {lab=vss}
C {lab_pin.sym} 1540.0 1200.0 0 0 {name=l345 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M37 L=0.15 W=6 nf=1}
N 220.0 1430.0 240.0 1430.0 {lab=outb}
C {lab_pin.sym} 240.0 1430.0 0 0 {name=l348 sig_type=std_logic lab=outb}
N 180.0 1400.0 160.0 1400.0 {lab=m}
C {lab_pin.sym} 160.0 1400.0 0 0 {name=l350 sig_type=std_logic lab=m}
N 220.0 1370.0 240.0 1370.0 {lab=vdd}
C {lab_pin.sym} 240.0 1370.0 0 0 {name=l352 sig_type=std_logic lab=vdd}
N 220.0 1400.0 240.0 1400.0 {lab=vdd}
C {lab_pin.sym} 240.0 1400.0 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-up predriver} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=M38 L=0.15 W=3 nf=1}
N 480.0 1370.0 500.0 1370.0 {lab=outb}
C {lab_pin.sym} 500.0 1370.0 0 0 {name=l358 sig_type=std_logic lab=outb}
N 440.0 1400.0 420.0 1400.0 {lab=m}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l360 sig_type=std_logic lab=m}
N 480.0 1430.0 500.0 1430.0 {lab=vss}
C {lab_pin.sym} 500.0 1430.0 0 0 {name=l362 sig_type=std_logic lab=vss}
N 480.0 1400.0 500.0 1400.0 {lab=vss}
C {lab_pin.sym} 500.0 1400.0 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M39 L=0.15 W=4 nf=1}
N 740.0 1430.0 760.0 1430.0 {lab=out}
C {lab_pin.sym} 760.0 1430.0 0 0 {name=l367 sig_type=std_logic lab=out}
N 700.0 1400.0 680.0 1400.0 {lab=mb}
C {lab_pin.sym} 680.0 1400.0 0 0 {name=l369 sig_type=std_logic lab=mb}
N 740.0 1370.0 760.0 1370.0 {lab=vdd}
C {lab_pin.sym} 760.0 1370.0 0 0 {name=l371 sig_type=std_logic lab=vdd}
N 740.0 1400.0 760.0 1400.0 {lab=vdd}
C {lab_pin.sym} 760.0 1400.0 0 0 {name=l373 sig_type=std_logic lab=vdd}
T {fanout 3 into pull-down predriver} 660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=M40 L=0.15 W=2 nf=1}
N 1000.0 1370.0 1020.0 1370.0 {lab=out}
C {lab_pin.sym} 1020.0 1370.0 0 0 {name=l377 sig_type=std_logic lab=out}
N 960.0 1400.0 940.0 1400.0 {lab=mb}
C {lab_pin.sym} 940.0 1400.0 0 0 {name=l379 sig_type=std_logic lab=mb}
N 1000.0 1430.0 1020.0 1430.0 {lab=vss}
C {lab_pin.sym} 1020.0 1430.0 0 0 {name=l381 sig_type=std_logic lab=vss}
N 1000.0 1400.0 1020.0 1400.0 {lab=vss}
C {lab_pin.sym} 1020.0 1400.0 0 0 {name=l383 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1400 0 0 {name=Cwire_m m=1 value=1.5f}
N 1240.0 1370.0 1240.0 1350.0 {lab=m}
C {lab_pin.sym} 1240.0 1350.0 0 0 {name=l386 sig_type=std_logic lab=m}
N 1240.0 1430.0 1240.0 1450.0 {lab=vss}
C {lab_pin.sym} 1240.0 1450.0 0 0 {name=l388 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 1180 1450 0 0 0.2 0.2 {}
C {capa.sym} 1500 1400 0 0 {name=Cwire_mb m=1 value=1.5f}
N 1500.0 1370.0 1500.0 1350.0 {lab=mb}
C {lab_pin.sym} 1500.0 1350.0 0 0 {name=l392 sig_type=std_logic lab=mb}
N 1500.0 1430.0 1500.0 1450.0 {lab=vss}
C {lab_pin.sym} 1500.0 1450.0 0 0 {name=l394 sig_type=std_logic lab=vss}
T {wire, 15 um of metal} 1440 1450 0 0 0.2 0.2 {}
C {capa.sym} 200 1600 0 0 {name=Cwire_ck m=1 value=3f}
N 200.0 1570.0 200.0 1550.0 {lab=ck}
C {lab_pin.sym} 200.0 1550.0 0 0 {name=l398 sig_type=std_logic lab=ck}
N 200.0 1630.0 200.0 1650.0 {lab=vss}
C {lab_pin.sym} 200.0 1650.0 0 0 {name=l400 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 140 1650 0 0 0.2 0.2 {}
C {capa.sym} 460 1600 0 0 {name=Cwire_ckb m=1 value=3f}
N 460.0 1570.0 460.0 1550.0 {lab=ckb}
C {lab_pin.sym} 460.0 1550.0 0 0 {name=l404 sig_type=std_logic lab=ckb}
N 460.0 1630.0 460.0 1650.0 {lab=vss}
C {lab_pin.sym} 460.0 1650.0 0 0 {name=l406 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 400 1650 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=q_hi}
C {ipin.sym} -200 40 0 0 {name=p2 lab=q_lo}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sel}
C {ipin.sym} -200 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 160 0 0 {name=p5 lab=clk_d}
C {ipin.sym} -200 200 0 0 {name=p6 lab=force_en}
C {ipin.sym} -200 240 0 0 {name=p7 lab=force_val}
C {opin.sym} -200 280 0 0 {name=p8 lab=d}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1p L=0.15 W=0.84 nf=1}
N 220.0 230.0 240.0 230.0 {lab=force_off}
C {lab_pin.sym} 240.0 230.0 0 0 {name=l18 sig_type=std_logic lab=force_off}
N 180.0 200.0 160.0 200.0 {lab=force_en}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l20 sig_type=std_logic lab=force_en}
N 220.0 170.0 240.0 170.0 {lab=vdd}
C {lab_pin.sym} 240.0 170.0 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 220.0 200.0 240.0 200.0 {lab=vdd}
C {lab_pin.sym} 240.0 200.0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {minimum, static level} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M1n L=0.15 W=0.42 nf=1}
N 480.0 170.0 500.0 170.0 {lab=force_off}
C {lab_pin.sym} 500.0 170.0 0 0 {name=l28 sig_type=std_logic lab=force_off}
N 440.0 200.0 420.0 200.0 {lab=force_en}
C {lab_pin.sym} 420.0 200.0 0 0 {name=l30 sig_type=std_logic lab=force_en}
N 480.0 230.0 500.0 230.0 {lab=vss}
C {lab_pin.sym} 500.0 230.0 0 0 {name=l32 sig_type=std_logic lab=vss}
N 480.0 200.0 500.0 200.0 {lab=vss}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum, static level} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3p L=0.15 W=0.84 nf=1}
N 740.0 230.0 760.0 230.0 {lab=force_val_n}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l38 sig_type=std_logic lab=force_val_n}
N 700.0 200.0 680.0 200.0 {lab=force_val}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l40 sig_type=std_logic lab=force_val}
N 740.0 170.0 760.0 170.0 {lab=vdd}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 740.0 200.0 760.0 200.0 {lab=vdd}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, static level} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M3n L=0.15 W=0.42 nf=1}
N 1000.0 170.0 1020.0 170.0 {lab=force_val_n}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l48 sig_type=std_logic lab=force_val_n}
N 960.0 200.0 940.0 200.0 {lab=force_val}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l50 sig_type=std_logic lab=force_val}
N 1000.0 230.0 1020.0 230.0 {lab=vss}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l52 sig_type=std_logic lab=vss}
N 1000.0 200.0 1020.0 200.0 {lab=vss}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {minimum, static level} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=0.84 nf=1}
N 1260.0 230.0 1280.0 230.0 {lab=force_stack}
C {lab_pin.sym} 1280.0 230.0 0 0 {name=l58 sig_type=std_logic lab=force_stack}
N 1220.0 200.0 1200.0 200.0 {lab=force_off}
C {lab_pin.sym} 1200.0 200.0 0 0 {name=l60 sig_type=std_logic lab=force_off}
N 1260.0 170.0 1280.0 170.0 {lab=vdd}
C {lab_pin.sym} 1280.0 170.0 0 0 {name=l62 sig_type=std_logic lab=vdd}
N 1260.0 200.0 1280.0 200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 200.0 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {minimum, static level} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=0.84 nf=1}
N 1520.0 230.0 1540.0 230.0 {lab=force_high}
C {lab_pin.sym} 1540.0 230.0 0 0 {name=l68 sig_type=std_logic lab=force_high}
N 1480.0 200.0 1460.0 200.0 {lab=force_val_n}
C {lab_pin.sym} 1460.0 200.0 0 0 {name=l70 sig_type=std_logic lab=force_val_n}
N 1520.0 170.0 1540.0 170.0 {lab=force_stack}
C {lab_pin.sym} 1540.0 170.0 0 0 {name=l72 sig_type=std_logic lab=force_stack}
N 1520.0 200.0 1540.0 200.0 {lab=vdd}
C {lab_pin.sym} 1540.0 200.0 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {minimum, static level} 1440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M7 L=0.15 W=0.42 nf=1}
N 1780.0 170.0 1800.0 170.0 {lab=force_high}
C {lab_pin.sym} 1800.0 170.0 0 0 {name=l78 sig_type=std_logic lab=force_high}
N 1740.0 200.0 1720.0 200.0 {lab=force_off}
C {lab_pin.sym} 1720.0 200.0 0 0 {name=l80 sig_type=std_logic lab=force_off}
N 1780.0 230.0 1800.0 230.0 {lab=vss}
C {lab_pin.sym} 1800.0 230.0 0 0 {name=l82 sig_type=std_logic lab=vss}
N 1780.0 200.0 1800.0 200.0 {lab=vss}
C {lab_pin.sym} 1800.0 200.0 0 0 {name=l84 sig_type=std_logic lab=vss}
T {minimum, static level} 1700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M8 L=0.15 W=0.42 nf=1}
N 2040.0 170.0 2060.0 170.0 {lab=force_high}
C {lab_pin.sym} 2060.0 170.0 0 0 {name=l88 sig_type=std_logic lab=force_high}
N 2000.0 200.0 1980.0 200.0 {lab=force_val_n}
C {lab_pin.sym} 1980.0 200.0 0 0 {name=l90 sig_type=std_logic lab=force_val_n}
N 2040.0 230.0 2060.0 230.0 {lab=vss}
C {lab_pin.sym} 2060.0 230.0 0 0 {name=l92 sig_type=std_logic lab=vss}
N 2040.0 200.0 2060.0 200.0 {lab=vss}
C {lab_pin.sym} 2060.0 200.0 0 0 {name=l94 sig_type=std_logic lab=vss}
T {minimum, static level} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=0.65 nf=1}
N 220.0 370.0 240.0 370.0 {lab=select_n}
C {lab_pin.sym} 240.0 370.0 0 0 {name=l98 sig_type=std_logic lab=select_n}
N 180.0 400.0 160.0 400.0 {lab=sel}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l100 sig_type=std_logic lab=sel}
N 220.0 430.0 240.0 430.0 {lab=select_stack}
C {lab_pin.sym} 240.0 430.0 0 0 {name=l102 sig_type=std_logic lab=select_stack}
N 220.0 400.0 240.0 400.0 {lab=vss}
C {lab_pin.sym} 240.0 400.0 0 0 {name=l104 sig_type=std_logic lab=vss}
T {small load on the other phase} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M11 L=0.15 W=0.65 nf=1}
N 480.0 370.0 500.0 370.0 {lab=select_stack}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l108 sig_type=std_logic lab=select_stack}
N 440.0 400.0 420.0 400.0 {lab=force_off}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l110 sig_type=std_logic lab=force_off}
N 480.0 430.0 500.0 430.0 {lab=vss}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l112 sig_type=std_logic lab=vss}
N 480.0 400.0 500.0 400.0 {lab=vss}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l114 sig_type=std_logic lab=vss}
T {stack with sel} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M12 L=0.15 W=0.42 nf=1}
N 740.0 370.0 760.0 370.0 {lab=select_n}
C {lab_pin.sym} 760.0 370.0 0 0 {name=l118 sig_type=std_logic lab=select_n}
N 700.0 400.0 680.0 400.0 {lab=force_high}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l120 sig_type=std_logic lab=force_high}
N 740.0 430.0 760.0 430.0 {lab=vss}
C {lab_pin.sym} 760.0 430.0 0 0 {name=l122 sig_type=std_logic lab=vss}
N 740.0 400.0 760.0 400.0 {lab=vss}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l124 sig_type=std_logic lab=vss}
T {minimum, static level} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M13 L=0.15 W=1.3 nf=1}
N 1000.0 430.0 1020.0 430.0 {lab=select_pull}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l128 sig_type=std_logic lab=select_pull}
N 960.0 400.0 940.0 400.0 {lab=sel}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l130 sig_type=std_logic lab=sel}
N 1000.0 370.0 1020.0 370.0 {lab=vdd}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l132 sig_type=std_logic lab=vdd}
N 1000.0 400.0 1020.0 400.0 {lab=vdd}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {small load on the other phase} 920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M14 L=0.15 W=1.3 nf=1}
N 1260.0 430.0 1280.0 430.0 {lab=select_pull}
C {lab_pin.sym} 1280.0 430.0 0 0 {name=l138 sig_type=std_logic lab=select_pull}
N 1220.0 400.0 1200.0 400.0 {lab=force_off}
C {lab_pin.sym} 1200.0 400.0 0 0 {name=l140 sig_type=std_logic lab=force_off}
N 1260.0 370.0 1280.0 370.0 {lab=vdd}
C {lab_pin.sym} 1280.0 370.0 0 0 {name=l142 sig_type=std_logic lab=vdd}
N 1260.0 400.0 1280.0 400.0 {lab=vdd}
C {lab_pin.sym} 1280.0 400.0 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {pair with sel} 1180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M15 L=0.15 W=1.3 nf=1}
N 1520.0 430.0 1540.0 430.0 {lab=select_n}
C {lab_pin.sym} 1540.0 430.0 0 0 {name=l148 sig_type=std_logic lab=select_n}
N 1480.0 400.0 1460.0 400.0 {lab=force_high}
C {lab_pin.sym} 1460.0 400.0 0 0 {name=l150 sig_type=std_logic lab=force_high}
N 1520.0 370.0 1540.0 370.0 {lab=select_pull}
C {lab_pin.sym} 1540.0 370.0 0 0 {name=l152 sig_type=std_logic lab=select_pull}
N 1520.0 400.0 1540.0 400.0 {lab=vdd}
C {lab_pin.sym} 1540.0 400.0 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {stack with sel} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=M16p L=0.15 W=2 nf=1}
N 1780.0 430.0 1800.0 430.0 {lab=select}
C {lab_pin.sym} 1800.0 430.0 0 0 {name=l158 sig_type=std_logic lab=select}
N 1740.0 400.0 1720.0 400.0 {lab=select_n}
C {lab_pin.sym} 1720.0 400.0 0 0 {name=l160 sig_type=std_logic lab=select_n}
N 1780.0 370.0 1800.0 370.0 {lab=vdd}
C {lab_pin.sym} 1800.0 370.0 0 0 {name=l162 sig_type=std_logic lab=vdd}
N 1780.0 400.0 1800.0 400.0 {lab=vdd}
C {lab_pin.sym} 1800.0 400.0 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {drives one nand3} 1700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M16n L=0.15 W=1 nf=1}
N 2040.0 370.0 2060.0 370.0 {lab=select}
C {lab_pin.sym} 2060.0 370.0 0 0 {name=l168 sig_type=std_logic lab=select}
N 2000.0 400.0 1980.0 400.0 {lab=select_n}
C {lab_pin.sym} 1980.0 400.0 0 0 {name=l170 sig_type=std_logic lab=select_n}
N 2040.0 430.0 2060.0 430.0 {lab=vss}
C {lab_pin.sym} 2060.0 430.0 0 0 {name=l172 sig_type=std_logic lab=vss}
N 2040.0 400.0 2060.0 400.0 {lab=vss}
C {lab_pin.sym} 2060.0 400.0 0 0 {name=l174 sig_type=std_logic lab=vss}
T {drives one nand3} 1960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M30 L=0.15 W=1.5 nf=1}
N 220.0 570.0 240.0 570.0 {lab=enable_n}
C {lab_pin.sym} 240.0 570.0 0 0 {name=l178 sig_type=std_logic lab=enable_n}
N 180.0 600.0 160.0 600.0 {lab=clk_d}
C {lab_pin.sym} 160.0 600.0 0 0 {name=l180 sig_type=std_logic lab=clk_d}
N 220.0 630.0 240.0 630.0 {lab=enable_stack}
C {lab_pin.sym} 240.0 630.0 0 0 {name=l182 sig_type=std_logic lab=enable_stack}
N 220.0 600.0 240.0 600.0 {lab=vss}
C {lab_pin.sym} 240.0 600.0 0 0 {name=l184 sig_type=std_logic lab=vss}
T {sized to track the pass nand3} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M31 L=0.15 W=1.5 nf=1}
N 480.0 570.0 500.0 570.0 {lab=enable_stack}
C {lab_pin.sym} 500.0 570.0 0 0 {name=l188 sig_type=std_logic lab=enable_stack}
N 440.0 600.0 420.0 600.0 {lab=clk}
C {lab_pin.sym} 420.0 600.0 0 0 {name=l190 sig_type=std_logic lab=clk}
N 480.0 630.0 500.0 630.0 {lab=vss}
C {lab_pin.sym} 500.0 630.0 0 0 {name=l192 sig_type=std_logic lab=vss}
N 480.0 600.0 500.0 600.0 {lab=vss}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l194 sig_type=std_logic lab=vss}
T {sized to track the pass nand3} 400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M32 L=0.15 W=1.5 nf=1}
N 740.0 630.0 760.0 630.0 {lab=enable_n}
C {lab_pin.sym} 760.0 630.0 0 0 {name=l198 sig_type=std_logic lab=enable_n}
N 700.0 600.0 680.0 600.0 {lab=clk}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l200 sig_type=std_logic lab=clk}
N 740.0 570.0 760.0 570.0 {lab=vdd}
C {lab_pin.sym} 760.0 570.0 0 0 {name=l202 sig_type=std_logic lab=vdd}
N 740.0 600.0 760.0 600.0 {lab=vdd}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {sized to track the pass nand3} 660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M33 L=0.15 W=1.5 nf=1}
N 1000.0 630.0 1020.0 630.0 {lab=enable_n}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l208 sig_type=std_logic lab=enable_n}
N 960.0 600.0 940.0 600.0 {lab=clk_d}
C {lab_pin.sym} 940.0 600.0 0 0 {name=l210 sig_type=std_logic lab=clk_d}
N 1000.0 570.0 1020.0 570.0 {lab=vdd}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l212 sig_type=std_logic lab=vdd}
N 1000.0 600.0 1020.0 600.0 {lab=vdd}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {sized to track the pass nand3} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M34p L=0.15 W=1 nf=1}
N 1260.0 630.0 1280.0 630.0 {lab=enable}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l218 sig_type=std_logic lab=enable}
N 1220.0 600.0 1200.0 600.0 {lab=enable_n}
C {lab_pin.sym} 1200.0 600.0 0 0 {name=l220 sig_type=std_logic lab=enable_n}
N 1260.0 570.0 1280.0 570.0 {lab=vdd}
C {lab_pin.sym} 1280.0 570.0 0 0 {name=l222 sig_type=std_logic lab=vdd}
N 1260.0 600.0 1280.0 600.0 {lab=vdd}
C {lab_pin.sym} 1280.0 600.0 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {fast fall, tracks pass} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M34n L=0.15 W=1 nf=1}
N 1520.0 570.0 1540.0 570.0 {lab=enable}
C {lab_pin.sym} 1540.0 570.0 0 0 {name=l228 sig_type=std_logic lab=enable}
N 1480.0 600.0 1460.0 600.0 {lab=enable_n}
C {lab_pin.sym} 1460.0 600.0 0 0 {name=l230 sig_type=std_logic lab=enable_n}
N 1520.0 630.0 1540.0 630.0 {lab=vss}
C {lab_pin.sym} 1540.0 630.0 0 0 {name=l232 sig_type=std_logic lab=vss}
N 1520.0 600.0 1540.0 600.0 {lab=vss}
C {lab_pin.sym} 1540.0 600.0 0 0 {name=l234 sig_type=std_logic lab=vss}
T {fast fall, tracks pass} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 600 0 0 {name=C1 W=1 L=1 MF=1}
N 1760.0 570.0 1760.0 550.0 {lab=enable}
C {lab_pin.sym} 1760.0 550.0 0 0 {name=l238 sig_type=std_logic lab=enable}
N 1760.0 630.0 1760.0 650.0 {lab=vss}
C {lab_pin.sym} 1760.0 650.0 0 0 {name=l240 sig_type=std_logic lab=vss}
T {wire estimate} 1700 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M50 L=0.15 W=3 nf=1}
N 2040.0 570.0 2060.0 570.0 {lab=hi_pass_n}
C {lab_pin.sym} 2060.0 570.0 0 0 {name=l244 sig_type=std_logic lab=hi_pass_n}
N 2000.0 600.0 1980.0 600.0 {lab=clk_d}
C {lab_pin.sym} 1980.0 600.0 0 0 {name=l246 sig_type=std_logic lab=clk_d}
N 2040.0 630.0 2060.0 630.0 {lab=hi_stack_top}
C {lab_pin.sym} 2060.0 630.0 0 0 {name=l248 sig_type=std_logic lab=hi_stack_top}
N 2040.0 600.0 2060.0 600.0 {lab=vss}
C {lab_pin.sym} 2060.0 600.0 0 0 {name=l250 sig_type=std_logic lab=vss}
T {stack of 3} 1960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M51 L=0.15 W=3 nf=1}
N 220.0 770.0 240.0 770.0 {lab=hi_stack_top}
C {lab_pin.sym} 240.0 770.0 0 0 {name=l254 sig_type=std_logic lab=hi_stack_top}
N 180.0 800.0 160.0 800.0 {lab=clk}
C {lab_pin.sym} 160.0 800.0 0 0 {name=l256 sig_type=std_logic lab=clk}
N 220.0 830.0 240.0 830.0 {lab=hi_stack_bottom}
C {lab_pin.sym} 240.0 830.0 0 0 {name=l258 sig_type=std_logic lab=hi_stack_bottom}
N 220.0 800.0 240.0 800.0 {lab=vss}
C {lab_pin.sym} 240.0 800.0 0 0 {name=l260 sig_type=std_logic lab=vss}
T {stack of 3} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M52 L=0.15 W=3 nf=1}
N 480.0 770.0 500.0 770.0 {lab=hi_stack_bottom}
C {lab_pin.sym} 500.0 770.0 0 0 {name=l264 sig_type=std_logic lab=hi_stack_bottom}
N 440.0 800.0 420.0 800.0 {lab=select}
C {lab_pin.sym} 420.0 800.0 0 0 {name=l266 sig_type=std_logic lab=select}
N 480.0 830.0 500.0 830.0 {lab=vss}
C {lab_pin.sym} 500.0 830.0 0 0 {name=l268 sig_type=std_logic lab=vss}
N 480.0 800.0 500.0 800.0 {lab=vss}
C {lab_pin.sym} 500.0 800.0 0 0 {name=l270 sig_type=std_logic lab=vss}
T {stack of 3} 400 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M53 L=0.15 W=3 nf=1}
N 740.0 830.0 760.0 830.0 {lab=hi_pass_n}
C {lab_pin.sym} 760.0 830.0 0 0 {name=l274 sig_type=std_logic lab=hi_pass_n}
N 700.0 800.0 680.0 800.0 {lab=clk}
C {lab_pin.sym} 680.0 800.0 0 0 {name=l276 sig_type=std_logic lab=clk}
N 740.0 770.0 760.0 770.0 {lab=vdd}
C {lab_pin.sym} 760.0 770.0 0 0 {name=l278 sig_type=std_logic lab=vdd}
N 740.0 800.0 760.0 800.0 {lab=vdd}
C {lab_pin.sym} 760.0 800.0 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M54 L=0.15 W=3 nf=1}
N 1000.0 830.0 1020.0 830.0 {lab=hi_pass_n}
C {lab_pin.sym} 1020.0 830.0 0 0 {name=l284 sig_type=std_logic lab=hi_pass_n}
N 960.0 800.0 940.0 800.0 {lab=clk_d}
C {lab_pin.sym} 940.0 800.0 0 0 {name=l286 sig_type=std_logic lab=clk_d}
N 1000.0 770.0 1020.0 770.0 {lab=vdd}
C {lab_pin.sym} 1020.0 770.0 0 0 {name=l288 sig_type=std_logic lab=vdd}
N 1000.0 800.0 1020.0 800.0 {lab=vdd}
C {lab_pin.sym} 1020.0 800.0 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 920 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=M55 L=0.15 W=3 nf=1}
N 1260.0 830.0 1280.0 830.0 {lab=hi_pass_n}
C {lab_pin.sym} 1280.0 830.0 0 0 {name=l294 sig_type=std_logic lab=hi_pass_n}
N 1220.0 800.0 1200.0 800.0 {lab=select}
C {lab_pin.sym} 1200.0 800.0 0 0 {name=l296 sig_type=std_logic lab=select}
N 1260.0 770.0 1280.0 770.0 {lab=vdd}
C {lab_pin.sym} 1280.0 770.0 0 0 {name=l298 sig_type=std_logic lab=vdd}
N 1260.0 800.0 1280.0 800.0 {lab=vdd}
C {lab_pin.sym} 1280.0 800.0 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 1180 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M56p L=0.15 W=1.5 nf=1}
N 1520.0 830.0 1540.0 830.0 {lab=hi_pass}
C {lab_pin.sym} 1540.0 830.0 0 0 {name=l304 sig_type=std_logic lab=hi_pass}
N 1480.0 800.0 1460.0 800.0 {lab=hi_pass_n}
C {lab_pin.sym} 1460.0 800.0 0 0 {name=l306 sig_type=std_logic lab=hi_pass_n}
N 1520.0 770.0 1540.0 770.0 {lab=vdd}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l308 sig_type=std_logic lab=vdd}
N 1520.0 800.0 1540.0 800.0 {lab=vdd}
C {lab_pin.sym} 1540.0 800.0 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {strong nmos, fast close} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=M56n L=0.15 W=1.5 nf=1}
N 1780.0 770.0 1800.0 770.0 {lab=hi_pass}
C {lab_pin.sym} 1800.0 770.0 0 0 {name=l314 sig_type=std_logic lab=hi_pass}
N 1740.0 800.0 1720.0 800.0 {lab=hi_pass_n}
C {lab_pin.sym} 1720.0 800.0 0 0 {name=l316 sig_type=std_logic lab=hi_pass_n}
N 1780.0 830.0 1800.0 830.0 {lab=vss}
C {lab_pin.sym} 1800.0 830.0 0 0 {name=l318 sig_type=std_logic lab=vss}
N 1780.0 800.0 1800.0 800.0 {lab=vss}
C {lab_pin.sym} 1800.0 800.0 0 0 {name=l320 sig_type=std_logic lab=vss}
T {strong nmos, fast close} 1700 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=M60 L=0.15 W=3 nf=1}
N 2040.0 770.0 2060.0 770.0 {lab=lo_pass_n}
C {lab_pin.sym} 2060.0 770.0 0 0 {name=l324 sig_type=std_logic lab=lo_pass_n}
N 2000.0 800.0 1980.0 800.0 {lab=clk_d}
C {lab_pin.sym} 1980.0 800.0 0 0 {name=l326 sig_type=std_logic lab=clk_d}
N 2040.0 830.0 2060.0 830.0 {lab=lo_stack_top}
C {lab_pin.sym} 2060.0 830.0 0 0 {name=l328 sig_type=std_logic lab=lo_stack_top}
N 2040.0 800.0 2060.0 800.0 {lab=vss}
C {lab_pin.sym} 2060.0 800.0 0 0 {name=l330 sig_type=std_logic lab=vss}
T {stack of 3} 1960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M61 L=0.15 W=3 nf=1}
N 220.0 970.0 240.0 970.0 {lab=lo_stack_top}
C {lab_pin.sym} 240.0 970.0 0 0 {name=l334 sig_type=std_logic lab=lo_stack_top}
N 180.0 1000.0 160.0 1000.0 {lab=clk}
C {lab_pin.sym} 160.0 1000.0 0 0 {name=l336 sig_type=std_logic lab=clk}
N 220.0 1030.0 240.0 1030.0 {lab=lo_stack_bottom}
C {lab_pin.sym} 240.0 1030.0 0 0 {name=l338 sig_type=std_logic lab=lo_stack_bottom}
N 220.0 1000.0 240.0 1000.0 {lab=vss}
C {lab_pin.sym} 240.0 1000.0 0 0 {name=l340 sig_type=std_logic lab=vss}
T {stack of 3} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=M62 L=0.15 W=3 nf=1}
N 480.0 970.0 500.0 970.0 {lab=lo_stack_bottom}
C {lab_pin.sym} 500.0 970.0 0 0 {name=l344 sig_type=std_logic lab=lo_stack_bottom}
N 440.0 1000.0 420.0 1000.0 {lab=select_n}
C {lab_pin.sym} 420.0 1000.0 0 0 {name=l346 sig_type=std_logic lab=select_n}
N 480.0 1030.0 500.0 1030.0 {lab=vss}
C {lab_pin.sym} 500.0 1030.0 0 0 {name=l348 sig_type=std_logic lab=vss}
N 480.0 1000.0 500.0 1000.0 {lab=vss}
C {lab_pin.sym} 500.0 1000.0 0 0 {name=l350 sig_type=std_logic lab=vss}
T {stack of 3} 400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M63 L=0.15 W=3 nf=1}
N 740.0 1030.0 760.0 1030.0 {lab=lo_pass_n}
C {lab_pin.sym} 760.0 1030.0 0 0 {name=l354 sig_type=std_logic lab=lo_pass_n}
N 700.0 1000.0 680.0 1000.0 {lab=clk}
C {lab_pin.sym} 680.0 1000.0 0 0 {name=l356 sig_type=std_logic lab=clk}
N 740.0 970.0 760.0 970.0 {lab=vdd}
C {lab_pin.sym} 760.0 970.0 0 0 {name=l358 sig_type=std_logic lab=vdd}
N 740.0 1000.0 760.0 1000.0 {lab=vdd}
C {lab_pin.sym} 760.0 1000.0 0 0 {name=l360 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=M64 L=0.15 W=3 nf=1}
N 1000.0 1030.0 1020.0 1030.0 {lab=lo_pass_n}
C {lab_pin.sym} 1020.0 1030.0 0 0 {name=l364 sig_type=std_logic lab=lo_pass_n}
N 960.0 1000.0 940.0 1000.0 {lab=clk_d}
C {lab_pin.sym} 940.0 1000.0 0 0 {name=l366 sig_type=std_logic lab=clk_d}
N 1000.0 970.0 1020.0 970.0 {lab=vdd}
C {lab_pin.sym} 1020.0 970.0 0 0 {name=l368 sig_type=std_logic lab=vdd}
N 1000.0 1000.0 1020.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1000.0 0 0 {name=l370 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 920 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=M65 L=0.15 W=3 nf=1}
N 1260.0 1030.0 1280.0 1030.0 {lab=lo_pass_n}
C {lab_pin.sym} 1280.0 1030.0 0 0 {name=l374 sig_type=std_logic lab=lo_pass_n}
N 1220.0 1000.0 1200.0 1000.0 {lab=select_n}
C {lab_pin.sym} 1200.0 1000.0 0 0 {name=l376 sig_type=std_logic lab=select_n}
N 1260.0 970.0 1280.0 970.0 {lab=vdd}
C {lab_pin.sym} 1280.0 970.0 0 0 {name=l378 sig_type=std_logic lab=vdd}
N 1260.0 1000.0 1280.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1280.0 1000.0 0 0 {name=l380 sig_type=std_logic lab=vdd}
T {wide, clk fall closes fast} 1180 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M66p L=0.15 W=1.5 nf=1}
N 1520.0 1030.0 1540.0 1030.0 {lab=lo_pass}
C {lab_pin.sym} 1540.0 1030.0 0 0 {name=l384 sig_type=std_logic lab=lo_pass}
N 1480.0 1000.0 1460.0 1000.0 {lab=lo_pass_n}
C {lab_pin.sym} 1460.0 1000.0 0 0 {name=l386 sig_type=std_logic lab=lo_pass_n}
N 1520.0 970.0 1540.0 970.0 {lab=vdd}
C {lab_pin.sym} 1540.0 970.0 0 0 {name=l388 sig_type=std_logic lab=vdd}
N 1520.0 1000.0 1540.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1000.0 0 0 {name=l390 sig_type=std_logic lab=vdd}
T {strong nmos, fast close} 1440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=M66n L=0.15 W=1.5 nf=1}
N 1780.0 970.0 1800.0 970.0 {lab=lo_pass}
C {lab_pin.sym} 1800.0 970.0 0 0 {name=l394 sig_type=std_logic lab=lo_pass}
N 1740.0 1000.0 1720.0 1000.0 {lab=lo_pass_n}
C {lab_pin.sym} 1720.0 1000.0 0 0 {name=l396 sig_type=std_logic lab=lo_pass_n}
N 1780.0 1030.0 1800.0 1030.0 {lab=vss}
C {lab_pin.sym} 1800.0 1030.0 0 0 {name=l398 sig_type=std_logic lab=vss}
N 1780.0 1000.0 1800.0 1000.0 {lab=vss}
C {lab_pin.sym} 1800.0 1000.0 0 0 {name=l400 sig_type=std_logic lab=vss}
T {strong nmos, fast close} 1700 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=M70 L=0.15 W=5.5 nf=1}
N 2040.0 1030.0 2060.0 1030.0 {lab=hi_pull}
C {lab_pin.sym} 2060.0 1030.0 0 0 {name=l404 sig_type=std_logic lab=hi_pull}
N 2000.0 1000.0 1980.0 1000.0 {lab=q_hi}
C {lab_pin.sym} 1980.0 1000.0 0 0 {name=l406 sig_type=std_logic lab=q_hi}
N 2040.0 970.0 2060.0 970.0 {lab=vdd}
C {lab_pin.sym} 2060.0 970.0 0 0 {name=l408 sig_type=std_logic lab=vdd}
N 2040.0 1000.0 2060.0 1000.0 {lab=vdd}
C {lab_pin.sym} 2060.0 1000.0 0 0 {name=l410 sig_type=std_logic lab=vdd}
T {data, stack of 2} 1960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M71 L=0.15 W=7 nf=2}
N 220.0 1230.0 240.0 1230.0 {lab=store}
C {lab_pin.sym} 240.0 1230.0 0 0 {name=l414 sig_type=std_logic lab=store}
N 180.0 1200.0 160.0 1200.0 {lab=hi_pass_n}
C {lab_pin.sym} 160.0 1200.0 0 0 {name=l416 sig_type=std_logic lab=hi_pass_n}
N 220.0 1170.0 240.0 1170.0 {lab=hi_pull}
C {lab_pin.sym} 240.0 1170.0 0 0 {name=l418 sig_type=std_logic lab=hi_pull}
N 220.0 1200.0 240.0 1200.0 {lab=vdd}
C {lab_pin.sym} 240.0 1200.0 0 0 {name=l420 sig_type=std_logic lab=vdd}
T {pass wider than data, 2 fingers} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1200 0 0 {name=M72 L=0.15 W=3 nf=2 model=nfet_01v8_lvt}
N 480.0 1170.0 500.0 1170.0 {lab=store}
C {lab_pin.sym} 500.0 1170.0 0 0 {name=l424 sig_type=std_logic lab=store}
N 440.0 1200.0 420.0 1200.0 {lab=hi_pass}
C {lab_pin.sym} 420.0 1200.0 0 0 {name=l426 sig_type=std_logic lab=hi_pass}
N 480.0 1230.0 500.0 1230.0 {lab=hi_down}
C {lab_pin.sym} 500.0 1230.0 0 0 {name=l428 sig_type=std_logic lab=hi_down}
N 480.0 1200.0 500.0 1200.0 {lab=vss}
C {lab_pin.sym} 500.0 1200.0 0 0 {name=l430 sig_type=std_logic lab=vss}
T {low vt for the dfe loop} 400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=M73 L=0.15 W=2.2 nf=1 model=nfet_01v8_lvt}
N 740.0 1170.0 760.0 1170.0 {lab=hi_down}
C {lab_pin.sym} 760.0 1170.0 0 0 {name=l434 sig_type=std_logic lab=hi_down}
N 700.0 1200.0 680.0 1200.0 {lab=q_hi}
C {lab_pin.sym} 680.0 1200.0 0 0 {name=l436 sig_type=std_logic lab=q_hi}
N 740.0 1230.0 760.0 1230.0 {lab=vss}
C {lab_pin.sym} 760.0 1230.0 0 0 {name=l438 sig_type=std_logic lab=vss}
N 740.0 1200.0 760.0 1200.0 {lab=vss}
C {lab_pin.sym} 760.0 1200.0 0 0 {name=l440 sig_type=std_logic lab=vss}
T {low vt for the dfe loop} 660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=M74 L=0.15 W=5.5 nf=1}
N 1000.0 1230.0 1020.0 1230.0 {lab=lo_pull}
C {lab_pin.sym} 1020.0 1230.0 0 0 {name=l444 sig_type=std_logic lab=lo_pull}
N 960.0 1200.0 940.0 1200.0 {lab=q_lo}
C {lab_pin.sym} 940.0 1200.0 0 0 {name=l446 sig_type=std_logic lab=q_lo}
N 1000.0 1170.0 1020.0 1170.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1170.0 0 0 {name=l448 sig_type=std_logic lab=vdd}
N 1000.0 1200.0 1020.0 1200.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1200.0 0 0 {name=l450 sig_type=std_logic lab=vdd}
T {data, stack of 2} 920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=M75 L=0.15 W=7 nf=2}
N 1260.0 1230.0 1280.0 1230.0 {lab=store}
C {lab_pin.sym} 1280.0 1230.0 0 0 {name=l454 sig_type=std_logic lab=store}
N 1220.0 1200.0 1200.0 1200.0 {lab=lo_pass_n}
C {lab_pin.sym} 1200.0 1200.0 0 0 {name=l456 sig_type=std_logic lab=lo_pass_n}
N 1260.0 1170.0 1280.0 1170.0 {lab=lo_pull}
C {lab_pin.sym} 1280.0 1170.0 0 0 {name=l458 sig_type=std_logic lab=lo_pull}
N 1260.0 1200.0 1280.0 1200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 1200.0 0 0 {name=l460 sig_type=std_logic lab=vdd}
T {pass wider than data, 2 fingers} 1180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=M76 L=0.15 W=3 nf=2 model=nfet_01v8_lvt}
N 1520.0 1170.0 1540.0 1170.0 {lab=store}
C {lab_pin.sym} 1540.0 1170.0 0 0 {name=l464 sig_type=std_logic lab=store}
N 1480.0 1200.0 1460.0 1200.0 {lab=lo_pass}
C {lab_pin.sym} 1460.0 1200.0 0 0 {name=l466 sig_type=std_logic lab=lo_pass}
N 1520.0 1230.0 1540.0 1230.0 {lab=lo_down}
C {lab_pin.sym} 1540.0 1230.0 0 0 {name=l468 sig_type=std_logic lab=lo_down}
N 1520.0 1200.0 1540.0 1200.0 {lab=vss}
C {lab_pin.sym} 1540.0 1200.0 0 0 {name=l470 sig_type=std_logic lab=vss}
T {low vt for the dfe loop} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1200 0 0 {name=M77 L=0.15 W=2.2 nf=1 model=nfet_01v8_lvt}
N 1780.0 1170.0 1800.0 1170.0 {lab=lo_down}
C {lab_pin.sym} 1800.0 1170.0 0 0 {name=l474 sig_type=std_logic lab=lo_down}
N 1740.0 1200.0 1720.0 1200.0 {lab=q_lo}
C {lab_pin.sym} 1720.0 1200.0 0 0 {name=l476 sig_type=std_logic lab=q_lo}
N 1780.0 1230.0 1800.0 1230.0 {lab=vss}
C {lab_pin.sym} 1800.0 1230.0 0 0 {name=l478 sig_type=std_logic lab=vss}
N 1780.0 1200.0 1800.0 1200.0 {lab=vss}
C {lab_pin.sym} 1800.0 1200.0 0 0 {name=l480 sig_type=std_logic lab=vss}
T {low vt for the dfe loop} 1700 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=M78p L=0.15 W=4 nf=2}
N 2040.0 1230.0 2060.0 1230.0 {lab=d}
C {lab_pin.sym} 2060.0 1230.0 0 0 {name=l484 sig_type=std_logic lab=d}
N 2000.0 1200.0 1980.0 1200.0 {lab=store}
C {lab_pin.sym} 1980.0 1200.0 0 0 {name=l486 sig_type=std_logic lab=store}
N 2040.0 1170.0 2060.0 1170.0 {lab=vdd}
C {lab_pin.sym} 2060.0 1170.0 0 0 {name=l488 sig_type=std_logic lab=vdd}
N 2040.0 1200.0 2060.0 1200.0 {lab=vdd}
C {lab_pin.sym} 2060.0 1200.0 0 0 {name=l490 sig_type=std_logic lab=vdd}
T {drives 15 fF of sel and demux} 1960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=M78n L=0.15 W=2 nf=2 model=nfet_01v8_lvt}
N 220.0 1370.0 240.0 1370.0 {lab=d}
C {lab_pin.sym} 240.0 1370.0 0 0 {name=l494 sig_type=std_logic lab=d}
N 180.0 1400.0 160.0 1400.0 {lab=store}
C {lab_pin.sym} 160.0 1400.0 0 0 {name=l496 sig_type=std_logic lab=store}
N 220.0 1430.0 240.0 1430.0 {lab=vss}
C {lab_pin.sym} 240.0 1430.0 0 0 {name=l498 sig_type=std_logic lab=vss}
N 220.0 1400.0 240.0 1400.0 {lab=vss}
C {lab_pin.sym} 240.0 1400.0 0 0 {name=l500 sig_type=std_logic lab=vss}
T {drives 15 fF of sel and demux} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=M80 L=0.15 W=0.42 nf=1}
N 480.0 1430.0 500.0 1430.0 {lab=keep_pull}
C {lab_pin.sym} 500.0 1430.0 0 0 {name=l504 sig_type=std_logic lab=keep_pull}
N 440.0 1400.0 420.0 1400.0 {lab=d}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l506 sig_type=std_logic lab=d}
N 480.0 1370.0 500.0 1370.0 {lab=vdd}
C {lab_pin.sym} 500.0 1370.0 0 0 {name=l508 sig_type=std_logic lab=vdd}
N 480.0 1400.0 500.0 1400.0 {lab=vdd}
C {lab_pin.sym} 500.0 1400.0 0 0 {name=l510 sig_type=std_logic lab=vdd}
T {weak keeper, minimum} 400 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M81 L=0.15 W=0.42 nf=1}
N 740.0 1430.0 760.0 1430.0 {lab=store}
C {lab_pin.sym} 760.0 1430.0 0 0 {name=l514 sig_type=std_logic lab=store}
N 700.0 1400.0 680.0 1400.0 {lab=enable}
C {lab_pin.sym} 680.0 1400.0 0 0 {name=l516 sig_type=std_logic lab=enable}
N 740.0 1370.0 760.0 1370.0 {lab=keep_pull}
C {lab_pin.sym} 760.0 1370.0 0 0 {name=l518 sig_type=std_logic lab=keep_pull}
N 740.0 1400.0 760.0 1400.0 {lab=vdd}
C {lab_pin.sym} 760.0 1400.0 0 0 {name=l520 sig_type=std_logic lab=vdd}
T {off while open, minimum} 660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=M82 L=0.15 W=0.42 nf=1}
N 1000.0 1370.0 1020.0 1370.0 {lab=store}
C {lab_pin.sym} 1020.0 1370.0 0 0 {name=l524 sig_type=std_logic lab=store}
N 960.0 1400.0 940.0 1400.0 {lab=enable_n}
C {lab_pin.sym} 940.0 1400.0 0 0 {name=l526 sig_type=std_logic lab=enable_n}
N 1000.0 1430.0 1020.0 1430.0 {lab=keep_down}
C {lab_pin.sym} 1020.0 1430.0 0 0 {name=l528 sig_type=std_logic lab=keep_down}
N 1000.0 1400.0 1020.0 1400.0 {lab=vss}
C {lab_pin.sym} 1020.0 1400.0 0 0 {name=l530 sig_type=std_logic lab=vss}
T {off while open, minimum} 920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=M83 L=0.15 W=0.42 nf=1}
N 1260.0 1370.0 1280.0 1370.0 {lab=keep_down}
C {lab_pin.sym} 1280.0 1370.0 0 0 {name=l534 sig_type=std_logic lab=keep_down}
N 1220.0 1400.0 1200.0 1400.0 {lab=d}
C {lab_pin.sym} 1200.0 1400.0 0 0 {name=l536 sig_type=std_logic lab=d}
N 1260.0 1430.0 1280.0 1430.0 {lab=vss}
C {lab_pin.sym} 1280.0 1430.0 0 0 {name=l538 sig_type=std_logic lab=vss}
N 1260.0 1400.0 1280.0 1400.0 {lab=vss}
C {lab_pin.sym} 1280.0 1400.0 0 0 {name=l540 sig_type=std_logic lab=vss}
T {weak keeper, minimum} 1180 1450 0 0 0.2 0.2 {}
T {enable is sized to track hi_pass and lo_pass, so it marks the latch window for probing} 140 1600 0 0 0.3 0.3 {}

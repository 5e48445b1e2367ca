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
C {capa.sym} 1760 600 0 0 {name=Cwire_enable m=1 value=2f}
N 1760.0 570.0 1760.0 550.0 {lab=enable}
C {lab_pin.sym} 1760.0 550.0 0 0 {name=l238 sig_type=std_logic lab=enable}
N 1760.0 630.0 1760.0 650.0 {lab=vss}
C {lab_pin.sym} 1760.0 650.0 0 0 {name=l240 sig_type=std_logic lab=vss}
T {wire, 20 um of metal} 1700 650 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2460.0 0 0 {name=Mpass_n_hi L=0.15 W=3 nf=1}
N 220.0 2430.0 240.0 2430.0 {lab=d}
C {lab_pin.sym} 240.0 2430.0 0 0 {name=l541 sig_type=std_logic lab=d}
N 180.0 2460.0 160.0 2460.0 {lab=hi_pass}
C {lab_pin.sym} 160.0 2460.0 0 0 {name=l542 sig_type=std_logic lab=hi_pass}
N 220.0 2490.0 240.0 2490.0 {lab=q_hi}
C {lab_pin.sym} 240.0 2490.0 0 0 {name=l543 sig_type=std_logic lab=q_hi}
N 220.0 2460.0 240.0 2460.0 {lab=vss}
C {lab_pin.sym} 240.0 2460.0 0 0 {name=l544 sig_type=std_logic lab=vss}
T {q drives d, no gate between} 140 2510.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2460.0 0 0 {name=Mpass_p_hi L=0.15 W=6 nf=1}
N 480.0 2490.0 500.0 2490.0 {lab=d}
C {lab_pin.sym} 500.0 2490.0 0 0 {name=l545 sig_type=std_logic lab=d}
N 440.0 2460.0 420.0 2460.0 {lab=hi_pass_n}
C {lab_pin.sym} 420.0 2460.0 0 0 {name=l546 sig_type=std_logic lab=hi_pass_n}
N 480.0 2430.0 500.0 2430.0 {lab=q_hi}
C {lab_pin.sym} 500.0 2430.0 0 0 {name=l547 sig_type=std_logic lab=q_hi}
N 480.0 2460.0 500.0 2460.0 {lab=vdd}
C {lab_pin.sym} 500.0 2460.0 0 0 {name=l548 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2460.0 0 0 {name=Mpass_n_lo L=0.15 W=3 nf=1}
N 740.0 2430.0 760.0 2430.0 {lab=d}
C {lab_pin.sym} 760.0 2430.0 0 0 {name=l549 sig_type=std_logic lab=d}
N 700.0 2460.0 680.0 2460.0 {lab=lo_pass}
C {lab_pin.sym} 680.0 2460.0 0 0 {name=l550 sig_type=std_logic lab=lo_pass}
N 740.0 2490.0 760.0 2490.0 {lab=q_lo}
C {lab_pin.sym} 760.0 2490.0 0 0 {name=l551 sig_type=std_logic lab=q_lo}
N 740.0 2460.0 760.0 2460.0 {lab=vss}
C {lab_pin.sym} 760.0 2460.0 0 0 {name=l552 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2460.0 0 0 {name=Mpass_p_lo L=0.15 W=6 nf=1}
N 1000.0 2490.0 1020.0 2490.0 {lab=d}
C {lab_pin.sym} 1020.0 2490.0 0 0 {name=l553 sig_type=std_logic lab=d}
N 960.0 2460.0 940.0 2460.0 {lab=lo_pass_n}
C {lab_pin.sym} 940.0 2460.0 0 0 {name=l554 sig_type=std_logic lab=lo_pass_n}
N 1000.0 2430.0 1020.0 2430.0 {lab=q_lo}
C {lab_pin.sym} 1020.0 2430.0 0 0 {name=l555 sig_type=std_logic lab=q_lo}
N 1000.0 2460.0 1020.0 2460.0 {lab=vdd}
C {lab_pin.sym} 1020.0 2460.0 0 0 {name=l556 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2460.0 0 0 {name=Mhold_p L=0.15 W=2 nf=1}
N 1260.0 2490.0 1280.0 2490.0 {lab=d_bar}
C {lab_pin.sym} 1280.0 2490.0 0 0 {name=l557 sig_type=std_logic lab=d_bar}
N 1220.0 2460.0 1200.0 2460.0 {lab=d}
C {lab_pin.sym} 1200.0 2460.0 0 0 {name=l558 sig_type=std_logic lab=d}
N 1260.0 2430.0 1280.0 2430.0 {lab=vdd}
C {lab_pin.sym} 1280.0 2430.0 0 0 {name=l559 sig_type=std_logic lab=vdd}
N 1260.0 2460.0 1280.0 2460.0 {lab=vdd}
C {lab_pin.sym} 1280.0 2460.0 0 0 {name=l560 sig_type=std_logic lab=vdd}
T {feedback inverter, 2 um turns d_bar sooner} 1180 2510.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2460.0 0 0 {name=Mhold_n L=0.15 W=1 nf=1}
N 1520.0 2430.0 1540.0 2430.0 {lab=d_bar}
C {lab_pin.sym} 1540.0 2430.0 0 0 {name=l561 sig_type=std_logic lab=d_bar}
N 1480.0 2460.0 1460.0 2460.0 {lab=d}
C {lab_pin.sym} 1460.0 2460.0 0 0 {name=l562 sig_type=std_logic lab=d}
N 1520.0 2490.0 1540.0 2490.0 {lab=vss}
C {lab_pin.sym} 1540.0 2490.0 0 0 {name=l563 sig_type=std_logic lab=vss}
N 1520.0 2460.0 1540.0 2460.0 {lab=vss}
C {lab_pin.sym} 1540.0 2460.0 0 0 {name=l564 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2460.0 0 0 {name=Mkeep_p_bar L=0.15 W=1.5 nf=1}
N 1780.0 2490.0 1800.0 2490.0 {lab=keep_pull}
C {lab_pin.sym} 1800.0 2490.0 0 0 {name=l565 sig_type=std_logic lab=keep_pull}
N 1740.0 2460.0 1720.0 2460.0 {lab=d_bar}
C {lab_pin.sym} 1720.0 2460.0 0 0 {name=l566 sig_type=std_logic lab=d_bar}
N 1780.0 2430.0 1800.0 2430.0 {lab=vdd}
C {lab_pin.sym} 1800.0 2430.0 0 0 {name=l567 sig_type=std_logic lab=vdd}
N 1780.0 2460.0 1800.0 2460.0 {lab=vdd}
C {lab_pin.sym} 1800.0 2460.0 0 0 {name=l568 sig_type=std_logic lab=vdd}
T {holds d while closed, small so a late d wins sooner} 1700 2510.0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2460.0 0 0 {name=Mkeep_p L=0.15 W=1.5 nf=1}
N 2040.0 2490.0 2060.0 2490.0 {lab=d}
C {lab_pin.sym} 2060.0 2490.0 0 0 {name=l569 sig_type=std_logic lab=d}
N 2000.0 2460.0 1980.0 2460.0 {lab=enable}
C {lab_pin.sym} 1980.0 2460.0 0 0 {name=l570 sig_type=std_logic lab=enable}
N 2040.0 2430.0 2060.0 2430.0 {lab=keep_pull}
C {lab_pin.sym} 2060.0 2430.0 0 0 {name=l571 sig_type=std_logic lab=keep_pull}
N 2040.0 2460.0 2060.0 2460.0 {lab=vdd}
C {lab_pin.sym} 2060.0 2460.0 0 0 {name=l572 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2660.0 0 0 {name=Mkeep_n L=0.15 W=0.75 nf=1}
T {half width, pulls a late rising d back less} 140 2710.0 0 0 0.2 0.2 {}
N 220.0 2630.0 240.0 2630.0 {lab=d}
C {lab_pin.sym} 240.0 2630.0 0 0 {name=l573 sig_type=std_logic lab=d}
N 180.0 2660.0 160.0 2660.0 {lab=enable_n}
C {lab_pin.sym} 160.0 2660.0 0 0 {name=l574 sig_type=std_logic lab=enable_n}
N 220.0 2690.0 240.0 2690.0 {lab=keep_down}
C {lab_pin.sym} 240.0 2690.0 0 0 {name=l575 sig_type=std_logic lab=keep_down}
N 220.0 2660.0 240.0 2660.0 {lab=vss}
C {lab_pin.sym} 240.0 2660.0 0 0 {name=l576 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2660.0 0 0 {name=Mkeep_n_bar L=0.15 W=0.75 nf=1}
N 480.0 2630.0 500.0 2630.0 {lab=keep_down}
C {lab_pin.sym} 500.0 2630.0 0 0 {name=l577 sig_type=std_logic lab=keep_down}
N 440.0 2660.0 420.0 2660.0 {lab=d_bar}
C {lab_pin.sym} 420.0 2660.0 0 0 {name=l578 sig_type=std_logic lab=d_bar}
N 480.0 2690.0 500.0 2690.0 {lab=vss}
C {lab_pin.sym} 500.0 2690.0 0 0 {name=l579 sig_type=std_logic lab=vss}
N 480.0 2660.0 500.0 2660.0 {lab=vss}
C {lab_pin.sym} 500.0 2660.0 0 0 {name=l580 sig_type=std_logic lab=vss}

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
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3p L=0.15 W=0.84 nf=1}
N 740.0 230.0 760.0 230.0 {lab=force_val_n}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l37 sig_type=std_logic lab=force_val_n}
N 700.0 200.0 680.0 200.0 {lab=force_val}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l39 sig_type=std_logic lab=force_val}
N 740.0 170.0 760.0 170.0 {lab=vdd}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 740.0 200.0 760.0 200.0 {lab=vdd}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {minimum, static level} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M3n L=0.15 W=0.42 nf=1}
N 1000.0 170.0 1020.0 170.0 {lab=force_val_n}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l47 sig_type=std_logic lab=force_val_n}
N 960.0 200.0 940.0 200.0 {lab=force_val}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l49 sig_type=std_logic lab=force_val}
N 1000.0 230.0 1020.0 230.0 {lab=vss}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l51 sig_type=std_logic lab=vss}
N 1000.0 200.0 1020.0 200.0 {lab=vss}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=0.84 nf=1}
N 1260.0 230.0 1280.0 230.0 {lab=force_stack}
C {lab_pin.sym} 1280.0 230.0 0 0 {name=l56 sig_type=std_logic lab=force_stack}
N 1220.0 200.0 1200.0 200.0 {lab=force_off}
C {lab_pin.sym} 1200.0 200.0 0 0 {name=l58 sig_type=std_logic lab=force_off}
N 1260.0 170.0 1280.0 170.0 {lab=vdd}
C {lab_pin.sym} 1280.0 170.0 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 1260.0 200.0 1280.0 200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 200.0 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {force_high nor, minimum} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=0.84 nf=1}
N 1520.0 230.0 1540.0 230.0 {lab=force_high}
C {lab_pin.sym} 1540.0 230.0 0 0 {name=l66 sig_type=std_logic lab=force_high}
N 1480.0 200.0 1460.0 200.0 {lab=force_val_n}
C {lab_pin.sym} 1460.0 200.0 0 0 {name=l68 sig_type=std_logic lab=force_val_n}
N 1520.0 170.0 1540.0 170.0 {lab=force_stack}
C {lab_pin.sym} 1540.0 170.0 0 0 {name=l70 sig_type=std_logic lab=force_stack}
N 1520.0 200.0 1540.0 200.0 {lab=vdd}
C {lab_pin.sym} 1540.0 200.0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M7 L=0.15 W=0.42 nf=1}
N 1780.0 170.0 1800.0 170.0 {lab=force_high}
C {lab_pin.sym} 1800.0 170.0 0 0 {name=l75 sig_type=std_logic lab=force_high}
N 1740.0 200.0 1720.0 200.0 {lab=force_off}
C {lab_pin.sym} 1720.0 200.0 0 0 {name=l77 sig_type=std_logic lab=force_off}
N 1780.0 230.0 1800.0 230.0 {lab=vss}
C {lab_pin.sym} 1800.0 230.0 0 0 {name=l79 sig_type=std_logic lab=vss}
N 1780.0 200.0 1800.0 200.0 {lab=vss}
C {lab_pin.sym} 1800.0 200.0 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M8 L=0.15 W=0.42 nf=1}
N 2040.0 170.0 2060.0 170.0 {lab=force_high}
C {lab_pin.sym} 2060.0 170.0 0 0 {name=l84 sig_type=std_logic lab=force_high}
N 2000.0 200.0 1980.0 200.0 {lab=force_val_n}
C {lab_pin.sym} 1980.0 200.0 0 0 {name=l86 sig_type=std_logic lab=force_val_n}
N 2040.0 230.0 2060.0 230.0 {lab=vss}
C {lab_pin.sym} 2060.0 230.0 0 0 {name=l88 sig_type=std_logic lab=vss}
N 2040.0 200.0 2060.0 200.0 {lab=vss}
C {lab_pin.sym} 2060.0 200.0 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=1 nf=1}
N 220.0 370.0 240.0 370.0 {lab=select_n}
C {lab_pin.sym} 240.0 370.0 0 0 {name=l93 sig_type=std_logic lab=select_n}
N 180.0 400.0 160.0 400.0 {lab=sel}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l95 sig_type=std_logic lab=sel}
N 220.0 430.0 240.0 430.0 {lab=select_stack}
C {lab_pin.sym} 240.0 430.0 0 0 {name=l97 sig_type=std_logic lab=select_stack}
N 220.0 400.0 240.0 400.0 {lab=vss}
C {lab_pin.sym} 240.0 400.0 0 0 {name=l99 sig_type=std_logic lab=vss}
T {sel first, 2x for the stack} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M11 L=0.15 W=1 nf=1}
N 480.0 370.0 500.0 370.0 {lab=select_stack}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l103 sig_type=std_logic lab=select_stack}
N 440.0 400.0 420.0 400.0 {lab=force_off}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l105 sig_type=std_logic lab=force_off}
N 480.0 430.0 500.0 430.0 {lab=vss}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l107 sig_type=std_logic lab=vss}
N 480.0 400.0 500.0 400.0 {lab=vss}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M12 L=0.15 W=0.5 nf=1}
N 740.0 370.0 760.0 370.0 {lab=select_n}
C {lab_pin.sym} 760.0 370.0 0 0 {name=l112 sig_type=std_logic lab=select_n}
N 700.0 400.0 680.0 400.0 {lab=force_high}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l114 sig_type=std_logic lab=force_high}
N 740.0 430.0 760.0 430.0 {lab=vss}
C {lab_pin.sym} 760.0 430.0 0 0 {name=l116 sig_type=std_logic lab=vss}
N 740.0 400.0 760.0 400.0 {lab=vss}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l118 sig_type=std_logic lab=vss}
T {static, half width} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M13 L=0.15 W=2 nf=1}
N 1000.0 430.0 1020.0 430.0 {lab=select_pull}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l122 sig_type=std_logic lab=select_pull}
N 960.0 400.0 940.0 400.0 {lab=sel}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l124 sig_type=std_logic lab=sel}
N 1000.0 370.0 1020.0 370.0 {lab=vdd}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l126 sig_type=std_logic lab=vdd}
N 1000.0 400.0 1020.0 400.0 {lab=vdd}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {2x nmos for equal edges} 920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M14 L=0.15 W=2 nf=1}
N 1260.0 430.0 1280.0 430.0 {lab=select_pull}
C {lab_pin.sym} 1280.0 430.0 0 0 {name=l132 sig_type=std_logic lab=select_pull}
N 1220.0 400.0 1200.0 400.0 {lab=force_off}
C {lab_pin.sym} 1200.0 400.0 0 0 {name=l134 sig_type=std_logic lab=force_off}
N 1260.0 370.0 1280.0 370.0 {lab=vdd}
C {lab_pin.sym} 1280.0 370.0 0 0 {name=l136 sig_type=std_logic lab=vdd}
N 1260.0 400.0 1280.0 400.0 {lab=vdd}
C {lab_pin.sym} 1280.0 400.0 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M15 L=0.15 W=2 nf=1}
N 1520.0 430.0 1540.0 430.0 {lab=select_n}
C {lab_pin.sym} 1540.0 430.0 0 0 {name=l141 sig_type=std_logic lab=select_n}
N 1480.0 400.0 1460.0 400.0 {lab=force_high}
C {lab_pin.sym} 1460.0 400.0 0 0 {name=l143 sig_type=std_logic lab=force_high}
N 1520.0 370.0 1540.0 370.0 {lab=select_pull}
C {lab_pin.sym} 1540.0 370.0 0 0 {name=l145 sig_type=std_logic lab=select_pull}
N 1520.0 400.0 1540.0 400.0 {lab=vdd}
C {lab_pin.sym} 1540.0 400.0 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=M16p L=0.15 W=2 nf=1}
N 1780.0 430.0 1800.0 430.0 {lab=select}
C {lab_pin.sym} 1800.0 430.0 0 0 {name=l150 sig_type=std_logic lab=select}
N 1740.0 400.0 1720.0 400.0 {lab=select_n}
C {lab_pin.sym} 1720.0 400.0 0 0 {name=l152 sig_type=std_logic lab=select_n}
N 1780.0 370.0 1800.0 370.0 {lab=vdd}
C {lab_pin.sym} 1800.0 370.0 0 0 {name=l154 sig_type=std_logic lab=vdd}
N 1780.0 400.0 1800.0 400.0 {lab=vdd}
C {lab_pin.sym} 1800.0 400.0 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {select buffer} 1700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M16n L=0.15 W=1 nf=1}
N 2040.0 370.0 2060.0 370.0 {lab=select}
C {lab_pin.sym} 2060.0 370.0 0 0 {name=l160 sig_type=std_logic lab=select}
N 2000.0 400.0 1980.0 400.0 {lab=select_n}
C {lab_pin.sym} 1980.0 400.0 0 0 {name=l162 sig_type=std_logic lab=select_n}
N 2040.0 430.0 2060.0 430.0 {lab=vss}
C {lab_pin.sym} 2060.0 430.0 0 0 {name=l164 sig_type=std_logic lab=vss}
N 2040.0 400.0 2060.0 400.0 {lab=vss}
C {lab_pin.sym} 2060.0 400.0 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M20 L=0.15 W=1.5 nf=1}
N 220.0 570.0 240.0 570.0 {lab=mux}
C {lab_pin.sym} 240.0 570.0 0 0 {name=l169 sig_type=std_logic lab=mux}
N 180.0 600.0 160.0 600.0 {lab=select}
C {lab_pin.sym} 160.0 600.0 0 0 {name=l171 sig_type=std_logic lab=select}
N 220.0 630.0 240.0 630.0 {lab=q_hi}
C {lab_pin.sym} 240.0 630.0 0 0 {name=l173 sig_type=std_logic lab=q_hi}
N 220.0 600.0 240.0 600.0 {lab=vss}
C {lab_pin.sym} 240.0 600.0 0 0 {name=l175 sig_type=std_logic lab=vss}
T {pass gate, select long settled} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M21 L=0.15 W=1.5 nf=1}
N 480.0 630.0 500.0 630.0 {lab=mux}
C {lab_pin.sym} 500.0 630.0 0 0 {name=l179 sig_type=std_logic lab=mux}
N 440.0 600.0 420.0 600.0 {lab=select_n}
C {lab_pin.sym} 420.0 600.0 0 0 {name=l181 sig_type=std_logic lab=select_n}
N 480.0 570.0 500.0 570.0 {lab=q_hi}
C {lab_pin.sym} 500.0 570.0 0 0 {name=l183 sig_type=std_logic lab=q_hi}
N 480.0 600.0 500.0 600.0 {lab=vdd}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M22 L=0.15 W=1.5 nf=1}
N 740.0 570.0 760.0 570.0 {lab=mux}
C {lab_pin.sym} 760.0 570.0 0 0 {name=l188 sig_type=std_logic lab=mux}
N 700.0 600.0 680.0 600.0 {lab=select_n}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l190 sig_type=std_logic lab=select_n}
N 740.0 630.0 760.0 630.0 {lab=q_lo}
C {lab_pin.sym} 760.0 630.0 0 0 {name=l192 sig_type=std_logic lab=q_lo}
N 740.0 600.0 760.0 600.0 {lab=vss}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M23 L=0.15 W=1.5 nf=1}
N 1000.0 630.0 1020.0 630.0 {lab=mux}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l197 sig_type=std_logic lab=mux}
N 960.0 600.0 940.0 600.0 {lab=select}
C {lab_pin.sym} 940.0 600.0 0 0 {name=l199 sig_type=std_logic lab=select}
N 1000.0 570.0 1020.0 570.0 {lab=q_lo}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l201 sig_type=std_logic lab=q_lo}
N 1000.0 600.0 1020.0 600.0 {lab=vdd}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M24p L=0.15 W=3 nf=1}
N 1260.0 630.0 1280.0 630.0 {lab=mux_n}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l206 sig_type=std_logic lab=mux_n}
N 1220.0 600.0 1200.0 600.0 {lab=mux}
C {lab_pin.sym} 1200.0 600.0 0 0 {name=l208 sig_type=std_logic lab=mux}
N 1260.0 570.0 1280.0 570.0 {lab=vdd}
C {lab_pin.sym} 1280.0 570.0 0 0 {name=l210 sig_type=std_logic lab=vdd}
N 1260.0 600.0 1280.0 600.0 {lab=vdd}
C {lab_pin.sym} 1280.0 600.0 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {restores the slicer edge} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M24n L=0.15 W=1.5 nf=1}
N 1520.0 570.0 1540.0 570.0 {lab=mux_n}
C {lab_pin.sym} 1540.0 570.0 0 0 {name=l216 sig_type=std_logic lab=mux_n}
N 1480.0 600.0 1460.0 600.0 {lab=mux}
C {lab_pin.sym} 1460.0 600.0 0 0 {name=l218 sig_type=std_logic lab=mux}
N 1520.0 630.0 1540.0 630.0 {lab=vss}
C {lab_pin.sym} 1540.0 630.0 0 0 {name=l220 sig_type=std_logic lab=vss}
N 1520.0 600.0 1540.0 600.0 {lab=vss}
C {lab_pin.sym} 1540.0 600.0 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=M30 L=0.15 W=2 nf=1}
N 1780.0 570.0 1800.0 570.0 {lab=enable_n}
C {lab_pin.sym} 1800.0 570.0 0 0 {name=l225 sig_type=std_logic lab=enable_n}
N 1740.0 600.0 1720.0 600.0 {lab=clk_d}
C {lab_pin.sym} 1720.0 600.0 0 0 {name=l227 sig_type=std_logic lab=clk_d}
N 1780.0 630.0 1800.0 630.0 {lab=enable_stack}
C {lab_pin.sym} 1800.0 630.0 0 0 {name=l229 sig_type=std_logic lab=enable_stack}
N 1780.0 600.0 1800.0 600.0 {lab=vss}
C {lab_pin.sym} 1800.0 600.0 0 0 {name=l231 sig_type=std_logic lab=vss}
T {clk_d opens, next to output} 1700 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M31 L=0.15 W=2 nf=1}
N 2040.0 570.0 2060.0 570.0 {lab=enable_stack}
C {lab_pin.sym} 2060.0 570.0 0 0 {name=l235 sig_type=std_logic lab=enable_stack}
N 2000.0 600.0 1980.0 600.0 {lab=clk}
C {lab_pin.sym} 1980.0 600.0 0 0 {name=l237 sig_type=std_logic lab=clk}
N 2040.0 630.0 2060.0 630.0 {lab=vss}
C {lab_pin.sym} 2060.0 630.0 0 0 {name=l239 sig_type=std_logic lab=vss}
N 2040.0 600.0 2060.0 600.0 {lab=vss}
C {lab_pin.sym} 2060.0 600.0 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M32 L=0.15 W=4 nf=1}
N 220.0 830.0 240.0 830.0 {lab=enable_n}
C {lab_pin.sym} 240.0 830.0 0 0 {name=l244 sig_type=std_logic lab=enable_n}
N 180.0 800.0 160.0 800.0 {lab=clk}
C {lab_pin.sym} 160.0 800.0 0 0 {name=l246 sig_type=std_logic lab=clk}
N 220.0 770.0 240.0 770.0 {lab=vdd}
C {lab_pin.sym} 240.0 770.0 0 0 {name=l248 sig_type=std_logic lab=vdd}
N 220.0 800.0 240.0 800.0 {lab=vdd}
C {lab_pin.sym} 240.0 800.0 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {clk falling closes the latch} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=M33 L=0.15 W=4 nf=1}
N 480.0 830.0 500.0 830.0 {lab=enable_n}
C {lab_pin.sym} 500.0 830.0 0 0 {name=l254 sig_type=std_logic lab=enable_n}
N 440.0 800.0 420.0 800.0 {lab=clk_d}
C {lab_pin.sym} 420.0 800.0 0 0 {name=l256 sig_type=std_logic lab=clk_d}
N 480.0 770.0 500.0 770.0 {lab=vdd}
C {lab_pin.sym} 500.0 770.0 0 0 {name=l258 sig_type=std_logic lab=vdd}
N 480.0 800.0 500.0 800.0 {lab=vdd}
C {lab_pin.sym} 500.0 800.0 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M34p L=0.15 W=3 nf=1}
N 740.0 830.0 760.0 830.0 {lab=enable}
C {lab_pin.sym} 760.0 830.0 0 0 {name=l263 sig_type=std_logic lab=enable}
N 700.0 800.0 680.0 800.0 {lab=enable_n}
C {lab_pin.sym} 680.0 800.0 0 0 {name=l265 sig_type=std_logic lab=enable_n}
N 740.0 770.0 760.0 770.0 {lab=vdd}
C {lab_pin.sym} 760.0 770.0 0 0 {name=l267 sig_type=std_logic lab=vdd}
N 740.0 800.0 760.0 800.0 {lab=vdd}
C {lab_pin.sym} 760.0 800.0 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {enable driver} 660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M34n L=0.15 W=1.5 nf=1}
N 1000.0 770.0 1020.0 770.0 {lab=enable}
C {lab_pin.sym} 1020.0 770.0 0 0 {name=l273 sig_type=std_logic lab=enable}
N 960.0 800.0 940.0 800.0 {lab=enable_n}
C {lab_pin.sym} 940.0 800.0 0 0 {name=l275 sig_type=std_logic lab=enable_n}
N 1000.0 830.0 1020.0 830.0 {lab=vss}
C {lab_pin.sym} 1020.0 830.0 0 0 {name=l277 sig_type=std_logic lab=vss}
N 1000.0 800.0 1020.0 800.0 {lab=vss}
C {lab_pin.sym} 1020.0 800.0 0 0 {name=l279 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=C2 W=1 L=1 MF=1}
N 1240.0 770.0 1240.0 750.0 {lab=enable}
C {lab_pin.sym} 1240.0 750.0 0 0 {name=l282 sig_type=std_logic lab=enable}
N 1240.0 830.0 1240.0 850.0 {lab=vss}
C {lab_pin.sym} 1240.0 850.0 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire estimate} 1180 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M40 L=0.15 W=1.5 nf=1}
N 1520.0 770.0 1540.0 770.0 {lab=mux_n}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l288 sig_type=std_logic lab=mux_n}
N 1480.0 800.0 1460.0 800.0 {lab=enable}
C {lab_pin.sym} 1460.0 800.0 0 0 {name=l290 sig_type=std_logic lab=enable}
N 1520.0 830.0 1540.0 830.0 {lab=store}
C {lab_pin.sym} 1540.0 830.0 0 0 {name=l292 sig_type=std_logic lab=store}
N 1520.0 800.0 1540.0 800.0 {lab=vss}
C {lab_pin.sym} 1540.0 800.0 0 0 {name=l294 sig_type=std_logic lab=vss}
T {pass gate, sized for the 60 ps budget} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=M41 L=0.15 W=1.5 nf=1}
N 1780.0 830.0 1800.0 830.0 {lab=mux_n}
C {lab_pin.sym} 1800.0 830.0 0 0 {name=l298 sig_type=std_logic lab=mux_n}
N 1740.0 800.0 1720.0 800.0 {lab=enable_n}
C {lab_pin.sym} 1720.0 800.0 0 0 {name=l300 sig_type=std_logic lab=enable_n}
N 1780.0 770.0 1800.0 770.0 {lab=store}
C {lab_pin.sym} 1800.0 770.0 0 0 {name=l302 sig_type=std_logic lab=store}
N 1780.0 800.0 1800.0 800.0 {lab=vdd}
C {lab_pin.sym} 1800.0 800.0 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=M42p L=0.15 W=4 nf=1}
N 2040.0 830.0 2060.0 830.0 {lab=d}
C {lab_pin.sym} 2060.0 830.0 0 0 {name=l307 sig_type=std_logic lab=d}
N 2000.0 800.0 1980.0 800.0 {lab=store}
C {lab_pin.sym} 1980.0 800.0 0 0 {name=l309 sig_type=std_logic lab=store}
N 2040.0 770.0 2060.0 770.0 {lab=vdd}
C {lab_pin.sym} 2060.0 770.0 0 0 {name=l311 sig_type=std_logic lab=vdd}
N 2040.0 800.0 2060.0 800.0 {lab=vdd}
C {lab_pin.sym} 2060.0 800.0 0 0 {name=l313 sig_type=std_logic lab=vdd}
T {drives 15 fF of sel and demux} 1960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M42n L=0.15 W=2 nf=1}
N 220.0 970.0 240.0 970.0 {lab=d}
C {lab_pin.sym} 240.0 970.0 0 0 {name=l317 sig_type=std_logic lab=d}
N 180.0 1000.0 160.0 1000.0 {lab=store}
C {lab_pin.sym} 160.0 1000.0 0 0 {name=l319 sig_type=std_logic lab=store}
N 220.0 1030.0 240.0 1030.0 {lab=vss}
C {lab_pin.sym} 240.0 1030.0 0 0 {name=l321 sig_type=std_logic lab=vss}
N 220.0 1000.0 240.0 1000.0 {lab=vss}
C {lab_pin.sym} 240.0 1000.0 0 0 {name=l323 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=M44 L=0.15 W=0.42 nf=1}
N 480.0 1030.0 500.0 1030.0 {lab=keep_pull}
C {lab_pin.sym} 500.0 1030.0 0 0 {name=l326 sig_type=std_logic lab=keep_pull}
N 440.0 1000.0 420.0 1000.0 {lab=d}
C {lab_pin.sym} 420.0 1000.0 0 0 {name=l328 sig_type=std_logic lab=d}
N 480.0 970.0 500.0 970.0 {lab=vdd}
C {lab_pin.sym} 500.0 970.0 0 0 {name=l330 sig_type=std_logic lab=vdd}
N 480.0 1000.0 500.0 1000.0 {lab=vdd}
C {lab_pin.sym} 500.0 1000.0 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {weak keeper, minimum} 400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M45 L=0.15 W=0.42 nf=1}
N 740.0 1030.0 760.0 1030.0 {lab=store}
C {lab_pin.sym} 760.0 1030.0 0 0 {name=l336 sig_type=std_logic lab=store}
N 700.0 1000.0 680.0 1000.0 {lab=enable}
C {lab_pin.sym} 680.0 1000.0 0 0 {name=l338 sig_type=std_logic lab=enable}
N 740.0 970.0 760.0 970.0 {lab=keep_pull}
C {lab_pin.sym} 760.0 970.0 0 0 {name=l340 sig_type=std_logic lab=keep_pull}
N 740.0 1000.0 760.0 1000.0 {lab=vdd}
C {lab_pin.sym} 760.0 1000.0 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=M46 L=0.15 W=0.42 nf=1}
N 1000.0 970.0 1020.0 970.0 {lab=store}
C {lab_pin.sym} 1020.0 970.0 0 0 {name=l345 sig_type=std_logic lab=store}
N 960.0 1000.0 940.0 1000.0 {lab=enable_n}
C {lab_pin.sym} 940.0 1000.0 0 0 {name=l347 sig_type=std_logic lab=enable_n}
N 1000.0 1030.0 1020.0 1030.0 {lab=keep_down}
C {lab_pin.sym} 1020.0 1030.0 0 0 {name=l349 sig_type=std_logic lab=keep_down}
N 1000.0 1000.0 1020.0 1000.0 {lab=vss}
C {lab_pin.sym} 1020.0 1000.0 0 0 {name=l351 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=M47 L=0.15 W=0.42 nf=1}
N 1260.0 970.0 1280.0 970.0 {lab=keep_down}
C {lab_pin.sym} 1280.0 970.0 0 0 {name=l354 sig_type=std_logic lab=keep_down}
N 1220.0 1000.0 1200.0 1000.0 {lab=d}
C {lab_pin.sym} 1200.0 1000.0 0 0 {name=l356 sig_type=std_logic lab=d}
N 1260.0 1030.0 1280.0 1030.0 {lab=vss}
C {lab_pin.sym} 1280.0 1030.0 0 0 {name=l358 sig_type=std_logic lab=vss}
N 1260.0 1000.0 1280.0 1000.0 {lab=vss}
C {lab_pin.sym} 1280.0 1000.0 0 0 {name=l360 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=cka}
C {opin.sym} -200 120 0 0 {name=p4 lab=ckb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB L=0.5 W=4 nf=1}
N 220.0 230.0 240.0 230.0 {lab=bias}
C {lab_pin.sym} 240.0 230.0 0 0 {name=l14 sig_type=std_logic lab=bias}
N 180.0 200.0 160.0 200.0 {lab=bias}
C {lab_pin.sym} 160.0 200.0 0 0 {name=l16 sig_type=std_logic lab=bias}
N 220.0 170.0 240.0 170.0 {lab=vdd}
C {lab_pin.sym} 240.0 170.0 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 220.0 200.0 240.0 200.0 {lab=vdd}
C {lab_pin.sym} 240.0 200.0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {bias reference, about 40 uA} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 200 0 0 {name=RB L=10 mult=1}
N 460.0 230.0 460.0 250.0 {lab=vss}
C {lab_pin.sym} 460.0 250.0 0 0 {name=l24 sig_type=std_logic lab=vss}
N 460.0 170.0 460.0 150.0 {lab=bias}
C {lab_pin.sym} 460.0 150.0 0 0 {name=l26 sig_type=std_logic lab=bias}
N 440.0 200.0 420.0 200.0 {lab=vss}
C {lab_pin.sym} 420.0 200.0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {about 10.6 kohm} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MTa L=0.5 W=192 nf=1}
N 740.0 230.0 760.0 230.0 {lab=tail_a}
C {lab_pin.sym} 760.0 230.0 0 0 {name=l32 sig_type=std_logic lab=tail_a}
N 700.0 200.0 680.0 200.0 {lab=bias}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l34 sig_type=std_logic lab=bias}
N 740.0 170.0 760.0 170.0 {lab=vdd}
C {lab_pin.sym} 760.0 170.0 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 740.0 200.0 760.0 200.0 {lab=vdd}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {tail, 48x the reference. With less current the converter slews, and its duty spreads under mismatch.} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MPa L=0.15 W=192 nf=32}
N 1000.0 230.0 1020.0 230.0 {lab=diode_a}
C {lab_pin.sym} 1020.0 230.0 0 0 {name=l42 sig_type=std_logic lab=diode_a}
N 960.0 200.0 940.0 200.0 {lab=inp}
C {lab_pin.sym} 940.0 200.0 0 0 {name=l44 sig_type=std_logic lab=inp}
N 1000.0 170.0 1020.0 170.0 {lab=tail_a}
C {lab_pin.sym} 1020.0 170.0 0 0 {name=l46 sig_type=std_logic lab=tail_a}
N 1000.0 200.0 1020.0 200.0 {lab=vdd}
C {lab_pin.sym} 1020.0 200.0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {body on vdd keeps the pair saturated at 0.1 V} 920 250 0 0 0.2 0.2 {}
T {wide pair for low offset} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MMa L=0.15 W=192 nf=32}
N 1260.0 230.0 1280.0 230.0 {lab=y_a}
C {lab_pin.sym} 1280.0 230.0 0 0 {name=l52 sig_type=std_logic lab=y_a}
N 1220.0 200.0 1200.0 200.0 {lab=inn}
C {lab_pin.sym} 1200.0 200.0 0 0 {name=l54 sig_type=std_logic lab=inn}
N 1260.0 170.0 1280.0 170.0 {lab=tail_a}
C {lab_pin.sym} 1280.0 170.0 0 0 {name=l56 sig_type=std_logic lab=tail_a}
N 1260.0 200.0 1280.0 200.0 {lab=vdd}
C {lab_pin.sym} 1280.0 200.0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MDa L=0.3 W=32 nf=1}
N 1520.0 170.0 1540.0 170.0 {lab=diode_a}
C {lab_pin.sym} 1540.0 170.0 0 0 {name=l61 sig_type=std_logic lab=diode_a}
N 1480.0 200.0 1460.0 200.0 {lab=diode_a}
C {lab_pin.sym} 1460.0 200.0 0 0 {name=l63 sig_type=std_logic lab=diode_a}
N 1520.0 230.0 1540.0 230.0 {lab=vss}
C {lab_pin.sym} 1540.0 230.0 0 0 {name=l65 sig_type=std_logic lab=vss}
N 1520.0 200.0 1540.0 200.0 {lab=vss}
C {lab_pin.sym} 1540.0 200.0 0 0 {name=l67 sig_type=std_logic lab=vss}
T {lvt mirror for pair headroom} 1440 250 0 0 0.2 0.2 {}
T {a wider mirror slows the converter} 1700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=MOa L=0.3 W=32 nf=1}
N 1780.0 170.0 1800.0 170.0 {lab=y_a}
C {lab_pin.sym} 1800.0 170.0 0 0 {name=l71 sig_type=std_logic lab=y_a}
N 1740.0 200.0 1720.0 200.0 {lab=diode_a}
C {lab_pin.sym} 1720.0 200.0 0 0 {name=l73 sig_type=std_logic lab=diode_a}
N 1780.0 230.0 1800.0 230.0 {lab=vss}
C {lab_pin.sym} 1800.0 230.0 0 0 {name=l75 sig_type=std_logic lab=vss}
N 1780.0 200.0 1800.0 200.0 {lab=vss}
C {lab_pin.sym} 1800.0 200.0 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MI1an L=0.15 W=8 nf=1}
N 2040.0 170.0 2060.0 170.0 {lab=x1_a}
C {lab_pin.sym} 2060.0 170.0 0 0 {name=l80 sig_type=std_logic lab=x1_a}
N 2000.0 200.0 1980.0 200.0 {lab=y_a}
C {lab_pin.sym} 1980.0 200.0 0 0 {name=l82 sig_type=std_logic lab=y_a}
N 2040.0 230.0 2060.0 230.0 {lab=vss}
C {lab_pin.sym} 2060.0 230.0 0 0 {name=l84 sig_type=std_logic lab=vss}
N 2040.0 200.0 2060.0 200.0 {lab=vss}
C {lab_pin.sym} 2060.0 200.0 0 0 {name=l86 sig_type=std_logic lab=vss}
T {trip point near mid swing of y} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MI1ap L=0.15 W=6 nf=1}
N 220.0 430.0 240.0 430.0 {lab=x1_a}
C {lab_pin.sym} 240.0 430.0 0 0 {name=l90 sig_type=std_logic lab=x1_a}
N 180.0 400.0 160.0 400.0 {lab=y_a}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l92 sig_type=std_logic lab=y_a}
N 220.0 370.0 240.0 370.0 {lab=vdd}
C {lab_pin.sym} 240.0 370.0 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 220.0 400.0 240.0 400.0 {lab=vdd}
C {lab_pin.sym} 240.0 400.0 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MI2an L=0.15 W=6 nf=1}
N 480.0 370.0 500.0 370.0 {lab=x2_a}
C {lab_pin.sym} 500.0 370.0 0 0 {name=l99 sig_type=std_logic lab=x2_a}
N 440.0 400.0 420.0 400.0 {lab=x1_a}
C {lab_pin.sym} 420.0 400.0 0 0 {name=l101 sig_type=std_logic lab=x1_a}
N 480.0 430.0 500.0 430.0 {lab=vss}
C {lab_pin.sym} 500.0 430.0 0 0 {name=l103 sig_type=std_logic lab=vss}
N 480.0 400.0 500.0 400.0 {lab=vss}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l105 sig_type=std_logic lab=vss}
T {first inverter sized for matching} 140 450 0 0 0.2 0.2 {}
T {fanout about 1} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MI2ap L=0.15 W=12 nf=1}
N 740.0 430.0 760.0 430.0 {lab=x2_a}
C {lab_pin.sym} 760.0 430.0 0 0 {name=l109 sig_type=std_logic lab=x2_a}
N 700.0 400.0 680.0 400.0 {lab=x1_a}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l111 sig_type=std_logic lab=x1_a}
N 740.0 370.0 760.0 370.0 {lab=vdd}
C {lab_pin.sym} 760.0 370.0 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 740.0 400.0 760.0 400.0 {lab=vdd}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MI3an L=0.15 W=9 nf=1}
N 1000.0 370.0 1020.0 370.0 {lab=x3_a}
C {lab_pin.sym} 1020.0 370.0 0 0 {name=l118 sig_type=std_logic lab=x3_a}
N 960.0 400.0 940.0 400.0 {lab=x2_a}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l120 sig_type=std_logic lab=x2_a}
N 1000.0 430.0 1020.0 430.0 {lab=vss}
C {lab_pin.sym} 1020.0 430.0 0 0 {name=l122 sig_type=std_logic lab=vss}
N 1000.0 400.0 1020.0 400.0 {lab=vss}
C {lab_pin.sym} 1020.0 400.0 0 0 {name=l124 sig_type=std_logic lab=vss}
T {fanout about 1.5} 920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MI3ap L=0.15 W=18 nf=1}
N 1260.0 430.0 1280.0 430.0 {lab=x3_a}
C {lab_pin.sym} 1280.0 430.0 0 0 {name=l128 sig_type=std_logic lab=x3_a}
N 1220.0 400.0 1200.0 400.0 {lab=x2_a}
C {lab_pin.sym} 1200.0 400.0 0 0 {name=l130 sig_type=std_logic lab=x2_a}
N 1260.0 370.0 1280.0 370.0 {lab=vdd}
C {lab_pin.sym} 1280.0 370.0 0 0 {name=l132 sig_type=std_logic lab=vdd}
N 1260.0 400.0 1280.0 400.0 {lab=vdd}
C {lab_pin.sym} 1280.0 400.0 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MI4an L=0.15 W=28 nf=1}
N 1520.0 370.0 1540.0 370.0 {lab=cka}
C {lab_pin.sym} 1540.0 370.0 0 0 {name=l137 sig_type=std_logic lab=cka}
N 1480.0 400.0 1460.0 400.0 {lab=x3_a}
C {lab_pin.sym} 1460.0 400.0 0 0 {name=l139 sig_type=std_logic lab=x3_a}
N 1520.0 430.0 1540.0 430.0 {lab=vss}
C {lab_pin.sym} 1540.0 430.0 0 0 {name=l141 sig_type=std_logic lab=vss}
N 1520.0 400.0 1540.0 400.0 {lab=vss}
C {lab_pin.sym} 1540.0 400.0 0 0 {name=l143 sig_type=std_logic lab=vss}
T {drives 16 lanes and the spine} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MI4ap L=0.15 W=56 nf=1}
N 1780.0 430.0 1800.0 430.0 {lab=cka}
C {lab_pin.sym} 1800.0 430.0 0 0 {name=l147 sig_type=std_logic lab=cka}
N 1740.0 400.0 1720.0 400.0 {lab=x3_a}
C {lab_pin.sym} 1720.0 400.0 0 0 {name=l149 sig_type=std_logic lab=x3_a}
N 1780.0 370.0 1800.0 370.0 {lab=vdd}
C {lab_pin.sym} 1800.0 370.0 0 0 {name=l151 sig_type=std_logic lab=vdd}
N 1780.0 400.0 1800.0 400.0 {lab=vdd}
C {lab_pin.sym} 1800.0 400.0 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {capa.sym} 2020 400 0 0 {name=Cwire_y_a m=1 value=5f}
N 2020.0 370.0 2020.0 350.0 {lab=y_a}
C {lab_pin.sym} 2020.0 350.0 0 0 {name=l156 sig_type=std_logic lab=y_a}
N 2020.0 430.0 2020.0 450.0 {lab=vss}
C {lab_pin.sym} 2020.0 450.0 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire, 50 um of metal} 1960 450 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=Cwire_x3_a m=1 value=4f}
N 200.0 570.0 200.0 550.0 {lab=x3_a}
C {lab_pin.sym} 200.0 550.0 0 0 {name=l162 sig_type=std_logic lab=x3_a}
N 200.0 630.0 200.0 650.0 {lab=vss}
C {lab_pin.sym} 200.0 650.0 0 0 {name=l164 sig_type=std_logic lab=vss}
T {wire, 40 um of metal} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MTb L=0.5 W=192 nf=1}
N 480.0 630.0 500.0 630.0 {lab=tail_b}
C {lab_pin.sym} 500.0 630.0 0 0 {name=l168 sig_type=std_logic lab=tail_b}
N 440.0 600.0 420.0 600.0 {lab=bias}
C {lab_pin.sym} 420.0 600.0 0 0 {name=l170 sig_type=std_logic lab=bias}
N 480.0 570.0 500.0 570.0 {lab=vdd}
C {lab_pin.sym} 500.0 570.0 0 0 {name=l172 sig_type=std_logic lab=vdd}
N 480.0 600.0 500.0 600.0 {lab=vdd}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPb L=0.15 W=192 nf=32}
N 740.0 630.0 760.0 630.0 {lab=diode_b}
C {lab_pin.sym} 760.0 630.0 0 0 {name=l177 sig_type=std_logic lab=diode_b}
N 700.0 600.0 680.0 600.0 {lab=inn}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l179 sig_type=std_logic lab=inn}
N 740.0 570.0 760.0 570.0 {lab=tail_b}
C {lab_pin.sym} 760.0 570.0 0 0 {name=l181 sig_type=std_logic lab=tail_b}
N 740.0 600.0 760.0 600.0 {lab=vdd}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MMb L=0.15 W=192 nf=32}
N 1000.0 630.0 1020.0 630.0 {lab=y_b}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l186 sig_type=std_logic lab=y_b}
N 960.0 600.0 940.0 600.0 {lab=inp}
C {lab_pin.sym} 940.0 600.0 0 0 {name=l188 sig_type=std_logic lab=inp}
N 1000.0 570.0 1020.0 570.0 {lab=tail_b}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l190 sig_type=std_logic lab=tail_b}
N 1000.0 600.0 1020.0 600.0 {lab=vdd}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 600 0 0 {name=MDb L=0.3 W=32 nf=1}
N 1260.0 570.0 1280.0 570.0 {lab=diode_b}
C {lab_pin.sym} 1280.0 570.0 0 0 {name=l195 sig_type=std_logic lab=diode_b}
N 1220.0 600.0 1200.0 600.0 {lab=diode_b}
C {lab_pin.sym} 1200.0 600.0 0 0 {name=l197 sig_type=std_logic lab=diode_b}
N 1260.0 630.0 1280.0 630.0 {lab=vss}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l199 sig_type=std_logic lab=vss}
N 1260.0 600.0 1280.0 600.0 {lab=vss}
C {lab_pin.sym} 1280.0 600.0 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MOb L=0.3 W=32 nf=1}
N 1520.0 570.0 1540.0 570.0 {lab=y_b}
C {lab_pin.sym} 1540.0 570.0 0 0 {name=l204 sig_type=std_logic lab=y_b}
N 1480.0 600.0 1460.0 600.0 {lab=diode_b}
C {lab_pin.sym} 1460.0 600.0 0 0 {name=l206 sig_type=std_logic lab=diode_b}
N 1520.0 630.0 1540.0 630.0 {lab=vss}
C {lab_pin.sym} 1540.0 630.0 0 0 {name=l208 sig_type=std_logic lab=vss}
N 1520.0 600.0 1540.0 600.0 {lab=vss}
C {lab_pin.sym} 1540.0 600.0 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MI1bn L=0.15 W=8 nf=1}
N 1780.0 570.0 1800.0 570.0 {lab=x1_b}
C {lab_pin.sym} 1800.0 570.0 0 0 {name=l213 sig_type=std_logic lab=x1_b}
N 1740.0 600.0 1720.0 600.0 {lab=y_b}
C {lab_pin.sym} 1720.0 600.0 0 0 {name=l215 sig_type=std_logic lab=y_b}
N 1780.0 630.0 1800.0 630.0 {lab=vss}
C {lab_pin.sym} 1800.0 630.0 0 0 {name=l217 sig_type=std_logic lab=vss}
N 1780.0 600.0 1800.0 600.0 {lab=vss}
C {lab_pin.sym} 1800.0 600.0 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 600 0 0 {name=MI1bp L=0.15 W=6 nf=1}
N 2040.0 630.0 2060.0 630.0 {lab=x1_b}
C {lab_pin.sym} 2060.0 630.0 0 0 {name=l222 sig_type=std_logic lab=x1_b}
N 2000.0 600.0 1980.0 600.0 {lab=y_b}
C {lab_pin.sym} 1980.0 600.0 0 0 {name=l224 sig_type=std_logic lab=y_b}
N 2040.0 570.0 2060.0 570.0 {lab=vdd}
C {lab_pin.sym} 2060.0 570.0 0 0 {name=l226 sig_type=std_logic lab=vdd}
N 2040.0 600.0 2060.0 600.0 {lab=vdd}
C {lab_pin.sym} 2060.0 600.0 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MI2bn L=0.15 W=6 nf=1}
N 220.0 770.0 240.0 770.0 {lab=x2_b}
C {lab_pin.sym} 240.0 770.0 0 0 {name=l231 sig_type=std_logic lab=x2_b}
N 180.0 800.0 160.0 800.0 {lab=x1_b}
C {lab_pin.sym} 160.0 800.0 0 0 {name=l233 sig_type=std_logic lab=x1_b}
N 220.0 830.0 240.0 830.0 {lab=vss}
C {lab_pin.sym} 240.0 830.0 0 0 {name=l235 sig_type=std_logic lab=vss}
N 220.0 800.0 240.0 800.0 {lab=vss}
C {lab_pin.sym} 240.0 800.0 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MI2bp L=0.15 W=12 nf=1}
N 480.0 830.0 500.0 830.0 {lab=x2_b}
C {lab_pin.sym} 500.0 830.0 0 0 {name=l240 sig_type=std_logic lab=x2_b}
N 440.0 800.0 420.0 800.0 {lab=x1_b}
C {lab_pin.sym} 420.0 800.0 0 0 {name=l242 sig_type=std_logic lab=x1_b}
N 480.0 770.0 500.0 770.0 {lab=vdd}
C {lab_pin.sym} 500.0 770.0 0 0 {name=l244 sig_type=std_logic lab=vdd}
N 480.0 800.0 500.0 800.0 {lab=vdd}
C {lab_pin.sym} 500.0 800.0 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MI3bn L=0.15 W=9 nf=1}
N 740.0 770.0 760.0 770.0 {lab=x3_b}
C {lab_pin.sym} 760.0 770.0 0 0 {name=l249 sig_type=std_logic lab=x3_b}
N 700.0 800.0 680.0 800.0 {lab=x2_b}
C {lab_pin.sym} 680.0 800.0 0 0 {name=l251 sig_type=std_logic lab=x2_b}
N 740.0 830.0 760.0 830.0 {lab=vss}
C {lab_pin.sym} 760.0 830.0 0 0 {name=l253 sig_type=std_logic lab=vss}
N 740.0 800.0 760.0 800.0 {lab=vss}
C {lab_pin.sym} 760.0 800.0 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=MI3bp L=0.15 W=18 nf=1}
N 1000.0 830.0 1020.0 830.0 {lab=x3_b}
C {lab_pin.sym} 1020.0 830.0 0 0 {name=l258 sig_type=std_logic lab=x3_b}
N 960.0 800.0 940.0 800.0 {lab=x2_b}
C {lab_pin.sym} 940.0 800.0 0 0 {name=l260 sig_type=std_logic lab=x2_b}
N 1000.0 770.0 1020.0 770.0 {lab=vdd}
C {lab_pin.sym} 1020.0 770.0 0 0 {name=l262 sig_type=std_logic lab=vdd}
N 1000.0 800.0 1020.0 800.0 {lab=vdd}
C {lab_pin.sym} 1020.0 800.0 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MI4bn L=0.15 W=28 nf=1}
N 1260.0 770.0 1280.0 770.0 {lab=ckb}
C {lab_pin.sym} 1280.0 770.0 0 0 {name=l267 sig_type=std_logic lab=ckb}
N 1220.0 800.0 1200.0 800.0 {lab=x3_b}
C {lab_pin.sym} 1200.0 800.0 0 0 {name=l269 sig_type=std_logic lab=x3_b}
N 1260.0 830.0 1280.0 830.0 {lab=vss}
C {lab_pin.sym} 1280.0 830.0 0 0 {name=l271 sig_type=std_logic lab=vss}
N 1260.0 800.0 1280.0 800.0 {lab=vss}
C {lab_pin.sym} 1280.0 800.0 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MI4bp L=0.15 W=56 nf=1}
N 1520.0 830.0 1540.0 830.0 {lab=ckb}
C {lab_pin.sym} 1540.0 830.0 0 0 {name=l276 sig_type=std_logic lab=ckb}
N 1480.0 800.0 1460.0 800.0 {lab=x3_b}
C {lab_pin.sym} 1460.0 800.0 0 0 {name=l278 sig_type=std_logic lab=x3_b}
N 1520.0 770.0 1540.0 770.0 {lab=vdd}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l280 sig_type=std_logic lab=vdd}
N 1520.0 800.0 1540.0 800.0 {lab=vdd}
C {lab_pin.sym} 1540.0 800.0 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {capa.sym} 1760 800 0 0 {name=Cwire_y_b m=1 value=5f}
N 1760.0 770.0 1760.0 750.0 {lab=y_b}
C {lab_pin.sym} 1760.0 750.0 0 0 {name=l285 sig_type=std_logic lab=y_b}
N 1760.0 830.0 1760.0 850.0 {lab=vss}
C {lab_pin.sym} 1760.0 850.0 0 0 {name=l287 sig_type=std_logic lab=vss}
C {capa.sym} 2020 800 0 0 {name=Cwire_x3_b m=1 value=4f}
N 2020.0 770.0 2020.0 750.0 {lab=x3_b}
C {lab_pin.sym} 2020.0 750.0 0 0 {name=l290 sig_type=std_logic lab=x3_b}
N 2020.0 830.0 2020.0 850.0 {lab=vss}
C {lab_pin.sym} 2020.0 850.0 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MX2an L=0.15 W=2 nf=1}
N 220.0 970.0 240.0 970.0 {lab=x2_b}
C {lab_pin.sym} 240.0 970.0 0 0 {name=l295 sig_type=std_logic lab=x2_b}
N 180.0 1000.0 160.0 1000.0 {lab=x2_a}
C {lab_pin.sym} 160.0 1000.0 0 0 {name=l297 sig_type=std_logic lab=x2_a}
N 220.0 1030.0 240.0 1030.0 {lab=vss}
C {lab_pin.sym} 240.0 1030.0 0 0 {name=l299 sig_type=std_logic lab=vss}
N 220.0 1000.0 240.0 1000.0 {lab=vss}
C {lab_pin.sym} 240.0 1000.0 0 0 {name=l301 sig_type=std_logic lab=vss}
T {cross pair, aligns the phases} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MX2ap L=0.15 W=4 nf=1}
N 480.0 1030.0 500.0 1030.0 {lab=x2_b}
C {lab_pin.sym} 500.0 1030.0 0 0 {name=l305 sig_type=std_logic lab=x2_b}
N 440.0 1000.0 420.0 1000.0 {lab=x2_a}
C {lab_pin.sym} 420.0 1000.0 0 0 {name=l307 sig_type=std_logic lab=x2_a}
N 480.0 970.0 500.0 970.0 {lab=vdd}
C {lab_pin.sym} 500.0 970.0 0 0 {name=l309 sig_type=std_logic lab=vdd}
N 480.0 1000.0 500.0 1000.0 {lab=vdd}
C {lab_pin.sym} 500.0 1000.0 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MX2bn L=0.15 W=2 nf=1}
N 740.0 970.0 760.0 970.0 {lab=x2_a}
C {lab_pin.sym} 760.0 970.0 0 0 {name=l314 sig_type=std_logic lab=x2_a}
N 700.0 1000.0 680.0 1000.0 {lab=x2_b}
C {lab_pin.sym} 680.0 1000.0 0 0 {name=l316 sig_type=std_logic lab=x2_b}
N 740.0 1030.0 760.0 1030.0 {lab=vss}
C {lab_pin.sym} 760.0 1030.0 0 0 {name=l318 sig_type=std_logic lab=vss}
N 740.0 1000.0 760.0 1000.0 {lab=vss}
C {lab_pin.sym} 760.0 1000.0 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=MX2bp L=0.15 W=4 nf=1}
N 1000.0 1030.0 1020.0 1030.0 {lab=x2_a}
C {lab_pin.sym} 1020.0 1030.0 0 0 {name=l323 sig_type=std_logic lab=x2_a}
N 960.0 1000.0 940.0 1000.0 {lab=x2_b}
C {lab_pin.sym} 940.0 1000.0 0 0 {name=l325 sig_type=std_logic lab=x2_b}
N 1000.0 970.0 1020.0 970.0 {lab=vdd}
C {lab_pin.sym} 1020.0 970.0 0 0 {name=l327 sig_type=std_logic lab=vdd}
N 1000.0 1000.0 1020.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1020.0 1000.0 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MX3an L=0.15 W=4 nf=1}
N 1260.0 970.0 1280.0 970.0 {lab=x3_b}
C {lab_pin.sym} 1280.0 970.0 0 0 {name=l332 sig_type=std_logic lab=x3_b}
N 1220.0 1000.0 1200.0 1000.0 {lab=x3_a}
C {lab_pin.sym} 1200.0 1000.0 0 0 {name=l334 sig_type=std_logic lab=x3_a}
N 1260.0 1030.0 1280.0 1030.0 {lab=vss}
C {lab_pin.sym} 1280.0 1030.0 0 0 {name=l336 sig_type=std_logic lab=vss}
N 1260.0 1000.0 1280.0 1000.0 {lab=vss}
C {lab_pin.sym} 1280.0 1000.0 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MX3ap L=0.15 W=8 nf=1}
N 1520.0 1030.0 1540.0 1030.0 {lab=x3_b}
C {lab_pin.sym} 1540.0 1030.0 0 0 {name=l341 sig_type=std_logic lab=x3_b}
N 1480.0 1000.0 1460.0 1000.0 {lab=x3_a}
C {lab_pin.sym} 1460.0 1000.0 0 0 {name=l343 sig_type=std_logic lab=x3_a}
N 1520.0 970.0 1540.0 970.0 {lab=vdd}
C {lab_pin.sym} 1540.0 970.0 0 0 {name=l345 sig_type=std_logic lab=vdd}
N 1520.0 1000.0 1540.0 1000.0 {lab=vdd}
C {lab_pin.sym} 1540.0 1000.0 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MX3bn L=0.15 W=4 nf=1}
N 1780.0 970.0 1800.0 970.0 {lab=x3_a}
C {lab_pin.sym} 1800.0 970.0 0 0 {name=l350 sig_type=std_logic lab=x3_a}
N 1740.0 1000.0 1720.0 1000.0 {lab=x3_b}
C {lab_pin.sym} 1720.0 1000.0 0 0 {name=l352 sig_type=std_logic lab=x3_b}
N 1780.0 1030.0 1800.0 1030.0 {lab=vss}
C {lab_pin.sym} 1800.0 1030.0 0 0 {name=l354 sig_type=std_logic lab=vss}
N 1780.0 1000.0 1800.0 1000.0 {lab=vss}
C {lab_pin.sym} 1800.0 1000.0 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=MX3bp L=0.15 W=8 nf=1}
N 2040.0 1030.0 2060.0 1030.0 {lab=x3_a}
C {lab_pin.sym} 2060.0 1030.0 0 0 {name=l359 sig_type=std_logic lab=x3_a}
N 2000.0 1000.0 1980.0 1000.0 {lab=x3_b}
C {lab_pin.sym} 1980.0 1000.0 0 0 {name=l361 sig_type=std_logic lab=x3_b}
N 2040.0 970.0 2060.0 970.0 {lab=vdd}
C {lab_pin.sym} 2060.0 970.0 0 0 {name=l363 sig_type=std_logic lab=vdd}
N 2040.0 1000.0 2060.0 1000.0 {lab=vdd}
C {lab_pin.sym} 2060.0 1000.0 0 0 {name=l365 sig_type=std_logic lab=vdd}
T {wire, 50 um of metal} 1700 850 0 0 0.2 0.2 {}
T {wire, 40 um of metal} 1960 850 0 0 0.2 0.2 {}

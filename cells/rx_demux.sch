v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=da}
C {ipin.sym} -200 40 0 0 {name=p2 lab=db}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clka}
C {ipin.sym} -200 120 0 0 {name=p4 lab=rst}
C {opin.sym} -200 160 0 0 {name=p5 lab=dout7}
C {opin.sym} -200 200 0 0 {name=p6 lab=dout6}
C {opin.sym} -200 240 0 0 {name=p7 lab=dout5}
C {opin.sym} -200 280 0 0 {name=p8 lab=dout4}
C {opin.sym} -200 320 0 0 {name=p9 lab=dout3}
C {opin.sym} -200 360 0 0 {name=p10 lab=dout2}
C {opin.sym} -200 400 0 0 {name=p11 lab=dout1}
C {opin.sym} -200 440 0 0 {name=p12 lab=dout0}
C {opin.sym} -200 480 0 0 {name=p13 lab=clk200}
C {iopin.sym} -200 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 560 0 0 {name=p15 lab=vss}
C {sky130_stdcells/clkbuf_4.sym} 200 200 0 0 {name=x1  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 160.0 200.0 140.0 200.0 {lab=clka}
C {lab_pin.sym} 140.0 200.0 0 0 {name=l23 sig_type=std_logic lab=clka}
N 240.0 200.0 260.0 200.0 {lab=clock_rise}
C {lab_pin.sym} 260.0 200.0 0 0 {name=l25 sig_type=std_logic lab=clock_rise}
T {14 flop clocks} 140 250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 460 200 0 0 {name=x2  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 420.0 200.0 400.0 200.0 {lab=clka}
C {lab_pin.sym} 400.0 200.0 0 0 {name=l29 sig_type=std_logic lab=clka}
N 500.0 200.0 520.0 200.0 {lab=clock_fall}
C {lab_pin.sym} 520.0 200.0 0 0 {name=l31 sig_type=std_logic lab=clock_fall}
T {4 flop clocks, phase b} 400 250 0 0 0.2 0.2 {}
C {capa.sym} 720 200 0 0 {name=Cwire_clock_rise m=1 value=9f}
N 720.0 170.0 720.0 150.0 {lab=clock_rise}
C {lab_pin.sym} 720.0 150.0 0 0 {name=l35 sig_type=std_logic lab=clock_rise}
N 720.0 230.0 720.0 250.0 {lab=vss}
C {lab_pin.sym} 720.0 250.0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire, 90 um of metal} 660 250 0 0 0.2 0.2 {}
C {capa.sym} 980 200 0 0 {name=Cwire_clock_fall m=1 value=3f}
N 980.0 170.0 980.0 150.0 {lab=clock_fall}
C {lab_pin.sym} 980.0 150.0 0 0 {name=l41 sig_type=std_logic lab=clock_fall}
N 980.0 230.0 980.0 250.0 {lab=vss}
C {lab_pin.sym} 980.0 250.0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 920 250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 200 0 0 {name=x3  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1200.0 200.0 1180.0 200.0 {lab=rst}
C {lab_pin.sym} 1180.0 200.0 0 0 {name=l47 sig_type=std_logic lab=rst}
N 1280.0 200.0 1300.0 200.0 {lab=rst_n}
C {lab_pin.sym} 1300.0 200.0 0 0 {name=l49 sig_type=std_logic lab=rst_n}
T {static level} 1180 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1500 200 0 0 {name=x4  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1410.0 180.0 1390.0 180.0 {lab=clock_rise}
C {lab_pin.sym} 1390.0 180.0 0 0 {name=l53 sig_type=std_logic lab=clock_rise}
N 1410.0 200.0 1390.0 200.0 {lab=vdd}
C {lab_pin.sym} 1390.0 200.0 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1410.0 220.0 1390.0 220.0 {lab=rst_n}
C {lab_pin.sym} 1390.0 220.0 0 0 {name=l57 sig_type=std_logic lab=rst_n}
N 1590.0 180.0 1610.0 180.0 {lab=release_meta}
C {lab_pin.sym} 1610.0 180.0 0 0 {name=l59 sig_type=std_logic lab=release_meta}
T {two-flop release} 1440 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 200 400 0 0 {name=x5  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 110.0 380.0 90.0 380.0 {lab=clock_rise}
C {lab_pin.sym} 90.0 380.0 0 0 {name=l63 sig_type=std_logic lab=clock_rise}
N 110.0 400.0 90.0 400.0 {lab=release_meta}
C {lab_pin.sym} 90.0 400.0 0 0 {name=l65 sig_type=std_logic lab=release_meta}
N 110.0 420.0 90.0 420.0 {lab=rst_n}
C {lab_pin.sym} 90.0 420.0 0 0 {name=l67 sig_type=std_logic lab=rst_n}
N 290.0 380.0 310.0 380.0 {lab=release}
C {lab_pin.sym} 310.0 380.0 0 0 {name=l69 sig_type=std_logic lab=release}
T {two-flop release} 140 450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 460 400 0 0 {name=x6  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 370.0 390.0 350.0 390.0 {lab=clock_rise}
C {lab_pin.sym} 350.0 390.0 0 0 {name=l301 sig_type=std_logic lab=clock_rise}
N 370.0 410.0 350.0 410.0 {lab=count0_next}
C {lab_pin.sym} 350.0 410.0 0 0 {name=l302 sig_type=std_logic lab=count0_next}
N 550.0 390.0 570.0 390.0 {lab=count0}
C {lab_pin.sym} 570.0 390.0 0 0 {name=l303 sig_type=std_logic lab=count0}
T {count0 leads} 400 450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 720 400 0 0 {name=x7  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 630.0 390.0 610.0 390.0 {lab=clock_rise}
C {lab_pin.sym} 610.0 390.0 0 0 {name=l304 sig_type=std_logic lab=clock_rise}
N 630.0 410.0 610.0 410.0 {lab=count0}
C {lab_pin.sym} 610.0 410.0 0 0 {name=l305 sig_type=std_logic lab=count0}
N 810.0 390.0 830.0 390.0 {lab=count1}
C {lab_pin.sym} 830.0 390.0 0 0 {name=l306 sig_type=std_logic lab=count1}
T {count1 lags by one clka} 660 450 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 980 400 0 0 {name=x8  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 920.0 380.0 900.0 380.0 {lab=count0}
C {lab_pin.sym} 900.0 380.0 0 0 {name=l307 sig_type=std_logic lab=count0}
N 920.0 420.0 900.0 420.0 {lab=count1}
C {lab_pin.sym} 900.0 420.0 0 0 {name=l308 sig_type=std_logic lab=count1}
N 1040.0 400.0 1060.0 400.0 {lab=load_next}
C {lab_pin.sym} 1060.0 400.0 0 0 {name=l309 sig_type=std_logic lab=load_next}
T {state 00 decoded} 920 450 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 1240 400 0 0 {name=x9  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1200.0 400.0 1180.0 400.0 {lab=count1}
C {lab_pin.sym} 1180.0 400.0 0 0 {name=l310 sig_type=std_logic lab=count1}
N 1280.0 400.0 1300.0 400.0 {lab=word_clock}
C {lab_pin.sym} 1300.0 400.0 0 0 {name=l311 sig_type=std_logic lab=word_clock}
T {phase b word clock} 1180 450 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 1500 400 0 0 {name=x10  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1460.0 400.0 1440.0 400.0 {lab=count1}
C {lab_pin.sym} 1440.0 400.0 0 0 {name=l312 sig_type=std_logic lab=count1}
N 1540.0 400.0 1560.0 400.0 {lab=clk200}
C {lab_pin.sym} 1560.0 400.0 0 0 {name=l313 sig_type=std_logic lab=clk200}
T {10 fF of rtl and wire} 1440 450 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=Cwire_word_clock m=1 value=3f}
N 200.0 570.0 200.0 550.0 {lab=word_clock}
C {lab_pin.sym} 200.0 550.0 0 0 {name=l117 sig_type=std_logic lab=word_clock}
N 200.0 630.0 200.0 650.0 {lab=vss}
C {lab_pin.sym} 200.0 650.0 0 0 {name=l119 sig_type=std_logic lab=vss}
T {wire, 30 um of metal} 140 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 460 600 0 0 {name=x11  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 370.0 590.0 350.0 590.0 {lab=clock_rise}
C {lab_pin.sym} 350.0 590.0 0 0 {name=l123 sig_type=std_logic lab=clock_rise}
N 370.0 610.0 350.0 610.0 {lab=da_late}
C {lab_pin.sym} 350.0 610.0 0 0 {name=l125 sig_type=std_logic lab=da_late}
N 550.0 590.0 570.0 590.0 {lab=a_shift0}
C {lab_pin.sym} 570.0 590.0 0 0 {name=l127 sig_type=std_logic lab=a_shift0}
T {phase a shift} 400 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 720 600 0 0 {name=x12  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 630.0 590.0 610.0 590.0 {lab=clock_rise}
C {lab_pin.sym} 610.0 590.0 0 0 {name=l131 sig_type=std_logic lab=clock_rise}
N 630.0 610.0 610.0 610.0 {lab=a_shift0}
C {lab_pin.sym} 610.0 610.0 0 0 {name=l133 sig_type=std_logic lab=a_shift0}
N 810.0 590.0 830.0 590.0 {lab=a_shift1}
C {lab_pin.sym} 830.0 590.0 0 0 {name=l135 sig_type=std_logic lab=a_shift1}
C {sky130_stdcells/dfxtp_1.sym} 980 600 0 0 {name=x13  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 890.0 590.0 870.0 590.0 {lab=clock_rise}
C {lab_pin.sym} 870.0 590.0 0 0 {name=l138 sig_type=std_logic lab=clock_rise}
N 890.0 610.0 870.0 610.0 {lab=a_shift1}
C {lab_pin.sym} 870.0 610.0 0 0 {name=l140 sig_type=std_logic lab=a_shift1}
N 1070.0 590.0 1090.0 590.0 {lab=a_shift2}
C {lab_pin.sym} 1090.0 590.0 0 0 {name=l142 sig_type=std_logic lab=a_shift2}
C {sky130_stdcells/dfxtp_1.sym} 1240 600 0 0 {name=x14  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1150.0 590.0 1130.0 590.0 {lab=clock_rise}
C {lab_pin.sym} 1130.0 590.0 0 0 {name=l145 sig_type=std_logic lab=clock_rise}
N 1150.0 610.0 1130.0 610.0 {lab=a_shift2}
C {lab_pin.sym} 1130.0 610.0 0 0 {name=l147 sig_type=std_logic lab=a_shift2}
N 1330.0 590.0 1350.0 590.0 {lab=a_shift3}
C {lab_pin.sym} 1350.0 590.0 0 0 {name=l149 sig_type=std_logic lab=a_shift3}
C {sky130_stdcells/dfxtp_1.sym} 1500 600 0 0 {name=x15  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1410.0 590.0 1390.0 590.0 {lab=clock_fall}
C {lab_pin.sym} 1390.0 590.0 0 0 {name=l152 sig_type=std_logic lab=clock_fall}
N 1410.0 610.0 1390.0 610.0 {lab=db}
C {lab_pin.sym} 1390.0 610.0 0 0 {name=l154 sig_type=std_logic lab=db}
N 1590.0 590.0 1610.0 590.0 {lab=b_shift0}
C {lab_pin.sym} 1610.0 590.0 0 0 {name=l156 sig_type=std_logic lab=b_shift0}
T {phase b shift} 1440 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 200 800 0 0 {name=x16  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 110.0 790.0 90.0 790.0 {lab=clock_fall}
C {lab_pin.sym} 90.0 790.0 0 0 {name=l160 sig_type=std_logic lab=clock_fall}
N 110.0 810.0 90.0 810.0 {lab=b_shift0}
C {lab_pin.sym} 90.0 810.0 0 0 {name=l162 sig_type=std_logic lab=b_shift0}
N 290.0 790.0 310.0 790.0 {lab=b_shift1}
C {lab_pin.sym} 310.0 790.0 0 0 {name=l164 sig_type=std_logic lab=b_shift1}
C {sky130_stdcells/dfxtp_1.sym} 460 800 0 0 {name=x17  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 370.0 790.0 350.0 790.0 {lab=clock_fall}
C {lab_pin.sym} 350.0 790.0 0 0 {name=l167 sig_type=std_logic lab=clock_fall}
N 370.0 810.0 350.0 810.0 {lab=b_shift1}
C {lab_pin.sym} 350.0 810.0 0 0 {name=l169 sig_type=std_logic lab=b_shift1}
N 550.0 790.0 570.0 790.0 {lab=b_shift2}
C {lab_pin.sym} 570.0 790.0 0 0 {name=l171 sig_type=std_logic lab=b_shift2}
C {sky130_stdcells/dfxtp_1.sym} 720 800 0 0 {name=x18  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 630.0 790.0 610.0 790.0 {lab=clock_fall}
C {lab_pin.sym} 610.0 790.0 0 0 {name=l174 sig_type=std_logic lab=clock_fall}
N 630.0 810.0 610.0 810.0 {lab=b_shift2}
C {lab_pin.sym} 610.0 810.0 0 0 {name=l176 sig_type=std_logic lab=b_shift2}
N 810.0 790.0 830.0 790.0 {lab=b_shift3}
C {lab_pin.sym} 830.0 790.0 0 0 {name=l178 sig_type=std_logic lab=b_shift3}
C {sky130_stdcells/edfxtp_1.sym} 980 800 0 0 {name=x19  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 890.0 780.0 870.0 780.0 {lab=clock_rise}
C {lab_pin.sym} 870.0 780.0 0 0 {name=l181 sig_type=std_logic lab=clock_rise}
N 890.0 800.0 870.0 800.0 {lab=a_shift3}
C {lab_pin.sym} 870.0 800.0 0 0 {name=l183 sig_type=std_logic lab=a_shift3}
N 890.0 820.0 870.0 820.0 {lab=load}
C {lab_pin.sym} 870.0 820.0 0 0 {name=l185 sig_type=std_logic lab=load}
N 1070.0 780.0 1090.0 780.0 {lab=dout0}
C {lab_pin.sym} 1090.0 780.0 0 0 {name=l187 sig_type=std_logic lab=dout0}
T {phase a word, load enable} 920 850 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 1240 800 0 0 {name=x20  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1150.0 780.0 1130.0 780.0 {lab=clock_rise}
C {lab_pin.sym} 1130.0 780.0 0 0 {name=l191 sig_type=std_logic lab=clock_rise}
N 1150.0 800.0 1130.0 800.0 {lab=a_shift2}
C {lab_pin.sym} 1130.0 800.0 0 0 {name=l193 sig_type=std_logic lab=a_shift2}
N 1150.0 820.0 1130.0 820.0 {lab=load}
C {lab_pin.sym} 1130.0 820.0 0 0 {name=l195 sig_type=std_logic lab=load}
N 1330.0 780.0 1350.0 780.0 {lab=dout2}
C {lab_pin.sym} 1350.0 780.0 0 0 {name=l197 sig_type=std_logic lab=dout2}
C {sky130_stdcells/edfxtp_1.sym} 1500 800 0 0 {name=x21  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1410.0 780.0 1390.0 780.0 {lab=clock_rise}
C {lab_pin.sym} 1390.0 780.0 0 0 {name=l200 sig_type=std_logic lab=clock_rise}
N 1410.0 800.0 1390.0 800.0 {lab=a_shift1}
C {lab_pin.sym} 1390.0 800.0 0 0 {name=l202 sig_type=std_logic lab=a_shift1}
N 1410.0 820.0 1390.0 820.0 {lab=load}
C {lab_pin.sym} 1390.0 820.0 0 0 {name=l204 sig_type=std_logic lab=load}
N 1590.0 780.0 1610.0 780.0 {lab=dout4}
C {lab_pin.sym} 1610.0 780.0 0 0 {name=l206 sig_type=std_logic lab=dout4}
C {sky130_stdcells/edfxtp_1.sym} 200 1000 0 0 {name=x22  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 110.0 980.0 90.0 980.0 {lab=clock_rise}
C {lab_pin.sym} 90.0 980.0 0 0 {name=l209 sig_type=std_logic lab=clock_rise}
N 110.0 1000.0 90.0 1000.0 {lab=a_shift0}
C {lab_pin.sym} 90.0 1000.0 0 0 {name=l211 sig_type=std_logic lab=a_shift0}
N 110.0 1020.0 90.0 1020.0 {lab=load}
C {lab_pin.sym} 90.0 1020.0 0 0 {name=l213 sig_type=std_logic lab=load}
N 290.0 980.0 310.0 980.0 {lab=dout6}
C {lab_pin.sym} 310.0 980.0 0 0 {name=l215 sig_type=std_logic lab=dout6}
C {sky130_stdcells/dfxtp_1.sym} 460 1000 0 0 {name=x23  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 370.0 990.0 350.0 990.0 {lab=word_clock}
C {lab_pin.sym} 350.0 990.0 0 0 {name=l218 sig_type=std_logic lab=word_clock}
N 370.0 1010.0 350.0 1010.0 {lab=b_shift3}
C {lab_pin.sym} 350.0 1010.0 0 0 {name=l220 sig_type=std_logic lab=b_shift3}
N 550.0 990.0 570.0 990.0 {lab=dout1}
C {lab_pin.sym} 570.0 990.0 0 0 {name=l222 sig_type=std_logic lab=dout1}
T {phase b word, mid-eye of its shift} 400 1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 720 1000 0 0 {name=x24  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 630.0 990.0 610.0 990.0 {lab=word_clock}
C {lab_pin.sym} 610.0 990.0 0 0 {name=l226 sig_type=std_logic lab=word_clock}
N 630.0 1010.0 610.0 1010.0 {lab=b_shift2}
C {lab_pin.sym} 610.0 1010.0 0 0 {name=l228 sig_type=std_logic lab=b_shift2}
N 810.0 990.0 830.0 990.0 {lab=dout3}
C {lab_pin.sym} 830.0 990.0 0 0 {name=l230 sig_type=std_logic lab=dout3}
C {sky130_stdcells/dfxtp_1.sym} 980 1000 0 0 {name=x25  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 890.0 990.0 870.0 990.0 {lab=word_clock}
C {lab_pin.sym} 870.0 990.0 0 0 {name=l233 sig_type=std_logic lab=word_clock}
N 890.0 1010.0 870.0 1010.0 {lab=b_shift1}
C {lab_pin.sym} 870.0 1010.0 0 0 {name=l235 sig_type=std_logic lab=b_shift1}
N 1070.0 990.0 1090.0 990.0 {lab=dout5}
C {lab_pin.sym} 1090.0 990.0 0 0 {name=l237 sig_type=std_logic lab=dout5}
C {sky130_stdcells/dfxtp_1.sym} 1240 1000 0 0 {name=x26  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1150.0 990.0 1130.0 990.0 {lab=word_clock}
C {lab_pin.sym} 1130.0 990.0 0 0 {name=l240 sig_type=std_logic lab=word_clock}
N 1150.0 1010.0 1130.0 1010.0 {lab=b_shift0}
C {lab_pin.sym} 1130.0 1010.0 0 0 {name=l242 sig_type=std_logic lab=b_shift0}
N 1330.0 990.0 1350.0 990.0 {lab=dout7}
C {lab_pin.sym} 1350.0 990.0 0 0 {name=l244 sig_type=std_logic lab=dout7}
T {the phase b word is clocked by count1, half a clka cycle clear of its falling-edge shift, because a clka edge would race it} 140 1250 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 1400 0 0 {name=x27  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 160.0 1400.0 140.0 1400.0 {lab=release}
C {lab_pin.sym} 140.0 1400.0 0 0 {name=l314 sig_type=std_logic lab=release}
N 240.0 1400.0 260.0 1400.0 {lab=stopping}
C {lab_pin.sym} 260.0 1400.0 0 0 {name=l315 sig_type=std_logic lab=stopping}
C {sky130_stdcells/dfxtp_1.sym} 460 1400 0 0 {name=x28  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 370.0 1390.0 350.0 1390.0 {lab=clock_rise}
C {lab_pin.sym} 350.0 1390.0 0 0 {name=l316 sig_type=std_logic lab=clock_rise}
N 370.0 1410.0 350.0 1410.0 {lab=stopping}
C {lab_pin.sym} 350.0 1410.0 0 0 {name=l317 sig_type=std_logic lab=stopping}
N 550.0 1390.0 570.0 1390.0 {lab=stopped}
C {lab_pin.sym} 570.0 1390.0 0 0 {name=l318 sig_type=std_logic lab=stopped}
T {holds the count at 00} 400 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 720 1400 0 0 {name=x29  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 660.0 1380.0 640.0 1380.0 {lab=count1}
C {lab_pin.sym} 640.0 1380.0 0 0 {name=l319 sig_type=std_logic lab=count1}
N 660.0 1420.0 640.0 1420.0 {lab=stopped}
C {lab_pin.sym} 640.0 1420.0 0 0 {name=l320 sig_type=std_logic lab=stopped}
N 780.0 1400.0 800.0 1400.0 {lab=count0_next}
C {lab_pin.sym} 800.0 1400.0 0 0 {name=l321 sig_type=std_logic lab=count0_next}
T {Johnson feedback} 660 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} 980 1400 0 0 {name=x30  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 890.0 1390.0 870.0 1390.0 {lab=clock_rise}
C {lab_pin.sym} 870.0 1390.0 0 0 {name=l322 sig_type=std_logic lab=clock_rise}
N 890.0 1410.0 870.0 1410.0 {lab=load_next}
C {lab_pin.sym} 870.0 1410.0 0 0 {name=l323 sig_type=std_logic lab=load_next}
N 1070.0 1390.0 1090.0 1390.0 {lab=load}
C {lab_pin.sym} 1090.0 1390.0 0 0 {name=l324 sig_type=std_logic lab=load}
T {drives four enable pins} 920 1450 0 0 0.2 0.2 {}
T {load is registered so that the enable pins see a flop output alone; decoded straight from the counter it reached them too late for their setup at ss} 140 1550 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1240 1400 0 0 {name=x31  VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1200.0 1400.0 1180.0 1400.0 {lab=da}
C {lab_pin.sym} 1180.0 1400.0 0 0 {name=l320 sig_type=std_logic lab=da}
N 1280.0 1400.0 1300.0 1400.0 {lab=da_late}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l321 sig_type=std_logic lab=da_late}
T {hold delay} 1180 1450 0 0 0.2 0.2 {}
T {da may move 180 ps after clka, sooner than clock_rise at ss, so the first phase a flop sees it through a delay gate} 140 1600 0 0 0.3 0.3 {}

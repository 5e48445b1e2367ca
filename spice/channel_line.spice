* Same cross-section as the victim of channel_3line, with what it couples to
* its neighbours taken to ground. The ladder carries its own delay, so no
* delay is split off and no T line follows it.
.subckt channel_line tx rx gnd capacitance=0.4034p

* twenty 1 mm pi sections, half a shunt at each end
xend tx gnd channel_line_dielectric value={0.5*capacitance}
x1 tx n1 gnd channel_line_section share=1 capacitance={capacitance}
x2 n1 n2 gnd channel_line_section share=1 capacitance={capacitance}
x3 n2 n3 gnd channel_line_section share=1 capacitance={capacitance}
x4 n3 n4 gnd channel_line_section share=1 capacitance={capacitance}
x5 n4 n5 gnd channel_line_section share=1 capacitance={capacitance}
x6 n5 n6 gnd channel_line_section share=1 capacitance={capacitance}
x7 n6 n7 gnd channel_line_section share=1 capacitance={capacitance}
x8 n7 n8 gnd channel_line_section share=1 capacitance={capacitance}
x9 n8 n9 gnd channel_line_section share=1 capacitance={capacitance}
x10 n9 n10 gnd channel_line_section share=1 capacitance={capacitance}
x11 n10 n11 gnd channel_line_section share=1 capacitance={capacitance}
x12 n11 n12 gnd channel_line_section share=1 capacitance={capacitance}
x13 n12 n13 gnd channel_line_section share=1 capacitance={capacitance}
x14 n13 n14 gnd channel_line_section share=1 capacitance={capacitance}
x15 n14 n15 gnd channel_line_section share=1 capacitance={capacitance}
x16 n15 n16 gnd channel_line_section share=1 capacitance={capacitance}
x17 n16 n17 gnd channel_line_section share=1 capacitance={capacitance}
x18 n17 n18 gnd channel_line_section share=1 capacitance={capacitance}
x19 n18 n19 gnd channel_line_section share=1 capacitance={capacitance}
x20 n19 rx gnd channel_line_section share=0.5 capacitance={capacitance}
.ends channel_line

.subckt channel_line_section in out gnd share=1 capacitance=0.4034p
xconductor in out channel_line_conductor
xshunt out gnd channel_line_dielectric value={share*capacitance}
.ends channel_line_section

* 1 mm of conductor
* The two skin branches add 30 % to the resistance at 800 MHz and bring
* the internal inductance that goes with it, 0.1603 nH at 800 MHz. lext is
* the rest of the 0.40 nH the section has at 800 MHz.
.subckt channel_line_conductor a b
rdc a n1 2.5
rskin1 n1 n2 0.8554
lskin1 n1 n2 0.2723n
rskin2 n2 n3 1.4523
lskin2 n2 n3 0.09246n
lext n3 b 0.2397n
.ends channel_line_conductor

* capacitance with tan delta 0.02 at 800 MHz, 0.019 to 0.024 from 30 MHz to 3 GHz
* Three Debye branches with poles at 50 MHz, 500 MHz and 5 GHz. The value
* is the capacitance at 800 MHz, which is 0.94142 of the static one.
.subckt channel_line_dielectric a b value=1p
.param static={value/0.94142}
cbulk a b {static*0.900528}
rloss1 a n1 {3.1831n/(static*0.040457)}
closs1 n1 b {static*0.040457}
rloss2 a n2 {318.31p/(static*0.024207)}
closs2 n2 b {static*0.024207}
rloss3 a n3 {31.831p/(static*0.034808)}
closs3 n3 b {static*0.034808}
.ends channel_line_dielectric

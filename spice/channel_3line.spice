* The ladder carries its own delay, so no delay is split off and no T line
* follows it. Coupling is capacitive only, with no mutual inductance, which
* gives the most far-end crosstalk.
.subckt channel_3line tx agg1_tx agg2_tx rx agg1_rx agg2_rx gnd capacitance=0.4034p mutual=0.06p

* twenty 1 mm pi sections, half a shunt at each end
xend tx agg1_tx agg2_tx gnd channel_3line_shunt share=0.5 capacitance={capacitance} mutual={mutual}
x1 tx agg1_tx agg2_tx v1 a1 b1 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x2 v1 a1 b1 v2 a2 b2 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x3 v2 a2 b2 v3 a3 b3 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x4 v3 a3 b3 v4 a4 b4 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x5 v4 a4 b4 v5 a5 b5 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x6 v5 a5 b5 v6 a6 b6 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x7 v6 a6 b6 v7 a7 b7 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x8 v7 a7 b7 v8 a8 b8 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x9 v8 a8 b8 v9 a9 b9 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x10 v9 a9 b9 v10 a10 b10 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x11 v10 a10 b10 v11 a11 b11 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x12 v11 a11 b11 v12 a12 b12 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x13 v12 a12 b12 v13 a13 b13 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x14 v13 a13 b13 v14 a14 b14 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x15 v14 a14 b14 v15 a15 b15 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x16 v15 a15 b15 v16 a16 b16 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x17 v16 a16 b16 v17 a17 b17 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x18 v17 a17 b17 v18 a18 b18 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x19 v18 a18 b18 v19 a19 b19 gnd channel_3line_section share=1 capacitance={capacitance} mutual={mutual}
x20 v19 a19 b19 rx agg1_rx agg2_rx gnd channel_3line_section share=0.5 capacitance={capacitance} mutual={mutual}
.ends channel_3line

.subckt channel_3line_section victim_in agg1_in agg2_in victim_out agg1_out agg2_out gnd share=1 capacitance=0.4034p mutual=0.06p
xvictim victim_in victim_out channel_3line_conductor
xagg1 agg1_in agg1_out channel_3line_conductor
xagg2 agg2_in agg2_out channel_3line_conductor
xshunt victim_out agg1_out agg2_out gnd channel_3line_shunt share={share} capacitance={capacitance} mutual={mutual}
.ends channel_3line_section

* Each aggressor keeps the same total capacitance as the victim. What it
* would couple to its outer neighbour goes to ground.
.subckt channel_3line_shunt victim agg1 agg2 gnd share=1 capacitance=0.4034p mutual=0.06p
xvictim victim gnd channel_3line_dielectric value={share*(capacitance-2*mutual)}
xagg1 agg1 gnd channel_3line_dielectric value={share*(capacitance-mutual)}
xagg2 agg2 gnd channel_3line_dielectric value={share*(capacitance-mutual)}
xcouple1 victim agg1 channel_3line_dielectric value={share*mutual}
xcouple2 victim agg2 channel_3line_dielectric value={share*mutual}
.ends channel_3line_shunt

* 1 mm of conductor
* The two skin branches add 30 % to the resistance at 800 MHz and bring
* the internal inductance that goes with it, 0.1603 nH at 800 MHz. lext is
* the rest of the 0.40 nH the section has at 800 MHz.
.subckt channel_3line_conductor a b
rdc a n1 2.5
rskin1 n1 n2 0.8554
lskin1 n1 n2 0.2723n
rskin2 n2 n3 1.4523
lskin2 n2 n3 0.09246n
lext n3 b 0.2397n
.ends channel_3line_conductor

* capacitance with tan delta 0.02 at 800 MHz, 0.019 to 0.024 from 30 MHz to 3 GHz
* Three Debye branches with poles at 50 MHz, 500 MHz and 5 GHz. The value
* is the capacitance at 800 MHz, which is 0.94142 of the static one.
.subckt channel_3line_dielectric a b value=1p
.param static={value/0.94142}
cbulk a b {static*0.900528}
rloss1 a n1 {3.1831n/(static*0.040457)}
closs1 n1 b {static*0.040457}
rloss2 a n2 {318.31p/(static*0.024207)}
closs2 n2 b {static*0.024207}
rloss3 a n3 {31.831p/(static*0.034808)}
closs3 n3 b {static*0.034808}
.ends channel_3line_dielectric

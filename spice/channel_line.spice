* The victim strip of channel_3line on its own, with what it couples to its
* neighbours taken to ground. Same cross-section, formulas and fitted
* thickness, and the same split of each 1 mm section into lumped loss and a
* lossless T line. The formulas are written out here because decks that hold
* both ladders would otherwise define them twice.
.subckt channel_line tx rx gnd
+ width=12u thickness=0.6878u height=2u permittivity=3.5

* S. B. Cohn, "Problems in Strip Transmission Lines", IRE Transactions on
* Microwave Theory and Techniques, March 1955, wide strip of finite
* thickness, as two parallel plates and four fringing capacitances
.param planes={2*height + thickness}
.param ratio={planes/(2*height)}
.param fringe={(2*ratio*ln(ratio + 1) - (ratio - 1)*ln(ratio*ratio - 1))/3.14159265}

* per mm, annealed copper at 27 C
.param capacitance={1e-3*4*8.8541878e-12*permittivity*(width/(2*height) + fringe)}
.param inductance={1e-6*permittivity/(8.98755179e16*capacitance)}
.param resistance={1e-3*1.771e-8/(width*thickness)}
.param internal={1e-3*1.25664e-6*thickness/width}

xend tx gnd channel_line_dielectric_loss value={0.5*capacitance}
x1 tx n1 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x2 n1 n2 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x3 n2 n3 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x4 n3 n4 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x5 n4 n5 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x6 n5 n6 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x7 n6 n7 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x8 n7 n8 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x9 n8 n9 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x10 n9 n10 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x11 n10 n11 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x12 n11 n12 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x13 n12 n13 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x14 n13 n14 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x15 n14 n15 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x16 n15 n16 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x17 n16 n17 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x18 n17 n18 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x19 n18 n19 gnd channel_line_section share=1
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
x20 n19 rx gnd channel_line_section share=0.5
+ inductance={inductance} capacitance={capacitance} resistance={resistance} internal={internal}
.ends channel_line

.subckt channel_line_section in out gnd share=1 inductance=0.3n capacitance=0.12p resistance=4 internal=0.03n
.param bulk={capacitance/0.94142*0.900528}
xnear in line_in channel_line_conductor resistance={0.5*resistance} internal={0.5*internal}
tline line_in gnd line_out gnd z0={sqrt(inductance/bulk)} td={sqrt(inductance*bulk)} rel=10
xfar line_out out channel_line_conductor resistance={0.5*resistance} internal={0.5*internal}
xshunt out gnd channel_line_dielectric_loss value={share*capacitance}
.ends channel_line_section

* 1 mm of strip, as channel_3line_conductor
.subckt channel_line_conductor a b resistance=4 internal=0.03n
rdc a n1 {resistance} tc1=0.0039
rskin1 n1 n2 {11.788*resistance} tc1=0.0039
lskin1 n1 n2 {0.031365*internal}
rskin2 n2 b {2.0687*resistance} tc1=0.0039
lskin2 n2 b {0.051963*internal}
.ends channel_line_conductor

* Debye branches of a capacitance whose bulk is in a T line, as channel_3line_dielectric_loss
.subckt channel_line_dielectric_loss a b value=1p
.param static={value/0.94142}
rloss1 a n1 {3.1831n/(static*0.040457)}
closs1 n1 b {static*0.040457}
rloss2 a n2 {318.31p/(static*0.024207)}
closs2 n2 b {static*0.024207}
rloss3 a n3 {31.831p/(static*0.034808)}
closs3 n3 b {static*0.034808}
.ends channel_line_dielectric_loss

* cross-section
* A fine copper strip centred between two return planes, wide against the
* dielectric on each side, so the line is RC-dominated at 800 MHz. The
* thickness is the one fitted figure. It sets R_dc for 7.1 dB of victim loss
* at 800 MHz against 50 ohm at 27 C in this ladder's own ac analysis.
.param channel_width=12u channel_thickness=0.6878u channel_spacing=6u channel_height=2u channel_permittivity=3.5

* S. B. Cohn, "Problems in Strip Transmission Lines", IRE Transactions on
* Microwave Theory and Techniques, March 1955, wide strip of finite
* thickness, as two parallel plates and four fringing capacitances, valid for
* W/(b - t) above 0.35. The fringe term takes b/(b - t).
.func strip_fringe(ratio) {(2*ratio*ln(ratio + 1) - (ratio - 1)*ln(ratio*ratio - 1))/3.14159265}
.func strip_capacitance(width, thickness, height, permittivity)
+ {4*8.8541878e-12*permittivity*(width/(2*height) + strip_fringe(1 + thickness/(2*height)))}
.func strip_impedance(width, thickness, height, permittivity)
+ {sqrt(permittivity)/(299792458*strip_capacitance(width, thickness, height, permittivity))}
.param channel_impedance={strip_impedance(channel_width, channel_thickness, channel_height, channel_permittivity)}

* The delay is kept out of the lumped parts. Each 1 mm section lumps its
* series loss, its coupling and its dielectric loss, and a lossless T line
* carries the rest of the self inductance and the bulk of the capacitance to
* ground. The return planes are taken as lossless.
.subckt channel_3line tx agg1_tx agg2_tx rx agg1_rx agg2_rx gnd
+ width={channel_width} thickness={channel_thickness} spacing={channel_spacing}
+ height={channel_height} permittivity={channel_permittivity}
.param planes={2*height + thickness}

* S. B. Cohn, "Shielded Coupled-Strip Transmission Line", IRE Transactions
* on Microwave Theory and Techniques, October 1955, even and odd mode
* impedances of zero-thickness strips. The dielectric is homogeneous, so the
* inductive and capacitive coupling coefficients are equal.
.param inner={tanh(3.14159265*width/(2*planes))}
.param outer={tanh(3.14159265*(width + spacing)/(2*planes))}
.param even={elliptic_ratio(inner*outer)}
.param odd={elliptic_ratio(inner/outer)}
.param coupling={(even - odd)/(even + odd)}

* per mm, annealed copper at 27 C
* L C is the permittivity over c squared for the external inductance.
.param capacitance={1e-3*strip_capacitance(width, thickness, height, permittivity)}
.param inductance={1e-6*permittivity/(8.98755179e16*capacitance)}
.param resistance={1e-3*1.771e-8/(width*thickness)}
.param internal={1e-3*1.25664e-6*thickness/width}

xend tx agg1_tx agg2_tx gnd channel_3line_shunt share=0.5 capacitance={capacitance} coupling={coupling}
x1 tx agg1_tx agg2_tx v1 a1 b1 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x2 v1 a1 b1 v2 a2 b2 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x3 v2 a2 b2 v3 a3 b3 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x4 v3 a3 b3 v4 a4 b4 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x5 v4 a4 b4 v5 a5 b5 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x6 v5 a5 b5 v6 a6 b6 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x7 v6 a6 b6 v7 a7 b7 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x8 v7 a7 b7 v8 a8 b8 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x9 v8 a8 b8 v9 a9 b9 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x10 v9 a9 b9 v10 a10 b10 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x11 v10 a10 b10 v11 a11 b11 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x12 v11 a11 b11 v12 a12 b12 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x13 v12 a12 b12 v13 a13 b13 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x14 v13 a13 b13 v14 a14 b14 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x15 v14 a14 b14 v15 a15 b15 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x16 v15 a15 b15 v16 a16 b16 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x17 v16 a16 b16 v17 a17 b17 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x18 v17 a17 b17 v18 a18 b18 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x19 v18 a18 b18 v19 a19 b19 gnd channel_3line_section share=1
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
x20 v19 a19 b19 rx agg1_rx agg2_rx gnd channel_3line_section share=0.5
+ inductance={inductance} capacitance={capacitance} coupling={coupling} resistance={resistance} internal={internal}
.ends channel_3line

* ratio of complete elliptic integrals K(k')/K(k), closed form of W. Hilberg,
* "From Approximations to Exact Relations for Characteristic Impedances",
* IEEE Transactions on Microwave Theory and Techniques, May 1969
.func elliptic_ratio(k) {k <= 0.7071068 ? ln(2*(1 + sqrt(sqrt(1 - k*k)))/(1 - sqrt(sqrt(1 - k*k))))/3.14159265
+ : 3.14159265/ln(2*(1 + sqrt(k))/(1 - sqrt(k)))}

* 1 mm of three strips
* Each strip's series loss is split in two halves about its T line, which
* keeps the section symmetric. The lumped inductors hold all of the mutual
* inductance at a coupling of 0.5, which keeps the 3 by 3 inductance matrix
* positive, and the T lines carry the rest of the self inductance and the
* bulk part of the capacitance to ground. Each aggressor keeps the same total
* capacitance as the victim and what it would couple to its outer neighbour
* goes to ground.
.subckt channel_3line_section victim_in agg1_in agg2_in victim_out agg1_out agg2_out gnd
+ share=1 inductance=0.3n capacitance=0.12p coupling=0.05 resistance=4 internal=0.03n
.param mutual={coupling*inductance}
.param line_inductance={inductance - 2*mutual}
.param victim_bulk={(capacitance - 2*coupling*capacitance)/0.94142*0.900528}
.param aggressor_bulk={(capacitance - coupling*capacitance)/0.94142*0.900528}

* first half of the series loss
xvictim_near victim_in victim_near channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}
xagg1_near agg1_in agg1_near channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}
xagg2_near agg2_in agg2_near channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}
lvictim_near victim_near victim_line_in {mutual}
lagg1_near agg1_near agg1_line_in {mutual}
lagg2_near agg2_near agg2_line_in {mutual}
kagg1_near lvictim_near lagg1_near 0.5
kagg2_near lvictim_near lagg2_near 0.5

* delay
tvictim victim_line_in gnd victim_line_out gnd z0={sqrt(line_inductance/victim_bulk)} td={sqrt(line_inductance*victim_bulk)} rel=10
tagg1 agg1_line_in gnd agg1_line_out gnd z0={sqrt(line_inductance/aggressor_bulk)} td={sqrt(line_inductance*aggressor_bulk)} rel=10
tagg2 agg2_line_in gnd agg2_line_out gnd z0={sqrt(line_inductance/aggressor_bulk)} td={sqrt(line_inductance*aggressor_bulk)} rel=10

* second half
lvictim_far victim_line_out victim_far {mutual}
lagg1_far agg1_line_out agg1_far {mutual}
lagg2_far agg2_line_out agg2_far {mutual}
kagg1_far lvictim_far lagg1_far 0.5
kagg2_far lvictim_far lagg2_far 0.5
xvictim_far victim_far victim_out channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}
xagg1_far agg1_far agg1_out channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}
xagg2_far agg2_far agg2_out channel_3line_conductor resistance={0.5*resistance} internal={0.5*internal}

xshunt victim_out agg1_out agg2_out gnd channel_3line_shunt share={share} capacitance={capacitance} coupling={coupling}
.ends channel_3line_section

* lumped part of the capacitance, the bulk to ground being in the T lines
.subckt channel_3line_shunt victim agg1 agg2 gnd share=1 capacitance=0.12p coupling=0.05
xvictim victim gnd channel_3line_dielectric_loss value={share*(capacitance - 2*coupling*capacitance)}
xagg1 agg1 gnd channel_3line_dielectric_loss value={share*(capacitance - coupling*capacitance)}
xagg2 agg2 gnd channel_3line_dielectric_loss value={share*(capacitance - coupling*capacitance)}
xcouple1 victim agg1 channel_3line_dielectric value={share*coupling*capacitance}
xcouple2 victim agg2 channel_3line_dielectric value={share*coupling*capacitance}
.ends channel_3line_shunt

* 1 mm of strip
* The current enters the strip from both faces, so its internal impedance
* is R_dc (kt/2) coth(kt/2) with k = (1 + j)/skin depth. Two branches fit it
* within 0.01 % up to 15 rho/(mu0 t^2) in radian frequency, 71 GHz for this
* strip. Copper's 0.39 %/K about 27 C is on every resistor and on none of
* the inductors, which keeps the fit at every temperature.
.subckt channel_3line_conductor a b resistance=4 internal=0.03n
rdc a n1 {resistance} tc1=0.0039
rskin1 n1 n2 {11.788*resistance} tc1=0.0039
lskin1 n1 n2 {0.031365*internal}
rskin2 n2 b {2.0687*resistance} tc1=0.0039
lskin2 n2 b {0.051963*internal}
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

* the Debye branches alone, for a capacitance whose bulk is in a T line
.subckt channel_3line_dielectric_loss a b value=1p
.param static={value/0.94142}
rloss1 a n1 {3.1831n/(static*0.040457)}
closs1 n1 b {static*0.040457}
rloss2 a n2 {318.31p/(static*0.024207)}
closs2 n2 b {static*0.024207}
rloss3 a n3 {31.831p/(static*0.034808)}
closs3 n3 b {static*0.034808}
.ends channel_3line_dielectric_loss

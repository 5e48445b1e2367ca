rx_ckrx: forwarded clock receiver with its 16-lane load
vsupply vdd 0 {vdd}

* 800 MHz clock from the far end, 0 to 0.6 V behind 50 ohm, 60 ps edges
* the dc values put the receiver at its crossing for the noise analysis
vclockp sourcep 0 dc 0.3 ac 1 pulse(0 0.6 0 60p 60p 565p 1250p)
vclockn sourcen 0 dc 0.3 pulse(0 0.6 625p 60p 60p 565p 1250p)
rsourcep sourcep drivep 50
rsourcen sourcen driven 50

* trace, 20 sections of 1 mm with 30 % skin loss at 800 MHz, then pad and termination
.subckt trace near far
r1 near n1 3.25
l1 n1 m1 0.4n
c1 m1 0 0.39p
r2 m1 n2 3.25
l2 n2 m2 0.4n
c2 m2 0 0.39p
r3 m2 n3 3.25
l3 n3 m3 0.4n
c3 m3 0 0.39p
r4 m3 n4 3.25
l4 n4 m4 0.4n
c4 m4 0 0.39p
r5 m4 n5 3.25
l5 n5 m5 0.4n
c5 m5 0 0.39p
r6 m5 n6 3.25
l6 n6 m6 0.4n
c6 m6 0 0.39p
r7 m6 n7 3.25
l7 n7 m7 0.4n
c7 m7 0 0.39p
r8 m7 n8 3.25
l8 n8 m8 0.4n
c8 m8 0 0.39p
r9 m8 n9 3.25
l9 n9 m9 0.4n
c9 m9 0 0.39p
r10 m9 n10 3.25
l10 n10 m10 0.4n
c10 m10 0 0.39p
r11 m10 n11 3.25
l11 n11 m11 0.4n
c11 m11 0 0.39p
r12 m11 n12 3.25
l12 n12 m12 0.4n
c12 m12 0 0.39p
r13 m12 n13 3.25
l13 n13 m13 0.4n
c13 m13 0 0.39p
r14 m13 n14 3.25
l14 n14 m14 0.4n
c14 m14 0 0.39p
r15 m14 n15 3.25
l15 n15 m15 0.4n
c15 m15 0 0.39p
r16 m15 n16 3.25
l16 n16 m16 0.4n
c16 m16 0 0.39p
r17 m16 n17 3.25
l17 n17 m17 0.4n
c17 m17 0 0.39p
r18 m17 n18 3.25
l18 n18 m18 0.4n
c18 m18 0 0.39p
r19 m18 n19 3.25
l19 n19 m19 0.4n
c19 m19 0 0.39p
r20 m19 n20 3.25
l20 n20 far 0.4n
c20 far 0 0.39p
.ends

xtracep drivep padp trace
xtracen driven padn trace
cpadp padp 0 220f
cpadn padn 0 220f
rtermp padp 0 50
rtermn padn 0 50

xckrx padp padn cka ckb vdd 0 rx_ckrx

* sixteen delay-line first stages and the spine wire on each output
xgatea cka 0 sky130_fd_pr__cap_mim_m3_1 W=8.75 L=8.75 MF=1 m=1
xgateb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=8.75 L=8.75 MF=1 m=1
xspinea cka 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xspineb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

.control
set num_threads=1
tran 1p 14n
let input = v(padp) - v(padn)
let half = mean(v(vdd)) / 2
let level20 = 0.2 * mean(v(vdd))
let level80 = 0.8 * mean(v(vdd))

* edges after 8 ns of settling, each set to -1 first so a missed one shows
let input_rise = -1
let input_fall = -1
let input_next = -1
let cka_rise = -1
let cka_fall = -1
let cka_next = -1
let ckb_rise = -1
let ckb_fall = -1
let cka_20 = -1
let cka_80 = -1
meas tran input_rise when input=0 rise=1 td=8n >> edges.txt
meas tran input_fall when input=0 fall=1 td=$&input_rise >> edges.txt
meas tran input_next when input=0 rise=1 td=$&input_fall >> edges.txt
meas tran cka_rise when v(cka)=$&half rise=1 td=$&input_rise >> edges.txt
meas tran cka_fall when v(cka)=$&half fall=1 td=$&input_fall >> edges.txt
meas tran cka_next when v(cka)=$&half rise=1 td=$&input_next >> edges.txt
meas tran ckb_fall when v(ckb)=$&half fall=1 td=$&input_rise >> edges.txt
meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&input_fall >> edges.txt
meas tran cka_20 when v(cka)=$&level20 rise=1 td=$&input_rise >> edges.txt
meas tran cka_80 when v(cka)=$&level80 rise=1 td=$&cka_20 >> edges.txt

* four periods for current and swing
let window = input_rise + 4 * 1.25n
let supply = 0
let input_pp = -1
meas tran supply avg i(vsupply) from=$&input_rise to=$&window >> edges.txt
meas tran input_pp pp input from=$&input_rise to=$&window >> edges.txt

* converter output slope at its mid level
let y_low = -1
let y_high = -1
let y_rise = -1
let y_fall = -1
let slope_rise = 0
let slope_fall = 0
meas tran y_low min v(xckrx.y_a) from=$&input_rise to=$&window >> edges.txt
meas tran y_high max v(xckrx.y_a) from=$&input_rise to=$&window >> edges.txt
let y_mid = (y_low + y_high) / 2
meas tran y_rise when v(xckrx.y_a)=$&y_mid rise=1 td=$&input_rise >> edges.txt
meas tran y_fall when v(xckrx.y_a)=$&y_mid fall=1 td=$&input_fall >> edges.txt
let y_slope = deriv(v(xckrx.y_a))
meas tran slope_rise find y_slope at=$&y_rise >> edges.txt
meas tran slope_fall find y_slope at=$&y_fall >> edges.txt

let found = (input_rise gt 0) and (input_fall gt 0) and (input_next gt 0) and (cka_rise gt 0)
let found = found and (cka_fall gt 0) and (cka_next gt 0) and (ckb_rise gt 0) and (ckb_fall gt 0)
let found = found and (cka_20 gt 0) and (cka_80 gt 0) and (input_pp gt 0) and (supply lt 0)
let found = found and (y_rise gt 0) and (y_fall gt 0) and (slope_rise gt 0) and (slope_fall lt 0)
if found = 0
  echo "Error: a clock edge was not found"
  quit 1
end

let delay_rise_ps = 1e12 * (cka_rise - input_rise)
let delay_fall_ps = 1e12 * (cka_fall - input_fall)
let delay_ps = (delay_rise_ps + delay_fall_ps) / 2
let duty_pct = 100 * (cka_fall - cka_rise) / (cka_next - cka_rise)
let skew_ps = 1e12 * max(abs(cka_rise - ckb_fall), abs(cka_fall - ckb_rise))
let rise_ps = 1e12 * (cka_80 - cka_20)
let current_ma = -1000 * supply
let input_mvpp = 1000 * input_pp
let slope = min(slope_rise, -slope_fall)
set edges = $curplot

* jitter estimate, converter noise at the crossing over its slope there
noise v(xckrx.y_a) vclockp dec 20 1meg 20g
set spectrum = $curplot
setplot $edges
let noise_mv = -1
let noise_mv = 1000 * {$spectrum}.onoise_total
if noise_mv le 0
  echo "Error: no converter noise"
  quit 1
end
let jitter_ps = 1e9 * noise_mv / slope

echo "input_mvpp = $&input_mvpp"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "current_ma = $&current_ma"
echo "noise_mv = $&noise_mv"
echo "jitter_ps = $&jitter_ps"
quit 0
.endc
.end

rx_rl: return loss at the receiver pad against 50 ohm, 50 to 800 MHz
vsupply vdd 0 {vdd}

* 50 ohm source, pad held at the data's mid level of 0.1 V
vsource source 0 dc 0.2 ac 1
rsource source pad 50

* receiver pad as built
xpad pad in vdd 0 pad_esd
xterm in 0 rx_term
* wire estimate, the same as the receiver level's
xwire_in in 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

* both phases' slicer pairs, clocks low, trims at 32
vthreshold_high vth_hi 0 0.14
vthreshold_low vth_lo 0 0.06
vclock clk 0 0
vcalibrate cal 0 0
xslicer_a in vth_hi vth_lo clk cal vdd 0 0 0 0 0 vdd 0 0 0 0 0 q_hi_a q_lo_a vdd 0 rx_slicer_pair
xslicer_b in vth_hi vth_lo clk cal vdd 0 0 0 0 0 vdd 0 0 0 0 0 q_hi_b q_lo_b vdd 0 rx_slicer_pair

* 5 fF on each decision
xload_hi_a q_hi_a 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mf=1
xload_lo_a q_lo_a 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mf=1
xload_hi_b q_hi_b 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mf=1
xload_lo_b q_lo_b 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mf=1

.control
set num_threads=1
op
let pad_bias_mv = 1000 * v(pad)
if (pad_bias_mv lt 60) or (pad_bias_mv gt 140)
  echo "error: pad bias $&pad_bias_mv mV is not near the mid level"
  quit 1
end
echo "pad_bias_mv = $&pad_bias_mv"

ac lin 151 50meg 800meg
let points = length(frequency)
let hertz = real(frequency)
let impedance = v(pad) / (-i(vsource))
let reflection = (impedance - 50) / (impedance + 50)
let loss = -db(reflection)

* refuse figures from a wrong sweep or a dead node
if points ne 151
  echo "error: ac sweep gave $&points points"
  quit 1
end
if (abs(hertz[0] - 50e6) gt 1) or (abs(hertz[150] - 800e6) gt 1)
  echo "error: ac sweep does not span 50 to 800 MHz"
  quit 1
end
let worst = loss[0]
let worst_hertz = hertz[0]
let bad = 0
let k = 0
while k lt points
  if (loss[k] le 0) or (loss[k] gt 80)
    let bad = bad + 1
  end
  if loss[k] lt worst
    let worst = loss[k]
    let worst_hertz = hertz[k]
  end
  let k = k + 1
end
if bad gt 0
  echo "error: $&bad points have no sensible return loss"
  quit 1
end

let rl_min_db = worst
let rl_min_mhz = worst_hertz / 1e6
let rl_800_db = loss[150]
let zin_800_ohm = abs(impedance[150])
echo "rl_min_db = $&rl_min_db"
echo "rl_min_mhz = $&rl_min_mhz"
echo "rl_800_db = $&rl_800_db"
echo "zin_800_ohm = $&zin_800_ohm"
quit 0
.endc
.end

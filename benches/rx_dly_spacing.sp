rx_dly clka to clkb spacing at codes 0 and 127
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* complementary 800 MHz clocks, stopped in their low and high states from 3.4 to 8.5 ns
* so that every edge launched before the registers held the code has left the line
vtrain train 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
vgate gate 0 pwl(0 1 3.4n 1 3.5n 0 8.4n 0 8.5n 1)
bcka sourcea 0 v = v(train) * v(gate)
rcka sourcea cka_in 50
bckb sourceb 0 v = {vdd} - v(train) * v(gate)
rckb sourceb ckb_in 50

* gray code, set per run by alter
vcode6 level6 0 0
vcode5 level5 0 0
vcode4 level4 0 0
vcode3 level3 0 0
vcode2 level2 0 0
vcode1 level1 0 0
vcode0 level0 0 0
rcode6 level6 code6 1k
rcode5 level5 code5 1k
rcode4 level4 code4 1k
rcode3 level3 code3 1k
rcode2 level2 code2 1k
rcode1 level1 code1 1k
rcode0 level0 code0 1k

xdelay cka_in ckb_in code6 code5 code4 code3 code2 code1 code0 clka clkb clka_d clkb_d vdd vss rx_dly

* next stages: slicer, selector, demux and wire on clka and clkb, selector on the delayed copies
xloada clka vss sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
xloadb clkb vss sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
xloadad clka_d vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
xloadbd clkb_d vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1

.control
set num_threads=1
option klu
save v(cka_in) v(ckb_in) v(clka) v(clkb) v(clka_d) i(vdd)
let half = supply / 2
let period = 1250p

* the shortest and the longest line
compose codes values 0 127
let count = length(codes)
let delay_a = vector(count) * 0
let delay_b = vector(count) * 0
let high_a = vector(count) * 0
let high_b = vector(count) * 0
let late_a = vector(count) * 0
let spacing_a = vector(count) * 0
let energy = vector(count) * 0
let failures = 0

let index = 0
while index < count
  let code = codes[index]
  let binary = vector(8) * 0
  let bit = 0
  while bit < 7
    let binary[bit] = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    let bit = bit + 1
  end
  let gray = vector(7) * 0
  let bit = 0
  while bit < 7
    let gray[bit] = supply * (binary[bit] - binary[bit + 1])^2
    let bit = bit + 1
  end
  let level = gray[6]
  alter vcode6 dc = $&level
  let level = gray[5]
  alter vcode5 dc = $&level
  let level = gray[4]
  alter vcode4 dc = $&level
  let level = gray[3]
  alter vcode3 dc = $&level
  let level = gray[2]
  alter vcode2 dc = $&level
  let level = gray[1]
  alter vcode1 dc = $&level
  let level = gray[0]
  alter vcode0 dc = $&level
  tran 10p 19n

  * the third edge after the restart, every earlier edge counted from the restart
  let restart = 8.5n
  foreach name in_a out_a in_b out_b fall_a fall_b late_a_at after_b
    let $name = -1
  end
  let current = 1
  meas tran in_a when v(cka_in)=$&half rise=3 td=$&restart
  meas tran out_a when v(clka)=$&half rise=3 td=$&restart
  meas tran in_b when v(ckb_in)=$&half rise=3 td=$&restart
  meas tran out_b when v(clkb)=$&half rise=3 td=$&restart
  meas tran fall_a when v(clka)=$&half fall=1 td=$&out_a
  meas tran fall_b when v(clkb)=$&half fall=1 td=$&out_b
  meas tran late_a_at when v(clka_d)=$&half rise=1 td=$&out_a
  meas tran after_b when v(clkb)=$&half rise=1 td=$&out_a
  meas tran current avg i(vdd) from=14.35n to=16.85n
  let found = (in_a gt 0) and (out_a gt 0) and (in_b gt 0) and (out_b gt 0) and (fall_a gt 0)
  let found = found and (fall_b gt 0) and (late_a_at gt 0) and (after_b gt 0) and (current lt 0)
  if found = 0
    echo "Error: a measure failed at code $&code"
    let failures = failures + 1
  end
  let rise_a = out_a - in_a
  let rise_b = out_b - in_b
  let high = fall_a - out_a
  let highb = fall_b - out_b
  let late = late_a_at - out_a
  let spacing = after_b - out_a
  let spacing_a[index] = spacing
  let delay_a[index] = rise_a
  let delay_b[index] = rise_b
  let high_a[index] = high
  let high_b[index] = highb
  let late_a[index] = late
  let energy[index] = -current * supply / 1.6e9
  let rise_a = rise_a * 1e12
  let rise_b = rise_b * 1e12
  let high = high * 1e12
  let highb = highb * 1e12
  echo "code $&code delay_a_ps $&rise_a delay_b_ps $&rise_b high_a_ps $&high high_b_ps $&highb"
  let index = index + 1
end

* steps between adjacent codes, reversals between any two measured codes
let step_max = -1
let step_min = 1
let adjacent = 0
let reversals = 0
let skew_max = 0
let spacing_low = 1
let spacing_high = 0
let duty_error_max = 0
let index = 0
while index < count
  let spacing_low = min(spacing_low, spacing_a[index])
  let spacing_high = max(spacing_high, spacing_a[index])
  let skew = abs(delay_a[index] - delay_b[index])
  if skew > skew_max
    let skew_max = skew
  end
  let duty_error = max(abs(high_a[index] / period - 0.5), abs(high_b[index] / period - 0.5))
  if duty_error > duty_error_max
    let duty_error_max = duty_error
  end
  if index > 0
    let gap = codes[index] - codes[index - 1]
    let step_a = delay_a[index] - delay_a[index - 1]
    let step_b = delay_b[index] - delay_b[index - 1]
    if step_a < 0
      let reversals = reversals + 1
    end
    if step_b < 0
      let reversals = reversals + 1
    end
    if gap = 1
      let step_max = max(step_max, max(step_a, step_b))
      let step_min = min(step_min, min(step_a, step_b))
      let adjacent = adjacent + 1
    end
  end
  let index = index + 1
end

let top = count - 1
let delay_min_ps = delay_a[0] * 1e12
let range_ps = (delay_a[top] - delay_a[0]) * 1e12
let step_max_ps = step_max * 1e12
let step_min_ps = step_min * 1e12
let chain_skew_max_ps = skew_max * 1e12
let duty_pct_code0 = high_a[0] / period * 100
let duty_pct_top = high_a[top] / period * 100
let duty_error_max_pct = duty_error_max * 100
let delay_d_ps = late_a[0] * 1e12
let energy_pj_per_bit_code0 = energy[0] * 1e12
let energy_pj_per_bit_top = energy[top] * 1e12
let codes_measured = count
let spacing_min_ps = spacing_low * 1e12
let spacing_max_ps = spacing_high * 1e12
echo "delay_min_ps = $&delay_min_ps"
echo "range_ps = $&range_ps"
* steps only where two measured codes are neighbours, which codes 0 and 127 alone are not
if adjacent > 0
  echo "step_max_ps = $&step_max_ps"
  echo "step_min_ps = $&step_min_ps"
end
echo "reversals = $&reversals"
echo "chain_skew_max_ps = $&chain_skew_max_ps"
echo "duty_pct_code0 = $&duty_pct_code0"
echo "duty_pct_top = $&duty_pct_top"
echo "duty_error_max_pct = $&duty_error_max_pct"
echo "delay_d_ps = $&delay_d_ps"
echo "energy_pj_per_bit_code0 = $&energy_pj_per_bit_code0"
echo "energy_pj_per_bit_top = $&energy_pj_per_bit_top"
echo "codes_measured = $&codes_measured"
echo "spacing_min_ps = $&spacing_min_ps"
echo "spacing_max_ps = $&spacing_max_ps"
echo "measure_failures = $&failures"
if codes[0] > 0 | codes[top] < 127
  echo "Error: the code list needs codes 0 and 127 and one adjacent pair"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
.endc
.end

rx_dly delay line code sweep
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* complementary 800 MHz clocks
vcka sourcea 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
rcka sourcea cka_in 50
vckb sourceb 0 pulse({vdd} 0 100p 60p 60p 565p 1250p)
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

* codes on both sides of a carry into every bit
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127
let count = length(codes)
let delay_a = vector(count) * 0
let delay_b = vector(count) * 0
let high_a = vector(count) * 0
let high_b = vector(count) * 0
let late_a = vector(count) * 0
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
  tran 10p 13.5n

  * the load lines have settled before the fifth edge of either clock
  let rise_a = -1
  let rise_b = -1
  let high = -1
  let highb = -1
  let late = -1
  let current = 1
  meas tran rise_a trig v(cka_in) val=$&half rise=5 targ v(clka) val=$&half rise=5
  meas tran rise_b trig v(ckb_in) val=$&half rise=5 targ v(clkb) val=$&half rise=5
  meas tran high trig v(clka) val=$&half rise=5 targ v(clka) val=$&half fall=5
  meas tran highb trig v(clkb) val=$&half rise=5 targ v(clkb) val=$&half fall=6
  meas tran late trig v(clka) val=$&half rise=5 targ v(clka_d) val=$&half rise=5
  meas tran current avg i(vdd) from=9.6n to=13.35n
  if rise_a <= 0 | rise_b <= 0 | high <= 0 | highb <= 0 | late <= 0 | current >= 0
    echo "Error: a measure failed at code $&code"
    let failures = failures + 1
  end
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
let duty_error_max = 0
let index = 0
while index < count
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
echo "delay_min_ps = $&delay_min_ps"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "reversals = $&reversals"
echo "chain_skew_max_ps = $&chain_skew_max_ps"
echo "duty_pct_code0 = $&duty_pct_code0"
echo "duty_pct_top = $&duty_pct_top"
echo "duty_error_max_pct = $&duty_error_max_pct"
echo "delay_d_ps = $&delay_d_ps"
echo "energy_pj_per_bit_code0 = $&energy_pj_per_bit_code0"
echo "energy_pj_per_bit_top = $&energy_pj_per_bit_top"
echo "codes_measured = $&codes_measured"
echo "measure_failures = $&failures"
if adjacent = 0 | codes[0] > 0 | codes[top] < 127
  echo "Error: the code list needs codes 0 and 127 and one adjacent pair"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
.endc
.end

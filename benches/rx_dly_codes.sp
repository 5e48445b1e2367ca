rx_dly every code in one transient, stepped in binary order
.csparam supply={vdd}
.csparam first_code={first}
.csparam code_count={count}
.csparam stop_time={start + (count + lead + 2)*window}
.csparam lead_windows={lead}
.param window=6.25n start=3.2n

vdd vdd 0 {vdd}
vss vss 0 0

* complementary 800 MHz clocks, stopped from 3.4 to 8.5 ns so that every edge launched
* before the registers held code 0 has left the line
vtrain train 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
vgate gate 0 pwl(0 1 3.4n 1 3.5n 0 8.4n 0 8.5n 1)
bcka sourcea 0 v = v(train) * v(gate)
rcka sourcea cka_in 50
bckb sourceb 0 v = {vdd} - v(train) * v(gate)
rckb sourceb ckb_in 50

* gray bit k is high for codes 2^k to 3*2^k - 1 modulo 2^(k+2), one code every five cycles
* from 15.7 ns on, each change in mid cycle; the run steps count codes up from code first, which
* the line holds from the start for lead more windows, so that a long line's first edges after
* the restart have settled before the first code is read; a bit that starts high is a pulse to 0
.param first=0 count=128 lead=1
.param phase6={first - 256*floor(first/256)} high6={phase6 >= 64 && phase6 < 192 ? 1 : 0}
.param edge6={start + window*(lead + (high6 ? (192 - phase6) - 256*floor((192 - phase6)/256) : (64 - phase6) - 256*floor((64 - phase6)/256)))}
.param phase5={first - 128*floor(first/128)} high5={phase5 >= 32 && phase5 < 96 ? 1 : 0}
.param edge5={start + window*(lead + (high5 ? (96 - phase5) - 128*floor((96 - phase5)/128) : (32 - phase5) - 128*floor((32 - phase5)/128)))}
.param phase4={first - 64*floor(first/64)} high4={phase4 >= 16 && phase4 < 48 ? 1 : 0}
.param edge4={start + window*(lead + (high4 ? (48 - phase4) - 64*floor((48 - phase4)/64) : (16 - phase4) - 64*floor((16 - phase4)/64)))}
.param phase3={first - 32*floor(first/32)} high3={phase3 >= 8 && phase3 < 24 ? 1 : 0}
.param edge3={start + window*(lead + (high3 ? (24 - phase3) - 32*floor((24 - phase3)/32) : (8 - phase3) - 32*floor((8 - phase3)/32)))}
.param phase2={first - 16*floor(first/16)} high2={phase2 >= 4 && phase2 < 12 ? 1 : 0}
.param edge2={start + window*(lead + (high2 ? (12 - phase2) - 16*floor((12 - phase2)/16) : (4 - phase2) - 16*floor((4 - phase2)/16)))}
.param phase1={first - 8*floor(first/8)} high1={phase1 >= 2 && phase1 < 6 ? 1 : 0}
.param edge1={start + window*(lead + (high1 ? (6 - phase1) - 8*floor((6 - phase1)/8) : (2 - phase1) - 8*floor((2 - phase1)/8)))}
.param phase0={first - 4*floor(first/4)} high0={phase0 >= 1 && phase0 < 3 ? 1 : 0}
.param edge0={start + window*(lead + (high0 ? (3 - phase0) - 4*floor((3 - phase0)/4) : (1 - phase0) - 4*floor((1 - phase0)/4)))}

vcode6 level6 0 pulse({high6*vdd} {(1 - high6)*vdd} {edge6} 100p 100p {128 * window - 100p} {256 * window})
vcode5 level5 0 pulse({high5*vdd} {(1 - high5)*vdd} {edge5} 100p 100p {64 * window - 100p} {128 * window})
vcode4 level4 0 pulse({high4*vdd} {(1 - high4)*vdd} {edge4} 100p 100p {32 * window - 100p} {64 * window})
vcode3 level3 0 pulse({high3*vdd} {(1 - high3)*vdd} {edge3} 100p 100p {16 * window - 100p} {32 * window})
vcode2 level2 0 pulse({high2*vdd} {(1 - high2)*vdd} {edge2} 100p 100p {8 * window - 100p} {16 * window})
vcode1 level1 0 pulse({high1*vdd} {(1 - high1)*vdd} {edge1} 100p 100p {4 * window - 100p} {8 * window})
vcode0 level0 0 pulse({high0*vdd} {(1 - high0)*vdd} {edge0} 100p 100p {2 * window - 100p} {4 * window})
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
save v(cka_in) v(clka) v(clkb) v(clka_d) v(clkb_d)
let half = supply / 2
let period = 1250p
let restart = 8.5n
tran 10p $&stop_time

* the run's code n is applied at 3.2 ns + (n + lead) windows and reaches the loads 3.4 ns later, so
* it is read on the edge launched 4.4 ns after it was applied, which leaves the line before the next
* code switches; edges are counted from the restart
let count = code_count
let delay = vector(count) * 0
let spacing = vector(count) * 0
let failed = vector(count) * 0
let gap_min = 1
let spacing_low = 1
let spacing_high = 0
let code = 0
while code < count
  let index = 5 * (code + lead_windows)
  foreach name t_in t_rise t_fall t_next t_b t_b_fall t_open_b t_open_a
    let $name = -1
  end
  meas tran t_in when v(cka_in)=$&half rise=$&index td=$&restart
  meas tran t_rise when v(clka)=$&half rise=$&index td=$&restart
  meas tran t_fall when v(clka)=$&half fall=1 td=$&t_rise
  meas tran t_next when v(clka)=$&half rise=1 td=$&t_fall
  meas tran t_b when v(clkb)=$&half rise=1 td=$&t_rise
  meas tran t_b_fall when v(clkb)=$&half fall=1 td=$&t_b
  meas tran t_open_b when v(clkb_d)=$&half rise=1 td=$&t_fall
  meas tran t_open_a when v(clka_d)=$&half rise=1 td=$&t_b_fall
  if t_in <= 0 | t_rise <= 0 | t_fall <= 0 | t_next <= 0 | t_b <= 0 | t_b_fall <= 0 | t_open_b <= 0 | t_open_a <= 0
    let failed[code] = 1
  else
    let high = t_fall - t_rise
    let low = t_next - t_fall
    if high < 400p | low < 400p | abs(high + low - period) > 25p
      let failed[code] = 1
    end
    let delay[code] = t_rise - t_in
    let spacing[code] = t_b - t_rise
    let spacing_low = min(spacing_low, t_b - t_rise)
    let spacing_high = max(spacing_high, t_b - t_rise)
    let gap_min = min(gap_min, min(t_open_b - t_fall, t_open_a - t_b_fall))
  end
  let code = code + 1
end

* steps between neighbouring codes, a lost edge shows as a step near a period
let step_max = -1
let step_min = 1
let reversals = 0
let code = 1
while code < count
  let step = delay[code] - delay[code - 1]
  if failed[code] = 0 & failed[code - 1] = 0
    let step_max = max(step_max, step)
    let step_min = min(step_min, step)
    if step <= 0
      let reversals = reversals + 1
    end
  end
  if step > 200p | step < -200p
    let failed[code] = 1
  end
  let code = code + 1
end
let codes_failed = mean(failed) * length(failed)
let code = 0
while code < count
  let delay_ps = delay[code] * 1e12
  let spacing_ps = spacing[code] * 1e12
  let flag = failed[code]
  let applied = first_code + code
  echo "code $&applied delay_ps $&delay_ps spacing_ps $&spacing_ps failed $&flag"
  let code = code + 1
end

let delay_first_ps = delay[0] * 1e12
let delay_last_ps = delay[count - 1] * 1e12
let last_code = first_code + count - 1
let step_max_ps = step_max * 1e12
let step_min_ps = step_min * 1e12
let spacing_min_ps = spacing_low * 1e12
let spacing_max_ps = spacing_high * 1e12
let gap_min_ps = gap_min * 1e12
echo "codes_failed = $&codes_failed"
echo "first_code = $&first_code"
echo "last_code = $&last_code"
echo "delay_first_ps = $&delay_first_ps"
echo "delay_last_ps = $&delay_last_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "reversals = $&reversals"
echo "spacing_min_ps = $&spacing_min_ps"
echo "spacing_max_ps = $&spacing_max_ps"
echo "gap_min_ps = $&gap_min_ps"
.endc
.end

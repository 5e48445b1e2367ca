rx_dly delay line one gray step while running
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* complementary 800 MHz clocks
vcka sourcea 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
rcka sourcea cka_in 50
vckb sourceb 0 pulse({vdd} 0 100p 60p 60p 565p 1250p)
rckb sourceb ckb_in 50

* gray 63 is 0100000 and gray 64 is 1100000, so only code6 moves
* it rises on a clock edge and falls in mid cycle
vcode6 level6 0 pwl(0 0 8.84n 0 8.9n {vdd} 20.69n {vdd} 20.75n 0)
vcode5 level5 0 {vdd}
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
save v(cka_in) v(clka) v(xdelay.sync_clock) v(xdelay.gray6)
save v(xdelay.decode5) v(xdelay.decode4) v(xdelay.decode3) v(xdelay.decode2) v(xdelay.decode1) v(xdelay.decode0)
save v(xdelay.held6) v(xdelay.switch_end_2) v(xdelay.switch_half_1)
let half = supply / 2
tran 10p 33n
let failures = 0

* every high and low time of clka from the sixth edge on, after the start-up code load has died out
let first = 6
let last = 22
let high_min = 1
let low_min = 1
let edge = first
while edge <= last
  let high = -1
  let low = -1
  let next = edge + 1
  meas tran high trig v(clka) val=$&half rise=$&edge targ v(clka) val=$&half fall=$&edge
  meas tran low trig v(clka) val=$&half fall=$&edge targ v(clka) val=$&half rise=$&next
  if high <= 0 | low <= 0
    echo "Error: no clka pulse at edge $&edge"
    let failures = failures + 1
  end
  let high_ps = high * 1e12
  let low_ps = low * 1e12
  echo "edge $&edge high_ps $&high_ps low_ps $&low_ps"
  let high_min = min(high_min, high)
  let low_min = min(low_min, low)
  let edge = edge + 1
end

* steady delays at codes 63 and 64, edges that no step reaches in flight
let before = -1
let after = -1
let high63 = -1
let low63 = -1
let high64 = -1
let low64 = -1
meas tran before trig v(cka_in) val=$&half rise=6 targ v(clka) val=$&half rise=6
meas tran after trig v(cka_in) val=$&half rise=14 targ v(clka) val=$&half rise=14
meas tran high63 trig v(clka) val=$&half rise=6 targ v(clka) val=$&half fall=6
meas tran low63 trig v(clka) val=$&half fall=6 targ v(clka) val=$&half rise=7
meas tran high64 trig v(clka) val=$&half rise=14 targ v(clka) val=$&half fall=14
meas tran low64 trig v(clka) val=$&half fall=14 targ v(clka) val=$&half rise=15
if before <= 0 | after <= 0 | high63 <= 0 | low63 <= 0 | high64 <= 0 | low64 <= 0
  echo "Error: a steady measure failed"
  let failures = failures + 1
end
let step = abs(after - before)

* decode timing at the upward step
let launch = -1
let clock_next = -1
meas tran launch when v(xdelay.gray6)=$&half rise=1
meas tran clock_next when v(xdelay.sync_clock)=$&half rise=1 td=$&launch
let settle = launch
foreach node decode5 decode4 decode3 decode2 decode1 decode0
  let change = -1
  meas tran change when v(xdelay.$node)=$&half cross=1 td=$&launch
  if change <= 0
    echo "Error: $node did not change"
    let failures = failures + 1
  end
  let settle = max(settle, change)
end

* only the end stages change count, one unit up and a half unit down in each
let held = -1
let line_up = -1
let line_down = -1
meas tran held when v(xdelay.held6)=$&half rise=1 td=$&clock_next
meas tran line_up when v(xdelay.switch_end_2)=$&half rise=1 td=$&held
meas tran line_down when v(xdelay.switch_half_1)=$&half fall=1 td=$&held
if held <= 0 | line_up <= 0 | line_down <= 0
  echo "Error: the load lines did not switch"
  let failures = failures + 1
end
if launch <= 0 | clock_next <= 0
  echo "Error: the code did not reach the register"
  let failures = failures + 1
end

let pulse_min_ps = min(high_min, low_min) * 1e12
let high_min_ps = high_min * 1e12
let low_min_ps = low_min * 1e12
let step_ps = step * 1e12
let pulse_expect_ps = (min(min(high63, low63), min(high64, low64)) - step) * 1e12
let pulse_margin_ps = pulse_min_ps - pulse_expect_ps
let decode_slack_ps = (clock_next - settle) * 1e12
let line_skew_ps = (line_up - line_down) * 1e12
echo "pulse_min_ps = $&pulse_min_ps"
echo "high_min_ps = $&high_min_ps"
echo "low_min_ps = $&low_min_ps"
echo "step_ps = $&step_ps"
echo "pulse_expect_ps = $&pulse_expect_ps"
echo "pulse_margin_ps = $&pulse_margin_ps"
echo "decode_slack_ps = $&decode_slack_ps"
echo "line_skew_ps = $&line_skew_ps"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end

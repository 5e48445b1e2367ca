clock path delay from the receiver pads against a 1 % step of the receiver's supply
.include $ROOT/spice/channel_line.spice
.include $ROOT/spice/rx_clock.spice
.csparam supply={vdd}
.param step_at=13.4n ramp=100p rise=0.01
.param gray6=0 gray5=0 gray4=0 gray3=0 gray2=0 gray1=0 gray0=0

* the far die keeps its own supplies, so only the receiver and the delay line see the step
vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 pwl(0 {vdd} {step_at} {vdd} {step_at + ramp} {vdd * (1 + rise)})
vdd_dly vdd_dly 0 pwl(0 {vdd} {step_at} {vdd} {step_at + ramp} {vdd * (1 + rise)})

* far-end clocks behind 50 ohm
vck ck_source 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
rck ck_source ck 50
vckb ckb_source 0 pulse({vdd} 0 100p 60p 60p 565p 1250p)
rckb ckb_source ckb 50

xclock ck ckb code6 code5 code4 code3 code2 code1 code0
+ clka clkb clka_d clkb_d vdd_ckdrv vddl_ckdrv vdd_ckrx vdd_dly 0 rx_clock

* slicer, selector, demux and wire on clka and clkb, selector on the delayed copies
xload_clka clka 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
xload_clkb clkb 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 MF=1 m=1
xload_clka_d clka_d 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
xload_clkb_d clkb_d 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1

* gray code through 1 kohm, its high level on the line's own supply
vcode6 level6 0 pwl(0 {gray6 * vdd} {step_at} {gray6 * vdd} {step_at + ramp} {gray6 * vdd * (1 + rise)})
vcode5 level5 0 pwl(0 {gray5 * vdd} {step_at} {gray5 * vdd} {step_at + ramp} {gray5 * vdd * (1 + rise)})
vcode4 level4 0 pwl(0 {gray4 * vdd} {step_at} {gray4 * vdd} {step_at + ramp} {gray4 * vdd * (1 + rise)})
vcode3 level3 0 pwl(0 {gray3 * vdd} {step_at} {gray3 * vdd} {step_at + ramp} {gray3 * vdd * (1 + rise)})
vcode2 level2 0 pwl(0 {gray2 * vdd} {step_at} {gray2 * vdd} {step_at + ramp} {gray2 * vdd * (1 + rise)})
vcode1 level1 0 pwl(0 {gray1 * vdd} {step_at} {gray1 * vdd} {step_at + ramp} {gray1 * vdd * (1 + rise)})
vcode0 level0 0 pwl(0 {gray0 * vdd} {step_at} {gray0 * vdd} {step_at + ramp} {gray0 * vdd * (1 + rise)})
rcode6 level6 code6 1k
rcode5 level5 code5 1k
rcode4 level4 code4 1k
rcode3 level3 code3 1k
rcode2 level2 code2 1k
rcode1 level1 code1 1k
rcode0 level0 code0 1k

.option klu

.control
set num_threads=1
save v(xclock.rxp) v(xclock.rxn) v(xclock.spine_a) v(clka)
save v(xclock.xdelay.a2) v(xclock.xdelay.a4) v(xclock.xdelay.a6) v(xclock.xdelay.a8)
save v(xclock.xdelay.a10) v(xclock.xdelay.a12) v(xclock.xdelay.a14) v(xclock.xdelay.a16)
save v(xclock.xdelay.a18) v(xclock.xdelay.a20) v(xclock.xdelay.a22) v(xclock.xdelay.a24)

* every edge is timed at the nominal supply's half, before and after the step
let half = supply / 2
let step_mv = supply * 10
* edges of a pair must agree within 2 % of the smallest shift, at code 0
let settle = 0.5p

* the registers hold the code from the third clock edge, so edges that leave the pads from 8 ns
* on meet a settled line, and at the top code the second of them is out before the step; after
* the step the edges are read from 1.5 ns on
let starts = vector(4)
let starts[0] = 8n
let starts[1] = 9.25n
let starts[2] = 15n
let starts[3] = 16.25n
let found = 1
let spread = 0

foreach code 0 64 127
  if $code = 0
    alterparam gray6=0
    alterparam gray5=0
  end
  if $code = 64
    alterparam gray6=1
    alterparam gray5=1
  end
  if $code = 127
    alterparam gray6=1
    alterparam gray5=0
  end
  reset
  tran 5p 21n 0 5p

  * two edges before the step and two after, each followed from the pads along the line two
  * stages at a time, every hop well under the 625 ps between crossings, so no edge is counted
  let pad = v(xclock.rxp) - v(xclock.rxn)
  let delays = vector(4) * 0
  let receiver = vector(4) * 0
  let edge = 0
  while edge < 4
    let pad_at = -1
    let rise_a = -1
    let from = starts[edge]
    let spine_at = -1
    meas tran pad_at when pad=0 rise=1 td=$&from
    meas tran spine_at when v(xclock.spine_a)=$&half rise=1 td=$&pad_at
    let previous = spine_at
    foreach node a2 a4 a6 a8 a10 a12 a14 a16 a18 a20 a22 a24
      let hop = -1
      meas tran hop when v(xclock.xdelay.$node)=$&half cross=1 td=$&previous
      if hop <= 0
        let found = 0
      end
      let previous = hop
    end
    meas tran rise_a when v(clka)=$&half rise=1 td=$&previous
    if pad_at <= 0 | spine_at <= 0 | rise_a <= 0
      let found = 0
    end
    let delays[edge] = rise_a - pad_at
    let receiver[edge] = spine_at - pad_at
    let edge = edge + 1
  end
  if found = 0
    echo "Error: a clock edge was not found at code $code"
    quit 1
  end
  let spread = max(spread, max(abs(delays[1] - delays[0]), abs(delays[3] - delays[2])))

  * a higher supply shortens the path, so the sensitivity is positive
  let before_ps = (delays[0] + delays[1]) / 2 * 1e12
  let after_ps = (delays[2] + delays[3]) / 2 * 1e12
  let sensitivity = (before_ps - after_ps) / step_mv
  let receiver_share = (receiver[0] + receiver[1] - receiver[2] - receiver[3]) / 2 * 1e12 / step_mv
  echo "pad_to_clka_ps_$code = $&before_ps"
  echo "supply_ps_per_mv_$code = $&sensitivity"
  echo "receiver_ps_per_mv_$code = $&receiver_share"
end

let spread_ps = spread * 1e12
echo "settled_spread_ps = $&spread_ps"
if spread > settle
  echo "Error: consecutive edges differ by $&spread_ps ps, so the path has not settled"
  quit 1
end
.endc
.end

h1_dac: threshold DAC over all 32 codes
vsupply vdd 0 {vdd}
vlow vddl 0 {vddl}

* codes as dc levels through 1 kohm
vcode4 code4_drive 0 0
vcode3 code3_drive 0 0
vcode2 code2_drive 0 0
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

* ref_code, default 4 for the h1 sweep
vselect2 select2_drive 0 {vdd}
vselect1 select1_drive 0 0
vselect0 select0_drive 0 0
rselect2 select2_drive ref_code2 1k
rselect1 select1_drive ref_code1 1k
rselect0 select0_drive ref_code0 1k

xdac code4 code3 code2 code1 code0 ref_code2 ref_code1 ref_code0 vth_hi vth_lo vref vdd vddl 0 rx_dac

* two slicer input gates on each threshold, pair source near 0.9 V
xhigh_a drain_a vth_hi tail_a vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_b drain_b vth_hi tail_b vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_a drain_a vth_lo tail_a vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_b drain_b vth_lo tail_b vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail_a tail_a 0 0.9
vtail_b tail_b 0 0.9
vdrain_a drain_a 0 0.3
vdrain_b drain_b 0 0.3

* wire estimate to the four slicers
xwire_hi vth_hi 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_lo vth_lo 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)
set first = $curplot
setplot new
set store = $curplot
let level = {$first}.supply
let h1 = vector(32)
let upper = vector(32)
let lower = vector(32)
let centre = vector(32)
let current = vector(32)
let bad = 0
let k = 0
while k lt 32
  let bit0 = level * (floor(k / 1) - 2 * floor(k / 2))
  let bit1 = level * (floor(k / 2) - 2 * floor(k / 4))
  let bit2 = level * (floor(k / 4) - 2 * floor(k / 8))
  let bit3 = level * (floor(k / 8) - 2 * floor(k / 16))
  let bit4 = level * (floor(k / 16) - 2 * floor(k / 32))
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  op
  set result = $curplot
  let pin0 = v(code0)
  let pin1 = v(code1)
  let pin2 = v(code2)
  let pin3 = v(code3)
  let pin4 = v(code4)
  let high_side = v(vth_hi)
  let low_side = v(vth_lo)
  let middle = v(vref)
  let drawn = -i(vlow)
  setplot $store

  * the code pins must show this code, or this op did not run
  let miss = abs({$result}.pin0 - bit0) + abs({$result}.pin1 - bit1) + abs({$result}.pin2 - bit2)
  let miss = miss + abs({$result}.pin3 - bit3) + abs({$result}.pin4 - bit4)
  if miss gt 0.01
    let bad = bad + 1
  end
  let upper[k] = {$result}.high_side
  let lower[k] = {$result}.low_side
  let centre[k] = {$result}.middle
  let current[k] = 1e6 * {$result}.drawn
  let h1[k] = 500 * (upper[k] - lower[k])
  let k = k + 1
end
if bad gt 0
  echo "Error: $&bad operating points did not take their code"
  quit 1
end

let low = h1[0]
let high = h1[0]
let step = h1[1] - h1[0]
let reversals = 0
let k = 1
while k lt 32
  let delta = h1[k] - h1[k - 1]
  if delta gt step
    let step = delta
  end
  if delta lt 0
    let reversals = reversals + 1
  end
  if h1[k] lt low
    let low = h1[k]
  end
  if h1[k] gt high
    let high = h1[k]
  end
  let k = k + 1
end
let vref_mv = 1000 * centre[0]
let vth_lo_min_mv = 1000 * minimum(lower)
let dac_current_ua = current[0]

* Vref over ref_code at h1 code 0
let ladder = vector(8)
let rail = vector(8)
let k = 0
while k lt 8
  let sel0 = level * (floor(k / 1) - 2 * floor(k / 2))
  let sel1 = level * (floor(k / 2) - 2 * floor(k / 4))
  let sel2 = level * (floor(k / 4) - 2 * floor(k / 8))
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vselect0 dc = $&sel0
  alter vselect1 dc = $&sel1
  alter vselect2 dc = $&sel2
  op
  set result = $curplot
  let pin0 = v(ref_code0)
  let pin1 = v(ref_code1)
  let pin2 = v(ref_code2)
  let middle = v(vref)
  let low_rail = v(vddl)
  setplot $store
  let miss = abs({$result}.pin0 - sel0) + abs({$result}.pin1 - sel1) + abs({$result}.pin2 - sel2)
  if miss gt 0.01
    let bad = bad + 1
  end
  let ladder[k] = 1000 * {$result}.middle
  let rail[k] = {$result}.low_rail
  let k = k + 1
end
if bad gt 0
  echo "Error: $&bad operating points did not take their ref_code"
  quit 1
end
let ref_step_max_mv = 0
let ref_reversals = 0
let k = 1
while k lt 8
  let delta = ladder[k] - ladder[k - 1]
  if delta gt ref_step_max_mv
    let ref_step_max_mv = delta
  end
  if delta lt 0
    let ref_reversals = ref_reversals + 1
  end
  let k = k + 1
end
let vref_ratio = centre[0] / rail[0]
let ref_ratio_low = ladder[0] / (1000 * rail[0])
let ref_ratio_high = ladder[7] / (1000 * rail[7])

echo "h1_low_mv = $&low"
echo "h1_high_mv = $&high"
echo "h1_step_max_mv = $&step"
echo "h1_reversals = $&reversals"
echo "vref_mv = $&vref_mv"
echo "vth_lo_min_mv = $&vth_lo_min_mv"
echo "dac_current_ua = $&dac_current_ua"
echo "vref_ratio = $&vref_ratio"
echo "ref_ratio_low = $&ref_ratio_low"
echo "ref_ratio_high = $&ref_ratio_high"
echo "ref_step_max_mv = $&ref_step_max_mv"
echo "ref_reversals = $&ref_reversals"
let value = ladder[0]
echo "vref_ref0_mv = $&value"
let value = ladder[1]
echo "vref_ref1_mv = $&value"
let value = ladder[2]
echo "vref_ref2_mv = $&value"
let value = ladder[3]
echo "vref_ref3_mv = $&value"
let value = ladder[4]
echo "vref_ref4_mv = $&value"
let value = ladder[5]
echo "vref_ref5_mv = $&value"
let value = ladder[6]
echo "vref_ref6_mv = $&value"
let value = ladder[7]
echo "vref_ref7_mv = $&value"
quit 0
.endc
.end

far end: tx_mux2, tx_sst and tx_ckdrv sending PRBS7 through pads, line and termination
.include $ROOT/spice/channel_line.spice

* pad, 20 mm line, far pad and termination
.subckt link core vdd vss
xnear pad core vdd vss pad_esd
xline pad far vss channel_line
xfar far far_core vdd vss pad_esd
xterm far_core vss rx_term
.ends

* the same with the line's 50 ohm lumped, to time the driver's own edges
.subckt lumped core vdd vss
xnear pad core vdd vss pad_esd
xline pad far vss sky130_fd_pr__res_high_po W=2.85 L=0.935 mult=5 m=5
xfar far far_core vdd vss pad_esd
xterm far_core vss rx_term
.ends

* one supply source per block and rail
vmux vdd_mux 0 {vdd}
vsst vdd_sst 0 {vdd}
vsstl vddl_sst 0 {vddl}
vckdrv vdd_ckdrv 0 {vdd}
vckdrvl vddl_ckdrv 0 {vddl}
vstatic vdd_static 0 {vdd}
vstaticl vddl_static 0 {vddl}
vpads vdd_pads 0 {vdd}

* 800 MHz clock and 800 Mb/s data through 50 ohm
* d_even changes on the falling edge of ck and d_odd on the rising edge
vck ck_source 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
rck ck_source ck 50
vckb ckb_source 0 pulse({vdd} 0 1n 60p 60p 565p 1.25n)
rckb ckb_source ckb 50
veven even_source 0 pwl(
+ 0 0 4125p 0 4185p {vdd} 5375p {vdd} 5435p 0 7875p 0 7935p {vdd} 9125p {vdd} 9185p 0
+ 11625p 0 11685p {vdd} 14125p {vdd} 14185p 0 15375p 0 15435p {vdd} 17875p {vdd} 17935p 0
+ 19125p 0 19185p {vdd} 20375p {vdd} 20435p 0 21625p 0 21685p {vdd} 24125p {vdd} 24185p 0
+ 25375p 0 25435p {vdd} 30375p {vdd} 30435p 0 31625p 0 31685p {vdd} 34125p {vdd} 34185p 0
+ 37875p 0 37935p {vdd} 40375p {vdd} 40435p 0 41625p 0 41685p {vdd} 42875p {vdd} 42935p 0
+ 45375p 0 45435p {vdd} 46625p {vdd} 46685p 0 47875p 0 47935p {vdd} 51625p {vdd} 51685p 0
+ 52875p 0 52935p {vdd} 56625p {vdd} 56685p 0 59125p 0 59185p {vdd} 61625p {vdd} 61685p 0
+ 64125p 0 64185p {vdd} 65375p {vdd} 65435p 0 66625p 0 66685p {vdd} 67875p {vdd} 67935p 0
+ 69125p 0 69185p {vdd} 70375p {vdd} 70435p 0 71625p 0 71685p {vdd} 80375p {vdd} 80435p 0 )
reven even_source d_even 50
vodd odd_source 0 pwl(
+ 0 0 8500p 0 8560p {vdd} 9750p {vdd} 9810p 0 16000p 0 16060p {vdd} 18500p {vdd} 18560p 0
+ 23500p 0 23560p {vdd} 24750p {vdd} 24810p 0 26000p 0 26060p {vdd} 27250p {vdd} 27310p 0
+ 31000p 0 31060p {vdd} 36000p {vdd} 36060p 0 38500p 0 38560p {vdd} 39750p {vdd} 39810p 0
+ 43500p 0 43560p {vdd} 44750p {vdd} 44810p 0 46000p 0 46060p {vdd} 48500p {vdd} 48560p 0
+ 51000p 0 51060p {vdd} 54750p {vdd} 54810p 0 56000p 0 56060p {vdd} 57250p {vdd} 57310p 0
+ 58500p 0 58560p {vdd} 59750p {vdd} 59810p 0 62250p 0 62310p {vdd} 68500p {vdd} 68560p 0
+ 69750p 0 69810p {vdd} 71000p {vdd} 71060p 0 76000p 0 76060p {vdd} 79750p {vdd} 79810p 0
+ 83500p 0 83560p {vdd} 84750p {vdd} 84810p 0 )
rodd odd_source d_odd 50

* data lane as in tx_lane, with a supply for each block
xmux d_even d_odd ck ckb out outb vdd_mux 0 tx_mux2
cwire_out out 0 2f
cwire_outb outb 0 2f
xsst out outb pad vdd_sst vddl_sst 0 tx_sst
xlink pad vdd_pads 0 link

* a copy of the lane into the lumped load
xmux_edge d_even d_odd ck ckb out_edge outb_edge vdd_static 0 tx_mux2
cwire_out_edge out_edge 0 2f
cwire_outb_edge outb_edge 0 2f
xsst_edge out_edge outb_edge pad_edge vdd_static vddl_static 0 tx_sst
xlumped pad_edge vdd_pads 0 lumped

* forwarded clock
xckdrv ck ckb padp padn vdd_ckdrv vddl_ckdrv 0 tx_ckdrv
xlinkp padp vdd_pads 0 link
xlinkn padn vdd_pads 0 link

* static drivers for the output impedance
vone one_source 0 {vdd}
rone one_source one 50
rzero zero 0 50
xhigh one zero pad_high vdd_static vddl_static 0 tx_sst
vprobe_high pad_high load_high dc 0 ac 1
xlink_high load_high vdd_pads 0 link
xlow zero one pad_low vdd_static vddl_static 0 tx_sst
vprobe_low pad_low load_low dc 0 ac 1
xlink_low load_low vdd_pads 0 link

.control
set num_threads=1

op
let pad_high_v = v(pad_high)
let pad_low_v = v(pad_low)
let rail = v(vdd_mux)
let rail_low = v(vddl_sst)
set level = "$&pad_high_v"
set rail = "$&rail"
set rail_low = "$&rail_low"
echo "pad_high_v = $&pad_high_v"
echo "pad_low_v = $&pad_low_v"

* output impedance at the loaded operating point, at 1 MHz
ac lin 1 1meg 1meg
let z_high = real(-v(pad_high)/i(vprobe_high))
let z_low = real(-v(pad_low)/i(vprobe_low))
echo "z_high_ohm = $&z_high"
echo "z_low_ohm = $&z_low"

tran 1p 86.5n 0 2p

let period = 1.25e-9
let ui = period/2
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
let bits = length(pattern)
let level = $level
let rail = $rail
let rail_low = $rail_low
let half_rail = rail/2
let half_level = level/2
let low20 = 0.2*level
let high80 = 0.8*level

let ck_rise = -1
let ck_fall = -1
meas tran ck_rise when v(ck)=$&half_rail rise=1 > /dev/null
meas tran ck_fall when v(ck)=$&half_rail fall=1 > /dev/null
if ck_rise lt 0 or ck_fall lt 0
  echo "Error: no clock edge at ck"
  quit 1
end
let fall_offset = ck_fall - ck_rise

* expected edges of the pattern
let count_rise = 0
let count_fall = 0
let n = 1
while n lt bits
  if pattern[n] gt pattern[n-1]
    let count_rise = count_rise + 1
  end
  if pattern[n] lt pattern[n-1]
    let count_fall = count_fall + 1
  end
  let n = n + 1
end

* delay from the launching ck edge, every data edge after 5 ns
* an edge whose phase is under half a period was launched by the rising edge of ck
let threshold_pad = half_level
let threshold_out = half_rail
foreach node pad out
  let threshold = threshold_{$node}
  let sum_even = 0
  let number_even = 0
  let sum_odd = 0
  let number_odd = 0
  let shortest = 1
  let longest = -1
  foreach direction rise fall
    let count = count_{$direction}
    let i = 1
    while i le count
      let crossing = -1
      meas tran crossing when v({$node})=$&threshold {$direction}=$&i > /dev/null
      if crossing lt 0
        echo "Error: edge $&i of $node not found"
        quit 1
      end
      if crossing gt 5e-9
        let phase = crossing - ck_rise - floor((crossing - ck_rise)/period)*period
        if phase lt fall_offset
          let delay = phase
          let sum_even = sum_even + delay
          let number_even = number_even + 1
        else
          let delay = phase - fall_offset
          let sum_odd = sum_odd + delay
          let number_odd = number_odd + 1
        end
        if delay lt shortest
          let shortest = delay
        end
        if delay gt longest
          let longest = delay
        end
      end
      let i = i + 1
    end
  end
  if number_even lt 1 or number_odd lt 1
    echo "Error: $node has no edge from one ck edge"
    quit 1
  end
  let delay_even_{$node} = sum_even/number_even
  let delay_odd_{$node} = sum_odd/number_odd
  let delay_{$node} = (sum_even + sum_odd)/(number_even + number_odd)
  let spread_{$node} = longest - shortest
end
let report = delay_out*1e12
echo "delay_ck_out_ps = $&report"
let report = delay_even_pad*1e12
echo "delay_ck_rise_pad_ps = $&report"
let report = delay_odd_pad*1e12
echo "delay_ck_fall_pad_ps = $&report"
let report = delay_pad*1e12
echo "delay_ck_pad_ps = $&report"
let report = spread_pad*1e12
echo "delay_ck_pad_spread_ps = $&report"

* forwarded clock, edges 5 to 60 of padp
let sum_rise = 0
let sum_fall = 0
let shortest = 1
let longest = -1
let i = 5
while i le 60
  foreach direction rise fall
    let crossing = -1
    meas tran crossing when v(padp)=$&half_level {$direction}=$&i > /dev/null
    let edge = -1
    meas tran edge when v(ck)=$&half_rail {$direction}=$&i > /dev/null
    if crossing lt 0 or edge lt 0
      echo "Error: edge $&i of padp or ck not found"
      quit 1
    end
    let delay = crossing - edge
    if delay lt 0 or delay gt ui
      echo "Error: padp edge $&i is not within half a period of its ck edge"
      quit 1
    end
    let sum_{$direction} = sum_{$direction} + delay
    if delay lt shortest
      let shortest = delay
    end
    if delay gt longest
      let longest = delay
    end
  end
  let i = i + 1
end
let delay_padp = (sum_rise + sum_fall)/112
let report = sum_rise/56*1e12
echo "delay_ck_rise_padp_ps = $&report"
let report = sum_fall/56*1e12
echo "delay_ck_fall_padp_ps = $&report"
let report = delay_padp*1e12
echo "delay_ck_padp_ps = $&report"
let report = (longest - shortest)*1e12
echo "delay_ck_padp_spread_ps = $&report"
let report = (delay_padp - delay_pad)*1e12
echo "clock_data_skew_ps = $&report"

* 20 to 80 % edges at the driver pad of the copy
let from_rise = low20
let to_rise = high80
let from_fall = high80
let to_fall = low20
foreach direction rise fall
  let from = from_{$direction}
  let to = to_{$direction}
  let sum = 0
  let i = 1
  while i le 30
    let edge = -1
    meas tran edge trig v(pad_edge) val=$&from {$direction}=$&i targ v(pad_edge) val=$&to {$direction}=$&i > /dev/null
    if edge le 0
      echo "Error: $direction edge $&i of pad_edge not found"
      quit 1
    end
    let sum = sum + edge
    let i = i + 1
  end
  let report = sum/30*1e12
  echo "{$direction}_pad_ps = $&report"
end

* supply energy over one PRBS7 period, from a quiet point before the launch of bit 8
* the clock driver is taken over whole clock periods
let start = ck_rise + 4*period - 125e-12
let stop_vmux = start + 127*ui
let stop_vsst = stop_vmux
let stop_vsstl = stop_vmux
let stop_vckdrv = start + 63*period
let stop_vckdrvl = stop_vckdrv
foreach source vmux vsst vsstl vckdrv vckdrvl
  let stop = stop_{$source}
  let charge = 0
  meas tran charge integ i($source) from=$&start to=$&stop > /dev/null
  let charge_{$source} = -charge
end
let energy_mux = rail*charge_vmux/127
let energy_sst_vdd = rail*charge_vsst/127
let energy_sst_vddl = rail_low*charge_vsstl/127
let energy_ckdrv_vdd = rail*charge_vckdrv/126
let energy_ckdrv_vddl = rail_low*charge_vckdrvl/126
let energy_lane = energy_mux + energy_sst_vdd + energy_sst_vddl + (energy_ckdrv_vdd + energy_ckdrv_vddl)/16
let report = energy_mux*1e12
echo "mux_energy_pj_per_bit = $&report"
let report = energy_sst_vdd*1e12
echo "sst_vdd_energy_pj_per_bit = $&report"
let report = energy_sst_vddl*1e12
echo "sst_vddl_energy_pj_per_bit = $&report"
let report = energy_ckdrv_vdd*1e12
echo "ckdrv_vdd_energy_pj_per_bit = $&report"
let report = energy_ckdrv_vddl*1e12
echo "ckdrv_vddl_energy_pj_per_bit = $&report"
let report = energy_lane*1e12
echo "far_end_energy_pj_per_bit = $&report"

* every bit of the measured period, sampled half a UI after its mean edge
let errors = 0
let k = 8
while k lt 135
  let odd = k - 2*floor(k/2)
  if odd gt 0
    let sample_time = ck_rise + floor(k/2)*period + fall_offset + delay_odd_pad + ui/2
  else
    let sample_time = ck_rise + floor(k/2)*period + delay_even_pad + ui/2
  end
  let sample = -1
  meas tran sample find v(pad) at=$&sample_time > /dev/null
  let decision = sample gt half_level
  if decision ne pattern[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "bits_checked = 127"
echo "bit_errors = $&errors"
.endc
.end

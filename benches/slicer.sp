rx_slicer_pair offset, trim, decision time and energy
.param tper=1.25n
.param toggle=0.02
.param kick=0

vsupply vdd 0 {vdd}
vground vss 0 0

* clock through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0.3n 60p 60p {tper/2-60p} {tper})
rclock clock_source clk 50

* pad node drive
vdata data_source 0 dc 0.1 ac 1
vtoggle data_toggle data_source pulse({-toggle} {toggle} {0.3n+tper/2} 60p 60p {tper-60p} {2*tper})
vkick data_kick data_toggle pwl(0 {kick} {0.3n+1.5*tper} {kick} {0.3n+1.5*tper+60p} 0)
rdata data_kick in 50

* thresholds from the resistor string with its decoupling
vthreshold_hi threshold_hi 0 dc 0.1
vthreshold_lo threshold_lo 0 dc 0.1
rthreshold_hi threshold_hi vth_hi 2k
rthreshold_lo threshold_lo vth_lo 2k
xdecouple_hi vth_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_lo vth_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* static controls through 1 kohm
vcal cal_source 0 dc 0
rcal cal_source cal 1k
vhi5 code_hi5 0 dc {vdd}
vhi4 code_hi4 0 dc 0
vhi3 code_hi3 0 dc 0
vhi2 code_hi2 0 dc 0
vhi1 code_hi1 0 dc 0
vhi0 code_hi0 0 dc 0
vlo5 code_lo5 0 dc {vdd}
vlo4 code_lo4 0 dc 0
vlo3 code_lo3 0 dc 0
vlo2 code_lo2 0 dc 0
vlo1 code_lo1 0 dc 0
vlo0 code_lo0 0 dc 0
rhi5 code_hi5 trim_hi5 1k
rhi4 code_hi4 trim_hi4 1k
rhi3 code_hi3 trim_hi3 1k
rhi2 code_hi2 trim_hi2 1k
rhi1 code_hi1 trim_hi1 1k
rhi0 code_hi0 trim_hi0 1k
rlo5 code_lo5 trim_lo5 1k
rlo4 code_lo4 trim_lo4 1k
rlo3 code_lo3 trim_lo3 1k
rlo2 code_lo2 trim_lo2 1k
rlo1 code_lo1 trim_lo1 1k
rlo0 code_lo0 trim_lo0 1k

xslicer in vth_hi vth_lo clk cal trim_hi5 trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
+ trim_lo5 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 q_hi q_lo vdd vss rx_slicer_pair

* selector input
xselect_p_hi select_hi q_hi vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15
xselect_n_hi select_hi q_hi vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15
xselect_p_lo select_lo q_lo vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15
xselect_n_lo select_lo q_lo vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15

.control
set num_threads=1
let supply = @vsupply[dc]
let failed = 0

* input capacitance in the reset phase
ac lin 1 100meg 100meg
let in_capacitance_ff = 1e15*imag((v(data_kick) - v(in))/50/v(in))/(2*pi*100e6)
echo in_capacitance_ff = $&in_capacitance_ff
setplot const
destroy all

* trip points after a one and after a zero
alterparam toggle=0
let codes = vector(5)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 0
let codes[4] = 63
let after_one_hi = vector(5)
let after_one_lo = vector(5)
let after_zero_hi = vector(5)
let after_zero_lo = vector(5)
let steps = 11
let span = 0.12
let tstop = 0.3n + 3*1.25n - 0.05n
let condition = 0
repeat 2
  if condition = 0
    alterparam kick=0.2
  else
    alterparam kick=-0.2
  end
  reset
  let k = 0
  repeat 5
    let code = codes[k]
    let bit = 0
    repeat 6
      let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      alter vhi$&bit dc = $&level
      alter vlo$&bit dc = $&level
      let bit = bit + 1
    end
    let low_hi = -span
    let high_hi = span
    let low_lo = -span
    let high_lo = span
    repeat $&steps
      let mid_hi = (low_hi + high_hi)/2
      let mid_lo = (low_lo + high_lo)/2
      let level_hi = 0.1 - mid_hi
      let level_lo = 0.1 - mid_lo
      alter vthreshold_hi dc = $&level_hi
      alter vthreshold_lo dc = $&level_lo
      tran 2p $&tstop
      let last = length(v(q_hi)) - 1
      let q_hi_end = v(q_hi)[last]
      let q_lo_end = v(q_lo)[last]
      if q_hi_end > supply/2
        let high_hi = mid_hi
      else
        let low_hi = mid_hi
      end
      if q_lo_end > supply/2
        let high_lo = mid_lo
      else
        let low_lo = mid_lo
      end
      setplot const
      destroy all
    end
    if condition = 0
      let after_one_hi[k] = 500*(low_hi + high_hi)
      let after_one_lo[k] = 500*(low_lo + high_lo)
    else
      let after_zero_hi[k] = 500*(low_hi + high_hi)
      let after_zero_lo[k] = 500*(low_lo + high_lo)
    end
    let k = k + 1
  end
  let condition = condition + 1
end
let offset_hi = (after_one_hi + after_zero_hi)/2
let offset_lo = (after_one_lo + after_zero_lo)/2
print offset_hi offset_lo after_one_hi after_zero_hi after_one_lo after_zero_lo

* a trip point at the edge of the range is a failed search
let limit = 1000*span - 0.2
let edge_hits = 0
let k = 0
repeat 5
  if abs(after_one_hi[k]) > limit
    let edge_hits = edge_hits + 1
  end
  if abs(after_zero_hi[k]) > limit
    let edge_hits = edge_hits + 1
  end
  if abs(after_one_lo[k]) > limit
    let edge_hits = edge_hits + 1
  end
  if abs(after_zero_lo[k]) > limit
    let edge_hits = edge_hits + 1
  end
  let k = k + 1
end
if edge_hits > 0
  echo search range exceeded in $&edge_hits searches
  let failed = 1
end

let offset_hi_mv = offset_hi[0]
let offset_lo_mv = offset_lo[0]
let hysteresis_hi_mv = after_zero_hi[0] - after_one_hi[0]
let hysteresis_lo_mv = after_zero_lo[0] - after_one_lo[0]
let trim_step_hi_mv = (offset_hi[2] - offset_hi[1])/2
let trim_step_lo_mv = (offset_lo[2] - offset_lo[1])/2
let trim_step_mv = (trim_step_hi_mv + trim_step_lo_mv)/2
let range_low_hi = offset_hi[3] - offset_hi[0]
let range_low_lo = offset_lo[3] - offset_lo[0]
let range_high_hi = offset_hi[4] - offset_hi[0]
let range_high_lo = offset_lo[4] - offset_lo[0]
let trim_range_low_mv = range_low_hi
if range_low_lo > range_low_hi
  let trim_range_low_mv = range_low_lo
end
let trim_range_high_mv = range_high_hi
if range_high_lo < range_high_hi
  let trim_range_high_mv = range_high_lo
end
echo offset_hi_mv = $&offset_hi_mv
echo offset_lo_mv = $&offset_lo_mv
echo hysteresis_hi_mv = $&hysteresis_hi_mv
echo hysteresis_lo_mv = $&hysteresis_lo_mv
echo trim_step_hi_mv = $&trim_step_hi_mv
echo trim_step_lo_mv = $&trim_step_lo_mv
echo trim_step_mv = $&trim_step_mv
echo trim_range_low_mv = $&trim_range_low_mv
echo trim_range_high_mv = $&trim_range_high_mv

* decision time and energy, 20 mV about each trip point
alterparam kick=0
alterparam toggle=0.02
reset
let level_hi = 0.1 - offset_hi_mv/1000
let level_lo = 0.1 - offset_lo_mv/1000
alter vthreshold_hi dc = $&level_hi
alter vthreshold_lo dc = $&level_lo
tran 1p 6.8n
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let edge_one = -1
let edge_zero = -1
let edge_end = -1
meas tran edge_one when v(clk)=$&half rise=4
meas tran edge_zero when v(clk)=$&half rise=5
meas tran edge_end when v(clk)=$&half rise=6
let rise_hi = -1
let fall_hi = -1
let rise_lo = -1
let fall_lo = -1
meas tran rise_hi when v(q_hi)=$&high rise=1 from=$&edge_one
meas tran fall_hi when v(q_hi)=$&low fall=1 from=$&edge_zero
meas tran rise_lo when v(q_lo)=$&high rise=1 from=$&edge_one
meas tran fall_lo when v(q_lo)=$&low fall=1 from=$&edge_zero
let charge = 0
meas tran charge integ i(vsupply) from=$&edge_one to=$&edge_end
if edge_one < 0 | edge_zero < 0 | edge_end < 0 | rise_hi < 0 | fall_hi < 0 | rise_lo < 0 | fall_lo < 0
  echo a clock or output edge was not found
  let failed = 1
end
let settle = vector(4)
let settle[0] = 1e12*(rise_hi - edge_one)
let settle[1] = 1e12*(fall_hi - edge_zero)
let settle[2] = 1e12*(rise_lo - edge_one)
let settle[3] = 1e12*(fall_lo - edge_zero)
let settle_ps = vecmax(settle)
* kickback, the input's largest move from its 50 ohm source over the cycle that decides a one
let kick_start = edge_one - 200e-12
let kick_stop = edge_one + 500e-12
let inside = (time ge kick_start) * (time le kick_stop)
let kickback_mv = vecmax(abs(1000*(v(in) - v(data_kick))*inside))
let energy_pj_per_decision = -1e12*charge*supply/4
let supply_current_ua = -1e6*charge/(edge_end - edge_one)
let settle_rise_hi_ps = settle[0]
let settle_fall_hi_ps = settle[1]
let settle_rise_lo_ps = settle[2]
let settle_fall_lo_ps = settle[3]
echo settle_rise_hi_ps = $&settle_rise_hi_ps
echo settle_fall_hi_ps = $&settle_fall_hi_ps
echo settle_rise_lo_ps = $&settle_rise_lo_ps
echo settle_fall_lo_ps = $&settle_fall_lo_ps
echo settle_ps = $&settle_ps
echo kickback_mv = $&kickback_mv
echo energy_pj_per_decision = $&energy_pj_per_decision
echo supply_current_ua = $&supply_current_ua
setplot const
destroy all

* calibration switch
* the input is held low, so only a slicer tied to its own threshold follows the trim
alterparam toggle=0
alterparam kick=0
reset
alter vdata dc = 0
alter vcal dc = $&supply
alter vthreshold_hi dc = 0.1
alter vthreshold_lo dc = 0.1
let decisions = vector(4)
let trial = 0
repeat 2
  let code = 63*trial
  let bit = 0
  repeat 6
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vhi$&bit dc = $&level
    alter vlo$&bit dc = $&level
    let bit = bit + 1
  end
  tran 2p $&tstop
  let last = length(v(q_hi)) - 1
  let decisions[2*trial] = v(q_hi)[last]/supply
  let decisions[2*trial+1] = v(q_lo)[last]/supply
  setplot const
  destroy all
  let trial = trial + 1
end
let calibration_check = 0
if decisions[0] > 0.9 & decisions[1] > 0.9 & decisions[2] < 0.1 & decisions[3] < 0.1
  let calibration_check = 1
end
echo calibration_check = $&calibration_check
if calibration_check < 1
  echo with cal high the decisions did not follow the trim code
  let failed = 1
end

if failed > 0
  quit 1
end
.endc
.end

rx_slicer_pair offset before and after trim, through the lane's input network
.param calibrate=0 majority=3
.param trim_hi_a5=1 trim_hi_a4=0 trim_hi_a3=0 trim_hi_a2=0 trim_hi_a1=0 trim_hi_a0=0
.param trim_hi_b5=1 trim_hi_b4=0 trim_hi_b3=0 trim_hi_b2=0 trim_hi_b1=0 trim_hi_b0=0
.param trim_lo_a5=1 trim_lo_a4=0 trim_lo_a3=0 trim_lo_a2=0 trim_lo_a1=0 trim_lo_a0=0
.param trim_lo_b5=1 trim_lo_b4=0 trim_lo_b3=0 trim_lo_b2=0 trim_lo_b1=0 trim_lo_b0=0

vclock_supply vdd_clock 0 {vdd}
vslicer_supply vdd_slicer 0 {vdd}
vselect_supply vdd_select 0 {vdd}
vground vss 0 0

* clocks
vclka clka_source 0 pulse({vdd} 0 1000p 60p 60p 565p 1250p)
rclka clka_source clka_in 50
vclkb clkb_source 0 pulse({vdd} 0 1625p 60p 60p 565p 1250p)
rclkb clkb_source clkb_in 50

* output stage and 80 ps copy as in the delay line
xchain_a1p chain_a1 clka_in vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=1 l=0.15
xchain_a1n chain_a1 clka_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xchain_a2p chain_a2 chain_a1 vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
xchain_a2n chain_a2 chain_a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xchain_a3p clka chain_a2 vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=9.6 l=0.15
xchain_a3n clka chain_a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlate_a1p late_a clka vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xlate_a1n late_a clka vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
xlate_a2p clka_d late_a vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=5 l=0.15
xlate_a2n clka_d late_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xchain_b1p chain_b1 clkb_in vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=1 l=0.15
xchain_b1n chain_b1 clkb_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xchain_b2p chain_b2 chain_b1 vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
xchain_b2n chain_b2 chain_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xchain_b3p clkb chain_b2 vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=9.6 l=0.15
xchain_b3n clkb chain_b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlate_b1p late_b clkb vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xlate_b1n late_b clkb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
xlate_b2p clkb_d late_b vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=5 l=0.15
xlate_b2n clkb_d late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* line end, pad and termination
* the level steps between sampling edges, about 310 ps from each
vdata data_source 0 dc 0.1
rline data_source pad 50
xpad pad in vdd_slicer vss pad_esd
xterm in vss rx_term

* thresholds through the string's resistance and decoupling
vthreshold_hi threshold_hi 0 dc 0.1
vthreshold_lo threshold_lo 0 dc 0.1
rthreshold_hi threshold_hi vth_hi 2k
rthreshold_lo threshold_lo vth_lo 2k
xdecouple_hi vth_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_lo vth_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* static controls through 1 kohm
vcal cal_source 0 dc {calibrate*vdd}
vmajority majority_count 0 dc {majority}
rcal cal_source cal 1k
vforce force_source 0 dc 0
rforce_en force_source force_en 1k
rforce_val force_source force_val 1k
vtrim_hi_a5 code_hi_a5 0 dc {trim_hi_a5*vdd}
vtrim_hi_a4 code_hi_a4 0 dc {trim_hi_a4*vdd}
vtrim_hi_a3 code_hi_a3 0 dc {trim_hi_a3*vdd}
vtrim_hi_a2 code_hi_a2 0 dc {trim_hi_a2*vdd}
vtrim_hi_a1 code_hi_a1 0 dc {trim_hi_a1*vdd}
vtrim_hi_a0 code_hi_a0 0 dc {trim_hi_a0*vdd}
vtrim_lo_a5 code_lo_a5 0 dc {trim_lo_a5*vdd}
vtrim_lo_a4 code_lo_a4 0 dc {trim_lo_a4*vdd}
vtrim_lo_a3 code_lo_a3 0 dc {trim_lo_a3*vdd}
vtrim_lo_a2 code_lo_a2 0 dc {trim_lo_a2*vdd}
vtrim_lo_a1 code_lo_a1 0 dc {trim_lo_a1*vdd}
vtrim_lo_a0 code_lo_a0 0 dc {trim_lo_a0*vdd}
vtrim_hi_b5 code_hi_b5 0 dc {trim_hi_b5*vdd}
vtrim_hi_b4 code_hi_b4 0 dc {trim_hi_b4*vdd}
vtrim_hi_b3 code_hi_b3 0 dc {trim_hi_b3*vdd}
vtrim_hi_b2 code_hi_b2 0 dc {trim_hi_b2*vdd}
vtrim_hi_b1 code_hi_b1 0 dc {trim_hi_b1*vdd}
vtrim_hi_b0 code_hi_b0 0 dc {trim_hi_b0*vdd}
vtrim_lo_b5 code_lo_b5 0 dc {trim_lo_b5*vdd}
vtrim_lo_b4 code_lo_b4 0 dc {trim_lo_b4*vdd}
vtrim_lo_b3 code_lo_b3 0 dc {trim_lo_b3*vdd}
vtrim_lo_b2 code_lo_b2 0 dc {trim_lo_b2*vdd}
vtrim_lo_b1 code_lo_b1 0 dc {trim_lo_b1*vdd}
vtrim_lo_b0 code_lo_b0 0 dc {trim_lo_b0*vdd}
rtrim_hi_a5 code_hi_a5 trim_hi_a5 1k
rtrim_hi_a4 code_hi_a4 trim_hi_a4 1k
rtrim_hi_a3 code_hi_a3 trim_hi_a3 1k
rtrim_hi_a2 code_hi_a2 trim_hi_a2 1k
rtrim_hi_a1 code_hi_a1 trim_hi_a1 1k
rtrim_hi_a0 code_hi_a0 trim_hi_a0 1k
rtrim_lo_a5 code_lo_a5 trim_lo_a5 1k
rtrim_lo_a4 code_lo_a4 trim_lo_a4 1k
rtrim_lo_a3 code_lo_a3 trim_lo_a3 1k
rtrim_lo_a2 code_lo_a2 trim_lo_a2 1k
rtrim_lo_a1 code_lo_a1 trim_lo_a1 1k
rtrim_lo_a0 code_lo_a0 trim_lo_a0 1k
rtrim_hi_b5 code_hi_b5 trim_hi_b5 1k
rtrim_hi_b4 code_hi_b4 trim_hi_b4 1k
rtrim_hi_b3 code_hi_b3 trim_hi_b3 1k
rtrim_hi_b2 code_hi_b2 trim_hi_b2 1k
rtrim_hi_b1 code_hi_b1 trim_hi_b1 1k
rtrim_hi_b0 code_hi_b0 trim_hi_b0 1k
rtrim_lo_b5 code_lo_b5 trim_lo_b5 1k
rtrim_lo_b4 code_lo_b4 trim_lo_b4 1k
rtrim_lo_b3 code_lo_b3 trim_lo_b3 1k
rtrim_lo_b2 code_lo_b2 trim_lo_b2 1k
rtrim_lo_b1 code_lo_b1 trim_lo_b1 1k
rtrim_lo_b0 code_lo_b0 trim_lo_b0 1k

* both phases
xslicer_a in vth_hi vth_lo clka cal trim_hi_a5 trim_hi_a4 trim_hi_a3 trim_hi_a2 trim_hi_a1 trim_hi_a0
+ trim_lo_a5 trim_lo_a4 trim_lo_a3 trim_lo_a2 trim_lo_a1 trim_lo_a0 q_hi_a q_lo_a vdd_slicer vss rx_slicer_pair
xslicer_b in vth_hi vth_lo clkb cal trim_hi_b5 trim_hi_b4 trim_hi_b3 trim_hi_b2 trim_hi_b1 trim_hi_b0
+ trim_lo_b5 trim_lo_b4 trim_lo_b3 trim_lo_b2 trim_lo_b1 trim_lo_b0 q_hi_b q_lo_b vdd_slicer vss rx_slicer_pair
xselect_a q_hi_a q_lo_a d_b clka clka_d force_en force_val d_a vdd_select vss rx_dfe_sel
xselect_b q_hi_b q_lo_b d_a clkb clkb_d force_en force_val d_b vdd_select vss rx_dfe_sel

* wire estimates as in the lane
xwire_in in vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_q_hi_a q_hi_a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_lo_a q_lo_a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_hi_b q_hi_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_q_lo_b q_lo_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_d_a d_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_d_b d_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xwire_clka clka vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_clkb clkb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1
xwire_clka_d clka_d vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1
xwire_clkb_d clkb_d vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mf=1

.option klu

.control
set num_threads=1
let supply = @vslicer_supply[dc]
let half = supply/2
let failed = 0
let first = 1000e-12
let ui = 625e-12
let period = 1250e-12
let threshold = 0.1
let read_delay = 1.05e-9

* line level per input level
let ratio = 0
op
let ratio = v(in)/v(data_source)
setplot const
destroy all

* one transient: untrimmed trip points in mission mode at code 32, calibration, trimmed trip points
* Each phase's decision is read about 940 ps after its sampling edge, and the input for its next
* edge is set then, midway between the other phase's edge and its own.
* the parameter reads back a hair above its integer, which made a majority of zeros need one
* decision more than a majority of ones, so it is rounded
let majority = floor(@vmajority[dc] + 0.5)
let needed_ones = floor(majority/2) + 1
let needed_zeros = majority - floor(majority/2)
let settle_edges = 4
let untrimmed_edges = 14
let untrimmed_span = 0.064
let cal_settle_edges = 2
let trimmed_edges = 64
let trimmed_span = 0.032
let resolution = 0.5e-3
let cal_start = settle_edges + untrimmed_edges
let trimmed_start = 1e6
let stop_bound = first + (cal_start + cal_settle_edges + 2*7*majority + trimmed_edges + 4)*period

* brackets per slicer and previous decision, index 2*slicer + previous
let low = 0*vector(8) - untrimmed_span
let high = 0*vector(8) + untrimmed_span
let untrimmed = 0*vector(4)
let previous = 0*vector(4)
let codes = 0*vector(4) + 32
let cal_fail = 0*vector(4)
let pass = 0*vector(2)
let bit = 0*vector(2) + 5
let ones = 0*vector(2)
let count = 0*vector(2)
let decisions_used = 0
let phase_done = 0*vector(2)
let x = vector(2)
let decided = vector(2)

let edge_index = 0
let phase = 0
let read = first + read_delay
save v(clka) v(clkb) v(in) v(vth_hi) v(vth_lo) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b)
stop when time > $&read
tran 5p $&stop_bound 0 20p
let running = 1
while running > 0
  delete all
  let last = length(time) - 1
  let s_hi = 2*phase
  let s_lo = 2*phase + 1
  if phase = 0
    let decided[0] = v(q_hi_a)[last] gt half
    let decided[1] = v(q_lo_a)[last] gt half
    meas tran edge_now when v(clka)=$&half rise=last
  else
    let decided[0] = v(q_hi_b)[last] gt half
    let decided[1] = v(q_lo_b)[last] gt half
    meas tran edge_now when v(clkb)=$&half rise=last
  end
  meas tran input_now find v(in) at=$&edge_now
  meas tran threshold_hi_now find v(vth_hi) at=$&edge_now
  meas tran threshold_lo_now find v(vth_lo) at=$&edge_now
  let x[0] = input_now - threshold_hi_now
  let x[1] = input_now - threshold_lo_now
  let untrimmed_edge = (edge_index ge settle_edges) & (edge_index lt cal_start)
  let trimmed_edge = (edge_index ge trimmed_start) & (edge_index lt trimmed_start + trimmed_edges)

  * trip point brackets, split by the slicer's previous decision once trimmed
  if untrimmed_edge | trimmed_edge
    let m = 0
    repeat 2
      let s = 2*phase + m
      let j = 2*s + trimmed_edge*previous[s]
      if x[m] > low[j] & x[m] < high[j]
        if decided[m] > 0
          let high[$&j] = x[m]
        else
          let low[$&j] = x[m]
        end
      end
      let m = m + 1
    end
  end
  if edge_index = cal_start - 1
    let untrimmed[$&s_hi] = (low[2*s_hi] + high[2*s_hi])/2
    let untrimmed[$&s_lo] = (low[2*s_lo] + high[2*s_lo])/2
  end
  let previous[$&s_hi] = decided[0]
  let previous[$&s_lo] = decided[1]

  * successive approximation, the hi slicer of the phase first and then its lo slicer
  if (edge_index ge cal_start + cal_settle_edges) & (pass[phase] < 2) & (trimmed_start > 1e5)
    let s = 2*phase + pass[phase]
    let ones[$&phase] = ones[phase] + decided[pass[phase]]
    let count[$&phase] = count[phase] + 1
    let decisions_used = decisions_used + 1
    let zeros = count[phase] - ones[phase]
    if ones[phase] >= needed_ones | zeros >= needed_zeros
      * a majority of ones puts the trip point below the threshold, so the bit stays
      let raise = ones[phase] ge needed_ones
      let ones[$&phase] = 0
      let count[$&phase] = 0
      if bit[phase] >= 0
        let weight = 2^bit[phase]
        let codes[$&s] = codes[s] - weight*(1 - raise)
        if bit[phase] > 0
          let codes[$&s] = codes[s] + weight/2
        end
        let bit[$&phase] = bit[phase] - 1
      else
        if (codes[s] = 63 & raise) | (codes[s] = 0 & raise = 0)
          let cal_fail[$&s] = 1
        end
        let pass[$&phase] = pass[phase] + 1
        let bit[$&phase] = 5
      end
      let code = codes[s]
      let trim_bit = 0
      repeat 6
        let level = supply*(floor(code/2^trim_bit) - 2*floor(code/2^(trim_bit+1)))
        if s = 0
          alter vtrim_hi_a$&trim_bit dc = $&level
        end
        if s = 1
          alter vtrim_lo_a$&trim_bit dc = $&level
        end
        if s = 2
          alter vtrim_hi_b$&trim_bit dc = $&level
        end
        if s = 3
          alter vtrim_lo_b$&trim_bit dc = $&level
        end
        let trim_bit = trim_bit + 1
      end
    end
  end

  * mode changes for both phases, made on phase a's reads
  if phase = 0
    if edge_index = cal_start - 1
      alter vcal dc = $&supply
    end
    if pass[0] >= 2 & pass[1] >= 2 & trimmed_start > 1e5
      let trimmed_start = edge_index + 1
      let phase_done = 0*vector(2)
      let low = 0*vector(8) - trimmed_span
      let high = 0*vector(8) + trimmed_span
      alter vcal dc = 0
    end
  end

  * input for the phase's next edge
  * A trial goes halfway into a bracket that the slicers' present decisions lead to. When the
  * phase's widest bracket is not one of them and is more than twice as wide, a preset edge far
  * beyond both thresholds gives the slicers the previous decision that leads to it instead.
  let next_untrimmed = (edge_index + 1 ge settle_edges) & (edge_index + 1 lt cal_start)
  let next_trimmed = (edge_index + 1 ge trimmed_start) & (edge_index + 1 lt trimmed_start + trimmed_edges)
  let target = 0
  let reference = threshold_hi_now
  if next_untrimmed | next_trimmed
    let j_hi = 2*s_hi + next_trimmed*decided[0]
    let j_lo = 2*s_lo + next_trimmed*decided[1]
    let widths = high - low
    let chosen = j_hi
    if widths[j_lo] > widths[j_hi]
      let chosen = j_lo
    end
    let widest = 4*phase
    let j = 4*phase + 1
    repeat 3
      if widths[j] > widths[widest]
        let widest = j
      end
      let j = j + 1
    end
    if widths[widest] < resolution
      let phase_done[$&phase] = 1
    end
    if next_trimmed & (widths[widest] > 2*widths[chosen])
      let target = (4*(widest - 2*floor(widest/2)) - 2)*trimmed_span
    else
      let target = (low[chosen] + high[chosen])/2
      if floor(chosen/2) = s_lo
        let reference = threshold_lo_now
      end
    end
  end
  let level = (reference + target)/ratio
  alter vdata dc = $&level

  let searched = (edge_index ge trimmed_start) & (phase_done[0] gt 0) & (phase_done[1] gt 0)
  if phase = 1 & (searched | (edge_index ge trimmed_start + trimmed_edges - 1))
    let running = 0
  else
    if phase = 0
      let read = read + ui
      let phase = 1
    else
      let read = read + period - ui
      let phase = 0
      let edge_index = edge_index + 1
    end
    if read > stop_bound - period
      echo the search ran past its transient
      let failed = 1
      let running = 0
    else
      stop when time > $&read
      resume
    end
  end
end
setplot const
destroy all

* trip point after a zero and after a one, the worse of them and their difference
let after_zero = vector(4)
let after_one = vector(4)
let s = 0
repeat 4
  let after_zero[$&s] = (low[2*s] + high[2*s])/2
  let after_one[$&s] = (low[2*s+1] + high[2*s+1])/2
  let s = s + 1
end
let widths = high - low
let zero_worse = abs(after_zero) ge abs(after_one)
let trimmed = 1000*(zero_worse*after_zero + (1 - zero_worse)*after_one)
let hysteresis = 1000*(after_zero - after_one)
let untrimmed = 1000*untrimmed
let search_resolution_mv = 1000*vecmax(widths)
if vecmax(abs(untrimmed)) > 1000*untrimmed_span - 1
  echo an untrimmed trip point lies at the end of the search range
  let failed = 1
end
if vecmax(abs(1000*after_zero)) > 1000*trimmed_span - 0.5 | vecmax(abs(1000*after_one)) > 1000*trimmed_span - 0.5
  echo a trimmed trip point lies at the end of the search range
  let failed = 1
end
if search_resolution_mv > 2
  echo the trip point search did not narrow every bracket to 2 mV
  let failed = 1
end
if vecmax(cal_fail) > 0
  echo a trim code at the end of its range still points beyond it
  let failed = 1
end

let code_hi_a = codes[0]
let code_lo_a = codes[1]
let code_hi_b = codes[2]
let code_lo_b = codes[3]
let untrimmed_hi_a_mv = untrimmed[0]
let untrimmed_lo_a_mv = untrimmed[1]
let untrimmed_hi_b_mv = untrimmed[2]
let untrimmed_lo_b_mv = untrimmed[3]
let trimmed_hi_a_mv = trimmed[0]
let trimmed_lo_a_mv = trimmed[1]
let trimmed_hi_b_mv = trimmed[2]
let trimmed_lo_b_mv = trimmed[3]
let hysteresis_hi_a_mv = hysteresis[0]
let hysteresis_lo_a_mv = hysteresis[1]
let hysteresis_hi_b_mv = hysteresis[2]
let hysteresis_lo_b_mv = hysteresis[3]
let offset_untrimmed_mv = vecmax(abs(untrimmed))
let offset_trimmed_mv = vecmax(abs(trimmed))
let hysteresis_max_mv = vecmax(abs(hysteresis))
echo code_hi_a = $&code_hi_a
echo code_lo_a = $&code_lo_a
echo code_hi_b = $&code_hi_b
echo code_lo_b = $&code_lo_b
echo calibration_decisions = $&decisions_used
echo untrimmed_hi_a_mv = $&untrimmed_hi_a_mv
echo untrimmed_lo_a_mv = $&untrimmed_lo_a_mv
echo untrimmed_hi_b_mv = $&untrimmed_hi_b_mv
echo untrimmed_lo_b_mv = $&untrimmed_lo_b_mv
echo trimmed_hi_a_mv = $&trimmed_hi_a_mv
echo trimmed_lo_a_mv = $&trimmed_lo_a_mv
echo trimmed_hi_b_mv = $&trimmed_hi_b_mv
echo trimmed_lo_b_mv = $&trimmed_lo_b_mv
echo hysteresis_hi_a_mv = $&hysteresis_hi_a_mv
echo hysteresis_lo_a_mv = $&hysteresis_lo_a_mv
echo hysteresis_hi_b_mv = $&hysteresis_hi_b_mv
echo hysteresis_lo_b_mv = $&hysteresis_lo_b_mv
echo search_resolution_mv = $&search_resolution_mv
echo offset_untrimmed_mv = $&offset_untrimmed_mv
echo offset_trimmed_mv = $&offset_trimmed_mv
echo hysteresis_max_mv = $&hysteresis_max_mv
if failed > 0
  quit 1
end
.endc
.end

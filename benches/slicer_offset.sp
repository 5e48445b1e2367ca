rx_slicer_pair offset before and after trim, through the lane's input network
.param level_hi_a=0.2 level_hi_b=0.2 level_lo_a=0.2 level_lo_b=0.2 calibrate=0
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
* each slicer's own level on its own sampling edge
vdata data_source 0 pwl(0p {level_lo_a} 1375p {level_lo_a} 1435p {level_lo_b} 2000p {level_lo_b}
+ 2060p {level_hi_a} 2625p {level_hi_a} 2685p {level_hi_b} 3250p {level_hi_b} 3310p {level_lo_a}
+ 3875p {level_lo_a} 3935p {level_lo_b})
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

* demux inputs
xdemux_a clka d_a vss vss vdd_select vdd_select demux_a sky130_fd_sc_hd__dfxtp_1
xdemux_b clkb d_b vss vss vdd_select vdd_select demux_b sky130_fd_sc_hd__dfxtp_1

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
let threshold = 0.1

* line level per input level
let ratio = 0
op
let ratio = v(in)/v(data_source)
setplot const
destroy all

* mission-mode trip points at code 32, then after calibration
let codes = 0*vector(4)
let codes = codes + 32
let untrimmed = 0*vector(4)
let trimmed = 0*vector(4)
let decisions = 0*vector(4)
let low = 0*vector(4)
let high = 0*vector(4)
let trip = 0*vector(4)
let shift = 0*vector(4)
let pass = 0
repeat 2
  if pass = 1

    * successive approximation with the calibration switch closed, as the sequencer runs it
    alterparam calibrate=1
    reset
    let codes = 0*vector(4)
    let weight = 32
    repeat 7
      let trial = codes + weight
      let s = 0
      foreach slicer hi_a lo_a hi_b lo_b
        let code = trial[s]
        let bit = 0
        repeat 6
          let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
          alterparam trim_{$slicer}$&bit=$&level
          let bit = bit + 1
        end
        let s = s + 1
      end
      reset
      tran 5p 4.4n
      let read_a = first + 2*ui + 1.0e-9
      let read_b = first + 3*ui + 1.0e-9
      meas tran decision_hi_a find v(q_hi_a) at=$&read_a
      meas tran decision_lo_a find v(q_lo_a) at=$&read_a
      meas tran decision_hi_b find v(q_hi_b) at=$&read_b
      meas tran decision_lo_b find v(q_lo_b) at=$&read_b
      let decisions[0] = decision_hi_a gt half
      let decisions[1] = decision_lo_a gt half
      let decisions[2] = decision_hi_b gt half
      let decisions[3] = decision_lo_b gt half
      setplot const
      destroy all
      let codes = codes + weight*decisions
      let weight = floor(weight/2)
    end
    alterparam calibrate=0
  end

  let s = 0
  foreach slicer hi_a lo_a hi_b lo_b
    let code = codes[s]
    let bit = 0
    repeat 6
      let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
      alterparam trim_{$slicer}$&bit=$&level
      let bit = bit + 1
    end
    let s = s + 1
  end

  * bisection on each slicer's own slot, all four at once
  if pass = 0
    let low = low - 0.064
    let high = high + 0.064
  else
    let low = low - 0.032
    let high = high + 0.032
  end
  repeat 8
    let middle = (low + high)/2
    let level_hi_a = (threshold + middle[0])/ratio
    let level_lo_a = (threshold + middle[1])/ratio
    let level_hi_b = (threshold + middle[2])/ratio
    let level_lo_b = (threshold + middle[3])/ratio
    alterparam level_hi_a=$&level_hi_a
    alterparam level_lo_a=$&level_lo_a
    alterparam level_hi_b=$&level_hi_b
    alterparam level_lo_b=$&level_lo_b
    reset
    tran 5p 5.15n
    let read_hi_a = first + 2*ui + 1.0e-9
    let read_hi_b = first + 3*ui + 1.0e-9
    let read_lo_a = first + 4*ui + 1.0e-9
    let read_lo_b = first + 5*ui + 1.0e-9
    meas tran decision_hi_a find v(q_hi_a) at=$&read_hi_a
    meas tran decision_lo_a find v(q_lo_a) at=$&read_lo_a
    meas tran decision_hi_b find v(q_hi_b) at=$&read_hi_b
    meas tran decision_lo_b find v(q_lo_b) at=$&read_lo_b

    * each threshold at its slicer's sampling edge, still settling from the operating point
    let edge_hi_a = -1
    let edge_hi_b = -1
    let edge_lo_a = -1
    let edge_lo_b = -1
    meas tran edge_hi_a when v(clka)=$&half rise=2
    meas tran edge_hi_b when v(clkb)=$&half rise=2
    meas tran edge_lo_a when v(clka)=$&half rise=3
    meas tran edge_lo_b when v(clkb)=$&half rise=3
    if edge_hi_a < 0 | edge_hi_b < 0 | edge_lo_a < 0 | edge_lo_b < 0
      echo no sampling edge in a slot
      let failed = 1
    end
    meas tran threshold_hi_a find v(vth_hi) at=$&edge_hi_a
    meas tran threshold_hi_b find v(vth_hi) at=$&edge_hi_b
    meas tran threshold_lo_a find v(vth_lo) at=$&edge_lo_a
    meas tran threshold_lo_b find v(vth_lo) at=$&edge_lo_b
    let shift[0] = threshold_hi_a - threshold
    let shift[1] = threshold_lo_a - threshold
    let shift[2] = threshold_hi_b - threshold
    let shift[3] = threshold_lo_b - threshold
    let decisions[0] = decision_hi_a gt half
    let decisions[1] = decision_lo_a gt half
    let decisions[2] = decision_hi_b gt half
    let decisions[3] = decision_lo_b gt half
    setplot const
    destroy all
    * a one puts the trip point below this level
    let high = decisions*middle + (1 - decisions)*high
    let low = (1 - decisions)*middle + decisions*low
  end
  let trip = 1000*((low + high)/2 - shift)
  if pass = 0
    let untrimmed = trip
    let edge_limit = 64 - 0.5
  else
    let trimmed = trip
    let edge_limit = 32 - 0.5
  end
  if vecmax(abs(trip + 1000*shift)) > edge_limit
    echo a trip point lies at the end of the search range
    let failed = 1
  end
  let low = 0*vector(4)
  let high = 0*vector(4)
  let pass = pass + 1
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
let offset_untrimmed_mv = vecmax(abs(untrimmed))
let offset_trimmed_mv = vecmax(abs(trimmed))
echo code_hi_a = $&code_hi_a
echo code_lo_a = $&code_lo_a
echo code_hi_b = $&code_hi_b
echo code_lo_b = $&code_lo_b
echo untrimmed_hi_a_mv = $&untrimmed_hi_a_mv
echo untrimmed_lo_a_mv = $&untrimmed_lo_a_mv
echo untrimmed_hi_b_mv = $&untrimmed_hi_b_mv
echo untrimmed_lo_b_mv = $&untrimmed_lo_b_mv
echo trimmed_hi_a_mv = $&trimmed_hi_a_mv
echo trimmed_lo_a_mv = $&trimmed_lo_a_mv
echo trimmed_hi_b_mv = $&trimmed_hi_b_mv
echo trimmed_lo_b_mv = $&trimmed_lo_b_mv
echo offset_untrimmed_mv = $&offset_untrimmed_mv
echo offset_trimmed_mv = $&offset_trimmed_mv
if failed > 0
  quit 1
end
.endc
.end

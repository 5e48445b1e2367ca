rx_slicer_pair and rx_dfe_sel loop timing, sampling edge to settled selected decision
.param level_00=0.12 level_01=0.2 level_10=0.2 level_11=0.28 calibrate=0 pattern_delay=9760p majority=3
.param trim_hi_a5=1 trim_hi_a4=0 trim_hi_a3=0 trim_hi_a2=0 trim_hi_a1=0 trim_hi_a0=0
.param trim_hi_b5=1 trim_hi_b4=0 trim_hi_b3=0 trim_hi_b2=0 trim_hi_b1=0 trim_hi_b0=0
.param trim_lo_a5=1 trim_lo_a4=0 trim_lo_a3=0 trim_lo_a2=0 trim_lo_a1=0 trim_lo_a0=0
.param trim_lo_b5=1 trim_lo_b4=0 trim_lo_b3=0 trim_lo_b2=0 trim_lo_b1=0 trim_lo_b0=0

vclock_supply vdd_clock 0 {vdd}
vslicer_supply vdd_slicer 0 {vdd}
vselect_supply vdd_select 0 {vdd}
vground vss 0 0

* clocks at 1220 ps, so each phase's edge comes 15 ps early on the other's
vclka clka_source 0 pulse({vdd} 0 1000p 60p 60p 550p 1220p)
rclka clka_source clka_in 50
vclkb clkb_source 0 pulse({vdd} 0 1610p 60p 60p 550p 1220p)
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
* one tap of 20 mV, and 20 mV from the selected threshold
* the pattern waits eight periods for the threshold decoupling to settle from the operating point
* and is held back past the end of the calibration run
vdata data_source 0 pwl(0p {level_00} 1375p {level_00} 1435p {level_01} 1985p {level_01} 2045p {level_11}
+ 2595p {level_11} 2655p {level_10} 3205p {level_10} 3265p {level_01} 3815p {level_01} 3875p {level_10}
+ 4425p {level_10} 4485p {level_00} 5035p {level_00} 5095p {level_01} 5645p {level_01} 5705p {level_11}
+ 6865p {level_11} 6925p {level_10} 7475p {level_10} 7535p {level_00} 8695p {level_00} 8755p {level_01}
+ 9305p {level_01} 9365p {level_10} 9915p {level_10} 9975p {level_01} 10525p {level_01} 10585p {level_11}
+ 11135p {level_11} 11195p {level_10} 11745p {level_10} 11805p {level_00} 12355p {level_00} 12415p {level_01}
+ 12965p {level_01} 13025p {level_10} 13575p {level_10} 13635p {level_00} 15405p {level_00} 15465p {level_01}
+ 16015p {level_01} 16075p {level_11} 17845p {level_11} 17905p {level_10} 18455p {level_10} 18515p {level_01}
+ 19065p {level_01} 19125p {level_11} 19675p {level_11} 19735p {level_10}) td={pattern_delay}
rline data_source pad 50
xpad pad in vdd_slicer vss pad_esd
xterm in vss rx_term

* thresholds through the string's resistance and decoupling
vthreshold_hi threshold_hi 0 dc 0.12
vthreshold_lo threshold_lo 0 dc 0.08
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
let ui = 610e-12
let period = 1220e-12
let pattern_first = first + 9760e-12

* line level that puts the input at 0.1 V
let ratio = 0
let levels = vector(4)
op
let ratio = v(in)/v(data_source)
setplot const
destroy all

* levels of previous and present bit
let levels[0] = (0.08 - 0.02)/ratio
let levels[1] = (0.08 + 0.02)/ratio
let levels[2] = (0.12 - 0.02)/ratio
let levels[3] = (0.12 + 0.02)/ratio
let level_00 = levels[0]
let level_01 = levels[1]
let level_10 = levels[2]
let level_11 = levels[3]
alterparam level_00=$&level_00
alterparam level_01=$&level_01
alterparam level_10=$&level_10
alterparam level_11=$&level_11

* trim as the sequencer runs it, in one transient with the calibration switch closed
* The thresholds settle for eight periods first. Each trial code then takes a majority of the
* next decisions of the slicer under trim, the hi slicers first with the lo slicers at code 32,
* and one more majority at the final code says whether an end code still points beyond the range.
* Codes change about 300 ps before the next sampling edge, while the slicer is in reset.
alterparam calibrate=1
alterparam pattern_delay=1u
reset
* the parameter reads back a hair above its integer, which made a majority of zeros need one
* decision more than a majority of ones, so it is rounded
let majority = floor(@vmajority[dc] + 0.5)
let needed_ones = floor(majority/2) + 1
let needed_zeros = majority - floor(majority/2)
let settle_cycles = 8
let read_delay = 0.9e-9
let codes = 0*vector(4) + 32
let cal_fail = 0*vector(4)
let pass = 0*vector(2)
let bit = 0*vector(2) + 5
let ones = 0*vector(2)
let count = 0*vector(2)
let decisions_used = 0
let phase = 0
let read = first + settle_cycles*period + read_delay
let cal_stop = first + (settle_cycles + 2*7*majority + 4)*period
stop when time > $&read
tran 5p $&cal_stop
let running = 1
while running > 0
  delete all
  let last = length(time) - 1
  let q = vector(4)
  let q[0] = v(q_hi_a)[last] gt half
  let q[1] = v(q_lo_a)[last] gt half
  let q[2] = v(q_hi_b)[last] gt half
  let q[3] = v(q_lo_b)[last] gt half
  if pass[phase] < 2
    let s = 2*phase + pass[phase]
    let ones[$&phase] = ones[phase] + q[s]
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
  if pass[0] >= 2 & pass[1] >= 2
    let running = 0
  else
    if phase = 0
      let read = read + ui
      let phase = 1
    else
      let read = read + period - ui
      let phase = 0
    end
    if read > cal_stop - period
      echo calibration ran past its transient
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
let calibration_ns = 1e9*read
if vecmax(cal_fail) > 0
  echo a trim code at the end of its range still points beyond it
  let failed = 1
end
let code_hi_a = codes[0]
let code_lo_a = codes[1]
let code_hi_b = codes[2]
let code_lo_b = codes[3]
echo code_hi_a = $&code_hi_a
echo code_lo_a = $&code_lo_a
echo code_hi_b = $&code_hi_b
echo code_lo_b = $&code_lo_b
echo calibration_decisions = $&decisions_used
echo calibration_ns = $&calibration_ns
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
alterparam calibrate=0
alterparam pattern_delay=9760p
reset
tran 1p 30.56n 0 2p
let bits = vector(32)
compose bits values 0 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1 1 0 0 1 0 0 0 0 1 1 1 1 0 1 1 0
let high_level = 0.9*supply
let low_level = 0.1*supply
let settle = 0
let slicer = 0
let slack = 1
let hold = 1
let hold_events = 0
let settle_events = 0
let errors = 0
let errors_hi_a = 0
let errors_lo_a = 0
let errors_hi_b = 0
let errors_lo_b = 0
let leaks = 0
let energy_start = pattern_first + 4*ui
let energy_stop = pattern_first + 28*ui

* every sampling edge after the first two bits of each phase
let k = 2
repeat 28
  let source_edge = pattern_first + k*ui - 20e-12
  let edge = -1
  let close = -1
  let reopen = -1
  let other_edge = -1
  let even = (k - 2*floor(k/2)) eq 0
  if even
    meas tran edge when v(clka)=$&half rise=1 from=$&source_edge
    meas tran close when v(xselect_a.enable)=$&half fall=1 from=$&edge
    meas tran reopen when v(clka_d)=$&half rise=1 from=$&close
    meas tran other_edge when v(clkb)=$&half rise=1 from=$&edge
  else
    meas tran edge when v(clkb)=$&half rise=1 from=$&source_edge
    meas tran close when v(xselect_b.enable)=$&half fall=1 from=$&edge
    meas tran reopen when v(clkb_d)=$&half rise=1 from=$&close
    meas tran other_edge when v(clka)=$&half rise=1 from=$&edge
  end
  if edge < 0 | close < 0 | reopen < 0 | other_edge < 0
    echo no clock or latch edge after bit $&k
    let failed = 1
  end
  let held_time = close + 30e-12
  let late_time = reopen
  if even
    meas tran held find v(d_a) at=$&held_time
    meas tran held_max max v(d_a) from=$&held_time to=$&late_time
    meas tran held_min min v(d_a) from=$&held_time to=$&late_time
    meas tran other_max max v(d_b) from=$&other_edge to=$&late_time
    meas tran other_min min v(d_b) from=$&other_edge to=$&late_time
  else
    meas tran held find v(d_b) at=$&held_time
    meas tran held_max max v(d_b) from=$&held_time to=$&late_time
    meas tran held_min min v(d_b) from=$&held_time to=$&late_time
    meas tran other_max max v(d_a) from=$&other_edge to=$&late_time
    meas tran other_min min v(d_a) from=$&other_edge to=$&late_time
  end
  let value = held gt half
  if value ne bits[k]
    let errors = errors + 1
  end

  * each slicer of the phase before selection, just before its next sampling edge
  let own_time = edge + period - 0.1e-9
  if even
    meas tran own_hi find v(q_hi_a) at=$&own_time
    meas tran own_lo find v(q_lo_a) at=$&own_time
  else
    meas tran own_hi find v(q_hi_b) at=$&own_time
    meas tran own_lo find v(q_lo_b) at=$&own_time
  end
  let expected_hi = bits[k-1]*bits[k]
  let expected_lo = bits[k-1] + bits[k] - bits[k-1]*bits[k]
  let wrong_hi = (own_hi gt half) ne expected_hi
  let wrong_lo = (own_lo gt half) ne expected_lo
  if even
    let errors_hi_a = errors_hi_a + wrong_hi
    let errors_lo_a = errors_lo_a + wrong_lo
  else
    let errors_hi_b = errors_hi_b + wrong_hi
    let errors_lo_b = errors_lo_b + wrong_lo
  end
  if held_max - held_min gt low_level
    let leaks = leaks + 1
  end

  * sampling edge to the last crossing of the selected decision
  if even
    meas tran start find v(d_a) at=$&edge
  else
    meas tran start find v(d_b) at=$&edge
  end
  if (start gt half) ne bits[k]
    let settled = -1
    let decided = -1
    if even
      if bits[k]
        meas tran settled when v(d_a)=$&high_level rise=last from=$&edge to=$&held_time
      else
        meas tran settled when v(d_a)=$&low_level fall=last from=$&edge to=$&held_time
      end
    else
      if bits[k]
        meas tran settled when v(d_b)=$&high_level rise=last from=$&edge to=$&held_time
      else
        meas tran settled when v(d_b)=$&low_level fall=last from=$&edge to=$&held_time
      end
    end
    let settle = max(settle, settled - edge)

    * setup slack to the instant the latch stops passing a new bit, so the latch's own setup is in it
    * The bit is taken once the feedback node d_bar has crossed half the supply, since the keeper then
    * holds it. The latch stops passing one when enable_n, which closes the pass PMOS and turns on the
    * keeper's NMOS, rises through half the supply, 40 to 55 ps before the enable falls through it at ss.
    * In the selector bench's deck at ss with shorter clock high times, this count read 5 to 8 ps below
    * the time by which the closing edge could still move where that was 24 ps or more, lower closer
    * in, and never above it (design note "Setup of the retiming latch").
    let arrived = -1
    let stop = -1
    if even
      meas tran arrived when v(xselect_a.d_bar)=$&half cross=last from=$&edge to=$&held_time
      meas tran stop when v(xselect_a.enable_n)=$&half rise=1 from=$&edge
    else
      meas tran arrived when v(xselect_b.d_bar)=$&half cross=last from=$&edge to=$&held_time
      meas tran stop when v(xselect_b.enable_n)=$&half rise=1 from=$&edge
    end
    if arrived < 0 | stop < 0
      echo no crossing of the latch's feedback node or enable_n after bit $&k
      let failed = 1
    end
    let slack = min(slack, stop - arrived)
    let settle_events = settle_events + 1
  end

  * the selected slicer's own decision
  let selected_time = close
  if even
    if bits[k-1]
      meas tran decided_start find v(q_hi_a) at=$&edge
      meas tran decided_end find v(q_hi_a) at=$&selected_time
    else
      meas tran decided_start find v(q_lo_a) at=$&edge
      meas tran decided_end find v(q_lo_a) at=$&selected_time
    end
  else
    if bits[k-1]
      meas tran decided_start find v(q_hi_b) at=$&edge
      meas tran decided_end find v(q_hi_b) at=$&selected_time
    else
      meas tran decided_start find v(q_lo_b) at=$&edge
      meas tran decided_end find v(q_lo_b) at=$&selected_time
    end
  end
  if (decided_start gt half) ne (decided_end gt half)
    let decided = -1
    if even
      if bits[k-1]
        meas tran decided when v(q_hi_a)=$&half cross=last from=$&edge to=$&selected_time
      else
        meas tran decided when v(q_lo_a)=$&half cross=last from=$&edge to=$&selected_time
      end
    else
      if bits[k-1]
        meas tran decided when v(q_hi_b)=$&half cross=last from=$&edge to=$&selected_time
      else
        meas tran decided when v(q_lo_b)=$&half cross=last from=$&edge to=$&selected_time
      end
    end
    let slicer = max(slicer, decided - edge)
  end

  * first move of the other latch's output after this latch closed
  if other_max gt half & other_min lt half
    let late = -1
    if even
      meas tran late when v(d_b)=$&half cross=1 from=$&other_edge
    else
      meas tran late when v(d_a)=$&half cross=1 from=$&other_edge
    end
    let hold = min(hold, late - close)
    let hold_events = hold_events + 1
  end
  let k = k + 1
end
if errors > 0
  echo $&errors held decisions differ from the bits sent
  let failed = 1
end
if settle_events < 8 | hold_events < 8
  echo too few changes: $&settle_events decisions, $&hold_events other-phase moves
  let failed = 1
end
if leaks > 0
  echo a closed latch output moved $&leaks times
  let failed = 1
end

meas tran slicer_charge integ i(vslicer_supply) from=$&energy_start to=$&energy_stop
meas tran select_charge integ i(vselect_supply) from=$&energy_start to=$&energy_stop
let settle_ps = 1e12*settle
let slicer_ps = 1e12*slicer
let setup_slack_ps = 1e12*slack
let hold_margin_ps = 1e12*hold
let slicer_energy_pj_per_bit = -1e12*slicer_charge*supply/24
let selector_energy_pj_per_bit = -1e12*select_charge*supply/24
echo selected_errors = $&errors
echo errors_hi_a = $&errors_hi_a
echo errors_lo_a = $&errors_lo_a
echo errors_hi_b = $&errors_hi_b
echo errors_lo_b = $&errors_lo_b
echo settle_ps = $&settle_ps
echo slicer_ps = $&slicer_ps
echo setup_slack_ps = $&setup_slack_ps
echo hold_margin_ps = $&hold_margin_ps
echo slicer_energy_pj_per_bit = $&slicer_energy_pj_per_bit
echo selector_energy_pj_per_bit = $&selector_energy_pj_per_bit
if failed > 0
  quit 1
end
.endc
.end

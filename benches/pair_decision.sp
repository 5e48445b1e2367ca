rx_slicer_pair alone, sampling edge to decision with 20 mV input
* each slicer is trimmed first as the sequencer does, with its input on its own threshold; the
* input then steps 20 mV to either side of each threshold in turn, so that each slicer makes
* a rising and a falling decision, and every decision is checked against the input
.param vth_high=0.12 vth_low=0.08 overdrive=0.02 period=1250p scale=2
.param calibrate=0 code_hi=32 code_lo=32

vslicer_supply vdd_slicer 0 {vdd}
vclock_supply vdd_clock 0 {vdd}
vselect_supply vdd_select 0 {vdd}
vground vss 0 0

* clock through 50 ohm, then the delay line's output stage, loaded by its 80 ps copy as in the lane
vclka clka_source 0 pulse({vdd} 0 1000p 60p 60p 565p {period})
rclka clka_source clka_in 50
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

* line end, then the pad's 200 fF and the 50 ohm termination to ground; scale takes the
* source to the level at the pad, from an operating point; levels change 400 ps after each
* sampling edge, in the pair's reset
vdata data_source 0 pwl(0 {scale*(vth_high+overdrive)}
+ 1500p {scale*(vth_high+overdrive)} 1560p {scale*(vth_high-overdrive)}
+ 2750p {scale*(vth_high-overdrive)} 2810p {scale*(vth_low-overdrive)}
+ 4000p {scale*(vth_low-overdrive)} 4060p {scale*(vth_low+overdrive)}
+ 5250p {scale*(vth_low+overdrive)} 5310p {scale*(vth_high+overdrive)}
+ 6500p {scale*(vth_high+overdrive)} 6560p {scale*(vth_high-overdrive)})
rline data_source in 50
xpad in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rterm in vss 50

* thresholds through the string's resistance and decoupling
vthreshold_hi threshold_hi 0 dc {vth_high}
vthreshold_lo threshold_lo 0 dc {vth_low}
rthreshold_hi threshold_hi vth_hi 2k
rthreshold_lo threshold_lo vth_lo 2k
xdecouple_hi vth_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_lo vth_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* calibration switch and trim codes through 1 kohm
vcal cal_source 0 dc {calibrate*vdd}
rcal cal_source cal 1k
vtrim_hi5 code_hi5 0 dc {vdd*(floor(code_hi/32) - 2*floor(code_hi/64))}
rtrim_hi5 code_hi5 trim_hi5 1k
vtrim_hi4 code_hi4 0 dc {vdd*(floor(code_hi/16) - 2*floor(code_hi/32))}
rtrim_hi4 code_hi4 trim_hi4 1k
vtrim_hi3 code_hi3 0 dc {vdd*(floor(code_hi/8) - 2*floor(code_hi/16))}
rtrim_hi3 code_hi3 trim_hi3 1k
vtrim_hi2 code_hi2 0 dc {vdd*(floor(code_hi/4) - 2*floor(code_hi/8))}
rtrim_hi2 code_hi2 trim_hi2 1k
vtrim_hi1 code_hi1 0 dc {vdd*(floor(code_hi/2) - 2*floor(code_hi/4))}
rtrim_hi1 code_hi1 trim_hi1 1k
vtrim_hi0 code_hi0 0 dc {vdd*(floor(code_hi/1) - 2*floor(code_hi/2))}
rtrim_hi0 code_hi0 trim_hi0 1k
vtrim_lo5 code_lo5 0 dc {vdd*(floor(code_lo/32) - 2*floor(code_lo/64))}
rtrim_lo5 code_lo5 trim_lo5 1k
vtrim_lo4 code_lo4 0 dc {vdd*(floor(code_lo/16) - 2*floor(code_lo/32))}
rtrim_lo4 code_lo4 trim_lo4 1k
vtrim_lo3 code_lo3 0 dc {vdd*(floor(code_lo/8) - 2*floor(code_lo/16))}
rtrim_lo3 code_lo3 trim_lo3 1k
vtrim_lo2 code_lo2 0 dc {vdd*(floor(code_lo/4) - 2*floor(code_lo/8))}
rtrim_lo2 code_lo2 trim_lo2 1k
vtrim_lo1 code_lo1 0 dc {vdd*(floor(code_lo/2) - 2*floor(code_lo/4))}
rtrim_lo1 code_lo1 trim_lo1 1k
vtrim_lo0 code_lo0 0 dc {vdd*(floor(code_lo/1) - 2*floor(code_lo/2))}
rtrim_lo0 code_lo0 trim_lo0 1k

* the pair, loaded by the selector's pass gates as in rx_dfe_sel, one of them on, into its latch's input
xslicer_a in vth_hi vth_lo clka cal trim_hi5 trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
+ trim_lo5 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 q_hi q_lo vdd_slicer vss rx_slicer_pair
xpass_n_hi d vdd_select q_hi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpass_p_hi d vss q_hi vdd_select sky130_fd_pr__pfet_01v8 w=6 l=0.15
xpass_n_lo d vss q_lo vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xpass_p_lo d vdd_select q_lo vdd_select sky130_fd_pr__pfet_01v8 w=6 l=0.15
xlatch_p d_bar d vdd_select vdd_select sky130_fd_pr__pfet_01v8 w=2 l=0.15
xlatch_n d_bar d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

.option klu

.control
set num_threads=1
let supply = @vslicer_supply[dc]
let half = supply/2
let ratio = 0
let vth_high = 0
let vth_low = 0
op
let ratio = v(in)/v(data_source)
let vth_high = v(vth_hi)
let vth_low = v(vth_lo)
setplot const
destroy all
let scale = 1/ratio
alterparam scale=$&scale

* successive approximation from bit 5, each trial over two decisions from the start; a q high
* puts the trip point below the threshold, so the bit stays
let code_hi = 0
let code_lo = 0
let trial_hi = 0
let trial_lo = 0
let weight = 32
alterparam calibrate=1
while weight ge 1
  let trial_hi = code_hi + weight
  let trial_lo = code_lo + weight
  alterparam code_hi=$&trial_hi
  alterparam code_lo=$&trial_lo
  reset
  tran 5p 3000p
  let last = length(time) - 1
  if v(q_hi)[last] gt half
    let code_hi = trial_hi
  end
  if v(q_lo)[last] gt half
    let code_lo = trial_lo
  end
  setplot const
  destroy all
  let weight = weight/2
end
echo trimmed codes $&code_hi $&code_lo
alterparam calibrate=0
alterparam code_hi=$&code_hi
alterparam code_lo=$&code_lo
reset
tran 2p 8800p
let errors = 0
let decision = 0
* sampling edges 2 to 6; a q below half is a one, as the input is below the threshold
let k = 2
while k le 6
  meas tran edge when v(clka)=$&half rise=$&k
  let stop = edge + 600p
  meas tran level find v(in) at=$&edge
  meas tran hi_after find v(q_hi) at=$&stop
  meas tran lo_after find v(q_lo) at=$&stop
  meas tran hi_before find v(q_hi) at=$&edge
  meas tran lo_before find v(q_lo) at=$&edge
  if (hi_after lt half) ne (level lt vth_high)
    let errors = errors + 1
  end
  if (lo_after lt half) ne (level lt vth_low)
    let errors = errors + 1
  end
  if (hi_after gt half) ne (hi_before gt half)
    meas tran decided when v(q_hi)=$&half cross=last from=$&edge to=$&stop
    let decision = max(decision, decided - edge)
  end
  if (lo_after gt half) ne (lo_before gt half)
    meas tran decided when v(q_lo)=$&half cross=last from=$&edge to=$&stop
    let decision = max(decision, decided - edge)
  end
  let k = k + 1
end
if errors > 0
  echo $&errors decisions differ from the input
else
  let decision_ps = 1e12*decision
  echo decision_ps = $&decision_ps
end
.endc
.end

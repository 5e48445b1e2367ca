rx_dfe_sel cross-connected selector pair
* 60 mV is about half the lane's eye at ss, and clear of the slicers' untrimmed offset and hysteresis
.param input=0.1 overdrive=0.06
.param one={input-overdrive} zero={input+overdrive}

* clocks through 50 ohm, then the delay line's output stage and 80 ps copy as in the lane
vclka clka_source vss pulse({vdd} 0 1000p 60p 60p 565p 1250p)
rclka clka_source clka_in 50
vclkb clkb_source vss pulse({vdd} 0 1625p 60p 60p 565p 1250p)
rclkb clkb_source clkb_in 50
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

* line end and termination seen from the slicers, 25 ohm
vinput input_source vss dc {input}
rinput input_source in 25

* each slicer's threshold moves to one side of the input while its slicer is in reset,
* 300 ps before the sampling edge, which sets the decision the pattern asks for
vthreshold_hi_a threshold_hi_a_source vss pwl(0p {zero} 3200p {zero} 3260p {one} 4450p {one}
+ 4510p {zero} 5700p {zero} 5760p {one} 9450p {one} 9510p {zero} 11950p {zero} 12010p {one}
+ 13200p {one} 13260p {zero} 15700p {zero} 15760p {one} 18200p {one} 18260p {zero} 21950p {zero}
+ 22010p {one} 24450p {one} 24510p {zero} 26950p {zero} 27010p {one} 28200p {one} 28260p {zero}
+ 30700p {zero} 30760p {one})
rthreshold_hi_a threshold_hi_a_source vth_hi_a 50
vthreshold_lo_a threshold_lo_a_source vss pwl(0p {zero} 3200p {zero} 3260p {one} 4450p {one}
+ 4510p {zero} 8200p {zero} 8260p {one} 11950p {one} 12010p {zero} 14450p {zero} 14510p {one}
+ 16950p {one} 17010p {zero} 19450p {zero} 19510p {one} 21950p {one} 22010p {zero} 24450p {zero}
+ 24510p {one} 26950p {one} 27010p {zero} 28200p {zero} 28260p {one} 30700p {one} 30760p {zero})
rthreshold_lo_a threshold_lo_a_source vth_lo_a 50
vthreshold_hi_b threshold_hi_b_source vss pwl(0p {zero} 3825p {zero} 3885p {one} 5075p {one}
+ 5135p {zero} 6325p {zero} 6385p {one} 10075p {one} 10135p {zero} 12575p {zero} 12635p {one}
+ 15075p {one} 15135p {zero} 16325p {zero} 16385p {one} 18825p {one} 18885p {zero} 20075p {zero}
+ 20135p {one} 21325p {one} 21385p {zero} 22575p {zero} 22635p {one} 23825p {one} 23885p {zero}
+ 28825p {zero} 28885p {one})
rthreshold_hi_b threshold_hi_b_source vth_hi_b 50
vthreshold_lo_b threshold_lo_b_source vss pwl(0p {zero} 3825p {zero} 3885p {one} 5075p {one}
+ 5135p {zero} 7575p {zero} 7635p {one} 8825p {one} 8885p {zero} 11325p {zero} 11385p {one}
+ 13825p {one} 13885p {zero} 15075p {zero} 15135p {one} 17575p {one} 17635p {zero} 20075p {zero}
+ 20135p {one} 22575p {one} 22635p {zero} 23825p {zero} 23885p {one} 28825p {one} 28885p {zero})
rthreshold_lo_b threshold_lo_b_source vth_lo_b 50

* static controls through 1 kohm, trims at the middle code
vcal cal_source vss dc 0
rcal cal_source cal 1k
vtrim_top trim_top_source vss dc {vdd}
rtrim_top trim_top_source trim_top 1k
rtrim_rest vss trim_rest 1k

* force register levels through 1 kohm
vforce_en force_en_source vss pwl(0 0 22350p 0 22410p {vdd})
vforce_val force_val_source vss pwl(0 {vdd} 27350p {vdd} 27410p 0)
rforce_en force_en_source force_en 1k
rforce_val force_val_source force_val 1k

* the slicer pairs drive q as in the lane
xslicer_a in vth_hi_a vth_lo_a clka cal trim_top trim_rest trim_rest trim_rest trim_rest trim_rest
+ trim_top trim_rest trim_rest trim_rest trim_rest trim_rest q_hi_a q_lo_a vdd_slicer vss rx_slicer_pair
xslicer_b in vth_hi_b vth_lo_b clkb cal trim_top trim_rest trim_rest trim_rest trim_rest trim_rest
+ trim_top trim_rest trim_rest trim_rest trim_rest trim_rest q_hi_b q_lo_b vdd_slicer vss rx_slicer_pair

xsela q_hi_a q_lo_a d_b clka clka_d force_en force_val d_a vsel vss rx_dfe_sel
xselb q_hi_b q_lo_b d_a clkb clkb_d force_en force_val d_b vsel vss rx_dfe_sel

* demux inputs
xdemux_a clka d_a vss vss vsel vsel demux_a sky130_fd_sc_hd__dfxtp_1
xdemux_b clkb d_b vss vss vsel vsel demux_b sky130_fd_sc_hd__dfxtp_1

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

vsel vsel vss {vdd}
vclock_supply vdd_clock vss {vdd}
vslicer_supply vdd_slicer vss {vdd}
vss vss 0 0

.tran 1p 34750p 0 2p

.control
set num_threads=1
run
let half = 0.5 * v(vsel)[1]
let failed = 0
let first = 2250e-12
let period = 1250e-12
let half_period = 625e-12

* q to d through the open latch on the equal-decision bits, rise then fall, both phases
* d is read from its q edge on, so that a move of the select before that edge is not taken for it
let t0 = 3500e-12
let q_rise_a = -1
meas tran q_rise_a when v(q_lo_a)=$&half td=$&t0 cross=1
let total_rise_a = -1
let close_rise_a = 1
if q_rise_a gt 0
  meas tran total_rise_a trig v(q_lo_a) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&q_rise_a cross=1
  meas tran close_rise_a trig v(d_a) val=$&half td=$&q_rise_a cross=1 targ v(xsela.enable) val=$&half td=$&t0 fall=1
end
let t0 = 4750e-12
let q_fall_a = -1
meas tran q_fall_a when v(q_hi_a)=$&half td=$&t0 cross=1
let total_fall_a = -1
let close_fall_a = 1
if q_fall_a gt 0
  meas tran total_fall_a trig v(q_hi_a) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&q_fall_a cross=1
  meas tran close_fall_a trig v(d_a) val=$&half td=$&q_fall_a cross=1 targ v(xsela.enable) val=$&half td=$&t0 fall=1
end
let t0 = 4125e-12
let q_rise_b = -1
meas tran q_rise_b when v(q_hi_b)=$&half td=$&t0 cross=1
let total_rise_b = -1
let close_rise_b = 1
if q_rise_b gt 0
  meas tran total_rise_b trig v(q_hi_b) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&q_rise_b cross=1
  meas tran close_rise_b trig v(d_b) val=$&half td=$&q_rise_b cross=1 targ v(xselb.enable) val=$&half td=$&t0 fall=1
end
let t0 = 5375e-12
let q_fall_b = -1
meas tran q_fall_b when v(q_lo_b)=$&half td=$&t0 cross=1
let total_fall_b = -1
let close_fall_b = 1
if q_fall_b gt 0
  meas tran total_fall_b trig v(q_lo_b) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&q_fall_b cross=1
  meas tran close_fall_b trig v(d_b) val=$&half td=$&q_fall_b cross=1 targ v(xselb.enable) val=$&half td=$&t0 fall=1
end

* latch gap, a closing to b opening and back
let t0 = 7250e-12
let gap_ab = -1
let gap_ba = -1
meas tran gap_ab trig v(xsela.enable) val=$&half td=$&t0 fall=1 targ v(xselb.enable) val=$&half td=$&t0 rise=1
let t0 = 7875e-12
meas tran gap_ba trig v(xselb.enable) val=$&half td=$&t0 fall=1 targ v(xsela.enable) val=$&half td=$&t0 rise=1

* pass gates against enable, latch a at one close and the next open under the same select
let t0 = 6000e-12
let close_skew = 1
meas tran close_skew trig v(xsela.enable) val=$&half td=$&t0 fall=1 targ v(xsela.lo_pass) val=$&half td=$&t0 fall=1
let t0 = 7250e-12
let open_skew = 1
meas tran open_skew trig v(xsela.enable) val=$&half td=$&t0 rise=1 targ v(xsela.lo_pass) val=$&half td=$&t0 rise=1

* earliest change of d after its own clock edge, speculative transients included
let earliest = 1
let j = 1
while j le 21
  let t0 = first + j * period - 100e-12
  let ta = 1
  let tb = 1
  meas tran ta trig v(clka) val=$&half td=$&t0 rise=1 targ v(d_a) val=$&half td=$&t0 cross=1
  let t0 = t0 + half_period
  meas tran tb trig v(clkb) val=$&half td=$&t0 rise=1 targ v(d_b) val=$&half td=$&t0 cross=1
  if ta gt 0 and ta lt period
    let earliest = min(earliest, ta)
  end
  if tb gt 0 and tb lt period
    let earliest = min(earliest, tb)
  end
  let j = j + 1
end

* selector supply over the checked bits
let supply = 0
meas tran supply avg i(vsel) from=3500p to=32250p

* every measure must have found its event
compose found values $&total_rise_a $&total_fall_a $&total_rise_b $&total_fall_b $&gap_ab $&gap_ba
compose signed values $&close_skew $&open_skew $&close_rise_a $&close_fall_a $&close_rise_b $&close_fall_b
if vecmin(found) le 0 or vecmax(signed) ge 1 or earliest ge 1
  echo "a measure found no event"
  let failed = 1
end
if supply ge 0
  let failed = 1
end

let mux_latch_ps = 1e12 * max(max(total_rise_a, total_fall_a), max(total_rise_b, total_fall_b))
let close_margin_ps = 1e12 * min(min(close_rise_a, close_fall_a), min(close_rise_b, close_fall_b))
let latch_gap_ps = 1e12 * min(gap_ab, gap_ba)
let pass_skew_ps = 1e12 * max(abs(close_skew), abs(open_skew))
let d_earliest_ps = 1e12 * earliest
let energy_pj_bit = -1e12 * supply * v(vsel)[1] / 1.6e9
echo "mux_latch_ps = $&mux_latch_ps"
echo "close_margin_ps = $&close_margin_ps"
echo "latch_gap_ps = $&latch_gap_ps"
echo "pass_skew_ps = $&pass_skew_ps"
echo "d_earliest_ps = $&d_earliest_ps"
echo "energy_pj_bit = $&energy_pj_bit"
if failed gt 0
  quit 1
end

* each decision read where its latch closes, and the held d just before the latch opens again,
* against d = previous ? q_hi : q_lo
compose pattern_hi_a values 0 1 0 1 1 1 0 0 1 0 0 1 1 0 0 0 1 1 0 0 1 0 0 1
compose pattern_lo_a values 0 1 0 0 0 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1 1 0
compose pattern_hi_b values 0 1 0 1 1 1 0 0 1 1 0 1 1 0 1 0 1 0 0 0 0 1 1 1
compose pattern_lo_b values 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 1 0 1 1 1 1 0 0 0
let prev = 0
let errors = 0
let forced_errors = 0
let differing = 0
let missed = 0
let slicer_misses = 0
let j = 0
while j lt 24
  let t0 = first + j * period - 100e-12
  let close_a = -1
  let open_a = -1
  meas tran close_a when v(xsela.enable)=$&half fall=1 td=$&t0
  meas tran open_a when v(xsela.enable)=$&half rise=1 td=$&close_a
  let t0 = t0 + half_period
  let close_b = -1
  let open_b = -1
  meas tran close_b when v(xselb.enable)=$&half fall=1 td=$&t0
  meas tran open_b when v(xselb.enable)=$&half rise=1 td=$&close_b
  if close_a le 0 or open_a le close_a or close_b le 0 or open_b le close_b
    let missed = missed + 1
  end
  let held_a = open_a - 20e-12
  let held_b = open_b - 20e-12
  meas tran q_hi_a_at find v(q_hi_a) at=$&close_a
  meas tran q_lo_a_at find v(q_lo_a) at=$&close_a
  meas tran q_hi_b_at find v(q_hi_b) at=$&close_b
  meas tran q_lo_b_at find v(q_lo_b) at=$&close_b
  meas tran d_a_held find v(d_a) at=$&held_a
  meas tran d_b_held find v(d_b) at=$&held_b
  let hia = q_hi_a_at gt half
  let loa = q_lo_a_at gt half
  let hib = q_hi_b_at gt half
  let lob = q_lo_b_at gt half
  let da = d_a_held gt half
  let db = d_b_held gt half
  let slicer_misses = slicer_misses + (hia ne pattern_hi_a[j]) + (loa ne pattern_lo_a[j])
  let slicer_misses = slicer_misses + (hib ne pattern_hi_b[j]) + (lob ne pattern_lo_b[j])
  if j lt 16
    let sa = prev
  else
    let sa = j lt 20
  end
  let ea = sa * hia + (1 - sa) * loa
  if j lt 16
    let sb = ea
    let differing = differing + (hia ne loa) + (hib ne lob)
  else
    let sb = sa
  end
  let eb = sb * hib + (1 - sb) * lob
  if j lt 16
    let errors = errors + (da ne ea) + (db ne eb)
  else
    let forced_errors = forced_errors + (da ne ea) + (db ne eb)
  end
  let prev = eb
  let j = j + 1
end

echo "sel_bits = 32"
echo "sel_differing_bits = $&differing"
echo "sel_errors = $&errors"
echo "force_bits = 16"
echo "force_errors = $&forced_errors"
echo "slicer_misses = $&slicer_misses"

* a closing edge not found, or a slicer off its pattern, leaves the check short of its cases
if missed gt 0 or slicer_misses gt 0
  echo "$&missed latch edges not found, $&slicer_misses slicer decisions off the pattern"
  quit 1
end
.endc

.end

rx_dfe_sel cross-connected selector pair

* clocks through 50 ohm
vclka clka_source vss pulse(0 {vdd} 1000p 60p 60p 565p 1250p)
rclka clka_source clka 50
vclka_d clka_d_source vss pulse(0 {vdd} 1080p 60p 60p 565p 1250p)
rclka_d clka_d_source clka_d 50
vclkb clkb_source vss pulse(0 {vdd} 1625p 60p 60p 565p 1250p)
rclkb clkb_source clkb 50
vclkb_d clkb_d_source vss pulse(0 {vdd} 1705p 60p 60p 565p 1250p)
rclkb_d clkb_d_source clkb_d 50

* slicer decisions, 440 ps after their sampling edge, each from a kit inverter
vq_hi_a q_hi_a_source vss pwl(0p {vdd} 3940p {vdd} 4000p 0 5190p 0 5250p {vdd} 6440p {vdd} 6500p 0 10190p 0 10250p {vdd} 12690p {vdd} 12750p 0 13940p 0 14000p {vdd} 16440p {vdd} 16500p 0 18940p 0 19000p {vdd} 22690p {vdd} 22750p 0 25190p 0 25250p {vdd} 27690p {vdd} 27750p 0 28940p 0 29000p {vdd} 31440p {vdd} 31500p 0)
rq_hi_a q_hi_a_source q_hi_a_in 50
xq_hi_a q_hi_a_in vss vss vdrive vdrive q_hi_a sky130_fd_sc_hd__inv_2
vq_lo_a q_lo_a_source vss pwl(0p {vdd} 3940p {vdd} 4000p 0 5190p 0 5250p {vdd} 8940p {vdd} 9000p 0 12690p 0 12750p {vdd} 15190p {vdd} 15250p 0 17690p 0 17750p {vdd} 20190p {vdd} 20250p 0 22690p 0 22750p {vdd} 25190p {vdd} 25250p 0 27690p 0 27750p {vdd} 28940p {vdd} 29000p 0 31440p 0 31500p {vdd})
rq_lo_a q_lo_a_source q_lo_a_in 50
xq_lo_a q_lo_a_in vss vss vdrive vdrive q_lo_a sky130_fd_sc_hd__inv_2
vq_hi_b q_hi_b_source vss pwl(0p {vdd} 4565p {vdd} 4625p 0 5815p 0 5875p {vdd} 7065p {vdd} 7125p 0 10815p 0 10875p {vdd} 13315p {vdd} 13375p 0 15815p 0 15875p {vdd} 17065p {vdd} 17125p 0 19565p 0 19625p {vdd} 20815p {vdd} 20875p 0 22065p 0 22125p {vdd} 23315p {vdd} 23375p 0 24565p 0 24625p {vdd} 29565p {vdd} 29625p 0)
rq_hi_b q_hi_b_source q_hi_b_in 50
xq_hi_b q_hi_b_in vss vss vdrive vdrive q_hi_b sky130_fd_sc_hd__inv_2
vq_lo_b q_lo_b_source vss pwl(0p {vdd} 4565p {vdd} 4625p 0 5815p 0 5875p {vdd} 8315p {vdd} 8375p 0 9565p 0 9625p {vdd} 12065p {vdd} 12125p 0 14565p 0 14625p {vdd} 15815p {vdd} 15875p 0 18315p 0 18375p {vdd} 20815p {vdd} 20875p 0 23315p 0 23375p {vdd} 24565p {vdd} 24625p 0 29565p 0 29625p {vdd})
rq_lo_b q_lo_b_source q_lo_b_in 50
xq_lo_b q_lo_b_in vss vss vdrive vdrive q_lo_b sky130_fd_sc_hd__inv_2

* force register levels through 1 kohm
vforce_en force_en_source vss pwl(0 0 22350p 0 22410p {vdd})
vforce_val force_val_source vss pwl(0 {vdd} 27350p {vdd} 27410p 0)
rforce_en force_en_source force_en 1k
rforce_val force_val_source force_val 1k

xsela q_hi_a q_lo_a d_b clka clka_d force_en force_val d_a vsel vss rx_dfe_sel
xselb q_hi_b q_lo_b d_a clkb clkb_d force_en force_val d_b vsel vss rx_dfe_sel

* demux input and wire
xloada d_a vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xloadb d_b vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1

vsel vsel vss {vdd}
vdrive vdrive vss {vdd}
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
* d is read from its q edge on, because at ss the other phase's late decision changes the select
* and moves d before that edge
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

* decisions sampled while each latch holds, against d = previous ? q_hi : q_lo
linearize v(vsel) v(d_a) v(d_b) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b)
let half = 0.5 * v(vsel)[1]
let step = time[1] - time[0]
let first = 2250e-12
let period = 1250e-12
let half_period = 625e-12
let prev = 0
let errors = 0
let forced_errors = 0
let differing = 0
let j = 0
while j lt 24
  let ta = first + j * period + half_period + 300e-12
  let tb = ta + half_period
  let ia = floor(ta / step + 0.5)
  let ib = floor(tb / step + 0.5)
  let hia = v(q_hi_a)[ia] gt half
  let loa = v(q_lo_a)[ia] gt half
  let hib = v(q_hi_b)[ib] gt half
  let lob = v(q_lo_b)[ib] gt half
  let da = v(d_a)[ia] gt half
  let db = v(d_b)[ib] gt half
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
.endc

.end

rx_dfe_sel cross-connected selector pair

* clocks through 50 ohm and a kit clock buffer
vclka clka_source vss pulse(0 {vdd} 1000p 60p 60p 565p 1250p)
rclka clka_source clka_in 50
xclka clka_in vss vss vdrive vdrive clka sky130_fd_sc_hd__clkbuf_4
vclka_d clka_d_source vss pulse(0 {vdd} 1080p 60p 60p 565p 1250p)
rclka_d clka_d_source clka_d_in 50
xclka_d clka_d_in vss vss vdrive vdrive clka_d sky130_fd_sc_hd__clkbuf_4
vclkb clkb_source vss pulse(0 {vdd} 1625p 60p 60p 565p 1250p)
rclkb clkb_source clkb_in 50
xclkb clkb_in vss vss vdrive vdrive clkb sky130_fd_sc_hd__clkbuf_4
vclkb_d clkb_d_source vss pulse(0 {vdd} 1705p 60p 60p 565p 1250p)
rclkb_d clkb_d_source clkb_d_in 50
xclkb_d clkb_d_in vss vss vdrive vdrive clkb_d sky130_fd_sc_hd__clkbuf_4

* slicer decisions, 440 ps after their sampling edge, each from a nor2 like the slicer's sr latch
vq_hi_a q_hi_a_source vss pwl(0p {vdd} 3940p {vdd} 4000p 0 5190p 0 5250p {vdd} 6440p {vdd} 6500p 0 10190p 0 10250p {vdd} 12690p {vdd} 12750p 0 13940p 0 14000p {vdd} 16440p {vdd} 16500p 0 18940p 0 19000p {vdd} 22690p {vdd} 22750p 0 25190p 0 25250p {vdd} 27690p {vdd} 27750p 0 28940p 0 29000p {vdd} 31440p {vdd} 31500p 0)
rq_hi_a q_hi_a_source q_hi_a_in 50
xq_hi_a q_hi_a_in vss vss vss vdrive vdrive q_hi_a sky130_fd_sc_hd__nor2_2
vq_lo_a q_lo_a_source vss pwl(0p {vdd} 3940p {vdd} 4000p 0 5190p 0 5250p {vdd} 8940p {vdd} 9000p 0 12690p 0 12750p {vdd} 15190p {vdd} 15250p 0 17690p 0 17750p {vdd} 20190p {vdd} 20250p 0 22690p 0 22750p {vdd} 25190p {vdd} 25250p 0 27690p 0 27750p {vdd} 28940p {vdd} 29000p 0 31440p 0 31500p {vdd})
rq_lo_a q_lo_a_source q_lo_a_in 50
xq_lo_a q_lo_a_in vss vss vss vdrive vdrive q_lo_a sky130_fd_sc_hd__nor2_2
vq_hi_b q_hi_b_source vss pwl(0p {vdd} 4565p {vdd} 4625p 0 5815p 0 5875p {vdd} 7065p {vdd} 7125p 0 10815p 0 10875p {vdd} 13315p {vdd} 13375p 0 15815p 0 15875p {vdd} 17065p {vdd} 17125p 0 19565p 0 19625p {vdd} 20815p {vdd} 20875p 0 22065p 0 22125p {vdd} 23315p {vdd} 23375p 0 24565p 0 24625p {vdd} 29565p {vdd} 29625p 0)
rq_hi_b q_hi_b_source q_hi_b_in 50
xq_hi_b q_hi_b_in vss vss vss vdrive vdrive q_hi_b sky130_fd_sc_hd__nor2_2
vq_lo_b q_lo_b_source vss pwl(0p {vdd} 4565p {vdd} 4625p 0 5815p 0 5875p {vdd} 8315p {vdd} 8375p 0 9565p 0 9625p {vdd} 12065p {vdd} 12125p 0 14565p 0 14625p {vdd} 15815p {vdd} 15875p 0 18315p 0 18375p {vdd} 20815p {vdd} 20875p 0 23315p 0 23375p {vdd} 24565p {vdd} 24625p 0 29565p 0 29625p {vdd})
rq_lo_b q_lo_b_source q_lo_b_in 50
xq_lo_b q_lo_b_in vss vss vss vdrive vdrive q_lo_b sky130_fd_sc_hd__nor2_2

* force register levels through 1 kohm
vforce_en force_en_source vss pwl(0 0 22350p 0 22410p {vdd})
vforce_val force_val_source vss pwl(0 {vdd} 27350p {vdd} 27410p 0)
rforce_en force_en_source force_en 1k
rforce_val force_val_source force_val 1k

xsela q_hi_a q_lo_a d_b clka clka_d force_en force_val d_a vsel vss rx_dfe_sel
xselb q_hi_b q_lo_b d_a clkb clkb_d force_en force_val d_b vsel vss rx_dfe_sel

* demux input and wire
xloada d_a vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 mult=1
xloadb d_b vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 mult=1

vsel vsel vss {vdd}
vdrive vdrive vss {vdd}
vss vss 0 0

.tran 1p 34750p 0 2p

.control
set num_threads=1
run
let half = 0.5 * v(vsel)[1]
let failed = 0

* mux and latch delay on the equal-decision bits, rise then fall, both phases
let t0 = 3500e-12
let mux_rise_a = -1
meas tran mux_rise_a trig v(q_hi_a) val=$&half td=$&t0 cross=1 targ v(xsela.mux_n) val=$&half td=$&t0 cross=1
let latch_rise_a = -1
meas tran latch_rise_a trig v(xsela.mux_n) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&t0 cross=1
let total_rise_a = -1
meas tran total_rise_a trig v(q_hi_a) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&t0 cross=1
let close_rise_a = -1
meas tran close_rise_a trig v(d_a) val=$&half td=$&t0 cross=1 targ v(xsela.enable) val=$&half td=$&t0 fall=1
let t0 = 4750e-12
let mux_fall_a = -1
meas tran mux_fall_a trig v(q_hi_a) val=$&half td=$&t0 cross=1 targ v(xsela.mux_n) val=$&half td=$&t0 cross=1
let latch_fall_a = -1
meas tran latch_fall_a trig v(xsela.mux_n) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&t0 cross=1
let total_fall_a = -1
meas tran total_fall_a trig v(q_hi_a) val=$&half td=$&t0 cross=1 targ v(d_a) val=$&half td=$&t0 cross=1
let close_fall_a = -1
meas tran close_fall_a trig v(d_a) val=$&half td=$&t0 cross=1 targ v(xsela.enable) val=$&half td=$&t0 fall=1
let t0 = 4125e-12
let mux_rise_b = -1
meas tran mux_rise_b trig v(q_hi_b) val=$&half td=$&t0 cross=1 targ v(xselb.mux_n) val=$&half td=$&t0 cross=1
let latch_rise_b = -1
meas tran latch_rise_b trig v(xselb.mux_n) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&t0 cross=1
let total_rise_b = -1
meas tran total_rise_b trig v(q_hi_b) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&t0 cross=1
let close_rise_b = -1
meas tran close_rise_b trig v(d_b) val=$&half td=$&t0 cross=1 targ v(xselb.enable) val=$&half td=$&t0 fall=1
let t0 = 5375e-12
let mux_fall_b = -1
meas tran mux_fall_b trig v(q_hi_b) val=$&half td=$&t0 cross=1 targ v(xselb.mux_n) val=$&half td=$&t0 cross=1
let latch_fall_b = -1
meas tran latch_fall_b trig v(xselb.mux_n) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&t0 cross=1
let total_fall_b = -1
meas tran total_fall_b trig v(q_hi_b) val=$&half td=$&t0 cross=1 targ v(d_b) val=$&half td=$&t0 cross=1
let close_fall_b = -1
meas tran close_fall_b trig v(d_b) val=$&half td=$&t0 cross=1 targ v(xselb.enable) val=$&half td=$&t0 fall=1

* latch gap, a closing to b opening and back
let t0 = 7250e-12
let gap_ab = -1
let gap_ba = -1
meas tran gap_ab trig v(xsela.enable) val=$&half td=$&t0 fall=1 targ v(xselb.enable) val=$&half td=$&t0 rise=1
let t0 = 7875e-12
meas tran gap_ba trig v(xselb.enable) val=$&half td=$&t0 fall=1 targ v(xsela.enable) val=$&half td=$&t0 rise=1

* selector supply over the checked bits
let supply = 0
meas tran supply avg i(vsel) from=3500p to=32250p

if mux_rise_a le 0
  echo "mux_rise_a found no event"
  let failed = 1
end
if latch_rise_a le 0
  echo "latch_rise_a found no event"
  let failed = 1
end
if total_rise_a le 0
  echo "total_rise_a found no event"
  let failed = 1
end
if close_rise_a le 0
  echo "close_rise_a found no event"
  let failed = 1
end
if mux_fall_a le 0
  echo "mux_fall_a found no event"
  let failed = 1
end
if latch_fall_a le 0
  echo "latch_fall_a found no event"
  let failed = 1
end
if total_fall_a le 0
  echo "total_fall_a found no event"
  let failed = 1
end
if close_fall_a le 0
  echo "close_fall_a found no event"
  let failed = 1
end
if mux_rise_b le 0
  echo "mux_rise_b found no event"
  let failed = 1
end
if latch_rise_b le 0
  echo "latch_rise_b found no event"
  let failed = 1
end
if total_rise_b le 0
  echo "total_rise_b found no event"
  let failed = 1
end
if close_rise_b le 0
  echo "close_rise_b found no event"
  let failed = 1
end
if mux_fall_b le 0
  echo "mux_fall_b found no event"
  let failed = 1
end
if latch_fall_b le 0
  echo "latch_fall_b found no event"
  let failed = 1
end
if total_fall_b le 0
  echo "total_fall_b found no event"
  let failed = 1
end
if close_fall_b le 0
  echo "close_fall_b found no event"
  let failed = 1
end
if gap_ab le 0
  echo "gap_ab found no event"
  let failed = 1
end
if gap_ba le 0
  echo "gap_ba found no event"
  let failed = 1
end
if supply ge 0
  let failed = 1
end

let mux_ps = 1e12 * max(max(mux_rise_a, mux_fall_a), max(mux_rise_b, mux_fall_b))
let latch_ps = 1e12 * max(max(latch_rise_a, latch_fall_a), max(latch_rise_b, latch_fall_b))
let mux_latch_ps = 1e12 * max(max(total_rise_a, total_fall_a), max(total_rise_b, total_fall_b))
let close_margin_ps = 1e12 * min(min(close_rise_a, close_fall_a), min(close_rise_b, close_fall_b))
let latch_gap_ps = 1e12 * min(gap_ab, gap_ba)
let energy_pj_bit = -1e12 * supply * v(vsel)[1] / 1.6e9
echo "mux_ps = $&mux_ps"
echo "latch_ps = $&latch_ps"
echo "mux_latch_ps = $&mux_latch_ps"
echo "close_margin_ps = $&close_margin_ps"
echo "latch_gap_ps = $&latch_gap_ps"
echo "energy_pj_bit = $&energy_pj_bit"
if failed gt 0
  quit 1
end

* decisions sampled while each latch holds, against d = previous ? q_hi : q_lo
linearize v(vsel) v(d_a) v(d_b) v(q_hi_a) v(q_lo_a) v(q_hi_b) v(q_lo_b)
let half = 0.5 * v(vsel)[1]
let step = 1e-12
let first = 2250e-12
let period = 1250e-12
let half_period = 625e-12
let prev = 0
let errors = 0
let forced_errors = 0
let differing = 0
let j = 0
while j lt 24
  let ta = first + (j + 1) * period + half_period + 300e-12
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

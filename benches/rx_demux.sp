rx_demux 1.6 Gb/s prbs7 through both phases

vclka clka_source vss pulse(0 {vdd} 1000p 60p 60p 565p 1250p)
rclka clka_source clka 50

* retimed decisions 180 or 600 ps after their edge, each from a kit inverter like the selector output
vda da_source vss pwl(0p {vdd} 5350p {vdd} 5410p 0 6180p 0 6240p {vdd} 8680p {vdd} 8740p 0 10350p 0 10410p {vdd} 12850p {vdd} 12910p 0 15350p 0 15410p {vdd} 16180p {vdd} 16240p 0 18680p 0 18740p {vdd} 20350p {vdd} 20410p 0 21180p 0 21240p {vdd} 22850p {vdd} 22910p 0 25350p 0 25410p {vdd} 26180p {vdd} 26240p 0 31180p 0 31240p {vdd} 32850p {vdd} 32910p 0 35350p 0 35410p {vdd} 38680p {vdd} 38740p 0 41180p 0 41240p {vdd} 42850p {vdd} 42910p 0 43680p 0 43740p {vdd} 46180p {vdd} 46240p 0 47850p 0 47910p {vdd} 48680p {vdd} 48740p 0 52850p 0 52910p {vdd} 53680p {vdd} 53740p 0 57850p 0 57910p {vdd})
vdb db_source vss pwl(0p {vdd} 9305p {vdd} 9365p 0 10975p 0 11035p {vdd} 16805p {vdd} 16865p 0 19305p 0 19365p {vdd} 24305p {vdd} 24365p 0 25975p 0 26035p {vdd} 26805p {vdd} 26865p 0 28475p 0 28535p {vdd} 31805p {vdd} 31865p 0 36805p 0 36865p {vdd} 39305p {vdd} 39365p 0 40975p 0 41035p {vdd} 44305p {vdd} 44365p 0 45975p 0 46035p {vdd} 46805p {vdd} 46865p 0 49305p 0 49365p {vdd} 51805p {vdd} 51865p 0 55975p 0 56035p {vdd} 56805p {vdd} 56865p 0 58475p 0 58535p {vdd} 59305p {vdd} 59365p 0)
rda da_source da_in 50
rdb db_source db_in 50
xda da_in vss vss vdrive vdrive da sky130_fd_sc_hd__inv_2
xdb db_in vss vss vdrive vdrive db sky130_fd_sc_hd__inv_2

* reset level through 1 kohm
vrst rst_source vss pwl(0 {vdd} 9330p {vdd} 9390p 0)
rrst rst_source rst 1k

* the demux is a level above its kit cells, which signoff gives extracted from the kit's layouts
.include $ROOT/build/netlist/rx_demux.spice
xdemux da db clka rst dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk200 vdemux vss rx_demux

* rtl inputs and wire
xload_dout0 dout0 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout1 dout1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout2 dout2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout3 dout3 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout4 dout4 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout5 dout5 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout6 dout6 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_dout7 dout7 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1
xload_clk200 clk200 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1

vdemux vdemux vss {vdd}
vdrive vdrive vss {vdd}
vss vss 0 0

.tran 10p 61000p

.control
set num_threads=1
run
let half = 0.5 * v(vdemux)[1]

* clk200 after release
let t0 = 9330e-12
let period = 1
let high = 1
meas tran period trig v(clk200) val=$&half td=$&t0 rise=2 targ v(clk200) val=$&half td=$&t0 rise=3
let second = 1
meas tran second trig at=0 targ v(clk200) val=$&half td=$&t0 rise=2
let t1 = second - 10e-12
meas tran high trig v(clk200) val=$&half td=$&t1 rise=1 targ v(clk200) val=$&half td=$&t1 fall=1
let supply = 0
meas tran supply avg i(vdemux) from=16000p to=57250p

* the phase a output flops' enable against the clock_rise edge that samples it, both edges
let load_rise = 1
let load_fall = 1
let rise_capture = 1
let fall_capture = 1
meas tran load_rise when v(xdemux.load)=$&half td=20000p rise=1
meas tran load_fall when v(xdemux.load)=$&half td=20000p fall=1
meas tran rise_capture when v(xdemux.clock_rise)=$&half td=$&load_rise rise=1
meas tran fall_capture when v(xdemux.clock_rise)=$&half td=$&load_fall rise=1
if load_rise ge 1 or load_fall ge 1 or rise_capture ge 1 or fall_capture ge 1
  echo "a measure found no event"
  quit 1
end
let lead = rise_capture - load_rise
if fall_capture - load_fall lt lead
  let lead = fall_capture - load_fall
end
let load_lead_ps = 1e12 * lead
echo "load_lead_ps = $&load_lead_ps"

if period ge 1 or second ge 1 or high ge 1 or supply ge 0
  echo "a measure found no event"
  quit 1
end
let clk200_period_ns = 1e9 * period
let clk200_duty = high / period
let demux_supply_ua = -1e6 * supply
let demux_energy_pj_bit = -1e12 * supply * v(vdemux)[1] / 1.6e9
echo "clk200_period_ns = $&clk200_period_ns"
echo "clk200_duty = $&clk200_duty"
echo "demux_supply_ua = $&demux_supply_ua"
echo "demux_energy_pj_bit = $&demux_energy_pj_bit"

* each word against sent bits 2n-14 to 2n-7, n the clka edge just before its clk200 edge; a bit is
* wrong if it is wrong at the edge or 1 ns either side, where the logic's clock tree may read it
linearize v(vdemux) v(clk200) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
let half = 0.5 * v(vdemux)[1]
let t0 = 9330e-12

* the serial pattern, bit 2n on da and 2n+1 on db after clka edge n
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1
let step = time[1] - time[0]
let first = 1000e-12
let cycle = 1250e-12
let errors = 0
let checked = 0
let k = 1
while k le 8
  let tc = 1
  meas tran tc trig at=0 targ v(clk200) val=$&half td=$&t0 rise=$&k
  if tc ge 1
    echo "clk200 edge $&k not found"
    quit 1
  end
  let n = floor((tc - first) / cycle)
  let base = 2 * n - 14
  let m = 0
  while m lt 8
    let expected = sent[base + m]
    let wrong = 0
    foreach shift -1e-9 0 1e-9
      let index = floor((tc + $shift) / step + 0.5)
      let got = v(dout$&m)[index] gt half
      let wrong = wrong + (got ne expected)
    end
    let errors = errors + (wrong gt 0)
    let m = m + 1
  end
  let checked = checked + 8
  let k = k + 1
end
echo "demux_bits = $&checked"
echo "demux_errors = $&errors"
.endc

.end

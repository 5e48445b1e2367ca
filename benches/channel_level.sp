received mid level after long runs of ones and zeros, and its dc path
.include $ROOT/spice/channel_3line.spice
.include $ROOT/spice/tx_lane.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* 800 MHz clock, 20 ns of ones then 20 ns of zeros, all through 50 ohm
vck ck_source 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
rck ck_source ck 50
vckb ckb_source 0 pulse({vdd} 0 0.5n 60p 60p 565p 1.25n)
rckb ckb_source ckb 50
vdata data_source 0 pwl(0 0 1n 0 1.06n {vdd} 21n {vdd} 21.06n 0 41n 0)
rdata data_source data 50

* far end, pads, trace and termination, aggressors terminated
xtx data data ck ckb tx_core vdd vddl 0 tx_lane
xpad_tx tx_pad tx_core vdd 0 pad_esd
ragg1_near agg1_tx 0 50
ragg2_near agg2_tx 0 50
ragg1_far agg1_rx 0 50
ragg2_far agg2_rx 0 50
xchannel tx_pad agg1_tx agg2_tx rx_pad agg1_rx agg2_rx 0 channel_3line
xpad_rx rx_pad rx_core vdd 0 pad_esd
xterm rx_core 0 rx_term

* far end through its pad into 50 and 100 ohm
xtx_light data data ck ckb light_core vdd vddl 0 tx_lane
xpad_light light_pad light_core vdd 0 pad_esd
rlight light_pad 0 100
xtx_heavy data data ck ckb heavy_core vdd vddl 0 tx_lane
xpad_heavy heavy_pad heavy_core vdd 0 pad_esd
rheavy heavy_pad 0 50

* trace alone, and the termination through its pad
vtrace trace_tx 0 0.1
vtrace_end trace_rx 0 0
rtrace_agg1 trace_agg1 0 50
rtrace_agg2 trace_agg2 0 50
xtrace trace_tx trace_agg1 trace_agg2 trace_rx trace_agg1 trace_agg2 0 channel_3line
vterm term_pad 0 0.1
xpad_term term_pad term_core vdd 0 pad_esd
xterm_alone term_core 0 rx_term

.control
set num_threads=1
op
let trace_ohm = -0.1/i(vtrace)
let termination_ohm = -0.1/i(vterm)

tran 5p 41n
meas tran high avg v(rx_core) from=19n to=21n
meas tran low avg v(rx_core) from=39n to=41n
meas tran light avg v(light_pad) from=19n to=21n
meas tran heavy avg v(heavy_pad) from=19n to=21n
meas tran rail avg v(vddl) from=19n to=21n
if (high le 0.01) or (high gt rail) or (abs(low) gt 0.01) or (heavy le 0.01) or (light le heavy)
  echo "error: no settled high and low levels"
  quit 1
end

* Thevenin source of the far end from its two loads
let source_ohm = 50*100*(light - heavy)/(100*heavy - 50*light)
let open_mv = 1e3*heavy*(source_ohm + 50)/50
let trace_ohm = op1.trace_ohm
let termination_ohm = op1.termination_ohm
let mid_level_mv = 1e3*(high + low)/2
let mid_level_dc_mv = 0.5*open_mv*termination_ohm/(source_ohm + trace_ohm + termination_ohm)
let mid_ratio = 1e-3*mid_level_mv/rail
echo "mid_level_mv = $&mid_level_mv"
echo "mid_ratio = $&mid_ratio"
echo "mid_level_dc_mv = $&mid_level_dc_mv"
echo "open_mv = $&open_mv"
echo "source_ohm = $&source_ohm"
echo "trace_ohm = $&trace_ohm"
echo "termination_ohm = $&termination_ohm"
.endc
.end

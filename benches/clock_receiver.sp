clock receiver spacing at the spine under mismatch
.include $ROOT/spice/channel_line.spice
.csparam supply={vdd}

vdd_ckdrv vdd_ckdrv 0 {vdd}
vddl_ckdrv vddl_ckdrv 0 {vddl}
vdd_ckrx vdd_ckrx 0 {vdd}

* far-end clocks behind 50 ohm
vck ck_source 0 pulse(0 {vdd} 100p 60p 60p 565p 1250p)
rck ck_source ck 50
vckb ckb_source 0 pulse({vdd} 0 100p 60p 60p 565p 1250p)
rckb ckb_source ckb 50

* clock driver, legs, pads and terminations as in rx_clock
xdriver ck ckb txp_core txn_core vdd_ckdrv vddl_ckdrv 0 tx_ckdrv
xpad_txp txp txp_core vdd_ckdrv 0 pad_esd
xpad_txn txn txn_core vdd_ckdrv 0 pad_esd
xline_p txp rxp 0 channel_line
xline_n txn rxn 0 channel_line
xpad_rxp rxp rxp_core vdd_ckrx 0 pad_esd
xpad_rxn rxn rxn_core vdd_ckrx 0 pad_esd
xterm_p rxp_core 0 rx_term
xterm_n rxn_core 0 rx_term
xreceiver rxp_core rxn_core spine_a spine_b vdd_ckrx 0 rx_ckrx

* spine of rx_clock, and this lane's delay-line input at about 10 fF
xspine_a spine_a 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xspine_b spine_b 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1
xlane_a spine_a 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mf=1
xlane_b spine_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mf=1

.option klu

.control
set num_threads=1
save v(rxp_core) v(rxn_core) v(spine_a) v(spine_b)
tran 1p 16n 0 5p
let half = supply / 2
let received = v(rxp_core) - v(rxn_core)

* edges after 12 ns
foreach name in_rise in_fall rise_a rise_b next_a
  let $name = -1
end
meas tran in_rise when received=0 rise=1 td=12n
meas tran in_fall when received=0 fall=1 td=$&in_rise
meas tran rise_a when v(spine_a)=$&half rise=1 td=$&in_rise
meas tran rise_b when v(spine_b)=$&half rise=1 td=$&rise_a
meas tran next_a when v(spine_a)=$&half rise=1 td=$&rise_b
if in_rise <= 0 | in_fall <= 0 | rise_a <= 0 | rise_b <= 0 | next_a <= 0
  echo "Error: a clock edge was not found"
  quit 1
end

let received_high_ps = (in_fall - in_rise) * 1e12
let spine_spacing_min_ps = min(rise_b - rise_a, next_a - rise_b) * 1e12
let spine_spacing_max_ps = max(rise_b - rise_a, next_a - rise_b) * 1e12
echo "received_high_ps = $&received_high_ps"
echo "spine_spacing_min_ps = $&spine_spacing_min_ps"
echo "spine_spacing_max_ps = $&spine_spacing_max_ps"
.endc
.end

clock path drift from a cold high supply to a hot low supply
.include $ROOT/spice/channel_line.spice
.option klu
.param supply=1.89

vsupply vdd 0 {supply}

* forwarded clock legs, 0 to 0.6 V behind 50 ohm, pads and terminations
vclockp sourcep 0 pulse(0 0.6 0 60p 60p 565p 1250p)
vclockn sourcen 0 pulse(0 0.6 625p 60p 60p 565p 1250p)
rsourcep sourcep corep 50
rsourcen sourcen coren 50
xpad_txp padp_tx corep vdd 0 pad_esd
xpad_txn padn_tx coren vdd 0 pad_esd
xlinep padp_tx padp_rx 0 channel_line
xlinen padn_tx padn_rx 0 channel_line
xpad_rxp padp_rx inp vdd 0 pad_esd
xpad_rxn padn_rx inn vdd 0 pad_esd
xtermp inp 0 rx_term
xtermn inn 0 rx_term

* receiver, sixteen lanes of load, one delay line at code 64 (gray 1100000)
xckrx inp inn cka ckb vdd 0 rx_ckrx
cspine_a cka 0 300f
cspine_b ckb 0 300f
vhigh high 0 {supply}
rcode6 high code6 1k
rcode5 high code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
xdly cka ckb code6 code5 code4 code3 code2 code1 code0 clka clkb clka_d clkb_d vdd 0 rx_dly
cload_a clka 0 60f
cload_b clkb 0 60f
cload_ad clka_d 0 15f
cload_bd clkb_d 0 15f

.control
set num_threads=1
* the phase of clka against the input edge, modulo the 1250 ps period
option temp=0
tran 5p 16n
meas tran t_in when v(inp)=0.1 rise=10
meas tran t_out when v(clka)=0.9 td=t_in rise=1
let phase = (t_out - t_in) * 1e12
set cold = "$&phase"
alterparam supply=1.71
reset
option temp=105
tran 5p 16n
meas tran t_in when v(inp)=0.1 rise=10
meas tran t_out when v(clka)=0.9 td=t_in rise=1
let phase = (t_out - t_in) * 1e12
set hot = "$&phase"
let drift = $hot - $cold
if drift lt -625
  let drift = drift + 1250
end
if drift gt 625
  let drift = drift - 1250
end
echo "phase_cold_ps = $cold"
echo "phase_hot_ps = $hot"
echo "drift_ps = $&drift"
.endc
.end

channel loss and pad capacitance at 800 MHz
.include $ROOT/spice/channel_3line.spice

* victim alone, 50 ohm at both ends, aggressors terminated
vsource source 0 dc 0 ac 1
rsource source tx 50
rload rx 0 50
ragg1_near agg1_tx 0 50
ragg2_near agg2_tx 0 50
ragg1_far agg1_rx 0 50
ragg2_far agg2_rx 0 50
xchannel tx agg1_tx agg2_tx rx agg1_rx agg2_rx 0 channel_3line

* receiver pad at the mid level of the received swing
* The figure is all the pad node sees at 800 MHz: bond pad, ESD diodes,
* strap, wire estimate and the poly capacitance of the termination behind
* it. The termination's 50 ohm shows in Re(Y) only.
vsupply vdd 0 {vdd}
vprobe pad 0 dc 0.1 ac 1
xpad pad core vdd 0 pad_esd
xterm core 0 rx_term

.control
set num_threads=1
ac lin 1 800e6 800e6
let points = length(frequency)
let loss_db = -db(2*v(rx))
let pad_cap_ff = -imag(i(vprobe))/(2*pi*real(frequency))*1e15

* refuse to print a figure from a wrong or missing point
if points ne 1
  echo "error: ac analysis gave no single point"
  quit 1
end
if abs(real(frequency) - 800e6) > 1
  echo "error: ac point is not at 800 MHz"
  quit 1
end
if (loss_db le 0) or (loss_db gt 40)
  echo "error: victim loss out of range"
  quit 1
end
if (pad_cap_ff le 0) or (pad_cap_ff gt 2000)
  echo "error: pad capacitance out of range"
  quit 1
end

echo "loss_db = $&loss_db"
echo "pad_cap_ff = $&pad_cap_ff"
.endc
.end

channel loss and its rise from 10 MHz, pad capacitance, impedance and delay per mm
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

* victim with its far end open and shorted, aggressors terminated
vopen open_tx 0 dc 0 ac 1
ropen_agg1_near open_agg1_tx 0 50
ropen_agg2_near open_agg2_tx 0 50
ropen_agg1_far open_agg1_rx 0 50
ropen_agg2_far open_agg2_rx 0 50
xopen open_tx open_agg1_tx open_agg2_tx open_rx open_agg1_rx open_agg2_rx 0 channel_3line
vshort short_tx 0 dc 0 ac 1
rshort_agg1_near short_agg1_tx 0 50
rshort_agg2_near short_agg2_tx 0 50
rshort_agg1_far short_agg1_rx 0 50
rshort_agg2_far short_agg2_rx 0 50
xshort short_tx short_agg1_tx short_agg2_tx 0 short_agg1_rx short_agg2_rx 0 channel_3line

* receiver pad at the mid level of the received swing
* The figure is all the pad node sees at 800 MHz: bond pad, ESD diodes,
* strap, wire estimate and the poly capacitance of the termination behind
* it. The termination's 50 ohm shows in Re(Y) only.
vsupply vdd 0 {vdd}
vprobe pad 0 dc 0.1 ac 1
xpad pad core vdd 0 pad_esd
xterm core 0 rx_term

* the cross-section formula's impedance, read at the operating point
vformula formula 0 {channel_impedance}

.control
set num_threads=1
op
let impedance_formula_ohm = v(formula)
if (impedance_formula_ohm le 1) or (impedance_formula_ohm gt 200)
  echo "error: formula impedance out of range"
  quit 1
end

* loss at 10 MHz, where the line is the divider of R_dc against the ends
ac lin 1 10e6 10e6
if abs(real(frequency) - 10e6) > 1
  echo "error: ac point is not at 10 MHz"
  quit 1
end
let loss_10mhz_db = -db(2*v(rx))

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

* each analysis opens its own plot, so the earlier figures are read by plot name
let loss_10mhz_db = ac1.loss_10mhz_db
if (loss_10mhz_db le 0) or (loss_10mhz_db gt loss_db)
  echo "error: loss at 10 MHz out of range"
  quit 1
end
let rolloff_db = loss_db - loss_10mhz_db

echo "loss_db = $&loss_db"
echo "loss_10mhz_db = $&loss_10mhz_db"
echo "rolloff_db = $&rolloff_db"
echo "pad_cap_ff = $&pad_cap_ff"

* per mm figures from the victim's open and short input impedances
* Z0 = sqrt(Zopen Zshort) and tanh(gamma l) = sqrt(Zshort/Zopen) give the
* series impedance gamma Z0 and the shunt admittance gamma/Z0 per mm, whose
* reactive parts give L and C. At 1 GHz the line is less than a quarter
* turn long, so the principal atanh holds. ngspice's complex sqrt can return
* the root with a negative real part, which is turned over.
ac lin 1 1e9 1e9
let far_open = -1/i(vopen)
let far_short = -1/i(vshort)
let wave = sqrt(far_open*far_short)
if real(wave) lt 0
  let wave = -wave
end
let reach = sqrt(far_short/far_open)
if real(reach) lt 0
  let reach = -reach
end
let propagation = 0.5*ln((1 + reach)/(1 - reach))/20
let inductance = imag(propagation*wave)/(2*pi*real(frequency))
let capacitance = imag(propagation/wave)/(2*pi*real(frequency))
if (inductance le 0) or (capacitance le 0) or (imag(propagation) ge pi/40)
  echo "error: no positive L and C from the open and short impedances"
  quit 1
end
if abs(real(frequency) - 1e9) gt 1
  echo "error: ac point is not at 1 GHz"
  quit 1
end
let impedance_ohm = sqrt(inductance/capacitance)
let delay_ps_mm = 1e12*sqrt(inductance*capacitance)
if (impedance_ohm le 1) or (impedance_ohm gt 200)
  echo "error: impedance out of range"
  quit 1
end
if (delay_ps_mm le 1) or (delay_ps_mm gt 30)
  echo "error: delay out of range"
  quit 1
end
let impedance_formula_ohm = op1.impedance_formula_ohm
let impedance_ratio = impedance_ohm/impedance_formula_ohm
echo "impedance_ohm = $&impedance_ohm"
echo "impedance_formula_ohm = $&impedance_formula_ohm"
echo "impedance_ratio = $&impedance_ratio"
echo "delay_ps_mm = $&delay_ps_mm"
.endc
.end

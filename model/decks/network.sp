nepad-dfe-rx pads and package channel as a six-port admittance
.include $ROOT/spice/channel_3line.spice

vdd_tx vdd_tx 0 {vdd}
vdd_rx vdd_rx 0 {vdd}

xpad_tx tx_pad tx_core vdd_tx 0 pad_esd
xpad_agg1_tx agg1_tx agg1_core vdd_tx 0 pad_esd
xpad_agg2_tx agg2_tx agg2_core vdd_tx 0 pad_esd
xchannel tx_pad agg1_tx agg2_tx rx_pad agg1_rx agg2_rx 0 channel_3line
xpad_rx rx_pad rx_core vdd_rx 0 pad_esd
xpad_agg1_rx agg1_rx agg1_rx_core vdd_rx 0 pad_esd
xpad_agg2_rx agg2_rx agg2_rx_core vdd_rx 0 pad_esd

* every port held at the mid level, one of them stirred at a time
vport0 tx_core 0 dc @BIAS@ ac 0
vport1 agg1_core 0 dc @BIAS@ ac 0
vport2 agg2_core 0 dc @BIAS@ ac 0
vport3 rx_core 0 dc @BIAS@ ac 0
vport4 agg1_rx_core 0 dc @BIAS@ ac 0
vport5 agg2_rx_core 0 dc @BIAS@ ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
@SWEEP@
.endc
.end

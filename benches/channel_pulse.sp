channel pulse against the FFT of its S21, cursors and crosstalk
.include $ROOT/spice/channel_3line.spice
* Tolerance is tightened so that the transient can be held to the FFT of
* the ac response at a few parts in ten thousand.
.option reltol=1e-5

* one 625 ps bit, 0 to 0.6 V, 60 ps edges
.param unit=625p edge=60p start=1n

* bare trace, 50 ohm at both ends, aggressors terminated
vbare bare_source 0 dc 0 ac 1 pulse(0 0.6 {start} {edge} {edge} {unit-edge} 100n)
rbare_source bare_source bare_tx 50
rbare_load bare_rx 0 50
rbare_agg1_near bare_agg1_tx 0 50
rbare_agg2_near bare_agg2_tx 0 50
rbare_agg1_far bare_agg1_rx 0 50
rbare_agg2_far bare_agg2_rx 0 50
xbare bare_tx bare_agg1_tx bare_agg2_tx bare_rx bare_agg1_rx bare_agg2_rx 0 channel_3line

vsupply vdd 0 {vdd}

* victim pulse, pads at both ends, termination at the receiver
vvictim victim_source 0 pulse(0 0.6 {start} {edge} {edge} {unit-edge} 100n)
rvictim_source victim_source victim_core_tx 50
xvictim_pad_tx victim_pad_tx victim_core_tx vdd 0 pad_esd
rvictim_agg1_source victim_agg1_core_tx 0 50
xvictim_agg1_pad_tx victim_agg1_pad_tx victim_agg1_core_tx vdd 0 pad_esd
rvictim_agg2_source victim_agg2_core_tx 0 50
xvictim_agg2_pad_tx victim_agg2_pad_tx victim_agg2_core_tx vdd 0 pad_esd
xvictim_channel victim_pad_tx victim_agg1_pad_tx victim_agg2_pad_tx victim_pad_rx victim_agg1_pad_rx victim_agg2_pad_rx 0 channel_3line
xvictim_pad_rx victim_pad_rx victim_rx vdd 0 pad_esd
xvictim_term victim_rx 0 rx_term
xvictim_agg1_pad_rx victim_agg1_pad_rx victim_agg1_rx vdd 0 pad_esd
xvictim_agg1_term victim_agg1_rx 0 rx_term
xvictim_agg2_pad_rx victim_agg2_pad_rx victim_agg2_rx vdd 0 pad_esd
xvictim_agg2_term victim_agg2_rx 0 rx_term

* both aggressors pulsed together, victim driven low
vaggressor aggressor_source 0 pulse(0 0.6 {start} {edge} {edge} {unit-edge} 100n)
rxtalk_source xtalk_core_tx 0 50
xxtalk_pad_tx xtalk_pad_tx xtalk_core_tx vdd 0 pad_esd
rxtalk_agg1_source aggressor_source xtalk_agg1_core_tx 50
xxtalk_agg1_pad_tx xtalk_agg1_pad_tx xtalk_agg1_core_tx vdd 0 pad_esd
rxtalk_agg2_source aggressor_source xtalk_agg2_core_tx 50
xxtalk_agg2_pad_tx xtalk_agg2_pad_tx xtalk_agg2_core_tx vdd 0 pad_esd
xxtalk_channel xtalk_pad_tx xtalk_agg1_pad_tx xtalk_agg2_pad_tx xtalk_pad_rx xtalk_agg1_pad_rx xtalk_agg2_pad_rx 0 channel_3line
xxtalk_pad_rx xtalk_pad_rx xtalk_rx vdd 0 pad_esd
xxtalk_term xtalk_rx 0 rx_term
xxtalk_agg1_pad_rx xtalk_agg1_pad_rx xtalk_agg1_rx vdd 0 pad_esd
xxtalk_agg1_term xtalk_agg1_rx 0 rx_term
xxtalk_agg2_pad_rx xtalk_agg2_pad_rx xtalk_agg2_rx vdd 0 pad_esd
xxtalk_agg2_term xtalk_agg2_rx 0 rx_term

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bare trace response on the FFT grid, 4096 points of 5 ps
* The pulse's tail is below 1 uV 20 ns after the bit, so the window holds it.
ac lin 1 1 1
wrdata response_dc.txt v(bare_rx)
ac lin 2048 48.828125meg 100g
wrdata response.txt v(bare_rx)

tran 1p 20.48n 0 1p
linearize v(bare_rx) v(victim_rx) v(xtalk_rx)
wrdata pulse.txt v(bare_rx) v(victim_rx) v(xtalk_rx)
.endc
.end

nepad-dfe-rx far-end driver output impedance, output low and output high, and the driver deck's load
.include $ROOT/spice/channel_line.spice

vdd_tx vdd_tx 0 {vdd}
vddl_tx vddl_tx 0 {vddl}

* each driver held in one state by static levels on its complementary inputs
xlow 0 vdd_tx low vdd_tx vddl_tx 0 tx_sst
xhigh vdd_tx 0 high vdd_tx vddl_tx 0 tx_sst
ilow 0 low dc 0 ac 1
ihigh 0 high dc 0 ac 1
xpad_load load_pad load vdd_tx 0 pad_esd
xline load_pad load_far 0 channel_line
xpad_far load_far load_far_core vdd_tx 0 pad_esd
xterm_load load_far_core 0 rx_term
iload 0 load dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
echo "driver_low = $&v(low)"
echo "driver_high = $&v(high)"
echo "aggressor_high = $&v(vddl_tx)"
ac lin @POINTS@ @FIRST@ @LAST@
wrdata @OUTPUT@ v(low) v(high) v(load)
.endc
.end

stimulus_tt: test mode, stimulus logic through d_cosim at -6 dBFS with a period of 512 cycles

.include ../spice/sd2_modulator.spice
.include host.spice

.param vin_dc=0

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk clkb en fast test vddio 0 host_pins period=390.625n fast_mode=1 test_mode=1

* stimulus logic on the buffered clk, held in reset while en is low
aclock_in [clk en] [clk_digital en_digital] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
alogic [clk_digital en_digital] [stim_digital overload_digital] stimulus_logic
.model stimulus_logic d_cosim simulation="$ROOT/build/logic/cosim/stimulus_cosim.so"
astim_out [stim_digital overload_digital] [stim_bridge overload] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xstim stim_bridge stim vddio 0 host_driver
rload_overload overload 0 1meg

xdut vdd 0 inp inn refp refn vcm clk en fast test stim bitout sd2_modulator
xcapture clkb bitout captured vddio 0 host_capture

.include system.spice

* any XSPICE instance makes ngspice take the truncation tolerance from xtrtol, whose default
* steps every clock edge in 20 ps pieces, so it is set to the same value as trtol
.option xtrtol=3

.tran 2n 412u 0 20n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(bitout) v(stim) v(overload) i(vsupply) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run
wrdata stimulus_tt.dat v(clk) v(en) v(bitout) v(stim) v(overload) i(vsupply) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc

.end

wake_fast: fast-mode wake-up from en with a DC input

.include ../spice/sd2_modulator.spice
.include host.spice

.param vin_dc=0.3

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk clkb en fast test vddio 0 host_pins period=390.625n fast_mode=1
vstim stim_ideal 0 0
xstim stim_ideal stim vddio 0 host_driver

xdut vdd 0 inp inn refp refn vcm clk en fast test stim bitout sd2_modulator
xcapture clkb bitout captured vddio 0 host_capture

.include system.spice

.tran 2n 111u 0 20n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(bitout) i(vsupply) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run
wrdata wake_fast.dat v(clk) v(en) v(bitout) i(vsupply) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc

.end

enable_start: output common modes of both OTAs after en, fast mode

.include ../spice/sd2_modulator.spice
.include host.spice

.param vin_dc=0 fast_mode=1 period=390.625n window=6u

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk clkb en fast test vddio 0 host_pins period={period} t_enable=200n fast_mode={fast_mode}
vstim stim_ideal 0 0
xstim stim_ideal stim vddio 0 host_driver

xdut vdd 0 inp inn refp refn vcm clk en fast test stim bitout sd2_modulator

.include system.spice

.tran 1n {200n + window} 0 5n

.control
save v(en) v(clk) v(vcm) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run
set wr_singlescale
set wr_vecnames
wrdata enable_start.dat v(en) v(clk) v(vcm) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p)
+ v(xdut.v2n)
.endc

.end

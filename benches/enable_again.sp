enable_again: output common modes of both OTAs after an enable that follows a power-down

.include ../spice/sd2_modulator.spice
.include host.spice

* start_level -1: an operating point with en low, a first enable in fast mode, then en low with
* clk stopped for off_time, the second mode set while en is low, and clk restarted 1 us before
* en rises again. start_level 0 or 1: no operating point, every node starts at 0 V or at vdd,
* and en stays low with clk stopped for off_time before the enable that is judged.
.param vin_dc=0 start_level=-1 off_time=1m second_fast=1
.param fast_period=390.625n slow_period=1.5625u
.param first_on={start_level < 0 ? 1 : 0}
.param start_high={start_level > 0.5 ? 1 : 0}
.param second_period={second_fast > 0.5 ? fast_period : slow_period}
.param window={second_fast > 0.5 ? 6u : 24u}
.param t_enable={first_on > 0.5 ? 200n : 10n}
.param t_disable={first_on > 0.5 ? 6.2u : 20n}
.param t_again={off_time + t_disable}
.param first_cycles={floor((t_disable + 200n) / fast_period)}
.csparam first_on={first_on}
.csparam stop_time={t_again + window}

* bench ground; with uic every node starts at 0 V absolute, so a ground held at -vdd from t = 0
* starts every node of the modulator at vdd against vss
vground g 0 {-start_high * vdd}
.ic v(g)={-start_high * vdd}

vsupply vdd_source g {vdd}
rsupply vdd_source vdd 1
vhost vddio g {vdd}

xreference refp refn vcm g host_reference
xinput inp inn g host_input

* first_cycles clock periods for the first enable, then none until 1 us before en rises again
vclock_first clk_first g pulse(0 {first_on * vdd} 0 2n 2n {fast_period / 2 - 2n} {fast_period} {first_cycles})
vclock_second clk_ideal clk_first pulse(0 {vdd} {t_again - 1u} 2n 2n {second_period / 2 - 2n} {second_period})
venable en_ideal g pwl(0 0 {t_enable} 0 {t_enable + 2n} {first_on * vdd} {t_disable} {first_on * vdd}
+ {t_disable + 2n} 0 {t_again} 0 {t_again + 2n} {vdd})
vfast fast_ideal g pwl(0 {vdd} {t_disable + 500n} {vdd} {t_disable + 502n} {second_fast * vdd})
vtest test_ideal g 0
vstim stim_ideal g 0
xclk clk_ideal clk vddio g host_driver
xen en_ideal en vddio g host_driver
xfast fast_ideal fast vddio g host_driver
xtest test_ideal test vddio g host_driver
xstim stim_ideal stim vddio g host_driver

xdut vdd g inp inn refp refn vcm clk en fast test stim bitout sd2_modulator
xcapture clk bitout captured vddio g host_capture

.include system.spice

.control
save v(g) v(en) v(clk) v(vcm) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
if first_on > 0.5
  tran 1n $&stop_time 0 20n
else
  tran 1n $&stop_time 0 20n uic
end
set wr_singlescale
set wr_vecnames
wrdata enable_again.dat v(g) v(en) v(clk) v(vcm) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.v2p) v(xdut.v2n)
.endc

.end

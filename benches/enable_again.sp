enable_again: output common modes of both OTAs after a second enable, optionally in the other mode

.include ../spice/sd2_modulator.spice
.include host.spice

* the first enable runs in fast mode; en then stays low for off_time while the host stops clk,
* sets the second mode and restarts clk 1 us before en rises again
.param vin_dc=0 off_time=1m second_fast=1 second_period=390.625n window=6u
.param first_period=390.625n t_enable=200n t_disable=6.2u

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input

vclock_first clk_first 0 pulse(0 {vdd} 0 2n 2n {first_period / 2 - 2n} {first_period})
vclock_second clk_second 0 pulse(0 {vdd} {t_disable + off_time - 1u} 2n 2n {second_period / 2 - 2n} {second_period})
bclock clk_ideal 0 v = time < {t_disable + 200n} ? v(clk_first) : (time > {t_disable + off_time - 1u - 1n} ? v(clk_second) : 0)
venable en_ideal 0 pwl(0 0 {t_enable} 0 {t_enable + 2n} {vdd} {t_disable} {vdd} {t_disable + 2n} 0
+ {off_time + t_disable} 0 {off_time + t_disable + 2n} {vdd})
vfast fast_ideal 0 pwl(0 {vdd} {t_disable + 500n} {vdd} {t_disable + 502n} {second_fast * vdd})
vtest test_ideal 0 0
vstim stim_ideal 0 0
xclk clk_ideal clk vddio 0 host_driver
xen en_ideal en vddio 0 host_driver
xfast fast_ideal fast vddio 0 host_driver
xtest test_ideal test vddio 0 host_driver
xstim stim_ideal stim vddio 0 host_driver

xdut vdd 0 inp inn refp refn vcm clk en fast test stim bitout sd2_modulator

.include system.spice

.tran 1n {off_time + t_disable + window} 0 20n

.control
save v(en) v(clk) v(vcm) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint2.xamp.cmsense) v(xdut.xint2.xamp.vbn)
+ v(xdut.xint2.xamp.csp_ctl) v(xdut.xint2.xamp.csp_out)
run
set wr_singlescale
set wr_vecnames
wrdata enable_again.dat v(en) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint2.xamp.cmsense) v(xdut.xint2.xamp.vbn) v(vcm)
+ v(xdut.xint2.xamp.csp_ctl) v(xdut.xint2.xamp.csp_out)

* judged as in enable_start, from the first phase 2 after the second release
let half = 0.9
meas tran enabled when v(en)=half rise=2
meas tran released when v(xdut.rst)=half fall=1 td=$&enabled
meas tran first_phase2 when v(xdut.p2)=half rise=1 td=$&released
meas tran clk_rise1 when v(clk)=half rise=1 td=$&enabled
meas tran clk_rise2 when v(clk)=half rise=2 td=$&enabled
let clk_period = clk_rise2 - clk_rise1
let finish = time[length(time) - 1]
let cm1 = abs((v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm))
let cm2 = abs((v(xdut.v2p) + v(xdut.v2n)) / 2 - v(vcm))
meas tran cm1_peak max cm1 from=$&first_phase2 to=$&finish
meas tran cm2_peak max cm2 from=$&first_phase2 to=$&finish

let worst1 = 0
let worst2 = 0
let sample = clk_rise1 + clk_period * (1 + floor((first_phase2 - clk_rise1) / clk_period)) - 3n
while sample lt finish
  let after = floor(length(time) * (1 - mean(time ge sample)) + 0.5)
  let weight = (sample - time[after - 1]) / (time[after] - time[after - 1])
  let phase_end1 = cm1[after - 1] + weight * (cm1[after] - cm1[after - 1])
  let phase_end2 = cm2[after - 1] + weight * (cm2[after] - cm2[after - 1])
  if phase_end1 gt worst1
    let worst1 = phase_end1
  end
  if phase_end2 gt worst2
    let worst2 = phase_end2
  end
  let sample = sample + clk_period / 2
end

let cm1_error_mv = 1000 * worst1
let cm2_error_mv = 1000 * worst2
let cm1_peak_mv = 1000 * cm1_peak
let cm2_peak_mv = 1000 * cm2_peak
let release_us = 1e6 * (released - enabled)
print cm1_error_mv cm2_error_mv cm1_peak_mv cm2_peak_mv release_us
.endc

.end

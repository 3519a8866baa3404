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
+ v(xdut.xint2.xamp.cmsense) v(xdut.xint2.xamp.vbn)
run
set wr_singlescale
set wr_vecnames
wrdata enable_start.dat v(en) v(xdut.rst) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint2.xamp.cmsense) v(xdut.xint2.xamp.vbn) v(vcm)

* judged from the first phase 2 after the integrators are released, on the settled value at the
* end of every phase (3 ns before each clk edge); the peak over the whole waveform, which holds
* the few-ns kicks of the phase switches, is printed beside it
let half = 0.9
meas tran enabled when v(en)=half rise=1
meas tran released when v(xdut.rst)=half fall=1 td=$&enabled
meas tran first_phase2 when v(xdut.p2)=half rise=1 td=$&released
meas tran clk_rise1 when v(clk)=half rise=1
meas tran clk_rise2 when v(clk)=half rise=2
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

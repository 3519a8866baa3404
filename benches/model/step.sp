model_step: first integrator held in phase 2, three bottom-plate steps through the DAC switches

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/host.spice
.param fast_mode=1
.param window=400n
.param t_first=30n
.csparam stop={t_first + 3 * window}

vsupply supply 0 {vdd}
rsupply supply vdd 1
vhost vddio 0 {vdd}
ven en_ideal 0 {vdd}
xen en_ideal en vddio 0 host_driver
vfast fast_ideal 0 {fast_mode * vdd}
xfast fast_ideal fast vddio 0 host_driver
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vinput inp 0 {vcm}
rinput inp inn 1

* the integrator leaves reset at 10 ns with Ci1 empty, as after en
vreset reset_ideal 0 pwl(0 {vdd} 10n {vdd} 12n 0)
xreset reset_ideal rst vddio 0 host_driver
vresetb resetb_ideal 0 pwl(0 0 10n 0 12n {vdd})
xresetb resetb_ideal rstb vddio 0 host_driver

* bottom plates from 0 to 1.6 V (test-mode step), to 0.8 V (half full scale), to -0.4 V (peak
* step), differential, each held for one window
vdiff diff 0 pwl(0 0 {t_first} 0 {t_first + 2n} 1.6 {t_first + window} 1.6 {t_first + window + 2n} 0.8
+ {t_first + 2 * window} 0.8 {t_first + 2 * window + 2n} -0.4)
brefp refp_source 0 v = {vcm} + v(diff) / 2
brefn refn_source 0 v = {vcm} - v(diff) / 2
rrefp refp_source refp 100
rrefn refn_source refn 100

* phase 2 held, every other switch open
vlow low 0 0
xint1 vdd 0 inp inn refp refn vcm ib1 en low vddio low low vddio low vddio low vddio
+ vddio low vddio low low vddio rst rstb outp outn integrator1
xbias vdd 0 en fast ib1 ib2 bias
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2
cwire_outp outp 0 30f
cwire_outn outn 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.2n $&stop 0 1n
wrdata step.dat v(outp) v(outn)
.endc

.end

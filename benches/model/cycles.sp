model_cycles: first integrator clocked after en, zero input against an alternating bit, then test mode

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/host.spice
.include @ROOT@/benches/system.spice
.param vin_dc=0
.param period=390.625n
.param analog_cycles=20
.param test_cycles=4
.param t_test={(analog_cycles + 0.75) * period}
.param t_pair={(analog_cycles + 1) * period + 30n}
.csparam stop={(analog_cycles + 1 + test_cycles + 0.5) * period}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk clkb en fast test_unused vddio 0 host_pins period={period} t_enable=200n fast_mode=1

* the bit alternates, launched 30 ns after each clk rise; in test mode the stimulus equals the
* bit, one first for two cycles and zero for two
vbit bit_ideal 0 pulse(0 {vdd} {30n} 2n 2n {period - 2n} {2 * period})
vrun run_ideal 0 pwl(0 {vdd} {t_pair} {vdd} {t_pair + 2n} 0)
vpair pair_ideal 0 pwl(0 0 {t_pair} 0 {t_pair + 2n} {vdd} {t_pair + 2 * period} {vdd} {t_pair + 2 * period + 2n} 0)
bgate y_ideal 0 v = v(bit_ideal) * v(run_ideal) / {vdd} + v(pair_ideal)
xbit y_ideal y vddio 0 host_driver
vtest test_ideal 0 pwl(0 0 {t_test} 0 {t_test + 2n} {vdd})
xtest test_ideal test vddio 0 host_driver


xbias vdd 0 en fast ib1 ib2 bias
xclock vdd 0 clk en test y y p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb
+ p2n p2nb rst rstb clockgen
xint1 vdd 0 inp inn refp refn vcm ib1 en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
+ p2 p2b p2p p2pb p2n p2nb rst rstb v1p v1n integrator1
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2
cwire_v1p v1p 0 30f
cwire_v1n v1n 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst) v(y) v(test) v(v1p) v(v1n)
tran 2n $&stop 0 10n
wrdata cycles.dat v(clk) v(rst) v(y) v(test) v(v1p) v(v1n)
.endc

.end

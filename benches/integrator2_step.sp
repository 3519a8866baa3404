integrator2_step: second integrator with v1 = 0, v2 steps by a2 b vref a cycle

.include ../spice/integrator2.spice
.include host.spice

.param vin_dc=0
.param period=390.625n
.param warmup=32
* v2 is read a quarter period after clk rise, in phase 1, where it holds
.param t_first={(warmup + 0.25) * period}
.param t_stop={(warmup + 9) * period}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xpins clk clkb en fast test vddio 0 host_pins period={period} fast_mode=1

* v1 held at zero through the source resistance of the first integrator's output
vcommon v1_source 0 {vcm}
rv1p v1_source v1p 1k
rv1n v1_source v1n 1k

* alternating bit in the warm-up, then four cycles of y = 1 and four of y = 0
vbit bit_ideal 0 pwl(0 0 {t_first - 0.25 * period + 30n} 0 {t_first - 0.25 * period + 32n} {vdd}
+ {t_first + 3.75 * period + 30n} {vdd} {t_first + 3.75 * period + 32n} 0)
vtoggle toggle_ideal 0 pulse(0 {vdd} {period + 30n} 2n 2n {period - 2n} {2 * period})
vwindow window_ideal 0 pwl(0 {vdd} {t_first - 0.25 * period} {vdd} {t_first - 0.25 * period + 2n} 0)
xdrive_bit bit_ideal bit_late vddio 0 host_driver
xdrive_toggle toggle_ideal toggle vddio 0 host_driver
xdrive_window window_ideal window vddio 0 host_driver
xgate toggle window bit_late 0 0 vddio vddio y sky130_fd_sc_hd__a21o_1
vstim stim 0 0

xbias vdd 0 en fast ib1 ib2 bias
* the first OTA's reference device stands in on ib1
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xclock vdd 0 clk en test stim y p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb
+ p2n p2nb rst rstb clockgen
xint2 vdd 0 v1p v1n refp refn vcm ib2 en p1 p1b p1e p2 p2b p2p p2pb p2n p2nb
+ rst rstb v2p v2n integrator2
xcompare vdd 0 v2p v2n p1e en q qb comparator

.include system.spice
.tran 1n {t_stop} 0 5n
.meas tran v2p_0 find v(v2p) at={t_first}
.meas tran v2n_0 find v(v2n) at={t_first}
.meas tran v2p_4 find v(v2p) at={t_first + 4 * period}
.meas tran v2n_4 find v(v2n) at={t_first + 4 * period}
.meas tran v2p_8 find v(v2p) at={t_first + 8 * period}
.meas tran v2n_8 find v(v2n) at={t_first + 8 * period}
.meas tran step_y1_mv param='((v2p_4 - v2n_4) - (v2p_0 - v2n_0)) / 4 * 1e3'
.meas tran step_y0_mv param='((v2p_8 - v2n_8) - (v2p_4 - v2n_4)) / 4 * 1e3'
.meas tran expected_mv param='vref / 12 * 1e3'

.end

settle: first integrator, half-full-scale step in one 2 us phase 2, fast mode

.include ../spice/integrator2.spice
.include host.spice

.param vin_dc=0
.param period=390.625n
.param warmup=16
.param t_long={(warmup + 0.5) * period}
.param t_stop={t_long + 2.2u}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk_free clkb en fast test vddio 0 host_pins period={period} fast_mode=1

* after the warm-up cycles clk stays low, so the last phase 2 lasts until the end
vhold hold_ideal 0 pwl(0 {vdd} {t_long + period / 4} {vdd} {t_long + period / 4 + 2n} 0)
xhold hold_ideal hold vddio 0 host_driver
xgate_clk clk_free hold 0 0 vddio vddio clk sky130_fd_sc_hd__and2_1

* the loop bit alternates in the warm-up, so the output only toggles, and is 0 in the last cycle
vbit bit_ideal 0 pulse(0 {vdd} {period + 30n} 2n 2n {period - 2n} {2 * period})
xbit bit_ideal bit_free vddio 0 host_driver
xgate_bit bit_free hold 0 0 vddio vddio y sky130_fd_sc_hd__and2_1
vstim stim 0 0

xbias vdd 0 en fast ib1 ib2 bias
xclock vdd 0 clk en test stim y p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb
+ p2n p2nb rst rstb clockgen
xint1 vdd 0 inp inn refp refn vcm ib1 en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
+ p2 p2b p2p p2pb p2n p2nb rst rstb v1p v1n integrator1
xint2 vdd 0 v1p v1n refp refn vcm ib2 en p1 p1b p1e p2 p2b p2p p2pb p2n p2nb
+ rst rstb v2p v2n integrator2
xcompare vdd 0 v2p v2n p1e en q qb comparator
xcapture clkb q captured vddio 0 host_capture

.tran 1n {t_stop} 0 5n

.control
save v(v1p) v(v1n) v(p2) v(vdd_source)
run
let half = 0.5 * vecmax(v(vdd_source))
let last = vecmax(time)
let output = v(v1p) - v(v1n)
meas tran t_phase2 when v(p2)=$&half rise=last
meas tran v_start find output at=$&t_phase2
meas tran v_end find output at=$&last
let step = v_end - v_start
let band = 0.001 * abs(step)
let error = abs(output - v_end)
meas tran t_settled when error=$&band cross=last
let settle_ns = (t_settled - t_phase2) * 1e9
print step
if abs(step - 0.1) < 0.01
  print settle_ns
end
.endc

.end

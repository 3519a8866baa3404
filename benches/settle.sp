settle: first integrator, half-full-scale, test-mode and peak steps, each in one 2 us phase 2, fast mode

.include ../spice/integrator2.spice
.include host.spice

.param vin_dc=0
.param test_mode=0
.param ones=1
.param period=390.625n
* the differential output repeats from the third cycle, so eight warm-up cycles are enough
.param warmup=8
.param t_long={(warmup + 0.5) * period}
.param t_stop={t_long + 2.2u}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
xinput inp inn 0 host_input
xpins clk_free clkb en fast test vddio 0 host_pins period={period} fast_mode=1 test_mode={test_mode}

* after the warm-up cycles clk stays low, so the last phase 2 lasts until the end
vhold hold_ideal 0 pwl(0 {vdd} {t_long + period / 4} {vdd} {t_long + period / 4 + 2n} 0)
xhold hold_ideal hold vddio 0 host_driver
xgate_clk clk_free hold 0 0 vddio vddio clk sky130_fd_sc_hd__and2_1

* the loop bit is 1 for `ones` cycles and 0 for one, so each pattern brings the output back to
* its start. warmup must be a multiple of ones + 1, so that y is 0 in the last cycle.
vbit bit_ideal 0 pulse(0 {vdd} {period + 30n} 2n 2n {ones * period - 2n} {(ones + 1) * period})
xbit bit_ideal bit_free vddio 0 host_driver
xgate_bit bit_free hold 0 0 vddio vddio y sky130_fd_sc_hd__and2_1

* in test mode the stimulus always differs from the loop bit, the largest step
xstim y 0 0 vddio vddio stim sky130_fd_sc_hd__inv_1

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

* half full scale (0 V against y = 0), test mode (stim against y), +0.4 V against y = 0
set names = ( settle_ns settle_test_ns settle_peak_ns )
set steps = ( step_v step_test_v step_peak_v )
set inputs = ( 0 0 0.4 )
set tests = ( 0 1 0 )
set patterns = ( 1 1 3 )
set nominals = ( 0.1 0.2 0.15 )
let index = 1
foreach name $names
  set i = "$&index"
  alterparam vin_dc = $inputs[$i]
  alterparam test_mode = $tests[$i]
  alterparam ones = $patterns[$i]
  reset
  run

  let half = 0.5 * vecmax(v(vdd_source))
  let last = vecmax(time)
  let output = v(v1p) - v(v1n)
  meas tran t_phase2 when v(p2)=$&half rise=last

  * p2b leads p2 by one gate, so the output starts to move before the 50 % point of p2
  let t_before = t_phase2 - 2n
  meas tran v_start find output at=$&t_before
  meas tran v_end find output at=$&last
  let step = v_end - v_start
  let band = 0.001 * abs(step)
  let error = abs(output - v_end)
  let t_settled = 0
  meas tran t_settled when error=$&band cross=last
  let settled = (t_settled - t_phase2) * 1e9

  if t_settled > t_phase2 and abs(step - $nominals[$i]) < 0.1 * $nominals[$i]
    let $name = settled
  else
    let $name = 0
  end
  let $steps[$i] = step
  print $steps[$i]
  if $name > 0
    print $name
  end
  let index = index + 1
end
.endc

.end

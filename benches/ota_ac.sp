ota_ac: loop gains of both OTAs in the phase-1 and phase-2 networks of their integrators, fast and slow mode

.include host.spice

.param fast_period=390.625n slow_period=1.5625u
* the clocked run lasts this many slow cycles, four fast ones each
.param slow_cycles=2
.param t_stop={slow_cycles * slow_period}
.csparam rail={vdd}
.csparam fast_period={fast_period}
.csparam slow_period={slow_period}
.csparam t_stop={t_stop}

* lets the dc ties go 1 ns into the transient, closed again for the ac runs
.model release_switch sw vt={vdd / 2} vh=0 ron=1 roff=1e15

* supply, reference, enable and release
vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_ideal 0 {vdd}
xen en_ideal en vdd 0 host_driver
vrelease release 0 dc {vdd} pulse({vdd} 0 1n 1n 1n 1 2)
xreference refp refn vcm 0 host_reference

* each mode has its own bias cells, one for each network, at the mode's own clock
vfast_f fast_f 0 {vdd}
xbias1_f vdd 0 en fast_f ib_a1f ib_b1f bias
xbias2_f vdd 0 en fast_f ib_a2f ib_b2f bias
vp1_1f p1_1f_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {fast_period / 2 - 8n} {fast_period})
xp1_1f p1_1f_ideal p1_1f vdd 0 host_driver
vp1b_1f p1b_1f_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {fast_period / 2 - 8n} {fast_period})
xp1b_1f p1b_1f_ideal p1b_1f vdd 0 host_driver
vp2_1f p2_1f_ideal 0 dc 0 pulse(0 {vdd} {fast_period / 2 + 4n} 2n 2n {fast_period / 2 - 8n} {fast_period})
xp2_1f p2_1f_ideal p2_1f vdd 0 host_driver
vp2b_1f p2b_1f_ideal 0 dc {vdd} pulse({vdd} 0 {fast_period / 2 + 4n} 2n 2n {fast_period / 2 - 8n} {fast_period})
xp2b_1f p2b_1f_ideal p2b_1f vdd 0 host_driver
vp1_2f p1_2f_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {fast_period / 2 - 8n} {fast_period})
xp1_2f p1_2f_ideal p1_2f vdd 0 host_driver
vp1b_2f p1b_2f_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {fast_period / 2 - 8n} {fast_period})
xp1b_2f p1b_2f_ideal p1b_2f vdd 0 host_driver
vp2_2f p2_2f_ideal 0 dc 0 pulse(0 {vdd} {fast_period / 2 + 4n} 2n 2n {fast_period / 2 - 8n} {fast_period})
xp2_2f p2_2f_ideal p2_2f vdd 0 host_driver
vp2b_2f p2b_2f_ideal 0 dc {vdd} pulse({vdd} 0 {fast_period / 2 + 4n} 2n 2n {fast_period / 2 - 8n} {fast_period})
xp2b_2f p2b_2f_ideal p2b_2f vdd 0 host_driver

vfast_s fast_s 0 0
xbias1_s vdd 0 en fast_s ib_a1s ib_b1s bias
xbias2_s vdd 0 en fast_s ib_a2s ib_b2s bias
vp1_1s p1_1s_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {slow_period / 2 - 8n} {slow_period})
xp1_1s p1_1s_ideal p1_1s vdd 0 host_driver
vp1b_1s p1b_1s_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {slow_period / 2 - 8n} {slow_period})
xp1b_1s p1b_1s_ideal p1b_1s vdd 0 host_driver
vp2_1s p2_1s_ideal 0 dc 0 pulse(0 {vdd} {slow_period / 2 + 4n} 2n 2n {slow_period / 2 - 8n} {slow_period})
xp2_1s p2_1s_ideal p2_1s vdd 0 host_driver
vp2b_1s p2b_1s_ideal 0 dc {vdd} pulse({vdd} 0 {slow_period / 2 + 4n} 2n 2n {slow_period / 2 - 8n} {slow_period})
xp2b_1s p2b_1s_ideal p2b_1s vdd 0 host_driver
vp1_2s p1_2s_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {slow_period / 2 - 8n} {slow_period})
xp1_2s p1_2s_ideal p1_2s vdd 0 host_driver
vp1b_2s p1b_2s_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {slow_period / 2 - 8n} {slow_period})
xp1b_2s p1b_2s_ideal p1b_2s vdd 0 host_driver
vp2_2s p2_2s_ideal 0 dc 0 pulse(0 {vdd} {slow_period / 2 + 4n} 2n 2n {slow_period / 2 - 8n} {slow_period})
xp2_2s p2_2s_ideal p2_2s vdd 0 host_driver
vp2b_2s p2b_2s_ideal 0 dc {vdd} pulse({vdd} 0 {slow_period / 2 + 4n} 2n 2n {slow_period / 2 - 8n} {slow_period})
xp2b_2s p2b_2s_ideal p2b_2s vdd 0 host_driver

* every OTA sits in its integrator's network, held in one phase: the switch cells with their
* phase inputs tied, the wire loads of the integrator level beside them. The dc ties from the
* outputs to the summing nodes are 1 uH in the transient and 1 GH in the ac runs, where they vanish
* down to 1 Hz. The differential loop is broken at the OTA inputs and the common-mode loop between
* the cmfb and cmgate pins, each with a tian probe; a 1 GH tie from cmgate to a hold source carries
* the operating charge of the sense node into the ac runs.

* OTA1 in the phase-1 network, fast mode
xa1f vdd 0 ib_a1f en ip_a1f in_a1f outp_a1f outn_a1f vcm p1_1f p1b_1f p2_1f p2b_1f 0
+ cmfb_a1f cmgate_a1f ota
xs_a1f vdd 0 vcm vcm refp refn vcm vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ sump_a1f sumn_a1f outp_a1f outn_a1f switches1
cwire_sp_a1f sump_a1f 0 20f
cwire_sn_a1f sumn_a1f 0 20f
cwire_op_a1f outp_a1f 0 40f
cwire_on_a1f outn_a1f 0 40f
lp_a1f outp_a1f tiep_a1f 1u
sp_a1f tiep_a1f sump_a1f release 0 release_switch
ln_a1f outn_a1f tien_a1f 1u
sn_a1f tien_a1f sumn_a1f release 0 release_switch
vdp_a1f ip_a1f sumn_a1f dc 0 ac 0
idp_a1f 0 ip_a1f dc 0 ac 0
vdn_a1f sump_a1f in_a1f dc 0 ac 0
idn_a1f in_a1f 0 dc 0 ac 0
vcp_a1f cmgate_a1f cmfb_a1f dc 0 ac 0
icp_a1f 0 cmgate_a1f dc 0 ac 0
lhold_a1f cmgate_a1f closed_a1f 1u
shold_a1f closed_a1f hold_a1f release 0 release_switch
vhold_a1f hold_a1f 0 0.6

* OTA1 in the phase-2 network, fast mode
xa2f vdd 0 ib_a2f en ip_a2f in_a2f outp_a2f outn_a2f vcm p1_2f p1b_2f p2_2f p2b_2f 0
+ cmfb_a2f cmgate_a2f ota
xs_a2f vdd 0 vcm vcm refp refn vcm 0 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ sump_a2f sumn_a2f outp_a2f outn_a2f switches1
cwire_sp_a2f sump_a2f 0 20f
cwire_sn_a2f sumn_a2f 0 20f
cwire_op_a2f outp_a2f 0 40f
cwire_on_a2f outn_a2f 0 40f
lp_a2f outp_a2f tiep_a2f 1u
sp_a2f tiep_a2f sump_a2f release 0 release_switch
ln_a2f outn_a2f tien_a2f 1u
sn_a2f tien_a2f sumn_a2f release 0 release_switch
vdp_a2f ip_a2f sumn_a2f dc 0 ac 0
idp_a2f 0 ip_a2f dc 0 ac 0
vdn_a2f sump_a2f in_a2f dc 0 ac 0
idn_a2f in_a2f 0 dc 0 ac 0
vcp_a2f cmgate_a2f cmfb_a2f dc 0 ac 0
icp_a2f 0 cmgate_a2f dc 0 ac 0
lhold_a2f cmgate_a2f closed_a2f 1u
shold_a2f closed_a2f hold_a2f release 0 release_switch
vhold_a2f hold_a2f 0 0.6

* OTA2 in the phase-1 network, fast mode
xb1f vdd 0 ib_b1f en ip_b1f in_b1f outp_b1f outn_b1f vcm p1_1f p1b_1f p2_1f p2b_1f 0
+ cmfb_b1f cmgate_b1f ota
xs_b1f vdd 0 vcm vcm refp refn vcm vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ sump_b1f sumn_b1f outp_b1f outn_b1f switches2
cwire_sp_b1f sump_b1f 0 10f
cwire_sn_b1f sumn_b1f 0 10f
cwire_op_b1f outp_b1f 0 30f
cwire_on_b1f outn_b1f 0 30f
lp_b1f outp_b1f tiep_b1f 1u
sp_b1f tiep_b1f sump_b1f release 0 release_switch
ln_b1f outn_b1f tien_b1f 1u
sn_b1f tien_b1f sumn_b1f release 0 release_switch
vdp_b1f ip_b1f sumn_b1f dc 0 ac 0
idp_b1f 0 ip_b1f dc 0 ac 0
vdn_b1f sump_b1f in_b1f dc 0 ac 0
idn_b1f in_b1f 0 dc 0 ac 0
vcp_b1f cmgate_b1f cmfb_b1f dc 0 ac 0
icp_b1f 0 cmgate_b1f dc 0 ac 0
lhold_b1f cmgate_b1f closed_b1f 1u
shold_b1f closed_b1f hold_b1f release 0 release_switch
vhold_b1f hold_b1f 0 0.6

* OTA2 in the phase-2 network, fast mode
xb2f vdd 0 ib_b2f en ip_b2f in_b2f outp_b2f outn_b2f vcm p1_2f p1b_2f p2_2f p2b_2f 0
+ cmfb_b2f cmgate_b2f ota
xs_b2f vdd 0 vcm vcm refp refn vcm 0 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ sump_b2f sumn_b2f outp_b2f outn_b2f switches2
cwire_sp_b2f sump_b2f 0 10f
cwire_sn_b2f sumn_b2f 0 10f
cwire_op_b2f outp_b2f 0 30f
cwire_on_b2f outn_b2f 0 30f
lp_b2f outp_b2f tiep_b2f 1u
sp_b2f tiep_b2f sump_b2f release 0 release_switch
ln_b2f outn_b2f tien_b2f 1u
sn_b2f tien_b2f sumn_b2f release 0 release_switch
vdp_b2f ip_b2f sumn_b2f dc 0 ac 0
idp_b2f 0 ip_b2f dc 0 ac 0
vdn_b2f sump_b2f in_b2f dc 0 ac 0
idn_b2f in_b2f 0 dc 0 ac 0
vcp_b2f cmgate_b2f cmfb_b2f dc 0 ac 0
icp_b2f 0 cmgate_b2f dc 0 ac 0
lhold_b2f cmgate_b2f closed_b2f 1u
shold_b2f closed_b2f hold_b2f release 0 release_switch
vhold_b2f hold_b2f 0 0.6

* OTA1 in the phase-1 network, slow mode
xa1s vdd 0 ib_a1s en ip_a1s in_a1s outp_a1s outn_a1s vcm p1_1s p1b_1s p2_1s p2b_1s 0
+ cmfb_a1s cmgate_a1s ota
xs_a1s vdd 0 vcm vcm refp refn vcm vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ sump_a1s sumn_a1s outp_a1s outn_a1s switches1
cwire_sp_a1s sump_a1s 0 20f
cwire_sn_a1s sumn_a1s 0 20f
cwire_op_a1s outp_a1s 0 40f
cwire_on_a1s outn_a1s 0 40f
lp_a1s outp_a1s tiep_a1s 1u
sp_a1s tiep_a1s sump_a1s release 0 release_switch
ln_a1s outn_a1s tien_a1s 1u
sn_a1s tien_a1s sumn_a1s release 0 release_switch
vdp_a1s ip_a1s sumn_a1s dc 0 ac 0
idp_a1s 0 ip_a1s dc 0 ac 0
vdn_a1s sump_a1s in_a1s dc 0 ac 0
idn_a1s in_a1s 0 dc 0 ac 0
vcp_a1s cmgate_a1s cmfb_a1s dc 0 ac 0
icp_a1s 0 cmgate_a1s dc 0 ac 0
lhold_a1s cmgate_a1s closed_a1s 1u
shold_a1s closed_a1s hold_a1s release 0 release_switch
vhold_a1s hold_a1s 0 0.6

* OTA1 in the phase-2 network, slow mode
xa2s vdd 0 ib_a2s en ip_a2s in_a2s outp_a2s outn_a2s vcm p1_2s p1b_2s p2_2s p2b_2s 0
+ cmfb_a2s cmgate_a2s ota
xs_a2s vdd 0 vcm vcm refp refn vcm 0 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ sump_a2s sumn_a2s outp_a2s outn_a2s switches1
cwire_sp_a2s sump_a2s 0 20f
cwire_sn_a2s sumn_a2s 0 20f
cwire_op_a2s outp_a2s 0 40f
cwire_on_a2s outn_a2s 0 40f
lp_a2s outp_a2s tiep_a2s 1u
sp_a2s tiep_a2s sump_a2s release 0 release_switch
ln_a2s outn_a2s tien_a2s 1u
sn_a2s tien_a2s sumn_a2s release 0 release_switch
vdp_a2s ip_a2s sumn_a2s dc 0 ac 0
idp_a2s 0 ip_a2s dc 0 ac 0
vdn_a2s sump_a2s in_a2s dc 0 ac 0
idn_a2s in_a2s 0 dc 0 ac 0
vcp_a2s cmgate_a2s cmfb_a2s dc 0 ac 0
icp_a2s 0 cmgate_a2s dc 0 ac 0
lhold_a2s cmgate_a2s closed_a2s 1u
shold_a2s closed_a2s hold_a2s release 0 release_switch
vhold_a2s hold_a2s 0 0.6

* OTA2 in the phase-1 network, slow mode
xb1s vdd 0 ib_b1s en ip_b1s in_b1s outp_b1s outn_b1s vcm p1_1s p1b_1s p2_1s p2b_1s 0
+ cmfb_b1s cmgate_b1s ota
xs_b1s vdd 0 vcm vcm refp refn vcm vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ sump_b1s sumn_b1s outp_b1s outn_b1s switches2
cwire_sp_b1s sump_b1s 0 10f
cwire_sn_b1s sumn_b1s 0 10f
cwire_op_b1s outp_b1s 0 30f
cwire_on_b1s outn_b1s 0 30f
lp_b1s outp_b1s tiep_b1s 1u
sp_b1s tiep_b1s sump_b1s release 0 release_switch
ln_b1s outn_b1s tien_b1s 1u
sn_b1s tien_b1s sumn_b1s release 0 release_switch
vdp_b1s ip_b1s sumn_b1s dc 0 ac 0
idp_b1s 0 ip_b1s dc 0 ac 0
vdn_b1s sump_b1s in_b1s dc 0 ac 0
idn_b1s in_b1s 0 dc 0 ac 0
vcp_b1s cmgate_b1s cmfb_b1s dc 0 ac 0
icp_b1s 0 cmgate_b1s dc 0 ac 0
lhold_b1s cmgate_b1s closed_b1s 1u
shold_b1s closed_b1s hold_b1s release 0 release_switch
vhold_b1s hold_b1s 0 0.6

* OTA2 in the phase-2 network, slow mode
xb2s vdd 0 ib_b2s en ip_b2s in_b2s outp_b2s outn_b2s vcm p1_2s p1b_2s p2_2s p2b_2s 0
+ cmfb_b2s cmgate_b2s ota
xs_b2s vdd 0 vcm vcm refp refn vcm 0 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ sump_b2s sumn_b2s outp_b2s outn_b2s switches2
cwire_sp_b2s sump_b2s 0 10f
cwire_sn_b2s sumn_b2s 0 10f
cwire_op_b2s outp_b2s 0 30f
cwire_on_b2s outn_b2s 0 30f
lp_b2s outp_b2s tiep_b2s 1u
sp_b2s tiep_b2s sump_b2s release 0 release_switch
ln_b2s outn_b2s tien_b2s 1u
sn_b2s tien_b2s sumn_b2s release 0 release_switch
vdp_b2s ip_b2s sumn_b2s dc 0 ac 0
idp_b2s 0 ip_b2s dc 0 ac 0
vdn_b2s sump_b2s in_b2s dc 0 ac 0
idn_b2s in_b2s 0 dc 0 ac 0
vcp_b2s cmgate_b2s cmfb_b2s dc 0 ac 0
icp_b2s 0 cmgate_b2s dc 0 ac 0
lhold_b2s cmgate_b2s closed_b2s 1u
shold_b2s closed_b2s hold_b2s release 0 release_switch
vhold_b2s hold_b2s 0 0.6

.control
set cases = ( a1f a2f b1f b2f a1s a2s b1s b2s )

* working values live in the const plot, so that every later plot sees them
setplot const
let value = 0
let error = 0
let step = 0
let pending = 0
foreach case $cases
  let target_{$case} = 0
  let hold_{$case} = 0
  let last_hold_{$case} = 0
  let last_error_{$case} = 0
  let slope_{$case} = 0
end
let t_fast1 = t_stop - fast_period / 2 - 7n
let t_slow1 = t_stop - slow_period / 2 - 7n
let t_phase2 = t_stop - 7n

* tied operating point with each hold source at its OTA's common-mode reference
save v(xa1f.vbn) v(xa2f.vbn) v(xb1f.vbn) v(xb2f.vbn) v(xa1s.vbn) v(xa2s.vbn) v(xb1s.vbn) v(xb2s.vbn)
+ v(cmgate_a1f) v(cmgate_a2f) v(cmgate_b1f) v(cmgate_b2f) v(cmgate_a1s) v(cmgate_a2s) v(cmgate_b1s) v(cmgate_b2s)
+ v(outp_a1f) v(outn_a1f) v(outp_a2f) v(outn_a2f) v(outp_b1f) v(outn_b1f) v(outp_b2f) v(outn_b2f)
+ v(outp_a1s) v(outn_a1s) v(outp_a2s) v(outn_a2s) v(outp_b1s) v(outn_b1s) v(outp_b2s) v(outn_b2s) v(vcm)
op
foreach case $cases
  let target_{$case} = v(vcm)
  let hold_{$case} = v(x{$case}.vbn)
  let last_hold_{$case} = hold_{$case}
  let last_error_{$case} = (v(outp_{$case}) + v(outn_{$case})) / 2 - target_{$case}
  let hold_{$case} = hold_{$case} + 1m
  let value = hold_{$case}
  alter vhold_{$case} dc = $&value
end

* the sense node keeps the charge that it has when the ties let go, and from the reference
* alone the outputs start some 300 mV high and need dozens of cycles to settle. Trimming
* each hold first, so that the tied outputs sit at vcm, leaves a few cycles to settle.
repeat 2
  op
  let pending = 0
  foreach case $cases
    let error = (v(outp_{$case}) + v(outn_{$case})) / 2 - target_{$case}
    let step = hold_{$case} - last_hold_{$case}
    if abs(step) gt 10u
      let slope_{$case} = (error - last_error_{$case}) / step
    end
    if abs(error) gt 100u
      let last_hold_{$case} = hold_{$case}
      let last_error_{$case} = error
      let hold_{$case} = hold_{$case} - error / slope_{$case}
      let value = hold_{$case}
      alter vhold_{$case} dc = $&value
      let pending = pending + 1
    end
  end
  if pending eq 0
    break
  end
end

* clocked run in which the dc ties let go and the sense node sets its own charge, read
* 7 ns before the end of each network's own phase in the last cycle
tran 2n $&t_stop 0 10n
foreach case a1f b1f
  meas tran hold_{$case} find v(cmgate_{$case}) at=$&t_fast1
  meas tran outp_{$case} find v(outp_{$case}) at=$&t_fast1
  meas tran outn_{$case} find v(outn_{$case}) at=$&t_fast1
end
foreach case a2f b2f a2s b2s
  meas tran hold_{$case} find v(cmgate_{$case}) at=$&t_phase2
  meas tran outp_{$case} find v(outp_{$case}) at=$&t_phase2
  meas tran outn_{$case} find v(outn_{$case}) at=$&t_phase2
end
foreach case a1s b1s
  meas tran hold_{$case} find v(cmgate_{$case}) at=$&t_slow1
  meas tran outp_{$case} find v(outp_{$case}) at=$&t_slow1
  meas tran outn_{$case} find v(outn_{$case}) at=$&t_slow1
end
meas tran common find v(vcm) at=$&t_phase2

set transient = $curplot
setplot const
foreach case $cases
  let target_{$case} = ({$transient}.outp_{$case} + {$transient}.outn_{$case}) / 2
  let hold_{$case} = {$transient}.hold_{$case}
end
setplot $transient

* each network held in its own phase, with ties that vanish down to 1 Hz
foreach case $cases
  alter lp_{$case} = 1e9
  alter ln_{$case} = 1e9
  alter lhold_{$case} = 1e9
end
foreach mode f s
  alter vp1_1{$mode} dc = $&rail
  alter vp2b_1{$mode} dc = $&rail
  alter vp1b_2{$mode} dc = $&rail
  alter vp2_2{$mode} dc = $&rail
  alter vp1b_1{$mode} dc = 0
  alter vp2_1{$mode} dc = 0
  alter vp1_2{$mode} dc = 0
  alter vp2b_2{$mode} dc = 0
end

* the hold is trimmed again by secant steps, the first with the slope of the tied circuit,
* until the output common mode matches the transient's within 0.1 mV. Each operating point
* is only good to some 10 uV, so a slope is taken from steps of 10 uV or more, and a tighter
* target makes the steps diverge.
save v(vcm)
foreach case $cases
  save v(outp_{$case}) v(outn_{$case}) v(ip_{$case}) v(in_{$case}) v(cmgate_{$case})
  save i(vdp_{$case}) i(vdn_{$case}) i(vcp_{$case})
  let last_hold_{$case} = hold_{$case}
  let value = hold_{$case}
  alter vhold_{$case} dc = $&value
end
repeat 5
  op
  let pending = 0
  foreach case $cases
    let error = (v(outp_{$case}) + v(outn_{$case})) / 2 - target_{$case}
    let step = hold_{$case} - last_hold_{$case}
    if abs(step) gt 10u
      let slope_{$case} = (error - last_error_{$case}) / step
    end
    if abs(error) gt 100u
      let last_hold_{$case} = hold_{$case}
      let last_error_{$case} = error
      let hold_{$case} = hold_{$case} - error / slope_{$case}
      let value = hold_{$case}
      alter vhold_{$case} dc = $&value
      let pending = pending + 1
    end
  end
  if pending eq 0
    break
  end
end
if pending gt 0
  op
end
foreach case $cases
  let output_cm_error_mv = 1000 * ((v(outp_{$case}) + v(outn_{$case})) / 2 - v(vcm))
  print output_cm_error_mv
end

* tian probe runs, differential and then common mode
foreach case $cases
  alter vdp_{$case} acmag = 1
  alter vdn_{$case} acmag = 1
end
ac dec 20 1 10g
set dm_voltage = $curplot
foreach case $cases
  alter vdp_{$case} acmag = 0
  alter vdn_{$case} acmag = 0
  alter idp_{$case} acmag = 1
  alter idn_{$case} acmag = 1
end
ac dec 20 1 10g
set dm_current = $curplot
foreach case $cases
  alter idp_{$case} acmag = 0
  alter idn_{$case} acmag = 0
  alter vcp_{$case} acmag = 1
end
ac dec 20 1 10g
set cm_voltage = $curplot
foreach case $cases
  alter vcp_{$case} acmag = 0
  alter icp_{$case} acmag = 1
end
ac dec 20 1 10g
set cm_current = $curplot

* loop gains and margins at unity loop gain
foreach case $cases
  let vv = ({$dm_voltage}.ip_{$case} - {$dm_voltage}.in_{$case}) / 2
  let iv = ({$dm_voltage}.vdp_{$case}#branch + {$dm_voltage}.vdn_{$case}#branch) / 2
  let vi = ({$dm_current}.ip_{$case} - {$dm_current}.in_{$case}) / 2
  let ii = ({$dm_current}.vdp_{$case}#branch + {$dm_current}.vdn_{$case}#branch) / 2
  let loop_{$case} = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
  let cv = {$cm_voltage}.cmgate_{$case}
  let ci = {$cm_voltage}.vcp_{$case}#branch
  let cvi = v(cmgate_{$case})
  let cii = i(vcp_{$case})
  let cmloop_{$case} = -1 / (1 - 1 / (2 * (ci * cvi - cv * cii) + cv + cii))
  let gain_{$case} = db(({$dm_voltage}.outp_{$case} - {$dm_voltage}.outn_{$case}) / ({$dm_voltage}.ip_{$case} - {$dm_voltage}.in_{$case}))
  let mag_{$case} = mag(loop_{$case})
  let phase_{$case} = 180 / pi * cph(loop_{$case})
  let cmmag_{$case} = mag(cmloop_{$case})
  let cmphase_{$case} = 180 / pi * cph(cmloop_{$case})
  meas ac ugf_{$case} when mag_{$case}=1 fall=1
  meas ac crossing_{$case} find phase_{$case} at=ugf_{$case}
  meas ac cmugf_{$case} when cmmag_{$case}=1 fall=1
  meas ac cmcrossing_{$case} find cmphase_{$case} at=cmugf_{$case}
end

* dc gain of each OTA in each mode, the lower of its two networks
foreach mode f s
  foreach ota a b
    let gain_db = gain_{$ota}1{$mode}[0]
    let other = gain_{$ota}2{$mode}[0]
    if other lt gain_db
      let gain_db = other
    end
    print gain_db
  end
end
foreach case $cases
  let phase_margin_deg = 180 + crossing_{$case}
  print phase_margin_deg
end
foreach case $cases
  let cm_phase_margin_deg = 180 + cmcrossing_{$case}
  print cm_phase_margin_deg
end
foreach case $cases
  let unity_gain_mhz = ugf_{$case} / 1e6
  let cm_unity_gain_mhz = cmugf_{$case} / 1e6
  print unity_gain_mhz cm_unity_gain_mhz
end
.endc

.end

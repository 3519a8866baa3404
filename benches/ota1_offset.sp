ota1_offset: first integrator held in phase 1 after a reset, output offset of OTA1, fast mode

.include host.spice

.param t_release=1u
.param t_stop=3u

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhost vddio 0 {vdd}

xreference refp refn vcm 0 host_reference
vinput inp_source 0 {vcm}
rinp inp_source inp 1k
rinn inp_source inn 1k

* bias enabled in fast mode from the start
ven en_ideal 0 {vdd}
xen en_ideal en vddio 0 host_driver
vfast fast_ideal 0 {vdd}
xfast fast_ideal fast vddio 0 host_driver
xbias vdd 0 en fast ib1 ib2 bias
xload ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* phase 1 throughout: top plates at vcm, bottom plates on the inputs, the stimulus
* references and every phase-2 switch open
vhigh high 0 {vdd}
vlow low 0 0
xp1 high p1 vddio 0 host_driver
xp1b low p1b vddio 0 host_driver
xp1e high p1e vddio 0 host_driver
xp1i high p1i vddio 0 host_driver
xp1ib low p1ib vddio 0 host_driver
xp1sp low p1sp vddio 0 host_driver
xp1spb high p1spb vddio 0 host_driver
xp1sn low p1sn vddio 0 host_driver
xp1snb high p1snb vddio 0 host_driver
xp2 low p2 vddio 0 host_driver
xp2b high p2b vddio 0 host_driver
xp2p low p2p vddio 0 host_driver
xp2pb high p2pb vddio 0 host_driver
xp2n low p2n vddio 0 host_driver
xp2nb high p2nb vddio 0 host_driver

* reset until t_release: the outputs sit at vcm and each summing node on its output.
* Afterwards Ci1 alone closes the loop, so the differential output is the offset
* times 1 + Cp/Ci1 (Cp the summing node's own capacitance, mostly the input pair).
vrst rst_ideal 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
xrst rst_ideal rst vddio 0 host_driver
vrstb rstb_ideal 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
xrstb rstb_ideal rstb vddio 0 host_driver

xint1 vdd 0 inp inn refp refn vcm ib1 en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
+ p2 p2b p2p p2pb p2n p2nb rst rstb outp outn integrator1

.tran 1n {t_stop} 0 10n
.save v(outp) v(outn) v(vcm)

.control
run

* the output must have settled: half a microsecond apart, the readings agree within 10 uV
let t_last = vecmax(time) - 10n
let t_early = t_last - 0.5u
let output = v(outp) - v(outn)
let output_cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran early find output at=$&t_early
meas tran late find output at=$&t_last
meas tran common find output_cm at=$&t_last
if abs(late - early) lt 10u
  let offset_mv = 1000 * late
  let output_cm_mv = 1000 * common
  print offset_mv output_cm_mv
end
.endc

.end

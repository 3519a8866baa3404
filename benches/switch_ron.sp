switch on-resistance of the integrator switch networks

* supply and sources
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vsweep sweep 0 {vcm}
rinp sweep inp 1k
rinn sweep inn 1k
rrefp sweep refp 100
rrefn sweep refn 100
rvcm sweep vcm 100
rv1p sweep v1p 100
rv1n sweep v1n 100

* integrator outputs held at the sweep voltage
vsump sump sweep 0
vsumn sumn sweep 0
voutp outp sweep 0
voutn outn sweep 0
vsump2 sump2 sweep 0
vsumn2 sumn2 sweep 0
voutp2 outp2 sweep 0
voutn2 outn2 sweep 0

* static phases through kit buffers
vp1e p1e_drive 0 0
vp1i p1i_drive 0 0
vp1sp p1sp_drive 0 0
vp1sn p1sn_drive 0 0
vp1 p1_drive 0 0
vp2 p2_drive 0 0
vp2p p2p_drive 0 0
vp2n p2n_drive 0 0
vrst rst_drive 0 0
xbp1e p1e_drive vss vss vdd vdd p1e sky130_fd_sc_hd__buf_2
xbp1i p1i_drive vss vss vdd vdd p1i sky130_fd_sc_hd__buf_2
xbp1ib p1i_drive vss vss vdd vdd p1ib sky130_fd_sc_hd__inv_2
xbp1sp p1sp_drive vss vss vdd vdd p1sp sky130_fd_sc_hd__buf_2
xbp1spb p1sp_drive vss vss vdd vdd p1spb sky130_fd_sc_hd__inv_2
xbp1sn p1sn_drive vss vss vdd vdd p1sn sky130_fd_sc_hd__buf_2
xbp1snb p1sn_drive vss vss vdd vdd p1snb sky130_fd_sc_hd__inv_2
xbp1 p1_drive vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp1b p1_drive vss vss vdd vdd p1b sky130_fd_sc_hd__inv_2
xbp2 p2_drive vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp2b p2_drive vss vss vdd vdd p2b sky130_fd_sc_hd__inv_2
xbp2p p2p_drive vss vss vdd vdd p2p sky130_fd_sc_hd__buf_2
xbp2pb p2p_drive vss vss vdd vdd p2pb sky130_fd_sc_hd__inv_2
xbp2n p2n_drive vss vss vdd vdd p2n sky130_fd_sc_hd__buf_2
xbp2nb p2n_drive vss vss vdd vdd p2nb sky130_fd_sc_hd__inv_2
xbrst rst_drive vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rst_drive vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2

xdut1 vdd vss inp inn refp refn vcm p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb p2n p2nb rst rstb
+ sump sumn outp outn switches1
xdut2 vdd vss v1p v1n refp refn vcm p1e p1 p1b p2 p2b p2p p2pb p2n p2nb rst rstb
+ sump2 sumn2 outp2 outn2 switches2

* test current into each switched plate
ibottomp 0 xdut1.bottom_p 0
ibottomn 0 xdut1.bottom_n 0
isamplep 0 xdut2.sample_p 0
isamplen 0 xdut2.sample_n 0
idacp 0 xdut2.dac_p 0
idacn 0 xdut2.dac_n 0
itopp 0 xdut1.top_p 0
itopn 0 xdut1.top_n 0
itop2p 0 xdut2.top_p 0
itop2n 0 xdut2.top_n 0

.control
set num_threads=1
let vmax = @vsupply[dc]
set vmax = "$&vmax"
set itest = 1e-5
alter ibottomp dc = $itest
alter ibottomn dc = $itest

* input switches and the v1 sampling switches
alter vp1i dc = $vmax
alter vp1 dc = $vmax
alter isamplep dc = $itest
alter isamplen dc = $itest
dc vsweep 0.5 1.3 0.01
let rp = vecmax(v(xdut1.bottom_p) - v(inp)) / $itest
let rn = vecmax(v(xdut1.bottom_n) - v(inn)) / $itest
let worst = 0.5 * (rp + rn + abs(rp - rn))
set ron_input = "$&worst"
let rp = vecmax(v(xdut2.sample_p) - v(v1p)) / $itest
let rn = vecmax(v(xdut2.sample_n) - v(v1n)) / $itest
let worst = 0.5 * (rp + rn + abs(rp - rn))
set ron_v1 = "$&worst"
alter vp1i dc = 0
alter vp1 dc = 0
alter isamplep dc = 0
alter isamplen dc = 0

* reference switches, stimulus and feedback
set ron_ref = 0
foreach phase vp1sp vp1sn vp2p vp2n
  alter $phase dc = $vmax
  dc vsweep 0.5 1.3 0.01
  let rp = vecmax(v(xdut1.bottom_p) - v(refp)) / $itest
  let rn = vecmax(v(xdut1.bottom_n) - v(refn)) / $itest
  let worst = 0.5 * (rp + rn + abs(rp - rn))
  let worst = 0.5 * (worst + $ron_ref + abs(worst - $ron_ref))
  set ron_ref = "$&worst"
  alter $phase dc = 0
end
alter ibottomp dc = 0
alter ibottomn dc = 0
alter idacp dc = $itest
alter idacn dc = $itest
foreach phase vp2p vp2n
  alter $phase dc = $vmax
  dc vsweep 0.5 1.3 0.01
  let rp = vecmax(v(xdut2.dac_p) - v(refp)) / $itest
  let rn = vecmax(v(xdut2.dac_n) - v(refn)) / $itest
  let worst = 0.5 * (rp + rn + abs(rp - rn))
  let worst = 0.5 * (worst + $ron_ref + abs(worst - $ron_ref))
  set ron_ref = "$&worst"
  alter $phase dc = 0
end
alter idacp dc = 0
alter idacn dc = 0

* phase-2 top-plate gates to the summing nodes over the kick of the summing node
alter vp2 dc = $vmax
alter itopp dc = $itest
alter itopn dc = $itest
alter itop2p dc = $itest
alter itop2n dc = $itest
dc vsweep 0.9 1.2 0.01
let rp = vecmax(v(xdut1.top_p) - v(sump)) / $itest
let rn = vecmax(v(xdut1.top_n) - v(sumn)) / $itest
let worst = 0.5 * (rp + rn + abs(rp - rn))
set ron_sum = "$&worst"
let rp = vecmax(v(xdut2.top_p) - v(sump2)) / $itest
let rn = vecmax(v(xdut2.top_n) - v(sumn2)) / $itest
let worst = 0.5 * (rp + rn + abs(rp - rn))
set ron_sum2 = "$&worst"
alter vp2 dc = 0
alter itopp dc = 0
alter itopn dc = 0
alter itop2p dc = 0
alter itop2n dc = 0

* top-plate switch at vcm
* it runs in weak inversion on ss_cold, so this reading exceeds its small-signal resistance
alter vp1e dc = $vmax
alter itopp dc = $itest
op
let ron = (v(xdut1.top_p) - v(vcm)) / $itest
set ron_vcm = "$&ron"

echo "ron_input_ohm = $ron_input"
echo "ron_ref_ohm = $ron_ref"
echo "ron_v1_ohm = $ron_v1"
echo "ron_vcm_ohm = $ron_vcm"
echo "ron_sum_ohm = $ron_sum"
echo "ron_sum2_ohm = $ron_sum2"
.endc

.end

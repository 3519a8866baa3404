ota_ac: loop gain of both OTAs in the phase-1 and phase-2 networks of their integrators

.include host.spice

.param period=390.625n
.csparam rail={vdd}

* lets the dc ties go 1 ns into the transient, closed again for the ac runs
.model release_switch sw vt={vdd / 2} vh=0 ron=1 roff=1e15

.subckt first_network vdd vss sump sumn outp outn inp inn refp refn vcm p1e p1i p1ib p2 p2p p2pb
+ p2n p2nb p1 p1b

* positive side
xcip sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=32
xcsp top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=4
xtvp top_p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtsp top_p p2 sump vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ nrd=0.00725 nrs=0.00725
xinpn bottom_p p1i inp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xinpp bottom_p p1ib inp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xshpn bottom_p vss refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xshpp bottom_p vdd refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xslpn bottom_p vss refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xslpp bottom_p vdd refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdhpn bottom_p p2p refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdhpp bottom_p p2pb refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdlpn bottom_p p2n refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdlpp bottom_p p2nb refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xrsnp sump vss outp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725
xrspp sump vdd outp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
* sampling branch of the second integrator
xv1pn sample_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xv1pp sample_p p1b outp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xc2sp top2_p sample_p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=4
xsvp sample_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtv2p top2_p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xts2p top2_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
cwire_sump sump vss 20f
cwire_outp outp vss 70f

* negative side
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=32
xcsn top_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=4
xtvn top_n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtsn top_n p2 sumn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ nrd=0.00725 nrs=0.00725
xinnn bottom_n p1i inn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xinnp bottom_n p1ib inn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xshnn bottom_n vss refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xshnp bottom_n vdd refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xslnn bottom_n vss refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xslnp bottom_n vdd refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdhnn bottom_n p2p refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdhnp bottom_n p2pb refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdlnn bottom_n p2n refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdlnp bottom_n p2nb refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xrsnn sumn vss outn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725
xrspn sumn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
* sampling branch of the second integrator
xv1nn sample_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xv1np sample_n p1b outn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xc2sn top2_n sample_n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=4
xsvn sample_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtv2n top2_n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xts2n top2_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
cwire_sumn sumn vss 20f
cwire_outn outn vss 70f
.ends

.subckt second_network vdd vss sump sumn outp outn v1 refp refn vcm p1e p1 p1b p2 p2p p2pb p2n p2nb

* positive side
xcip sump outp sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=12
xcsp top_p sample_p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=4
xcdp top_p dac_p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=1
xtvp top_p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtsp top_p p2 sump vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xv1pn sample_p p1 v1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xv1pp sample_p p1b v1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xsvp sample_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xdvp dac_p p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058
xdhpn dac_p p2p refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdhpp dac_p p2pb refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdlpn dac_p p2n refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdlpp dac_p p2nb refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xrsnp sump vss outp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725
xrspp sump vdd outp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
* comparator input
xcmpp outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
cwire_sump sump vss 10f
cwire_outp outp vss 50f

* negative side
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=12
xcsn top_n sample_n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=4
xcdn top_n dac_n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 m=1
xtvn top_n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xtsn top_n p2 sumn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xv1nn sample_n p1 v1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xv1np sample_n p1b v1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xsvn sample_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ nrd=0.0145 nrs=0.0145
xdvn dac_n p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058
xdhnn dac_n p2p refn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdhnp dac_n p2pb refn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xdlnn dac_n p2n refp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
xdlnp dac_n p2nb refp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
+ nrd=0.01812 nrs=0.01812
xrsnn sumn vss outn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725
xrspn sumn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625
* comparator input
xcmpn outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
cwire_sumn sumn vss 10f
cwire_outn outn vss 50f
.ends

* supply, reference and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_ideal 0 {vdd}
xen en_ideal en vdd 0 host_driver
vrelease release 0 dc {vdd} pulse({vdd} 0 1n 1n 1n 1 2)

* phases of the common-mode loop, clocked in the transient
vp1_1 p1_1_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {period / 2 - 8n} {period})
xp1_1 p1_1_ideal p1_1 vdd 0 host_driver
vp1b_1 p1b_1_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {period / 2 - 8n} {period})
xp1b_1 p1b_1_ideal p1b_1 vdd 0 host_driver
vp2_1 p2_1_ideal 0 dc 0 pulse(0 {vdd} {period / 2 + 4n} 2n 2n {period / 2 - 8n} {period})
xp2_1 p2_1_ideal p2_1 vdd 0 host_driver
vp2b_1 p2b_1_ideal 0 dc {vdd} pulse({vdd} 0 {period / 2 + 4n} 2n 2n {period / 2 - 8n} {period})
xp2b_1 p2b_1_ideal p2b_1 vdd 0 host_driver
vp1_2 p1_2_ideal 0 dc 0 pulse(0 {vdd} 4n 2n 2n {period / 2 - 8n} {period})
xp1_2 p1_2_ideal p1_2 vdd 0 host_driver
vp1b_2 p1b_2_ideal 0 dc {vdd} pulse({vdd} 0 4n 2n 2n {period / 2 - 8n} {period})
xp1b_2 p1b_2_ideal p1b_2 vdd 0 host_driver
vp2_2 p2_2_ideal 0 dc 0 pulse(0 {vdd} {period / 2 + 4n} 2n 2n {period / 2 - 8n} {period})
xp2_2 p2_2_ideal p2_2 vdd 0 host_driver
vp2b_2 p2b_2_ideal 0 dc {vdd} pulse({vdd} 0 {period / 2 + 4n} 2n 2n {period / 2 - 8n} {period})
xp2b_2 p2b_2_ideal p2b_2 vdd 0 host_driver

* reference currents, ideal in this bench
iib_a1 vdd ib_a1 20u
iib_a2 vdd ib_a2 20u
iib_b1 vdd ib_b1 10u
iib_b2 vdd ib_b2 10u

* each OTA has dc ties from its outputs to its summing nodes and a hold on its cmfb gate node.
* the inductors are 1 uH in the transient and 1 GH in the ac runs, where they vanish down to 1 Hz.
* the differential loop is broken at the OTA inputs and the common-mode loop between cmsense and
* cmgate, whose pass switch is held open by its own weak driver.

* OTA1 in the phase-1 network
xref_a1 refp_a1 refn_a1 vcm_a1 0 host_reference
xa1 vdd 0 ib_a1 en ip_a1 in_a1 outp_a1 outn_a1 vcm_a1 p1_1 p1b_1 p2_1 p2b_1 ota
vinput_a1 input_a1 0 {vcm}
rinp_a1 input_a1 inp_a1 1k
rinn_a1 input_a1 inn_a1 1k
xnet_a1 vdd 0 sump_a1 sumn_a1 outp_a1 outn_a1 inp_a1 inn_a1 refp_a1 refn_a1 vcm_a1
+ vdd vdd 0 0 0 vdd 0 vdd vdd 0 first_network
lp_a1 outp_a1 tiep_a1 1u
sp_a1 tiep_a1 sump_a1 release 0 release_switch
ln_a1 outn_a1 tien_a1 1u
sn_a1 tien_a1 sumn_a1 release 0 release_switch
vdp_a1 ip_a1 sumn_a1 dc 0 ac 0
idp_a1 0 ip_a1 dc 0 ac 0
vdn_a1 sump_a1 in_a1 dc 0 ac 0
idn_a1 in_a1 0 dc 0 ac 0
voff_a1 xa1.cmfb_on 0 0
vcp_a1 xa1.cmgate xa1.cmsense dc 0 ac 0
icp_a1 0 xa1.cmgate dc 0 ac 0
lhold_a1 xa1.cmgate closed_a1 1u
shold_a1 closed_a1 hold_a1 release 0 release_switch
vhold_a1 hold_a1 0 0.6

* OTA1 in the phase-2 network
xref_a2 refp_a2 refn_a2 vcm_a2 0 host_reference
xa2 vdd 0 ib_a2 en ip_a2 in_a2 outp_a2 outn_a2 vcm_a2 p1_2 p1b_2 p2_2 p2b_2 ota
vinput_a2 input_a2 0 {vcm}
rinp_a2 input_a2 inp_a2 1k
rinn_a2 input_a2 inn_a2 1k
xnet_a2 vdd 0 sump_a2 sumn_a2 outp_a2 outn_a2 inp_a2 inn_a2 refp_a2 refn_a2 vcm_a2
+ 0 0 vdd vdd vdd 0 0 vdd 0 vdd first_network
lp_a2 outp_a2 tiep_a2 1u
sp_a2 tiep_a2 sump_a2 release 0 release_switch
ln_a2 outn_a2 tien_a2 1u
sn_a2 tien_a2 sumn_a2 release 0 release_switch
vdp_a2 ip_a2 sumn_a2 dc 0 ac 0
idp_a2 0 ip_a2 dc 0 ac 0
vdn_a2 sump_a2 in_a2 dc 0 ac 0
idn_a2 in_a2 0 dc 0 ac 0
voff_a2 xa2.cmfb_on 0 0
vcp_a2 xa2.cmgate xa2.cmsense dc 0 ac 0
icp_a2 0 xa2.cmgate dc 0 ac 0
lhold_a2 xa2.cmgate closed_a2 1u
shold_a2 closed_a2 hold_a2 release 0 release_switch
vhold_a2 hold_a2 0 0.6

* OTA2 in the phase-1 network
xref_b1 refp_b1 refn_b1 vcm_b1 0 host_reference
xb1 vdd 0 ib_b1 en ip_b1 in_b1 outp_b1 outn_b1 vcm_b1 p1_1 p1b_1 p2_1 p2b_1 ota
xnet_b1 vdd 0 sump_b1 sumn_b1 outp_b1 outn_b1 vcm_b1 refp_b1 refn_b1 vcm_b1
+ vdd vdd 0 0 0 vdd 0 vdd second_network
lp_b1 outp_b1 tiep_b1 1u
sp_b1 tiep_b1 sump_b1 release 0 release_switch
ln_b1 outn_b1 tien_b1 1u
sn_b1 tien_b1 sumn_b1 release 0 release_switch
vdp_b1 ip_b1 sumn_b1 dc 0 ac 0
idp_b1 0 ip_b1 dc 0 ac 0
vdn_b1 sump_b1 in_b1 dc 0 ac 0
idn_b1 in_b1 0 dc 0 ac 0
voff_b1 xb1.cmfb_on 0 0
vcp_b1 xb1.cmgate xb1.cmsense dc 0 ac 0
icp_b1 0 xb1.cmgate dc 0 ac 0
lhold_b1 xb1.cmgate closed_b1 1u
shold_b1 closed_b1 hold_b1 release 0 release_switch
vhold_b1 hold_b1 0 0.6

* OTA2 in the phase-2 network
xref_b2 refp_b2 refn_b2 vcm_b2 0 host_reference
xb2 vdd 0 ib_b2 en ip_b2 in_b2 outp_b2 outn_b2 vcm_b2 p1_2 p1b_2 p2_2 p2b_2 ota
xnet_b2 vdd 0 sump_b2 sumn_b2 outp_b2 outn_b2 vcm_b2 refp_b2 refn_b2 vcm_b2
+ 0 0 vdd vdd vdd 0 0 vdd second_network
lp_b2 outp_b2 tiep_b2 1u
sp_b2 tiep_b2 sump_b2 release 0 release_switch
ln_b2 outn_b2 tien_b2 1u
sn_b2 tien_b2 sumn_b2 release 0 release_switch
vdp_b2 ip_b2 sumn_b2 dc 0 ac 0
idp_b2 0 ip_b2 dc 0 ac 0
vdn_b2 sump_b2 in_b2 dc 0 ac 0
idn_b2 in_b2 0 dc 0 ac 0
voff_b2 xb2.cmfb_on 0 0
vcp_b2 xb2.cmgate xb2.cmsense dc 0 ac 0
icp_b2 0 xb2.cmgate dc 0 ac 0
lhold_b2 xb2.cmgate closed_b2 1u
shold_b2 closed_b2 hold_b2 release 0 release_switch
vhold_b2 hold_b2 0 0.6

.control
set cases = ( a1 a2 b1 b2 )

* operating point with the cmfb node near its reference
save v(xa1.vbn) v(xa2.vbn) v(xb1.vbn) v(xb2.vbn)
op
foreach case $cases
  let reference = v(x{$case}.vbn)
  alter vhold_{$case} dc = $&reference
end

* short clocked run in which the dc ties let go and the cmfb sets its own charge,
* read 5 ns before the end of each network's own phase in the 16th cycle
save v(xa1.cmgate) v(xa2.cmgate) v(xb1.cmgate) v(xb2.cmgate) v(outp_a1) v(outn_a1) v(outp_a2) v(outn_a2) v(outp_b1) v(outn_b1) v(outp_b2) v(outn_b2) v(vcm_a1)
tran 1n 6.25u 0 5n
foreach case a1 b1
  meas tran hold_{$case} find v(x{$case}.cmgate) at=6.0497u
  meas tran outp_{$case} find v(outp_{$case}) at=6.0497u
  meas tran outn_{$case} find v(outn_{$case}) at=6.0497u
end
foreach case a2 b2
  meas tran hold_{$case} find v(x{$case}.cmgate) at=6.245u
  meas tran outp_{$case} find v(outp_{$case}) at=6.245u
  meas tran outn_{$case} find v(outn_{$case}) at=6.245u
end
meas tran common find v(vcm_a1) at=6.245u

* working values live in the const plot, so that every later plot sees them
set transient = $curplot
setplot const
let value = 0
let error = 0
let slope = 0
let step = 0
foreach case $cases
  let target_{$case} = ({$transient}.outp_{$case} + {$transient}.outn_{$case}) / 2
  let hold_{$case} = {$transient}.hold_{$case}
  let last_hold_{$case} = 0
  let last_error_{$case} = 0
  let output_cm_error_mv = 1000 * (target_{$case} - {$transient}.common)
  print output_cm_error_mv
end
setplot $transient

* each network held in its own phase for the loop gain, with inductors that vanish down to 1 Hz
foreach case $cases
  alter lp_{$case} = 1e9
  alter ln_{$case} = 1e9
  alter lhold_{$case} = 1e9
end
alter vp1_1 dc = $&rail
alter vp2b_1 dc = $&rail
alter vp1b_2 dc = $&rail
alter vp2_2 dc = $&rail
alter vp1b_1 dc = 0
alter vp2_1 dc = 0
alter vp1_2 dc = 0
alter vp2b_2 dc = 0

* the common-mode gain from the cmfb node is high, so its hold is trimmed by secant steps
* until each output common mode matches the transient
save all
foreach case $cases
  let value = hold_{$case}
  alter vhold_{$case} dc = $&value
end
op
foreach case $cases
  let last_hold_{$case} = hold_{$case}
  let last_error_{$case} = (v(outp_{$case}) + v(outn_{$case})) / 2 - target_{$case}
  let hold_{$case} = hold_{$case} + 1m
  let value = hold_{$case}
  alter vhold_{$case} dc = $&value
end
repeat 4
  op
  foreach case $cases
    let error = (v(outp_{$case}) + v(outn_{$case})) / 2 - target_{$case}
    let step = hold_{$case} - last_hold_{$case}
    if abs(error) gt 1u and abs(step) gt 1n
      let slope = (error - last_error_{$case}) / step
      let last_hold_{$case} = hold_{$case}
      let last_error_{$case} = error
      let hold_{$case} = hold_{$case} - error / slope
      let value = hold_{$case}
      alter vhold_{$case} dc = $&value
    end
  end
end
op
foreach case $cases
  let ac_point_cm_error_mv = 1000 * ((v(outp_{$case}) + v(outn_{$case})) / 2 - v(vcm_{$case}))
  print ac_point_cm_error_mv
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
  let cv = {$cm_voltage}.x{$case}.cmgate
  let ci = {$cm_voltage}.vcp_{$case}#branch
  let cvi = v(x{$case}.cmgate)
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

* dc gain of each OTA, the lower of its two networks
let gain_db = gain_a1[0]
if gain_a2[0] lt gain_db
  let gain_db = gain_a2[0]
end
print gain_db
let gain_db = gain_b1[0]
if gain_b2[0] lt gain_db
  let gain_db = gain_b2[0]
end
print gain_db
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


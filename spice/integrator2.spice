* second integrator: OTA2 around switches2 (C2s = 0.5 pF, C2d = 0.125 pF, Ci2 = 1.5 pF a side)

.subckt integrator2 vdd vss v1p v1n refp refn vcm ib en p1 p1b p1e p2 p2b p2p p2pb p2n p2nb
+ rst rstb outp outn

xamp vdd vss ib en sumn sump outp outn vcm p1 p1b p2 p2b rst cmgate cmgate ota
xswitch vdd vss v1p v1n refp refn vcm p1e p1 p1b p2 p2b p2p p2pb p2n p2nb rst rstb sump sumn outp outn
+ switches2

* wire load estimates
cwire_sump sump vss 10f
cwire_sumn sumn vss 10f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends

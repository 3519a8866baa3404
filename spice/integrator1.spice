* first integrator: OTA1 around switches1 (Cs1 = 1 pF, Ci1 = 8 pF a side)

.subckt integrator1 vdd vss inp inn refp refn vcm ib en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
+ p2 p2b p2p p2pb p2n p2nb rst rstb outp outn

* sump feeds outp through Ci1, so it is the amplifier's inverting input
xamp vdd vss ib en sumn sump outp outn vcm p1 p1b p2 p2b rst cmgate cmgate ota
xswitch vdd vss inp inn refp refn vcm p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb p2n p2nb
+ rst rstb sump sumn outp outn switches1
.ends

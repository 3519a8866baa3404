v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {20/0.35: about 3 kohm at vcm on ss_cold, cs1 still settles early in phase 1} 60 145 0 0 0.2 0.2 {}
T {40/0.35: nmos half of the phase-2 gate, conducts when the top plate kicks low} 360 145 0 0 0.2 0.2 {}
T {8/0.35: conducts the low half of 0.5 to 1.3 V} 660 145 0 0 0.2 0.2 {}
T {16/0.35: conducts the top half, gate under 1.4 kohm at ss_cold} 960 145 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 1260 145 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 1560 145 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 60 305 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 360 305 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 660 305 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 960 305 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 1260 305 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 1560 305 0 0 0.2 0.2 {}
T {4/0.35: reset only, speed not needed} 60 465 0 0 0.2 0.2 {}
T {8/0.35: keeps the reset on with the ota output high} 360 465 0 0 0.2 0.2 {}
T {cs1, 4 units of 11.03 x 11.03 um (250 fF), c0 plate on the top node} 60 785 0 0 0.2 0.2 {}
T {ci1, 32 units of 250 fF, c0 plate on the summing node} 60 945 0 0 0.2 0.2 {}
T {20/0.35: about 3 kohm at vcm on ss_cold, cs1 still settles early in phase 1} 60 2065 0 0 0.2 0.2 {}
T {40/0.35: nmos half of the phase-2 gate, conducts when the top plate kicks low} 360 2065 0 0 0.2 0.2 {}
T {8/0.35: conducts the low half of 0.5 to 1.3 V} 660 2065 0 0 0.2 0.2 {}
T {16/0.35: conducts the top half, gate under 1.4 kohm at ss_cold} 960 2065 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 1260 2065 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 1560 2065 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 60 2225 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 360 2225 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 660 2225 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 960 2225 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 1260 2225 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 1560 2225 0 0 0.2 0.2 {}
T {4/0.35: reset only, speed not needed} 60 2385 0 0 0.2 0.2 {}
T {8/0.35: keeps the reset on with the ota output high} 360 2385 0 0 0.2 0.2 {}
T {cs1, 4 units of 11.03 x 11.03 um (250 fF), c0 plate on the top node} 60 2705 0 0 0.2 0.2 {}
T {ci1, 32 units of 250 fF, c0 plate on the summing node} 60 2865 0 0 0.2 0.2 {}
T {40/0.35: area of Mtsp so the injections cancel, conducts when the top plate kicks high} 660 465 0 0 0.2 0.2 {}
T {40/0.35: as Mtspp} 660 2385 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=p1e}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=p1i}
C {devices/ipin.sym} -200 460 0 0 {name=p10 lab=p1ib}
C {devices/ipin.sym} -200 500 0 0 {name=p11 lab=p1sp}
C {devices/ipin.sym} -200 540 0 0 {name=p12 lab=p1spb}
C {devices/ipin.sym} -200 580 0 0 {name=p13 lab=p1sn}
C {devices/ipin.sym} -200 620 0 0 {name=p14 lab=p1snb}
C {devices/ipin.sym} -200 660 0 0 {name=p15 lab=p2}
C {devices/ipin.sym} -200 1100 0 0 {name=p26 lab=p2b}
C {devices/ipin.sym} -200 700 0 0 {name=p16 lab=p2p}
C {devices/ipin.sym} -200 740 0 0 {name=p17 lab=p2pb}
C {devices/ipin.sym} -200 780 0 0 {name=p18 lab=p2n}
C {devices/ipin.sym} -200 820 0 0 {name=p19 lab=p2nb}
C {devices/ipin.sym} -200 860 0 0 {name=p20 lab=rst}
C {devices/ipin.sym} -200 900 0 0 {name=p21 lab=rstb}
C {devices/iopin.sym} -200 940 0 0 {name=p22 lab=sump}
C {devices/iopin.sym} -200 980 0 0 {name=p23 lab=sumn}
C {devices/iopin.sym} -200 1020 0 0 {name=p24 lab=outp}
C {devices/iopin.sym} -200 1060 0 0 {name=p25 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=Mtvp
L=0.35
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=p1e}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Mtsp
L=0.35
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l5 lab=top_p}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=p2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l7 lab=sump}
C {devices/lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=Minpn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 0 1 {name=l9 lab=bottom_p}
C {devices/lab_pin.sym} 680 100 0 0 {name=l10 lab=p1i}
C {devices/lab_pin.sym} 720 130 0 1 {name=l11 lab=inp}
C {devices/lab_pin.sym} 720 100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Minpp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l13 lab=bottom_p}
C {devices/lab_pin.sym} 980 100 0 0 {name=l14 lab=p1ib}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l15 lab=inp}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=Mshpn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l17 lab=bottom_p}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l18 lab=p1sp}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l19 lab=refp}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=Mshpp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l21 lab=bottom_p}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=p1spb}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l23 lab=refp}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=Mslpn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 1 {name=l25 lab=bottom_p}
C {devices/lab_pin.sym} 80 260 0 0 {name=l26 lab=p1sn}
C {devices/lab_pin.sym} 120 290 0 1 {name=l27 lab=refn}
C {devices/lab_pin.sym} 120 260 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=Mslpp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 1 {name=l29 lab=bottom_p}
C {devices/lab_pin.sym} 380 260 0 0 {name=l30 lab=p1snb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=refn}
C {devices/lab_pin.sym} 420 260 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 260 0 0 {name=Mdhpn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l33 lab=bottom_p}
C {devices/lab_pin.sym} 680 260 0 0 {name=l34 lab=p2p}
C {devices/lab_pin.sym} 720 290 0 1 {name=l35 lab=refp}
C {devices/lab_pin.sym} 720 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 260 0 0 {name=Mdhpp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l37 lab=bottom_p}
C {devices/lab_pin.sym} 980 260 0 0 {name=l38 lab=p2pb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 lab=refp}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=Mdlpn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l41 lab=bottom_p}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l42 lab=p2n}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l43 lab=refn}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=Mdlpp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l45 lab=bottom_p}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 lab=p2nb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=refn}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 420 0 0 {name=Mrspn
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 390 0 1 {name=l49 lab=sump}
C {devices/lab_pin.sym} 80 420 0 0 {name=l50 lab=rst}
C {devices/lab_pin.sym} 120 450 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 120 420 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 420 0 0 {name=Mrspp
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 450 0 1 {name=l53 lab=sump}
C {devices/lab_pin.sym} 380 420 0 0 {name=l54 lab=rstb}
C {devices/lab_pin.sym} 420 390 0 1 {name=l55 lab=outp}
C {devices/lab_pin.sym} 420 420 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 740 0 0 {name=Csp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 710 0 0 {name=l57 lab=top_p}
C {devices/lab_pin.sym} 100 770 0 0 {name=l58 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 740 0 0 {name=Csp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 710 0 0 {name=l59 lab=top_p}
C {devices/lab_pin.sym} 400 770 0 0 {name=l60 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 740 0 0 {name=Csp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 710 0 0 {name=l61 lab=top_p}
C {devices/lab_pin.sym} 700 770 0 0 {name=l62 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 740 0 0 {name=Csp4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l63 lab=top_p}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l64 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=Cip1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l65 lab=sump}
C {devices/lab_pin.sym} 100 930 0 0 {name=l66 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=Cip2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l67 lab=sump}
C {devices/lab_pin.sym} 400 930 0 0 {name=l68 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=Cip3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l69 lab=sump}
C {devices/lab_pin.sym} 700 930 0 0 {name=l70 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=Cip4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l71 lab=sump}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l72 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=Cip5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l73 lab=sump}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l74 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=Cip6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l75 lab=sump}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l76 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1060 0 0 {name=Cip7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l77 lab=sump}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l78 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1060 0 0 {name=Cip8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l79 lab=sump}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l80 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1060 0 0 {name=Cip9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l81 lab=sump}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l82 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1060 0 0 {name=Cip10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l83 lab=sump}
C {devices/lab_pin.sym} 1000 1090 0 0 {name=l84 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1060 0 0 {name=Cip11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l85 lab=sump}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l86 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1060 0 0 {name=Cip12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l87 lab=sump}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l88 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1220 0 0 {name=Cip13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1190 0 0 {name=l89 lab=sump}
C {devices/lab_pin.sym} 100 1250 0 0 {name=l90 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1220 0 0 {name=Cip14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1190 0 0 {name=l91 lab=sump}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l92 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1220 0 0 {name=Cip15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1190 0 0 {name=l93 lab=sump}
C {devices/lab_pin.sym} 700 1250 0 0 {name=l94 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1220 0 0 {name=Cip16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l95 lab=sump}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l96 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1220 0 0 {name=Cip17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1190 0 0 {name=l97 lab=sump}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l98 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1220 0 0 {name=Cip18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1190 0 0 {name=l99 lab=sump}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l100 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1380 0 0 {name=Cip19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1350 0 0 {name=l101 lab=sump}
C {devices/lab_pin.sym} 100 1410 0 0 {name=l102 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1380 0 0 {name=Cip20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l103 lab=sump}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l104 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1380 0 0 {name=Cip21 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1350 0 0 {name=l105 lab=sump}
C {devices/lab_pin.sym} 700 1410 0 0 {name=l106 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1380 0 0 {name=Cip22 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l107 lab=sump}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l108 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1380 0 0 {name=Cip23 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1350 0 0 {name=l109 lab=sump}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l110 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1380 0 0 {name=Cip24 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l111 lab=sump}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l112 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1540 0 0 {name=Cip25 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l113 lab=sump}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l114 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1540 0 0 {name=Cip26 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l115 lab=sump}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l116 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1540 0 0 {name=Cip27 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1510 0 0 {name=l117 lab=sump}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l118 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1540 0 0 {name=Cip28 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l119 lab=sump}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l120 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1540 0 0 {name=Cip29 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1510 0 0 {name=l121 lab=sump}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l122 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1540 0 0 {name=Cip30 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1510 0 0 {name=l123 lab=sump}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l124 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1700 0 0 {name=Cip31 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l125 lab=sump}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l126 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1700 0 0 {name=Cip32 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l127 lab=sump}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l128 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2020 0 0 {name=Mtvn
L=0.35
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1990 0 1 {name=l129 lab=top_n}
C {devices/lab_pin.sym} 80 2020 0 0 {name=l130 lab=p1e}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l131 lab=vcm}
C {devices/lab_pin.sym} 120 2020 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2020 0 0 {name=Mtsn
L=0.35
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1990 0 1 {name=l133 lab=top_n}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l134 lab=p2}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l135 lab=sumn}
C {devices/lab_pin.sym} 420 2020 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2020 0 0 {name=Minnn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l137 lab=bottom_n}
C {devices/lab_pin.sym} 680 2020 0 0 {name=l138 lab=p1i}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l139 lab=inn}
C {devices/lab_pin.sym} 720 2020 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2020 0 0 {name=Minnp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l141 lab=bottom_n}
C {devices/lab_pin.sym} 980 2020 0 0 {name=l142 lab=p1ib}
C {devices/lab_pin.sym} 1020 1990 0 1 {name=l143 lab=inn}
C {devices/lab_pin.sym} 1020 2020 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2020 0 0 {name=Mshnn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1990 0 1 {name=l145 lab=bottom_n}
C {devices/lab_pin.sym} 1280 2020 0 0 {name=l146 lab=p1sp}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l147 lab=refn}
C {devices/lab_pin.sym} 1320 2020 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2020 0 0 {name=Mshnp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l149 lab=bottom_n}
C {devices/lab_pin.sym} 1580 2020 0 0 {name=l150 lab=p1spb}
C {devices/lab_pin.sym} 1620 1990 0 1 {name=l151 lab=refn}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2180 0 0 {name=Mslnn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l153 lab=bottom_n}
C {devices/lab_pin.sym} 80 2180 0 0 {name=l154 lab=p1sn}
C {devices/lab_pin.sym} 120 2210 0 1 {name=l155 lab=refp}
C {devices/lab_pin.sym} 120 2180 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2180 0 0 {name=Mslnp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l157 lab=bottom_n}
C {devices/lab_pin.sym} 380 2180 0 0 {name=l158 lab=p1snb}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l159 lab=refp}
C {devices/lab_pin.sym} 420 2180 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2180 0 0 {name=Mdhnn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2150 0 1 {name=l161 lab=bottom_n}
C {devices/lab_pin.sym} 680 2180 0 0 {name=l162 lab=p2p}
C {devices/lab_pin.sym} 720 2210 0 1 {name=l163 lab=refn}
C {devices/lab_pin.sym} 720 2180 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2180 0 0 {name=Mdhnp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2210 0 1 {name=l165 lab=bottom_n}
C {devices/lab_pin.sym} 980 2180 0 0 {name=l166 lab=p2pb}
C {devices/lab_pin.sym} 1020 2150 0 1 {name=l167 lab=refn}
C {devices/lab_pin.sym} 1020 2180 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2180 0 0 {name=Mdlnn
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2150 0 1 {name=l169 lab=bottom_n}
C {devices/lab_pin.sym} 1280 2180 0 0 {name=l170 lab=p2n}
C {devices/lab_pin.sym} 1320 2210 0 1 {name=l171 lab=refp}
C {devices/lab_pin.sym} 1320 2180 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2180 0 0 {name=Mdlnp
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l173 lab=bottom_n}
C {devices/lab_pin.sym} 1580 2180 0 0 {name=l174 lab=p2nb}
C {devices/lab_pin.sym} 1620 2150 0 1 {name=l175 lab=refp}
C {devices/lab_pin.sym} 1620 2180 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2340 0 0 {name=Mrsnn
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l177 lab=sumn}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l178 lab=rst}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l179 lab=outn}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2340 0 0 {name=Mrsnp
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l181 lab=sumn}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l182 lab=rstb}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l183 lab=outn}
C {devices/lab_pin.sym} 420 2340 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2660 0 0 {name=Csn1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2630 0 0 {name=l185 lab=top_n}
C {devices/lab_pin.sym} 100 2690 0 0 {name=l186 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2660 0 0 {name=Csn2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l187 lab=top_n}
C {devices/lab_pin.sym} 400 2690 0 0 {name=l188 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2660 0 0 {name=Csn3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2630 0 0 {name=l189 lab=top_n}
C {devices/lab_pin.sym} 700 2690 0 0 {name=l190 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2660 0 0 {name=Csn4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l191 lab=top_n}
C {devices/lab_pin.sym} 1000 2690 0 0 {name=l192 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2820 0 0 {name=Cin1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2790 0 0 {name=l193 lab=sumn}
C {devices/lab_pin.sym} 100 2850 0 0 {name=l194 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2820 0 0 {name=Cin2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2790 0 0 {name=l195 lab=sumn}
C {devices/lab_pin.sym} 400 2850 0 0 {name=l196 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2820 0 0 {name=Cin3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2790 0 0 {name=l197 lab=sumn}
C {devices/lab_pin.sym} 700 2850 0 0 {name=l198 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2820 0 0 {name=Cin4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2790 0 0 {name=l199 lab=sumn}
C {devices/lab_pin.sym} 1000 2850 0 0 {name=l200 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2820 0 0 {name=Cin5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2790 0 0 {name=l201 lab=sumn}
C {devices/lab_pin.sym} 1300 2850 0 0 {name=l202 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2820 0 0 {name=Cin6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2790 0 0 {name=l203 lab=sumn}
C {devices/lab_pin.sym} 1600 2850 0 0 {name=l204 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2980 0 0 {name=Cin7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2950 0 0 {name=l205 lab=sumn}
C {devices/lab_pin.sym} 100 3010 0 0 {name=l206 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2980 0 0 {name=Cin8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2950 0 0 {name=l207 lab=sumn}
C {devices/lab_pin.sym} 400 3010 0 0 {name=l208 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2980 0 0 {name=Cin9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2950 0 0 {name=l209 lab=sumn}
C {devices/lab_pin.sym} 700 3010 0 0 {name=l210 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2980 0 0 {name=Cin10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2950 0 0 {name=l211 lab=sumn}
C {devices/lab_pin.sym} 1000 3010 0 0 {name=l212 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2980 0 0 {name=Cin11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2950 0 0 {name=l213 lab=sumn}
C {devices/lab_pin.sym} 1300 3010 0 0 {name=l214 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2980 0 0 {name=Cin12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2950 0 0 {name=l215 lab=sumn}
C {devices/lab_pin.sym} 1600 3010 0 0 {name=l216 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3140 0 0 {name=Cin13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3110 0 0 {name=l217 lab=sumn}
C {devices/lab_pin.sym} 100 3170 0 0 {name=l218 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3140 0 0 {name=Cin14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3110 0 0 {name=l219 lab=sumn}
C {devices/lab_pin.sym} 400 3170 0 0 {name=l220 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3140 0 0 {name=Cin15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3110 0 0 {name=l221 lab=sumn}
C {devices/lab_pin.sym} 700 3170 0 0 {name=l222 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3140 0 0 {name=Cin16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3110 0 0 {name=l223 lab=sumn}
C {devices/lab_pin.sym} 1000 3170 0 0 {name=l224 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3140 0 0 {name=Cin17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3110 0 0 {name=l225 lab=sumn}
C {devices/lab_pin.sym} 1300 3170 0 0 {name=l226 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3140 0 0 {name=Cin18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3110 0 0 {name=l227 lab=sumn}
C {devices/lab_pin.sym} 1600 3170 0 0 {name=l228 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3300 0 0 {name=Cin19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3270 0 0 {name=l229 lab=sumn}
C {devices/lab_pin.sym} 100 3330 0 0 {name=l230 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3300 0 0 {name=Cin20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l231 lab=sumn}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l232 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3300 0 0 {name=Cin21 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3270 0 0 {name=l233 lab=sumn}
C {devices/lab_pin.sym} 700 3330 0 0 {name=l234 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3300 0 0 {name=Cin22 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3270 0 0 {name=l235 lab=sumn}
C {devices/lab_pin.sym} 1000 3330 0 0 {name=l236 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3300 0 0 {name=Cin23 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3270 0 0 {name=l237 lab=sumn}
C {devices/lab_pin.sym} 1300 3330 0 0 {name=l238 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3300 0 0 {name=Cin24 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3270 0 0 {name=l239 lab=sumn}
C {devices/lab_pin.sym} 1600 3330 0 0 {name=l240 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3460 0 0 {name=Cin25 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3430 0 0 {name=l241 lab=sumn}
C {devices/lab_pin.sym} 100 3490 0 0 {name=l242 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3460 0 0 {name=Cin26 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3430 0 0 {name=l243 lab=sumn}
C {devices/lab_pin.sym} 400 3490 0 0 {name=l244 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3460 0 0 {name=Cin27 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3430 0 0 {name=l245 lab=sumn}
C {devices/lab_pin.sym} 700 3490 0 0 {name=l246 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3460 0 0 {name=Cin28 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3430 0 0 {name=l247 lab=sumn}
C {devices/lab_pin.sym} 1000 3490 0 0 {name=l248 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3460 0 0 {name=Cin29 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3430 0 0 {name=l249 lab=sumn}
C {devices/lab_pin.sym} 1300 3490 0 0 {name=l250 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3460 0 0 {name=Cin30 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3430 0 0 {name=l251 lab=sumn}
C {devices/lab_pin.sym} 1600 3490 0 0 {name=l252 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3620 0 0 {name=Cin31 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3590 0 0 {name=l253 lab=sumn}
C {devices/lab_pin.sym} 100 3650 0 0 {name=l254 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3620 0 0 {name=Cin32 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3590 0 0 {name=l255 lab=sumn}
C {devices/lab_pin.sym} 400 3650 0 0 {name=l256 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 420 0 0 {name=Mtspp
L=0.35
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 450 0 1 {name=l257 lab=top_p}
C {devices/lab_pin.sym} 680 420 0 0 {name=l258 lab=p2b}
C {devices/lab_pin.sym} 720 390 0 1 {name=l259 lab=sump}
C {devices/lab_pin.sym} 720 420 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2340 0 0 {name=Mtsnp
L=0.35
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l261 lab=top_n}
C {devices/lab_pin.sym} 680 2340 0 0 {name=l262 lab=p2b}
C {devices/lab_pin.sym} 720 2310 0 1 {name=l263 lab=sumn}
C {devices/lab_pin.sym} 720 2340 0 1 {name=l264 lab=vdd}

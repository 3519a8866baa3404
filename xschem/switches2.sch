v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {20/0.35: about 3 kohm at vcm on ss_cold, 0.6 pF settles in 2 ns} 60 145 0 0 0.2 0.2 {}
T {20/0.35: half the first-stage switch for 0.6 pF} 360 145 0 0 0.2 0.2 {}
T {8/0.35: conducts the low half of 0.5 to 1.3 V} 660 145 0 0 0.2 0.2 {}
T {16/0.35: conducts the top half, gate under 1.4 kohm at ss_cold} 960 145 0 0 0.2 0.2 {}
T {20/0.35: returns the c2s bottom plate to vcm} 1260 145 0 0 0.2 0.2 {}
T {5/0.35: c2d is a single unit} 1560 145 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 60 305 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 360 305 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 660 305 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 960 305 0 0 0.2 0.2 {}
T {4/0.35: reset only, speed not needed} 1260 305 0 0 0.2 0.2 {}
T {8/0.35: keeps the reset on with the ota output high} 1560 305 0 0 0.2 0.2 {}
T {c2s, 4 units of 7.755 x 7.755 um (125 fF), c0 plate on the top node} 60 625 0 0 0.2 0.2 {}
T {c2d, one 125 fF unit} 1260 625 0 0 0.2 0.2 {}
T {ci2, 12 units of 125 fF, c0 plate on the summing node} 60 785 0 0 0.2 0.2 {}
T {20/0.35: about 3 kohm at vcm on ss_cold, 0.6 pF settles in 2 ns} 60 1265 0 0 0.2 0.2 {}
T {20/0.35: half the first-stage switch for 0.6 pF} 360 1265 0 0 0.2 0.2 {}
T {8/0.35: conducts the low half of 0.5 to 1.3 V} 660 1265 0 0 0.2 0.2 {}
T {16/0.35: conducts the top half, gate under 1.4 kohm at ss_cold} 960 1265 0 0 0.2 0.2 {}
T {20/0.35: returns the c2s bottom plate to vcm} 1260 1265 0 0 0.2 0.2 {}
T {5/0.35: c2d is a single unit} 1560 1265 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 60 1425 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 360 1425 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} 660 1425 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} 960 1425 0 0 0.2 0.2 {}
T {4/0.35: reset only, speed not needed} 1260 1425 0 0 0.2 0.2 {}
T {8/0.35: keeps the reset on with the ota output high} 1560 1425 0 0 0.2 0.2 {}
T {c2s, 4 units of 7.755 x 7.755 um (125 fF), c0 plate on the top node} 60 1745 0 0 0.2 0.2 {}
T {c2d, one 125 fF unit} 1260 1745 0 0 0.2 0.2 {}
T {ci2, 12 units of 125 fF, c0 plate on the summing node} 60 1905 0 0 0.2 0.2 {}
T {20/0.35: area of Mtsp so the injections cancel, conducts when the top plate kicks high} 60 465 0 0 0.2 0.2 {}
T {20/0.35: as Mtspp} 60 1585 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=v1p}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=v1n}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=p1e}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -200 460 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -200 500 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -200 940 0 0 {name=p22 lab=p2b}
C {devices/ipin.sym} -200 540 0 0 {name=p12 lab=p2p}
C {devices/ipin.sym} -200 580 0 0 {name=p13 lab=p2pb}
C {devices/ipin.sym} -200 620 0 0 {name=p14 lab=p2n}
C {devices/ipin.sym} -200 660 0 0 {name=p15 lab=p2nb}
C {devices/ipin.sym} -200 700 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} -200 740 0 0 {name=p17 lab=rstb}
C {devices/iopin.sym} -200 780 0 0 {name=p18 lab=sump}
C {devices/iopin.sym} -200 820 0 0 {name=p19 lab=sumn}
C {devices/iopin.sym} -200 860 0 0 {name=p20 lab=outp}
C {devices/iopin.sym} -200 900 0 0 {name=p21 lab=outn}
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l5 lab=top_p}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=p2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l7 lab=sump}
C {devices/lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=Mv1pn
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l9 lab=sample_p}
C {devices/lab_pin.sym} 680 100 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l11 lab=v1p}
C {devices/lab_pin.sym} 720 100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Mv1pp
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
C {devices/lab_pin.sym} 1020 130 0 1 {name=l13 lab=sample_p}
C {devices/lab_pin.sym} 980 100 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l15 lab=v1p}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=Msvp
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
C {devices/lab_pin.sym} 1320 70 0 1 {name=l17 lab=sample_p}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=Mdvp
L=0.35
W=5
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
C {devices/lab_pin.sym} 1620 70 0 1 {name=l21 lab=dac_p}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=Mdhpn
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l25 lab=dac_p}
C {devices/lab_pin.sym} 80 260 0 0 {name=l26 lab=p2p}
C {devices/lab_pin.sym} 120 290 0 1 {name=l27 lab=refp}
C {devices/lab_pin.sym} 120 260 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=Mdhpp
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
C {devices/lab_pin.sym} 420 290 0 1 {name=l29 lab=dac_p}
C {devices/lab_pin.sym} 380 260 0 0 {name=l30 lab=p2pb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=refp}
C {devices/lab_pin.sym} 420 260 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 260 0 0 {name=Mdlpn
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
C {devices/lab_pin.sym} 720 230 0 1 {name=l33 lab=dac_p}
C {devices/lab_pin.sym} 680 260 0 0 {name=l34 lab=p2n}
C {devices/lab_pin.sym} 720 290 0 1 {name=l35 lab=refn}
C {devices/lab_pin.sym} 720 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 260 0 0 {name=Mdlpp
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
C {devices/lab_pin.sym} 1020 290 0 1 {name=l37 lab=dac_p}
C {devices/lab_pin.sym} 980 260 0 0 {name=l38 lab=p2nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 lab=refn}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=Mrspn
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
C {devices/lab_pin.sym} 1320 230 0 1 {name=l41 lab=sump}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=Mrspp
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
C {devices/lab_pin.sym} 1620 290 0 1 {name=l45 lab=sump}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 lab=rstb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 580 0 0 {name=Csp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 550 0 0 {name=l49 lab=top_p}
C {devices/lab_pin.sym} 100 610 0 0 {name=l50 lab=sample_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 580 0 0 {name=Csp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 550 0 0 {name=l51 lab=top_p}
C {devices/lab_pin.sym} 400 610 0 0 {name=l52 lab=sample_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 580 0 0 {name=Csp3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 0 {name=l53 lab=top_p}
C {devices/lab_pin.sym} 700 610 0 0 {name=l54 lab=sample_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 580 0 0 {name=Csp4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l55 lab=top_p}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l56 lab=sample_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 580 0 0 {name=Cdp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l57 lab=top_p}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l58 lab=dac_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 740 0 0 {name=Cip1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 710 0 0 {name=l59 lab=sump}
C {devices/lab_pin.sym} 100 770 0 0 {name=l60 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 740 0 0 {name=Cip2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 710 0 0 {name=l61 lab=sump}
C {devices/lab_pin.sym} 400 770 0 0 {name=l62 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 740 0 0 {name=Cip3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 710 0 0 {name=l63 lab=sump}
C {devices/lab_pin.sym} 700 770 0 0 {name=l64 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 740 0 0 {name=Cip4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l65 lab=sump}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l66 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 740 0 0 {name=Cip5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l67 lab=sump}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l68 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 740 0 0 {name=Cip6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 710 0 0 {name=l69 lab=sump}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l70 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=Cip7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l71 lab=sump}
C {devices/lab_pin.sym} 100 930 0 0 {name=l72 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=Cip8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l73 lab=sump}
C {devices/lab_pin.sym} 400 930 0 0 {name=l74 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=Cip9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 0 {name=l75 lab=sump}
C {devices/lab_pin.sym} 700 930 0 0 {name=l76 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=Cip10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l77 lab=sump}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l78 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=Cip11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l79 lab=sump}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l80 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=Cip12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l81 lab=sump}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l82 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1220 0 0 {name=Mtvn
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
C {devices/lab_pin.sym} 120 1190 0 1 {name=l83 lab=top_n}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l84 lab=p1e}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1220 0 0 {name=Mtsn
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
C {devices/lab_pin.sym} 420 1190 0 1 {name=l87 lab=top_n}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l88 lab=p2}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l89 lab=sumn}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1220 0 0 {name=Mv1nn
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
C {devices/lab_pin.sym} 720 1190 0 1 {name=l91 lab=sample_n}
C {devices/lab_pin.sym} 680 1220 0 0 {name=l92 lab=p1}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l93 lab=v1n}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1220 0 0 {name=Mv1np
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
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l95 lab=sample_n}
C {devices/lab_pin.sym} 980 1220 0 0 {name=l96 lab=p1b}
C {devices/lab_pin.sym} 1020 1190 0 1 {name=l97 lab=v1n}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1220 0 0 {name=Msvn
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
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l99 lab=sample_n}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l100 lab=p2}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1220 0 0 {name=Mdvn
L=0.35
W=5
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
C {devices/lab_pin.sym} 1620 1190 0 1 {name=l103 lab=dac_n}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l104 lab=p1}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1380 0 0 {name=Mdhnn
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
C {devices/lab_pin.sym} 120 1350 0 1 {name=l107 lab=dac_n}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l108 lab=p2p}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l109 lab=refn}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1380 0 0 {name=Mdhnp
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
C {devices/lab_pin.sym} 420 1410 0 1 {name=l111 lab=dac_n}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l112 lab=p2pb}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l113 lab=refn}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1380 0 0 {name=Mdlnn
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
C {devices/lab_pin.sym} 720 1350 0 1 {name=l115 lab=dac_n}
C {devices/lab_pin.sym} 680 1380 0 0 {name=l116 lab=p2n}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l117 lab=refp}
C {devices/lab_pin.sym} 720 1380 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1380 0 0 {name=Mdlnp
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
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l119 lab=dac_n}
C {devices/lab_pin.sym} 980 1380 0 0 {name=l120 lab=p2nb}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l121 lab=refp}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1380 0 0 {name=Mrsnn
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
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l123 lab=sumn}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l124 lab=rst}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l125 lab=outn}
C {devices/lab_pin.sym} 1320 1380 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1380 0 0 {name=Mrsnp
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
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l127 lab=sumn}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l128 lab=rstb}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l129 lab=outn}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1700 0 0 {name=Csn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l131 lab=top_n}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l132 lab=sample_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1700 0 0 {name=Csn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l133 lab=top_n}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l134 lab=sample_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1700 0 0 {name=Csn3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l135 lab=top_n}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l136 lab=sample_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1700 0 0 {name=Csn4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l137 lab=top_n}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l138 lab=sample_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1700 0 0 {name=Cdn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1670 0 0 {name=l139 lab=top_n}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l140 lab=dac_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1860 0 0 {name=Cin1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l141 lab=sumn}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l142 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1860 0 0 {name=Cin2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l143 lab=sumn}
C {devices/lab_pin.sym} 400 1890 0 0 {name=l144 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1860 0 0 {name=Cin3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l145 lab=sumn}
C {devices/lab_pin.sym} 700 1890 0 0 {name=l146 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1860 0 0 {name=Cin4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l147 lab=sumn}
C {devices/lab_pin.sym} 1000 1890 0 0 {name=l148 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1860 0 0 {name=Cin5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l149 lab=sumn}
C {devices/lab_pin.sym} 1300 1890 0 0 {name=l150 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1860 0 0 {name=Cin6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l151 lab=sumn}
C {devices/lab_pin.sym} 1600 1890 0 0 {name=l152 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2020 0 0 {name=Cin7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1990 0 0 {name=l153 lab=sumn}
C {devices/lab_pin.sym} 100 2050 0 0 {name=l154 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2020 0 0 {name=Cin8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1990 0 0 {name=l155 lab=sumn}
C {devices/lab_pin.sym} 400 2050 0 0 {name=l156 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2020 0 0 {name=Cin9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1990 0 0 {name=l157 lab=sumn}
C {devices/lab_pin.sym} 700 2050 0 0 {name=l158 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2020 0 0 {name=Cin10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1990 0 0 {name=l159 lab=sumn}
C {devices/lab_pin.sym} 1000 2050 0 0 {name=l160 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2020 0 0 {name=Cin11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1990 0 0 {name=l161 lab=sumn}
C {devices/lab_pin.sym} 1300 2050 0 0 {name=l162 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2020 0 0 {name=Cin12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1990 0 0 {name=l163 lab=sumn}
C {devices/lab_pin.sym} 1600 2050 0 0 {name=l164 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 420 0 0 {name=Mtspp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 450 0 1 {name=l165 lab=top_p}
C {devices/lab_pin.sym} 80 420 0 0 {name=l166 lab=p2b}
C {devices/lab_pin.sym} 120 390 0 1 {name=l167 lab=sump}
C {devices/lab_pin.sym} 120 420 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1540 0 0 {name=Mtsnp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l169 lab=top_n}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l170 lab=p2b}
C {devices/lab_pin.sym} 120 1510 0 1 {name=l171 lab=sumn}
C {devices/lab_pin.sym} 120 1540 0 1 {name=l172 lab=vdd}

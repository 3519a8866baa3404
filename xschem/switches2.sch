v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {8/0.35: conducts the low} -2720 -262 0 0 0.2 0.2 {}
T {half of 0.5 to 1.3 V} -2720 -248 0 0 0.2 0.2 {}
T {16/0.35: conducts the top half,} -2460 -262 0 0 0.2 0.2 {}
T {gate under 1.4 kohm} -2460 -248 0 0 0.2 0.2 {}
T {at ss_cold} -2460 -234 0 0 0.2 0.2 {}
T {20/0.35: returns the c2s} -2720 -112 0 0 0.2 0.2 {}
T {bottom plate to vcm} -2720 -98 0 0 0.2 0.2 {}
T {c2s, 4 units of 7.755 x 7.755 um} -2180 -310 0 0 0.2 0.2 {}
T {(125 fF), c0 plate on the top node} -2180 -296 0 0 0.2 0.2 {}
T {5/0.35: c2d is a single unit} -2720 188 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} -2720 338 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} -2460 338 0 0 0.2 0.2 {}
T {8/0.35: as the input gate} -2720 488 0 0 0.2 0.2 {}
T {16/0.35: as the input gate} -2460 488 0 0 0.2 0.2 {}
T {c2d, one 125 fF unit} -2180 140 0 0 0.2 0.2 {}
T {20/0.35: about 3 kohm at vcm} -1390 -262 0 0 0.2 0.2 {}
T {on ss_cold, 0.6 pF settles} -1390 -248 0 0 0.2 0.2 {}
T {in 2 ns} -1390 -234 0 0 0.2 0.2 {}
T {20/0.35: half the first-stage} -1390 -62 0 0 0.2 0.2 {}
T {switch for 0.6 pF} -1390 -48 0 0 0.2 0.2 {}
T {20/0.35: area of Mtsp so the} -1130 -62 0 0 0.2 0.2 {}
T {injections cancel, conducts} -1130 -48 0 0 0.2 0.2 {}
T {when the top plate kicks high} -1130 -34 0 0 0.2 0.2 {}
T {ci2, 12 units of 125 fF, c0 plate} -810 -10 0 0 0.2 0.2 {}
T {on the summing node} -810 4 0 0 0.2 0.2 {}
T {4/0.35: reset only,} -830 188 0 0 0.2 0.2 {}
T {speed not needed} -830 202 0 0 0.2 0.2 {}
T {8/0.35: keeps the reset on} -570 188 0 0 0.2 0.2 {}
T {with the ota output high} -570 202 0 0 0.2 0.2 {}
T {8/0.35: as Mv1pn} 2720 -262 0 1 0.2 0.2 {}
T {16/0.35: as Mv1pp} 2460 -262 0 1 0.2 0.2 {}
T {20/0.35: as Msvp} 2720 -112 0 1 0.2 0.2 {}
T {c2s, 4 units of 7.755 x 7.755 um} 2180 -310 0 1 0.2 0.2 {}
T {(125 fF), c0 plate on the top node} 2180 -296 0 1 0.2 0.2 {}
T {5/0.35: as Mdvp} 2720 188 0 1 0.2 0.2 {}
T {8/0.35: as Mdhpn} 2720 338 0 1 0.2 0.2 {}
T {16/0.35: as Mdhpp} 2460 338 0 1 0.2 0.2 {}
T {8/0.35: as Mdlpn} 2720 488 0 1 0.2 0.2 {}
T {16/0.35: as Mdlpp} 2460 488 0 1 0.2 0.2 {}
T {c2d, one 125 fF unit} 2180 140 0 1 0.2 0.2 {}
T {20/0.35: as Mtvp} 1390 -262 0 1 0.2 0.2 {}
T {20/0.35: as Mtsp} 1390 -62 0 1 0.2 0.2 {}
T {20/0.35: as Mtspp} 1130 -62 0 1 0.2 0.2 {}
T {ci2, 12 units of 125 fF, c0 plate} 810 -10 0 1 0.2 0.2 {}
T {on the summing node} 810 4 0 1 0.2 0.2 {}
T {4/0.35: as Mrspn} 830 188 0 1 0.2 0.2 {}
T {8/0.35: as Mrspp} 570 188 0 1 0.2 0.2 {}
N -2680 -300 -2610 -300 {lab=vss}
N -2420 -300 -2350 -300 {lab=vdd}
N -2680 -330 -2420 -330 {lab=sample_p}
N -2680 -270 -2420 -270 {lab=v1p}
N -2420 -330 -2260 -330 {lab=sample_p}
N -2680 -270 -2760 -270 {lab=v1p}
N -2680 -150 -2610 -150 {lab=vss}
N -2680 -180 -2470 -180 {lab=sample_p}
N -2680 -120 -2760 -120 {lab=vcm}
N -2260 -330 -2260 -180 {lab=sample_p}
N -2140 -350 -2140 -330 {lab=sample_p}
N -2140 -410 -2140 -430 {lab=top_p}
N -1970 -350 -1970 -330 {lab=sample_p}
N -1970 -410 -1970 -430 {lab=top_p}
N -1800 -350 -1800 -330 {lab=sample_p}
N -1800 -410 -1800 -430 {lab=top_p}
N -1630 -350 -1630 -330 {lab=sample_p}
N -1630 -410 -1630 -430 {lab=top_p}
N -2260 -330 -2140 -330 {lab=sample_p}
N -2140 -430 -1970 -430 {lab=top_p}
N -2680 150 -2610 150 {lab=vss}
N -2680 120 -2470 120 {lab=dac_p}
N -2680 180 -2760 180 {lab=vcm}
N -2680 300 -2610 300 {lab=vss}
N -2420 300 -2350 300 {lab=vdd}
N -2680 270 -2420 270 {lab=dac_p}
N -2680 330 -2420 330 {lab=refp}
N -2420 270 -2260 270 {lab=dac_p}
N -2680 330 -2760 330 {lab=refp}
N -2680 450 -2610 450 {lab=vss}
N -2420 450 -2350 450 {lab=vdd}
N -2680 420 -2420 420 {lab=dac_p}
N -2680 480 -2420 480 {lab=refn}
N -2420 420 -2260 420 {lab=dac_p}
N -2680 480 -2760 480 {lab=refn}
N -2260 120 -2260 270 {lab=dac_p}
N -2140 100 -2140 120 {lab=dac_p}
N -2140 40 -2140 20 {lab=top_p}
N -2260 120 -2140 120 {lab=dac_p}
N -2140 20 -1820 20 {lab=top_p}
N -1350 -300 -1280 -300 {lab=vss}
N -1490 -330 -1350 -330 {lab=top_p}
N -1350 -270 -1430 -270 {lab=vcm}
N -1350 -100 -1280 -100 {lab=vss}
N -1090 -100 -1020 -100 {lab=vdd}
N -1350 -130 -1090 -130 {lab=top_p}
N -1350 -70 -1090 -70 {lab=sump}
N -1490 -130 -1350 -130 {lab=top_p}
N -1090 -70 -930 -70 {lab=sump}
N -1490 -430 -1490 -330 {lab=top_p}
N -810 -350 -810 -330 {lab=outp}
N -810 -410 -810 -430 {lab=sump}
N -640 -350 -640 -330 {lab=outp}
N -640 -410 -640 -430 {lab=sump}
N -470 -350 -470 -330 {lab=outp}
N -470 -410 -470 -430 {lab=sump}
N -300 -350 -300 -330 {lab=outp}
N -300 -410 -300 -430 {lab=sump}
N -930 -430 -810 -430 {lab=sump}
N -810 -330 -640 -330 {lab=outp}
N -810 -200 -810 -180 {lab=outp}
N -810 -260 -810 -280 {lab=sump}
N -640 -200 -640 -180 {lab=outp}
N -640 -260 -640 -280 {lab=sump}
N -470 -200 -470 -180 {lab=outp}
N -470 -260 -470 -280 {lab=sump}
N -300 -200 -300 -180 {lab=outp}
N -300 -260 -300 -280 {lab=sump}
N -930 -280 -810 -280 {lab=sump}
N -810 -180 -640 -180 {lab=outp}
N -810 -50 -810 -30 {lab=outp}
N -810 -110 -810 -130 {lab=sump}
N -640 -50 -640 -30 {lab=outp}
N -640 -110 -640 -130 {lab=sump}
N -470 -50 -470 -30 {lab=outp}
N -470 -110 -470 -130 {lab=sump}
N -300 -50 -300 -30 {lab=outp}
N -300 -110 -300 -130 {lab=sump}
N -930 -130 -810 -130 {lab=sump}
N -810 -30 -640 -30 {lab=outp}
N -790 150 -720 150 {lab=vss}
N -530 150 -460 150 {lab=vdd}
N -790 120 -530 120 {lab=sump}
N -790 180 -530 180 {lab=outp}
N -930 120 -790 120 {lab=sump}
N -530 180 -160 180 {lab=outp}
N -930 -500 -930 -430 {lab=sump}
N -160 -330 -160 -180 {lab=outp}
N 2680 -300 2610 -300 {lab=vss}
N 2420 -300 2350 -300 {lab=vdd}
N 2680 -330 2420 -330 {lab=sample_n}
N 2680 -270 2420 -270 {lab=v1n}
N 2420 -330 2260 -330 {lab=sample_n}
N 2680 -270 2760 -270 {lab=v1n}
N 2680 -150 2610 -150 {lab=vss}
N 2680 -180 2470 -180 {lab=sample_n}
N 2680 -120 2760 -120 {lab=vcm}
N 2260 -330 2260 -180 {lab=sample_n}
N 2140 -350 2140 -330 {lab=sample_n}
N 2140 -410 2140 -430 {lab=top_n}
N 1970 -350 1970 -330 {lab=sample_n}
N 1970 -410 1970 -430 {lab=top_n}
N 1800 -350 1800 -330 {lab=sample_n}
N 1800 -410 1800 -430 {lab=top_n}
N 1630 -350 1630 -330 {lab=sample_n}
N 1630 -410 1630 -430 {lab=top_n}
N 2260 -330 2140 -330 {lab=sample_n}
N 2140 -430 1970 -430 {lab=top_n}
N 2680 150 2610 150 {lab=vss}
N 2680 120 2470 120 {lab=dac_n}
N 2680 180 2760 180 {lab=vcm}
N 2680 300 2610 300 {lab=vss}
N 2420 300 2350 300 {lab=vdd}
N 2680 270 2420 270 {lab=dac_n}
N 2680 330 2420 330 {lab=refn}
N 2420 270 2260 270 {lab=dac_n}
N 2680 330 2760 330 {lab=refn}
N 2680 450 2610 450 {lab=vss}
N 2420 450 2350 450 {lab=vdd}
N 2680 420 2420 420 {lab=dac_n}
N 2680 480 2420 480 {lab=refp}
N 2420 420 2260 420 {lab=dac_n}
N 2680 480 2760 480 {lab=refp}
N 2260 120 2260 270 {lab=dac_n}
N 2140 100 2140 120 {lab=dac_n}
N 2140 40 2140 20 {lab=top_n}
N 2260 120 2140 120 {lab=dac_n}
N 2140 20 1820 20 {lab=top_n}
N 1350 -300 1280 -300 {lab=vss}
N 1490 -330 1350 -330 {lab=top_n}
N 1350 -270 1430 -270 {lab=vcm}
N 1350 -100 1280 -100 {lab=vss}
N 1090 -100 1020 -100 {lab=vdd}
N 1350 -130 1090 -130 {lab=top_n}
N 1350 -70 1090 -70 {lab=sumn}
N 1490 -130 1350 -130 {lab=top_n}
N 1090 -70 930 -70 {lab=sumn}
N 1490 -430 1490 -330 {lab=top_n}
N 810 -350 810 -330 {lab=outn}
N 810 -410 810 -430 {lab=sumn}
N 640 -350 640 -330 {lab=outn}
N 640 -410 640 -430 {lab=sumn}
N 470 -350 470 -330 {lab=outn}
N 470 -410 470 -430 {lab=sumn}
N 300 -350 300 -330 {lab=outn}
N 300 -410 300 -430 {lab=sumn}
N 930 -430 810 -430 {lab=sumn}
N 810 -330 640 -330 {lab=outn}
N 810 -200 810 -180 {lab=outn}
N 810 -260 810 -280 {lab=sumn}
N 640 -200 640 -180 {lab=outn}
N 640 -260 640 -280 {lab=sumn}
N 470 -200 470 -180 {lab=outn}
N 470 -260 470 -280 {lab=sumn}
N 300 -200 300 -180 {lab=outn}
N 300 -260 300 -280 {lab=sumn}
N 930 -280 810 -280 {lab=sumn}
N 810 -180 640 -180 {lab=outn}
N 810 -50 810 -30 {lab=outn}
N 810 -110 810 -130 {lab=sumn}
N 640 -50 640 -30 {lab=outn}
N 640 -110 640 -130 {lab=sumn}
N 470 -50 470 -30 {lab=outn}
N 470 -110 470 -130 {lab=sumn}
N 300 -50 300 -30 {lab=outn}
N 300 -110 300 -130 {lab=sumn}
N 930 -130 810 -130 {lab=sumn}
N 810 -30 640 -30 {lab=outn}
N 790 150 720 150 {lab=vss}
N 530 150 460 150 {lab=vdd}
N 790 120 530 120 {lab=sumn}
N 790 180 530 180 {lab=outn}
N 930 120 790 120 {lab=sumn}
N 530 180 160 180 {lab=outn}
N 930 -500 930 -430 {lab=sumn}
N 160 -330 160 -180 {lab=outn}
N -3000 -600 -2800 -600 {lab=vdd}
N -3000 650 -2800 650 {lab=vss}
N -1970 -330 -1800 -330 {lab=sample_p}
N -2140 -330 -1970 -330 {lab=sample_p}
N -1800 -430 -1630 -430 {lab=top_p}
N -1970 -430 -1800 -430 {lab=top_p}
N -2260 270 -2260 420 {lab=dac_p}
N -1490 -130 -1490 20 {lab=top_p}
N -1490 -330 -1490 -130 {lab=top_p}
N -470 -430 -300 -430 {lab=sump}
N -810 -430 -640 -430 {lab=sump}
N -470 -330 -300 -330 {lab=outp}
N -640 -330 -470 -330 {lab=outp}
N -640 -280 -470 -280 {lab=sump}
N -810 -280 -640 -280 {lab=sump}
N -300 -180 -160 -180 {lab=outp}
N -470 -180 -300 -180 {lab=outp}
N -640 -180 -470 -180 {lab=outp}
N -810 -130 -640 -130 {lab=sump}
N -470 -30 -300 -30 {lab=outp}
N -640 -30 -470 -30 {lab=outp}
N -930 -430 -930 -280 {lab=sump}
N -160 -180 -160 -30 {lab=outp}
N 2140 -330 1970 -330 {lab=sample_n}
N 1630 -430 1490 -430 {lab=top_n}
N 1970 -430 1800 -430 {lab=top_n}
N 2260 270 2260 420 {lab=dac_n}
N 1490 -330 1490 -130 {lab=top_n}
N 810 -430 640 -430 {lab=sumn}
N 640 -330 470 -330 {lab=outn}
N 470 -280 300 -280 {lab=sumn}
N 640 -280 470 -280 {lab=sumn}
N 810 -280 640 -280 {lab=sumn}
N 300 -180 160 -180 {lab=outn}
N 640 -180 470 -180 {lab=outn}
N 640 -130 470 -130 {lab=sumn}
N 810 -130 640 -130 {lab=sumn}
N 300 -30 160 -30 {lab=outn}
N 470 -30 300 -30 {lab=outn}
N 640 -30 470 -30 {lab=outn}
N 930 -130 930 -70 {lab=sumn}
N 930 -280 930 -130 {lab=sumn}
N 930 -430 930 -280 {lab=sumn}
N 160 -180 160 -30 {lab=outn}
N -1800 -330 -1630 -330 {lab=sample_p}
N -1630 -430 -1490 -430 {lab=top_p}
N -640 -430 -470 -430 {lab=sump}
N -300 -330 -160 -330 {lab=outp}
N -470 -280 -300 -280 {lab=sump}
N -470 -130 -300 -130 {lab=sump}
N -640 -130 -470 -130 {lab=sump}
N -300 -30 -160 -30 {lab=outp}
N -930 -280 -930 -130 {lab=sump}
N -160 -30 -160 180 {lab=outp}
N 1970 -330 1800 -330 {lab=sample_n}
N 1800 -430 1630 -430 {lab=top_n}
N 1490 -130 1490 20 {lab=top_n}
N 470 -430 300 -430 {lab=sumn}
N 640 -430 470 -430 {lab=sumn}
N 300 -330 160 -330 {lab=outn}
N 470 -330 300 -330 {lab=outn}
N 470 -180 300 -180 {lab=outn}
N 470 -130 300 -130 {lab=sumn}
N 930 -70 930 120 {lab=sumn}
N 160 -30 160 180 {lab=outn}
N -930 -70 -930 120 {lab=sump}
N -930 -130 -930 -70 {lab=sump}
N -160 180 -160 250 {lab=outp}
N 1800 -330 1630 -330 {lab=sample_n}
N 160 180 160 250 {lab=outn}
N -2470 -180 -2260 -180 {lab=sample_p}
N -1820 20 -1490 20 {lab=top_p}
N -2470 120 -2260 120 {lab=dac_p}
N 2470 -180 2260 -180 {lab=sample_n}
N 1820 20 1490 20 {lab=top_n}
N 2470 120 2260 120 {lab=dac_n}
C {devices/iopin.sym} -3000 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -3000 650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -2760 -270 0 0 {name=p3 lab=v1p}
C {devices/ipin.sym} 2760 -270 0 1 {name=p4 lab=v1n}
C {devices/ipin.sym} -3100 -400 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -3100 -360 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -3100 -320 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -3100 -280 0 0 {name=p8 lab=p1e}
C {devices/ipin.sym} -3100 -240 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -3100 -200 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -3100 -160 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -3100 -120 0 0 {name=p22 lab=p2b}
C {devices/ipin.sym} -3100 -80 0 0 {name=p12 lab=p2p}
C {devices/ipin.sym} -3100 -40 0 0 {name=p13 lab=p2pb}
C {devices/ipin.sym} -3100 0 0 0 {name=p14 lab=p2n}
C {devices/ipin.sym} -3100 40 0 0 {name=p15 lab=p2nb}
C {devices/ipin.sym} -3100 80 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} -3100 120 0 0 {name=p17 lab=rstb}
C {devices/iopin.sym} -930 -500 0 0 {name=p18 lab=sump}
C {devices/iopin.sym} 930 -500 0 1 {name=p19 lab=sumn}
C {devices/iopin.sym} -160 250 0 0 {name=p20 lab=outp}
C {devices/iopin.sym} 160 250 0 1 {name=p21 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1370 -300 0 0 {name=Mtvp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1370 -100 0 0 {name=Mtsp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 -300 0 0 {name=Mv1pn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2440 -300 2 1 {name=Mv1pp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 -150 0 0 {name=Msvp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 150 0 0 {name=Mdvp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 300 0 0 {name=Mdhpn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2440 300 2 1 {name=Mdhpp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 450 0 0 {name=Mdlpn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2440 450 2 1 {name=Mdlpp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -810 150 0 0 {name=Mrspn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 150 2 1 {name=Mrspp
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -2140 -380 0 0 {name=Csp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1970 -380 0 0 {name=Csp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -380 0 0 {name=Csp3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1630 -380 0 0 {name=Csp4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2140 70 0 0 {name=Cdp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 -380 0 0 {name=Cip1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -380 0 0 {name=Cip2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -470 -380 0 0 {name=Cip3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -380 0 0 {name=Cip4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 -230 0 0 {name=Cip5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -230 0 0 {name=Cip6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -470 -230 0 0 {name=Cip7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -230 0 0 {name=Cip8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 -80 0 0 {name=Cip9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -80 0 0 {name=Cip10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -470 -80 0 0 {name=Cip11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -80 0 0 {name=Cip12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1370 -300 0 1 {name=Mtvn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1370 -100 0 1 {name=Mtsn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -300 0 1 {name=Mv1nn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -300 2 0 {name=Mv1np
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -150 0 1 {name=Msvn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 150 0 1 {name=Mdvn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 300 0 1 {name=Mdhnn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 300 2 0 {name=Mdhnp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 450 0 1 {name=Mdlnn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 450 2 0 {name=Mdlnp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 150 0 1 {name=Mrsnn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 150 2 0 {name=Mrsnp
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -380 0 1 {name=Csn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1970 -380 0 1 {name=Csn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -380 0 1 {name=Csn3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 -380 0 1 {name=Csn4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 70 0 1 {name=Cdn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -380 0 1 {name=Cin1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -380 0 1 {name=Cin2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 -380 0 1 {name=Cin3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -380 0 1 {name=Cin4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -230 0 1 {name=Cin5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -230 0 1 {name=Cin6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 -230 0 1 {name=Cin7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -230 0 1 {name=Cin8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -80 0 1 {name=Cin9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -80 0 1 {name=Cin10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 -80 0 1 {name=Cin11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -80 0 1 {name=Cin12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1110 -100 2 1 {name=Mtspp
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 -100 2 0 {name=Mtsnp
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
C {devices/lab_pin.sym} -2720 -300 0 0 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -2610 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2460 -300 0 0 {name=l3 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -2350 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2720 -150 0 0 {name=l5 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -2610 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2760 -120 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -2720 150 0 0 {name=l8 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -2610 150 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2760 180 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -2720 300 0 0 {name=l11 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} -2610 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2460 300 0 0 {name=l13 sig_type=std_logic lab=p2pb}
C {devices/lab_pin.sym} -2350 300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2760 330 0 0 {name=l15 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -2720 450 0 0 {name=l16 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} -2610 450 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2460 450 0 0 {name=l18 sig_type=std_logic lab=p2nb}
C {devices/lab_pin.sym} -2350 450 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2760 480 0 0 {name=l20 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -1390 -300 0 0 {name=l21 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} -1280 -300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1430 -270 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -1390 -100 0 0 {name=l24 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -1280 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1130 -100 0 0 {name=l26 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -1020 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -830 150 0 0 {name=l28 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -720 150 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 150 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -460 150 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l32 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2610 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 -300 0 1 {name=l34 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2350 -300 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l36 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2610 -150 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 -120 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l39 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2610 150 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 180 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l42 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 2610 300 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 300 0 1 {name=l44 sig_type=std_logic lab=p2pb}
C {devices/lab_pin.sym} 2350 300 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 330 0 1 {name=l46 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l47 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 2610 450 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l49 sig_type=std_logic lab=p2nb}
C {devices/lab_pin.sym} 2350 450 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 480 0 1 {name=l51 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1390 -300 0 1 {name=l52 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1430 -270 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1390 -100 0 1 {name=l55 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 -100 0 1 {name=l57 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 150 0 1 {name=l59 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 720 150 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 150 0 1 {name=l61 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 460 150 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -2470 -180 0 0 {name=l63 sig_type=std_logic lab=sample_p}
C {devices/lab_wire.sym} -1820 20 0 0 {name=l64 sig_type=std_logic lab=top_p}
C {devices/lab_wire.sym} -2470 120 0 0 {name=l65 sig_type=std_logic lab=dac_p}
C {devices/lab_wire.sym} 2470 -180 0 0 {name=l66 sig_type=std_logic lab=sample_n}
C {devices/lab_wire.sym} 1820 20 0 0 {name=l67 sig_type=std_logic lab=top_n}
C {devices/lab_wire.sym} 2470 120 0 0 {name=l68 sig_type=std_logic lab=dac_n}

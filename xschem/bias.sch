v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one 2 um switch per 2.5 uA unit} -12 -372 0 1 0.2 0.2 {}
T {keeps every source drop equal} -12 -358 0 1 0.2 0.2 {}
T {as MS1} 212 -372 0 0 0.2 0.2 {}
T {two 2.5 uA units, l = 2 um} -12 -226 0 1 0.2 0.2 {}
T {for output resistance} -12 -212 0 1 0.2 0.2 {}
T {matches MP1} 212 -226 0 0 0.2 0.2 {}
T {w/l = 20 in all keeps it} 12 128 0 0 0.2 0.2 {}
T {near weak inversion, which} 12 142 0 0 0.2 0.2 {}
T {narrows the corner spread} 12 156 0 0 0.2 0.2 {}
T {four times MN1} 212 128 0 0 0.2 0.2 {}
T {about 10 kohm for 5 uA at tt} 215 290 0 0 0.2 0.2 {}
T {holds every mirror gate at vdd} 432 -302 0 0 0.2 0.2 {}
T {when off, carries no current} 432 -288 0 0 0.2 0.2 {}
T {minimum size,} -238 128 0 0 0.2 0.2 {}
T {carries no current} -238 142 0 0 0.2 0.2 {}
T {minimum size,} -588 128 0 0 0.2 0.2 {}
T {carries no current} -588 142 0 0 0.2 0.2 {}
T {holds the ota reference} 1012 128 0 0 0.2 0.2 {}
T {gate at 0 V when off} 1012 142 0 0 0.2 0.2 {}
T {as ME4} 1632 128 0 0 0.2 0.2 {}
T {ib1 fingers kept on} 672 -226 0 0 0.2 0.2 {}
T {in slow mode, 10 uA} 672 -212 0 0 0.2 0.2 {}
T {three times the slow} 912 -226 0 0 0.2 0.2 {}
T {fingers, off in slow mode} 912 -212 0 0 0.2 0.2 {}
T {ib2 finger kept on} 1152 -226 0 0 0.2 0.2 {}
T {in slow mode, 2.5 uA} 1152 -212 0 0 0.2 0.2 {}
T {three ib2 fingers,} 1392 -226 0 0 0.2 0.2 {}
T {off in slow mode} 1392 -212 0 0 0.2 0.2 {}
T {one switch unit} 672 -372 0 0 0.2 0.2 {}
T {per mirror unit} 672 -358 0 0 0.2 0.2 {}
T {one switch unit} 912 -372 0 0 0.2 0.2 {}
T {per mirror unit} 912 -358 0 0 0.2 0.2 {}
T {one switch unit} 1152 -372 0 0 0.2 0.2 {}
T {per mirror unit} 1152 -358 0 0 0.2 0.2 {}
T {one switch unit} 1392 -372 0 0 0.2 0.2 {}
T {per mirror unit} 1392 -358 0 0 0.2 0.2 {}
T {cuts the pull-up when} -868 -372 0 0 0.2 0.2 {}
T {off, minimum size} -868 -358 0 0 0.2 0.2 {}
T {weak pull-up, 10 to 700 nA} -868 -222 0 0 0.2 0.2 {}
T {once running because its} -868 -208 0 0 0.2 0.2 {}
T {gate sits on n1} -868 -194 0 0 0.2 0.2 {}
T {one MN1 unit, about 1.2 uA,} -868 128 0 0 0.2 0.2 {}
T {pulls kick low once the} -868 142 0 0 0.2 0.2 {}
T {core runs} -868 156 0 0 0.2 0.2 {}
T {pulls p1 down at start, small} -428 -72 0 0 0.2 0.2 {}
T {to keep the first overshoot} -428 -58 0 0 0.2 0.2 {}
T {under 4x} -428 -44 0 0 0.2 0.2 {}
T {kit inverter, drives only gates} -1140 -270 0 0 0.2 0.2 {}
T {fast_b is low only when} -1140 -60 0 0 0.2 0.2 {}
T {enabled in fast mode} -1140 -46 0 0 0.2 0.2 {}
T {control} -1250 -470 0 0 0.3 0.3 {}
T {start-up} -940 -470 0 0 0.3 0.3 {}
T {beta multiplier} -200 -470 0 0 0.3 0.3 {}
T {output mirrors} 600 -470 0 0 0.3 0.3 {}
N -1300 -500 -880 -500 {lab=vdd}
N -1300 420 -880 420 {lab=vss}
N -1200 -300 -1140 -300 {lab=en}
N -1200 -300 -1200 -120 {lab=en}
N -1200 -120 -1160 -120 {lab=en}
N -1200 -80 -1160 -80 {lab=fast}
N -1060 -300 -1000 -300 {lab=en_b}
N -1040 -100 -980 -100 {lab=fast_b}
N -880 -430 -880 -500 {lab=vdd}
N -880 -400 -810 -400 {lab=vdd}
N -880 -370 -880 -320 {lab=pullup}
N -880 -250 -810 -250 {lab=vdd}
N -880 -220 -880 -100 {lab=kick}
N -880 100 -810 100 {lab=vss}
N -880 130 -880 420 {lab=vss}
N -600 70 -600 0 {lab=kick}
N -600 0 -880 0 {lab=kick}
N -600 100 -530 100 {lab=vss}
N -600 130 -600 420 {lab=vss}
N -880 -100 -680 -100 {lab=kick}
N -440 -100 -370 -100 {lab=vss}
N -440 -70 -440 420 {lab=vss}
N -440 -130 -440 -170 {lab=p1}
N 0 -430 0 -500 {lab=vdd}
N 0 -400 -70 -400 {lab=vdd}
N 200 -430 200 -500 {lab=vdd}
N 200 -400 270 -400 {lab=vdd}
N 0 -370 0 -320 {lab=source1}
N 200 -370 200 -320 {lab=source2}
N 0 -250 -70 -250 {lab=vdd}
N 200 -250 270 -250 {lab=vdd}
N 0 -220 0 -80 {lab=n1}
N 0 50 0 70 {lab=n1}
N 200 -220 200 -170 {lab=p1}
N 200 -170 200 -50 {lab=p1}
N -40 100 -40 50 {lab=n1}
N -40 50 0 50 {lab=n1}
N 160 50 160 100 {lab=n1}
N 0 100 70 100 {lab=vss}
N 200 100 270 100 {lab=vss}
N 0 130 0 420 {lab=vss}
N 200 130 200 180 {lab=degen}
N 200 280 200 420 {lab=vss}
N 180 250 130 250 {lab=vss}
N -250 70 -250 50 {lab=n1}
N -250 50 -40 50 {lab=n1}
N -250 100 -180 100 {lab=vss}
N -250 130 -250 420 {lab=vss}
N 420 -360 420 -500 {lab=vdd}
N 420 -330 490 -330 {lab=vdd}
N 420 -300 420 -170 {lab=p1}
N 40 -250 40 -170 {lab=p1}
N 160 -250 160 -170 {lab=p1}
N 660 -430 660 -500 {lab=vdd}
N 660 -400 730 -400 {lab=vdd}
N 660 -250 730 -250 {lab=vdd}
N 660 -370 660 -320 {lab=source3}
N 620 -250 620 -170 {lab=p1}
N 900 -430 900 -500 {lab=vdd}
N 900 -400 970 -400 {lab=vdd}
N 900 -250 970 -250 {lab=vdd}
N 900 -370 900 -320 {lab=source4}
N 860 -250 860 -170 {lab=p1}
N 1140 -430 1140 -500 {lab=vdd}
N 1140 -400 1210 -400 {lab=vdd}
N 1140 -250 1210 -250 {lab=vdd}
N 1140 -370 1140 -320 {lab=source5}
N 1100 -250 1100 -170 {lab=p1}
N 1380 -430 1380 -500 {lab=vdd}
N 1380 -400 1450 -400 {lab=vdd}
N 1380 -250 1450 -250 {lab=vdd}
N 1380 -370 1380 -320 {lab=source6}
N 1340 -250 1340 -170 {lab=p1}
N 40 -170 160 -170 {lab=p1}
N 660 -220 660 0 {lab=ib1}
N 1140 -220 1140 -50 {lab=ib2}
N 900 -220 900 0 {lab=ib1}
N 1380 -220 1380 -50 {lab=ib2}
N 660 0 900 0 {lab=ib1}
N 1000 0 1480 0 {lab=ib1}
N 1140 -50 1380 -50 {lab=ib2}
N 1620 -50 1700 -50 {lab=ib2}
N 1000 70 1000 0 {lab=ib1}
N 1620 70 1620 -50 {lab=ib2}
N 1000 100 1070 100 {lab=vss}
N 1000 130 1000 420 {lab=vss}
N 1620 100 1690 100 {lab=vss}
N 1620 130 1620 420 {lab=vss}
N -880 -500 0 -500 {lab=vdd}
N 1620 420 1800 420 {lab=vss}
N -600 420 -440 420 {lab=vss}
N -880 420 -600 420 {lab=vss}
N -880 -100 -880 0 {lab=kick}
N 0 50 160 50 {lab=n1}
N 160 -170 200 -170 {lab=p1}
N 900 0 1000 0 {lab=ib1}
N 1380 -50 1620 -50 {lab=ib2}
N 660 -500 900 -500 {lab=vdd}
N 420 -500 660 -500 {lab=vdd}
N 0 -500 200 -500 {lab=vdd}
N -250 420 0 420 {lab=vss}
N -440 420 -250 420 {lab=vss}
N -880 0 -880 70 {lab=kick}
N 200 -170 420 -170 {lab=p1}
N 1380 -500 1800 -500 {lab=vdd}
N 1140 -500 1380 -500 {lab=vdd}
N 900 -500 1140 -500 {lab=vdd}
N 200 -500 420 -500 {lab=vdd}
N 1000 420 1620 420 {lab=vss}
N 0 420 200 420 {lab=vss}
N 1100 -170 1340 -170 {lab=p1}
N 420 -170 620 -170 {lab=p1}
N 200 420 1000 420 {lab=vss}
N 860 -170 1100 -170 {lab=p1}
N 620 -170 860 -170 {lab=p1}
N -880 -320 -880 -280 {lab=pullup}
N -680 -100 -480 -100 {lab=kick}
N 0 -320 0 -280 {lab=source1}
N 200 -320 200 -280 {lab=source2}
N 0 -80 0 50 {lab=n1}
N 200 -50 200 70 {lab=p1}
N 200 180 200 220 {lab=degen}
N 660 -320 660 -280 {lab=source3}
N 900 -320 900 -280 {lab=source4}
N 1140 -320 1140 -280 {lab=source5}
N 1380 -320 1380 -280 {lab=source6}
C {devices/iopin.sym} -1300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1300 420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -300 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1200 -80 0 0 {name=p4 lab=fast}
C {devices/opin.sym} 1480 0 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} 1700 -50 0 0 {name=p6 lab=ib2}
C {sky130_fd_pr/pfet_01v8.sym} 20 -250 0 1 {name=MP1
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -250 0 0 {name=MP2
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=MN1
L=2
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MN2
L=2
W=10
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R1
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 20 -400 0 1 {name=MS1
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MS2
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -250 0 0 {name=MO1
L=2
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 0 0 {name=MS3
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -250 0 0 {name=MO2
L=2
W=8
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=MS4
L=0.15
W=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -250 0 0 {name=MO3
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -400 0 0 {name=MS5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -250 0 0 {name=MO4
L=2
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=MS6
L=0.15
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -330 0 0 {name=ME1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -270 100 0 0 {name=ME2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -620 100 0 0 {name=ME3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=ME4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=ME5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -900 -400 0 0 {name=MK1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -900 -250 0 0 {name=MK2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=MK3
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 -100 0 0 {name=MK4
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_stdcells/inv_1.sym} -1100 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} -1100 -100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1000 -300 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -980 -100 0 1 {name=l2 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} -810 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l4 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -810 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -920 -250 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -920 100 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -810 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -640 100 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -530 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -370 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -440 -170 0 0 {name=l12 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -70 -400 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -70 -250 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -290 100 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -180 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 730 -400 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l27 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 730 -250 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 -400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l30 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 970 -250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1210 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1210 -250 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l36 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1450 -250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l38 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1070 100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1690 100 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -880 -320 0 0 {name=l42 sig_type=std_logic lab=pullup}
C {devices/lab_wire.sym} -680 -100 0 0 {name=l43 sig_type=std_logic lab=kick}
C {devices/lab_wire.sym} 0 -320 0 0 {name=l44 sig_type=std_logic lab=source1}
C {devices/lab_wire.sym} 200 -320 0 0 {name=l45 sig_type=std_logic lab=source2}
C {devices/lab_wire.sym} 0 -80 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l47 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 200 180 0 0 {name=l48 sig_type=std_logic lab=degen}
C {devices/lab_wire.sym} 660 -320 0 0 {name=l49 sig_type=std_logic lab=source3}
C {devices/lab_wire.sym} 900 -320 0 0 {name=l50 sig_type=std_logic lab=source4}
C {devices/lab_wire.sym} 1140 -320 0 0 {name=l51 sig_type=std_logic lab=source5}
C {devices/lab_wire.sym} 1380 -320 0 0 {name=l52 sig_type=std_logic lab=source6}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -690 0 0 {name=p4 lab=fast}
C {devices/opin.sym} -500 -720 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -500 -690 0 0 {name=p6 lab=ib2}
T {beta multiplier} -600 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two 2.5 uA units, L = 2 um for output resistance} 150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MP2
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
C {devices/lab_pin.sym} 20 -420 0 1 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l7 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches MP1} 150 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W/L = 20 in all keeps it near weak inversion, which narrows the corner spread} 150 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four times MN1} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=R1
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 20 0 1 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 0 80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 10 kohm for 5 uA at tt} 150 30 0 0 0.2 0.2 {}
T {supply switches} 900 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MS1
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
C {devices/lab_pin.sym} 920 -570 0 1 {name=l20 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {one 2 um switch per 2.5 uA unit keeps every source drop equal} 1050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MS2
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
C {devices/lab_pin.sym} 920 -420 0 1 {name=l24 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {as MS1} 1050 -470 0 0 0.2 0.2 {}
T {output mirrors} 1800 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MO1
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
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l28 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l29 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l30 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {ib1 fingers kept on in slow mode, 10 uA} 1950 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -750 0 0 {name=MS3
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
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l32 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {one switch unit per mirror unit} 1950 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MO2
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
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l36 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l38 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {three times the slow fingers, off in slow mode} 1950 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MS4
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
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l40 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l41 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {one switch unit per mirror unit} 1950 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MO3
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
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l44 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l45 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l46 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {ib2 finger kept on in slow mode, 2.5 uA} 2850 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -750 0 0 {name=MS5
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
C {devices/lab_pin.sym} 2720 -720 0 1 {name=l48 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 2680 -750 0 0 {name=l49 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2720 -780 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {one switch unit per mirror unit} 2850 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MO4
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
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l52 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l53 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l54 sig_type=std_logic lab=source6}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {three ib2 fingers, off in slow mode} 2850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -450 0 0 {name=MS6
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
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l56 sig_type=std_logic lab=source6}
C {devices/lab_pin.sym} 2680 -450 0 0 {name=l57 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 2720 -480 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {one switch unit per mirror unit} 2850 -470 0 0 0.2 0.2 {}
T {power-down clamps} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=ME1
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
C {devices/lab_pin.sym} 920 -220 0 1 {name=l60 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {holds every mirror gate at vdd when off, carries no current} 1050 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=ME2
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l64 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l67 sig_type=std_logic lab=vss}
T {minimum size, carries no current} 1050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=ME3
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
C {devices/lab_pin.sym} 920 20 0 1 {name=l68 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 880 50 0 0 {name=l69 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 80 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 50 0 1 {name=l71 sig_type=std_logic lab=vss}
T {minimum size, carries no current} 1050 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=ME4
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
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l72 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l75 sig_type=std_logic lab=vss}
T {holds the OTA reference gate at 0 V when off} 1950 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=ME5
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
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l76 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l77 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l79 sig_type=std_logic lab=vss}
T {as ME4} 2850 -120 0 0 0.2 0.2 {}
T {start-up} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MK1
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
C {devices/lab_pin.sym} 20 380 0 1 {name=l80 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} -20 350 0 0 {name=l81 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 320 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {cuts the pull-up when off, minimum size} 150 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MK2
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
C {devices/lab_pin.sym} 20 530 0 1 {name=l84 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 500 0 0 {name=l85 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l86 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 20 500 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {weak pull-up, 10 to 700 nA once running because its gate sits on n1} 150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MK3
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l88 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 650 0 0 {name=l89 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 680 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l91 sig_type=std_logic lab=vss}
T {one MN1 unit, about 1.2 uA, pulls kick low once the core runs} 150 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MK4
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l92 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l93 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 920 530 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l95 sig_type=std_logic lab=vss}
T {pulls p1 down at start, small to keep the first overshoot under 4x} 1050 480 0 0 0.2 0.2 {}
T {control} 1800 250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1900 350 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 350 0 0 {name=l96 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1940 350 0 1 {name=l97 sig_type=std_logic lab=en_b}
T {kit inverter, drives only gates} 1860 390 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1900 500 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1840 480 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l99 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1960 500 0 1 {name=l100 sig_type=std_logic lab=fast_b}
T {fast_b is low only when enabled in fast mode} 1860 540 0 0 0.2 0.2 {}

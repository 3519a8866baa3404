v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=p2b}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=rst}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=cmfb}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=cmgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {80 um^2 each for flicker noise, weak inversion at 10 uA gives gm near 200 uS} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2
L=2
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
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
L=2
W=5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 units of the ib diode, so the tail carries ib} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4
L=2
W=5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {takes ib, 8 units at 1 uA/sq} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5
L=2
W=10
nf=2
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {8 units of 2.5 uA, long L for output resistance} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6
L=2
W=10
nf=2
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matched to M5} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7
L=0.5
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {0.33 uA/sq, short L keeps the folding-node pole high} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M8
L=0.5
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 400 260 0 1 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matched to M7} 480 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 260 0 0 {name=M9
L=1
W=15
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
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 860 290 0 0 {name=l35 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {lvt, so the regular-vt bias diode leaves the sinks about 0.2 V} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 260 0 0 {name=M10
L=1
W=15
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
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l39 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {matched to M9} 1320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M11
L=4
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {fixed half of the 10 uA output branch, gate at the replica} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M12
L=4
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matched to M11} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13
L=4
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} -20 520 0 1 {name=l50 sig_type=std_logic lab=cmgate}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {common-mode half of the output branch} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M14
L=4
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 400 520 0 1 {name=l54 sig_type=std_logic lab=cmgate}
C {devices/lab_pin.sym} 440 550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {matched to M13} 480 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M15
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 520 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 550 0 0 {name=l59 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 860 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {source reference at 2.5 uA, cascoded like the output branch} 900 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M16
L=0.5
W=3.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l61 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l62 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {quarter of M7} 1320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M17
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {one ib unit} 1740 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 520 0 0 {name=M18
L=1.2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 1 {name=l70 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {hvt diode over a regular cascode leaves the sources about 0.2 V at any ib} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M19
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 780 0 1 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {one ib unit} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=M20
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 750 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 780 0 1 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 810 0 0 {name=l79 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {one source unit feeds the nmos cascode bias} 480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=M21
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 750 0 0 {name=l81 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 820 780 0 1 {name=l82 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 860 810 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 780 0 0 {name=l84 sig_type=std_logic lab=vss}
T {regular-vt diode over the lvt cascode} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=M22
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l87 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {quarter-size output branch, its sink gate is the common-mode reference vbn} 1320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=M23
L=0.5
W=3.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1660 780 0 1 {name=l90 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {quarter of M7} 1740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 780 0 0 {name=M24
L=1
W=3.75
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
C {devices/lab_pin.sym} 2120 750 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l94 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l95 sig_type=std_logic lab=rsink}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 sig_type=std_logic lab=vss}
T {quarter of M9} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M25
L=4
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 sig_type=std_logic lab=rsink}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 sig_type=std_logic lab=vss}
T {one sink unit, its gate is vbn} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=M26
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l102 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l103 sig_type=std_logic lab=cmfb_on}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {own minimum inverter drives the sense switch from en} 480 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M27
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l105 sig_type=std_logic lab=cmfb_on}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l106 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
T {matched to M26} 900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l109 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1240 1040 0 1 {name=l110 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l112 sig_type=std_logic lab=vss}
T {bias gates to vss while en is low} 1320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l113 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1660 1040 0 1 {name=l114 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l116 sig_type=std_logic lab=vss}
T {matched to M28} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2080 1040 0 1 {name=l118 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l120 sig_type=std_logic lab=vss}
T {matched to M28} 2160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M31
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 sig_type=std_logic lab=cmgate}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l122 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 sig_type=std_logic lab=vss}
T {matched to M28} 60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l126 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {bias gates to vdd while en is low} 480 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l130 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l131 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {matched to M32} 900 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1300 0 0 {name=M34
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l133 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l134 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l135 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l136 sig_type=std_logic lab=vss}
T {sense node to vbn until the precharge ends} 1320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1300 0 0 {name=M35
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
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l138 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l139 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
T {outputs to vcm until the precharge ends, 4 um holds them within mV against the cm imbalance} 1740 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1300 0 0 {name=M36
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
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l141 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2080 1300 0 1 {name=l142 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {matched to M35} 2160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M37
L=0.35
W=2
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l145 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l146 sig_type=std_logic lab=cmfb_on}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l147 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l148 sig_type=std_logic lab=vss}
T {sense node to the sink gates through the cmfb and cmgate pins, which the integrator joins and a testbench can break with a probe; 2 um, since its resistance and the sink gates cost cm phase margin at ss_cold} 60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1560 0 0 {name=M38
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 440 1530 0 0 {name=l149 sig_type=std_logic lab=csp_out}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l150 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 440 1590 0 0 {name=l151 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l152 sig_type=std_logic lab=vss}
T {refresh to vcm in phase 1} 480 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1560 0 0 {name=M39
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 860 1530 0 0 {name=l153 sig_type=std_logic lab=csn_out}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l154 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 860 1590 0 0 {name=l155 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l156 sig_type=std_logic lab=vss}
T {matched to M38} 900 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1560 0 0 {name=M40
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l157 sig_type=std_logic lab=csp_ctl}
C {devices/lab_pin.sym} 1240 1560 0 1 {name=l158 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l159 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l160 sig_type=std_logic lab=vss}
T {connects Cs to vbn in phase 1; lvt, since a regular nmos barely passes vbn at ss_cold} 1320 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1560 0 0 {name=M41
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l161 sig_type=std_logic lab=csn_ctl}
C {devices/lab_pin.sym} 1660 1560 0 1 {name=l162 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l163 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 1560 0 0 {name=l164 sig_type=std_logic lab=vss}
T {matched to M40} 1740 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1560 0 0 {name=M42
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l165 sig_type=std_logic lab=csp_out}
C {devices/lab_pin.sym} 2080 1560 0 1 {name=l166 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l167 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l168 sig_type=std_logic lab=vss}
T {gate pair, the outputs swing 0.35 to 1.3 V} 2160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=M43
L=0.35
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 1790 0 0 {name=l169 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1820 0 1 {name=l170 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l171 sig_type=std_logic lab=csp_out}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {matched to M42} 60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1820 0 0 {name=M44
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 440 1790 0 0 {name=l173 sig_type=std_logic lab=csn_out}
C {devices/lab_pin.sym} 400 1820 0 1 {name=l174 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l175 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l176 sig_type=std_logic lab=vss}
T {gate pair, the outputs swing 0.35 to 1.3 V} 480 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1820 0 0 {name=M45
L=0.35
W=0.42
nf=1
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
C {devices/lab_pin.sym} 860 1790 0 0 {name=l177 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l178 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l179 sig_type=std_logic lab=csn_out}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {matched to M44} 900 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1820 0 0 {name=M46
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l181 sig_type=std_logic lab=csp_ctl}
C {devices/lab_pin.sym} 1240 1820 0 1 {name=l182 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l183 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l184 sig_type=std_logic lab=vss}
T {connects Cs to the sense node in phase 2; lvt as M40} 1320 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1820 0 0 {name=M47
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l185 sig_type=std_logic lab=csn_ctl}
C {devices/lab_pin.sym} 1660 1820 0 1 {name=l186 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l187 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 1700 1820 0 0 {name=l188 sig_type=std_logic lab=vss}
T {matched to M46} 1740 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1820 0 0 {name=M48
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l189 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 2080 1820 0 1 {name=l190 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l191 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l192 sig_type=std_logic lab=vss}
T {takes back the channel charge of the two phase-2 switches} 2160 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l193 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l194 sig_type=std_logic lab=cmsense}
T {100 fF sense capacitors} 40 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2340 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 0 {name=l195 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l196 sig_type=std_logic lab=cmsense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2340 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2310 0 0 {name=l197 sig_type=std_logic lab=csp_out}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l198 sig_type=std_logic lab=csp_ctl}
T {100 fF, half the charge error is removed each cycle} 880 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2340 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2310 0 0 {name=l199 sig_type=std_logic lab=csn_out}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l200 sig_type=std_logic lab=csn_ctl}
C {sky130_stdcells/inv_1.sym} 0 2600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2600 0 1 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 2600 0 0 {name=l202 sig_type=std_logic lab=en_b}
T {en_b for the off switches} 80 2630 0 0 0.2 0.2 {}

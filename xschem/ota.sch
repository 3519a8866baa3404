v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -3600 -400 560 -400 {lab=vdd}
N -3600 260 900 260 {lab=vss}
N -160 0 -60 0 {lab=vss}
N 160 0 60 0 {lab=vss}
N 0 180 100 180 {lab=vss}
N 560 -320 460 -320 {lab=vdd}
N -560 -320 -460 -320 {lab=vdd}
N 560 -160 460 -160 {lab=vdd}
N -560 -160 -460 -160 {lab=vdd}
N 560 0 460 0 {lab=vss}
N -560 0 -460 0 {lab=vss}
N 560 160 460 160 {lab=vss}
N -560 160 -460 160 {lab=vss}
N 900 160 800 160 {lab=vss}
N -900 160 -800 160 {lab=vss}
N 800 0 900 0 {lab=vss}
N -800 0 -900 0 {lab=vss}
N -160 30 -160 100 {lab=tail}
N -160 100 160 100 {lab=tail}
N 160 100 160 30 {lab=tail}
N 0 100 0 150 {lab=tail}
N 0 210 0 260 {lab=vss}
N -160 -30 -160 -230 {lab=fold_n}
N -160 -230 -560 -230 {lab=fold_n}
N 160 -30 160 -230 {lab=fold_p}
N 160 -230 560 -230 {lab=fold_p}
N -560 -290 -560 -190 {lab=fold_n}
N -560 -350 -560 -400 {lab=vdd}
N 560 -290 560 -190 {lab=fold_p}
N 560 -350 560 -400 {lab=vdd}
N -560 -130 -560 -30 {lab=outn}
N 560 -130 560 -30 {lab=outp}
N -560 -80 -1000 -80 {lab=outn}
N 560 -80 1000 -80 {lab=outp}
N -560 30 -560 130 {lab=sink_n}
N 560 30 560 130 {lab=sink_p}
N -900 130 -900 100 {lab=sink_n}
N -900 100 -560 100 {lab=sink_n}
N 900 130 900 100 {lab=sink_p}
N 900 100 560 100 {lab=sink_p}
N 560 190 560 260 {lab=vss}
N -560 190 -560 260 {lab=vss}
N 900 190 900 260 {lab=vss}
N -900 190 -900 260 {lab=vss}
N -800 -30 -800 -80 {lab=outn}
N 800 -30 800 -80 {lab=outp}
N -800 30 -800 60 {lab=vcm}
N -800 60 -770 60 {lab=vcm}
N 800 30 800 60 {lab=vcm}
N 800 60 770 60 {lab=vcm}
N -1160 160 -1060 160 {lab=vss}
N -1240 60 -960 60 {lab=cmgate}
N -960 60 -960 160 {lab=cmgate}
N -960 160 -940 160 {lab=cmgate}
N -1160 130 -1160 60 {lab=cmgate}
N -1160 190 -1160 260 {lab=vss}
N -3400 160 -3300 160 {lab=vss}
N -3140 160 -3040 160 {lab=vss}
N -3140 -320 -3040 -320 {lab=vdd}
N -2880 -320 -2780 -320 {lab=vdd}
N -2880 160 -2780 160 {lab=vss}
N -2620 -320 -2520 -320 {lab=vdd}
N -2620 -160 -2520 -160 {lab=vdd}
N -2620 160 -2520 160 {lab=vss}
N -2360 -320 -2260 -320 {lab=vdd}
N -2360 160 -2260 160 {lab=vss}
N -2100 -320 -2000 -320 {lab=vdd}
N -2100 160 -2000 160 {lab=vss}
N -1840 -320 -1740 -320 {lab=vdd}
N -1840 -160 -1740 -160 {lab=vdd}
N -1840 0 -1740 0 {lab=vss}
N -1840 160 -1740 160 {lab=vss}
N -1580 160 -1480 160 {lab=vss}
N -3140 -350 -3140 -400 {lab=vdd}
N -2880 -350 -2880 -400 {lab=vdd}
N -2620 -350 -2620 -400 {lab=vdd}
N -2360 -350 -2360 -400 {lab=vdd}
N -2100 -350 -2100 -400 {lab=vdd}
N -1840 -350 -1840 -400 {lab=vdd}
N -3400 190 -3400 260 {lab=vss}
N -3140 190 -3140 260 {lab=vss}
N -2880 190 -2880 260 {lab=vss}
N -2620 190 -2620 260 {lab=vss}
N -2360 190 -2360 260 {lab=vss}
N -2100 190 -2100 260 {lab=vss}
N -1840 190 -1840 260 {lab=vss}
N -1580 190 -1580 260 {lab=vss}
N -3400 130 -3400 100 {lab=ib}
N -3400 100 -3460 100 {lab=ib}
N -3460 100 -3460 160 {lab=ib}
N -3460 160 -3440 160 {lab=ib}
N -3140 130 -3140 100 {lab=ib}
N -3140 100 -3400 100 {lab=ib}
N -3540 100 -3460 100 {lab=ib}
N -2880 -290 -2880 130 {lab=vbpc}
N -2880 -260 -2940 -260 {lab=vbpc}
N -2940 -260 -2940 -320 {lab=vbpc}
N -2940 -320 -2920 -320 {lab=vbpc}
N -3140 -290 -3140 -260 {lab=vbpc}
N -3140 -260 -2940 -260 {lab=vbpc}
N -2880 -160 -2660 -160 {lab=vbpc}
N -2620 -290 -2620 -190 {lab=pref}
N -2620 -130 -2620 130 {lab=vbp}
N -2360 -290 -2360 -80 {lab=vbp}
N -2360 -80 -2620 -80 {lab=vbp}
N -2100 -290 -2100 130 {lab=vbnc}
N -2100 100 -2160 100 {lab=vbnc}
N -2160 100 -2160 160 {lab=vbnc}
N -2160 160 -2140 160 {lab=vbnc}
N -2360 130 -2360 100 {lab=vbnc}
N -2360 100 -2160 100 {lab=vbnc}
N -1840 -290 -1840 -190 {lab=rfold}
N -1840 -130 -1840 -30 {lab=vbn}
N -2100 0 -1880 0 {lab=vbnc}
N -1840 30 -1840 130 {lab=rsink}
N -1580 130 -1580 -80 {lab=vbn}
N -1580 -80 -1840 -80 {lab=vbn}
N -3540 -160 -3460 -160 {lab=en}
N -3380 -160 -3320 -160 {lab=en_b}
N 1400 560 1300 560 {lab=vdd}
N 1120 560 1020 560 {lab=vss}
N 840 710 740 710 {lab=vss}
N 560 920 460 920 {lab=vss}
N 280 920 180 920 {lab=vss}
N 1500 500 100 500 {lab=outp}
N 1400 530 1400 500 {lab=outp}
N 1120 530 1120 500 {lab=outp}
N 1400 590 1400 640 {lab=csp_out}
N 1400 640 560 640 {lab=csp_out}
N 560 640 560 680 {lab=csp_out}
N 1120 590 1120 640 {lab=csp_out}
N 840 680 840 640 {lab=csp_out}
N 840 740 840 770 {lab=vcm}
N 560 740 560 820 {lab=csp_ctl}
N 560 820 560 890 {lab=csp_ctl}
N 560 820 280 820 {lab=csp_ctl}
N 280 820 280 890 {lab=csp_ctl}
N 280 950 280 980 {lab=vbn}
N 100 680 100 500 {lab=outp}
N 100 740 100 1020 {lab=cmsense}
N 560 950 560 1020 {lab=cmsense}
N -1400 560 -1300 560 {lab=vdd}
N -1120 560 -1020 560 {lab=vss}
N -840 710 -740 710 {lab=vss}
N -560 920 -460 920 {lab=vss}
N -280 920 -180 920 {lab=vss}
N -1500 500 -100 500 {lab=outn}
N -1400 530 -1400 500 {lab=outn}
N -1120 530 -1120 500 {lab=outn}
N -1400 590 -1400 640 {lab=csn_out}
N -1400 640 -560 640 {lab=csn_out}
N -560 640 -560 680 {lab=csn_out}
N -1120 590 -1120 640 {lab=csn_out}
N -840 680 -840 640 {lab=csn_out}
N -840 740 -840 770 {lab=vcm}
N -560 740 -560 820 {lab=csn_ctl}
N -560 820 -560 890 {lab=csn_ctl}
N -560 820 -280 820 {lab=csn_ctl}
N -280 820 -280 890 {lab=csn_ctl}
N -280 950 -280 980 {lab=vbn}
N -100 680 -100 500 {lab=outn}
N -100 740 -100 1020 {lab=cmsense}
N -560 950 -560 1020 {lab=cmsense}
N -560 1020 800 1020 {lab=cmsense}
N -300 1140 -200 1140 {lab=vss}
N -300 1110 -300 1020 {lab=cmsense}
N -300 1170 -300 1200 {lab=vbn}
N 0 1140 100 1140 {lab=vss}
N 0 1110 0 1020 {lab=cmsense}
N 0 1170 0 1190 {lab=cmsense}
N 0 1190 160 1190 {lab=cmsense}
N 160 1190 160 1020 {lab=cmsense}
N 400 1180 500 1180 {lab=vdd}
N 400 1300 500 1300 {lab=vss}
N 400 1150 400 1120 {lab=vdd}
N 400 1330 400 1360 {lab=vss}
N 400 1210 400 1270 {lab=cmfb_on}
N 360 1180 340 1180 {lab=en_b}
N 340 1180 340 1300 {lab=en_b}
N 340 1300 360 1300 {lab=en_b}
N 300 1240 340 1240 {lab=en_b}
N 800 1240 900 1240 {lab=vss}
N 400 1240 760 1240 {lab=cmfb_on}
N 800 1210 800 1020 {lab=cmsense}
N 800 1270 800 1400 {lab=cmfb}
N 800 1400 880 1400 {lab=cmfb}
N -240 0 -200 0 {lab=inp}
N 240 0 200 0 {lab=inn}
C {devices/iopin.sym} -3600 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -3600 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -3540 100 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -3540 -160 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -240 0 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 240 0 0 1 {name=p6 lab=inn}
C {devices/opin.sym} 1000 -80 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -1000 -80 0 1 {name=p8 lab=outn}
C {devices/ipin.sym} -1700 600 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -1700 640 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -1700 680 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -1700 720 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -1700 760 0 0 {name=p13 lab=p2b}
C {devices/ipin.sym} -1700 800 0 0 {name=p14 lab=rst}
C {devices/opin.sym} 880 1400 0 0 {name=p15 lab=cmfb}
C {devices/ipin.sym} -1240 60 0 0 {name=p16 lab=cmgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} -3420 160 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 1 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} -580 -320 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -160 0 1 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} -580 -160 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 0 0 1 {name=M9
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 0 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 1 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} -580 160 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 920 160 0 1 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} -920 160 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} -2640 -320 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} -2640 -160 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} -2640 160 0 0 {name=M17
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2900 -320 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} -2900 160 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8.sym} -2120 -320 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} -2120 160 0 0 {name=M21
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
C {sky130_fd_pr/pfet_01v8.sym} -1860 -320 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} -1860 -160 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1860 0 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} -1860 160 0 0 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} 380 1180 0 0 {name=M26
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
C {sky130_fd_pr/nfet_01v8.sym} 380 1300 0 0 {name=M27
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
C {sky130_fd_pr/nfet_01v8.sym} -3160 160 0 0 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} -2380 160 0 0 {name=M29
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
C {sky130_fd_pr/nfet_01v8.sym} -1600 160 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} -1180 160 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} -2380 -320 0 0 {name=M32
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
C {sky130_fd_pr/pfet_01v8.sym} -3160 -320 0 0 {name=M33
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 1140 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 0 0 1 {name=M36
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1240 2 1 {name=M37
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 710 0 1 {name=M38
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -860 710 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 920 0 1 {name=M40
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 920 0 0 {name=M41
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 560 2 0 {name=M42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 560 0 1 {name=M43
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1140 560 2 1 {name=M44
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1420 560 0 0 {name=M45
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 920 0 1 {name=M46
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 920 0 0 {name=M47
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 1140 0 0 {name=M48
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 710 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 710 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 710 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 710 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} -3420 -160 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 180 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -460 -160 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 160 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 160 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 160 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 160 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -900 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -80 100 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -40 180 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} -300 -230 0 0 {name=l18 sig_type=std_logic lab=fold_n}
C {devices/lab_wire.sym} 420 -230 0 0 {name=l19 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} -600 -320 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -600 -160 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -600 0 0 0 {name=l24 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 600 0 0 1 {name=l25 sig_type=std_logic lab=vbnc}
C {devices/lab_wire.sym} -700 100 0 0 {name=l26 sig_type=std_logic lab=sink_n}
C {devices/lab_wire.sym} 700 100 0 0 {name=l27 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} -600 160 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 600 160 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 160 0 1 {name=l30 sig_type=std_logic lab=cmgate}
C {devices/lab_pin.sym} -760 0 0 1 {name=l31 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 760 0 0 0 {name=l32 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -770 60 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 770 60 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -1060 160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1200 160 0 0 {name=l36 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -3300 160 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -3040 160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -3040 -320 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2780 -320 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2780 160 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2520 -320 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2520 -160 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2520 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2260 -320 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2260 160 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2000 -320 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -2000 160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1740 -320 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1740 -160 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1740 0 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1740 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 160 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -3180 160 0 0 {name=l54 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -2920 160 0 0 {name=l55 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -2660 160 0 0 {name=l56 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -3180 -320 0 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} -2620 -240 0 0 {name=l58 sig_type=std_logic lab=pref}
C {devices/lab_wire.sym} -2620 40 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} -2880 -40 0 0 {name=l60 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} -2100 -120 0 0 {name=l61 sig_type=std_logic lab=vbnc}
C {devices/lab_wire.sym} -1840 -80 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -2660 -320 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -2400 -320 0 0 {name=l64 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -2400 160 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -2140 -320 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1880 -320 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} -1840 -240 0 0 {name=l68 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} -1880 -160 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} -1840 80 0 0 {name=l70 sig_type=std_logic lab=rsink}
C {devices/lab_pin.sym} -1880 160 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1620 160 0 0 {name=l72 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -3320 -160 0 1 {name=l73 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 710 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 920 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 920 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 560 0 1 {name=l79 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1160 560 0 1 {name=l80 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 880 710 0 1 {name=l81 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 600 920 0 1 {name=l82 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 320 920 0 1 {name=l83 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1500 500 0 1 {name=l84 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 980 640 0 0 {name=l85 sig_type=std_logic lab=csp_out}
C {devices/lab_pin.sym} 840 770 0 1 {name=l86 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 420 820 0 0 {name=l87 sig_type=std_logic lab=csp_ctl}
C {devices/lab_pin.sym} 280 980 0 1 {name=l88 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1300 560 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 560 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 710 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 920 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 920 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1440 560 0 0 {name=l94 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -1160 560 0 0 {name=l95 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -880 710 0 0 {name=l96 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -600 920 0 0 {name=l97 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -320 920 0 0 {name=l98 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -1500 500 0 0 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} -980 640 0 0 {name=l100 sig_type=std_logic lab=csn_out}
C {devices/lab_pin.sym} -840 770 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} -420 820 0 0 {name=l102 sig_type=std_logic lab=csn_ctl}
C {devices/lab_pin.sym} -280 980 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} -40 1020 0 0 {name=l104 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} -200 1140 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 1200 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -340 1140 0 0 {name=l107 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 100 1140 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 1140 0 0 {name=l109 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1360 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1240 0 0 {name=l114 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 900 1240 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 580 1240 0 0 {name=l116 sig_type=std_logic lab=cmfb_on}
T {80 um^2 each for flicker noise,} -148 32 0 0 0.2 0.2 {}
T {weak inversion at 10 uA gives gm} -148 46 0 0 0.2 0.2 {}
T {near 200 uS} -148 60 0 0 0.2 0.2 {}
T {matched to M1} 148 32 0 1 0.2 0.2 {}
T {8 units of the ib diode, so the} 12 212 0 0 0.2 0.2 {}
T {tail carries ib} 12 226 0 0 0.2 0.2 {}
T {8 units of 2.5 uA, long L for} 548 -288 0 1 0.2 0.2 {}
T {output resistance} 548 -274 0 1 0.2 0.2 {}
T {matched to M5} -548 -288 0 0 0.2 0.2 {}
T {0.33 uA/sq, short L keeps the} 548 -128 0 1 0.2 0.2 {}
T {folding-node pole high} 548 -114 0 1 0.2 0.2 {}
T {matched to M7} -548 -128 0 0 0.2 0.2 {}
T {lvt, so the regular-vt bias diode} 548 32 0 1 0.2 0.2 {}
T {leaves the sinks about 0.2 V} 548 46 0 1 0.2 0.2 {}
T {matched to M9} -548 32 0 0 0.2 0.2 {}
T {fixed half of the 10 uA output} 548 192 0 1 0.2 0.2 {}
T {branch, gate at the replica} 548 206 0 1 0.2 0.2 {}
T {matched to M11} -548 192 0 0 0.2 0.2 {}
T {common-mode half of the output} 888 192 0 1 0.2 0.2 {}
T {branch} 888 206 0 1 0.2 0.2 {}
T {matched to M13} -888 192 0 0 0.2 0.2 {}
T {outputs to vcm until the} 812 32 0 0 0.2 0.2 {}
T {precharge ends, 4 um holds} 812 46 0 0 0.2 0.2 {}
T {them within mV against the cm} 812 60 0 0 0.2 0.2 {}
T {imbalance} 812 74 0 0 0.2 0.2 {}
T {matched to M35} -812 32 0 1 0.2 0.2 {}
T {matched to M28} -1148 192 0 0 0.2 0.2 {}
T {takes ib, 8 units at 1 uA/sq} -3388 192 0 0 0.2 0.2 {}
T {bias gates to vss while en is low} -3128 192 0 0 0.2 0.2 {}
T {matched to M32} -3128 -288 0 0 0.2 0.2 {}
T {hvt diode over a regular cascode} -2868 -288 0 0 0.2 0.2 {}
T {leaves the sources about 0.2 V at} -2868 -274 0 0 0.2 0.2 {}
T {any ib} -2868 -260 0 0 0.2 0.2 {}
T {one ib unit} -2868 192 0 0 0.2 0.2 {}
T {source reference at 2.5 uA,} -2608 -288 0 0 0.2 0.2 {}
T {cascoded like the output branch} -2608 -274 0 0 0.2 0.2 {}
T {quarter of M7} -2608 -128 0 0 0.2 0.2 {}
T {one ib unit} -2608 192 0 0 0.2 0.2 {}
T {bias gates to vdd while en is low} -2348 -288 0 0 0.2 0.2 {}
T {matched to M28} -2348 192 0 0 0.2 0.2 {}
T {one source unit feeds the nmos} -2088 -288 0 0 0.2 0.2 {}
T {cascode bias} -2088 -274 0 0 0.2 0.2 {}
T {regular-vt diode over the lvt} -2088 192 0 0 0.2 0.2 {}
T {cascode} -2088 206 0 0 0.2 0.2 {}
T {quarter-size output branch, its} -1828 -288 0 0 0.2 0.2 {}
T {sink gate is the common-mode} -1828 -274 0 0 0.2 0.2 {}
T {reference vbn} -1828 -260 0 0 0.2 0.2 {}
T {quarter of M7} -1828 -128 0 0 0.2 0.2 {}
T {quarter of M9} -1828 32 0 0 0.2 0.2 {}
T {one sink unit, its gate is vbn} -1828 192 0 0 0.2 0.2 {}
T {matched to M28} -1568 192 0 0 0.2 0.2 {}
T {en_b for the off switches} -3460 -130 0 0 0.2 0.2 {}
T {matched to M42} 1388 592 0 1 0.2 0.2 {}
T {gate pair, the outputs swing 0.35} 1108 592 0 1 0.2 0.2 {}
T {to 1.3 V} 1108 606 0 1 0.2 0.2 {}
T {refresh to vcm in phase 1} 828 742 0 1 0.2 0.2 {}
T {100 fF, half the charge} 575 755 0 0 0.2 0.2 {}
T {error is removed each} 575 769 0 0 0.2 0.2 {}
T {cycle} 575 783 0 0 0.2 0.2 {}
T {connects Cs to the sense node in} 548 952 0 1 0.2 0.2 {}
T {phase 2; lvt as M40} 548 966 0 1 0.2 0.2 {}
T {connects Cs to vbn in} 268 952 0 1 0.2 0.2 {}
T {phase 1; lvt, since a} 268 966 0 1 0.2 0.2 {}
T {regular nmos barely passes} 268 980 0 1 0.2 0.2 {}
T {vbn at ss_cold} 268 994 0 1 0.2 0.2 {}
T {100 fF sense} 115 755 0 0 0.2 0.2 {}
T {capacitors} 115 769 0 0 0.2 0.2 {}
T {matched to M44} -1388 592 0 0 0.2 0.2 {}
T {gate pair, the outputs swing 0.35} -1108 592 0 0 0.2 0.2 {}
T {to 1.3 V} -1108 606 0 0 0.2 0.2 {}
T {matched to M38} -828 742 0 0 0.2 0.2 {}
T {matched to M46} -548 952 0 0 0.2 0.2 {}
T {matched to M40} -268 952 0 0 0.2 0.2 {}
T {sense node to vbn until the} -288 1172 0 0 0.2 0.2 {}
T {precharge ends} -288 1186 0 0 0.2 0.2 {}
T {takes back the channel charge of} 12 1220 0 0 0.2 0.2 {}
T {the two phase-2 switches} 12 1234 0 0 0.2 0.2 {}
T {own minimum inverter drives} 550 1160 0 0 0.2 0.2 {}
T {the sense switch from en} 550 1174 0 0 0.2 0.2 {}
T {matched to M26} 412 1332 0 0 0.2 0.2 {}
T {sense node to the sink gates through the} 812 1272 0 0 0.2 0.2 {}
T {cmfb and cmgate pins, which the} 812 1286 0 0 0.2 0.2 {}
T {integrator joins and a testbench can} 812 1300 0 0 0.2 0.2 {}
T {break with a probe; 2 um, since its} 812 1314 0 0 0.2 0.2 {}
T {resistance and the sink gates cost cm} 812 1328 0 0 0.2 0.2 {}
T {phase margin at ss_cold} 812 1342 0 0 0.2 0.2 {}
T {cascode bias and enable} -3400 -480 0 0 0.4 0.4 {}
T {folded cascode} -140 -480 0 0 0.4 0.4 {}
T {switched-capacitor common-mode feedback} -380 420 0 0 0.4 0.4 {}

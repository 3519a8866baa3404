v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {4/0.15: fast discharge} 12 308 0 0 0.2 0.2 {}
T {of the drain nodes} 12 322 0 0 0.2 0.2 {}
T {4/0.5: area sets the offset,} -188 148 0 0 0.2 0.2 {}
T {width the kick-back} -188 162 0 0 0.2 0.2 {}
T {as Minp} 188 148 0 1 0.2 0.2 {}
T {2/0.15: latch gain} -212 -2 0 1 0.2 0.2 {}
T {as Mlnp} 212 -2 0 0 0.2 0.2 {}
T {2/0.15: restores} -212 -252 0 1 0.2 0.2 {}
T {the losing side} -212 -238 0 1 0.2 0.2 {}
T {as Mlpp} 212 -252 0 0 0.2 0.2 {}
T {1/0.15: precharge within} -468 -252 0 0 0.2 0.2 {}
T {the low phase} -468 -238 0 0 0.2 0.2 {}
T {as Mrlp} 468 -252 0 1 0.2 0.2 {}
T {1/0.15: drain nodes precharged} -688 -252 0 0 0.2 0.2 {}
T {too, so no memory of the} -688 -238 0 0 0.2 0.2 {}
T {last decision} -688 -224 0 0 0.2 0.2 {}
T {as Mrdp} 688 -252 0 1 0.2 0.2 {}
T {no evaluation while disabled} -680 330 0 0 0.2 0.2 {}
T {buffers keep the latch state} 960 -210 0 0 0.2 0.2 {}
T {off the strongarm nodes} 960 -196 0 0 0.2 0.2 {}
T {enable low forces q = 0} 1140 150 0 0 0.2 0.2 {}
N -1160 -360 -700 -360 {lab=vdd}
N -1160 400 0 400 {lab=vss}
N -200 -310 -200 -360 {lab=vdd}
N -200 -280 -270 -280 {lab=vdd}
N 200 -310 200 -360 {lab=vdd}
N 200 -280 270 -280 {lab=vdd}
N -480 -310 -480 -360 {lab=vdd}
N -480 -280 -410 -280 {lab=vdd}
N 480 -310 480 -360 {lab=vdd}
N 480 -280 410 -280 {lab=vdd}
N -700 -310 -700 -360 {lab=vdd}
N -700 -280 -630 -280 {lab=vdd}
N 700 -310 700 -360 {lab=vdd}
N 700 -280 630 -280 {lab=vdd}
N 0 310 0 400 {lab=vss}
N 0 280 70 280 {lab=vss}
N -200 120 -130 120 {lab=vss}
N 200 120 130 120 {lab=vss}
N -200 -30 -270 -30 {lab=vss}
N 200 -30 270 -30 {lab=vss}
N -200 -250 -200 -200 {lab=latch_p}
N -480 -250 -480 -200 {lab=latch_p}
N -480 -200 -200 -200 {lab=latch_p}
N -200 0 -200 40 {lab=drain_p}
N -700 -250 -700 40 {lab=drain_p}
N -700 40 -600 40 {lab=drain_p}
N -200 150 -200 190 {lab=tail}
N -200 190 -100 190 {lab=tail}
N 200 -250 200 -200 {lab=latch_n}
N 480 -250 480 -200 {lab=latch_n}
N 480 -200 200 -200 {lab=latch_n}
N 200 0 200 40 {lab=drain_n}
N 700 -250 700 40 {lab=drain_n}
N 700 40 540 40 {lab=drain_n}
N 200 150 200 190 {lab=tail}
N 200 190 0 190 {lab=tail}
N 0 250 0 190 {lab=tail}
N -160 -280 -160 -125 {lab=latch_n}
N 160 -280 160 -165 {lab=latch_p}
N -200 -165 160 -165 {lab=latch_p}
N 200 -125 -160 -125 {lab=latch_n}
N -240 120 -960 120 {lab=inp}
N 240 120 960 120 {lab=inn}
N -680 260 -960 260 {lab=clk}
N -680 300 -960 300 {lab=en}
N -560 280 -510 280 {lab=clkn}
N -380 280 -210 280 {lab=clki}
N -200 -90 -260 -90 {lab=latch_p}
N 200 -90 260 -90 {lab=latch_n}
N 960 -140 920 -140 {lab=latch_p}
N 960 60 920 60 {lab=latch_n}
N 1040 -140 1090 -140 {lab=setb}
N 1040 60 1090 60 {lab=resetb}
N 1260 -100 1280 -100 {lab=state}
N 1280 -100 1300 -100 {lab=state}
N 1260 100 1280 100 {lab=stateb}
N 1280 100 1300 100 {lab=stateb}
N 1280 -100 1280 -30 {lab=state}
N 1280 -30 1120 30 {lab=state}
N 1120 30 1120 100 {lab=state}
N 1120 100 1140 100 {lab=state}
N 1280 100 1280 30 {lab=stateb}
N 1280 30 1090 -30 {lab=stateb}
N 1090 -30 1090 -100 {lab=stateb}
N 1090 -100 1140 -100 {lab=stateb}
N 1420 -100 1440 -100 {lab=qb}
N 1420 100 1440 100 {lab=q}
N -480 -360 -200 -360 {lab=vdd}
N -700 -360 -480 -360 {lab=vdd}
N 0 400 1500 400 {lab=vss}
N -200 -165 -200 -90 {lab=latch_p}
N -200 -200 -200 -165 {lab=latch_p}
N -200 40 -200 90 {lab=drain_p}
N -600 40 -200 40 {lab=drain_p}
N 200 -90 200 -60 {lab=latch_n}
N 200 -200 200 -125 {lab=latch_n}
N 200 40 200 90 {lab=drain_n}
N 540 40 200 40 {lab=drain_n}
N -160 -125 -160 -30 {lab=latch_n}
N 160 -165 160 -30 {lab=latch_p}
N 1300 -100 1340 -100 {lab=state}
N 1300 100 1340 100 {lab=stateb}
N 480 -360 700 -360 {lab=vdd}
N -200 -360 200 -360 {lab=vdd}
N -200 -90 -200 -60 {lab=latch_p}
N 200 -125 200 -90 {lab=latch_n}
N 700 -360 1500 -360 {lab=vdd}
N 200 -360 480 -360 {lab=vdd}
N -100 190 0 190 {lab=tail}
N -510 280 -460 280 {lab=clkn}
N -210 280 -40 280 {lab=clki}
N 1090 -140 1140 -140 {lab=setb}
N 1090 60 1140 60 {lab=resetb}
C {devices/iopin.sym} -1160 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1160 400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -960 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 960 120 0 1 {name=p4 lab=inn}
C {devices/ipin.sym} -960 260 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -960 300 0 0 {name=p6 lab=en}
C {devices/opin.sym} 1440 100 0 0 {name=p7 lab=q}
C {devices/opin.sym} 1440 -100 0 0 {name=p8 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} -20 280 0 0 {name=Mtail
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -220 120 0 0 {name=Minp
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 1 {name=Minn
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -180 -30 0 1 {name=Mlnp
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -30 0 0 {name=Mlnn
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} -180 -280 0 1 {name=Mlpp
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -280 0 0 {name=Mlpn
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} -500 -280 0 0 {name=Mrlp
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 1 {name=Mrln
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} -720 -280 0 0 {name=Mrdp
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -280 0 1 {name=Mrdn
L=0.15
W=1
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
C {devices/lab_pin.sym} -680 260 0 0 {name=lg1 lab=clk}
C {devices/lab_pin.sym} -680 300 0 0 {name=lg2 lab=en}
C {devices/lab_pin.sym} -560 280 0 0 {name=lg3 lab=clkn}
C {devices/lab_pin.sym} -460 280 0 0 {name=lg4 lab=clkn}
C {devices/lab_pin.sym} -380 280 0 0 {name=lg5 lab=clki}
C {devices/lab_pin.sym} 960 -140 0 0 {name=lg6 lab=latch_p}
C {devices/lab_pin.sym} 1040 -140 0 0 {name=lg7 lab=setb}
C {devices/lab_pin.sym} 960 60 0 0 {name=lg8 lab=latch_n}
C {devices/lab_pin.sym} 1040 60 0 0 {name=lg9 lab=resetb}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=lg10 lab=setb}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=lg11 lab=stateb}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=lg12 lab=state}
C {devices/lab_pin.sym} 1140 60 0 0 {name=lg13 lab=resetb}
C {devices/lab_pin.sym} 1140 100 0 0 {name=lg14 lab=state}
C {devices/lab_pin.sym} 1260 100 0 0 {name=lg15 lab=stateb}
C {devices/lab_pin.sym} 1340 100 0 0 {name=lg16 lab=stateb}
C {devices/lab_pin.sym} 1420 100 0 0 {name=lg17 lab=q}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=lg18 lab=state}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=lg19 lab=qb}
T {clock gate, kit nand2_1 sizes (0.65/1): no evaluation while disabled} -820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -800 700 0 0 {name=MPclkna
L=0.15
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
C {devices/lab_pin.sym} -820 700 0 0 {name=lg20 lab=clk}
C {devices/lab_pin.sym} -780 670 0 1 {name=lg21 lab=vdd}
C {devices/lab_pin.sym} -780 730 0 1 {name=lg22 lab=clkn}
C {devices/lab_pin.sym} -780 700 0 1 {name=lg23 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -640 700 0 0 {name=MPclknb
L=0.15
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
C {devices/lab_pin.sym} -660 700 0 0 {name=lg24 lab=en}
C {devices/lab_pin.sym} -620 670 0 1 {name=lg25 lab=vdd}
C {devices/lab_pin.sym} -620 730 0 1 {name=lg26 lab=clkn}
C {devices/lab_pin.sym} -620 700 0 1 {name=lg27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -480 700 0 0 {name=MNclkna
L=0.15
W=0.65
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
C {devices/lab_pin.sym} -500 700 0 0 {name=lg28 lab=clk}
C {devices/lab_pin.sym} -460 670 0 1 {name=lg29 lab=clkn}
C {devices/lab_pin.sym} -460 730 0 1 {name=lg30 lab=clkn_stack}
C {devices/lab_pin.sym} -460 700 0 1 {name=lg31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 700 0 0 {name=MNclknb
L=0.15
W=0.65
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
C {devices/lab_pin.sym} -340 700 0 0 {name=lg32 lab=en}
C {devices/lab_pin.sym} -300 670 0 1 {name=lg33 lab=clkn_stack}
C {devices/lab_pin.sym} -300 730 0 1 {name=lg34 lab=vss}
C {devices/lab_pin.sym} -300 700 0 1 {name=lg35 lab=vss}
T {1.3/2, 2 fingers each (kit inv_2):} -180 560 0 0 0.2 0.2 {}
T {tail and four precharge gates} -180 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -160 700 0 0 {name=MPclki
L=0.15
W=2
nf=2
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
C {devices/lab_pin.sym} -180 700 0 0 {name=lg36 lab=clkn}
C {devices/lab_pin.sym} -140 670 0 1 {name=lg37 lab=vdd}
C {devices/lab_pin.sym} -140 730 0 1 {name=lg38 lab=clki}
C {devices/lab_pin.sym} -140 700 0 1 {name=lg39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNclki
L=0.15
W=1.3
nf=2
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
C {devices/lab_pin.sym} -20 700 0 0 {name=lg40 lab=clkn}
C {devices/lab_pin.sym} 20 670 0 1 {name=lg41 lab=clki}
C {devices/lab_pin.sym} 20 730 0 1 {name=lg42 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=lg43 lab=vss}
T {buffers keep the latch off the strongarm nodes, kit buf_1 sizes (0.52/0.79)} -820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -800 1100 0 0 {name=MPlatch_pb
L=0.15
W=0.79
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
C {devices/lab_pin.sym} -820 1100 0 0 {name=lg44 lab=latch_p}
C {devices/lab_pin.sym} -780 1070 0 1 {name=lg45 lab=vdd}
C {devices/lab_pin.sym} -780 1130 0 1 {name=lg46 lab=latch_pb}
C {devices/lab_pin.sym} -780 1100 0 1 {name=lg47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -640 1100 0 0 {name=MNlatch_pb
L=0.15
W=0.52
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
C {devices/lab_pin.sym} -660 1100 0 0 {name=lg48 lab=latch_p}
C {devices/lab_pin.sym} -620 1070 0 1 {name=lg49 lab=latch_pb}
C {devices/lab_pin.sym} -620 1130 0 1 {name=lg50 lab=vss}
C {devices/lab_pin.sym} -620 1100 0 1 {name=lg51 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -480 1100 0 0 {name=MPsetdrive
L=0.15
W=0.79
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
C {devices/lab_pin.sym} -500 1100 0 0 {name=lg52 lab=latch_pb}
C {devices/lab_pin.sym} -460 1070 0 1 {name=lg53 lab=vdd}
C {devices/lab_pin.sym} -460 1130 0 1 {name=lg54 lab=setb}
C {devices/lab_pin.sym} -460 1100 0 1 {name=lg55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -320 1100 0 0 {name=MNsetdrive
L=0.15
W=0.52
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
C {devices/lab_pin.sym} -340 1100 0 0 {name=lg56 lab=latch_pb}
C {devices/lab_pin.sym} -300 1070 0 1 {name=lg57 lab=setb}
C {devices/lab_pin.sym} -300 1130 0 1 {name=lg58 lab=vss}
C {devices/lab_pin.sym} -300 1100 0 1 {name=lg59 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -160 1100 0 0 {name=MPlatch_nb
L=0.15
W=0.79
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
C {devices/lab_pin.sym} -180 1100 0 0 {name=lg60 lab=latch_n}
C {devices/lab_pin.sym} -140 1070 0 1 {name=lg61 lab=vdd}
C {devices/lab_pin.sym} -140 1130 0 1 {name=lg62 lab=latch_nb}
C {devices/lab_pin.sym} -140 1100 0 1 {name=lg63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNlatch_nb
L=0.15
W=0.52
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
C {devices/lab_pin.sym} -20 1100 0 0 {name=lg64 lab=latch_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=lg65 lab=latch_nb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=lg66 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=lg67 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 1100 0 0 {name=MPresetdrive
L=0.15
W=0.79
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
C {devices/lab_pin.sym} 140 1100 0 0 {name=lg68 lab=latch_nb}
C {devices/lab_pin.sym} 180 1070 0 1 {name=lg69 lab=vdd}
C {devices/lab_pin.sym} 180 1130 0 1 {name=lg70 lab=resetb}
C {devices/lab_pin.sym} 180 1100 0 1 {name=lg71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MNresetdrive
L=0.15
W=0.52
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
C {devices/lab_pin.sym} 300 1100 0 0 {name=lg72 lab=latch_nb}
C {devices/lab_pin.sym} 340 1070 0 1 {name=lg73 lab=resetb}
C {devices/lab_pin.sym} 340 1130 0 1 {name=lg74 lab=vss}
C {devices/lab_pin.sym} 340 1100 0 1 {name=lg75 lab=vss}
T {output latch, kit nand sizes (0.65/1): en low forces q = 0} -820 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -800 1500 0 0 {name=MPseta
L=0.15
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
C {devices/lab_pin.sym} -820 1500 0 0 {name=lg76 lab=setb}
C {devices/lab_pin.sym} -780 1470 0 1 {name=lg77 lab=vdd}
C {devices/lab_pin.sym} -780 1530 0 1 {name=lg78 lab=state}
C {devices/lab_pin.sym} -780 1500 0 1 {name=lg79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -640 1500 0 0 {name=MPsetb
L=0.15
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
C {devices/lab_pin.sym} -660 1500 0 0 {name=lg80 lab=stateb}
C {devices/lab_pin.sym} -620 1470 0 1 {name=lg81 lab=vdd}
C {devices/lab_pin.sym} -620 1530 0 1 {name=lg82 lab=state}
C {devices/lab_pin.sym} -620 1500 0 1 {name=lg83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -480 1500 0 0 {name=MNseta
L=0.15
W=0.65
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
C {devices/lab_pin.sym} -500 1500 0 0 {name=lg84 lab=setb}
C {devices/lab_pin.sym} -460 1470 0 1 {name=lg85 lab=state}
C {devices/lab_pin.sym} -460 1530 0 1 {name=lg86 lab=set_stack}
C {devices/lab_pin.sym} -460 1500 0 1 {name=lg87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 1500 0 0 {name=MNsetb
L=0.15
W=0.65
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
C {devices/lab_pin.sym} -340 1500 0 0 {name=lg88 lab=stateb}
C {devices/lab_pin.sym} -300 1470 0 1 {name=lg89 lab=set_stack}
C {devices/lab_pin.sym} -300 1530 0 1 {name=lg90 lab=vss}
C {devices/lab_pin.sym} -300 1500 0 1 {name=lg91 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -160 1500 0 0 {name=MPreseta
L=0.15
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
C {devices/lab_pin.sym} -180 1500 0 0 {name=lg92 lab=resetb}
C {devices/lab_pin.sym} -140 1470 0 1 {name=lg93 lab=vdd}
C {devices/lab_pin.sym} -140 1530 0 1 {name=lg94 lab=stateb}
C {devices/lab_pin.sym} -140 1500 0 1 {name=lg95 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=MPresetb
L=0.15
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=lg96 lab=state}
C {devices/lab_pin.sym} 20 1470 0 1 {name=lg97 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=lg98 lab=stateb}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lg99 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 1500 0 0 {name=MPresetc
L=0.15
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
C {devices/lab_pin.sym} 140 1500 0 0 {name=lg100 lab=en}
C {devices/lab_pin.sym} 180 1470 0 1 {name=lg101 lab=vdd}
C {devices/lab_pin.sym} 180 1530 0 1 {name=lg102 lab=stateb}
C {devices/lab_pin.sym} 180 1500 0 1 {name=lg103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1500 0 0 {name=MNreseta
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 300 1500 0 0 {name=lg104 lab=resetb}
C {devices/lab_pin.sym} 340 1470 0 1 {name=lg105 lab=stateb}
C {devices/lab_pin.sym} 340 1530 0 1 {name=lg106 lab=reset_stack1}
C {devices/lab_pin.sym} 340 1500 0 1 {name=lg107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1500 0 0 {name=MNresetb
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 460 1500 0 0 {name=lg108 lab=state}
C {devices/lab_pin.sym} 500 1470 0 1 {name=lg109 lab=reset_stack1}
C {devices/lab_pin.sym} 500 1530 0 1 {name=lg110 lab=reset_stack2}
C {devices/lab_pin.sym} 500 1500 0 1 {name=lg111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1500 0 0 {name=MNresetc
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 620 1500 0 0 {name=lg112 lab=en}
C {devices/lab_pin.sym} 660 1470 0 1 {name=lg113 lab=reset_stack2}
C {devices/lab_pin.sym} 660 1530 0 1 {name=lg114 lab=vss}
C {devices/lab_pin.sym} 660 1500 0 1 {name=lg115 lab=vss}
T {1.3/2, 2 fingers each (kit inv_2): bitout drives the wire to the clock generator and the host} -820 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -800 1900 0 0 {name=MPq
L=0.15
W=2
nf=2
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
C {devices/lab_pin.sym} -820 1900 0 0 {name=lg116 lab=stateb}
C {devices/lab_pin.sym} -780 1870 0 1 {name=lg117 lab=vdd}
C {devices/lab_pin.sym} -780 1930 0 1 {name=lg118 lab=q}
C {devices/lab_pin.sym} -780 1900 0 1 {name=lg119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -640 1900 0 0 {name=MNq
L=0.15
W=1.3
nf=2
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
C {devices/lab_pin.sym} -660 1900 0 0 {name=lg120 lab=stateb}
C {devices/lab_pin.sym} -620 1870 0 1 {name=lg121 lab=q}
C {devices/lab_pin.sym} -620 1930 0 1 {name=lg122 lab=vss}
C {devices/lab_pin.sym} -620 1900 0 1 {name=lg123 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -480 1900 0 0 {name=MPqb
L=0.15
W=2
nf=2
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
C {devices/lab_pin.sym} -500 1900 0 0 {name=lg124 lab=state}
C {devices/lab_pin.sym} -460 1870 0 1 {name=lg125 lab=vdd}
C {devices/lab_pin.sym} -460 1930 0 1 {name=lg126 lab=qb}
C {devices/lab_pin.sym} -460 1900 0 1 {name=lg127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -320 1900 0 0 {name=MNqb
L=0.15
W=1.3
nf=2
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
C {devices/lab_pin.sym} -340 1900 0 0 {name=lg128 lab=state}
C {devices/lab_pin.sym} -300 1870 0 1 {name=lg129 lab=qb}
C {devices/lab_pin.sym} -300 1930 0 1 {name=lg130 lab=vss}
C {devices/lab_pin.sym} -300 1900 0 1 {name=lg131 lab=vss}
C {devices/lab_pin.sym} -270 -280 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -410 -280 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 -280 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -630 -280 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -280 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 280 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -130 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -270 -30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l12 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -740 -280 0 0 {name=l14 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l15 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -260 -90 0 0 {name=l16 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l17 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l18 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 920 60 0 0 {name=l19 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 140 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l22 sig_type=std_logic lab=state}
C {devices/lab_wire.sym} 1300 100 0 0 {name=l23 sig_type=std_logic lab=stateb}
C {devices/lab_wire.sym} -600 40 0 0 {name=l24 sig_type=std_logic lab=drain_p}
C {devices/lab_wire.sym} 540 40 0 0 {name=l25 sig_type=std_logic lab=drain_n}
C {devices/lab_wire.sym} -100 190 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -510 280 0 0 {name=l27 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} -210 280 0 0 {name=l28 sig_type=std_logic lab=clki}
C {devices/lab_wire.sym} 1090 -140 0 0 {name=l29 sig_type=std_logic lab=setb}
C {devices/lab_wire.sym} 1090 60 0 0 {name=l30 sig_type=std_logic lab=resetb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -300 0 0 {name=Chold1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -330 0 0 {name=lw1 lab=state}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=lw2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=Chold2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=lw3 lab=stateb}
C {devices/lab_pin.sym} 1560 330 0 0 {name=lw4 lab=vss}
T {4x4 um MIM, about 35 fF, on each latch node: with 10 fF or none, ngspice at trtol 3 sometimes landed} 1480 -440 0 0 0.2 0.2 {}
T {this latch in its other state on the step at a clk edge, in phase 2, which swapped the DAC references} 1480 -420 0 0 0.2 0.2 {}
T {under the integrators (8 times in convert_slow at ff_hot without them, with the latch as transistors)} 1480 -400 0 0 0.2 0.2 {}

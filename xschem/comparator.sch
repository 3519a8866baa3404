v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {no evaluation while disabled} 60 145 0 0 0.2 0.2 {}
T {inv_2: tail and four precharge gates} 380 145 0 0 0.2 0.2 {}
T {4/0.15: fast discharge of the drain nodes} 60 465 0 0 0.2 0.2 {}
T {4/0.5: area sets the offset, width the kick-back} 380 465 0 0 0.2 0.2 {}
T {2/0.15: latch gain} 60 625 0 0 0.2 0.2 {}
T {2/0.15: restores the losing side} 700 625 0 0 0.2 0.2 {}
T {1/0.15: precharge within the low phase} 60 785 0 0 0.2 0.2 {}
T {drain nodes precharged too, so no memory of the last decision} 700 785 0 0 0.2 0.2 {}
T {buffers keep the latch state off the strongarm nodes} 60 1105 0 0 0.2 0.2 {}
T {third input tied high to match the reset side} 700 1105 0 0 0.2 0.2 {}
T {enable low forces q = 0} 1020 1105 0 0 0.2 0.2 {}
T {inv_2: flip-flop and clock generator load} 1340 1105 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=en}
C {devices/opin.sym} -200 340 0 0 {name=p7 lab=q}
C {devices/opin.sym} -200 380 0 0 {name=p8 lab=qb}
C {sky130_stdcells/nand2_1.sym} 100 100 0 0 {name=xclkn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 80 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 40 120 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 160 100 0 1 {name=l3 lab=clkn}
C {sky130_stdcells/inv_2.sym} 420 100 0 0 {name=xclki VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 100 0 0 {name=l4 lab=clkn}
C {devices/lab_pin.sym} 460 100 0 1 {name=l5 lab=clki}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 120 390 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 80 420 0 0 {name=l7 lab=clki}
C {devices/lab_pin.sym} 120 450 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 120 420 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=Minp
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
C {devices/lab_pin.sym} 440 390 0 1 {name=l10 lab=drain_p}
C {devices/lab_pin.sym} 400 420 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 440 450 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 440 420 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 420 0 0 {name=Minn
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
C {devices/lab_pin.sym} 760 390 0 1 {name=l14 lab=drain_n}
C {devices/lab_pin.sym} 720 420 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 760 450 0 1 {name=l16 lab=tail}
C {devices/lab_pin.sym} 760 420 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=Mlnp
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
C {devices/lab_pin.sym} 120 550 0 1 {name=l18 lab=latch_p}
C {devices/lab_pin.sym} 80 580 0 0 {name=l19 lab=latch_n}
C {devices/lab_pin.sym} 120 610 0 1 {name=l20 lab=drain_p}
C {devices/lab_pin.sym} 120 580 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=Mlnn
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
C {devices/lab_pin.sym} 440 550 0 1 {name=l22 lab=latch_n}
C {devices/lab_pin.sym} 400 580 0 0 {name=l23 lab=latch_p}
C {devices/lab_pin.sym} 440 610 0 1 {name=l24 lab=drain_n}
C {devices/lab_pin.sym} 440 580 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 580 0 0 {name=Mlpp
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
C {devices/lab_pin.sym} 760 610 0 1 {name=l26 lab=latch_p}
C {devices/lab_pin.sym} 720 580 0 0 {name=l27 lab=latch_n}
C {devices/lab_pin.sym} 760 550 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 760 580 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 580 0 0 {name=Mlpn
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
C {devices/lab_pin.sym} 1080 610 0 1 {name=l30 lab=latch_n}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l31 lab=latch_p}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1080 580 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=Mrlp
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
C {devices/lab_pin.sym} 120 770 0 1 {name=l34 lab=latch_p}
C {devices/lab_pin.sym} 80 740 0 0 {name=l35 lab=clki}
C {devices/lab_pin.sym} 120 710 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 120 740 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 740 0 0 {name=Mrln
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
C {devices/lab_pin.sym} 440 770 0 1 {name=l38 lab=latch_n}
C {devices/lab_pin.sym} 400 740 0 0 {name=l39 lab=clki}
C {devices/lab_pin.sym} 440 710 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 440 740 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 740 0 0 {name=Mrdp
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
C {devices/lab_pin.sym} 760 770 0 1 {name=l42 lab=drain_p}
C {devices/lab_pin.sym} 720 740 0 0 {name=l43 lab=clki}
C {devices/lab_pin.sym} 760 710 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 760 740 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 740 0 0 {name=Mrdn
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
C {devices/lab_pin.sym} 1080 770 0 1 {name=l46 lab=drain_n}
C {devices/lab_pin.sym} 1040 740 0 0 {name=l47 lab=clki}
C {devices/lab_pin.sym} 1080 710 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1080 740 0 1 {name=l49 lab=vdd}
C {sky130_stdcells/buf_1.sym} 100 1060 0 0 {name=xsetb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1060 0 0 {name=l50 lab=latch_p}
C {devices/lab_pin.sym} 140 1060 0 1 {name=l51 lab=setb}
C {sky130_stdcells/buf_1.sym} 420 1060 0 0 {name=xresetb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1060 0 0 {name=l52 lab=latch_n}
C {devices/lab_pin.sym} 460 1060 0 1 {name=l53 lab=resetb}
C {sky130_stdcells/nand3_1.sym} 740 1060 0 0 {name=xset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 1020 0 0 {name=l54 lab=setb}
C {devices/lab_pin.sym} 680 1060 0 0 {name=l55 lab=stateb}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 800 1060 0 1 {name=l57 lab=state}
C {sky130_stdcells/nand3_1.sym} 1060 1060 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l58 lab=resetb}
C {devices/lab_pin.sym} 1000 1060 0 0 {name=l59 lab=state}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l61 lab=stateb}
C {sky130_stdcells/inv_2.sym} 1380 1060 0 0 {name=xq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 1060 0 0 {name=l62 lab=stateb}
C {devices/lab_pin.sym} 1420 1060 0 1 {name=l63 lab=q}
C {sky130_stdcells/inv_2.sym} 100 1220 0 0 {name=xqb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1220 0 0 {name=l64 lab=state}
C {devices/lab_pin.sym} 140 1220 0 1 {name=l65 lab=qb}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {inv_1: one gate load each} 60 145 0 0 0.2 0.2 {}
T {inv_2: reset gates, 16 um nmos} 60 285 0 0 0.2 0.2 {}
T {inv_4: reset gates, 32 um pmos} 380 285 0 0 0.2 0.2 {}
T {nor3_1: phase 1 waits for phase 2 to be off} 60 565 0 0 0.2 0.2 {}
T {nor3_1: phase 2 waits for the late phase 1 to be off} 380 565 0 0 0.2 0.2 {}
T {8 stages set the non-overlap at clk rise} 60 845 0 0 0.2 0.2 {}
T {8 stages set the non-overlap at clk fall} 60 1265 0 0 0.2 0.2 {}
T {2 stages: top plates open about 1 ns before the bottom plates} 60 1685 0 0 0.2 0.2 {}
T {2 stages: feedback switches open about 1 ns after the top plates} 700 1685 0 0 0.2 0.2 {}
T {or2_1: rises with phase 2, falls late} 1340 1685 0 0 0.2 0.2 {}
T {buf_4: 80 um of top-plate nmos and the comparator} 60 1965 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 380 1965 0 0 0.2 0.2 {}
T {inv_4: 26 um nmos} 700 1965 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 1020 1965 0 0 0.2 0.2 {}
T {inv_2: 16 um nmos} 1340 1965 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 60 2105 0 0 0.2 0.2 {}
T {inv_2: 16 um nmos} 380 2105 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 700 2105 0 0 0.2 0.2 {}
T {inv_2: 16 um nmos} 1020 2105 0 0 0.2 0.2 {}
T {nand3_2: only the inv_4} 1340 2105 0 0 0.2 0.2 {}
T {inv_4: 160 um of nmos, 1 ns edges} 60 2245 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 380 2245 0 0 0.2 0.2 {}
T {inv_2: 32 um nmos} 700 2245 0 0 0.2 0.2 {}
T {nand3_2: 32 um pmos} 1020 2245 0 0 0.2 0.2 {}
T {inv_2: 32 um nmos} 1340 2245 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=test}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=stim}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=y}
C {devices/opin.sym} -200 380 0 0 {name=p8 lab=p1}
C {devices/opin.sym} -200 420 0 0 {name=p9 lab=p1b}
C {devices/opin.sym} -200 460 0 0 {name=p10 lab=p1e}
C {devices/opin.sym} -200 500 0 0 {name=p11 lab=p1i}
C {devices/opin.sym} -200 540 0 0 {name=p12 lab=p1ib}
C {devices/opin.sym} -200 580 0 0 {name=p13 lab=p1sp}
C {devices/opin.sym} -200 620 0 0 {name=p14 lab=p1spb}
C {devices/opin.sym} -200 660 0 0 {name=p15 lab=p1sn}
C {devices/opin.sym} -200 700 0 0 {name=p16 lab=p1snb}
C {devices/opin.sym} -200 740 0 0 {name=p17 lab=p2}
C {devices/opin.sym} -200 780 0 0 {name=p18 lab=p2b}
C {devices/opin.sym} -200 820 0 0 {name=p19 lab=p2p}
C {devices/opin.sym} -200 860 0 0 {name=p20 lab=p2pb}
C {devices/opin.sym} -200 900 0 0 {name=p21 lab=p2n}
C {devices/opin.sym} -200 940 0 0 {name=p22 lab=p2nb}
C {devices/opin.sym} -200 980 0 0 {name=p23 lab=rst}
C {devices/opin.sym} -200 1020 0 0 {name=p24 lab=rstb}
C {sky130_stdcells/inv_1.sym} 100 100 0 0 {name=xclkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 100 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 140 100 0 1 {name=l2 lab=clkb}
C {sky130_stdcells/inv_1.sym} 420 100 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 460 100 0 1 {name=l4 lab=enb}
C {sky130_stdcells/inv_1.sym} 740 100 0 0 {name=xtestb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 100 0 0 {name=l5 lab=test}
C {devices/lab_pin.sym} 780 100 0 1 {name=l6 lab=testb}
C {sky130_stdcells/inv_1.sym} 1060 100 0 0 {name=xstimb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1020 100 0 0 {name=l7 lab=stim}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l8 lab=stimb}
C {sky130_stdcells/inv_1.sym} 1380 100 0 0 {name=xyb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 100 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l10 lab=yb}
C {sky130_stdcells/inv_2.sym} 100 240 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 240 0 0 {name=l11 lab=ready}
C {devices/lab_pin.sym} 140 240 0 1 {name=l12 lab=rst}
C {sky130_stdcells/inv_4.sym} 420 240 0 0 {name=xrstb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 240 0 0 {name=l13 lab=rst}
C {devices/lab_pin.sym} 460 240 0 1 {name=l14 lab=rstb}
C {sky130_stdcells/nor3_1.sym} 100 520 0 0 {name=xph1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 480 0 0 {name=l15 lab=clkb}
C {devices/lab_pin.sym} 40 520 0 0 {name=l16 lab=fb2}
C {devices/lab_pin.sym} 40 560 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 160 520 0 1 {name=l18 lab=ph1}
C {sky130_stdcells/nor3_1.sym} 420 520 0 0 {name=xph2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 480 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} 360 520 0 0 {name=l20 lab=fb1}
C {devices/lab_pin.sym} 360 560 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 480 520 0 1 {name=l22 lab=ph2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 800 0 0 {name=xdf2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 800 0 0 {name=l23 lab=late2}
C {devices/lab_pin.sym} 140 800 0 1 {name=l24 lab=fb2_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 420 800 0 0 {name=xdf2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 800 0 0 {name=l25 lab=fb2_1}
C {devices/lab_pin.sym} 460 800 0 1 {name=l26 lab=fb2_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 740 800 0 0 {name=xdf2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 800 0 0 {name=l27 lab=fb2_2}
C {devices/lab_pin.sym} 780 800 0 1 {name=l28 lab=fb2_3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1060 800 0 0 {name=xdf2_4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1020 800 0 0 {name=l29 lab=fb2_3}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l30 lab=fb2_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 800 0 0 {name=xdf2_5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 800 0 0 {name=l31 lab=fb2_4}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l32 lab=fb2_5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 940 0 0 {name=xdf2_6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 940 0 0 {name=l33 lab=fb2_5}
C {devices/lab_pin.sym} 140 940 0 1 {name=l34 lab=fb2_6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 420 940 0 0 {name=xdf2_7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 940 0 0 {name=l35 lab=fb2_6}
C {devices/lab_pin.sym} 460 940 0 1 {name=l36 lab=fb2_7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 740 940 0 0 {name=xdf2_8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 940 0 0 {name=l37 lab=fb2_7}
C {devices/lab_pin.sym} 780 940 0 1 {name=l38 lab=fb2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 1220 0 0 {name=xdf1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1220 0 0 {name=l39 lab=p1}
C {devices/lab_pin.sym} 140 1220 0 1 {name=l40 lab=fb1_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 420 1220 0 0 {name=xdf1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1220 0 0 {name=l41 lab=fb1_1}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l42 lab=fb1_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 740 1220 0 0 {name=xdf1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 1220 0 0 {name=l43 lab=fb1_2}
C {devices/lab_pin.sym} 780 1220 0 1 {name=l44 lab=fb1_3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1060 1220 0 0 {name=xdf1_4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l45 lab=fb1_3}
C {devices/lab_pin.sym} 1100 1220 0 1 {name=l46 lab=fb1_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 1220 0 0 {name=xdf1_5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 1220 0 0 {name=l47 lab=fb1_4}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l48 lab=fb1_5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 1360 0 0 {name=xdf1_6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1360 0 0 {name=l49 lab=fb1_5}
C {devices/lab_pin.sym} 140 1360 0 1 {name=l50 lab=fb1_6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 420 1360 0 0 {name=xdf1_7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1360 0 0 {name=l51 lab=fb1_6}
C {devices/lab_pin.sym} 460 1360 0 1 {name=l52 lab=fb1_7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 740 1360 0 0 {name=xdf1_8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 1360 0 0 {name=l53 lab=fb1_7}
C {devices/lab_pin.sym} 780 1360 0 1 {name=l54 lab=fb1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 1640 0 0 {name=xdl_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1640 0 0 {name=l55 lab=ph1}
C {devices/lab_pin.sym} 140 1640 0 1 {name=l56 lab=late1_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 420 1640 0 0 {name=xdl_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1640 0 0 {name=l57 lab=late1_1}
C {devices/lab_pin.sym} 460 1640 0 1 {name=l58 lab=late1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 740 1640 0 0 {name=xdh_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 1640 0 0 {name=l59 lab=ph2}
C {devices/lab_pin.sym} 780 1640 0 1 {name=l60 lab=ph2_late_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1060 1640 0 0 {name=xdh_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1020 1640 0 0 {name=l61 lab=ph2_late_1}
C {devices/lab_pin.sym} 1100 1640 0 1 {name=l62 lab=ph2_late}
C {sky130_stdcells/or2_1.sym} 1380 1640 0 0 {name=xhold2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1320 1620 0 0 {name=l63 lab=ph2}
C {devices/lab_pin.sym} 1320 1660 0 0 {name=l64 lab=ph2_late}
C {devices/lab_pin.sym} 1440 1640 0 1 {name=l65 lab=late2}
C {sky130_stdcells/buf_4.sym} 100 1920 0 0 {name=xp1e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1920 0 0 {name=l66 lab=ph1}
C {devices/lab_pin.sym} 140 1920 0 1 {name=l67 lab=p1e}
C {sky130_stdcells/nand3_2.sym} 420 1920 0 0 {name=xp1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1880 0 0 {name=l68 lab=late1}
C {devices/lab_pin.sym} 360 1920 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 360 1960 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 480 1920 0 1 {name=l71 lab=p1b}
C {sky130_stdcells/inv_4.sym} 740 1920 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 1920 0 0 {name=l72 lab=p1b}
C {devices/lab_pin.sym} 780 1920 0 1 {name=l73 lab=p1}
C {sky130_stdcells/nand3_2.sym} 1060 1920 0 0 {name=xp1ib VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 1880 0 0 {name=l74 lab=late1}
C {devices/lab_pin.sym} 1000 1920 0 0 {name=l75 lab=testb}
C {devices/lab_pin.sym} 1000 1960 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1120 1920 0 1 {name=l77 lab=p1ib}
C {sky130_stdcells/inv_2.sym} 1380 1920 0 0 {name=xp1i VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 1920 0 0 {name=l78 lab=p1ib}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l79 lab=p1i}
C {sky130_stdcells/nand3_2.sym} 100 2060 0 0 {name=xp1spb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 2020 0 0 {name=l80 lab=late1}
C {devices/lab_pin.sym} 40 2060 0 0 {name=l81 lab=test}
C {devices/lab_pin.sym} 40 2100 0 0 {name=l82 lab=stim}
C {devices/lab_pin.sym} 160 2060 0 1 {name=l83 lab=p1spb}
C {sky130_stdcells/inv_2.sym} 420 2060 0 0 {name=xp1sp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 2060 0 0 {name=l84 lab=p1spb}
C {devices/lab_pin.sym} 460 2060 0 1 {name=l85 lab=p1sp}
C {sky130_stdcells/nand3_2.sym} 740 2060 0 0 {name=xp1snb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 2020 0 0 {name=l86 lab=late1}
C {devices/lab_pin.sym} 680 2060 0 0 {name=l87 lab=test}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l88 lab=stimb}
C {devices/lab_pin.sym} 800 2060 0 1 {name=l89 lab=p1snb}
C {sky130_stdcells/inv_2.sym} 1060 2060 0 0 {name=xp1sn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1020 2060 0 0 {name=l90 lab=p1snb}
C {devices/lab_pin.sym} 1100 2060 0 1 {name=l91 lab=p1sn}
C {sky130_stdcells/nand3_2.sym} 1380 2060 0 0 {name=xp2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1320 2020 0 0 {name=l92 lab=ph2}
C {devices/lab_pin.sym} 1320 2060 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1440 2060 0 1 {name=l95 lab=p2b}
C {sky130_stdcells/inv_4.sym} 100 2200 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 2200 0 0 {name=l96 lab=p2b}
C {devices/lab_pin.sym} 140 2200 0 1 {name=l97 lab=p2}
C {sky130_stdcells/nand3_2.sym} 420 2200 0 0 {name=xp2pb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2160 0 0 {name=l98 lab=late2}
C {devices/lab_pin.sym} 360 2200 0 0 {name=l99 lab=y}
C {devices/lab_pin.sym} 360 2240 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 480 2200 0 1 {name=l101 lab=p2pb}
C {sky130_stdcells/inv_2.sym} 740 2200 0 0 {name=xp2p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 2200 0 0 {name=l102 lab=p2pb}
C {devices/lab_pin.sym} 780 2200 0 1 {name=l103 lab=p2p}
C {sky130_stdcells/nand3_2.sym} 1060 2200 0 0 {name=xp2nb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 2160 0 0 {name=l104 lab=late2}
C {devices/lab_pin.sym} 1000 2200 0 0 {name=l105 lab=yb}
C {devices/lab_pin.sym} 1000 2240 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=l107 lab=p2nb}
C {sky130_stdcells/inv_2.sym} 1380 2200 0 0 {name=xp2n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 2200 0 0 {name=l108 lab=p2nb}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l109 lab=p2n}
T {o21a_1 chain: each stage sets in its phase once the one before is set, and holds} 60 445 0 0 0.2 0.2 {}
T {until en falls; p2 and p1e, which never overlap; 16 stages release the resets at the 8th phase 1} 60 465 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 100 400 0 0 {name=xstage1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 360 0 0 {name=l110 lab=stage1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l111 lab=p2}
C {devices/lab_pin.sym} 20 440 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 180 400 0 1 {name=l113 lab=stage1}
C {sky130_stdcells/o21a_1.sym} 420 400 0 0 {name=xstage2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 360 0 0 {name=l114 lab=stage2}
C {devices/lab_pin.sym} 340 400 0 0 {name=l115 lab=p1e}
C {devices/lab_pin.sym} 340 440 0 0 {name=l116 lab=stage1}
C {devices/lab_pin.sym} 500 400 0 1 {name=l117 lab=stage2}
C {sky130_stdcells/o21a_1.sym} 740 400 0 0 {name=xstage3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 360 0 0 {name=l118 lab=stage3}
C {devices/lab_pin.sym} 660 400 0 0 {name=l119 lab=p2}
C {devices/lab_pin.sym} 660 440 0 0 {name=l120 lab=stage2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l121 lab=stage3}
C {sky130_stdcells/o21a_1.sym} 1060 400 0 0 {name=xstage4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 360 0 0 {name=l122 lab=stage4}
C {devices/lab_pin.sym} 980 400 0 0 {name=l123 lab=p1e}
C {devices/lab_pin.sym} 980 440 0 0 {name=l124 lab=stage3}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l125 lab=stage4}
C {sky130_stdcells/o21a_1.sym} 100 2400 0 0 {name=xstage5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 2360 0 0 {name=l126 lab=stage5}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l127 lab=p2}
C {devices/lab_pin.sym} 20 2440 0 0 {name=l128 lab=stage4}
C {devices/lab_pin.sym} 180 2400 0 1 {name=l129 lab=stage5}
C {sky130_stdcells/o21a_1.sym} 420 2400 0 0 {name=xstage6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 2360 0 0 {name=l130 lab=stage6}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l131 lab=p1e}
C {devices/lab_pin.sym} 340 2440 0 0 {name=l132 lab=stage5}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l133 lab=stage6}
C {sky130_stdcells/o21a_1.sym} 740 2400 0 0 {name=xstage7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 2360 0 0 {name=l134 lab=stage7}
C {devices/lab_pin.sym} 660 2400 0 0 {name=l135 lab=p2}
C {devices/lab_pin.sym} 660 2440 0 0 {name=l136 lab=stage6}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l137 lab=stage7}
C {sky130_stdcells/o21a_1.sym} 1060 2400 0 0 {name=xstage8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 2360 0 0 {name=l138 lab=stage8}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l139 lab=p1e}
C {devices/lab_pin.sym} 980 2440 0 0 {name=l140 lab=stage7}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=l141 lab=stage8}
C {sky130_stdcells/o21a_1.sym} 100 2540 0 0 {name=xstage9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 2500 0 0 {name=l142 lab=stage9}
C {devices/lab_pin.sym} 20 2540 0 0 {name=l143 lab=p2}
C {devices/lab_pin.sym} 20 2580 0 0 {name=l144 lab=stage8}
C {devices/lab_pin.sym} 180 2540 0 1 {name=l145 lab=stage9}
C {sky130_stdcells/o21a_1.sym} 420 2540 0 0 {name=xstage10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 2500 0 0 {name=l146 lab=stage10}
C {devices/lab_pin.sym} 340 2540 0 0 {name=l147 lab=p1e}
C {devices/lab_pin.sym} 340 2580 0 0 {name=l148 lab=stage9}
C {devices/lab_pin.sym} 500 2540 0 1 {name=l149 lab=stage10}
C {sky130_stdcells/o21a_1.sym} 740 2540 0 0 {name=xstage11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 2500 0 0 {name=l150 lab=stage11}
C {devices/lab_pin.sym} 660 2540 0 0 {name=l151 lab=p2}
C {devices/lab_pin.sym} 660 2580 0 0 {name=l152 lab=stage10}
C {devices/lab_pin.sym} 820 2540 0 1 {name=l153 lab=stage11}
C {sky130_stdcells/o21a_1.sym} 1060 2540 0 0 {name=xstage12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 2500 0 0 {name=l154 lab=stage12}
C {devices/lab_pin.sym} 980 2540 0 0 {name=l155 lab=p1e}
C {devices/lab_pin.sym} 980 2580 0 0 {name=l156 lab=stage11}
C {devices/lab_pin.sym} 1140 2540 0 1 {name=l157 lab=stage12}
C {sky130_stdcells/o21a_1.sym} 100 2680 0 0 {name=xstage13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 2640 0 0 {name=l158 lab=stage13}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l159 lab=p2}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l160 lab=stage12}
C {devices/lab_pin.sym} 180 2680 0 1 {name=l161 lab=stage13}
C {sky130_stdcells/o21a_1.sym} 420 2680 0 0 {name=xstage14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 2640 0 0 {name=l162 lab=stage14}
C {devices/lab_pin.sym} 340 2680 0 0 {name=l163 lab=p1e}
C {devices/lab_pin.sym} 340 2720 0 0 {name=l164 lab=stage13}
C {devices/lab_pin.sym} 500 2680 0 1 {name=l165 lab=stage14}
C {sky130_stdcells/o21a_1.sym} 740 2680 0 0 {name=xstage15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 2640 0 0 {name=l166 lab=stage15}
C {devices/lab_pin.sym} 660 2680 0 0 {name=l167 lab=p2}
C {devices/lab_pin.sym} 660 2720 0 0 {name=l168 lab=stage14}
C {devices/lab_pin.sym} 820 2680 0 1 {name=l169 lab=stage15}
C {sky130_stdcells/o21a_1.sym} 1060 2680 0 0 {name=xstage16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 2640 0 0 {name=l170 lab=ready}
C {devices/lab_pin.sym} 980 2680 0 0 {name=l171 lab=p1e}
C {devices/lab_pin.sym} 980 2720 0 0 {name=l172 lab=stage15}
C {devices/lab_pin.sym} 1140 2680 0 1 {name=l173 lab=ready}
T {10 fF wire load on each stage output: under the loose tolerances of the system testbenches ngspice} 60 2760 0 0 0.2 0.2 {}
T {can set a stage one phase early, as the kit cells carry no junction capacitance; the load makes it rarer} 60 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 430 0 0 {name=Cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 400 0 0 {name=l300 lab=stage1}
C {devices/lab_pin.sym} 250 460 0 0 {name=l301 lab=vss}
C {devices/capa.sym} 570 430 0 0 {name=Cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 400 0 0 {name=l302 lab=stage2}
C {devices/lab_pin.sym} 570 460 0 0 {name=l303 lab=vss}
C {devices/capa.sym} 890 430 0 0 {name=Cwire3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 890 400 0 0 {name=l304 lab=stage3}
C {devices/lab_pin.sym} 890 460 0 0 {name=l305 lab=vss}
C {devices/capa.sym} 1210 430 0 0 {name=Cwire4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1210 400 0 0 {name=l306 lab=stage4}
C {devices/lab_pin.sym} 1210 460 0 0 {name=l307 lab=vss}
C {devices/capa.sym} 250 2430 0 0 {name=Cwire5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 2400 0 0 {name=l308 lab=stage5}
C {devices/lab_pin.sym} 250 2460 0 0 {name=l309 lab=vss}
C {devices/capa.sym} 570 2430 0 0 {name=Cwire6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 2400 0 0 {name=l310 lab=stage6}
C {devices/lab_pin.sym} 570 2460 0 0 {name=l311 lab=vss}
C {devices/capa.sym} 890 2430 0 0 {name=Cwire7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 890 2400 0 0 {name=l312 lab=stage7}
C {devices/lab_pin.sym} 890 2460 0 0 {name=l313 lab=vss}
C {devices/capa.sym} 1210 2430 0 0 {name=Cwire8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1210 2400 0 0 {name=l314 lab=stage8}
C {devices/lab_pin.sym} 1210 2460 0 0 {name=l315 lab=vss}
C {devices/capa.sym} 250 2570 0 0 {name=Cwire9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 2540 0 0 {name=l316 lab=stage9}
C {devices/lab_pin.sym} 250 2600 0 0 {name=l317 lab=vss}
C {devices/capa.sym} 570 2570 0 0 {name=Cwire10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 2540 0 0 {name=l318 lab=stage10}
C {devices/lab_pin.sym} 570 2600 0 0 {name=l319 lab=vss}
C {devices/capa.sym} 890 2570 0 0 {name=Cwire11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 890 2540 0 0 {name=l320 lab=stage11}
C {devices/lab_pin.sym} 890 2600 0 0 {name=l321 lab=vss}
C {devices/capa.sym} 1210 2570 0 0 {name=Cwire12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1210 2540 0 0 {name=l322 lab=stage12}
C {devices/lab_pin.sym} 1210 2600 0 0 {name=l323 lab=vss}
C {devices/capa.sym} 250 2710 0 0 {name=Cwire13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 2680 0 0 {name=l324 lab=stage13}
C {devices/lab_pin.sym} 250 2740 0 0 {name=l325 lab=vss}
C {devices/capa.sym} 570 2710 0 0 {name=Cwire14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 2680 0 0 {name=l326 lab=stage14}
C {devices/lab_pin.sym} 570 2740 0 0 {name=l327 lab=vss}
C {devices/capa.sym} 890 2710 0 0 {name=Cwire15 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 890 2680 0 0 {name=l328 lab=stage15}
C {devices/lab_pin.sym} 890 2740 0 0 {name=l329 lab=vss}
C {devices/capa.sym} 1210 2710 0 0 {name=Cwire16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1210 2680 0 0 {name=l330 lab=ready}
C {devices/lab_pin.sym} 1210 2740 0 0 {name=l331 lab=vss}

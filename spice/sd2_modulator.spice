* second-order switched-capacitor modulator with stimulus input

.include integrator2.spice

.subckt sd2_modulator vdd vss inp inn refp refn vcm clk en fast test stim bitout

xbias vdd vss en fast ib1 ib2 bias
xclock vdd vss clk en test stim bitout p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb
+ p2n p2nb rst rstb clockgen

xint1 vdd vss inp inn refp refn vcm ib1 en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
+ p2 p2b p2p p2pb p2n p2nb rst rstb v1p v1n integrator1
xint2 vdd vss v1p v1n refp refn vcm ib2 en p1 p1b p1e p2 p2b p2p p2pb p2n p2nb
+ rst rstb v2p v2n integrator2

* decides on p1e rising; q is the loop bit and the output pin
xcompare vdd vss v2p v2n p1e en bitout bitoutb comparator

* supply decoupling, 8 units of 30 um x 30 um (about 15 pF)
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimates for the long nets between blocks
cwire_v1p v1p vss 30f
cwire_v1n v1n vss 30f
cwire_v2p v2p vss 20f
cwire_v2n v2n vss 20f
cwire_ib1 ib1 vss 50f
cwire_ib2 ib2 vss 50f
cwire_bitout bitout vss 30f
.ends

bias start-up from enable and from a supply ramp

* cell stepped by en
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdd_a 1
vcell_a vdd_a vdd_cell_a 0
vin_en_a en_in_a 0 pwl(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd})
vin_fast_a fast_in_a 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
xbuf_en_a en_in_a 0 0 vdd_a vdd_a en_a sky130_fd_sc_hd__buf_2
xbuf_fast_a fast_in_a 0 0 vdd_a vdd_a fast_a sky130_fd_sc_hd__buf_2
xbias_a vdd_cell_a 0 en_a fast_a ib1_a ib2_a bias
vmeter1_a ib1_a load1_a 0
vmeter2_a ib2_a load2_a 0
xload1_a load1_a load1_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload2_a load2_a load2_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cwire1_a load1_a 0 0.2p
cwire2_a load2_a 0 0.2p

* cell on a 1 ms supply ramp with en and fast high
vsupply_b supply_b 0 pwl(0 0 1m {vdd})
rsupply_b supply_b vdd_b 1
xbuf_en_b supply_b 0 0 vdd_b vdd_b en_b sky130_fd_sc_hd__buf_2
xbuf_fast_b supply_b 0 0 vdd_b vdd_b fast_b sky130_fd_sc_hd__buf_2
xbias_b vdd_b 0 en_b fast_b ib1_b ib2_b bias
vmeter1_b ib1_b load1_b 0
xload1_b load1_b load1_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload2_b ib2_b ib2_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cwire1_b load1_b 0 0.2p
cwire2_b ib2_b 0 0.2p

* uic starts every node at 0 V with no operating point
.tran 10n 1.02m 0 100n uic
.save v(en_a) v(vdd_b) i(vcell_a) i(vmeter1_a) i(vmeter2_a) i(vmeter1_b)

.control
run

* half the 40 uA of ib1
let threshold = 20u
let t = time
let vhalf = 0.5 * vecmax(v(en_a))
let v90 = 0.9 * vecmax(v(vdd_b))

* after en rises
* a cell that never starts reads about 1e6 us, because the start is taken as the first sample after the last one below threshold
meas tran en_rise when v(en_a)=$&vhalf rise=1
let window = (t gt en_rise) and (t lt 9.9u)
let below = window and (i(vmeter1_a) lt threshold)
let last_below = vecmax(t * below)
let settled = window and (t gt last_below)
let startup_en = vecmin(t + 1 - settled) - en_rise

* after the supply ramp passes 90 %
meas tran supply_up when v(vdd_b)=$&v90 rise=1
let below_b = i(vmeter1_b) lt threshold
let last_below_b = vecmax(t * below_b)
let settled_b = t gt last_below_b
let startup_ramp = vecmin(t + 1 - settled_b) - supply_up
if startup_ramp lt 0
  let startup_ramp = 0
end

let startup_en_us = 1e6 * startup_en
let startup_ramp_us = 1e6 * startup_ramp
let startup_us = startup_en_us
if startup_ramp_us gt startup_en_us
  let startup_us = startup_ramp_us
end

* fast mode, power-down, then slow mode
meas tran ib1_fast avg i(vmeter1_a) from=8u to=9.9u
meas tran ib2_fast avg i(vmeter2_a) from=8u to=9.9u
meas tran idd_fast avg i(vcell_a) from=8u to=9.9u
meas tran idd_off avg i(vcell_a) from=16u to=19.9u
meas tran ib1_slow avg i(vmeter1_a) from=28u to=29.9u
meas tran ib2_slow avg i(vmeter2_a) from=28u to=29.9u
let ib1_fast_ua = 1e6 * ib1_fast
let ib2_fast_ua = 1e6 * ib2_fast
let ib1_slow_ua = 1e6 * ib1_slow
let ib2_slow_ua = 1e6 * ib2_slow
let idd_fast_ua = 1e6 * idd_fast
let idd_off_na = 1e9 * idd_off

print startup_us startup_en_us startup_ramp_us
print ib1_fast_ua ib2_fast_ua ib1_slow_ua ib2_slow_ua idd_fast_ua idd_off_na
.endc

.end

clockgen_timing: phase gaps of the clock generator at both clk edges, switch networks as load

.include host.spice

.param period=390.625n

vsupply vdd 0 {vdd}
vhost vddio 0 {vdd}
vcommon vcm 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5
xpins clk clkb en fast test vddio 0 host_pins period={period} t_enable=100n fast_mode=1
vstim stim 0 0
vbit y 0 {vdd}

xclock vdd 0 clk en test stim y p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb
+ p2n p2nb rst rstb clockgen

* gate loads of both switch networks and the comparator, analog nodes held at vcm
xswitch1 vdd 0 vcm vcm refp refn vcm p1e p1i p1ib p1sp p1spb p1sn p1snb p2 p2b p2p p2pb p2n p2nb
+ rst rstb vcm vcm vcm vcm switches1
xswitch2 vdd 0 vcm vcm refp refn vcm p1e p1 p1b p2 p2b p2p p2pb p2n p2nb rst rstb vcm vcm vcm vcm
+ switches2
xcompare vdd 0 vcm vcm p1e en q qb comparator

* switch gates of both amplifiers
cota_p1 p1 0 20f
cota_p2 p2 0 20f
cota_p2b p2b 0 15f
cota_rst rst 0 50f

.tran 0.05n 0.62u 0 0.1n

.control
save v(clk) v(p1) v(p1e) v(p2) v(p2p) v(p2n)
run

* edges of the second cycle after enable, 50 % points
let half = 0.5 * vecmax(v(clk))
meas tran t_rise when v(clk)=$&half rise=2
meas tran t_fall when v(clk)=$&half fall=2
meas tran p2_off when v(p2)=$&half fall=1 from=$&t_rise
meas tran p2p_off when v(p2p)=$&half fall=1 from=$&t_rise
meas tran p1e_on when v(p1e)=$&half rise=1 from=$&t_rise
meas tran p1_on when v(p1)=$&half rise=1 from=$&t_rise
meas tran p1e_off when v(p1e)=$&half fall=1 from=$&t_fall
meas tran p1_off when v(p1)=$&half fall=1 from=$&t_fall
meas tran p2_on when v(p2)=$&half rise=1 from=$&t_fall
meas tran p2p_on when v(p2p)=$&half rise=1 from=$&t_fall

* clk rise: p2 off, then p2p and p2n, then p1e on, then p1
let rise_p2_p2p_ns = (p2p_off - p2_off) * 1e9
let rise_p2p_p1e_ns = (p1e_on - p2p_off) * 1e9
let rise_p2_p1e_ns = (p1e_on - p2_off) * 1e9
let rise_p2_p1_ns = (p1_on - p2_off) * 1e9

* clk fall: p1e off, then p1, then p2 with p2p and p2n
let fall_p1e_p1_ns = (p1_off - p1e_off) * 1e9
let fall_p1_p2_ns = (p2_on - p1_off) * 1e9
let fall_p1e_p2_ns = (p2_on - p1e_off) * 1e9
let fall_p2_p2p_ns = (p2p_on - p2_on) * 1e9

print rise_p2_p2p_ns rise_p2p_p1e_ns rise_p2_p1e_ns rise_p2_p1_ns
print fall_p1e_p1_ns fall_p1_p2_ns fall_p1e_p2_ns fall_p2_p2p_ns
.endc

.end

model_comparator: offset and hysteresis by the comparator bench's two ramps, shorter

.include @HEADER@
.include @NETLIST@

.param period=390.625n
.param start=200n
.param cycles=32
.csparam period={period}
.csparam start={start}
.csparam cycles={cycles}

* supply, clock and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
ven en_drive 0 pwl(0 0 100n 0 102n {vdd})
xbclk clk_drive vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xben en_drive vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* differential input, a ramp for the threshold
vramp ramp 0 pwl(0 -1 {start+period/2} -1 {start+(cycles+0.5)*period} 1 {start+(2*cycles+0.5)*period} -1)
vspan span 0 40m
voffset offset 0 0
bsig sig 0 v = v(span) * v(ramp) + v(offset)
bp sourcep 0 v = {vcm} + 0.5 * v(sig)
bn sourcen 0 v = {vcm} - 0.5 * v(sig)
rinp sourcep inp 1k
rinn sourcen inn 1k

xdut vdd vss inp inn clk en q qb comparator

* bitout flip-flop and the clock generator input as loads
xflop clk q vss vss vdd vdd flop sky130_fd_sc_hd__dfxtp_1
xyload q vss vss vdd vdd yb sky130_fd_sc_hd__inv_1
xqbload qb vss vss vdd vdd qbload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk) v(q) v(sig)
let level = 0.5 * @vsupply[dc]
set half = "$&level"
let level = 0.9 * @vsupply[dc]
set top = "$&level"
let level = 0.1 * @vsupply[dc]
set bottom = "$&level"
let level = start + (cycles + 0.5) * period
set turn = "$&level"
let level = start + (2 * cycles + 1) * period
set finish = "$&level"
let fine = 2.5m
let step = 2 * fine / cycles

* coarse threshold, a rising ramp of 80 mV over the cycles
tran 1n $turn 0 20n
meas tran coarse find v(sig) when v(q) = $half rise = 1 > /dev/null
* centre the fine ramp half a coarse step below the crossing
let level = coarse - 40m / cycles
set coarse = "$&level"

* fine ramp of 5 mV over the cycles, up and back down
* the threshold lies within one step below the up crossing and above the down crossing
alter vspan dc = $&fine
alter voffset dc = $coarse
tran 1n $finish 0 20n
meas tran up find v(sig) when v(q) = $half rise = 1 > /dev/null
meas tran down find v(sig) when v(q) = $half fall = 1 td = $turn > /dev/null
let offset = 0.5 * (up + down)
set offset = "$&offset"
let offset_mv = 1000 * offset
let hysteresis_mv = 1000 * (up - down - step)
set offset_mv = "$&offset_mv"
set hysteresis_mv = "$&hysteresis_mv"

echo "offset_mv = $offset_mv"
echo "hysteresis_mv = $hysteresis_mv"
.endc

.end

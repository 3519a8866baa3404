model_capacitors: first integrator's sampling and integrating capacitors at 1 MHz

.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vrefn refn 0 {vcm - vref / 2}

* first integrator's capacitors, switches in phase 2: Cs1 from the reference, Ci1 from the output
xcaps_s vdd 0 vcm vcm refs refn vcm 0 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ sum_s sum_sn out_s out_sn switches1
vrefs refs 0 {vcm + vref / 2} ac 1
vsum_s sum_s 0 {vcm}
vsum_sn sum_sn 0 {vcm}
vout_s out_s 0 {vcm}
vout_sn out_sn 0 {vcm}
xcaps_i vdd 0 vcm vcm refn refn vcm 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ sum_i sum_in out_i out_in switches1
vsum_i sum_i 0 {vcm}
vsum_in sum_in 0 {vcm}
vout_i out_i 0 {vcm} ac 1
vout_in out_in 0 {vcm}

.control
set num_threads=1
ac dec 10 100k 10meg
let current = abs(i(vsum_s)) / (2 * pi * frequency)
meas ac sample_capacitance find current at=1e6
let value = 1e12 * sample_capacitance
echo "cs1_pf = $&value"
let current = abs(i(vsum_i)) / (2 * pi * frequency)
meas ac integrate_capacitance find current at=1e6
let value = 1e12 * integrate_capacitance
echo "ci1_pf = $&value"

.endc

.end

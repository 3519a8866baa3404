model_ota: both OTAs at their operating point for the model, one mode

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/host.spice
.param fast_mode=1
.param full=1
.csparam full={full}

vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_ideal 0 {vdd}
xen en_ideal en vdd 0 host_driver
vfast fast_ideal 0 {fast_mode * vdd}
xfast fast_ideal fast vdd 0 host_driver
xreference refp refn vcm 0 host_reference

* common-mode feedback switches held in phase 2
vp2 p2 0 {vdd}
vp1 p1 0 0

* each output tied back to the opposite input through 1 uH at dc and 1 TH in the ac and noise
* runs, where 1 F holds the far end of each tie at ground. The injection source and its mirror
* split the input between both sides, so that the input common mode stays at the output's
* while the dc sweep drives the outputs apart. The sense and gate nodes of the common-mode
* loop are held from one source, which is trimmed until the output common mode sits at vcm.
xbias_loop vdd 0 en fast ib_a ib_b bias
xa vdd 0 ib_a en inp_a inn_a outp_a outn_a vcm p1 vdd p2 0 0 hold_a hold_a ota
la outp_a tie_a 1u
vinject_a inn_a tie_a dc 0 ac 1
lb_a outn_a tie2_a 1u
emirror_a inp_a tie2_a inn_a tie_a -1
cground_a tie_a 0 1
cground2_a tie2_a 0 1
cwire_outp_a outp_a 0 40f
cwire_outn_a outn_a 0 40f
vhold_a hold_a 0 0.6

xb vdd 0 ib_b en inp_b inn_b outp_b outn_b vcm p1 vdd p2 0 0 hold_b hold_b ota
lb outp_b tie_b 1u
vinject_b inn_b tie_b dc 0 ac 1
lb_b outn_b tie2_b 1u
emirror_b inp_b tie2_b inn_b tie_b -1
cground_b tie_b 0 1
cground2_b tie2_b 0 1
cwire_outp_b outp_b 0 30f
cwire_outn_b outn_b 0 30f
vhold_b hold_b 0 0.6

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* output common mode to vcm by secant steps on each hold source; working values live in
* the const plot, so that every later plot sees them
op
set result = $curplot
setplot const
let last_a = 0.6
let last_b = 0.6
let error_a = ({$result}.v(outp_a) + {$result}.v(outn_a)) / 2 - {$result}.v(vcm)
let error_b = ({$result}.v(outp_b) + {$result}.v(outn_b)) / 2 - {$result}.v(vcm)
let hold_a = {$result}.v(xa.vbn)
let hold_b = {$result}.v(xb.vbn)
let step = 0
alter vhold_a dc = $&hold_a
alter vhold_b dc = $&hold_b
repeat 8
  op
  set result = $curplot
  setplot const
  let cm_a = ({$result}.v(outp_a) + {$result}.v(outn_a)) / 2 - {$result}.v(vcm)
  let cm_b = ({$result}.v(outp_b) + {$result}.v(outn_b)) / 2 - {$result}.v(vcm)
  if abs(cm_a) gt 1u and abs(error_a - cm_a) gt 1n
    let step = cm_a * (hold_a - last_a) / (error_a - cm_a)
    let last_a = hold_a
    let error_a = cm_a
    let hold_a = hold_a + step / (1 + abs(step) / 50m)
  end
  if abs(cm_b) gt 1u and abs(error_b - cm_b) gt 1n
    let step = cm_b * (hold_b - last_b) / (error_b - cm_b)
    let last_b = hold_b
    let error_b = cm_b
    let hold_b = hold_b + step / (1 + abs(step) / 50m)
  end
  alter vhold_a dc = $&hold_a
  alter vhold_b dc = $&hold_b
end
op
set result = $curplot
setplot const
let value = 1000 * (({$result}.v(outp_a) + {$result}.v(outn_a)) / 2 - {$result}.v(vcm))
echo "ota1_cm_error_mv = $&value"
let value = 1000 * (({$result}.v(outp_b) + {$result}.v(outn_b)) / 2 - {$result}.v(vcm))
echo "ota2_cm_error_mv = $&value"
let offset_1 = {$result}.v(outp_a) - {$result}.v(outn_a)
let offset_2 = {$result}.v(outp_b) - {$result}.v(outn_b)
let value = 1000 * offset_1
echo "ota1_offset_mv = $&value"
let value = 1000 * offset_2
echo "ota2_offset_mv = $&value"

* output range: the outputs follow the injection until the OTA runs out of gain. The sweeps
* start from the operating point, because a start in saturation costs minutes.
if full > 0
dc vinject_a 0 0.75 20m
wrdata range_ota1_up.dat v(outp_a) v(outn_a) v(inp_a) v(inn_a)
dc vinject_a 0 -0.75 -20m
wrdata range_ota1_down.dat v(outp_a) v(outn_a) v(inp_a) v(inn_a)
dc vinject_b 0 0.75 20m
wrdata range_ota2_up.dat v(outp_b) v(outn_b) v(inp_b) v(inn_b)
dc vinject_b 0 -0.75 -20m
wrdata range_ota2_down.dat v(outp_b) v(outn_b) v(inp_b) v(inn_b)
end

* gains with the ties opened
alter la = 1e12
alter lb_a = 1e12
alter lb = 1e12
alter lb_b = 1e12
ac dec 10 10 100meg
let gain = abs((v(outp_a) - v(outn_a)) / (v(inp_a) - v(inn_a)))
meas ac gain1 find gain at=10
let value = db(gain1)
echo "ota1_gain_db = $&value"
let gain = abs((v(outp_b) - v(outn_b)) / (v(inp_b) - v(inn_b)))
meas ac gain2 find gain at=10
let value = db(gain2)
echo "ota2_gain_db = $&value"

* output noise of the first OTA, referred to its input with the gain of the ac run
if full > 0
wrdata gain_ota1.dat v(outp_a) v(outn_a) v(inp_a) v(inn_a)
noise v(outp_a, outn_a) vinject_a dec 10 10 10meg
setplot previous
wrdata noise_ota1.dat onoise_spectrum
end
.endc

.end

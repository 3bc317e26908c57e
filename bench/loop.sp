PutRailBuffer loop gain

.param mode=0
.param cm=0
.param vin={cm < 0 ? 0.15 : cm > 0 ? vdd - 0.15 : vdd/2}

xdut inp inn out mode ibias vdd 0 putrail

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Input level
vin source 0 {vin}
rin source inp 10k

* Loop broken at the inverting input
* Use 1 mF and the default solver here. KLU failed to find the operating point
* at some corners, and the sparse solver lost precision against a 1 F break.
lbreak out inn 1e9
cbreak probe inn 1m
vprobe probe 0 dc 0 ac 1

* ADC load
cload out 0 10p
rload out mid 100k


.control
set num_threads=1

* Report the follower error at the operating point
save inp out
op
let dc_error_mv = (v(out) - v(inp)) * 1e3
echo loop: follower error at the operating point $&dc_error_mv mV

* Sweep the loop gain
save inn out
ac dec 50 1 1g
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi

* Keep the sweep for the datasheet curves
write loop.raw inn out

* Find the first unity crossing and its phase
let ugf = 1e30
let phase_ugf = 1e30
meas ac ugf when gain_db=0 fall=1
if ugf >= 1e30
  echo loop: no unity-gain crossing between 1 Hz and 1 GHz
  quit 1
end
meas ac phase_ugf find phase_deg at=$&ugf
if phase_ugf >= 1e30
  echo loop: phase at the crossing not measured
  quit 1
end

let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf
echo ugf_khz = $&ugf_khz
echo pm_deg = $&pm_deg
.endc

.end

PutRailBuffer chopped loop gain, choppers standing

.param mode=0
.param phase=1

xdut inp inn out mode clk ibias vdd 0 putrail_chop

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Clock held high for p1 and low for p2
vclksource clksource 0 {phase*vdd}
rclk clksource clk 1k

* Input at mid-supply
vin source 0 {vdd/2}
rin source inp 10k

* Loop broken at the inverting input
* Use 1 mF and the default solver here, as the loop bench does, because KLU
* failed to find the operating point and a 1 F break lost precision.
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
echo chop_loop: follower error at the operating point $&dc_error_mv mV

* Sweep the loop gain
save inn out
ac dec 50 1 1g
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi

* Find the first unity crossing and its phase
let ugf = 1e30
let phase_ugf = 1e30
meas ac ugf when gain_db=0 fall=1
if ugf >= 1e30
  echo chop_loop: no unity-gain crossing between 1 Hz and 1 GHz
  quit 1
end
meas ac phase_ugf find phase_deg at=$&ugf
if phase_ugf >= 1e30
  echo chop_loop: phase at the crossing not measured
  quit 1
end

let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf
echo ugf_khz = $&ugf_khz
echo pm_deg = $&pm_deg
.endc

.end

PutRailBuffer loop gain across common mode

.param mode=1
.param level=0.5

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

* Input level as a share of VDD
vin source 0 {level*vdd}
rin source inp 10k

* Loop broken at the inverting input, with a level shift that holds out at
* mid-supply, so the input pairs see every common mode while the output stays
* inside its swing
vshift shifted out {level*vdd - vdd/2}
lbreak shifted inn 1e9
cbreak probe inn 1m
vprobe probe 0 dc 0 ac 1

* ADC load
cload out 0 10p
rload out mid 100k


.control
set num_threads=1
save inn out

* Measure the mid-supply crossing first
ac dec 50 1 1g
let gain_db = db(-v(out) / v(inn))
let ugf = 1e30
meas ac ugf when gain_db=0 fall=1
if ugf >= 1e30
  echo cmsweep: no unity-gain crossing at mid-supply
  quit 1
end
set ugf_mid = "$&ugf"
set worst = 0

* Sweep the other levels against it
foreach level 0 0.1 0.2 0.3 0.4 0.6 0.7 0.8 0.9 1
  alterparam level=$level
  reset
  ac dec 50 1 1g
  let gain_db = db(-v(out) / v(inn))

  let ugf = 1e30
  meas ac ugf when gain_db=0 fall=1
  if ugf >= 1e30
    echo cmsweep: no unity-gain crossing at $level of VDD
    quit 1
  end
  let ugf_khz = ugf / 1e3
  let gain_low = gain_db[0]
  let spread = abs(ugf / $ugf_mid - 1) * 100
  echo cmsweep: $&ugf_khz kHz at $level of VDD with $&gain_low dB at 1 Hz
  if spread > $worst
    set worst = "$&spread"
  end
end

let ugf_mid_khz = $ugf_mid / 1e3
echo cmsweep: $&ugf_mid_khz kHz at 0.5 of VDD
let ugf_spread_pct = $worst
echo ugf_spread_pct = $&ugf_spread_pct
.endc

.end

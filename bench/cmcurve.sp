PutRailBuffer supply current and loop gain across common mode

.param mode=0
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
* mid-supply, so the supply current carries no load current
vshift shifted out {level*vdd - vdd/2}
lbreak shifted inn 1e9
cbreak probe inn 1m
vprobe probe 0 dc 0 ac 1

* ADC load
cload out 0 10p
rload out mid 100k


.control
set num_threads=1
set levels = ( )
set currents = ( )
set crossings = ( )
set idd_max = 0
set ugf_min = 1e30

* Take the current and the crossing at each level
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam level=$level
  reset
  save vdd vdd#branch out
  op
  let idd_ua = -i(vdd) * 1e6
  let out_error = abs(v(out) - v(vdd) / 2)
  if out_error > 10m
    echo cmcurve: output off mid-supply by $&out_error V at $level of VDD
    quit 1
  end
  set idd_now = "$&idd_ua"

  save inn out
  ac dec 20 1k 100meg
  let gain_db = db(-v(out) / v(inn))
  let ugf = 1e30
  meas ac ugf when gain_db=0 fall=1
  if ugf >= 1e30
    echo cmcurve: no unity-gain crossing at $level of VDD
    quit 1
  end
  let ugf_khz = ugf / 1e3
  echo cmcurve: $idd_now uA and $&ugf_khz kHz at $level of VDD
  set levels = ( $levels $level )
  set currents = ( $currents $idd_now )
  set crossings = ( $crossings "$&ugf_khz" )
  if $idd_now > $idd_max
    set idd_max = $idd_now
  end
  if ugf_khz < $ugf_min
    set ugf_min = "$&ugf_khz"
  end
end

* Keep the curves for the datasheet
setplot new
compose level values $levels
compose idd_ua values $currents
compose ugf_khz values $crossings
write cmcurve.raw level idd_ua ugf_khz

let idd_cm_max_ua = $idd_max
let ugf_cm_min_khz = $ugf_min
echo idd_cm_max_ua = $&idd_cm_max_ua
echo ugf_cm_min_khz = $&ugf_cm_min_khz
.endc

.end

PutRailBuffer idle supply current

.param mode=0
.param cm=0
.param rload=100k
.param vin={cm < 0 ? 0.15 : cm > 0 ? vdd - 0.15 : vdd/2}

xdut inp out out mode ibias vdd 0 putrail

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Input level
vin source 0 pwl(0 0 10u {vin})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid {rload}

.tran 1u 1m 0 1u

.control
set num_threads=1
save i(vdd) out mid
run

* Average the supply current in two late windows
let early = 1e30
let late = 1e30
meas tran early avg i(vdd) from=0.6m to=0.8m
meas tran late avg i(vdd) from=0.8m to=1m

* Stop without a figure if a measure failed or the current still drifts
if early >= 1e30 | late >= 1e30
  echo idle: supply current not measured
  quit 1
end
if abs(late - early) > 0.01 * abs(late) + 10n
  echo idle: supply current has not settled
  quit 1
end

* Remove the current that the output sources into the load, which reaches
* 7.5 uA with the input at VDD - 0.15 V and is not quiescent current.
let across = v(out) - v(mid)
let load = 1e30
meas tran load avg across from=0.8m to=1m
if load >= 1e30
  echo idle: load voltage not measured
  quit 1
end
let sourced = load / @rload[resistance]
if sourced < 0
  let sourced = 0
end
let idd_ua = (-late - sourced) * 1e6
echo idd_ua = $&idd_ua
.endc

.end

PutRailBuffer static follower error

.param mode=0
.param vlow=0.15
.param vhigh={vdd - 0.15}
.param points=264
.param step=0.75m
.param level={(vhigh - vlow)/points}
.param tramp={(points + 4)*step}
.param tsettle={4*step}
.param thold={4*step}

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

* Slow ramp up and back down, two levels past each end of the range
* A DC sweep is not used, because under ngbehavior=hsa every sweep point of
* this amplifier restarts with gmin stepping (about 860 iterations a point).
vin source 0 pwl(0 0 10u {vlow - 2*level} {tsettle} {vlow - 2*level}
+ {tsettle + tramp} {vhigh + 2*level} {tsettle + tramp + thold} {vhigh + 2*level}
+ {tsettle + 2*tramp + thold} {vlow - 2*level})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.csparam points={points}
.csparam step={step}
.csparam tsettle={tsettle}
.csparam thold={thold}
.csparam tramp={tramp}
* Use Gear integration, because the trapezoidal rule rings at a step this long.
.option method=gear
.tran {step} {2*tsettle + 2*tramp + thold} 0 {step}

.control
set num_threads=1
save inp out
run
linearize v(inp) v(out)
let error = v(out) - v(inp)

* Pair each input level on the way up with the same level on the way down
* The ramp's lag has opposite signs on the two ramps, so their mean is the
* static error and half their difference is the lag.
let rise = floor(tsettle / step + 0.5) + 2
let fall = floor((tsettle + thold + tramp) / step + 0.5) + 2 + points
if length(error) < fall + 1
  echo follow: run ended before the ramp down
  quit 1
end
let static = abs(error[rise, rise + points] + error[fall, fall - points]) / 2
let lag = abs(error[rise, rise + points] - error[fall, fall - points]) / 2
let lag_mv = vecmax(lag) * 1e3
echo follow: largest ramp lag $&lag_mv mV
let error_mv = vecmax(static) * 1e3
echo error_mv = $&error_mv
.endc

.end

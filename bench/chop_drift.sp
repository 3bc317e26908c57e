PutRailBuffer chopped correction drift with the clock stopped

.param mode=0
.param fch=25k
.param level=1
.param preset=0
.param clock_start=20u
.param stop_time=2m
.param high={level}
.param clock_stop={clock_start + 5/fch + (high > 0.5 ? 0.25/fch : 0.75/fch)}
.csparam clock_stop={clock_stop}
.csparam fch={fch}
.csparam stop_time={stop_time}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Clock running for five periods, then stopped at the level given
* The stop falls in the middle of a half period at that level, so it adds no edge.
vclockrun clockrun 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
bclock clocksource 0 v={time > clock_stop ? high*vdd : v(clockrun)}
rclk clocksource clk 1k

* Input at mid-supply
vin source 0 {vdd/2}
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

* Ripple loop preset, held until 1 us
.include $ROOT/bench/chop_preset.inc


* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1
save out source xdut.xrrl.c1 xdut.xrrl.c2

* Find the input-referred weight of the correction, and preset the correction
* of a 4 mV offset, about three sigma
source $ROOT/bench/chop_preset.script
let held = 4m / $slope
set held = "$&held"

* Stop the clock and follow the correction for the stop time
alterparam preset=$held
reset
let tstop = clock_stop + stop_time
tran 5n $&tstop 0 1u
let tstop = clock_stop + stop_time
let correction = v(xdut.xrrl.c1) - v(xdut.xrrl.c2)
let at_stop = 1e30
let at_end = 1e30
let t_due = clock_stop + 0.25 / fch
meas tran at_stop find correction at=$&t_due
let tend = tstop - 1u
meas tran at_end find correction at=$&tend
if at_stop >= 1e30 | at_end >= 1e30
  echo chop_drift: correction not measured
  quit 1
end
let drift_uv = abs((at_end - at_stop) * $slope) * 1e6
echo chop_drift: correction $&at_stop V when the next edge is due and $&at_end V at the end
echo drift_uv = $&drift_uv
.endc

.end

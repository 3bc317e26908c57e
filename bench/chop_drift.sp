PutRailBuffer chopped correction drift with the clock stopped

.param mode=0
.param fch=25k
.param level=1
.param clock_start=20u
.param settle=400u
.param stop_time=2m
.param high={level}
.param clock_stop={clock_start + settle + (high > 0.5 ? 0.25/fch : 0.75/fch)}
.csparam clock_stop={clock_stop}
.csparam fch={fch}
.csparam stop_time={stop_time}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Clock running until the loop has settled, then stopped at the level given
* The stop falls in the middle of a half period at that level, so it adds no edge.
vclockrun clockrun 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
bclock clocksource 0 v={time > clock_stop ? high*vdd : v(clockrun)}
rclk clocksource clk 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* Offset of about three sigma, drawn from a fold node, so that the loop holds
* a correction that can leak
itl xdut.tl 0 25n

* ADC load
cload out 0 10p
rload out mid 100k


* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1
save out source

* Run from power-up, stop the clock and follow the output for the stop time
let tstop = clock_stop + stop_time
tran 5n $&tstop 0 1u

* Compare the output with the input when the next edge is due and at the end
let error = v(out) - v(source)
let due_from = clock_stop + 0.25 / fch
let due_to = due_from + 10u
let end_to = tstop - 1u
let end_from = end_to - 10u
let at_stop = 1e30
let at_end = 1e30
meas tran at_stop avg error from=$&due_from to=$&due_to
meas tran at_end avg error from=$&end_from to=$&end_to
if at_stop >= 1e30 | at_end >= 1e30
  echo chop_drift: error not measured
  quit 1
end
let stop_uv = at_stop * 1e6
let end_uv = at_end * 1e6
echo chop_drift: error $&stop_uv uV when the next edge is due and $&end_uv uV at the end
let drift_uv = abs(at_end - at_stop) * 1e6
echo drift_uv = $&drift_uv
.endc

.end

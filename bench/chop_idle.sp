PutRailBuffer chopped idle supply current

.param mode=0
.param fch=25k
.csparam fch={fch}

* Clock running in slow mode and held high in fast mode
* The clock starts once the supply is up, so that clk never stands above vdd.
.param clk_delay=20u
.csparam clk_delay={clk_delay}
.param clk_width={mode > 0 ? 1 : 0.5/fch - 1n}
.param clk_period={mode > 0 ? 2 : 1/fch}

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

* Clock from its own source
vclksource clksource 0 pulse(0 {vdd} {clk_delay} 1n 1n {clk_width} {clk_period})
rclk clksource clk 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k


* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1
save i(vdd) out mid

* Run with a 1 us step, which ngspice refines at each clock edge
let stop = 800u
tran 0.1u $&stop 0 1u

* Pick two late windows of whole clock periods, each at most 100 us
* Each window edge lies a quarter period after a rising clock edge, so that
* no edge's charge is split between windows.
let period = 1 / fch
let periods = floor(100u / period + 1e-6)
if periods < 1
  echo chop_idle: clock period longer than the 100 us window
  quit 1
end
let window = periods * period
let late_stop = clk_delay + (floor((stop - clk_delay) / period - 0.25) + 0.25) * period
let late_start = late_stop - window
let early_start = late_start - window
if early_start < 100u
  echo chop_idle: run too short for two windows after power-up
  quit 1
end

* Average the supply current in both windows
let early = 1e30
let late = 1e30
meas tran early avg i(vdd) from=$&early_start to=$&late_start
meas tran late avg i(vdd) from=$&late_start to=$&late_stop

* Stop without a figure if a measure failed or the current still drifts
if early >= 1e30 | late >= 1e30
  echo chop_idle: supply current not measured
  quit 1
end
if abs(late - early) > 0.01 * abs(late) + 10n
  echo chop_idle: supply current has not settled
  quit 1
end

* Remove the current that the output sources into the load
let across = v(out) - v(mid)
let load = 1e30
meas tran load avg across from=$&late_start to=$&late_stop
if load >= 1e30
  echo chop_idle: load voltage not measured
  quit 1
end
let sourced = load / @rload[resistance]
if sourced < 0
  let sourced = 0
end
let idd_ua = (-late - sourced) * 1e6
echo chop_idle: averaged over $&periods clock periods in each window
echo idd_ua = $&idd_ua
.endc

.end

PutRailBuffer chopped input noise, choppers standing in p1

.param mode=0
.param fch=25k
.csparam fch={fch}

* Clock start and the integrator levels held for the noise run
.param clk_delay=20u
.csparam clk_delay={clk_delay}
.param hold_ohm=1e15
.param c1_level=0
.param c2_level=0
.csparam supply={vdd}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies ramped from zero in the transient, at their levels in the noise run
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmid mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 dc {mode*vdd} pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Clock running in the transient and held high (p1) in the noise run
vclksource clksource 0 dc {vdd} pulse(0 {vdd} {clk_delay} 1n 1n {0.5/fch - 1n} {1/fch})
rclk clksource clk 1k

* Input at mid-supply
* The source resistor is made noiseless so that only the amplifier is referred to the input.
vin source 0 dc {vdd/2} pwl(0 0 10u {vdd/2}) ac 1
rin source inp 10k noisy=0

* Integrator hold for the noise run
* The clock stands in .noise, so c1 and c2 float and the operating point would
* leave the correction pair off. The resistors hold them at the levels that the
* running loop settles to, and are open (1e15 Ohm) in the transient.
vholdone holdone 0 {c1_level}
vholdtwo holdtwo 0 {c2_level}
rholdone holdone xdut.xrrl.c1 {hold_ohm} noisy=0
rholdtwo holdtwo xdut.xrrl.c2 {hold_ohm} noisy=0

* ADC load
cload out 0 10p
rload out mid 100k

* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1

* Run the loop from power-up with the clock running
save xdut.xrrl.c1 xdut.xrrl.c2
let stop = 0.8m
tran 0.1u $&stop 0 1u

* Average c1 and c2 over the last five whole clock periods, and the five before
let period = 1 / fch
let late_stop = clk_delay + floor((stop - clk_delay) / period + 1e-6) * period
let late_start = late_stop - 5 * period
let early_start = late_start - 5 * period
if early_start < 100u
  echo chop_noise: run too short for two windows after power-up
  quit 1
end
let c1_late = 1e30
let c2_late = 1e30
let c1_early = 1e30
let c2_early = 1e30
meas tran c1_late avg v(xdut.xrrl.c1) from=$&late_start to=$&late_stop
meas tran c2_late avg v(xdut.xrrl.c2) from=$&late_start to=$&late_stop
meas tran c1_early avg v(xdut.xrrl.c1) from=$&early_start to=$&late_start
meas tran c2_early avg v(xdut.xrrl.c2) from=$&early_start to=$&late_start

* Stop without a figure if a level was not measured, lies off the supply or still drifts
if c1_late >= 1e30 | c2_late >= 1e30 | c1_early >= 1e30 | c2_early >= 1e30
  echo chop_noise: integrator levels not measured
  quit 1
end
if c1_late <= 0 | c2_late <= 0 | c1_late >= supply | c2_late >= supply
  echo chop_noise: integrator levels $&c1_late V and $&c2_late V lie off the supply
  quit 1
end
let c1_drift = abs(c1_late - c1_early)
let c2_drift = abs(c2_late - c2_early)
echo chop_noise: c1 $&c1_late V and c2 $&c2_late V, moved $&c1_drift V and $&c2_drift V over five periods
if c1_drift > 5m | c2_drift > 5m
  echo chop_noise: integrator levels have not settled
  quit 1
end

* Hold c1 and c2 at their levels for the noise run
set c1_level = "$&c1_late"
set c2_level = "$&c2_late"
alterparam c1_level = $c1_level
alterparam c2_level = $c2_level
alterparam hold_ohm = 1g
reset
delete all
op
let c1_held = v(xdut.xrrl.c1)
let c2_held = v(xdut.xrrl.c2)
echo chop_noise: operating point holds c1 at $&c1_held V and c2 at $&c2_held V
if abs(c1_held - $c1_level) > 5m | abs(c2_held - $c2_level) > 5m | abs(c1_held - c2_held - $c1_level + $c2_level) > 0.1m
  echo chop_noise: the hold does not set c1 and c2
  quit 1
end

* Keep the default solver, because KLU gives wrong .noise results.

* Write the spectrum up to 200 fch for the fold in chopnoise
* The clock frequency goes into the raw file beside the spectrum, so that the
* fold uses this deck's own fch. A summary step of one point makes ngspice keep
* each device's share of the output noise beside the totals.
let spectrum_stop = 200 * fch
noise v(out) vin dec 20 0.1 $&spectrum_stop 1
setplot noise1
let chop_hz = 0 * frequency + fch
write chop_noise.raw all
.endc

.end

PutRailBuffer chopped residual offset and ripple

.param mode=0
.param fch=25k
.param clock_start=20u
.param settle=900u
.param periods=3
.csparam fch={fch}
.csparam clock_start={clock_start}
.csparam settle={settle}
.csparam periods={periods}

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

* Clock from its own source, starting once the supply is up
vclksource clksource 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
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
save out source

* Run from power-up, and measure over whole periods once the loop has settled
let tstop = clock_start + settle + periods / fch
tran 5n $&tstop 0 200n
let period = 1 / fch
let half = period / 2
let tstart = clock_start + settle
let tstop = tstart + periods * period
let error = v(out) - v(source)
let mean = 1e30
meas tran mean avg error from=$&tstart to=$&tstop
if mean >= 1e30
  echo chop_offset: mean error not measured
  quit 1
end

* Take each half period's settled level, over its second half
let highest = -1e30
let lowest = 1e30
let k = 0
while k < 2 * periods
  let from = tstart + k * half + half / 2
  let to = tstart + (k + 1) * half
  let level = 1e30
  meas tran level avg error from=$&from to=$&to
  if level >= 1e30
    echo chop_offset: settled level not measured
    quit 1
  end
  if level > highest
    let highest = level
  end
  if level < lowest
    let lowest = level
  end
  let k = k + 1
end

let vos_uv = mean * 1e6
let vos_abs_uv = abs(vos_uv)
let ripple_uv = (highest - lowest) * 1e6
echo vos_uv = $&vos_uv
echo vos_abs_uv = $&vos_abs_uv
echo ripple_uv = $&ripple_uv
.endc

.end

PutRailBuffer chopped ripple loop start-up

.param fch=25k
.param event=1
.param periods=4
.param first_read=1m
.param second_read=2m

* Events
* 1 power-up in slow mode with clk starting at 20 us, 2 power-up in fast mode
* with clk held high, then slow mode with clk starting at 100 us
.param fast_first={event > 1.5 ? 1 : 0}
.param clock_start={event > 1.5 ? 100u : 20u}
.param length={clock_start + second_read + periods/fch}
.csparam fch={fch}
.csparam periods={periods}
.csparam clock_start={clock_start}
.csparam first_read={first_read}
.csparam second_read={second_read}
.csparam length={length}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin, slow from the clock's start
vmode modesource 0 pwl(0 0 10u {fast_first*vdd} {clock_start} {fast_first*vdd} {clock_start + 1u} 0)
rmode modesource mode 1k

* Clock from its own source, held at its level until it starts
* A held-high clock follows the supply, so that clk never stands above vdd.
vclockrun clockrun 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
bclock clocksource 0 v={time < clock_start ? fast_first*v(vdd) : v(clockrun)}
rclk clocksource clk 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* Offset of about three sigma, drawn from a fold node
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

* Run from power-up
tran 5n $&length 0 200n
let period = 1 / fch
let half = period / 2
let error = v(out) - v(source)

* Take the mean over whole periods at each reading
let first_start = clock_start + first_read
let first_stop = first_start + periods * period
let second_start = clock_start + second_read
let second_stop = second_start + periods * period
let first_mean = 1e30
let second_mean = 1e30
meas tran first_mean avg error from=$&first_start to=$&first_stop
meas tran second_mean avg error from=$&second_start to=$&second_stop
if first_mean >= 1e30 | second_mean >= 1e30
  echo chop_startup: mean error not measured
  quit 1
end

* Take each half period's settled level at the first reading, over its second half
let highest = -1e30
let lowest = 1e30
let k = 0
while k < 2 * periods
  let from = first_start + k * half + half / 2
  let to = first_start + (k + 1) * half
  let level = 1e30
  meas tran level avg error from=$&from to=$&to
  if level >= 1e30
    echo chop_startup: settled level not measured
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

let first_uv = first_mean * 1e6
let second_uv = second_mean * 1e6
echo chop_startup: mean error $&first_uv uV at the first reading and $&second_uv uV at the second
let ripple_uv = (highest - lowest) * 1e6
let mean_uv = abs(first_mean - second_mean) * 1e6
echo ripple_uv = $&ripple_uv
echo mean_uv = $&mean_uv
.endc

.end

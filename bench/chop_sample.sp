PutRailBuffer chopped output at the SAR's sampling instants

.param mode=0
.param fch=25k
.param clock_start=20u
.param settle=700u
.param halves=5
.param conversions=8
.param pairs=3
.param track_start=6u
.param track_end=14u
.param convert=1
.param first={clock_start + settle}
.param spacing={halves/(2*fch)}
.param length={first + (conversions - 1)*spacing + track_end + 2u}
.param reset_level={0.2*vdd}
.csparam fch={fch}
.csparam first={first}
.csparam spacing={spacing}
.csparam conversions={conversions}
.csparam pairs={pairs}
.csparam track_end={track_end}
.csparam length={length}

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

* Input at 0.6 VDD
vin source 0 pwl(0 0 10u {0.6*vdd})
rin source inp 10k

* Load resistor of the ADC, whose sampling capacitor is the capacitive load
rload out mid 100k

* Sampling switch, tracking from track_start to track_end after a clk edge
* Conversions are an odd number of half periods apart, so they fall in p1 and
* p2 by turns.
xsn out sample held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out sampleb held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsample sample 0 pulse(0 {convert*vdd} {first + track_start} 1n 1n {track_end - track_start - 1n} {spacing})
bsampleb sampleb 0 v=v(vdd) - v(sample)

* Sampling capacitor, reset by the previous conversion 1.5 us before each sample
* Use an ideal switch for the reset, because it stands for the SAR's own DAC and not for the buffer.
chold held 0 10p
vreset resetlevel 0 {reset_level}
sreset resetlevel held resetcontrol 0 resetswitch
vresetcontrol resetcontrol 0 pulse(0 {convert} {first + track_start - 1.5u} 1n 1n 1u {spacing})
.model resetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12


* Use Gear integration, because the trapezoidal rule rings on the 10 pF
* capacitor while the switch tracks.
.option method=gear

.control
set num_threads=1
save out source held

* Run with conversions, then without, both from power-up
set worst = 0
foreach run 1 0
  alterparam convert=$run
  reset
  tran 5n $&length 0 200n

  * Take the held sample, or the output without conversions, against the input
  * Each is read 5 ns before the switch opens, because the switch's own charge
  * injection belongs to the SAR.
  if $run = 1
    let error = v(held) - v(source)
  else
    let error = v(out) - v(source)
  end
  let total = 0
  let count = 0
  let k = 0
  while k < conversions
    let instant = first + k * spacing + track_end - 5n
    let reading = 1e30
    meas tran reading find error at=$&instant
    if reading >= 1e30
      echo chop_sample: conversion $&k of run $run not measured
      quit 1
    end
    let magnitude = abs(reading)
    if $run = 1 & magnitude > $worst
      set worst = "$&magnitude"
    end
    if k >= conversions - 2 * pairs
      let total = total + reading
      let count = count + 1
    end
    let k = k + 1
  end

  * Keep the run's mean, since the next run starts a new plot
  let mean = total / count
  set mean_$run = "$&mean"
  let mean_uv = mean * 1e6
  echo chop_sample: mean error $&mean_uv uV over the last $&pairs pairs, conversions $run
end

let kick_uv = abs($mean_1 - $mean_0) * 1e6
let error_uv = $worst * 1e6
echo kick_uv = $&kick_uv
echo error_uv = $&error_uv
.endc

.end

PutRailBuffer bias detector levels and times

.param mode=0
.param ramp=0
.param step={(1 - ramp)*500n}
.param decades={log10(500n/1p)}
.param sweep=20m

xdut inp out out mode ibias vdd 0 putrail

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias from its own supply, as a logarithmic ramp from 1 pA up to 500 nA and
* back or as a step off at 1 ms and on again at 2.5 ms
vbiassupply biassupply 0 1.8
bramp biassupply meter i={ramp*(time < 100u ? 0
+ : time < 100u + sweep ? 1p*pow(10, decades*(time - 100u)/sweep)
+ : time < 200u + sweep ? 500n
+ : time < 200u + 2*sweep ? 500n*pow(10, -decades*(time - 200u - sweep)/sweep) : 0)}
istep biassupply meter pwl(0 {step} 1m {step} 1.001m 0 2.5m 0 2.501m {step})
vmeter meter ibias 0

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1
save i(vmeter) i(vdd) vdd inp out xdut.xdet.clamp
+ @m.xdut.xdet.xmld.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdet.xmlc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xdet.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdet.xmip.msky130_fd_pr__pfet_01v8[id]

* Detection and release times from the step
tran 0.2u 3m 0 2u
let half = v(vdd) / 2
let trip = v(xdut.xdet.clamp) - half
let error = abs(v(out) - v(inp))
let detected = 1e30
let released = 1e30
let settled = 1e30
meas tran detected when trip=0 rise=1 from=1m
meas tran released when trip=0 fall=1 from=2.5m
meas tran settled when error=5m fall=last
if detected >= 1e30 | released >= 1e30 | settled >= 1e30
  echo biasdet: the step was not followed
  quit 1
end

* Detector current with the bias present, every device fed from vdd
let reference = 1e30
meas tran reference find @m.xdut.xdet.xmld.msky130_fd_pr__pfet_01v8[id] at=990u
let mirror = 1e30
meas tran mirror find @m.xdut.xdet.xmlc.msky130_fd_pr__pfet_01v8[id] at=990u
let trigger = 1e30
meas tran trigger find @m.xdut.xdet.xmsp.msky130_fd_pr__pfet_01v8[id] at=990u
let inverter = 1e30
meas tran inverter find @m.xdut.xdet.xmip.msky130_fd_pr__pfet_01v8[id] at=990u
if reference >= 1e30 | mirror >= 1e30 | trigger >= 1e30 | inverter >= 1e30
  echo biasdet: detector current not measured
  quit 1
end
let idet_na = (abs(reference) + abs(mirror) + abs(trigger) + abs(inverter)) * 1e9
echo idet_na = $&idet_na

let detect_us = (detected - 1m) * 1e6
let release_us = (released - 2.5m) * 1e6
let settle_us = (settled - 2.5m) * 1e6
echo detect_us = $&detect_us
echo release_us = $&release_us
echo settle_us = $&settle_us

* Release and clamp levels from the slow ramp
alterparam ramp=1
reset
tran 2u 40.3m 0 20u
let half = v(vdd) / 2
let trip = v(xdut.xdet.clamp) - half
let release_na = 1e30
let clamp_na = 1e30
meas tran release_na find i(vmeter) when trip=0 fall=1 from=100u
meas tran clamp_na find i(vmeter) when trip=0 rise=1 from=20.2m
if release_na >= 1e30 | clamp_na >= 1e30
  echo biasdet: a level was not crossed
  quit 1
end
let release_na = release_na * 1e9
let clamp_na = clamp_na * 1e9
echo release_na = $&release_na
echo clamp_na = $&clamp_na
.endc

.end

PutRailBuffer follower tracking

.param mode=0
.param freq={mode > 0.5 ? 800 : 150}
.param tstart=50u
.param tstop={tstart + 1.2/freq}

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

* Full-range sine on mid-supply
vin source mid sin(0 {vdd/2 - 0.15} {freq} {tstart})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.tran 1u {tstop} 0 {0.25m/freq}

.control
set num_threads=1
save inp out
run

* Skip the first tenth of the run
let tend = time[length(time) - 1]
let tfrom = 0.1 * tend
let error = abs(v(out) - v(inp))
let track = 1e30
meas tran track max error from=$&tfrom to=$&tend

* Stop without a figure if the measure failed
if track >= 1e30
  echo buffer: tracking error not measured
  quit 1
end

let track_mv = track * 1e3
echo track_mv = $&track_mv
.endc

.end

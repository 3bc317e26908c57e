PutRailBuffer static follower error

.param mode=0

xdut inp out out mode ibias vdd 0 putrail

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Swept input
vin source 0 {vdd/2}
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.dc vin 0.15 {vdd - 0.15} 5m

.control
set num_threads=1
save vdd source inp out
run

* Stop without a figure if the sweep fell short of the top
let top = v(vdd)[0] - 0.15
let last = v(source)[length(v(source)) - 1]
if abs(last - top) > 1m
  echo follow: sweep ended at $&last V instead of $&top V
  quit 1
end

* Take the worst error over the sweep
let error = abs(v(out) - v(inp))
let worst = 1e30
meas dc worst max error
if worst >= 1e30
  echo follow: error not measured
  quit 1
end

let error_mv = worst * 1e3
echo error_mv = $&error_mv
.endc

.end

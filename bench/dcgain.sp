PutRailBuffer open-loop DC gain

.param mode=0

xdut inp inn out mode ibias vdd 0 putrail

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Input at mid-supply
vin source 0 {vdd/2}
rin source inp 10k

* Loop broken at the inverting input
* Use 1e12 H here because a 1e9 H break loads the 1 MOhm output below 1 mHz.
lbreak out inn 1e12
cbreak probe inn 1
vprobe probe 0 dc 0 ac 1

* Light load for the gain row
cload out 0 10p
rload out mid 1meg

.control
set num_threads=1
save inn out
ac dec 10 0.1m 10
let gain_db = db(-v(out) / v(inn))

* Read the gain at 1 mHz and a decade either side
let gain_100u = 1e30
let gain_1m = 1e30
let gain_10m = 1e30
meas ac gain_100u find gain_db at=0.1m
meas ac gain_1m find gain_db at=1m
meas ac gain_10m find gain_db at=10m
if gain_100u >= 1e30 | gain_1m >= 1e30 | gain_10m >= 1e30
  echo dcgain: gain not measured
  quit 1
end
echo dcgain: gain of $&gain_100u $&gain_1m $&gain_10m dB at 0.1 1 10 mHz

* Stop without a figure unless the gain is flat there
if abs(gain_1m - gain_100u) > 0.1 | abs(gain_10m - gain_1m) > 0.1
  echo dcgain: gain is not flat between 0.1 mHz and 10 mHz
  quit 1
end

let a0_db = gain_1m
echo a0_db = $&a0_db
.endc

.end

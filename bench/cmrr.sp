PutRailBuffer common-mode rejection

.param mode=0
.param cm=0
.param vin={cm < 0 ? 0.15 : cm > 0 ? vdd - 0.15 : vdd/2}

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

* Follower with one source in series with each input
* The feedback also goes through 10k, so the source impedances match and the bench
* itself turns no common mode into a differential signal through the input capacitance.
vin source 0 {vin}
vcmp cmp source dc 0 ac 1
rin cmp inp 10k
vcmn cmn out dc 0 ac 1
rfeedback cmn inn 10k

* ADC load
cload out 0 10p
rload out mid 100k

* Both sources together give hcm = Acm / (1 + Ad), the inverting one alone gives
* hd = -Ad / (1 + Ad), so CMRR = Ad / Acm = |hd / hcm| needs no open loop.

.control
set num_threads=1
save out

* Drive the common mode
echo cmrr: common-mode run
ac dec 10 10 1meg
let cm_100 = 1e30
let cm_100k = 1e30
meas ac cm_100 find vdb(out) at=100
meas ac cm_100k find vdb(out) at=100k
if cm_100 >= 1e30 | cm_100k >= 1e30
  echo cmrr: common-mode response not measured
  quit 1
end
set cm_100 = "$&cm_100"
set cm_100k = "$&cm_100k"

* Drive the inverting input alone
echo cmrr: differential run
alter @vcmp[acmag] = 0
ac dec 10 10 1meg
let dm_100 = 1e30
let dm_100k = 1e30
meas ac dm_100 find vdb(out) at=100
meas ac dm_100k find vdb(out) at=100k
if dm_100 >= 1e30 | dm_100k >= 1e30
  echo cmrr: differential response not measured
  quit 1
end

let cmrr_100_db = dm_100 - $cm_100
let cmrr_100k_db = dm_100k - $cm_100k
echo cmrr_100_db = $&cmrr_100_db
echo cmrr_100k_db = $&cmrr_100k_db
.endc

.end

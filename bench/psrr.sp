PutRailBuffer supply rejection

.param mode=0
.param cm=0
.param vin={cm < 0 ? 0.15 : cm > 0 ? vdd - 0.15 : vdd/2}

xdut inp inn out mode ibias vdd 0 putrail

* Supplies, with the ripple on vdd alone
vdd vdd 0 dc {vdd} ac 1
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Follower with a source in series with the inverting input
vin source 0 {vin}
rin source inp 10k
vdiff cmn out dc 0 ac 0
rfeedback cmn inn 10k

* ADC load
cload out 0 10p
rload out mid 100k

* The ripple gives hs = Avdd / (1 + Ad), the inverting source gives hd = -Ad / (1 + Ad),
* so PSRR = Ad / Avdd = |hd / hs|, referred to the input.

.control
set num_threads=1
save out

* Ripple the supply
echo psrr: supply run
ac dec 10 10 1meg
let supply_100 = 1e30
let supply_100k = 1e30
meas ac supply_100 find vdb(out) at=100
meas ac supply_100k find vdb(out) at=100k
if supply_100 >= 1e30 | supply_100k >= 1e30
  echo psrr: supply response not measured
  quit 1
end
set supply_100 = "$&supply_100"
set supply_100k = "$&supply_100k"

* Drive the inverting input alone
echo psrr: differential run
alter @vdd[acmag] = 0
alter @vdiff[acmag] = 1
ac dec 10 10 1meg
let dm_100 = 1e30
let dm_100k = 1e30
meas ac dm_100 find vdb(out) at=100
meas ac dm_100k find vdb(out) at=100k
if dm_100 >= 1e30 | dm_100k >= 1e30
  echo psrr: differential response not measured
  quit 1
end

let psrr_100_db = dm_100 - $supply_100
let psrr_100k_db = dm_100k - $supply_100k
echo psrr_100_db = $&psrr_100_db
echo psrr_100k_db = $&psrr_100k_db
.endc

.end

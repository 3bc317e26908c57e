PutRailBuffer operating regions

.param mode=0
.param cm=0
.param vin={cm < 0 ? 0.15 : cm > 0 ? vdd - 0.15 : vdd/2}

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

* Input level
vin source 0 {vin}
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1
set width=400
op

* List every MOS for the saturation table
show m : id vgs vds vdsat
let idd_ua = -i(vdd) * 1e6
let tail_na = abs(@m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo idd_ua = $&idd_ua
echo tail_na = $&tail_na
.endc

.end

PutRailBuffer output swing

.param mode=0
.param drive=-1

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

* Open loop, overdriven by 200 mV about mid-supply
vin source 0 {vdd/2 + drive*0.2}
rin source inp 10k
vref reference 0 {vdd/2}
rref reference inn 10k

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1
save vdd out

* Drive the output low
op
let out_low = v(out)
let supply = v(vdd)
set out_low = "$&out_low"
set supply = "$&supply"

* Drive the output high
alterparam drive=1
reset
op
let out_high = v(out)
let out_low = $out_low
let supply = $supply

* Stop without a figure if either point is not at its rail
if out_low > supply / 4 | out_high < 3 * supply / 4
  echo swing: output at $&out_low V and $&out_high V, not near the rails
  quit 1
end

let swing_low_mv = out_low * 1e3
let swing_high_mv = (supply - out_high) * 1e3
echo swing: output from $&out_low V to $&out_high V
echo swing_low_mv = $&swing_low_mv
echo swing_high_mv = $&swing_high_mv
.endc

.end

PutRailBuffer input offset

.param mode=0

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

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.tran 1u 400u 0 1u

.control
set num_threads=1
save inp out
run

* Average the error in two late windows
let error = v(out) - v(inp)
let early = 1e30
let late = 1e30
meas tran early avg error from=200u to=300u
meas tran late avg error from=300u to=400u
if early >= 1e30 | late >= 1e30
  echo offset: error not measured
  quit 1
end

* Stop without a figure if the output still moves
if abs(late - early) > 10u
  echo offset: output has not settled
  quit 1
end

let vos_mv = late * 1e3
echo vos_mv = $&vos_mv
.endc

.end

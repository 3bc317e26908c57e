PutRailBuffer supply current without bias

.param mode=0
.param present=1
.param bias_start={present*500n}

xdut inp out out mode ibias vdd 0 putrail

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply, removed at 300 us
vbiassupply biassupply 0 1.8
ibias biassupply ibias pwl(0 {bias_start} 300u {bias_start} 301u 0)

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
save i(vdd)
set worst = 0
set round = 1
echo nobias: supply current in nA, 2.0 ms to 2.8 ms

* Bias removed after power-up, then never present
foreach figure idd_loss_na idd_unbiased_na
  if $round > 1
    alterparam present=0
    reset
  end
  tran 1u 2.8m 0 5u
  let early = 1e30
  let late = 1e30
  meas tran early avg i(vdd) from=2m to=2.4m
  meas tran late avg i(vdd) from=2.4m to=2.8m
  if early >= 1e30 | late >= 1e30
    echo nobias: $figure current not measured
    quit 1
  end

  * The detector trips within 1 ms of the loss at every corner, so a drift
  * here means that a node is still charging and the figure is not final.
  if abs(late - early) > 0.1 * abs(late) + 2n
    echo nobias: $figure current has not settled
    quit 1
  end
  let idd_na = abs(late) * 1e9
  echo $figure = $&idd_na
  if idd_na > $worst
    set worst = "$&idd_na"
  end
  set round = 2
end

let idd_off_na = $worst
echo idd_off_na = $&idd_off_na
.endc

.end

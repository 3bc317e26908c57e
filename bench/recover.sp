PutRailBuffer start-up and recovery

.param mode=0
.param start=0
.param low_rest={0.3*vdd}
.param high_rest={0.7*vdd}
.param vstart={start < 0 ? 0 : start > 0 ? vdd : low_rest}
.param late=0
.param bias_first={late > 0 ? 0 : 500n}
.param mode_given={mode*vdd}
.param mode_other={(1 - mode)*vdd}

xdut inp out out mode ibias vdd 0 putrail

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply, removed from 1400 us to 3400 us
vbiassupply biassupply 0 1.8
ibias biassupply ibias pwl(0 {bias_first} 200u {bias_first} 201u 500n
+ 1400u 500n 1401u 0 3400u 0 3401u 500n)

* Mode changes at 600, 800, 1050 and 1250 us
vmode modesource 0 pwl(0 0 10u {mode_given}
+ 600u {mode_given} 601u {mode_other} 800u {mode_other} 801u {mode_given}
+ 1050u {mode_given} 1051u {mode_other} 1250u {mode_other} 1251u {mode_given})
rmode modesource mode 1k

* Input excursions to either rail, each back 100 us before its window ends
* Judge every window away from mid-supply, where the load's resistor alone would
* take the output of a clamped amplifier. A low excursion returns to 0.7 VDD and
* a high one to 0.3 VDD, so that an output left at the rail it came from fails too.
vin source 0 pwl(0 0 10u {vstart} 100u {vstart} 101u {low_rest}
+ 200u {low_rest} 201u 0 300u 0 301u {high_rest}
+ 400u {high_rest} 401u {vdd} 500u {vdd} 501u {low_rest}
+ 1000u {low_rest} 1001u 0 1100u 0 1101u {high_rest}
+ 1200u {high_rest} 1201u {vdd} 1300u {vdd} 1301u {low_rest})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1
save inp out
set stuck = 0
echo recover: error in mV over the last 2 us of each 200 us window

* Power up at 0.3 VDD and run the later events
tran 0.2u 3600u 0 0.5u
let error = abs(v(out) - v(inp))
set window = 1
foreach event powerup input_low input_high mode_change mode_return mode_change_low mode_return_high bias_restored
  * The bias is off for 2 ms, so the last window starts at its return
  if $window > 7
    set window = 18
  end
  let tend = $window * 200u
  let tbegin = tend - 2u
  let worst = 1e30
  meas tran worst max error from=$&tbegin to=$&tend
  if worst >= 1e30
    echo recover: $event not measured
    quit 1
  end
  let worst_mv = worst * 1e3
  echo error_$event = $&worst_mv
  if worst > 5m
    let count = $stuck + 1
    set stuck = "$&count"
  end
  let next = $window + 1
  set window = "$&next"
end

* Power up again with the input at 0 V and at VDD, each back at 0.3 VDD
set level = -1
foreach event powerup_low powerup_high
  alterparam start=$level
  reset
  tran 0.2u 200u 0 0.5u
  let error = abs(v(out) - v(inp))
  let worst = 1e30
  meas tran worst max error from=198u to=200u
  if worst >= 1e30
    echo recover: $event not measured
    quit 1
  end
  let worst_mv = worst * 1e3
  echo error_$event = $&worst_mv
  if worst > 5m
    let count = $stuck + 1
    set stuck = "$&count"
  end
  set level = 1
end

* Power up without bias and apply it 200 us later
alterparam start=0
alterparam late=1
reset
tran 0.2u 400u 0 0.5u
let error = abs(v(out) - v(inp))
let worst = 1e30
meas tran worst max error from=398u to=400u
if worst >= 1e30
  echo recover: bias_late not measured
  quit 1
end
let worst_mv = worst * 1e3
echo error_bias_late = $&worst_mv
if worst > 5m
  let count = $stuck + 1
  set stuck = "$&count"
end

let stuck_events = $stuck
echo stuck_events = $&stuck_events
.endc

.end

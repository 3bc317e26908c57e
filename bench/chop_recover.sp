PutRailBuffer chopped variant start-up and recovery, one event a run

.param mode=0
.param fch=25k
.param event=1
.param window=200u
.param stop=2m
.param low_rest={0.3*vdd}
.param high_rest={0.7*vdd}

* Events
* 1 power-up in slow mode, 2 power-up in fast mode, 3 input at 0 V and back,
* 4 input at VDD and back, 5 slow to fast mode, 6 fast to slow mode,
* 7 bias 200 us after power-up, 8 bias removed for 2 ms, 9 clk starting,
* 10 clk stopped high for 2 ms, 11 clk stopped low for 2 ms
.param powerup={event < 2.5 || (event > 6.5 && event < 7.5) ? 1 : 0}
.param start_mode={(event > 1.5 && event < 2.5) || (event > 5.5 && event < 6.5) ? 1 : 0}
.param end_mode={(event > 1.5 && event < 2.5) || (event > 4.5 && event < 5.5) ? 1 : 0}
.param rail={event > 2.5 && event < 3.5 ? 0 : event > 3.5 && event < 4.5 ? vdd : -1}
.param rest={event > 2.5 && event < 3.5 ? high_rest : low_rest}
.param late={event > 6.5 && event < 7.5 ? 1 : 0}
.param removed={event > 7.5 && event < 8.5 ? 1 : 0}
.param clocked={event > 8.5 ? 1 : 0}
.param stopped={event > 9.5 ? 1 : 0}
.param held={event > 10.5 ? 0 : 1}
.param clock_stop={20u + 4/fch + (held > 0.5 ? 0.25 : 0.75)/fch}
.param length={late > 0.5 ? 2*window : removed > 0.5 ? 50u + stop + window :
+ stopped > 0.5 ? clock_stop + stop : window}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies, ramped from zero for a power-up and standing otherwise
vdd vdd 0 pwl(0 {(1 - powerup)*vdd} 10u {vdd})
vmid mid 0 pwl(0 {(1 - powerup)*vdd/2} 10u {vdd/2})

* Bias current, one window late, or removed at 50 us for the stop time
vbiassupply biassupply 0 1.8
ibias biassupply ibias pwl(0 {late > 0.5 ? 0 : 500n} {late > 0.5 ? window : 50u} {late > 0.5 ? 0 : 500n}
+ {late > 0.5 ? window + 1u : 51u} {removed > 0.5 ? 0 : 500n}
+ {50u + stop} {removed > 0.5 ? 0 : 500n} {51u + stop} 500n)

* Mode pin, changed 50 us into the window
vmode modesource 0 pwl(0 {start_mode*vdd} 50u {start_mode*vdd} 51u {end_mode*vdd})
rmode modesource mode 1k

* Clock through its source impedance, running from 20 us in slow mode and held
* high in fast mode where it is not under test
* The mode changes at 50 us, inside a high half period, so the change adds no
* edge. In events 10 and 11 the clock stops at a level it already has, for the
* same reason.
vclockrun clockrun 0 pulse(0 {vdd} 20u 1n 1n {0.5/fch - 1n} {1/fch})
bclock clocksource 0 v={clocked < 0.5 ? ((time < 50u ? start_mode : end_mode) > 0.5 ? v(vdd) : v(clockrun))
+ : stopped > 0.5 && time > clock_stop ? held*vdd : v(clockrun)}
rclk clocksource clk 1k

* Input at 0.3 VDD, or at a rail for 100 us and back to the other side of mid-supply
vin source 0 pwl(0 {rail < 0 ? rest : rail} 100u {rail < 0 ? rest : rail} 101u {rest})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.tran 0.2u {length} 0 0.5u


* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1
save out source
run

* Judge the last 2 us, where the input rests away from mid-supply
let tend = time[length(time) - 1]
let tbegin = tend - 2u
let error = abs(v(out) - v(source))
let worst = 1e30
meas tran worst max error from=$&tbegin to=$&tend
if worst >= 1e30
  echo chop_recover: error not measured
  quit 1
end
let error_mv = worst * 1e3
echo error_mv = $&error_mv
let stuck_events = 0
if worst > 5m
  let stuck_events = 1
end
echo stuck_events = $&stuck_events
.endc

.end

PutRailBuffer slew rate and step response

.param mode=0
.param window={mode > 0.5 ? 5u : 25u}
.param low=0.15
.param high={vdd - 0.15}
.param small=50m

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

* Large steps at 2 and 3 windows, a small step above mid-supply at 5, then
* the input at 0 V and at VDD, each followed by a return to mid-supply
* Use 10 ns edges here so that the input never limits the slew.
vin source 0 pwl(0 0 10u {low}
+ {2*window} {low} {2*window + 10n} {high}
+ {3*window} {high} {3*window + 10n} {low}
+ {4*window} {low} {4*window + 10n} {vdd/2}
+ {5*window} {vdd/2} {5*window + 10n} {vdd/2 + small}
+ {6*window} {vdd/2 + small} {6*window + 10n} 0
+ {7*window} 0 {7*window + 10n} {vdd/2}
+ {8*window} {vdd/2} {8*window + 10n} {vdd}
+ {9*window} {vdd} {9*window + 10n} {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.tran {window/500} {10*window} 0 {window/500}

.control
set num_threads=1
save vdd inp out
run
write step.raw inp out

* Take the window from the run's length and the levels from the supply
let window = time[length(time) - 1] / 10
let vlow = 0.15
let vhigh = v(vdd)[length(time) - 1] - 0.15
let swing = vhigh - vlow
let level20 = vlow + 0.2 * swing
let level80 = vlow + 0.8 * swing

* Time the large steps between 20 % and 80 %
let rise20 = 1e30
let rise80 = 1e30
let fall80 = 1e30
let fall20 = 1e30
let from_rise = 2 * window
let from_fall = 3 * window
meas tran rise20 when v(out)=$&level20 rise=1 from=$&from_rise
meas tran rise80 when v(out)=$&level80 rise=1 from=$&from_rise
meas tran fall80 when v(out)=$&level80 fall=1 from=$&from_fall
meas tran fall20 when v(out)=$&level20 fall=1 from=$&from_fall
if rise20 >= 1e30 | rise80 >= 1e30 | fall80 >= 1e30 | fall20 >= 1e30
  echo step: large step not timed
  quit 1
end
let slew_rise_vus = 0.6 * swing / (rise80 - rise20) * 1e-6
let slew_fall_vus = 0.6 * swing / (fall20 - fall80) * 1e-6

* Read the small step's overshoot against its settled level
let from_small = 5 * window
let to_small = 6 * window
let base_from = from_small - window / 10
let settled_from = to_small - window / 10
let peak = 1e30
let base = 1e30
let settled = 1e30
meas tran base avg v(out) from=$&base_from to=$&from_small
meas tran peak max v(out) from=$&from_small to=$&to_small
meas tran settled avg v(out) from=$&settled_from to=$&to_small
if peak >= 1e30 | base >= 1e30 | settled >= 1e30
  echo step: small step not measured
  quit 1
end
let overshoot_pct = (peak - settled) / (settled - base) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end

* Time each return from a rail to half an LSB of 12 bits of its final level
let half_lsb = v(vdd)[length(time) - 1] / 8192
let from_low = 7 * window
let to_low = 8 * window
let from_high = 9 * window
let to_high = 10 * window
let low_final_from = to_low - window / 100
let high_final_from = to_high - window / 100
let low_final = 1e30
let high_final = 1e30
meas tran low_final avg v(out) from=$&low_final_from to=$&to_low
meas tran high_final avg v(out) from=$&high_final_from to=$&to_high
if low_final >= 1e30 | high_final >= 1e30
  echo step: levels after the rails not measured
  quit 1
end
let low_error = abs(v(out) - low_final)
let high_error = abs(v(out) - high_final)
let low_settled = 1e30
let high_settled = 1e30
meas tran low_settled when low_error=$&half_lsb fall=last from=$&from_low to=$&low_final_from
meas tran high_settled when high_error=$&half_lsb fall=last from=$&from_high to=$&high_final_from
if low_settled >= 1e30 | high_settled >= 1e30
  echo step: output not back within half an LSB before the end of the window
  quit 1
end
let recover_low_us = (low_settled - from_low) * 1e6
let recover_high_us = (high_settled - from_high) * 1e6

echo slew_rise_vus = $&slew_rise_vus
echo slew_fall_vus = $&slew_fall_vus
echo overshoot_pct = $&overshoot_pct
echo recover_low_us = $&recover_low_us
echo recover_high_us = $&recover_high_us
.endc

.end

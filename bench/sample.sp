PutRailBuffer settling into the sampling capacitor

.param mode=0
.param window={mode > 0.5 ? 10u : 50u}
.param low=0.15
.param high={vdd - 0.15}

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

* Input high for the first sample, low for the second, after a window to power up
vin source 0 pwl(0 0 10u {high} {3*window + 1u} {high} {3*window + 1.01u} {low})
rin source inp 10k

* Load resistor of the ADC
rload out mid 100k

* Sampling switch, a transmission gate closed in windows 2 and 4 with 1 ns edges
xsn out sample held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out sampleb held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsample sample 0 pwl(0 0 {2*window} 0 {2*window + 1n} {vdd} {3*window} {vdd} {3*window + 1n} 0
+ {4*window} 0 {4*window + 1n} {vdd} {5*window} {vdd} {5*window + 1n} 0)
vsampleb sampleb 0 pwl(0 {vdd} {2*window} {vdd} {2*window + 1n} 0 {3*window} 0 {3*window + 1n} {vdd}
+ {4*window} {vdd} {4*window + 1n} 0 {5*window} 0 {5*window + 1n} {vdd})

* Sampling capacitor, holding the opposite level before each sample
* Use an ideal switch for the preset, because it stands for the previous conversion and not for the ADC's own switch.
chold held 0 10p
vprevious previous 0 pwl(0 {low} {3*window + 1u} {low} {3*window + 1.01u} {high})
spreset previous held preset 0 presetswitch
vpreset preset 0 pwl(0 1 {2*window - 10n} 1 {2*window - 9n} 0
+ {3*window + 2u} 0 {3*window + 2.001u} 1 {4*window - 10n} 1 {4*window - 9n} 0)
.model presetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.option reltol=1e-5
.tran {window/1000} {5*window} 0 {window/1000}

.control
set num_threads=1
save vdd inp out held
run
write sample.raw inp out held

* Take the window from the run's length and half an LSB of 12 bits from the supply
let window = time[length(time) - 1] / 5
let half_lsb = v(vdd)[length(time) - 1] / 8192

* Take each sample's final level over the last 1 % of its window
let rise_close = 2 * window
let rise_open = 3 * window
let fall_close = 4 * window
let fall_open = 5 * window
let rise_final_from = rise_open - window / 100
let fall_final_from = fall_open - window / 100
let rise_final = 1e30
let fall_final = 1e30
meas tran rise_final avg v(held) from=$&rise_final_from to=$&rise_open
meas tran fall_final avg v(held) from=$&fall_final_from to=$&fall_open
if rise_final >= 1e30 | fall_final >= 1e30
  echo sample: final levels not measured
  quit 1
end

* Time the last exit from half an LSB of each final level
let rise_error = abs(v(held) - rise_final)
let fall_error = abs(v(held) - fall_final)
let rise_settled = 1e30
let fall_settled = 1e30
meas tran rise_settled when rise_error=$&half_lsb fall=last from=$&rise_close to=$&rise_final_from
meas tran fall_settled when fall_error=$&half_lsb fall=last from=$&fall_close to=$&fall_final_from
if rise_settled >= 1e30 | fall_settled >= 1e30
  echo sample: not settled to half an LSB before the end of the window
  quit 1
end

let settle_rise_us = (rise_settled - rise_close) * 1e6
let settle_fall_us = (fall_settled - fall_close) * 1e6
echo sample: held levels of $&rise_final V and $&fall_final V
echo settle_rise_us = $&settle_rise_us
echo settle_fall_us = $&settle_fall_us
.endc

.end

PutRailBuffer ECG record through the SAR sampler, on the model

.param period=1m
.param acquire=50u
.param records=2000

* Model of the buffer as a follower
.model putrail_model putrail
nbuffer inp out out vdd 0 putrail_model mode={mode}

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* ECG-like record through the electrode front end's source resistance
.include build/record/ecg.sp
rin source inp 10k

* Sampling clocks with 10 ns edges, 1 kS/s, top plate reset late in each conversion
vsample sample 0 pulse(0 {vdd} 0 10n 10n {acquire} {period})
vsampleb sample_b 0 pulse({vdd} 0 0 10n 10n {acquire} {period})
vreset reset 0 pulse(0 {vdd} {period/2} 10n 10n {period*0.45} {period})

* Sampler and routing
.include record/sampler.spice
xsampler out hold sample sample_b reset mid vdd 0 putrail_sampler
crouting out 0 1p

.csparam period={period}
.csparam acquire={acquire}
.csparam records={records}
* Gear, because trapezoidal integration rings by up to 0.5 mV between time points
* at the 10 kOhm source and the sampling capacitor
.option method=gear
.tran 2u {records*period} 0 20u

.control
set num_threads=1
save source out hold
run
linearize v(source) v(out) v(hold)

* Compare each held sample and the buffer output with the input at its sampling instant
let step = 2u
let buffer = 0
let worst = 0
let signed = 0
let when = 0
let index = 0
while index < records
  let opening = floor((index * period + acquire) / step + 0.5)
  let held = v(hold)[opening + 2]
  let error = abs(held - v(source)[opening])
  if abs(v(out)[opening] - v(source)[opening]) > buffer
    let buffer = abs(v(out)[opening] - v(source)[opening])
  end
  if error > worst
    let worst = error
    let signed = held - v(source)[opening]
    let when = index * period + acquire
  end
  let index = index + 1
end
let record_error_mv = worst * 1e3
let worst_signed_mv = signed * 1e3
let worst_time_ms = when * 1e3
let buffer_error_mv = buffer * 1e3
echo record_error_mv = $&record_error_mv
echo buffer_error_mv = $&buffer_error_mv
echo worst_signed_mv = $&worst_signed_mv
echo worst_time_ms = $&worst_time_ms
.endc

.end

PutRailBuffer ECG piece through the SAR sampler, transistors against the model

.param period=1m
.param acquire=50u
.param records=6

* Transistors and model side by side, each a follower with its own sampler
xdut inp out out mode ibias vdd 0 putrail
.model putrail_model putrail
nbuffer inpm outm outm vdd 0 putrail_model mode={mode}

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* The first milliseconds of the ECG-like record, one source for both
.include build/record/ecg.sp
rin source inp 10k
rinm source inpm 10k

* Sampling clocks with 10 ns edges, 1 kS/s, top plate reset late in each conversion
vsample sample 0 pulse(0 {vdd} 0 10n 10n {acquire} {period})
vsampleb sample_b 0 pulse({vdd} 0 0 10n 10n {acquire} {period})
vreset reset 0 pulse(0 {vdd} {period/2} 10n 10n {period*0.45} {period})

* Samplers and routing
.include record/sampler.spice
xsampler out hold sample sample_b reset mid vdd 0 putrail_sampler
xsamplerm outm holdm sample sample_b reset mid vdd 0 putrail_sampler
crouting out 0 1p
croutingm outm 0 1p

.csparam period={period}
.csparam acquire={acquire}
.csparam records={records}
* Gear, because trapezoidal integration rings by up to 0.5 mV between time points
* at the 10 kOhm source and the sampling capacitor
.option method=gear
.tran 2u {records*period} 0 20u

.control
set num_threads=1
save source out outm hold holdm
run
linearize v(source) v(out) v(outm) v(hold) v(holdm)

* Compare the held samples after the first, which follows power-up
let step = 2u
let transistors = 0
let model = 0
let agreement = 0
let buffer = 0
let bufferm = 0
let index = 1
while index < records
  let opening = floor((index * period + acquire) / step + 0.5)
  let held = v(hold)[opening + 2]
  let heldm = v(holdm)[opening + 2]
  let error = abs(held - v(source)[opening])
  let errorm = abs(heldm - v(source)[opening])
  echo piece: sample $&index transistors $&held V, model $&heldm V
  if error > transistors
    let transistors = error
  end
  if errorm > model
    let model = errorm
  end
  if abs(v(out)[opening] - v(source)[opening]) > buffer
    let buffer = abs(v(out)[opening] - v(source)[opening])
  end
  if abs(v(outm)[opening] - v(source)[opening]) > bufferm
    let bufferm = abs(v(outm)[opening] - v(source)[opening])
  end
  if abs(held - heldm) > agreement
    let agreement = abs(held - heldm)
  end
  let index = index + 1
end
let piece_transistor_error_mv = transistors * 1e3
let piece_model_error_mv = model * 1e3
let piece_agreement_mv = agreement * 1e3
let piece_transistor_buffer_uv = buffer * 1e6
let piece_model_buffer_uv = bufferm * 1e6
echo piece_transistor_error_mv = $&piece_transistor_error_mv
echo piece_model_error_mv = $&piece_model_error_mv
echo piece_agreement_mv = $&piece_agreement_mv
echo piece_transistor_buffer_uv = $&piece_transistor_buffer_uv
echo piece_model_buffer_uv = $&piece_model_buffer_uv
.endc

.end

PutRailBuffer input noise over the ECG band

.param mode=0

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

* Input at mid-supply
* The source resistor is made noiseless so that only the amplifier is referred to the input.
vin source 0 dc {vdd/2} ac 1
rin source inp 10k noisy=0

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1

* Keep the default solver, because KLU gives wrong .noise results.

* Integrate over the ECG band
noise v(out) vin dec 20 0.5 150
setplot noise2
let total = inoise_total
if total <= 0
  echo ecgnoise: no integrated input noise
  quit 1
end
let en_ecg_uv = total * 1e6
set en_ecg_uv = "$&en_ecg_uv"

* Keep the spectrum for the datasheet curve
noise v(out) vin dec 10 0.1 10meg
setplot noise3
write noise.raw inoise_spectrum
let density = inoise_spectrum[0]
if density <= 0
  echo ecgnoise: no input noise spectrum
  quit 1
end

echo en_ecg_uv = $en_ecg_uv
.endc

.end

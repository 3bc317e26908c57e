PutRailBuffer input noise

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
noise v(out) vin lin 1 1k 1k
setplot noise1

* Read the single point, since meas does not work on noise results
let frequency_hz = frequency
let density = inoise_spectrum
if abs(frequency_hz - 1k) > 1m | density <= 0
  echo noise: no input noise at 1 kHz
  quit 1
end

let en_1k_nv = density * 1e9
echo en_1k_nv = $&en_1k_nv
.endc

.end

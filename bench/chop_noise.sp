PutRailBuffer chopped input noise, choppers standing in p1

.param mode=0
.param fch=25k
.csparam fch={fch}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {mode*vdd}
rmode modesource mode 1k

* Clock held high
vclksource clksource 0 {vdd}
rclk clksource clk 1k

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

* Write the spectrum up to 200 fch for the fold in chopnoise
* The clock frequency goes into the raw file beside the spectrum, so that the
* fold uses this deck's own fch.
let spectrum_stop = 200 * fch
noise v(out) vin dec 20 0.1 $&spectrum_stop
setplot noise1
if vecmin(inoise_spectrum) <= 0
  echo chop_noise: input noise spectrum not positive
  quit 1
end
let chop_hz = 0 * frequency + fch
write chop_noise.raw inoise_spectrum chop_hz

* Read the standing density at 1 kHz
noise v(out) vin lin 1 1k 1k
setplot noise3
let frequency_hz = frequency
let density = inoise_spectrum
if abs(frequency_hz - 1k) > 1m | density <= 0
  echo chop_noise: no input noise at 1 kHz
  quit 1
end
let en_1k_standing_nv = density * 1e9
echo en_1k_standing_nv = $&en_1k_standing_nv
.endc

.end

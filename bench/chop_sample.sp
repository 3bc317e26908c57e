PutRailBuffer chopped output at the SAR's sampling instants

.param mode=0
.param fch=25k
.param preset=0
.param clock_start=20u
.param first=200u
.param spacing={1.5/fch}
.param delay=13u
.param track=6u
.param convert=1
.param reset_level={0.2*vdd}
.csparam fch={fch}
.csparam first={first}
.csparam spacing={spacing}
.csparam track={track}
.csparam delay={delay}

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

* Clock from its own source, standing high for the operating point
vclksource clksource 0 pulse({vdd} 0 {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
rclk clksource clk 1k

* Input at 0.6 VDD
vin source 0 {0.6*vdd}
rin source inp 10k

* Load resistor of the ADC
rload out mid 100k

* Sampling switch, closed 7 us after a chop edge for the track time
* Conversions are three half periods apart, so consecutive ones fall in opposite
* phases, and each tracks after the ripple loop's window that follows the edge.
xsn out sample held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out sampleb held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsample sample 0 pulse(0 {convert*vdd} {first + delay} 1n 1n {track} {spacing})
vsampleb sampleb 0 pulse({vdd} {(1 - convert)*vdd} {first + delay} 1n 1n {track} {spacing})

* Sampling capacitor, reset by the previous conversion before each sample
* Use an ideal switch for the reset, because it stands for the SAR's own DAC and not for the buffer.
chold held 0 10p
vreset resetlevel 0 {reset_level}
sreset resetlevel held resetcontrol 0 resetswitch
vresetcontrol resetcontrol 0 pulse(1 {1 - convert} {first + delay - 1u} 1n 1n {track + 1.5u} {spacing})
.model resetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Integrator preset, forced on the ripple loop's capacitors until 1 us
* The switches are the testbench's, not the IP's. They place the held
* correction at the common mode of the loop's demodulator outputs, which the
* operating point cannot find while the clock stands and the capacitors float.
bpresetone presetone 0 v=v(xdut.xrrl.ha) + preset/2
bpresettwo presettwo 0 v=v(xdut.xrrl.ha) - preset/2
spresetone presetone xdut.xrrl.c1 presetcontrol 0 presetswitch
spresettwo presettwo xdut.xrrl.c2 presetcontrol 0 presetswitch
vpresetcontrol presetcontrol 0 pwl(0 1 1u 1 1.001u 0)
.model presetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Use Gear integration, because the trapezoidal rule rings on the 10 pF
* capacitor while the switch tracks.
.option method=gear

.control
set num_threads=1
save out source held xdut.xrrl.c1 xdut.xrrl.c2

* Find the preset that nulls the standing offset, and the input-referred weight of the correction
let step = 10m
op
let error_zero = v(out) - v(source)
set error_zero = "$&error_zero"
alterparam preset=10m
reset
op
let slope = (v(out) - v(source) - $error_zero) / step
if abs(slope) < 1e-6
  echo chop_sample: the preset does not move the output
  quit 1
end
set slope = "$&slope"
let null = -$error_zero / slope
set null = "$&null"
echo chop_sample: standing error $error_zero V, preset $null V, $slope V at the input a volt of correction

* Run four conversions
alterparam preset=$null
reset
let tstop = first + 4 * spacing
tran 5n $&tstop 0 200n

* Compare the output with the input at each sampling instant
let error = abs(v(out) - v(source))
let worst = 0
let k = 0
while k < 4
  let instant = first + k * spacing + delay + track - 10n
  let at_instant = 1e30
  meas tran at_instant find error at=$&instant
  if at_instant >= 1e30
    echo chop_sample: error at sampling instant $&k not measured
    quit 1
  end
  if at_instant > worst
    let worst = at_instant
  end
  let k = k + 1
end

* Take the correction once the first two conversions and the windows after them are over
let t_meas = first + 2 * spacing - 1u
let with_conversions = 1e30
meas tran with_conversions find v(xdut.xrrl.c1) at=$&t_meas
let other = 1e30
meas tran other find v(xdut.xrrl.c2) at=$&t_meas
if with_conversions >= 1e30 | other >= 1e30
  echo chop_sample: correction not measured
  quit 1
end
let error_uv = worst * 1e6
set error_uv = "$&error_uv"
let with_conversions = with_conversions - other
set with_conversions = "$&with_conversions"

* Run again without conversions, for the correction that the loop reaches alone
alterparam convert=0
reset
let tstop = first + 4 * spacing
tran 5n $&tstop 0 200n
let t_meas = first + 2 * spacing - 1u
let without = 1e30
meas tran without find v(xdut.xrrl.c1) at=$&t_meas
let other = 1e30
meas tran other find v(xdut.xrrl.c2) at=$&t_meas
if without >= 1e30 | other >= 1e30
  echo chop_sample: correction without conversions not measured
  quit 1
end
let net = $with_conversions - (without - other)
echo chop_sample: the two conversions moved the correction by $&net V

* Refer the change to the input as the offset of a second of conversions at 1 kS/s
let kick_uv = abs(net * $slope) * 500 * 1e6
echo error_uv = $error_uv
echo kick_uv = $&kick_uv
.endc

.end

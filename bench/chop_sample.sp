PutRailBuffer chopped output at the SAR's sampling instants

.param mode=0
.param fch=50k
.param preset=0
.param clock_start=20u
.param first=200u
.param spacing={1.5/fch}
.param track=8u
.param reset_level={0.2*vdd}
.csparam fch={fch}
.csparam first={first}
.csparam spacing={spacing}
.csparam track={track}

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

* Sampling switch, closed 0.5 us after a chop edge for the track time
* Conversions are three half periods apart, so consecutive ones fall in opposite phases.
xsn out sample held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out sampleb held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsample sample 0 pulse(0 {vdd} {first + 0.5u} 1n 1n {track - 0.5u} {spacing})
vsampleb sampleb 0 pulse({vdd} 0 {first + 0.5u} 1n 1n {track - 0.5u} {spacing})

* Sampling capacitor, reset by the previous conversion before each sample
* Use an ideal switch for the reset, because it stands for the SAR's own DAC and not for the buffer.
chold held 0 10p
vreset resetlevel 0 {reset_level}
sreset resetlevel held resetcontrol 0 resetswitch
vresetcontrol resetcontrol 0 pulse(1 0 {first} 1n 1n {track + 1u} {spacing})
.model resetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Integrator preset, forced across the ripple loop's capacitors until 1 us
* The switch is the testbench's, not the IP's.
vpreset xdut.xrrl.c1 presetnode dc {preset}
spreset presetnode xdut.xrrl.c2 presetcontrol 0 presetswitch
vpresetcontrol presetcontrol 0 pwl(0 1 1u 1 1.001u 0)
.model presetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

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
  let instant = first + k * spacing + track - 10n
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

* Take the correction over whole periods before and after the first two conversions
* Remove its drift, taken from the two periods before them.
let correction = v(xdut.xrrl.c1) - v(xdut.xrrl.c2)
let period = 1 / fch
let t_a = first - 2 * period
let t_b = first - period
let t_c = first + 2 * spacing - period
let t_d = first + 2 * spacing
let before_a = 1e30
let before_b = 1e30
let after = 1e30
meas tran before_a avg correction from=$&t_a to=$&t_b
meas tran before_b avg correction from=$&t_b to=$&first
meas tran after avg correction from=$&t_c to=$&t_d
if before_a >= 1e30 | before_b >= 1e30 | after >= 1e30
  echo chop_sample: correction not measured
  quit 1
end
let drift = (before_b - before_a) / period * (t_c - t_b)
let kick = after - before_b - drift

* Refer the change to the input as the offset of a second of conversions at 1 kS/s
let error_uv = worst * 1e6
let kick_uv = abs(kick * $slope) * 500 * 1e6
echo chop_sample: correction moved $&kick V over two conversions after $&drift V of drift removed
echo error_uv = $&error_uv
echo kick_uv = $&kick_uv
.endc

.end

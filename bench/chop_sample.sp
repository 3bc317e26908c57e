PutRailBuffer chopped output at the SAR's sampling instants

.param mode=0
.param fch=25k
.param preset=0
.param clock_start=20u
.param first=200u
.param spacing={1.5/fch}
.param delay=16u
.param track=3.5u
.param settle={2/fch}
.param convert_first=1
.param convert_second=1
.param on_first={convert_first*vdd}
.param on_second={convert_second*vdd}
.param close_first={first + delay}
.param open_first={first + delay + track}
.param close_second={first + spacing + delay}
.param open_second={first + spacing + delay + track}
.param reset_level={0.2*vdd}
.csparam fch={fch}
.csparam first={first}
.csparam spacing={spacing}
.csparam track={track}
.csparam delay={delay}
.csparam settle={settle}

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

* Sampling switch, closed 16 us after a chop edge for the track time
* The two conversions are three half periods apart, so they fall in opposite
* phases, and each tracks after the ripple loop's window that follows the edge.
xsn out sample held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out sampleb held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsample sample 0 pwl(0 0 {close_first} 0 {close_first + 1n} {on_first} {open_first} {on_first}
+ {open_first + 1n} 0 {close_second} 0 {close_second + 1n} {on_second} {open_second} {on_second}
+ {open_second + 1n} 0)
bsampleb sampleb 0 v={vdd} - v(sample)

* Sampling capacitor, reset by the previous conversion before each sample
* Use an ideal switch for the reset, because it stands for the SAR's own DAC and not for the buffer.
chold held 0 10p
vreset resetlevel 0 {reset_level}
sreset resetlevel held resetcontrol 0 resetswitch
bresetcontrol resetcontrol 0 v=1 - v(sample) / {vdd}
.model resetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Ripple loop preset, held until 1 us
.include $ROOT/bench/chop_preset.inc

* Use Gear integration, because the trapezoidal rule rings on the 10 pF
* capacitor while the switch tracks.
.option method=gear

.control
set num_threads=1
save out source held xdut.xrrl.c1 xdut.xrrl.c2

* Find the preset that nulls the standing offset
source $ROOT/bench/chop_preset.script

* Run the first conversion alone, the second alone, and neither, from the same preset
alterparam preset=$null
set worst = 0
foreach run 0 1 2
  let first_on = (1 - $run) * (2 - $run) / 2
  let second_on = $run * (2 - $run)
  set first_on = "$&first_on"
  set second_on = "$&second_on"
  alterparam convert_first=$first_on
  alterparam convert_second=$second_on
  reset
  let tstop = first + spacing + settle + 1u
  tran 5n $&tstop 0 200n

  * Compare the output with the input at the conversion's sampling instant
  let error = abs(v(out) - v(source))
  let correction = v(xdut.xrrl.c1) - v(xdut.xrrl.c2)
  let instant = first + $run * spacing + delay + track - 10n
  let t_first = first + settle
  let t_second = first + spacing + settle
  let at_instant = 1e30
  let after_first = 1e30
  let after_second = 1e30
  meas tran at_instant find error at=$&instant
  meas tran after_first find correction at=$&t_first
  meas tran after_second find correction at=$&t_second
  if at_instant >= 1e30 | after_first >= 1e30 | after_second >= 1e30
    echo chop_sample: run $run not measured
    quit 1
  end

  * Keep each run's figures, since the next run starts a new plot
  if $run < 2 & at_instant > $worst
    set worst = "$&at_instant"
  end
  if $run = 0
    set first_alone = "$&after_first"
  end
  if $run = 1
    set second_alone = "$&after_second"
  end
  if $run = 2
    set first_neither = "$&after_first"
    set second_neither = "$&after_second"
  end
end

* Take each conversion's change of the correction against the run without conversions
* Both are read the same time after their own conversion, three windows later.
let change_first = $first_alone - $first_neither
let change_second = $second_alone - $second_neither
let net = change_first + change_second
echo chop_sample: the conversions changed the correction by $&change_first V and $&change_second V

* Refer the net change to the input as the offset of a second of conversions at 1 kS/s
let error_uv = $worst * 1e6
let kick_uv = abs(net * $slope) * 500 * 1e6
echo error_uv = $&error_uv
echo kick_uv = $&kick_uv
.endc

.end

"""Decks of the model bench."""

LOAD = 100e3
LOAD_CAPACITANCE = 10e-12
SOURCE = 10e3
MODEL_NAME = "putrail_model"

# Step timeline in us for the slow mode, which the fast mode runs at half the length
IDLE_EARLY = (60.0, 80.0)
IDLE_LATE = (80.0, 100.0)
EDGES = {"low": 100.0, "rise": 130.0, "fall": 160.0, "top": 190.0, "bottom": 220.0}
STEP_END = 250.0
EDGE_NS = 10.0


def input_level(vdd, cm=0):
    """Input level of the row parameter cm, as in the loop bench."""
    if cm < 0:
        return 0.15
    if cm > 0:
        return vdd - 0.15
    return vdd / 2


def timescale(mode):
    return 0.5 if mode else 1.0


def drive(value, ramp):
    """A source held at value, or ramped to it over the first 10 us."""
    return f"pwl(0 0 10u {value:g})" if ramp else f"dc {value:g}"


def supplies(vdd, ramp):
    return f"""\
* Supplies
vdd vdd 0 {drive(vdd, ramp)}
vmid mid 0 {drive(vdd / 2, ramp)}"""


def transistors(header, netlist, vdd, mode, follower=False, ramp=False):
    """Amplifier lines of the extracted netlist with its bias and mode pin."""
    inverting = "out" if follower else "inn"
    return f"""\
.include {header}
.include {netlist}

xdut inp {inverting} out mode ibias vdd 0 putrail

{supplies(vdd, ramp)}

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 {drive(mode * vdd, ramp)}
rmode modesource mode 1k
"""


def model(vdd, mode, parameters, follower=False, ramp=False):
    """Model lines in place of the transistors."""
    inverting = "out" if follower else "inn"
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"""\
.model {MODEL_NAME} putrail

ndut inp {inverting} out vdd 0 {MODEL_NAME} mode={mode} {values}

{supplies(vdd, ramp)}
"""


def integration(osdi):
    """Gear for the model, whose common-mode factors on ddt become
    differentiator nodes that ring under the trapezoidal rule."""
    return ".option method=gear\n" if osdi else ""


def solver(osdi):
    """KLU for the model only. KLU fails the transistors' operating point at
    some corners, so their decks keep the default solver against a 1 mF
    break, as the loop bench does. The default solver in turn loses the
    model's loop above about 50 kHz at ss_cold (a UGF of 26 kHz at a margin
    of 0 deg), where KLU agrees with the transistors."""
    return "\n* KLU for the model alone\n.option klu\n" if osdi else ""


def loader(osdi):
    return f"pre_osdi {osdi}\n" if osdi else ""


def open_loop(amplifier, level, load_capacitance, osdi):
    """The amplifier with its input at level, its loop broken at inn, the
    ADC load and an idle test current into out."""
    return f"""\
{amplifier}
* Input level
vin source 0 dc {level:.9g}
rin source inp {SOURCE:g}

* Loop broken at the inverting input
lbreak out inn 1e12
cbreak probe inn 1m
vprobe probe 0 dc 0 ac 1

* ADC load
cload out 0 {load_capacitance:g}
rload out mid {LOAD:g}

* Current into out for the admittance runs
iforce 0 out dc 0 ac 0
{solver(osdi)}"""


def response(title, amplifier, level, osdi=None, load_capacitance=LOAD_CAPACITANCE):
    """Open-loop gain into the load, broken at inn as in the loop bench,
    then the output admittance with the input held. The 1e12 H break keeps
    the loop open down to 1 mHz."""
    return f"""\
{title}

{open_loop(amplifier, level, load_capacitance, osdi)}
.control
{loader(osdi)}set num_threads=1
save inn out

* Loop gain into the load
ac dec 50 1m 1g
write open.raw

* Find the first unity crossing and its phase
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
let ugf = 1e30
let phase_ugf = 1e30
meas ac ugf when gain_db=0 fall=1
if ugf >= 1e30
  echo response: no unity-gain crossing between 1 mHz and 1 GHz
  quit 1
end
meas ac phase_ugf find phase_deg at=$&ugf
if phase_ugf >= 1e30
  echo response: phase at the crossing not measured
  quit 1
end
let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf
echo ugf_khz = $&ugf_khz
echo pm_deg = $&pm_deg

* Output admittance with the input held
alter vprobe acmag=0
alter iforce acmag=1
ac dec 50 1m 1g
write admittance.raw
.endc

.end
"""


def step(title, amplifier, vdd, mode, osdi=None):
    """Follower after power-up: idle, then edges across the middle half of
    the range for the slew rate, then the input at each rail for the swing."""
    scale = timescale(mode)
    low, high = vdd / 4, 3 * vdd / 4
    points = [(0, 0), (10, vdd / 2), (EDGES["low"] * scale, vdd / 2)]
    for name, value in (("low", low), ("rise", high), ("fall", low), ("top", vdd), ("bottom", 0.0)):
        start = EDGES[name] * scale
        if name != "low":
            points.append((start, points[-1][1]))
        points.append((start + EDGE_NS / 1e3, value))
    pwl = " ".join(f"{time:.9g}u {value:.9g}" for time, value in points)
    tmax = 50 if mode else 200
    return f"""\
{title}

{amplifier}
* Input steps
vin source 0 pwl({pwl})
rin source inp {SOURCE:g}

* ADC load
cload out 0 {LOAD_CAPACITANCE:g}
rload out mid {LOAD:g}

.tran 10n {STEP_END * scale:g}u 0 {tmax}n
{integration(osdi)}
.control
{loader(osdi)}set num_threads=1
save i(vdd) out mid
run
write step.raw
.endc

.end
"""


def capacitors(title, header, devices):
    """Each MIM device of the netlist alone, driven at 1 kHz."""
    lines = []
    for index, (width, length) in enumerate(devices):
        lines.append(f"xmim{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        lines.append(f"vmim{index} top{index} 0 dc 0 ac 1")
    prints = "\n".join(f"let mim{index}_ff = imag(-i(vmim{index})) / (2 * pi * 1e3) * 1e15\n"
                       f"echo mim{index}_ff = $&mim{index}_ff" for index in range(len(devices)))
    body = "\n".join(lines)
    return f"""\
{title}

.include {header}

{body}

.control
set num_threads=1
ac lin 1 1k 1k
{prints}
.endc

.end
"""


def levels(title, amplifier, inputs, osdi=None, load_capacitance=LOAD_CAPACITANCE, admittances=()):
    """Loop gain into the load at each input level, one raw file a level,
    and the output admittance at the levels listed in admittances."""
    sweeps = []
    for index, level in enumerate(inputs):
        sweeps.append(f"alter vin dc={level:.9g}\nac dec 20 100 100meg\nwrite level{index}.raw")
        if level in admittances:
            sweeps.append(f"alter vprobe acmag=0\nalter iforce acmag=1\nac dec 20 100 100meg\n"
                          f"write admittance{index}.raw\nalter vprobe acmag=1\nalter iforce acmag=0")
    sweeps = "\n".join(sweeps)
    return f"""\
{title}

{open_loop(amplifier, inputs[0], load_capacitance, osdi)}
.control
{loader(osdi)}set num_threads=1
save inn out
{sweeps}
.endc

.end
"""


def resistor(title, header, length, level):
    """One res_high_po device alone, its terminals at level and its body at
    0 V, driven by 1 V of AC."""
    return f"""\
{title}

.include {header}

xrz top bottom 0 sky130_fd_pr__res_high_po_0p69 l={length:g}
vtop top 0 dc {level:g} ac 1
vbottom bottom 0 dc {level:g}

.control
set num_threads=1
ac lin 1 1k 1k
let rz_ohm = 1 / real(i(vbottom))
echo rz_ohm = $&rz_ohm
.endc

.end
"""

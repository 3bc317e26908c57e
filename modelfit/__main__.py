"""PutRailBuffer model bench."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from sizing import ngspice, raw

from . import decks, fit, netlist

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "putrail.osdi"

# Figures printed as name = number, with the scale to their unit
UNITS = {"gm1": ("gm1_us", 1e6), "gm1_low": ("gm1_low_us", 1e6), "gm1_high": ("gm1_high_us", 1e6),
         "gf": ("gf_us", 1e6), "gf_low": ("gf_low_us", 1e6), "gf_high": ("gf_high_us", 1e6),
         "lag": ("lag_ns", 1e9), "lag_low": ("lag_low_ns", 1e9), "lag_high": ("lag_high_ns", 1e9),
         "r1": ("r1_mohm", 1e-6), "c1": ("c1_ff", 1e15), "cout": ("cout_ff", 1e15),
         "knee_low": ("knee_low_mv", 1e3), "knee_high": ("knee_high_mv", 1e3),
         "cc": ("cc_pf", 1e12), "rz": ("rz_kohm", 1e-3), "gm2": ("gm2_us", 1e6), "go2": ("go2_us", 1e6),
         "isink": ("isink_ua", 1e6), "isource": ("isource_ua", 1e6),
         "imax": ("imax_na", 1e9), "vlow": ("vlow_mv", 1e3), "vhigh": ("vhigh_mv", 1e3), "iq": ("iq_ua", 1e6)}

# Fit levels in V from each rail, and the edges that the fit leaves out
FIT_LEVELS = (0.3, 0.45, 0.65)
EDGE = 0.15

# ngspice's note when every DC method has failed
TRANSIENT_OP = "transient op"

# Level in V from each rail where the output admittance gives the class-AB growth of gm2
GROWTH_LEVEL = 0.3


class Bench:
    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_MODE", "SIGNOFF_CORNER") if not environment.get(name)]
        if missing:
            raise fit.FitError(f"{', '.join(missing)} not set: run this through signoff's model bench")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.mode = int(float(environment["SIGNOFF_MODE"]))
        self.cm = int(float(environment.get("SIGNOFF_CM") or 0))
        if self.mode not in (0, 1):
            raise fit.FitError(f"mode is {self.mode}, not 0 or 1")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise fit.FitError(f"{path} does not exist")
        if not OSDI.is_file():
            raise fit.FitError(f"{OSDI} does not exist: run make model")
        self.level = decks.input_level(self.vdd, self.cm)
        self.started = time.monotonic()

    def say(self, text):
        print(f"model: {time.monotonic() - self.started:5.1f} s  {text}", flush=True)

    def run(self, name, deck, figures=()):
        self.say(f"ngspice {name}")
        result = ngspice.run(deck, self.folder / name, figures=figures, timeout=None)

        # Stop on a transient operating point, which can leave the amplifier in a false state
        errors = (Path(result["folder"]) / "stderr.txt").read_text()
        if TRANSIENT_OP in (result["stdout"] + errors).lower():
            raise fit.FitError(f"{name}: ngspice fell back to a transient operating point"
                               f" (see {result['folder']}/stdout.txt)")
        return result

    def title(self, what):
        return f"PutRailBuffer model bench, {what}, {self.corner} mode={self.mode}"

    def transistors(self, **options):
        return decks.transistors(self.header, self.netlist, self.vdd, self.mode, **options)


def plot_of(result, name):
    try:
        return result["raws"][name][0]
    except (KeyError, IndexError):
        raise fit.FitError(f"{result['folder']}: no {name}") from None


def loop_gain(plot):
    frequency = np.asarray(raw.vector(plot, "frequency"), dtype=float)
    return frequency, -raw.vector(plot, "v(out)") / raw.vector(plot, "v(inn)")


def miller_capacitance(bench):
    """Cc from the kit's MIM at this corner, plus the wiring that the
    extraction adds across each device."""
    devices, wiring = netlist.miller_capacitors(bench.netlist.read_text())
    deck = decks.capacitors(bench.title("MIM capacitance"), bench.header, devices)
    figures = bench.run("mim", deck, figures=[f"mim{index}_ff" for index in range(len(devices))])["figures"]
    total = sum(figures[f"mim{index}_ff"] for index in range(len(devices))) * 1e-15 + wiring
    bench.say(f"Cc {total * 1e12:.4f} pF from {len(devices)} MIM devices and {wiring * 1e15:.1f} fF of wiring")
    return total


def zero_resistance(bench):
    """Rz from the kit's res_high_po at this corner, or zero where the
    extraction shows both of its terminals on one net."""
    length = netlist.zero_resistor(bench.netlist.read_text())
    if length is None:
        bench.say("Rz has both terminals on one net, so it is taken as 0 Ohm")
        return 0.0
    deck = decks.resistor(bench.title("Rz"), bench.header, length, bench.vdd / 2)
    value = bench.run("rz", deck, figures=["rz_ohm"])["figures"]["rz_ohm"]
    bench.say(f"Rz {value / 1e3:.4f} kOhm from l = {length:g} um")
    return value


def step_figures(plot, vdd, mode):
    """Idle current, slew rates and swing of a follower step run."""
    time_axis = np.asarray(raw.vector(plot, "time"), dtype=float)
    out = np.asarray(raw.vector(plot, "v(out)"), dtype=float)
    middle = np.asarray(raw.vector(plot, "v(mid)"), dtype=float)
    supply = -np.asarray(raw.vector(plot, "i(vdd)"), dtype=float)
    scale = 1e-6 * decks.timescale(mode)

    # Idle current less what the output sources into the load
    early = fit.window_average(time_axis, supply, *(value * scale for value in decks.IDLE_EARLY))
    late = fit.window_average(time_axis, supply, *(value * scale for value in decks.IDLE_LATE))
    if abs(late - early) > 0.01 * abs(late) + 10e-9:
        raise fit.FitError(f"idle current moves from {early * 1e6:.4g} uA to {late * 1e6:.4g} uA")
    across = fit.window_average(time_axis, out - middle, *(value * scale for value in decks.IDLE_LATE))
    idle = late - max(across / decks.LOAD, 0.0)

    # Slew rates across the middle half of the range
    rising = fit.slew_rate(time_axis, out, decks.EDGES["rise"] * scale, decks.EDGES["fall"] * scale)
    falling = fit.slew_rate(time_axis, out, decks.EDGES["fall"] * scale, decks.EDGES["top"] * scale)

    # Swing at the end of each rail hold, over its last tenth
    hold = (decks.EDGES["bottom"] - decks.EDGES["top"]) * scale
    top = fit.window_average(time_axis, out, decks.EDGES["bottom"] * scale - hold / 10, decks.EDGES["bottom"] * scale)
    bottom = fit.window_average(time_axis, out, decks.STEP_END * scale - hold / 10, decks.STEP_END * scale)
    return {"iq": idle, "rising": rising, "falling": falling, "vhigh": vdd - top, "vlow": bottom}


def admittance_of(plot, frequency, gain, load_capacitance=decks.LOAD_CAPACITANCE):
    out = raw.vector(plot, "v(out)")
    inn = raw.vector(plot, "v(inn)")
    return fit.amplifier_admittance(frequency, gain, out, inn, 1 / decks.LOAD, load_capacitance)


def read_loop(folder, load_capacitance=decks.LOAD_CAPACITANCE):
    """Loop gain into the load and the output admittance from the raw files
    of a response run."""
    folder = Path(folder)
    frequency, gain = loop_gain(raw.plot(folder / "open.raw"))
    admittance = admittance_of(raw.plot(folder / "admittance.raw"), frequency, gain, load_capacitance)
    return {"frequency": frequency, "gain": gain, "heavy": fit.flat_gain(frequency, gain),
            "admittance": admittance}


def read_levels(folder, inputs, admittances=()):
    """Loop gain of each level of a levels run, by input level, and the
    output admittance where it was run."""
    folder = Path(folder)
    gains = {level: loop_gain(raw.plot(folder / f"level{index}.raw")) for index, level in enumerate(inputs)}
    found = {level: admittance_of(raw.plot(folder / f"admittance{index}.raw"), *gains[level])
             for index, level in enumerate(inputs) if level in admittances}
    return gains, found


def response(bench, name, amplifier, osdi=None, load_capacitance=decks.LOAD_CAPACITANCE):
    result = bench.run(name, decks.response(bench.title(name.replace("_", " ")), amplifier, bench.level, osdi=osdi,
                                            load_capacitance=load_capacitance),
                       figures=["ugf_khz", "pm_deg"])
    return read_loop(result["folder"], load_capacitance) | {"ugf_khz": result["figures"]["ugf_khz"],
                                          "pm_deg": result["figures"]["pm_deg"]}


def levels(bench, name, amplifier, inputs, osdi=None, admittances=()):
    result = bench.run(name, decks.levels(bench.title(name.replace("_", " ")), amplifier, inputs, osdi=osdi,
                                          admittances=admittances))
    return read_levels(result["folder"], inputs, admittances)


def steps(bench, name, amplifier, osdi=None):
    result = bench.run(name, decks.step(bench.title(name.replace("_", " ")), amplifier, bench.vdd, bench.mode,
                                        osdi=osdi))
    return step_figures(plot_of(result, "step.raw"), bench.vdd, bench.mode)


def edge_errors(bench, measured, modelled):
    """Signed UGF error of the model at each input edge, in %, with the
    transistors' and the model's margins."""
    rows = {}
    for name, level in (("low", EDGE), ("high", bench.vdd - EDGE)):
        ugf, margin = fit.margin(*measured[level])
        model_ugf, model_margin = fit.margin(*modelled[level])
        rows[name] = {"error": (model_ugf - ugf) / ugf * 100, "ugf": ugf, "pm": margin,
                      "model_ugf": model_ugf, "model_pm": model_margin}
        bench.say(f"input at {level:.3f} V: transistors {ugf / 1e3:.2f} kHz {margin:.2f} deg, model"
                  f" {model_ugf / 1e3:.2f} kHz ({rows[name]['error']:+.2f} %) {model_margin:.2f} deg")
    return rows


def fit_model(bench):
    """Cc, Rz and the fit from the transistors' runs, as model parameters,
    with the runs they came from."""
    bench.say(f"fit at {bench.corner}, mode={bench.mode}, input {bench.level:.3f} V, in {bench.folder}")
    cc = miller_capacitance(bench)
    rz = zero_resistance(bench)

    # Run the transistors
    measured = response(bench, "transistor_loop", bench.transistors())
    fit_levels = [level for offset in FIT_LEVELS for level in (offset, bench.vdd - offset)]
    edges = [EDGE, bench.vdd - EDGE]
    growth = (GROWTH_LEVEL, bench.vdd - GROWTH_LEVEL)
    by_level, admittances = levels(bench, "transistor_levels", bench.transistors(), fit_levels + edges,
                                   admittances=growth)
    large = steps(bench, "transistor_steps", bench.transistors(follower=True, ramp=True))
    bench.say(f"transistors: UGF {measured['ugf_khz']:.2f} kHz, PM {measured['pm_deg']:.2f} deg,"
              f" gain {20 * math.log10(measured['heavy']):.2f} dB into the load,"
              f" slew {large['rising'] / 1e6:.4g} and {large['falling'] / 1e6:.4g} V/us")

    # Take the output stage from the output admittance with the input held
    load = 1 / decks.LOAD
    go2 = float(measured["admittance"][0].real)
    if not (math.isfinite(go2) and go2 > 0):
        raise fit.FitError(f"output conductance at {measured['frequency'][0]:.3g} Hz is {go2:.4g} S")
    product = measured["heavy"] * (go2 + load)
    stage = fit.output_stage(measured["frequency"], measured["gain"], measured["admittance"], cc, rz, go2)
    bench.say(f"output admittance: gm2 {stage['gm2'] * 1e6:.2f} uS, C1 {stage['c1'] * 1e15:.1f} fF,"
              f" Cout {stage['cout'] * 1e15:.1f} fF, go2 {go2 * 1e6:.3f} uS,"
              f" residual {stage['admittance_rms'] * 100:.2f} %")
    grown = {}
    for level in growth:
        level_gm2 = fit.stage_at_level(*by_level[level], admittances[level], cc, rz, go2, stage["c1"],
                                       stage["cout"])
        current = fit.output_current(level, bench.vdd, go2, load)
        grown[current] = level_gm2
        bench.say(f"output admittance at {level:.3f} V: gm2 {level_gm2 * 1e6:.2f} uS at {current * 1e6:+.2f} uA")
    stage |= fit.class_ab_currents(stage["gm2"], grown)
    bench.say(f"floating pair's law: isink {stage['isink'] * 1e6:.3f} uA, isource {stage['isource'] * 1e6:.3f} uA")

    # Fit gm1, the summing stage's lag and gf below |A| = 3, edges left out
    runs = {level: by_level[level] for level in fit_levels} | {bench.level: (measured["frequency"],
                                                                              measured["gain"])}
    shape = fit.common_mode(runs, bench.vdd, cc, rz, go2, product, load, decks.LOAD_CAPACITANCE, stage)
    bench.say(f"fit at {len(runs)} input levels below |A| = {fit.BAND_STOP:g},"
              f" residual {shape['rms_db']:.3f} dB and {shape['rms_deg']:.2f} deg rms")

    # Fit the large-signal parameters
    slew = (large["rising"] + large["falling"]) / 2
    small = {name: value for name, value in (shape | stage).items() if name in UNITS}
    parameters = fit.check(small | {"cc": cc, "rz": rz, "go2": go2,
                                    "imax": fit.slew_current(slew, cc, stage["c1"], stage["gm2"], go2, load),
                                    "vlow": large["vlow"], "vhigh": large["vhigh"], "iq": large["iq"]})
    bench.say(f"putrail.va mode={bench.mode}: " + ", ".join(f"{name} {value:.4g}"
                                                             for name, value in parameters.items()))
    return {"parameters": parameters, "shape": shape, "measured": measured, "by_level": by_level,
            "edges": edges, "slew": slew}


def main():
    try:
        bench = Bench(os.environ)
        fitted = fit_model(bench)
        parameters, shape, measured, slew = (fitted[name] for name in ("parameters", "shape", "measured", "slew"))

        # Run the model in the same benches
        model = decks.model(bench.vdd, bench.mode, parameters)
        modelled = response(bench, "model_loop", model, osdi=OSDI)
        model_levels, _ = levels(bench, "model_levels", model, fitted["edges"], osdi=OSDI)
        edge = edge_errors(bench, fitted["by_level"], model_levels)
        bench.say(f"model: PM {modelled['pm_deg']:.2f} deg against the transistors' {measured['pm_deg']:.2f} deg")
        model_large = steps(bench, "model_steps", decks.model(bench.vdd, bench.mode, parameters, follower=True,
                                                              ramp=True), osdi=OSDI)
    except (fit.FitError, ngspice.NgspiceError, raw.RawFileError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1

    signed = (modelled["ugf_khz"] - measured["ugf_khz"]) / measured["ugf_khz"] * 100
    bench.say(f"model: UGF {modelled['ugf_khz']:.2f} kHz ({signed:+.2f} %), PM {modelled['pm_deg']:.2f} deg,"
              f" slew {model_large['rising'] / 1e6:.4g} and {model_large['falling'] / 1e6:.4g} V/us,"
              f" idle {model_large['iq'] * 1e6:.4g} uA")

    figures = {"ugf_error_pct": abs(signed), "ugf_offset_pct": signed, "pm_deg": modelled["pm_deg"],
               "model_ugf_khz": modelled["ugf_khz"], "transistor_ugf_khz": measured["ugf_khz"],
               "transistor_pm_deg": measured["pm_deg"],
               "ugf_edges_error_pct": max(abs(row["error"]) for row in edge.values()),
               "ugf_low_offset_pct": edge["low"]["error"], "ugf_high_offset_pct": edge["high"]["error"],
               "pm_low_deg": edge["low"]["model_pm"], "pm_high_deg": edge["high"]["model_pm"],
               "transistor_pm_low_deg": edge["low"]["pm"], "transistor_pm_high_deg": edge["high"]["pm"],
               "transistor_slew_v_us": slew / 1e6,
               "model_slew_v_us": (model_large["rising"] + model_large["falling"]) / 2e6,
               "fit_rms_db": shape["rms_db"], "fit_rms_deg": shape["rms_deg"]}
    figures |= {UNITS[name][0]: value * UNITS[name][1] for name, value in parameters.items()}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: failed: {name} is {value}", file=sys.stderr, flush=True)
            return 1
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

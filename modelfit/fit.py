"""Model parameters from the transistors' runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from . import miller


class FitError(ValueError):
    pass


def flat_gain(frequency, gain, tolerance_db=0.1):
    """|gain| at the lowest frequency, which must be positive real and flat
    over the first decade, as the gain bench requires."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or gain.shape != frequency.shape:
        raise FitError(f"{frequency.size} frequencies but {gain.size} gain values")
    if not np.all(np.isfinite(gain)):
        raise FitError("gain contains NaN or infinity")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 5.0:
        raise FitError(f"gain at {frequency[0]:.3g} Hz is {gain[0]:.4g}: not positive real,"
                       " so the loop is not negative feedback or the sweep starts too high")
    decade = frequency <= 10 * frequency[0] * (1 + 1e-9)
    levels = 20 * np.log10(np.abs(gain[decade]))
    if levels.max() - levels.min() > tolerance_db:
        raise FitError(f"gain moves by {levels.max() - levels.min():.3f} dB between"
                       f" {frequency[0]:.3g} Hz and {10 * frequency[0]:.3g} Hz")
    return float(np.abs(gain[0]))


def crossing(frequency, magnitude, level):
    """First frequency where magnitude falls through level, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"gain does not fall through {level:g} inside"
                       f" {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower] / level) / math.log(magnitude[lower] / magnitude[upper])
    return float(math.exp(math.log(frequency[lower])
                          + fraction * math.log(frequency[upper] / frequency[lower])))


def spectrum(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise FitError(f"{name} has {values.size} values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(frequency))):
        raise FitError(f"{name} contains NaN or infinity")
    if np.any(values == 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name} has a zero value or frequencies out of order")
    return frequency, values


# Fit band, from |A| = 100 down to |A| = 3, which the fit never reaches
BAND_START = 100.0
BAND_STOP = 3.0

# Admittance band, from |A| = 30 to a hundred times the frequency of |A| = 3
ADMITTANCE_START = 30.0
ADMITTANCE_SPAN = 100.0

# Logistic width of each knee in V, as in model/putrail.va
KNEE_WIDTH = 0.1

# Keep C1 below three times Cc and the lag below the Miller time
C1_LIMIT = 3.0
COUT_LIMIT = 5e-12
LAG_LIMIT = 1.0
MAX_EVALUATIONS = 4000

PLATEAUS = ("gm1", "lag", "gf")

# gf against the first gm1, its bounds and the fit's starts
GF_RANGE = (0.01, 1e4)
GF_STARTS = (0.3, 3.0, 30.0)


def logistic(value):
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(value, dtype=float)))


def blend(middle, low, high, common, vdd, knee_low, knee_high):
    """A parameter at the input level common: its mid-supply value, moved
    towards its plateau near each rail past that rail's knee."""
    near_low = logistic((knee_low - common) / KNEE_WIDTH)
    near_high = logistic((common - vdd + knee_high) / KNEE_WIDTH)
    return np.maximum(middle + (low - middle) * near_low + (high - middle) * near_high, 0.0)


def share(common, vdd, knee_high):
    """Share of the input stage's current that enters gp. The P pair feeds
    gn alone, through br and the bottom mirror, while the N pair feeds gp
    through tr and gn through the mirror, so gp takes half of the N pair's
    current once the switch has handed the tail over past the high knee."""
    return 0.5 * float(logistic((common - vdd + knee_high) / KNEE_WIDTH))


def band(frequency, gain):
    """The gain between |A| = 100 and |A| = 3, the second excluded."""
    frequency, gain = spectrum(frequency, gain, "open-loop gain")
    start = crossing(frequency, np.abs(gain), BAND_START) if np.abs(gain[0]) > BAND_START else frequency[0]
    stop = crossing(frequency, np.abs(gain), BAND_STOP)
    inside = (frequency >= start) & (frequency < stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"only {np.count_nonzero(inside)} gain points between {start:.4g} Hz and {stop:.4g} Hz")
    return frequency[inside], gain[inside]


def amplifier_admittance(frequency, gain, out, inn, load_conductance, load_capacitance):
    """Admittance into the amplifier's out with its input held, from a run
    with 1 A of AC into out. The break at inn still feeds a little of out
    back at the lowest frequencies, so the loop gain of the same level
    takes that share out."""
    frequency, gain = spectrum(frequency, gain, "loop gain")
    _, out = spectrum(frequency, out, "out in the admittance run")
    inn = np.asarray(inn, dtype=complex)
    if inn.shape != out.shape or not np.all(np.isfinite(inn)):
        raise FitError(f"inn in the admittance run has {inn.size} values, not {out.size} finite ones")
    total = 1.0 / (out + gain * inn)
    return total - load_conductance - 2j * np.pi * frequency * load_capacitance


def admittance_band(frequency, gain, admittance):
    frequency, gain = spectrum(frequency, gain, "loop gain")
    start = crossing(frequency, np.abs(gain), ADMITTANCE_START)
    stop = ADMITTANCE_SPAN * crossing(frequency, np.abs(gain), BAND_STOP)
    inside = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"only {np.count_nonzero(inside)} admittance points between {start:.4g} Hz"
                       f" and {stop:.4g} Hz")
    return frequency[inside], np.asarray(admittance)[inside]


def output_stage(frequency, gain, admittance, cc, rz, go2, r1=1e12):
    """gm2, C1 and the output's own capacitance from the output admittance
    with the input held. Its real part is about gm2 Cc / (C1 + Cc) and its
    imaginary part carries C1 and Cout."""
    frequency, admittance = admittance_band(frequency, gain, admittance)
    scale = float(np.median(np.abs(admittance.real)))
    if not (math.isfinite(scale) and scale > go2):
        raise FitError(f"output admittance {scale:.4g} S is no more than go2 {go2:.4g} S")

    def residuals(values):
        fitted = miller.output_admittance(frequency, r1, values[1] * cc, cc, rz, values[0] * scale, go2,
                                          values[2] * COUT_LIMIT)
        ratio = (fitted - admittance) / np.abs(admittance)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residuals, [1.1, 0.1, 0.02], bounds=([0.5, 0.0, 0.0], [1e3, C1_LIMIT, 1.0]),
                           max_nfev=MAX_EVALUATIONS)
    if not np.all(np.isfinite(result.x)):
        raise FitError("least-squares fit of the output admittance gave no finite result")
    error = residuals(result.x)
    return {"gm2": float(result.x[0] * scale), "c1": float(result.x[1] * cc), "cout": float(result.x[2] * COUT_LIMIT),
            "admittance_rms": float(np.sqrt(np.mean(error ** 2)))}


def stage_at_level(frequency, gain, admittance, cc, rz, go2, c1, cout, r1=1e12):
    """gm2 alone from the output admittance at another input level, with C1
    and Cout as at mid-supply."""
    frequency, admittance = admittance_band(frequency, gain, admittance)
    scale = float(np.median(np.abs(admittance.real)))

    def residuals(values):
        fitted = miller.output_admittance(frequency, r1, c1, cc, rz, values[0] * scale, go2, cout)
        ratio = (fitted - admittance) / np.abs(admittance)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residuals, [1.1], bounds=([0.5], [1e3]), max_nfev=MAX_EVALUATIONS)
    return float(result.x[0] * scale)


def class_ab_current(gm2, middle_gm2, current):
    """Current at which the output stage's gm has grown by the square root
    of 2 under the product law, from its gm at mid-supply and at one output
    current. It starts the floating pair's law below."""
    growth = (gm2 / middle_gm2) ** 2 - 1
    if not (math.isfinite(growth) and current != 0):
        raise FitError(f"gm2 {gm2:.4g} S at {current:.4g} A against {middle_gm2:.4g} S at mid-supply")
    return abs(current) / math.sqrt(max(growth, 1e-4))


def class_ab_currents(middle_gm2, grown):
    """isink and isource of the floating pair's law from the output gm at
    one sinking and one sourcing current. grown maps each current to the
    gm there."""
    sinking = max(grown, key=lambda current: current)
    sourcing = min(grown, key=lambda current: current)
    if not (sinking > 0 > sourcing):
        raise FitError(f"output currents {sinking:.4g} A and {sourcing:.4g} A do not sink and source")
    first = [math.log(class_ab_current(grown[current], middle_gm2, current)) for current in (sinking, sourcing)]

    def residuals(values):
        sink, source = np.exp(values)
        return [math.log((lambda stage: stage["gm2p"] + stage["gm2n"])(
            miller.class_ab(current, middle_gm2, sink, source)) / grown[current]) for current in (sinking, sourcing)]

    result = least_squares(residuals, first, bounds=(np.array(first) - 6, np.array(first) + 6))
    if not np.all(np.isfinite(result.x)):
        raise FitError("class-AB currents gave no finite result")
    return {"isink": float(math.exp(result.x[0])), "isource": float(math.exp(result.x[1])),
            "class_ab_rms": float(np.sqrt(np.mean(np.square(result.fun))))}


def output_current(level, vdd, go2, load_conductance):
    """Current that the output stage sinks in the follower with out at
    level, the load returned to mid-supply."""
    return -(go2 + load_conductance) * (level - vdd / 2)


def common_mode(runs, vdd, cc, rz, go2, product, load_conductance, load_capacitance, stage):
    """gm1 and the summing stage's lag as functions of the input level,
    fitted to the loop gain below |A| = 3 at several levels at once, with
    the output stage (gm2 at mid-supply, its class-AB growth, C1 and Cout)
    from the output admittance. runs maps each level to (frequencies,
    gain), and the one nearest mid-supply sets R1 through gm1 R1 gm2."""
    for name, value in (("cc", cc), ("go2", go2), ("product", product)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} is {value:.4g}")
    if not (math.isfinite(rz) and rz >= 0):
        raise FitError(f"rz is {rz:.4g}")
    if len(runs) < 5:
        raise FitError(f"{len(runs)} input levels, at least 5 needed for the knees")
    levels = sorted(runs)
    bands = [band(*runs[level]) for level in levels]
    middle = min(levels, key=lambda level: abs(level - vdd / 2))
    split = {level: miller.class_ab(output_current(level, vdd, go2, load_conductance), stage["gm2"],
                                    stage["isink"], stage["isource"]) for level in levels}

    # First readings from the Miller gain of the middle run
    frequency, gain = bands[levels.index(middle)]
    miller_time = 1 / (2 * math.pi * frequency[0] * abs(gain[0]))
    gm1_first = cc / miller_time

    def unpack(values):
        plateaus = {"gm1": np.exp(values[0:3]) * gm1_first, "lag": values[3:6] * miller_time,
                    "gf": np.exp(values[8:11]) * gm1_first}
        return plateaus, values[6], values[7]

    def at(values, level):
        plateaus, knee_low, knee_high = unpack(values)
        local = {name: float(blend(*plateaus[name], level, vdd, knee_low, knee_high)) for name in PLATEAUS}
        middle_gm1 = float(blend(*plateaus["gm1"], middle, vdd, knee_low, knee_high))
        return local | {"r1": product / (middle_gm1 * (split[middle]["gm2p"] + split[middle]["gm2n"])),
                        "share": share(level, vdd, knee_high)}

    def residuals(values):
        parts = []
        for level, (frequency, gain) in zip(levels, bands):
            local = at(values, level)
            fitted = miller.two_node_loop(frequency, local["gm1"], local["lag"], local["share"], local["r1"],
                                          stage["c1"], cc, rz, split[level], local["gf"], go2, load_conductance,
                                          load_capacitance, stage["cout"])
            parts.append(np.log(fitted / gain))
        ratios = np.concatenate(parts)
        return np.concatenate([ratios.real, ratios.imag])

    span = (min(levels[0], vdd - levels[-1]), vdd / 2)
    low = np.array([math.log(0.1)] * 3 + [0.0] * 3 + [span[0]] * 2 + [math.log(GF_RANGE[0])] * 3)
    high = np.array([math.log(10.0)] * 3 + [LAG_LIMIT] * 3 + [span[1]] * 2 + [math.log(GF_RANGE[1])] * 3)

    # Start gf from several values, because the edge's lift is not monotonic in it
    best = None
    for start in GF_STARTS:
        first = np.clip(np.array([0.0] * 3 + [0.01] * 3 + [sum(span) / 2] * 2 + [math.log(start)] * 3),
                        low + 1e-6, high - 1e-6)
        result = least_squares(residuals, first, method="trf", bounds=(low, high), max_nfev=MAX_EVALUATIONS)
        if np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("least-squares fit of the loop gain gave no finite result")

    plateaus, knee_low, knee_high = unpack(best.x)
    error = residuals(best.x)
    half = error.size // 2
    fitted = {"r1": at(best.x, middle)["r1"], "knee_low": float(knee_low), "knee_high": float(knee_high)}
    for name in PLATEAUS:
        for side, value in zip(("", "_low", "_high"), plateaus[name]):
            fitted[name + side] = float(value)
    return fitted | {"rms_db": float(20 / math.log(10) * np.sqrt(np.mean(error[:half] ** 2))),
                     "rms_deg": float(np.degrees(np.sqrt(np.mean(error[half:] ** 2))))}


def margin(frequency, gain):
    """UGF and phase margin of a loop gain, interpolated on log frequency."""
    frequency, gain = spectrum(frequency, gain, "loop gain")
    ugf = crossing(frequency, np.abs(gain), 1.0)
    phase = np.interp(math.log(ugf), np.log(frequency), np.unwrap(np.angle(gain)))
    return ugf, 180 + math.degrees(phase)


def slew_current(slew, cc, c1, gm2, go2, load_conductance):
    """Imax that gives the model this slew rate into the load. While out
    ramps, n1 ramps against it by the load's share of gm2, so Cc and C1 both
    take current."""
    share = (go2 + load_conductance) / gm2
    return slew * (cc * (1 + share) + c1 * share)


def window_average(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise FitError(f"window {start:.4g} s to {stop:.4g} s lies outside the run"
                       f" ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def slew_rate(time, values, start, stop, low=0.3, high=0.7):
    """Slope between two fractions of the edge that begins at start and has
    settled by stop, in V/s, positive for either direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise FitError(f"edge {start:.4g} s to {stop:.4g} s lies outside the run")
    before = float(np.interp(start, time, values))
    after = float(np.interp(stop, time, values))
    swing = after - before
    if abs(swing) < 0.05:
        raise FitError(f"output moves {swing * 1e3:.1f} mV on the edge at {start:.4g} s")
    times = []
    for fraction in (low, high):
        level = before + fraction * swing
        inside = np.nonzero((time >= start) & (time <= stop))[0]
        above = (values[inside] - level) * np.sign(swing) >= 0
        if not above.any() or above[0]:
            raise FitError(f"output does not pass {level:.4g} V after {start:.4g} s")
        index = inside[np.argmax(above)]
        t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return abs((high - low) * swing / (times[1] - times[0]))


def check(parameters):
    """Stop on a missing, negative or non-finite parameter."""
    bad = {name: value for name, value in parameters.items()
           if value is None or not math.isfinite(value) or value < 0}
    if bad:
        listed = ", ".join(f"{name} = {value}" for name, value in bad.items())
        raise FitError(f"parameters missing, negative or not finite: {listed}")
    return parameters

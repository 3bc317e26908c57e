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


def output_conductance(light_gain, heavy_gain, light_conductance, heavy_conductance):
    """go2 and gm1 R1 gm2 from the DC gain into two loads, because the gain
    is gm1 R1 gm2 / (go2 + GL)."""
    if not (light_gain > 0 and heavy_gain > 0 and heavy_conductance > light_conductance > 0):
        raise FitError(f"gains {light_gain:.4g} and {heavy_gain:.4g} into {light_conductance:.3g} S"
                       f" and {heavy_conductance:.3g} S cannot give an output conductance")
    ratio = light_gain / heavy_gain
    if ratio <= 1:
        raise FitError(f"gain into the light load is {ratio:.4f} times that into the heavy one")
    go2 = (heavy_conductance - ratio * light_conductance) / (ratio - 1)
    if go2 <= 0:
        raise FitError(f"gain ratio {ratio:.4f} exceeds the load ratio, so go2 would be {go2:.3g} S")
    return go2, light_gain * (go2 + light_conductance)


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


# Fit band, from a decade below the UGF (|A| = 10) to past it (|A| = 1/2)
BAND_START = 10.0
BAND_STOP = 0.5
FIT_STARTS = ((1.0, 0.03, 0.3), (1.0, 0.3, 1.0), (2.0, 1.0, 3.0), (0.5, 0.1, 0.1))
MAX_EVALUATIONS = 2000

# Weigh the output admittance at a tenth of the gain. Its real part reads
# above the gm2 that the loop sees, and at a third of the gain's weight the
# model's phase margin came out up to 8 deg high with Rz shorted.
ADMITTANCE_WEIGHT = 0.1

# Keep C1 below three times Cc. Without the bound, the fast mode trades gm2
# against C1 up to microfarads for a hundredth of a degree.
C1_LIMIT = 3.0


def bounds(cc):
    """Bounds of gm1, gm2, C1 and Rz, in S, S, F and ohm."""
    return ((1e-10, 1e-1), (1e-9, 1e-1), (1e-15, C1_LIMIT * cc), (1.0, 1e8))


def response(gain, admittance, cc, go2, product, load_conductance, load_capacitance):
    """gm1, gm2, C1 and Rz, and R1 from gm1 R1 gm2, fitted to the open-loop
    gain into the load and the output admittance in the same load, each as
    (frequencies, values). The admittance there is mostly go2, the load and
    gm2 through Cc, so it holds gm2 near the output pair's own. C1 also
    takes up the phase of the summing stage's poles, which the model lacks."""
    frequency, measured_gain = spectrum(*gain, "open-loop gain")
    admittance_frequency, measured_admittance = spectrum(*admittance, "output admittance")
    for name, value in (("cc", cc), ("go2", go2), ("product", product)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} is {value:.4g}")

    # Band around the crossing
    start = crossing(frequency, np.abs(measured_gain), BAND_START)
    stop = crossing(frequency, np.abs(measured_gain), BAND_STOP)
    band = (frequency >= start) & (frequency <= stop)
    admittance_band = (admittance_frequency >= start) & (admittance_frequency <= stop)
    if np.count_nonzero(band) < 20 or np.count_nonzero(admittance_band) < 5:
        raise FitError(f"only {np.count_nonzero(band)} gain and {np.count_nonzero(admittance_band)} admittance"
                       f" points between {start:.4g} Hz and {stop:.4g} Hz")
    frequency, measured_gain = frequency[band], measured_gain[band]
    admittance_frequency, measured_admittance = (admittance_frequency[admittance_band],
                                                 measured_admittance[admittance_band])

    # First readings: gm2 from the admittance, gm1 from the Miller gain
    load = go2 + load_conductance
    gm2_first = max(float(np.median(measured_admittance.real)) - load, 0.1 * load)
    gm1_first = abs(measured_gain[0]) * 2 * math.pi * start * cc * (gm2_first + load) / gm2_first

    def unpack(values):
        gm1, gm2, c1, rz = np.exp(values)
        return gm1, product / (gm1 * gm2), c1, rz, gm2

    # Magnitude and phase as the log of the ratio, so no unwrapping is needed
    def residuals(values):
        gm1, r1, c1, rz, gm2 = unpack(values)
        fitted_gain = miller.open_loop(frequency, gm1, r1, c1, cc, rz, gm2, go2, load_conductance,
                                       load_capacitance)
        fitted_admittance = miller.output_admittance(admittance_frequency, r1, c1, cc, rz, gm2, go2,
                                                     load_conductance, load_capacitance)
        ratios = np.concatenate([np.log(fitted_gain / measured_gain),
                                 ADMITTANCE_WEIGHT * np.log(fitted_admittance / measured_admittance)])
        return np.concatenate([ratios.real, ratios.imag])

    # Keep the best of several starts
    low, high = (np.log([bound[side] for bound in bounds(cc)]) for side in (0, 1))
    best = None
    for gm2_scale, c1_scale, rz_scale in FIT_STARTS:
        gm2 = gm2_scale * gm2_first
        first = np.clip(np.log([gm1_first * gm2_first / gm2, gm2, c1_scale * cc, rz_scale / gm2]),
                        low + 1e-6, high - 1e-6)
        result = least_squares(residuals, first, method="trf", bounds=(low, high), max_nfev=MAX_EVALUATIONS)
        if np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("least-squares fit of the open-loop gain gave no finite result")

    # Report the gain residual alone
    gm1, r1, c1, rz, gm2 = (float(value) for value in unpack(best.x))
    error = np.log(miller.open_loop(frequency, gm1, r1, c1, cc, rz, gm2, go2, load_conductance, load_capacitance)
                   / measured_gain)
    return {"gm1": gm1, "r1": r1, "c1": c1, "rz": rz, "gm2": gm2, "band_start": start, "band_stop": stop,
            "rms_db": float(20 / math.log(10) * np.sqrt(np.mean(error.real ** 2))),
            "rms_deg": float(np.degrees(np.sqrt(np.mean(error.imag ** 2))))}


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

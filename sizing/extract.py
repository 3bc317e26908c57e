"""Loop gain figures."""

import numpy as np

# The loop gain is L(f) = -v(return) / v(injected). For the follower broken at
# inn that is -v(out) / v(inn), which is the open-loop gain and is positive
# real at DC for negative feedback. The phase margin is 180 deg plus the phase
# of L at the unity-gain frequency, with the phase unwrapped from the lowest
# frequency, so a single-pole loop gives 90 deg.


class ExtractError(ValueError):
    pass


def loop_gain(returned, injected):
    returned = np.asarray(returned, dtype=complex)
    injected = np.asarray(injected, dtype=complex)
    if returned.shape != injected.shape:
        raise ExtractError(f"return and injection vectors differ in length"
                           f" ({returned.size} and {injected.size})")
    if returned.size and np.any(injected == 0):
        raise ExtractError("injected voltage is zero at some frequency")
    return -returned / injected


def _check(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ExtractError("frequency array is empty")
    if gain.shape != frequency.shape:
        raise ExtractError(f"{frequency.size} frequencies but {gain.size} loop gain values")
    if frequency.size < 2:
        raise ExtractError("at least two frequencies are needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise ExtractError("frequency or loop gain contains NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ExtractError("frequencies must be positive and increasing")
    if gain[0].real <= 0:
        raise ExtractError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, not positive"
                           " real: the loop is not negative feedback or the sign is flipped")
    return frequency, gain


def _crossing(frequency, gain):
    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0:
        raise ExtractError(f"|L| is {np.abs(gain[0]):.3g} at the lowest frequency, so it has"
                           " no unity crossing")
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise ExtractError(f"|L| stays above 1 up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    if np.any(magnitude[upper:] >= 0):
        raise ExtractError("|L| crosses 1 more than once")

    # interpolate log|L| against log f
    lower = upper - 1
    log_frequency = np.log(frequency)
    fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_crossing = log_frequency[lower] + fraction * (log_frequency[upper] - log_frequency[lower])
    return np.exp(log_crossing), lower, fraction


def unity_gain_frequency(frequency, gain):
    frequency, gain = _check(frequency, gain)
    return float(_crossing(frequency, gain)[0])


def phase_margin(frequency, gain):
    frequency, gain = _check(frequency, gain)
    _, lower, fraction = _crossing(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = phase[lower] + fraction * (phase[lower + 1] - phase[lower])
    return float(180.0 + at_crossing)


def dc_gain_db(frequency, gain, max_phase_deg=6.0):
    """|L| at the lowest frequency in dB. The lowest frequency must lie well
    below the dominant pole: a phase within 6 deg of zero keeps the reading
    within 0.05 dB of the DC gain of a single-pole loop."""
    frequency, gain = _check(frequency, gain)
    phase = np.degrees(np.angle(gain[0]))
    if abs(phase) > max_phase_deg:
        raise ExtractError(f"phase at {frequency[0]:.3g} Hz is {phase:.1f} deg, so the sweep"
                           " does not start below the dominant pole")
    return float(20.0 * np.log10(np.abs(gain[0])))

"""Small-signal response of the two-stage Miller model."""

import numpy as np


def admittances(frequency, r1, c1, cc, rz, go2, load_conductance, load_capacitance):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = 1.0 / r1 + s * c1
    second = go2 + load_conductance + s * load_capacitance
    miller = s * cc / (1.0 + s * cc * rz)
    return first, second, miller


def open_loop(frequency, gm1, r1, c1, cc, rz, gm2, go2, load_conductance, load_capacitance, lag=0.0, cout=0.0):
    """Open-loop gain v(out) / (v(inp) - v(inn)) of the model into a load.

    gm1 drives n1 (R1 parallel C1) through the summing stage's lag, Cc in
    series with Rz joins n1 to out, and gm2 drives out against go2, its own
    capacitance and the load. The gain is positive real at DC, as the loop
    gain of the follower broken at inn is."""
    first, second, miller = admittances(frequency, r1, c1, cc, rz, go2, load_conductance, load_capacitance + cout)
    pole = 1.0 + 2j * np.pi * np.asarray(frequency, dtype=float) * lag
    return gm1 / pole * (gm2 - miller) / (first * second + miller * (first + second + gm2))


def output_admittance(frequency, r1, c1, cc, rz, gm2, go2, cout):
    """Admittance into out with the input held, the load left out."""
    first, _, miller = admittances(frequency, r1, c1, cc, rz, go2, 0.0, 0.0)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return go2 + s * cout + miller * (gm2 + first) / (first + miller)


def dc_gain(gm1, r1, gm2, go2, load_conductance):
    return gm1 * r1 * gm2 / (go2 + load_conductance)


def stage_gm(gm2, current, sink_current, source_current):
    """Output stage transconductance while it sinks current (positive) or
    sources it, as a class-AB pair in weak inversion gives."""
    knee = np.where(np.asarray(current) >= 0, sink_current, source_current)
    return gm2 * np.sqrt(1.0 + (np.asarray(current, dtype=float) / knee) ** 2)

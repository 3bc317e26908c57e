"""Small-signal response of the two-stage Miller model."""

import numpy as np


def admittances(frequency, r1, c1, cc, rz, go2, load_conductance, load_capacitance):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = 1.0 / r1 + s * c1
    second = go2 + load_conductance + s * load_capacitance
    miller = s * cc / (1.0 + s * cc * rz)
    return first, second, miller


def open_loop(frequency, gm1, r1, c1, cc, rz, gm2, go2, load_conductance, load_capacitance, tau=0.0):
    """Open-loop gain v(out) / (v(inp) - v(inn)) of the model into a load.

    gm1 drives n1 (R1 parallel C1) from the input led by tau, Cc in series
    with Rz joins n1 to out, and gm2 drives out against go2 and the load.
    The gain is positive real at DC, as the loop gain of the follower
    broken at inn is."""
    first, second, miller = admittances(frequency, r1, c1, cc, rz, go2, load_conductance, load_capacitance)
    lead = 1.0 + 2j * np.pi * np.asarray(frequency, dtype=float) * tau
    return gm1 * lead * (gm2 - miller) / (first * second + miller * (first + second + gm2))


def dc_gain(gm1, r1, gm2, go2, load_conductance):
    return gm1 * r1 * gm2 / (go2 + load_conductance)

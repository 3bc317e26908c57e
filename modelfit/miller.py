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


def class_ab(current, gm2, sink_current, source_current):
    """Weights p of gp and q of gn at an output current (sinking positive)
    for the floating class-AB pair in weak inversion. XMAP carries p and
    XMAN q of their mid-supply share, each against its own output device,
    and together they carry the fold's constant current. Returns the
    output gm driven by gp and by gn, and p and q."""
    ratio = sink_current / source_current

    def sink(q):
        p = 1.0 + ratio * (1.0 - q)
        return sink_current / 2 * (1 / q - 1) - source_current / 2 * (1 / p - 1) - current

    # Bisect on q, between the output PMOS off (q near 0) and the NMOS off
    low, high = 1e-12, 1.0 + 1.0 / ratio - 1e-12
    for _ in range(200):
        middle = (low + high) / 2
        if sink(middle) > 0:
            low = middle
        else:
            high = middle
    q = (low + high) / 2
    p = 1.0 + ratio * (1.0 - q)
    return {"gm2p": gm2 / (2 * p), "gm2n": gm2 / (2 * q), "p": p, "q": q}


def two_node_loop(frequency, gm1, lag, share, r1, c1, cc, rz, stage, gf, go2, load_conductance, load_capacitance,
                  cout=0.0):
    """Open-loop gain of the model with gp and gn apart. Each node carries
    half of R1, C1 and Cc, the floating pair joins them (gf p from gp, gf q
    from gn), gp drives the output PMOS and gn the NMOS, and share of the
    input stage's current enters gp."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    half = s * cc / 2
    zero = 1 / rz if rz > 0 else 1e3
    own = 1 / (2 * r1) + s * c1 / 2
    matrix = np.zeros((s.size, 4, 4), dtype=complex)
    matrix[:, 0, 0] = own + half + gf * stage["p"]
    matrix[:, 0, 1] = -gf * stage["q"]
    matrix[:, 0, 2] = -half
    matrix[:, 1, 1] = own + half + gf * stage["q"]
    matrix[:, 1, 0] = -gf * stage["p"]
    matrix[:, 1, 2] = -half
    matrix[:, 2, 2] = 2 * half + zero
    matrix[:, 2, 0] = -half
    matrix[:, 2, 1] = -half
    matrix[:, 2, 3] = -zero
    matrix[:, 3, 0] = stage["gm2p"]
    matrix[:, 3, 1] = stage["gm2n"]
    matrix[:, 3, 2] = -zero
    matrix[:, 3, 3] = zero + go2 + load_conductance + s * (load_capacitance + cout)

    # Sink the input stage's current from both nodes, so that out follows inp
    drive = -gm1 / (1 + s * lag)
    source = np.zeros((s.size, 4, 1), dtype=complex)
    source[:, 0, 0] = share * drive
    source[:, 1, 0] = (1 - share) * drive
    return np.linalg.solve(matrix, source)[:, 3, 0]

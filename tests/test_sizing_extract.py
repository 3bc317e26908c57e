"""Loop gain extractor tests."""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import extract  # noqa: E402

FREQUENCY = np.logspace(-3, 8, 11 * 40 + 1)


def two_pole(frequency, gain=1e4, first=100.0, second=2e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact(gain=1e4, first=100.0, second=2e6):
    magnitude = lambda f: np.abs(two_pole(f, gain, first, second)) - 1.0
    crossing = brentq(lambda f: magnitude(f), 1.0, 1e9, xtol=1e-6)
    margin = 180.0 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return crossing, margin


def test_two_pole_unity_gain_frequency_and_phase_margin():
    crossing, margin = exact()
    gain = two_pole(FREQUENCY)
    ugf = extract.unity_gain_frequency(FREQUENCY, gain)
    pm = extract.phase_margin(FREQUENCY, gain)
    print(f"UGF {ugf:.6g} Hz against {crossing:.6g}, PM {pm:.3f} deg against {margin:.3f}")
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.2)
    assert extract.dc_gain_db(FREQUENCY, gain) == pytest.approx(80.0, abs=0.01)


def test_single_pole_gives_90_and_second_pole_at_ugf_about_52():
    single = extract.phase_margin(FREQUENCY, two_pole(FREQUENCY, second=1e15))
    # second pole at the gain-bandwidth product, 1e4 * 100 Hz
    paired = extract.phase_margin(FREQUENCY, two_pole(FREQUENCY, second=1e6))
    print(f"single pole {single:.2f} deg, second pole at the UGF {paired:.2f} deg")
    assert single == pytest.approx(90.0, abs=0.1)
    assert 45.0 <= paired <= 52.0
    assert paired == pytest.approx(exact(second=1e6)[1], abs=0.2)


def test_factor_of_two_in_frequency_is_seen():
    crossing, margin = exact()
    gain = two_pole(FREQUENCY)
    doubled = extract.unity_gain_frequency(2 * FREQUENCY, gain)
    print(f"frequency axis doubled: UGF {doubled:.6g} against {crossing:.6g}")
    assert doubled == pytest.approx(2 * crossing, rel=2e-3)
    assert extract.phase_margin(2 * FREQUENCY, gain) == pytest.approx(margin, abs=0.2)


def test_factor_of_two_in_gain_is_seen():
    crossing, margin = exact(gain=2e4)
    gain = two_pole(FREQUENCY, gain=2e4)
    ugf, pm = extract.unity_gain_frequency(FREQUENCY, gain), extract.phase_margin(FREQUENCY, gain)
    single = exact()
    print(f"gain doubled: UGF {ugf:.6g} against {crossing:.6g} (was {single[0]:.6g}),"
          f" PM {pm:.2f} against {margin:.2f} (was {single[1]:.2f})")
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert ugf > 1.5 * single[0]
    assert pm == pytest.approx(margin, abs=0.2)
    assert extract.dc_gain_db(FREQUENCY, gain) == pytest.approx(80.0 + 20 * np.log10(2), abs=0.01)


def test_flipped_sign_fails():
    with pytest.raises(extract.ExtractError, match="not positive"):
        extract.phase_margin(FREQUENCY, -two_pole(FREQUENCY))
    with pytest.raises(extract.ExtractError, match="not positive"):
        extract.unity_gain_frequency(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_gain_convention():
    # return = -A * injected for an amplifier of gain A in the follower
    injected = np.ones(3, dtype=complex)
    returned = -two_pole(FREQUENCY[:3])
    gain = extract.loop_gain(returned, injected)
    print("L at the lowest frequencies", gain)
    assert np.all(gain.real > 0)
    with pytest.raises(extract.ExtractError):
        extract.loop_gain(returned, np.zeros(3))


@pytest.mark.parametrize("frequency, gain, message", [
    (np.array([]), np.array([]), "empty"),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(FREQUENCY)), "NaN"),
    (FREQUENCY, two_pole(FREQUENCY, gain=0.5), "no unity crossing"),
    (FREQUENCY[:100], two_pole(FREQUENCY[:100]), "stays above 1"),
    (FREQUENCY[::-1], two_pole(FREQUENCY[::-1]), "increasing"),
    (FREQUENCY[:5], two_pole(FREQUENCY[:6]), "loop gain values"),
])
def test_bad_input_fails(frequency, gain, message):
    for function in (extract.unity_gain_frequency, extract.phase_margin):
        with pytest.raises(extract.ExtractError, match=message):
            function(frequency, gain)


def test_dc_gain_needs_sweep_below_dominant_pole():
    start = FREQUENCY[FREQUENCY >= 30.0]
    with pytest.raises(extract.ExtractError, match="dominant pole"):
        extract.dc_gain_db(start, two_pole(start))


def test_second_crossing_fails():
    # a resonance that lifts |L| back above 1 past the first crossing
    s = 1j * FREQUENCY
    gain = two_pole(FREQUENCY) * (1 + 30 * (s / 2e7) / (1 + (s / 2e7) ** 2 + 0.01 * s / 2e7))
    with pytest.raises(extract.ExtractError, match="more than once"):
        extract.unity_gain_frequency(FREQUENCY, gain)

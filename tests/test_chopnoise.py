"""Chopper noise folding tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chopnoise import fold  # noqa: E402

FCH = 50e3
SPECTRUM_HZ = np.geomspace(0.1, 1e7, 401)


def noise_raw(frequency, amplitude, fch):
    """Write a noise plot as ngspice's ascii raw file, the density in V/rtHz."""
    names = [("frequency", "frequency"), ("inoise_spectrum", "voltage"), ("chop_hz", "voltage")]
    lines = ["Title: * chop_noise test", "Date: Fri Dec 25 09:32:47  2026",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, (point, value) in enumerate(zip(frequency, amplitude)):
        lines += [f" {index}\t{point:.15e}", f"\t{value:.15e}", f"\t{fch:.15e}", ""]
    return ("\n".join(lines) + "\n").encode()


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, "-m", "chopnoise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# Folding

def test_white_spectrum_folds_to_itself():
    density = np.full_like(SPECTRUM_HZ, 4e-14)
    folded = fold.fold(SPECTRUM_HZ, density, FCH, [0.5, 1e3, 150.0])
    print(folded)
    assert np.allclose(folded, 4e-14, rtol=1e-12)


def test_flicker_spectrum_matches_direct_sum():
    white = 1e-14
    corner = 200e3

    def standing(frequency):
        return white * (1 + corner / frequency)

    # Sum the flicker part term by term, since the white part folds to itself
    spot = 1e3
    harmonics = np.arange(1, 200001, 2, dtype=float)
    expected = white + white * corner * 8 / math.pi ** 2 * np.sum(
        (1 / (harmonics ** 2 * (harmonics * FCH + spot)))[::-1])

    folded = float(fold.fold(SPECTRUM_HZ, standing(SPECTRUM_HZ), FCH, spot))
    print(f"folded {folded:.6e}, direct sum {expected:.6e}, standing {standing(spot):.6e}")
    assert folded == pytest.approx(expected, rel=1e-3)
    assert folded > 4 * white


def test_third_harmonic_weight():
    frequency = np.union1d(SPECTRUM_HZ, np.linspace(145e3, 155e3, 11))
    density = np.where((frequency >= 145e3) & (frequency <= 155e3), 1e-12, 1e-30)
    folded = float(fold.fold(frequency, density, FCH, 1e3))
    print(f"weight {folded / 1e-12:.6f}, expected {8 / (9 * math.pi ** 2):.6f}")
    assert folded == pytest.approx(8 / (9 * math.pi ** 2) * 1e-12, rel=1e-9)


def test_tail_weight_matches_series():
    # Close the direct sum with its integral from the last odd n on
    direct = np.sum(1 / np.arange(201, 2000001, 2, dtype=float)[::-1] ** 2) + 1 / (2 * 2000000)
    assert fold.tail_weight(199) == pytest.approx(direct, rel=1e-8)
    assert fold.tail_weight(1) == pytest.approx(math.pi ** 2 / 8 - 1, rel=1e-12)


def test_spectrum_below_first_harmonic_fails():
    frequency = np.geomspace(0.1, 40e3, 50)
    with pytest.raises(fold.SpectrumError, match="below fch"):
        fold.fold(frequency, np.full_like(frequency, 1e-14), FCH, 1e3)


@pytest.mark.parametrize("bad", [0.0, -1e-14, float("nan")])
def test_bad_density_fails(bad):
    density = np.full_like(SPECTRUM_HZ, 1e-14)
    density[100] = bad
    with pytest.raises(fold.SpectrumError):
        fold.fold(SPECTRUM_HZ, density, FCH, 1e3)


# Band integration

def test_power_laws_integrate_exactly():
    frequency = np.array([0.1, 3.0, 1e3])
    flicker = fold.integrate(frequency, 2e-12 / frequency, 0.5, 150)
    rising = fold.integrate(frequency, 1e-15 * np.sqrt(frequency), 0.5, 150)
    print(flicker, rising)
    assert flicker == pytest.approx(2e-12 * math.log(300), rel=1e-12)
    assert rising == pytest.approx(1e-15 * (150 ** 1.5 - 0.5 ** 1.5) / 1.5, rel=1e-12)


def test_flicker_and_white_integrate():
    frequency = np.geomspace(0.1, 1e3, 401)
    total = fold.integrate(frequency, 2e-12 / frequency + 1e-14, 0.5, 150)
    expected = 2e-12 * math.log(300) + 1e-14 * 149.5
    print(f"integrated {total:.6e}, expected {expected:.6e}")
    assert total == pytest.approx(expected, rel=1e-4)


def test_band_noise_of_white_spectrum():
    density = np.full_like(SPECTRUM_HZ, 1e-14)
    rms = fold.band_noise(SPECTRUM_HZ, density, FCH, 0.5, 150)
    assert rms == pytest.approx(math.sqrt(1e-14 * 149.5), rel=1e-9)


# Post script on raw files

def test_post_prints_figures(tmp_path):
    (tmp_path / "chop_noise.raw").write_bytes(noise_raw(SPECTRUM_HZ, np.full_like(SPECTRUM_HZ, 100e-9), FCH))
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figure(result.stdout, "en_1k_nv") == pytest.approx(100, rel=1e-5)
    assert figure(result.stdout, "en_ecg_uv") == pytest.approx(0.1 * math.sqrt(149.5), rel=1e-5)


def test_post_takes_fch_from_run(tmp_path):
    amplitude = np.sqrt(1e-14 * (1 + 200e3 / SPECTRUM_HZ))
    folded = {}
    for fch in (25e3, 50e3):
        (tmp_path / "chop_noise.raw").write_bytes(noise_raw(SPECTRUM_HZ, amplitude, fch))
        result = run_post(tmp_path)
        assert result.returncode == 0
        folded[fch] = figure(result.stdout, "en_1k_nv")
    assert folded[25e3] > folded[50e3] * 1.2


def test_missing_raw_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "en_1k_nv" not in result.stdout


def test_empty_raw_fails(tmp_path):
    (tmp_path / "chop_noise.raw").write_bytes(b"")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("cut", [0, 1])
def test_garbled_raw_fails(tmp_path, cut):
    whole = noise_raw(SPECTRUM_HZ, np.full_like(SPECTRUM_HZ, 100e-9), FCH)
    garbled = whole[:len(whole) // 2] if cut else whole.replace(b"Values:", b"Valves:")
    (tmp_path / "chop_noise.raw").write_bytes(garbled)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "en_1k_nv" not in result.stdout


def test_raw_without_fch_fails(tmp_path):
    whole = noise_raw(SPECTRUM_HZ, np.full_like(SPECTRUM_HZ, 100e-9), FCH)
    (tmp_path / "chop_noise.raw").write_bytes(whole.replace(b"chop_hz", b"chop_xx"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "chop_hz" in result.stderr


@pytest.mark.parametrize("top", [1e6, 4.9e6])
def test_short_spectrum_fails(tmp_path, top):
    frequency = np.geomspace(0.1, top, 200)
    (tmp_path / "chop_noise.raw").write_bytes(noise_raw(frequency, np.full_like(frequency, 100e-9), FCH))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "below 100 fch" in result.stderr


@pytest.mark.parametrize("bad", [0.0, -100e-9])
def test_non_positive_density_fails(tmp_path, bad):
    amplitude = np.full_like(SPECTRUM_HZ, 100e-9)
    amplitude[300] = bad
    (tmp_path / "chop_noise.raw").write_bytes(noise_raw(SPECTRUM_HZ, amplitude, FCH))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not positive" in result.stderr

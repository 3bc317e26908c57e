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

from chopnoise import devices, fold  # noqa: E402

FCH = 50e3
SPECTRUM_HZ = np.geomspace(0.1, 1e7, 401)


CHOPPED_PAIR = "onoise.m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8"
UNCHOPPED_CASCODE = "onoise.m.xdut.xsum.xmcl.msky130_fd_pr__pfet_01v8"
LOAD = "onoise_rload"


def listed_devices():
    """Output noise vector names of every device that the split must find."""
    names = []
    for block, members in devices.CHOPPED.items():
        for member in members or ("xmp5",):
            names.append(f"onoise.m.xdut.{block}.{member}.msky130_fd_pr__nfet_01v8")
    return names


def noise_raw(frequency, amplitude, fch, parts=None, gain=1.0, generators=True):
    """Write a noise plot as ngspice's ascii raw file, every density in V/rtHz.

    amplitude is the input-referred total. parts maps device vectors to their
    input-referred amplitudes, which the file holds at the output, times gain;
    by default all but a billionth of the noise comes from one input device and
    the rest from the load. Every other listed device is written silent, and each
    device gets generator vectors as ngspice writes them unless generators is false.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    if parts is None:
        parts = {CHOPPED_PAIR: amplitude * math.sqrt(1 - 1e-9), LOAD: amplitude * math.sqrt(1e-9)}
    columns = {"frequency": np.asarray(frequency, dtype=float),
               "inoise_spectrum": amplitude,
               "onoise_spectrum": gain * amplitude,
               "chop_hz": np.full(len(frequency), fch)}
    silent = np.zeros(len(frequency))
    for name in listed_devices() + [LOAD]:
        columns.setdefault(name, silent)
    for name, part in parts.items():
        columns[name] = gain * np.asarray(part, dtype=float)
    if generators:
        for name in [name for name in columns if name.startswith("onoise.m.")]:
            columns[name + ".id"] = columns[name] / math.sqrt(2)
            columns[name + ".1overf"] = columns[name] / math.sqrt(2)
        columns[LOAD + "_thermal"] = columns[LOAD]

    names = list(columns)
    lines = ["Title: * chop_noise test", "Date: Fri Dec 25 09:32:47  2026",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        values = [columns[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def folded_flicker(white, corner, fch, at):
    """Fold of white * (1 + corner / f) at one frequency, term by term."""
    harmonics = np.arange(1, 400001, 2, dtype=float)
    return white + white * corner * 8 / math.pi ** 2 * np.sum(
        (1 / (harmonics ** 2 * (harmonics * fch + at)))[::-1])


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


def assert_post_fails(directory, raw, message):
    """Write raw as the run's output, run the post and expect it to fail with message and no figure."""
    if raw is not None:
        (directory / "chop_noise.raw").write_bytes(raw)
    result = run_post(directory)
    assert result.returncode != 0
    assert message in result.stderr
    assert "en_1k_nv" not in result.stdout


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
    assert_post_fails(tmp_path, None, "not found")


def test_empty_raw_fails(tmp_path):
    assert_post_fails(tmp_path, b"", "empty")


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
    assert_post_fails(tmp_path, whole.replace(b"chop_hz", b"chop_xx"), "chop_hz")


@pytest.mark.parametrize("top", [1e6, 4.9e6])
def test_short_spectrum_fails(tmp_path, top):
    frequency = np.geomspace(0.1, top, 200)
    assert_post_fails(tmp_path, noise_raw(frequency, np.full_like(frequency, 100e-9), FCH), "below 100 fch")


@pytest.mark.parametrize("bad", [0.0, -100e-9])
def test_non_positive_density_fails(tmp_path, bad):
    amplitude = np.full_like(SPECTRUM_HZ, 100e-9)
    amplitude[300] = bad
    assert_post_fails(tmp_path, noise_raw(SPECTRUM_HZ, amplitude, FCH), "not positive")


# Split by device

@pytest.mark.parametrize("name, chopped", [
    ("onoise.m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8", True),
    ("onoise.m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8", True),
    ("onoise.m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8", True),
    ("onoise.m.xdut.xsum.xmtl.msky130_fd_pr__pfet_01v8", True),
    ("onoise.m.xdut.xsum.xmkd.msky130_fd_pr__pfet_01v8", True),
    ("onoise.m.xdut.xsum.xmbr.msky130_fd_pr__nfet_01v8", True),
    ("onoise.m.xdut.xrrl.xga.msky130_fd_pr__nfet_01v8", True),
    ("onoise.m.xdut.xrrl.xgb.msky130_fd_pr__nfet_01v8", True),
    ("onoise.m.xdut.xsum.xmcl.msky130_fd_pr__pfet_01v8", False),
    ("onoise.m.xdut.xsum.xmbcr.msky130_fd_pr__nfet_01v8", False),
    ("onoise.m.xdut.xsum.xmfp.msky130_fd_pr__pfet_01v8", False),
    ("onoise.m.xdut.xrrl.xgt1.msky130_fd_pr__nfet_01v8", False),
    ("onoise.m.xdut.xrrl.xta.msky130_fd_pr__nfet_01v8", False),
    ("onoise.m.xdut.xch1.xna.msky130_fd_pr__nfet_01v8", False),
    ("onoise.m.xdut.xab.xmap.msky130_fd_pr__pfet_01v8", False),
    ("onoise.m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8", False),
    ("onoise.m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8", False),
    ("onoise_r.xdut.xout.xrz.x0.rbody", False),
    ("onoise_rload", False),
])
def test_device_side(name, chopped):
    assert devices.is_chopped(devices.device_path(name)) is chopped


def test_generators_are_not_devices():
    names = ["onoise_spectrum", "inoise_spectrum", CHOPPED_PAIR, CHOPPED_PAIR + ".id",
             CHOPPED_PAIR + ".1overf", LOAD, LOAD + "_thermal", LOAD + "_1overf",
             "onoise_r.xdut.xout.xrz.x0.rbody", "onoise_r.xdut.xout.xrz.x0.rbody_thermal"]
    assert sorted(devices.device_totals(names)) == sorted(
        [CHOPPED_PAIR, LOAD, "onoise_r.xdut.xout.xrz.x0.rbody"])


@pytest.mark.parametrize("gain", [1.0, 40.0])
def test_post_folds_only_the_chopped_side(tmp_path, gain):
    white = 1e-14
    corner = 200e3
    unchopped = 0.5e-14
    chopped = white * (1 + corner / SPECTRUM_HZ)
    parts = {CHOPPED_PAIR: np.sqrt(chopped), UNCHOPPED_CASCODE: np.full_like(SPECTRUM_HZ, math.sqrt(unchopped))}
    raw_file = noise_raw(SPECTRUM_HZ, np.sqrt(chopped + unchopped), FCH, parts, gain=gain)
    (tmp_path / "chop_noise.raw").write_bytes(raw_file)
    result = run_post(tmp_path)
    assert result.returncode == 0

    # Fold the chopped source term by term and add the white one as it stands
    spot = folded_flicker(white, corner, FCH, 1e3) + unchopped
    grid = np.geomspace(0.5, 150, 401)
    folded = np.array([folded_flicker(white, corner, FCH, point) for point in grid])
    band = np.sum((folded[1:] + folded[:-1]) / 2 * np.diff(grid)) + unchopped * 149.5
    print(f"expected {math.sqrt(spot) * 1e9:.5g} nV/rtHz and {math.sqrt(band) * 1e6:.5g} uVrms")
    assert figure(result.stdout, "en_1k_nv") == pytest.approx(math.sqrt(spot) * 1e9, rel=1e-3)
    assert figure(result.stdout, "en_ecg_uv") == pytest.approx(math.sqrt(band) * 1e6, rel=1e-3)


def test_post_adds_unchopped_flicker_unfolded(tmp_path):
    white = 1e-14
    flicker = 1e-12
    chopped = np.full_like(SPECTRUM_HZ, white)
    unchopped = flicker / SPECTRUM_HZ
    parts = {CHOPPED_PAIR: np.sqrt(chopped), UNCHOPPED_CASCODE: np.sqrt(unchopped)}
    (tmp_path / "chop_noise.raw").write_bytes(noise_raw(SPECTRUM_HZ, np.sqrt(chopped + unchopped), FCH, parts))
    result = run_post(tmp_path)
    assert result.returncode == 0

    # Expect the cascode's 1/f at 1 kHz as it stands, far above its fold
    spot = white + flicker / 1e3
    band = white * 149.5 + flicker * math.log(300)
    assert figure(result.stdout, "en_1k_nv") == pytest.approx(math.sqrt(spot) * 1e9, rel=1e-3)
    assert figure(result.stdout, "en_ecg_uv") == pytest.approx(math.sqrt(band) * 1e6, rel=1e-3)


def test_raw_without_devices_fails(tmp_path):
    whole = noise_raw(SPECTRUM_HZ, np.full_like(SPECTRUM_HZ, 100e-9), FCH, generators=False)
    stripped = whole.replace(b"onoise.m.", b"xnoise.m.").replace(b"onoise_rload", b"xnoise_rload")
    assert_post_fails(tmp_path, stripped, "no device noise")


def test_devices_short_of_total_fail(tmp_path):
    amplitude = np.full_like(SPECTRUM_HZ, 100e-9)
    parts = {CHOPPED_PAIR: amplitude / 2}
    assert_post_fails(tmp_path, noise_raw(SPECTRUM_HZ, amplitude, FCH, parts), "add up")


def test_missing_chopped_device_fails(tmp_path):
    whole = noise_raw(SPECTRUM_HZ, np.full_like(SPECTRUM_HZ, 100e-9), FCH)
    renamed = whole.replace(b".xrrl.xga.", b".xrrl.xgc.")
    assert_post_fails(tmp_path, renamed, "xdut.xrrl.xga")


def test_negative_device_noise_fails(tmp_path):
    amplitude = np.full_like(SPECTRUM_HZ, 100e-9)
    part = amplitude.copy()
    part[200] = -part[200]
    assert_post_fails(tmp_path, noise_raw(SPECTRUM_HZ, amplitude, FCH, {CHOPPED_PAIR: part}), "non-negative")

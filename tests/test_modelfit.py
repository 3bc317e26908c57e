"""Model fit tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from modelfit import __main__ as bench  # noqa: E402
from modelfit import fit, miller  # noqa: E402
from sizing import raw  # noqa: E402

LOAD = 1e-5
LIGHT_LOAD = 1e-6
LOAD_CAPACITANCE = 10e-12

# Slow-mode-like amplifier, zero well above the UGF
SLOW = {"gm1": 7e-6, "r1": 1.6e9, "c1": 0.4e-12, "cc": 3.5e-12, "rz": 5e3, "gm2": 60e-6, "go2": 1.5e-6}

# Zero below the UGF, so the phase margin exceeds 90 deg
LIFTED = {"gm1": 20e-6, "r1": 30e6, "c1": 0.2e-12, "cc": 3.5e-12, "rz": 50e3, "gm2": 300e-6, "go2": 6e-6}


def nodal(frequency, parameters, load=LOAD, held=False):
    """Gain from the differential input to out, or with held the impedance
    at out, by solving the nodes n1, x and out at each frequency."""
    p = parameters
    values = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        miller_branch, zero_branch = s * p["cc"], 1 / p["rz"]
        matrix = np.array([
            [1 / p["r1"] + s * p["c1"] + miller_branch, -miller_branch, 0],
            [-miller_branch, miller_branch + zero_branch, -zero_branch],
            [p["gm2"], -zero_branch, zero_branch + p["go2"] + load + s * LOAD_CAPACITANCE],
        ])

        # Sink gm1 from n1 for a positive input, so that gm2 sources into out
        source = np.array([0, 0, 1]) if held else np.array([-p["gm1"], 0, 0])
        values.append(np.linalg.solve(matrix, source)[2])
    return np.array(values)


def measurements(parameters):
    frequency = np.logspace(-3, 9, 601)
    light = np.logspace(-3, -2, 11)
    admittance_frequency = np.logspace(0, 8, 161)
    return {"frequency": frequency, "gain": nodal(frequency, parameters),
            "light": (light, nodal(light, parameters, load=LIGHT_LOAD)),
            "admittance": (admittance_frequency, 1 / nodal(admittance_frequency, parameters, held=True))}


def fitted(parameters):
    data = measurements(parameters)
    heavy = fit.flat_gain(data["frequency"], data["gain"])
    light = fit.flat_gain(*data["light"])
    go2, product = fit.output_conductance(light, heavy, LIGHT_LOAD, LOAD)
    shape = fit.response((data["frequency"], data["gain"]), data["admittance"], parameters["cc"], go2, product,
                         LOAD, LOAD_CAPACITANCE)
    print(f"fitted: go2 {go2:.4g} S, " + ", ".join(f"{name} {shape[name]:.4g}"
                                                  for name in ("gm1", "r1", "c1", "rz", "gm2")))
    return shape | {"go2": go2, "cc": parameters["cc"]}


def margin(parameters):
    """UGF and phase margin of the closed form, on a fine grid."""
    frequency = np.logspace(3, 8, 5001)
    gain = miller.open_loop(frequency, *(parameters[name] for name in ("gm1", "r1", "c1", "cc", "rz", "gm2", "go2")),
                            LOAD, LOAD_CAPACITANCE)
    ugf = fit.crossing(frequency, np.abs(gain), 1.0)
    phase = np.interp(math.log(ugf), np.log(frequency), np.unwrap(np.angle(gain)))
    return ugf, 180 + math.degrees(phase)


@pytest.mark.parametrize("parameters", [SLOW, LIFTED], ids=["slow", "lifted"])
def test_closed_form_matches_nodes(parameters):
    frequency = np.logspace(-2, 8, 41)
    names = ("gm1", "r1", "c1", "cc", "rz", "gm2", "go2")
    gain = miller.open_loop(frequency, *(parameters[name] for name in names), LOAD, LOAD_CAPACITANCE)
    admittance = miller.output_admittance(frequency, *(parameters[name] for name in names[1:]),
                                          LOAD, LOAD_CAPACITANCE)
    assert np.allclose(gain, nodal(frequency, parameters), rtol=1e-9)
    assert np.allclose(admittance, 1 / nodal(frequency, parameters, held=True), rtol=1e-9)
    assert gain[0].real > 0 and abs(np.angle(gain[0], deg=True)) < 1
    assert gain[0].real == pytest.approx(miller.dc_gain(parameters["gm1"], parameters["r1"], parameters["gm2"],
                                                        parameters["go2"], LOAD), rel=1e-3)


@pytest.mark.parametrize("parameters", [SLOW, LIFTED], ids=["slow", "lifted"])
def test_fit_recovers_miller_parameters(parameters):
    result = fitted(parameters)
    for name in ("gm1", "r1", "gm2", "go2", "rz"):
        assert result[name] == pytest.approx(parameters[name], rel=0.05), name
    assert result["c1"] == pytest.approx(parameters["c1"], rel=0.25)
    assert result["rms_db"] < 0.05 and result["rms_deg"] < 0.5

    # Check the fitted loop against the true one
    true_ugf, true_margin = margin(parameters)
    ugf, phase_margin = margin(result)
    print(f"UGF {true_ugf / 1e3:.2f} kHz fitted {ugf / 1e3:.2f} kHz, margin {true_margin:.2f} deg"
          f" fitted {phase_margin:.2f} deg")
    assert ugf == pytest.approx(true_ugf, rel=0.01)
    assert phase_margin == pytest.approx(true_margin, abs=0.5)


def test_zero_below_ugf_fits():
    ugf, phase_margin = margin(LIFTED)
    zero = 1 / (2 * math.pi * LIFTED["cc"] * (LIFTED["rz"] - 1 / LIFTED["gm2"]))
    print(f"zero {zero / 1e3:.1f} kHz, UGF {ugf / 1e3:.1f} kHz, margin {phase_margin:.1f} deg")
    assert zero < ugf and phase_margin > 90
    result = fitted(LIFTED)
    assert all(math.isfinite(result[name]) and result[name] > 0 for name in ("gm1", "r1", "c1", "rz", "gm2"))
    assert margin(result)[1] > 90


def test_scaled_or_flipped_response_is_not_recovered():
    data = measurements(SLOW)
    go2, product = fit.output_conductance(fit.flat_gain(*data["light"]),
                                          fit.flat_gain(data["frequency"], data["gain"]), LIGHT_LOAD, LOAD)

    # Twice the Miller capacitance halves the fitted gm1 and R1 gm2 stays
    shape = fit.response((data["frequency"], data["gain"]), data["admittance"], 2 * SLOW["cc"], go2, product,
                         LOAD, LOAD_CAPACITANCE)
    assert shape["gm1"] > 1.5 * SLOW["gm1"]

    # A loop of the wrong sign is refused
    with pytest.raises(fit.FitError, match="not positive real"):
        fit.flat_gain(data["frequency"], -data["gain"])


def test_output_conductance():
    gain = lambda load: miller.dc_gain(SLOW["gm1"], SLOW["r1"], SLOW["gm2"], SLOW["go2"], load)  # noqa: E731
    go2, product = fit.output_conductance(gain(LIGHT_LOAD), gain(LOAD), LIGHT_LOAD, LOAD)
    assert go2 == pytest.approx(SLOW["go2"], rel=1e-9)
    assert product == pytest.approx(SLOW["gm1"] * SLOW["r1"] * SLOW["gm2"], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.output_conductance(gain(LOAD), gain(LIGHT_LOAD), LIGHT_LOAD, LOAD)


def write_raw(path, names, table):
    """Binary complex raw file as ngspice writes it."""
    lines = ["Title: model fit test", "Date: Fri Dec 25 15:00:00  2026", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(names)}", f"No. Points: {len(table[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(column, dtype=complex) for column in table]).astype("<c16")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def write_response(folder, parameters):
    """The raw files of a response run, with the loop driven by 1 V at inn."""
    data = measurements(parameters)
    write_raw(folder / "open.raw", ["frequency", "v(inn)", "v(out)"],
              [data["frequency"], np.ones_like(data["gain"]), -data["gain"]])
    light_frequency, light_gain = data["light"]
    write_raw(folder / "light.raw", ["frequency", "v(inn)", "v(out)"],
              [light_frequency, np.ones_like(light_gain), -light_gain])
    admittance_frequency, admittance = data["admittance"]
    write_raw(folder / "output.raw", ["frequency", "v(inn)", "v(out)"],
              [admittance_frequency, np.zeros_like(admittance), 1 / admittance])


def test_raw_files_are_read(tmp_path):
    write_response(tmp_path, SLOW)
    loop = bench.read_loop(tmp_path)
    print(f"gain {loop['heavy']:.6g} into the load and {loop['light']:.6g} into 1 MOhm")
    assert loop["heavy"] == pytest.approx(miller.dc_gain(SLOW["gm1"], SLOW["r1"], SLOW["gm2"], SLOW["go2"], LOAD),
                                          rel=1e-3)
    assert np.allclose(loop["admittance"][1], measurements(SLOW)["admittance"][1])


@pytest.mark.parametrize("name", ["open.raw", "light.raw", "output.raw"])
def test_missing_raw_file_fails(tmp_path, name):
    write_response(tmp_path, SLOW)
    (tmp_path / name).unlink()
    with pytest.raises(raw.RawFileError, match=name):
        bench.read_loop(tmp_path)


@pytest.mark.parametrize("name", ["open.raw", "output.raw"])
def test_garbled_raw_file_fails(tmp_path, name):
    write_response(tmp_path, SLOW)
    path = tmp_path / name
    text = path.read_bytes()
    path.write_bytes(text[:len(text) // 2])
    with pytest.raises(raw.RawFileError):
        bench.read_loop(tmp_path)


def test_gain_with_nan_fails(tmp_path):
    write_response(tmp_path, SLOW)
    data = measurements(SLOW)
    gain = data["gain"].copy()
    gain[300] = np.nan
    write_raw(tmp_path / "open.raw", ["frequency", "v(inn)", "v(out)"],
              [data["frequency"], np.ones_like(gain), -gain])
    with pytest.raises(fit.FitError, match="NaN"):
        bench.read_loop(tmp_path)
    with pytest.raises(fit.FitError, match="NaN"):
        fit.response((data["frequency"], gain), data["admittance"], SLOW["cc"], SLOW["go2"], 0.5,
                     LOAD, LOAD_CAPACITANCE)


def test_bad_parameters_stop_the_bench():
    good = {"gm1": 1e-6, "vlow": 0.0}
    assert fit.check(good) == good
    for bad in (None, -1e-6, math.nan, math.inf):
        with pytest.raises(fit.FitError, match="gm1"):
            fit.check(good | {"gm1": bad})


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err

"""Model fit tests."""

import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from modelfit import __main__ as bench  # noqa: E402
from modelfit import decks, fit, miller, netlist  # noqa: E402
from sizing import raw  # noqa: E402

LOAD = 1e-5
LOAD_CAPACITANCE = 10e-12

VDD = 1.8

# Slow-mode-like amplifier, zero well above the UGF
SLOW = {"gm1": 7e-6, "r1": 1.6e9, "c1": 0.4e-12, "cc": 3.5e-12, "rz": 5e3, "gm2": 60e-6, "go2": 1.5e-6, "lag": 0.0,
        "cout": 0.1e-12}

# Zero below the UGF, so the phase margin exceeds 90 deg
LIFTED = {"gm1": 20e-6, "r1": 30e6, "c1": 0.2e-12, "cc": 3.5e-12, "rz": 50e3, "gm2": 300e-6, "go2": 6e-6,
          "lag": 0.0, "cout": 0.0}

# Common-mode functions of a known amplifier: mid, low and high plateaus
KNOWN = {"gm1": (8e-6, 6e-6, 10e-6), "lag": (60e-9, 20e-9, 120e-9), "gf": (10e-6, 3e-6, 40e-6), "knee_low": 0.6,
         "knee_high": 0.55}
KNOWN_FIXED = {"cc": 3.5e-12, "rz": 15e3, "go2": 1.5e-6, "r1": 2e9, "c1": 0.4e-12, "cout": 0.1e-12}
STAGE = {"gm2": 90e-6, "c1": 0.4e-12, "cout": 0.1e-12, "isink": 2e-6, "isource": 3e-6}
FIT_LEVELS = (0.3, 0.45, 0.65, VDD / 2, VDD - 0.65, VDD - 0.45, VDD - 0.3)

# Extracted lines around the Miller network, and the same with Rz strapped
EXTRACTED = """\
* putrail, extracted by Magic
.subckt putrail inp inn out mode ibias vdd vss
X18 out xout_x vss sky130_fd_pr__res_high_po_0p69 l=30.7
X40 xbias_a xbias_b vss sky130_fd_pr__res_high_po_0p69 l=12
X128 gn xout_x sky130_fd_pr__cap_mim_m3_1 l=29.2 w=29.2
X286 gp xout_x sky130_fd_pr__cap_mim_m3_1 l=29.2 w=29.2
C1 gp xout_x 20f
.ends
"""
STRAPPED = EXTRACTED.replace("X18 out xout_x", "X18 out out").replace("xout_x", "out")


def nodal(frequency, parameters, load=LOAD):
    """Gain from the differential input to out by solving the nodes n1, x
    and out at each frequency, the input lagged by lag."""
    p = parameters
    values = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        miller_branch, zero_branch = s * p["cc"], 1 / p["rz"] if p["rz"] > 0 else 1e12
        matrix = np.array([
            [1 / p["r1"] + s * p["c1"] + miller_branch, -miller_branch, 0],
            [-miller_branch, miller_branch + zero_branch, -zero_branch],
            [p["gm2"], -zero_branch, zero_branch + p["go2"] + load + s * (LOAD_CAPACITANCE + p["cout"])],
        ])

        # Sink gm1 from n1 for a positive input, so that gm2 sources into out
        source = np.array([-p["gm1"] / (1 + s * p["lag"]), 0, 0])
        values.append(np.linalg.solve(matrix, source)[2])
    return np.array(values)


def two_nodes(frequency, parameters, load=LOAD):
    """Gain from the differential input to out by solving gp, gn, x and out
    at each frequency, with the floating pair's weights p and q and the
    output gm split between gp and gn."""
    p = parameters
    split = p["split"]
    values = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        half, zero, own = s * p["cc"] / 2, 1 / p["rz"], 1 / (2 * p["r1"]) + s * p["c1"] / 2
        matrix = np.array([
            [own + half + p["gf"] * split["p"], -p["gf"] * split["q"], -half, 0],
            [-p["gf"] * split["p"], own + half + p["gf"] * split["q"], -half, 0],
            [-half, -half, 2 * half + zero, -zero],
            [split["gm2p"], split["gm2n"], -zero, zero + p["go2"] + load + s * (LOAD_CAPACITANCE + p["cout"])],
        ])
        drive = -p["gm1"] / (1 + s * p["lag"])
        source = np.array([p["share"] * drive, (1 - p["share"]) * drive, 0, 0])
        values.append(np.linalg.solve(matrix, source)[3])
    return np.array(values)


def stage_split(level, stage=STAGE):
    current = fit.output_current(level, VDD, KNOWN_FIXED["go2"], LOAD)
    return miller.class_ab(current, stage["gm2"], stage["isink"], stage["isource"])


def at_level(level, known=KNOWN):
    local = {name: float(fit.blend(*known[name], level, VDD, known["knee_low"], known["knee_high"]))
             for name in fit.PLATEAUS}
    return local | KNOWN_FIXED | {"split": stage_split(level), "share": fit.share(level, VDD, known["knee_high"])}


def known_runs(known=KNOWN, levels=FIT_LEVELS):
    frequency = np.logspace(0, 8, 321)
    return {level: (frequency, two_nodes(frequency, at_level(level, known))) for level in levels}


def fitted(known=KNOWN):
    middle = at_level(VDD / 2, known)
    product = middle["gm1"] * middle["r1"] * STAGE["gm2"]
    result = fit.common_mode(known_runs(known), VDD, KNOWN_FIXED["cc"], KNOWN_FIXED["rz"], KNOWN_FIXED["go2"],
                             product, LOAD, LOAD_CAPACITANCE, STAGE)
    print("fitted: " + ", ".join(f"{name} {value:.4g}" for name, value in result.items()))
    return result


def fitted_at(result, level):
    plateaus = {name: (result[name], result[name + "_low"], result[name + "_high"]) for name in fit.PLATEAUS}
    return {name: float(fit.blend(*plateaus[name], level, VDD, result["knee_low"], result["knee_high"]))
            for name in fit.PLATEAUS} | {"split": stage_split(level), "r1": result["r1"],
                                         "share": fit.share(level, VDD, result["knee_high"])}


def margin(parameters):
    """UGF and phase margin of the closed form, on a fine grid."""
    frequency = np.logspace(3, 8, 5001)
    gain = miller.two_node_loop(frequency, parameters["gm1"], parameters["lag"], parameters["share"],
                                parameters["r1"], parameters["c1"], parameters["cc"], parameters["rz"],
                                parameters["split"], parameters["gf"], parameters["go2"], LOAD, LOAD_CAPACITANCE,
                                parameters["cout"])
    return fit.margin(frequency, gain)


@pytest.mark.parametrize("parameters", [SLOW, LIFTED, SLOW | {"lag": 80e-9}], ids=["slow", "lifted", "lagged"])
def test_closed_form_matches_nodes(parameters):
    frequency = np.logspace(-2, 8, 41)
    names = ("gm1", "r1", "c1", "cc", "rz", "gm2", "go2")
    gain = miller.open_loop(frequency, *(parameters[name] for name in names), LOAD, LOAD_CAPACITANCE,
                            parameters["lag"], parameters["cout"])
    assert np.allclose(gain, nodal(frequency, parameters), rtol=1e-9)
    assert gain[0].real > 0 and abs(np.angle(gain[0], deg=True)) < 1
    assert gain[0].real == pytest.approx(miller.dc_gain(parameters["gm1"], parameters["r1"], parameters["gm2"],
                                                        parameters["go2"], LOAD), rel=1e-3)


@pytest.mark.parametrize("level", [0.15, VDD / 2, VDD - 0.15])
def test_two_nodes_match_their_nodal_solution(level):
    parameters = at_level(level)
    frequency = np.logspace(-2, 8, 41)
    gain = miller.two_node_loop(frequency, parameters["gm1"], parameters["lag"], parameters["share"],
                                parameters["r1"], parameters["c1"], parameters["cc"], parameters["rz"],
                                parameters["split"], parameters["gf"], parameters["go2"], LOAD, LOAD_CAPACITANCE,
                                parameters["cout"])
    assert np.allclose(gain, two_nodes(frequency, parameters), rtol=1e-9)


def test_two_nodes_joined_act_as_one():
    parameters = at_level(VDD / 2) | {"gf": 1.0}
    single = KNOWN_FIXED | {"gm1": parameters["gm1"], "lag": parameters["lag"], "gm2": STAGE["gm2"]}
    frequency = np.logspace(0, 8, 41)
    assert np.allclose(two_nodes(frequency, parameters), nodal(frequency, single), rtol=1e-4)


def test_class_ab_split():
    middle = stage_split(VDD / 2)
    assert middle["p"] == pytest.approx(1.0) and middle["q"] == pytest.approx(1.0)
    assert middle["gm2p"] == pytest.approx(STAGE["gm2"] / 2)
    sinking = stage_split(0.15)
    assert sinking["gm2n"] > 5 * sinking["gm2p"] and sinking["p"] > 5 * sinking["q"]

    # The floating pair's current stays that of the fold, and out sinks the load's current
    current = fit.output_current(0.15, VDD, KNOWN_FIXED["go2"], LOAD)
    assert STAGE["isource"] * (sinking["p"] - 1) + STAGE["isink"] * (sinking["q"] - 1) == pytest.approx(0, abs=1e-12)
    assert (STAGE["isink"] / 2 * (1 / sinking["q"] - 1) - STAGE["isource"] / 2 * (1 / sinking["p"] - 1)
            == pytest.approx(current, rel=1e-6))


def test_blend_reaches_each_plateau():
    middle, low, high = KNOWN["gm1"]
    assert fit.blend(middle, low, high, 0.0, VDD, 0.6, 0.55) == pytest.approx(low, rel=0.01)
    assert fit.blend(middle, low, high, VDD, VDD, 0.6, 0.55) == pytest.approx(high, rel=0.01)
    assert fit.blend(middle, low, high, VDD / 2, VDD, 0.6, 0.55) == pytest.approx(middle, rel=0.05)
    assert fit.blend(middle, low, high, 0.6, VDD, 0.6, 0.55) == pytest.approx((middle + low) / 2, rel=0.01)


def test_common_mode_function_is_recovered():
    result = fitted()
    assert result["rms_db"] < 0.01 and result["rms_deg"] < 0.1
    assert result["lag"] == pytest.approx(KNOWN["lag"][0], rel=0.1)
    assert result["gf"] == pytest.approx(KNOWN["gf"][0], rel=0.2)
    assert result["gf_low"] == pytest.approx(KNOWN["gf"][1], rel=0.2)

    # The edges lie outside the fit levels, so these are predictions
    for level in (0.15, VDD - 0.15):
        true, model = at_level(level), fitted_at(result, level) | {
            name: KNOWN_FIXED[name] for name in ("cc", "rz", "go2", "c1", "cout")}
        assert model["gm1"] == pytest.approx(true["gm1"], rel=0.1), level
        true_ugf, true_margin = margin(true)
        ugf, phase_margin = margin(model)
        print(f"input {level:.2f} V: UGF {true_ugf / 1e3:.2f} kHz fitted {ugf / 1e3:.2f} kHz,"
              f" margin {true_margin:.2f} deg fitted {phase_margin:.2f} deg")
        assert ugf == pytest.approx(true_ugf, rel=0.02)
        assert phase_margin == pytest.approx(true_margin, abs=1.0)


def test_halved_plateau_is_seen():
    halved = KNOWN | {"gm1": (KNOWN["gm1"][0], KNOWN["gm1"][1] / 2, KNOWN["gm1"][2])}
    low = fitted_at(fitted(halved), 0.15)["gm1"]
    assert low == pytest.approx(at_level(0.15, halved)["gm1"], rel=0.1)
    assert low < 0.7 * at_level(0.15)["gm1"]


@pytest.mark.parametrize("factor", [0.5, 2.0], ids=["halved", "doubled"])
def test_floating_pair_is_recovered(factor):
    changed = KNOWN | {"gf": (KNOWN["gf"][0], KNOWN["gf"][1] * factor, KNOWN["gf"][2])}
    result = fitted(changed)
    low = fitted_at(result, 0.3)["gf"]
    true = at_level(0.3, changed)["gf"]
    print(f"gf at 0.3 V: {low * 1e6:.3f} uS fitted, {true * 1e6:.3f} uS known")
    assert low == pytest.approx(true, rel=0.2)
    assert fitted_at(result, VDD / 2)["gf"] == pytest.approx(KNOWN["gf"][0], rel=0.2)


def test_halved_lag_is_seen():
    halved = KNOWN | {"lag": (KNOWN["lag"][0] / 2, KNOWN["lag"][1], KNOWN["lag"][2])}
    middle = fitted(halved)["lag"]
    assert middle == pytest.approx(KNOWN["lag"][0] / 2, rel=0.1)


def test_zero_below_ugf_fits():
    lifted = KNOWN | {"lag": (0.0, 0.0, 0.0), "gm1": (20e-6, 20e-6, 20e-6)}
    stage = STAGE | {"gm2": 300e-6}
    fixed = KNOWN_FIXED | {"rz": 50e3}

    def local(level):
        split = miller.class_ab(fit.output_current(level, VDD, fixed["go2"], LOAD), 300e-6, stage["isink"],
                                stage["isource"])
        return at_level(level, lifted) | fixed | {"split": split}

    parameters = local(VDD / 2)
    ugf, phase_margin = margin(parameters)
    zero = 1 / (2 * math.pi * parameters["cc"] * (parameters["rz"] - 1 / 300e-6))
    print(f"zero {zero / 1e3:.1f} kHz, UGF {ugf / 1e3:.1f} kHz, margin {phase_margin:.1f} deg")
    assert zero < ugf and phase_margin > 90
    frequency = np.logspace(0, 8, 321)
    runs = {level: (frequency, two_nodes(frequency, local(level))) for level in FIT_LEVELS}
    result = fit.common_mode(runs, VDD, parameters["cc"], parameters["rz"], parameters["go2"],
                             parameters["gm1"] * parameters["r1"] * 300e-6, LOAD, LOAD_CAPACITANCE, stage)
    assert all(math.isfinite(value) and value >= 0 for value in result.values())
    model = fitted_at(result, VDD / 2) | {name: parameters[name] for name in ("cc", "rz", "go2", "c1", "cout")}
    model["split"] = parameters["split"]
    assert margin(model)[1] > 90


def test_fit_stops_at_a_gain_of_three():
    frequency = np.logspace(0, 8, 321)
    gain = two_nodes(frequency, at_level(VDD / 2))
    inside, _ = fit.band(frequency, gain)
    assert np.all(np.abs(two_nodes(inside, at_level(VDD / 2))) > fit.BAND_STOP)
    assert inside[-1] < fit.crossing(frequency, np.abs(gain), fit.BAND_STOP)


def test_zero_resistor_is_read():
    assert netlist.zero_resistor(EXTRACTED) == pytest.approx(30.7)
    assert netlist.zero_resistor(STRAPPED) is None
    with pytest.raises(fit.FitError, match="Miller branch"):
        netlist.zero_resistor(EXTRACTED.replace("X18 out xout_x", "X18 xa xb"))
    with pytest.raises(fit.FitError, match="without l"):
        netlist.zero_resistor(EXTRACTED.replace("l=30.7", "w=0.69"))
    with pytest.raises(fit.FitError, match="no sky130_fd_pr__cap_mim_m3_1"):
        netlist.zero_resistor("X18 out x vss sky130_fd_pr__res_high_po_0p69 l=30.7\n")


def admittance(frequency, parameters):
    return miller.output_admittance(frequency, parameters["r1"], parameters["c1"], parameters["cc"], parameters["rz"],
                                    parameters["gm2"], parameters["go2"], parameters["cout"])


@pytest.mark.parametrize("rz", [15e3, 0.0], ids=["rz", "strapped"])
def test_output_stage_is_recovered(rz):
    parameters = SLOW | {"rz": rz, "gm2": 300e-6, "c1": 0.4e-12, "cout": 0.15e-12}
    frequency = np.logspace(-3, 9, 601)
    gain = miller.open_loop(frequency, *(parameters[name] for name in ("gm1", "r1", "c1", "cc", "rz", "gm2", "go2")),
                            LOAD, LOAD_CAPACITANCE)
    stage = fit.output_stage(frequency, gain, admittance(frequency, parameters), parameters["cc"], rz,
                             parameters["go2"], parameters["r1"])
    print(f"gm2 {stage['gm2'] * 1e6:.2f} uS, C1 {stage['c1'] * 1e15:.1f} fF, Cout {stage['cout'] * 1e15:.1f} fF")
    assert stage["gm2"] == pytest.approx(300e-6, rel=0.02)
    assert stage["c1"] == pytest.approx(0.4e-12, rel=0.05)
    assert stage["cout"] == pytest.approx(0.15e-12, rel=0.1)


def test_class_ab_currents_are_recovered():
    grown = {}
    for level in (0.3, VDD - 0.3):
        split = stage_split(level)
        grown[fit.output_current(level, VDD, KNOWN_FIXED["go2"], LOAD)] = split["gm2p"] + split["gm2n"]
    found = fit.class_ab_currents(STAGE["gm2"], grown)
    assert found["isink"] == pytest.approx(STAGE["isink"], rel=1e-4)
    assert found["isource"] == pytest.approx(STAGE["isource"], rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.class_ab_current(math.nan, STAGE["gm2"], 1e-6)
    with pytest.raises(fit.FitError, match="sink and source"):
        fit.class_ab_currents(STAGE["gm2"], {1e-6: 1e-4, 2e-6: 2e-4})


def test_admittance_takes_out_the_break():
    frequency = np.logspace(-3, 9, 601)
    gain = nodal(frequency, SLOW)
    total = admittance(frequency, SLOW) + LOAD + 2j * np.pi * frequency * LOAD_CAPACITANCE

    # A little of out returns through the break, and the loop gain amplifies it
    inn = 1e-6 * np.ones_like(gain)
    out = (1 - gain * inn * total) / total
    found = fit.amplifier_admittance(frequency, gain, out, inn, LOAD, LOAD_CAPACITANCE)
    assert np.allclose(found, admittance(frequency, SLOW), rtol=1e-9)


def test_loop_of_the_wrong_sign_is_refused():
    frequency = np.logspace(-3, 8, 221)
    with pytest.raises(fit.FitError, match="not positive real"):
        fit.flat_gain(frequency, -nodal(frequency, SLOW))


def write_raw(path, names, table):
    """Binary complex raw file as ngspice writes it."""
    lines = ["Title: model fit test", "Date: Fri Dec 25 15:00:00  2026", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(names)}", f"No. Points: {len(table[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(column, dtype=complex) for column in table]).astype("<c16")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def write_response(folder, parameters):
    """The raw files of a response run, with the loop driven by 1 V at inn."""
    frequency = np.logspace(-3, 9, 601)
    gain = nodal(frequency, parameters)
    write_raw(folder / "open.raw", ["frequency", "v(inn)", "v(out)"], [frequency, np.ones_like(gain), -gain])
    total = admittance(frequency, parameters) + LOAD + 2j * np.pi * frequency * LOAD_CAPACITANCE
    write_raw(folder / "admittance.raw", ["frequency", "v(inn)", "v(out)"],
              [frequency, np.zeros_like(gain), 1 / total])


def test_raw_files_are_read(tmp_path):
    write_response(tmp_path, SLOW)
    loop = bench.read_loop(tmp_path)
    print(f"gain {loop['heavy']:.6g} into the load, go2 {loop['admittance'][0].real * 1e6:.4g} uS")
    assert loop["heavy"] == pytest.approx(miller.dc_gain(SLOW["gm1"], SLOW["r1"], SLOW["gm2"], SLOW["go2"], LOAD),
                                          rel=1e-3)
    assert np.allclose(loop["gain"], nodal(loop["frequency"], SLOW))
    assert loop["admittance"][0].real == pytest.approx(SLOW["go2"], rel=1e-3)


@pytest.mark.parametrize("name", ["open.raw", "admittance.raw"])
def test_missing_raw_file_fails(tmp_path, name):
    write_response(tmp_path, SLOW)
    (tmp_path / name).unlink()
    with pytest.raises(raw.RawFileError, match=name):
        bench.read_loop(tmp_path)


@pytest.mark.parametrize("name", ["open.raw", "admittance.raw"])
def test_garbled_raw_file_fails(tmp_path, name):
    write_response(tmp_path, SLOW)
    path = tmp_path / name
    text = path.read_bytes()
    path.write_bytes(text[:len(text) // 2])
    with pytest.raises(raw.RawFileError):
        bench.read_loop(tmp_path)


def test_gain_with_nan_fails(tmp_path):
    write_response(tmp_path, SLOW)
    frequency = np.logspace(-3, 9, 601)
    gain = nodal(frequency, SLOW)
    gain[300] = np.nan
    write_raw(tmp_path / "open.raw", ["frequency", "v(inn)", "v(out)"], [frequency, np.ones_like(gain), -gain])
    with pytest.raises(fit.FitError, match="NaN"):
        bench.read_loop(tmp_path)
    runs = known_runs()
    runs[VDD / 2] = (frequency, gain)
    with pytest.raises(fit.FitError, match="NaN"):
        fit.common_mode(runs, VDD, SLOW["cc"], SLOW["rz"], SLOW["go2"], 0.5, LOAD, LOAD_CAPACITANCE, STAGE)


def test_missing_level_fails(tmp_path):
    frequency = np.logspace(0, 8, 321)
    gain = nodal(frequency, SLOW)
    write_raw(tmp_path / "level0.raw", ["frequency", "v(inn)", "v(out)"], [frequency, np.ones_like(gain), -gain])
    assert set(bench.read_levels(tmp_path, [0.3])[0]) == {0.3}
    with pytest.raises(raw.RawFileError, match="level1.raw"):
        bench.read_levels(tmp_path, [0.3, 0.45])
    with pytest.raises(raw.RawFileError, match="admittance0.raw"):
        bench.read_levels(tmp_path, [0.3], admittances=(0.3,))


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


def test_transient_operating_point_stops_the_bench(monkeypatch, tmp_path):
    def fake_run(deck, folder, figures=(), timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stderr.txt").write_text("")
        return {"folder": str(folder), "figures": {}, "raws": {}, "stdout": stdout}

    monkeypatch.setattr(bench.ngspice, "run", fake_run)
    runner = object.__new__(bench.Bench)
    runner.folder, runner.started = tmp_path, 0.0
    stdout = "Doing analysis at TEMP = 27.000000\n"
    assert runner.run("loop", "deck")["stdout"] == stdout
    stdout = "Note: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(fit.FitError, match="transient operating point"):
        runner.run("loop", "deck")


@pytest.mark.parametrize("deck", ["response", "levels"])
def test_loop_decks_keep_the_default_solver_for_the_transistors(deck):
    def text(osdi):
        amplifier = decks.model(VDD, 0, {"rz": 0.0})
        if deck == "response":
            return decks.response("title", amplifier, 0.9, osdi=osdi)
        return decks.levels("title", amplifier, [0.3], osdi=osdi)

    assert ".option klu" not in text(None).lower()
    assert ".option klu" in text("putrail.osdi").lower()
    assert "cbreak probe inn 1m" in text(None)


def test_model_steps_with_rz_shorted(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert bench.OSDI.is_file(), f"{bench.OSDI} does not exist: run make model"
    deck = decks.step("Model step with Rz shorted", decks.model(VDD, 1, {"rz": 0.0}, follower=True, ramp=True),
                      VDD, 1, osdi=bench.OSDI)
    started = time.monotonic()
    result = bench.ngspice.run(deck, tmp_path, timeout=None)
    print(f"step run with Rz at 0 Ohm took {time.monotonic() - started:.1f} s")
    figures = bench.step_figures(result["raws"]["step.raw"][0], VDD, 1)
    assert figures["rising"] > 0.1e6 and figures["falling"] > 0.1e6

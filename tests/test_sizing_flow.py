"""Sizing flow tests on a behavioural two-stage amplifier."""

import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import flow, space  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                 reason="ngspice or PDK_ROOT missing")


def toy_problem():
    netlist = "putrail.spice"
    variables = (
        space.Variable("gm_in", 2.0, 8.0, True, ((netlist, ("XIN",), "gm", lambda g: g * 1e-6),), "uS"),
        space.Variable("gm_out", 40.0, 400.0, True, ((netlist, ("XOUT",), "gm", lambda g: g * 1e-6),), "uS"),
        space.Variable("cc", 2.0, 4.0, False, ((netlist, ("XCC",), "w", space.mim_side),
                                               (netlist, ("XCC",), "l", space.mim_side)), "pF"),
        space.Variable("rz", 6000.0, 15000.0, False, ((netlist, ("XRZ",), "l", space.poly_length),), "ohm"),
    )
    measured = {"idd_ua": (("tt", 0), ("tt", 1)), "ugf_khz": (("tt", 0), ("tt", 1), ("ss_hot", 1)),
                "pm_deg": (("tt", 0), ("tt", 1), ("ss_hot", 1))}

    # tighter than the amplifier's thresholds, so that sampling runs past its start
    thresholds = {"idd_ua": (0.02, True), "ugf_khz": (0.005, True), "pm_deg": (0.3, False)}
    limits = [
        {"name": "idd_slow", "figure": "slow_idd_ua", "base": "idd_ua", "mode": 0, "corners": ["tt"], "max": 8.0},
        {"name": "idd_fast", "figure": "fast_idd_ua", "base": "idd_ua", "mode": 1, "corners": ["tt"], "max": 40.0},
        {"name": "ugf_fast", "figure": "fast_ugf_khz", "base": "ugf_khz", "mode": 1, "corners": CORNERS,
         "min": 800.0},
        {"name": "pm_fast", "figure": "fast_pm_deg", "base": "pm_deg", "mode": 1, "corners": CORNERS, "min": 60.0},
        {"name": "pm_slow", "figure": "slow_pm_deg", "base": "pm_deg", "mode": 0, "corners": CORNERS, "min": 60.0},
    ]
    return {"name": "toy", "variables": variables, "outputs": space.outputs(measured, thresholds), "limits": limits,
            "netlists": CASES / "sizing_toy_netlist", "deck": flow.DECK, "corners": CORNERS, "modes": [0, 1]}


@needs_tools
def test_flow_sizes_the_toy_amplifier(tmp_path):
    result = flow.run(toy_problem(), cap=40, batch=8, jobs=3, seed=2, work=tmp_path / "work",
                      out=tmp_path / "records", candidates=3, maxiter=60, log=lambda text: print(text, flush=True))
    record = result["sampling"]
    winner = result["winner"]
    row = result["ranking"][0]
    print("winner", winner["values"], "worst", row["worst"])

    # sampling record
    assert record["samples"] <= 40 and record["failed"] == 0
    assert [r["samples"] for r in record["rounds"]][:2] == [20, 28]
    assert all(set(r["errors"]) == set(record["thresholds"]) for r in record["rounds"])
    assert result["models"]["tt_slow_idd_ua"]["cv_rmse"] < np.log1p(0.02)

    # winner meets every limit in the re-simulation, at least cost among the feasible
    assert len(result["candidates"]) == 3
    assert row["name"] == winner["name"] and row["feasible"]
    assert row["worst"]["ugf_fast"] >= 800.0 and row["worst"]["pm_slow"] >= 60.0
    assert set(winner["figures"]) == set(CORNERS)
    feasible = [r for r in result["ranking"] if r["feasible"]]
    assert row["cost"] == min(r["cost"] for r in feasible)

    # the cheapest design uses the smallest Miller capacitor, so gm_in can be small
    assert winner["values"]["cc"] < 2.5
    currents = winner["figures"]["tt"]["slow_idd_ua"] / 8.0 + winner["figures"]["tt"]["fast_idd_ua"] / 40.0
    credits = sum(float(flow.margin_credit(row["worst"][name], bound))
                  for name, bound in (("ugf_fast", 800.0), ("pm_fast", 60.0), ("pm_slow", 60.0)))
    assert winner["cost"] == pytest.approx(currents - credits)

    # record files
    stored = json.loads((tmp_path / "records" / "toy_adaptive_seed2.json").read_text())
    assert stored["winner"]["name"] == winner["name"]
    text = (tmp_path / "records" / "toy_adaptive_seed2.txt").read_text()
    print(text)
    assert "| ugf_fast |" in text and winner["name"] in text
    assert len(list((tmp_path / "work").glob("run_*"))) == 3 + 3 * record["samples"] + 3 * 8


@needs_tools
def test_broken_setup_stops_before_sampling(tmp_path):
    problem = toy_problem()
    problem["variables"] = problem["variables"][:1] + (
        space.Variable("gm_out", 40.0, 400.0, True, (("putrail.spice", ("XNONE",), "gm", lambda g: g),)),)
    with pytest.raises(Exception, match="no instance XNONE"):
        flow.run(problem, cap=20, jobs=3, work=tmp_path / "work", out=None, log=print)
    assert len(list((tmp_path / "work").glob("run_*"))) == 1


def fake_run(idle=5.0, operating=5.0, flip=False):
    frequency = np.logspace(0, 8, 321)
    gain = 1e4 / ((1 + 1j * frequency / 20.0) * (1 + 1j * frequency / 1e6))
    low = np.logspace(-3, 1, 41)
    low_gain = 1e5 / (1 + 1j * low / 2.0)
    sign = -1 if flip else 1
    loop = {"path": "loop.raw", "plotname": "AC Analysis", "names": ["frequency", "v(out)", "v(inn)"],
            "vectors": {"frequency": frequency, "v(out)": -sign * gain, "v(inn)": np.ones_like(gain)}}
    dc = {"path": "dcgain.raw", "plotname": "AC Analysis", "names": ["frequency", "v(out)", "v(inn)"],
          "vectors": {"frequency": low, "v(out)": -sign * low_gain, "v(inn)": np.ones_like(low_gain)}}
    return {"folder": "run_00009", "figures": {"idd_ua": idle, "idd_op_ua": operating},
            "raws": {"loop.raw": [loop], "dcgain.raw": [dc]}}


def test_measure_reads_the_sizing_figures():
    figures = flow.measure(fake_run())
    crossing = brentq(lambda f: abs(1e4 / ((1 + 1j * f / 20.0) * (1 + 1j * f / 1e6))) - 1.0, 1e3, 1e7)
    margin = 180.0 - np.degrees(np.arctan(crossing / 20.0) + np.arctan(crossing / 1e6))
    print(figures, f"expected UGF {crossing / 1e3:.3f} kHz, PM {margin:.3f} deg")
    assert figures["idd_ua"] == 5.0
    assert figures["a0_db"] == pytest.approx(100.0, abs=0.05)
    assert figures["ugf_khz"] == pytest.approx(crossing / 1e3, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)


def test_measure_refuses_a_state_other_than_power_up():
    with pytest.raises(flow.MeasureError, match="run_00009.*5 uA after power-up but 6"):
        flow.measure(fake_run(idle=5.0, operating=6.0))
    with pytest.raises(flow.MeasureError, match="supply current"):
        flow.measure(fake_run(idle=-5.0, operating=-5.0))
    with pytest.raises(Exception, match="not positive"):
        flow.measure(fake_run(flip=True))


def test_amplifier_problem_and_deck_markers():
    problem = flow.amplifier()
    assert len(problem["variables"]) == 9 and len(problem["outputs"]) == 18 and len(problem["limits"]) == 8
    template = flow.DECK.read_text()
    print(template.splitlines()[0])
    assert template.startswith("* PutRailBuffer sizing bench")
    for marker in ("@HEADER@", "@NETLISTS@", "@MODE@"):
        assert template.count(marker) == 1
    assert "Xamp inp inn out mode ibias vdd 0 putrail" in template


def test_margin_credit_grows_to_its_cap():
    print("margin credit at 0.9, 1.05, 1.15 and 1.5 times the limit")
    credits = flow.margin_credit(np.array([90.0, 105.0, 115.0, 150.0]), 100.0)
    assert credits == pytest.approx([0.0, 0.05 * space.MARGIN_WEIGHT, space.MARGIN_CAP * space.MARGIN_WEIGHT,
                                     space.MARGIN_CAP * space.MARGIN_WEIGHT])

"""Netlist edit and sizing space tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import netedit, space  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sizing_netedit"


def instance(folder, name, file="putrail_input.spice"):
    for line in (Path(folder) / file).read_text().splitlines():
        if line.split()[:1] == [name]:
            return dict(token.split("=", 1) for token in line.split() if "=" in token)
    raise AssertionError(f"{name} not found")


def test_width_edit_recomputes_junctions(tmp_path):
    names = netedit.copy_netlists(CASES, tmp_path)
    assert names == ["putrail_input.spice", "putrail_output.spice"]
    netedit.apply(tmp_path, [("putrail_input.spice", ["XMIN1", "XMIN2"], "w", 12)])
    text = (tmp_path / "putrail_input.spice").read_text()
    print(text)
    single, fingered = instance(tmp_path, "XMIN1"), instance(tmp_path, "XMIN2")

    # one finger: ad = as = 12 * 0.29, pd = ps = 2 * (12 + 0.29)
    assert single == {"w": "12", "l": "0.25", "ad": "3.48", "as": "3.48", "pd": "24.58", "ps": "24.58"}

    # six fingers of the 2 um finger: three drains, four sources
    assert {key: float(value) for key, value in fingered.items()} == pytest.approx(
        {"W": 12, "L": 0.25, "nf": 6, "ad": 1.74, "as": 2.32, "pd": 13.74, "ps": 18.32})
    assert "$ fingered" in text
    assert "+" not in text.split("XMIN1")[1].split("XMIN2")[0]
    assert instance(tmp_path, "XMTAIL")["w"] == "16"
    assert (CASES / "putrail_input.spice").read_text().count("w=4") == 1


def test_width_edit_rounds_to_whole_fingers():
    lines = ["XM1 a b c d sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2"]
    for width, fingers in ((11.0, 6), (10.9, 5), (0.3, 1), (2.0, 1)):
        found = dict(token.split("=", 1) for token in netedit.set_parameter(lines, ["XM1"], "w", width)[0].split()
                     if "=" in token)
        print(width, found)
        assert (int(found["nf"]), float(found["w"])) == (fingers, 2.0 * fingers)


def test_amplifier_edits_keep_finger_widths(tmp_path):
    product = Path(__file__).resolve().parents[1] / "netlist"
    netedit.copy_netlists(product, tmp_path)
    before = {}
    for corner in (0.0, 1.0):
        edits = space.edits(space.VARIABLES, np.full(len(space.VARIABLES), corner))
        netedit.apply(tmp_path, edits)
        for file, instances, param, _ in edits:
            for name in instances:
                found = {key.lower(): value for key, value in instance(tmp_path, name, file).items()}
                if param != "w" or "nf" not in found:
                    continue
                finger = float(found["w"]) / int(found["nf"])
                print(f"{name}: w {found['w']} in {found['nf']} fingers of {finger:.4g} um")
                assert finger == pytest.approx(before.setdefault(name, finger), rel=1e-6)


def test_other_parameters_leave_junctions_alone(tmp_path):
    netedit.copy_netlists(CASES, tmp_path)
    netedit.apply(tmp_path, [("putrail_output.spice", ["XCC"], "w", space.mim_side(3.0)),
                             ("putrail_output.spice", ["xrz"], "l", space.poly_length(9945.0)),
                             ("putrail_input.spice", ["XMIN1"], "l", 0.5)])
    cap, resistor = instance(tmp_path, "XCC", "putrail_output.spice"), instance(tmp_path, "XRZ", "putrail_output.spice")
    print(cap, resistor)
    assert float(cap["w"]) == pytest.approx(38.7298, rel=1e-5) and cap["l"] == "30"
    assert float(resistor["l"]) == pytest.approx(20.0, abs=0.01)
    assert instance(tmp_path, "XMIN1")["ad"] == "1.16"


def test_unknown_instance_or_file_fails(tmp_path):
    netedit.copy_netlists(CASES, tmp_path)
    with pytest.raises(netedit.EditError, match="putrail_input.spice: no instance XMIN3"):
        netedit.apply(tmp_path, [("putrail_input.spice", ["XMIN1", "XMIN3"], "w", 12)])
    with pytest.raises(netedit.EditError, match="putrail_bias.spice: netlist not found"):
        netedit.apply(tmp_path, [("putrail_bias.spice", ["XMB"], "w", 12)])
    with pytest.raises(netedit.EditError, match="no \\*.spice"):
        netedit.copy_netlists(tmp_path / "empty", tmp_path / "copy")


def test_duplicate_instance_fails():
    lines = ["XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1", "XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
    with pytest.raises(netedit.EditError, match="twice"):
        netedit.set_parameter(lines, ["XM1"], "w", 2)


def test_variables_map_unit_cube_to_values():
    linear = space.Variable("rz", 6000.0, 15000.0, False, ())
    logarithmic = space.Variable("w", 10.0, 1000.0, True, ())
    print([linear.value(c) for c in (0, 0.5, 1)], [logarithmic.value(c) for c in (0, 0.5, 1)])
    assert [linear.value(c) for c in (0, 0.5, 1)] == pytest.approx([6000.0, 10500.0, 15000.0])
    assert [logarithmic.value(c) for c in (0, 0.5, 1)] == pytest.approx([10.0, 100.0, 1000.0])


def test_amplifier_table_is_consistent():
    names = [variable.name for variable in space.VARIABLES]
    assert names == ["input_w", "input_l", "fold_w", "output_w", "cc", "rz", "tail_ratio", "branch_ratio",
                     "classab_ratio"]
    rz = next(v for v in space.VARIABLES if v.name == "rz")
    assert (rz.low, rz.high) == (6000.0, 15000.0)
    blocks = {"putrail_bias.spice", "putrail_input.spice", "putrail_summing.spice", "putrail_classab.spice",
              "putrail_output.spice"}
    # MOS sizes lie between the kit's least width and length and the widest device
    # (the current switch at twice the pair), the MIM sides and the poly length
    # between the conversions of their own ranges
    widest = 2.0 * next(v for v in space.VARIABLES if v.name == "input_w").high
    ranges = {"w": (0.42, widest), "l": (0.15, 8.0), "XCCP": (space.mim_side(1.5), space.mim_side(4.0)),
              "XRZ": (space.poly_length(6000.0), space.poly_length(15000.0))}
    for corner in (0.0, 1.0):
        for file, instances, param, value in space.edits(space.VARIABLES, np.full(len(names), corner)):
            assert file in blocks and instances and param in ("w", "l")
            low, high = ranges[instances[0]] if instances[0] in ranges else ranges[param]
            print(f"{instances[0]} {param} = {value:.4g} within {low:.4g} to {high:.4g}")
            assert low - 1e-9 <= value <= high + 1e-9, (file, instances, param, value)


def test_outputs_thresholds_and_limits():
    outputs = {output.name: output for output in space.outputs()}
    print(sorted(outputs))
    assert len(outputs) == 18
    assert outputs["tt_fast_ugf_khz"].model_threshold() == pytest.approx(np.log(1.03))
    assert outputs["ss_hot_slow_a0_db"].model_threshold() == 1.0
    assert outputs["ff_hot_fast_pm_deg"].threshold == 2.0
    assert outputs["tt_slow_idd_ua"].figure_value(outputs["tt_slow_idd_ua"].model(7.5)) == pytest.approx(7.5)
    limits = {limit["name"]: limit for limit in space.limits()}
    print(limits)
    assert limits["idd_slow"] == {"name": "idd_slow", "figure": "slow_idd_ua", "base": "idd_ua", "mode": 0,
                                  "corners": ["tt"], "max": 8.0}
    assert limits["ugf_fast"]["min"] == 800.0 and len(limits["ugf_fast"]["corners"]) == 4
    assert sorted(limits) == ["gain_fast", "gain_slow", "idd_fast", "idd_slow", "pm_fast", "pm_slow",
                              "ugf_fast", "ugf_slow"]


def test_expressions_resolve_at_the_defaults():
    lines = [".subckt tail ps vbp vdd ftail=20",
             "XMPT ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*ftail} l=4 nf={ftail} ad=1 as=1 pd=1 ps=1",
             ".ends tail"]
    edited = netedit.set_parameter(lines, ["XMPT"], "w", 100.0)
    assert "nf=25" in edited[1] and "w=100" in edited[1]
    assert netedit.defaults(lines) == {"ftail": "20"}


def test_unresolved_expression_fails():
    lines = [".subckt tail ps vbp vdd ftail=20",
             "XMPT ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*fwide} l=4 nf=20",
             ".ends tail"]
    with pytest.raises(netedit.EditError):
        netedit.set_parameter(lines, ["XMPT"], "w", 100.0)

"""Datasheet plot generator tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_crossing(gain, first, second):
    # Solve |L| = 1 by bisection in log frequency
    low, high = np.log10(first), np.log10(second * 100)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_pole(10 ** middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    frequency = 10 ** low
    return frequency, 180 + np.degrees(np.angle(two_pole(frequency, gain, first, second)))


def broken_loop(loop):
    # The bench drives inn with 1 and reads out = -L
    inn = np.ones_like(loop)
    return inn, -loop


@pytest.mark.parametrize("second", [3e5, 1.2e6])
def test_unity_crossing_of_a_two_pole_loop(second):
    frequency = np.logspace(0, 9, 451)
    loop = two_pole(frequency, 1e5, 3.0, second)
    ugf, margin = plots.unity_crossing(frequency, *plots.loop_response(frequency, *broken_loop(loop)))
    expected_ugf, expected_margin = exact_crossing(1e5, 3.0, second)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_flipped_sign_moves_the_margin():
    frequency = np.logspace(0, 9, 451)
    loop = two_pole(frequency, 1e5, 3.0, 1.2e6)
    inn, out = broken_loop(loop)
    _, margin = plots.unity_crossing(frequency, *plots.loop_response(frequency, inn, out))
    _, flipped = plots.unity_crossing(frequency, *plots.loop_response(frequency, inn, -out))
    assert abs(abs(margin - flipped) - 180) < 1


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    loop = two_pole(frequency, 1e5, 3.0, 1e6)
    with pytest.raises(plots.RunError):
        plots.unity_crossing(frequency, *plots.loop_response(frequency, *broken_loop(loop)))


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_settling_of_an_exponential(tau):
    time = np.linspace(0, 20e-6, 20001)
    voltage = 1.5 * (1 - np.exp(-time / tau))
    settle = plots.settling_time(time, voltage, 0.0, 20e-6, 1.5e-3)
    assert settle == pytest.approx(tau * np.log(1000), rel=0.01)


def test_settling_of_a_falling_edge_counts_from_the_start():
    time = np.linspace(0, 40e-6, 40001)
    voltage = np.where(time < 10e-6, 1.65, 0.15 + 1.5 * np.exp(-(time - 10e-6) / 1e-6))
    settle = plots.settling_time(time, voltage, 10e-6, 40e-6, 1.5e-3)
    assert settle == pytest.approx(1e-6 * np.log(1000), rel=0.01)


def test_unsettled_edge_fails():
    time = np.linspace(0, 2e-6, 2001)
    voltage = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(plots.RunError):
        plots.settling_time(time, voltage, 0.0, 2e-6, 1e-3)


def margin_rows(margins):
    return [{"row": "pm", "where": f"{corner} mode={mode}", "value": str(value), "unit": "deg",
             "netlist": "configured"} for (corner, mode), value in margins.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_corner_in_both_orders(order):
    margins = {("tt", 0): 69.1, ("ss_cold", 0): 65.8, ("ss_hot", 0): 67.0, ("ff_hot", 0): 76.3,
               ("tt", 1): 76.5, ("ss_cold", 1): 75.2, ("ss_hot", 1): 75.9, ("ff_hot", 1): 74.9}
    rows = margin_rows(margins)[::order]
    assert plots.least_margin_corner(rows, 0) == "ss_cold"
    assert plots.least_margin_corner(rows, 1) == "ff_hot"


def test_least_margin_corner_needs_every_corner():
    rows = margin_rows({("tt", 0): 69.1, ("ss_cold", 0): 65.8, ("ss_hot", 0): 67.0})
    with pytest.raises(plots.RunError):
        plots.least_margin_corner(rows, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_in_both_orders(order):
    rows = [{"row": "slew_rise", "where": f"{corner} mode=0", "value": str(value), "unit": "V/us",
             "netlist": "configured"}
            for corner, value in (("tt", 0.11), ("ss_cold", 0.08), ("ss_hot", 0.09), ("ff_hot", 0.15))][::order]
    line = plots.characteristics(rows)[("slew_rise", 0)]
    assert (line["least"], line["least_at"]) == (0.08, "ss_cold")
    assert (line["greatest"], line["greatest_at"]) == (0.15, "ff_hot")
    assert line["typical"] == 0.11


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.RunError):
        plots.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("these,are,not\nthe,right,columns\n")
    with pytest.raises(plots.RunError):
        plots.read_values(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "loop.raw").write_bytes(b"Title: loop\nPlotname: AC Analysis\nBinary:\n\x00\x01")
    with pytest.raises(plots.raw.RawFileError):
        plots.vectors(tmp_path, "loop.raw", "inn", "out")


def test_missing_figure_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = 0.5\n")
    assert plots.printed_figure(log, "vos_mv") == 0.5
    with pytest.raises(plots.RunError):
        plots.printed_figure(log, "idd_ua")
    with pytest.raises(plots.RunError):
        plots.printed_figure(tmp_path / "absent.log", "vos_mv")


def test_sampled_row_reads_its_mode():
    rows = [{"row": "offset_sigma", "where": "tt mode=1, sigma of 30 samples", "value": "1.06", "unit": "mV",
             "netlist": "configured"}]
    assert plots.characteristics(rows)[("offset_sigma", 1)]["typical"] == 1.06


def test_netlists_are_told_apart(tmp_path):
    for name, header in (("tt_mode_0", "* putrail, extracted by Magic"), ("tt_mode_1", "* putrail, schematic")):
        folder = tmp_path / "spec" / "loop" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench loop\n{header}\n")
    assert plots.netlists(tmp_path) == {"extracted": 1, "schematic": 1}
    with pytest.raises(plots.RunError):
        plots.netlists(tmp_path / "absent")


def test_garbled_figure_fails():
    rows = [{"row": "pm", "where": "tt mode=0", "value": "nan?", "unit": "deg", "netlist": "configured"}]
    with pytest.raises(plots.RunError):
        plots.characteristics(rows)

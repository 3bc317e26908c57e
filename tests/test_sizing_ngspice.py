"""ngspice runner tests on an RC deck."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import ngspice, raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RC = (CASES / "sizing_rc.spice").read_text()
CORNER_FREQUENCY_KHZ = 1 / (2 * math.pi * 10e3 * 1e-9) / 1e3
RISE_US = 10e3 * 1e-9 * math.log(9) * 1e6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_rc_deck_figures_and_raw_files(tmp_path):
    result = ngspice.run(RC, tmp_path / "run_00001", figures=("f3db_khz", "rise_us"), raws=("rc_ac.raw",))
    figures = result["figures"]
    print(f"f3db {figures['f3db_khz']:.4f} kHz against {CORNER_FREQUENCY_KHZ:.4f},"
          f" rise {figures['rise_us']:.4f} us against {RISE_US:.4f}")
    assert figures["f3db_khz"] == pytest.approx(CORNER_FREQUENCY_KHZ, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(RISE_US, rel=1e-2)

    # binary complex AC and ascii real transient
    ac = result["raws"]["rc_ac.raw"][0]
    frequency, out = raw.vector(ac, "frequency"), raw.vector(ac, "v(out)")
    expected = 1 / (1 + 1j * frequency / (CORNER_FREQUENCY_KHZ * 1e3))
    assert np.max(np.abs(out - expected)) < 1e-6
    tran = result["raws"]["rc_tran.raw"][0]
    assert tran["plotname"].startswith("Transient")
    time, settled = raw.vector(tran, "time"), raw.vector(tran, "v(out)")
    late = time > 1e-6 + 50e-6
    assert np.all(np.abs(settled[late] - 1.0) < 1e-2)


def test_run_folder_holds_deck_spiceinit_and_logs(tmp_path):
    deck = RC.replace("set num_threads=1\n", "")
    folder = tmp_path / "run_00002"
    ngspice.run(deck, folder, figures=("f3db_khz",))
    init = (folder / ".spiceinit").read_text()
    print(init)
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
    assert "set num_threads=1" in (folder / "deck.spice").read_text()
    assert "Compatibility modes selected: hs a" in (folder / "stdout.txt").read_text()


def test_deck_that_prints_no_figure_fails(tmp_path):
    deck = (CASES / "sizing_rc_nofigure.spice").read_text()
    folder = tmp_path / "run_00003"
    with pytest.raises(ngspice.NgspiceError, match="run_00003.*no figure f3db_khz") as caught:
        ngspice.run(deck, folder, figures=("f3db_khz",))
    print(caught.value)


def test_ngspice_error_and_exit_code_fail(tmp_path):
    missing_node = RC.replace("print f3db_khz", "print v(nowhere)\nprint f3db_khz")
    with pytest.raises(ngspice.NgspiceError, match="run_a.*not available"):
        ngspice.run(missing_node, tmp_path / "run_a", figures=("f3db_khz",))
    bad_model = RC.replace("C1 out 0 {c}", "X1 out 0 nosuchcell")
    with pytest.raises(ngspice.NgspiceError, match="run_b.*(exited|unknown subckt)") as caught:
        ngspice.run(bad_model, tmp_path / "run_b", figures=("f3db_khz",))
    print(caught.value)


def test_deck_without_control_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no .control"):
        ngspice.run("* empty\nR1 a 0 1k\n.end\n", tmp_path / "run_c")


def test_timeout_is_an_error(tmp_path):
    slow = RC.replace("tran 0.5u 60u", "tran 1p 10").replace("rise_us", "never_us")
    with pytest.raises(ngspice.NgspiceError, match="did not finish within 1 s"):
        ngspice.run(slow, tmp_path / "run_d", figures=("never_us",), timeout=1)


def test_figure_parsing():
    text = "f3db_khz = 1.591549e+01\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nx = 2\n"
    assert ngspice.parse_figures(text) == {"f3db_khz": pytest.approx(15.91549), "x": 2.0}
    with pytest.raises(ngspice.NgspiceError, match="printed twice"):
        ngspice.parse_figures("a = 1\na = 2\n")
    with pytest.raises(ngspice.NgspiceError, match="nan"):
        ngspice.parse_figures("a = nan\n")


def test_many_runs_keep_order_and_return_failures(tmp_path):
    tasks = [{"deck": RC.replace("r=10k", f"r={resistance}k"), "folder": tmp_path / f"run_{i:05d}",
              "figures": ("f3db_khz",)} for i, resistance in enumerate((5, 10, 20))]
    tasks.append({"deck": (CASES / "sizing_rc_nofigure.spice").read_text(), "folder": tmp_path / "run_00003",
                  "figures": ("f3db_khz",)})
    results = ngspice.run_many(tasks, jobs=3)
    corners = [result["figures"]["f3db_khz"] for result in results[:3]]
    print("corner frequencies, kHz:", corners)
    assert corners == pytest.approx([2 * CORNER_FREQUENCY_KHZ, CORNER_FREQUENCY_KHZ, CORNER_FREQUENCY_KHZ / 2],
                                    rel=1e-3)
    assert isinstance(results[3], ngspice.NgspiceError)
    assert len({result["folder"] for result in results[:3]}) == 3

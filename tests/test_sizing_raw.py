"""Raw file reader tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import raw  # noqa: E402


def header(plotname, flags, names, points, scale):
    lines = ["Title: * sizing raw test", "Date: Fri Dec 25 09:32:47  2026", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'frequency' if i == 0 and scale == 'frequency' else 'voltage'}"
              for i, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary_plot(plotname, names, table, complex_values):
    flags = "complex" if complex_values else "real"
    scale = "frequency" if complex_values else "time"
    data = np.asarray(table, dtype="<c16" if complex_values else "<f8")
    return header(plotname, flags, names, len(table), scale).encode() + b"Binary:\n" + data.tobytes()


def ascii_plot(plotname, names, table, complex_values):
    flags = "complex" if complex_values else "real"
    text = header(plotname, flags, names, len(table), "frequency" if complex_values else "time") + "Values:\n"
    for index, row in enumerate(table):
        cells = [f"{v.real:.15e},{v.imag:.15e}" if complex_values else f"{v:.15e}" for v in row]
        text += f" {index}\t{cells[0]}\n" + "".join(f"\t{cell}\n" for cell in cells[1:]) + "\n"
    return text.encode()


TIME = np.linspace(0, 1e-6, 7)
REAL = np.column_stack([TIME, np.sin(1e6 * TIME), 1.0 + TIME * 1e6])
FREQUENCY = np.logspace(3, 6, 4)
COMPLEX = np.column_stack([FREQUENCY + 0j, 1 / (1 + 1j * FREQUENCY / 1e5)])


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_real_and_complex_plots(tmp_path, writer):
    path = tmp_path / "two.raw"
    path.write_bytes(writer("Transient Analysis", ["time", "v(a)", "v(b)"], REAL, False)
                     + writer("AC Analysis", ["frequency", "v(out)"], COMPLEX, True))
    plots = raw.read(path)
    print([(p["plotname"], p["names"]) for p in plots])
    assert [p["plotname"] for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert np.allclose(raw.vector(plots[0], "V(B)"), REAL[:, 2], rtol=1e-14)
    assert np.allclose(raw.vector(plots[1], "v(out)"), COMPLEX[:, 1], rtol=1e-14)
    assert raw.vector(plots[1], "frequency").dtype == float
    assert raw.plot(path, "ac")["names"] == ["frequency", "v(out)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="nothing.raw"):
        raw.read(tmp_path / "nothing.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawFileError, match="empty.raw.*empty"):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_truncated_data_fails(tmp_path, writer):
    whole = writer("AC Analysis", ["frequency", "v(out)"], COMPLEX, True)
    (tmp_path / "cut.raw").write_bytes(whole[:-20])
    with pytest.raises(raw.RawFileError, match="cut.raw.*truncated"):
        raw.read(tmp_path / "cut.raw")


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_variable_count_mismatch_fails(tmp_path, writer):
    text = writer("Transient Analysis", ["time", "v(a)", "v(b)"], REAL, False)
    (tmp_path / "count.raw").write_bytes(text.replace(b"No. Variables: 3", b"No. Variables: 2"))
    with pytest.raises(raw.RawFileError, match="count.raw.*(2 variables|bad)"):
        raw.read(tmp_path / "count.raw")


def test_point_count_too_small_fails(tmp_path):
    text = binary_plot("Transient Analysis", ["time", "v(a)", "v(b)"], REAL, False)
    (tmp_path / "points.raw").write_bytes(text.replace(b"No. Points: 7", b"No. Points: 6"))
    with pytest.raises(raw.RawFileError, match="points.raw.*after the data"):
        raw.read(tmp_path / "points.raw")


@pytest.mark.parametrize("garbage", [
    b"this is not a raw file\n",
    b"Title: x\nPlotname: AC\nFlags: complex\nNo. Variables: two\nNo. Points: 1\nVariables:\n\t0\tf\tf\nBinary:\n",
    b"Title: x\nPlotname: AC\nFlags: sideways\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tf\tf\nBinary:\n" + bytes(8),
    b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tt\ttime\nValues:\n 0\t1.0\n",
    b"Title: x\nPlotname: T\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tt\ttime\nValues:\n 0\tabc\n",
])
def test_garbled_file_fails(tmp_path, garbage):
    (tmp_path / "garbled.raw").write_bytes(garbage)
    with pytest.raises(raw.RawFileError, match="garbled.raw") as caught:
        raw.read(tmp_path / "garbled.raw")
    print(caught.value)


def test_missing_vector_names_the_file(tmp_path):
    path = tmp_path / "one.raw"
    path.write_bytes(binary_plot("AC Analysis", ["frequency", "v(out)"], COMPLEX, True))
    with pytest.raises(raw.RawFileError, match="one.raw.*v\\(inn\\)"):
        raw.vector(raw.read(path)[0], "v(inn)")

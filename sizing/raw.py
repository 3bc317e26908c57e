"""ngspice raw file reader."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return every plot of a raw file as a dict with 'plotname', 'flags',
    'names' and 'vectors' (name -> numpy array, complex for complex plots)."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        position = _skip_blank(data, position)
    return plots


def plot(path, plotname=None):
    """Return one plot: the first, or the first whose name starts with plotname."""
    plots = read(path)
    if plotname is None:
        return plots[0]
    for candidate in plots:
        if candidate["plotname"].lower().startswith(plotname.lower()):
            return candidate
    found = ", ".join(p["plotname"] for p in plots)
    raise RawFileError(f"{path}: no plot named {plotname!r} (found {found})")


def vector(plot, name):
    """Return a named vector of a plot, matching the name without case."""
    for key, values in plot["vectors"].items():
        if key.lower() == name.lower():
            return values
    raise RawFileError(f"{plot['path']}: plot {plot['plotname']!r} has no vector {name!r}"
                       f" (found {', '.join(plot['names'])})")


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _read_plot(path, data, start):
    # read the header up to the data marker
    binary_at = data.find(b"Binary:\n", start)
    ascii_at = data.find(b"Values:\n", start)
    markers = [at for at in (binary_at, ascii_at) if at >= 0]
    if not markers:
        raise RawFileError(f"{path}: no 'Binary:' or 'Values:' line after byte {start}")
    marker = min(markers)
    binary = marker == binary_at
    header = data[start:marker].decode("latin-1").splitlines()
    body = marker + len(b"Binary:\n" if binary else b"Values:\n")

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line[:1] in (" ", "\t") and line.strip():
            names.append(_variable(path, line, len(names)))
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise RawFileError(f"{path}: bad header line {line!r}")
            continue
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        fields[key] = value.strip()

    if not header or not header[0].lower().startswith("title:"):
        raise RawFileError(f"{path}: plot at byte {start} does not begin with 'Title:'")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count in header") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: header gives {count} variables and {points} points")
    if len(names) != count:
        raise RawFileError(f"{path}: header says {count} variables, lists {len(names)}")

    flags = fields["flags"].lower().split()
    complex_values = "complex" in flags
    if not complex_values and "real" not in flags:
        raise RawFileError(f"{path}: flags {fields['flags']!r} are neither real nor complex")

    if binary:
        table, end = _binary_values(path, data, body, count, points, complex_values)
    else:
        table, end = _ascii_values(path, data, body, count, points, complex_values)

    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if complex_values:
        # make the scale real, since ngspice writes it as complex
        vectors[names[0]] = vectors[names[0]].real.copy()
    return {"path": str(path), "title": fields.get("title", ""),
            "plotname": fields["plotname"], "flags": flags,
            "names": names, "vectors": vectors}, end


def _variable(path, line, index):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawFileError(f"{path}: bad variable line {line.strip()!r} (expected index {index})")
    return parts[1]


def _binary_values(path, data, body, count, points, complex_values):
    dtype = np.dtype("<c16") if complex_values else np.dtype("<f8")
    size = points * count * dtype.itemsize
    if len(data) - body < size:
        raise RawFileError(f"{path}: data section truncated ({len(data) - body} bytes,"
                           f" {size} needed for {points} points of {count} variables)")
    table = np.frombuffer(data, dtype=dtype, count=points * count, offset=body)
    end = body + size
    rest = _skip_blank(data, end)
    if rest < len(data) and not data.startswith(b"Title:", rest):
        raise RawFileError(f"{path}: {len(data) - end} bytes after the data section"
                           " (variable or point count wrong)")
    return table.reshape(points, count).copy(), end


def _ascii_values(path, data, body, count, points, complex_values):
    text = data[body:].decode("latin-1")
    lines = text.splitlines(keepends=True)
    values = []
    consumed = 0
    line_number = 0
    for line in lines:
        if line.startswith("Title:"):
            break
        consumed += len(line)
        line_number += 1
        parts = line.split()
        if not parts:
            continue
        if not line.endswith("\n"):
            raise RawFileError(f"{path}: data section truncated in its last line {line.strip()!r}")
        if len(values) % count == 0:
            if len(parts) != 2 or parts[0] != str(len(values) // count):
                raise RawFileError(f"{path}: bad data line {line.strip()!r}"
                                   f" (expected point {len(values) // count})")
            parts = parts[1:]
        elif len(parts) != 1:
            raise RawFileError(f"{path}: bad data line {line.strip()!r}")
        values.append(_ascii_number(path, parts[0], complex_values))
        if len(values) > points * count:
            raise RawFileError(f"{path}: more data than {points} points of {count} variables")
    if len(values) != points * count:
        raise RawFileError(f"{path}: data section truncated ({len(values)} values,"
                           f" {points * count} expected)")
    dtype = complex if complex_values else float
    table = np.array(values, dtype=dtype).reshape(points, count)
    return table, body + consumed


def _ascii_number(path, token, complex_values):
    try:
        if complex_values:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: bad number {token!r}") from None

"""Netlist copies with edited device parameters."""

import math
import re
import shutil
from pathlib import Path

DIFFUSION = 0.29
TOKEN = re.compile(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+")


class EditError(ValueError):
    pass


def copy_netlists(source, folder):
    """Copy every *.spice file of source into folder and return their names."""
    files = sorted(Path(source).glob("*.spice"))
    if not files:
        raise EditError(f"{source}: no *.spice netlists to copy")
    Path(folder).mkdir(parents=True, exist_ok=True)
    for path in files:
        shutil.copyfile(path, Path(folder) / path.name)
    return [path.name for path in files]


def apply(folder, edits):
    """Apply (file, [instances], param, value) edits to the copies in folder."""
    by_file = {}
    for name, instances, param, value in edits:
        by_file.setdefault(name, []).append((instances, param, value))
    for name, changes in by_file.items():
        path = Path(folder) / name
        if not path.is_file():
            raise EditError(f"{path}: netlist not found")
        lines = path.read_text().splitlines()
        for instances, param, value in changes:
            lines = set_parameter(lines, instances, param, value, where=path)
        path.write_text("\n".join(lines) + "\n")


def set_parameter(lines, instances, param, value, where="netlist"):
    """Set param=value on each named instance. Continued lines are joined
    into one. A MOS written with nf keeps its finger width under a w edit,
    which is rounded to whole fingers, so matched devices and ratio partners
    stay drawn alike. A MOS whose w or nf changes gets new junction areas."""
    lines = list(lines)
    values = defaults(lines)
    for instance in instances:
        start, end = _find(lines, instance, where)
        text = " ".join([lines[start]] + [line.strip()[1:] for line in lines[start + 1:end]])
        body, comment = (re.split(r"\s(?=[$;])", text, maxsplit=1) + [""])[:2]
        tokens = _resolve(_tokens(body), values, instance, where)
        model = [token for token in tokens if "=" not in token][-1]
        if param.lower() == "w" and "fet" in model.lower() and _get(tokens, "nf") is not None:
            tokens = _whole_fingers(tokens, value, instance, where)
        else:
            tokens = _set(tokens, param, _number(value))
        if param.lower() in ("w", "nf") and "fet" in model.lower():
            tokens = _junctions(tokens, instance, where)
        lines[start:end] = [" ".join(tokens + ([comment] if comment else []))]
    return lines


def _tokens(text):
    """Split a netlist line into words and name=value pairs."""
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def defaults(lines):
    """Return the parameter defaults of the subcircuit that the lines hold."""
    values = {}
    inside = False
    for line in lines:
        words = line.strip()
        if words.lower().startswith(".subckt"):
            inside = True
        elif not (inside and words.startswith("+")):
            if inside:
                break
            continue
        for token in _tokens(words.lstrip("+")):
            key, equals, value = token.partition("=")
            if equals:
                values[key.lower()] = value
    return values


def _resolve(tokens, values, instance, where):
    """Replace each {expression} value by its number at the subcircuit's defaults.

    The sizing flow sizes the amplifier that the defaults describe, so a
    device written in the defaults' terms is edited as its default device."""
    resolved = []
    for token in tokens:
        key, equals, value = token.partition("=")
        if equals and value.startswith("{") and value.endswith("}"):
            expression = value[1:-1]
            names = set(re.findall(r"[A-Za-z_]\w*", expression))
            missing = names - set(values)
            if missing or not re.fullmatch(r"[\w.+\-*/() ]+", expression):
                raise EditError(f"{where}: {instance} has {token}, which the defaults do not resolve")
            number = eval(expression, {"__builtins__": {}}, {name: float(values[name]) for name in names})
            token = f"{key}={_number(number)}"
        resolved.append(token)
    return resolved


def _find(lines, instance, where):
    found = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if found is not None:
                raise EditError(f"{where}: instance {instance} appears twice")
            found = index
    if found is None:
        raise EditError(f"{where}: no instance {instance}")

    # extend over '+' continuation lines
    end = found + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    return found, end


def _set(tokens, param, text):
    for index, token in enumerate(tokens):
        key, equals, _ = token.partition("=")
        if equals and key.lower() == param.lower():
            tokens[index] = f"{key}={text}"
            return tokens
    return tokens + [f"{param}={text}"]


def _get(tokens, param):
    for token in tokens:
        key, equals, value = token.partition("=")
        if equals and key.lower() == param.lower():
            return value
    return None


def _whole_fingers(tokens, width, instance, where):
    try:
        finger = float(_get(tokens, "w")) / int(float(_get(tokens, "nf")))
    except (TypeError, ValueError, ZeroDivisionError):
        raise EditError(f"{where}: {instance} needs numeric w and nf to keep its finger width") from None
    fingers = max(1, math.floor(float(width) / finger + 0.5))
    tokens = _set(tokens, "nf", str(fingers))
    return _set(tokens, "w", _number(fingers * finger))


def _junctions(tokens, instance, where):
    """ad, as, pd and ps of w total width over nf fingers, with the kit's
    0.29 um diffusion and the finger sharing of the kit's xschem symbols."""
    try:
        width = float(_get(tokens, "w"))
        fingers = int(float(_get(tokens, "nf") or 1))
    except (TypeError, ValueError):
        raise EditError(f"{where}: {instance} needs numeric w and nf to set its junctions") from None
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    for key, number in (("ad", drains * finger * DIFFUSION), ("as", sources * finger * DIFFUSION),
                        ("pd", 2 * drains * (finger + DIFFUSION)), ("ps", 2 * sources * (finger + DIFFUSION))):
        tokens = _set(tokens, key, _number(number))
    return tokens


def _number(value):
    return f"{value:.6g}" if isinstance(value, (int, float)) else str(value)

"""Miller capacitors of the extracted netlist."""

import re

from .fit import FitError

MIM = "sky130_fd_pr__cap_mim_m3_1"
VALUE = re.compile(r"^([0-9.eE+-]+)([a-z]*)$")
SCALES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
          ("k", 1e3), ("g", 1e9), ("t", 1e12))


def number(text):
    """A SPICE number with its scale suffix."""
    match = VALUE.match(text.strip().lower())
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise FitError(f"bad number {text!r}") from None
    suffix = match.group(2)
    return value * next((scale for prefix, scale in SCALES if suffix.startswith(prefix)), 1.0)


def miller_capacitors(text):
    """MIM devices as (nodes, width, length), and the wiring capacitance
    that the extraction adds between the nodes of any of them, in F."""
    devices = []
    wiring = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or line[:1] in ("*", "+", "."):
            continue
        name = words[0].lower()

        # MIM instances, one a finger of any width
        if name.startswith("x") and MIM in words:
            at = words.index(MIM)
            if at != 3:
                raise FitError(f"MIM line with {at - 1} nodes: {line.strip()!r}")
            settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise FitError(f"MIM line without w and l: {line.strip()!r}")
            if "m" in settings and number(settings["m"]) != 1:
                raise FitError(f"MIM line with a multiplier: {line.strip()!r}")
            devices.append((frozenset(words[1:3]), number(settings["w"]), number(settings["l"])))

        # Plain capacitors, kept by node pair
        elif name.startswith("c") and len(words) >= 4:
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + number(words[3])

    if not devices:
        raise FitError(f"no {MIM} device in the netlist")
    pairs = {nodes for nodes, _, _ in devices}
    added = sum(value for pair, value in wiring.items() if pair in pairs)
    return [(width, length) for _, width, length in devices], added


RESISTOR = "sky130_fd_pr__res_high_po_0p69"


def zero_resistor(text):
    """Length of the res_high_po device between out and the plate that the
    MIM devices share, or None where its two terminals lie on one net."""
    plates = []
    resistors = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or line[:1] in ("*", "+", ".") or not words[0].lower().startswith("x"):
            continue
        if MIM in words:
            plates.append(set(words[1:3]))
        elif RESISTOR in words:
            at = words.index(RESISTOR)
            if at != 4:
                raise FitError(f"resistor line with {at - 1} nodes: {line.strip()!r}")
            settings = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
            if "l" not in settings:
                raise FitError(f"resistor line without l: {line.strip()!r}")
            if "m" in settings and number(settings["m"]) != 1:
                raise FitError(f"resistor line with a multiplier: {line.strip()!r}")
            resistors.append((words[1], words[2], number(settings["l"])))

    # Keep the ones on the Miller branch
    if not plates:
        raise FitError(f"no {MIM} device in the netlist")
    branch = set.intersection(*plates) | {"out"}
    found = [None if first == second else length
             for first, second, length in resistors if {first, second} & branch]
    if len(found) != 1:
        raise FitError(f"{len(found)} {RESISTOR} devices on the Miller branch, not one")
    return found[0]

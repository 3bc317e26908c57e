"""Kit header for a corner."""

import functools
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "putrailbuffer.limits.toml"
LIBRARY = Path("sky130A") / "libs.tech" / "combined"


@functools.cache
def corners(limits=LIMITS):
    """Corners of the specification's limits file, name -> settings, with
    nominal res and cap where a corner gives none."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                "temp": float(entry["temp"]), "res": entry.get("res", "nom"),
                                "cap": entry.get("cap", "nom")}
    if not found:
        raise ValueError(f"{limits}: no [[corner]] entries")
    return found


def library(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / LIBRARY


@functools.cache
def section(process, pdk_root=None):
    """Lines between '.lib process' and '.endl' of the combined library."""
    path = library(pdk_root) / "sky130.lib.spice"
    lines = path.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == [".lib", process])
    except StopIteration:
        raise ValueError(f"{path}: no section '.lib {process}'") from None
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == [".endl"]), None)
    if end is None:
        raise ValueError(f"{path}: section {process} has no .endl")
    return tuple(lines[start + 1:end])


def header(corner, seed=1, mismatch=False, pdk_root=None):
    """Kit lines for a corner name (or settings dict), then .temp, vdd and seed.
    This loads in about 0.25 s where '.lib' takes seconds."""
    settings = corners()[corner] if isinstance(corner, str) else corner
    folder = library(pdk_root)
    res, cap = settings["res"], settings["cap"]
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"

    swaps = {"parameters_res_nom": f"parameters_res_{res}", "parameters_cap_nom": f"parameters_cap_{cap}",
             "res_typical__cap_typical": rescap}
    used = dict.fromkeys(swaps, 0)
    lines = []
    switch = 0
    for line in section(settings["process"], pdk_root):
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            name = words[1]
            for old, new in swaps.items():
                if old in name:
                    name = name.replace(old, new)
                    used[old] += 1
            path = folder / name
            if not path.is_file():
                raise ValueError(f"corner {settings}: {path} does not exist")
            line = f".include {path}"

        # the kit's mismatch sections differ from the plain ones in this line alone
        elif re.fullmatch(r"\.param\s+MC_MM_SWITCH\s*=\s*0", line.strip(), re.IGNORECASE):
            switch += 1
            if mismatch:
                line = ".param MC_MM_SWITCH=1"
        lines.append(line)

    missing = [old for old, count in used.items() if count == 0]
    if missing or switch != 1:
        raise ValueError(f"section {settings['process']} is not as expected: missing {missing},"
                         f" {switch} MC_MM_SWITCH lines")
    lines += [f".temp {settings['temp']:g}", f".param vdd={settings['vdd']:g}", f".option seed={seed}"]
    return "\n".join(lines) + "\n"

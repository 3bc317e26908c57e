"""Sizing variables, outputs and limits."""

import math
import tomllib
from dataclasses import dataclass

from . import corners


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    log: bool
    edits: tuple  # (file, instances, param, function of the value)
    unit: str = ""

    def value(self, coordinate):
        """Value at coordinate in [0, 1]."""
        if self.log:
            return self.low * (self.high / self.low) ** coordinate
        return self.low + (self.high - self.low) * coordinate


@dataclass(frozen=True)
class Output:
    name: str
    figure: str
    corner: str
    mode: int
    threshold: float
    relative: bool  # modelled as ln(figure), threshold a fraction

    def model(self, figure_value):
        return math.log(figure_value) if self.relative else figure_value

    def figure_value(self, model_value):
        return math.exp(model_value) if self.relative else model_value

    def model_threshold(self):
        return math.log1p(self.threshold) if self.relative else self.threshold


# Device conversions
def mim_side(capacitance_pf):
    """Side in um of a square cap_mim_m3_1, at 2 fF/um2."""
    return math.sqrt(capacitance_pf * 1000.0 / 2.0)


def poly_length(resistance_ohm):
    """Length in um of a res_high_po_0p69, from a tt operating point of the
    kit's resistor: 471 ohm/um plus 525 ohm for the two ends."""
    return (resistance_ohm - 525.0) / 471.0


def same(value):
    return value


# Amplifier variables
#
# A ratio is the width of the device that carries the current, in units of the
# master width of its mirror (16 um for PMOS from vbp, 8 um for NMOS from vbn),
# because m= is not used on the kit's devices. A self-cascoded copy is edited
# with its upper device. Every name must match exactly one instance of its file,
# and widths are rounded to whole fingers of each device's own finger width.
MASTER_WIDTH = 16.0
NMOS_MASTER_WIDTH = 8.0

VARIABLES = (
    Variable("input_w", 100.0, 300.0, True, (
        ("putrail_input.spice", ("XMP1", "XMP2"), "w", same),
        ("putrail_input.spice", ("XMP5",), "w", lambda w: 2.0 * w),
        ("putrail_input.spice", ("XMN1", "XMN2"), "w", lambda w: 0.4 * w)), "um"),
    Variable("input_l", 0.18, 0.35, False, (
        ("putrail_input.spice", ("XMP1", "XMP2", "XMP5"), "l", same),), "um"),
    Variable("fold_w", 8.0, 40.0, True, (
        ("putrail_summing.spice", ("XMBL", "XMBR"), "w", same),), "um"),
    Variable("output_w", 24.0, 128.0, True, (
        ("putrail_output.spice", ("XMOP",), "w", same),
        ("putrail_output.spice", ("XMON",), "w", lambda w: w * 26.4 / 104.0),
        ("putrail_classab.spice", ("XMS1",), "w", lambda w: w * 12.0 / 104.0),
        ("putrail_classab.spice", ("XMT1",), "w", lambda w: w * 3.3 / 104.0)), "um"),
    Variable("cc", 1.5, 4.0, False, (
        ("putrail_output.spice", ("XCCP", "XCCN"), "w", mim_side),
        ("putrail_output.spice", ("XCCP", "XCCN"), "l", mim_side)), "pF"),
    Variable("rz", 6000.0, 15000.0, False, (
        ("putrail_output.spice", ("XRZ",), "l", poly_length),), "ohm"),
    Variable("tail_ratio", 4.0, 9.0, False, (
        ("putrail_input.spice", ("XMPT", "XMPTC"), "w", lambda ratio: MASTER_WIDTH * ratio),), ""),
    Variable("branch_ratio", 2.0, 4.5, False, (
        ("putrail_summing.spice", ("XMTL", "XMTLC", "XMTR", "XMTRC"), "w",
         lambda ratio: MASTER_WIDTH * ratio),), ""),
    Variable("classab_ratio", 1.5, 4.0, False, (
        ("putrail_classab.spice", ("XMSK",), "w", lambda ratio: NMOS_MASTER_WIDTH * ratio),
        ("putrail_classab.spice", ("XMTK", "XMTKC"), "w", lambda ratio: MASTER_WIDTH * ratio)), ""),
)

# Merit: the supply currents over their limits, less a credit for the worst
# margin of each lower limit (gain, UGF and phase margin). The credit stops
# growing at a 15% margin, which leaves room for layout parasitics without
# buying bandwidth that no row asks for.
MARGIN_WEIGHT = 1.0
MARGIN_CAP = 0.15

# Thresholds on each output's CV error (relative ones are fractions)
THRESHOLDS = {"a0_db": (1.0, False), "ugf_khz": (0.03, True), "pm_deg": (2.0, False), "idd_ua": (0.02, True)}

# Figures modelled, with the corners and modes at which they are measured.
# Phase margin is modelled at ss_cold too. A trial of this flow on the first
# block netlists, with input W, output W, Cc and Rz as its only variables, put
# the fast-mode margin at ss_cold 4 deg to 5 deg below tt, and without the
# ss_cold outputs its winner missed the 55 deg limit there.
MEASURED = {
    "a0_db": (("tt", 0), ("tt", 1), ("ss_hot", 0), ("ss_hot", 1)),
    "ugf_khz": (("tt", 0), ("tt", 1), ("ss_hot", 0), ("ss_hot", 1)),
    "pm_deg": (("tt", 0), ("tt", 1), ("ss_cold", 0), ("ss_cold", 1), ("ss_hot", 0), ("ss_hot", 1),
               ("ff_hot", 0), ("ff_hot", 1)),
    "idd_ua": (("tt", 0), ("tt", 1)),
}

# Figures of the specification's limits file that the sizing deck prints
LIMIT_FIGURES = {"idle.idd_ua": "idd_ua", "loop.ugf_khz": "ugf_khz", "loop.pm_deg": "pm_deg",
                 "dcgain.a0_db": "a0_db"}

MODES = {0: "slow", 1: "fast"}


def output_name(corner, mode, figure):
    return f"{corner}_{MODES[mode]}_{figure}"


def outputs(measured=MEASURED, thresholds=THRESHOLDS):
    return [Output(output_name(corner, mode, figure), figure, corner, mode, *thresholds[figure])
            for figure, places in measured.items() for corner, mode in places]


def values(variables, point):
    """Variable name -> value at a point of [0, 1]^d."""
    if len(point) != len(variables):
        raise ValueError(f"point has {len(point)} coordinates for {len(variables)} variables")
    return {variable.name: variable.value(float(coordinate)) for variable, coordinate in zip(variables, point)}


def edits(variables, point):
    """(file, instances, param, number) edits for a point of [0, 1]^d."""
    found = values(variables, point)
    return [(file, instances, param, function(found[variable.name]))
            for variable in variables for file, instances, param, function in variable.edits]


def limits(path=corners.LIMITS, figures=LIMIT_FIGURES):
    """Rows of the limits file on the sizing figures, one entry per mode,
    each with its corners (every corner where the row names none)."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    every = list(corners.corners(path))
    found = []
    for row in table.get("spec", []):
        if row.get("figure") not in figures or row.get("stretch"):
            continue
        at = dict(row.get("at", {}))
        modes = at.pop("mode", [0, 1])
        if at:
            raise ValueError(f"{path}: row {row['name']} sets {sorted(at)}, which the sizing deck does not")
        for mode in modes if isinstance(modes, list) else [modes]:
            entry = {"name": f"{row['name']}" + (f"_{MODES[mode]}" if isinstance(modes, list) else ""),
                     "figure": f"{MODES[mode]}_{figures[row['figure']]}", "base": figures[row["figure"]],
                     "mode": mode, "corners": list(row.get("corners", every))}
            for key in ("min", "max"):
                if key in row:
                    entry[key] = float(row[key])
            found.append(entry)
    return found

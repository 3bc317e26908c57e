# PutRailBuffer layout

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["met1", "met2", "met3", "met4"]

# cut, size, pitch, lower and upper enclosure of the cut above each metal
VIAS = {
    "met1": ("via", 0.15, 0.32, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.40, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.40, 0.09, 0.065),
}
MIN_PAD = {"met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5}

GRID = 0.005
CONT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
CONT_REGION = 0.29
ENDCAP = 0.13
STRAP = 0.35
TRACK = 0.34
TRACK_PITCH = 0.54
PIN_OFFSET = 0.435
STRIP_GAP = 1.6
TAP = 0.41
SLOT_PITCH = 0.6
SLOT_WIDTH = 0.32
BAND = 1.0          # first slot
REACH = BAND - 0.6  # left end of the tracks, under every slot
WELL_SPACE = 1.27


# Shapes

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def fit(start, length, pitch, margin, size=CONT):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    first = snap(start + (length - (count - 1) * pitch) / 2)
    return [first + k * pitch for k in range(count)]


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def wire(cell, layer, x1, y1, x2, y2, width):
    assert x1 == x2 or y1 == y2, "wires are straight"
    half = width / 2
    return rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_stack(cell, x, y, low, high, nx=1, ny=1):
    for metal in METALS[METALS.index(low):METALS.index(high)]:
        cut, size, pitch, enclose_low, enclose_high = VIAS[metal]
        upper = METALS[METALS.index(metal) + 1]
        span_x, span_y = (nx - 1) * pitch + size, (ny - 1) * pitch + size
        for i in range(nx):
            for j in range(ny):
                square(cell, cut, x - span_x / 2 + size / 2 + i * pitch, y - span_y / 2 + size / 2 + j * pitch, size)
        for name, enclose in ((metal, enclose_low), (upper, enclose_high)):
            half_x = max(span_x / 2 + enclose, MIN_PAD[name] / 2)
            half_y = max(span_y / 2 + enclose, MIN_PAD[name] / 2)
            rect(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


# Devices

def contact_column(cell, x, y1, y2):
    licons = fit(y1, y2 - y1, LICON_PITCH, 0.06)
    for yc in licons:
        square(cell, "licon", x, yc, CONT)
    return rect(cell, "li", x - CONT / 2, licons[0] - CONT / 2 - 0.08, x + CONT / 2, licons[-1] + CONT / 2 + 0.08)


def li_drop(cell, x, li, y_track, contact=True):
    """Run an li column from a contacted region to a met1 track and contact it there.
    A tap strip's own li takes the column without a contact."""
    if y_track > li.top:
        rect(cell, "li", x - CONT / 2, li.bottom, x + CONT / 2, y_track + CONT / 2)
    else:
        rect(cell, "li", x - CONT / 2, y_track - CONT / 2, x + CONT / 2, li.top)
    if contact:
        square(cell, "mcon", x, y_track, CONT)


def strip_span(fingers):
    return (len(fingers) + 1) * CONT_REGION + sum(finger[1] for finger in fingers)


def strip(cell, x, y, kind, wf, diffs, fingers, track, side, well=None, taps=None, mirror=False):
    """One diffusion strip. fingers[i] = (gate net, l) lies between diffs[i] and diffs[i + 1].
    track maps each net to its met1 track y, or to a pair of track ys whose columns alternate,
    and side each gate net to +1 (strap above) or -1. taps maps a body net to the y of its tap
    strip, which its columns join without a contact. A finger whose gate net is also on both
    its diffusions is a dummy, tied to its neighbour. mirror keeps both straps equally far out.
    Returns the x of the strip's right end."""
    taps = taps or {}
    assert len(diffs) == len(fingers) + 1
    x_end = x + strip_span(fingers)
    edge = {1: y + wf, -1: y}
    column, centre, position = [], [], x
    for gate, length in fingers:
        column.append(position + CONT_REGION / 2)
        centre.append(position + CONT_REGION + length / 2)
        position += CONT_REGION + length
    column.append(position + CONT_REGION / 2)
    ties = [i for i, (gate, _) in enumerate(fingers) if gate == diffs[i] == diffs[i + 1]]
    straps = {}
    for i, (gate, _) in enumerate(fingers):
        if i not in ties:
            straps.setdefault(side[gate], set()).add(gate)
    assert all(len(nets) == 1 for nets in straps.values()), f"one gate strap a side: {straps}"

    # Draw diffusion and implant
    rect(cell, "diff", x, y, x_end, y + wf)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x_end + 0.125, y + wf + 0.125)

    # Draw the gate fingers and the straps that join them
    # Tie each dummy on the side where its net's track lies, along the neighbour's li drop
    tie_side = {i: 1 if _first(track[fingers[i][0]]) > y + wf / 2 else -1 for i in ties}
    tied_sides = set(tie_side.values())
    strap_y = {}
    for s, nets in straps.items():
        gap = 1.0 if s in tied_sides or mirror else 0.35
        strap_y[s] = (edge[s] + s * gap, edge[s] + s * (gap + STRAP))
    for i, (gate, length) in enumerate(fingers):
        x1, x2 = centre[i] - length / 2, centre[i] + length / 2
        low, high = y - ENDCAP, y + wf + ENDCAP
        if i not in ties:
            s = side[gate]
            far = strap_y[s][1]
            low, high = (low, far) if s > 0 else (far, high)
        rect(cell, "poly", x1, low, x2, high)
    # Contact a lone strap at the left end, and the upper of two at the right end, so that
    # each li drop runs past its own end of the strip
    for s, (near, far) in strap_y.items():
        gate = next(iter(straps[s]))
        xc = x_end + PIN_OFFSET if s > 0 and len(strap_y) == 2 else x - PIN_OFFSET
        rect(cell, "poly", min(x, xc) - 0.165, near, max(x_end, xc + 0.165), far)
        yc = (near + far) / 2
        square(cell, "licon", xc, yc, CONT)
        rect(cell, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        li = rect(cell, "li", xc - 0.165, yc - CONT / 2 - 0.08, xc + 0.165, yc + CONT / 2 + 0.08)
        li_drop(cell, xc, li, track[gate], taps.get(gate) != track[gate])

    # Tie each dummy gate to its neighbouring diffusion
    for i in ties:
        s = tie_side[i]
        yc = edge[s] + s * (0.42 + CONT / 2)
        half = max(fingers[i][1] / 2, CONT / 2 + 0.05)
        rect(cell, "poly", centre[i] - fingers[i][1] / 2, edge[s], centre[i] + fingers[i][1] / 2, yc)
        rect(cell, "poly", centre[i] - half, yc - s * 0.165, centre[i] + half, yc + s * 0.165)
        square(cell, "licon", centre[i], yc, CONT)
        rect(cell, "npc", centre[i] - 0.185, yc - 0.185, centre[i] + 0.185, yc + 0.185)
        rect(cell, "li", column[i] - CONT / 2, yc - CONT / 2, column[i + 1] + CONT / 2, yc + CONT / 2)

    # Contact the diffusion and drop each column to its track
    turns = {}
    for i, net in enumerate(diffs):
        y_track = track[net]
        if isinstance(y_track, tuple):
            y_track = y_track[turns.get(net, 0) % 2]
            turns[net] = turns.get(net, 0) + 1
        li = contact_column(cell, column[i], y, y + wf)
        li_drop(cell, column[i], li, y_track, taps.get(net) != y_track)

    # Tie an own n-well by a tap column at the right end
    if well is not None:
        tap_x = x_end + 0.4
        rect(cell, "tap", tap_x, y, tap_x + TAP, y + wf)
        rect(cell, "nsdm", tap_x - 0.125, y - 0.125, tap_x + TAP + 0.125, y + wf + 0.125)
        li = contact_column(cell, tap_x + TAP / 2, y, y + wf)
        li_drop(cell, tap_x + TAP / 2, li, track[well], taps.get(well) != track[well])
        low = min(v[1] for v in strap_y.values()) if -1 in strap_y else y
        high = max(v[1] for v in strap_y.values()) if 1 in strap_y else y + wf
        rect(cell, "nwell", x - PIN_OFFSET - 0.6, min(low, y) - 0.4, tap_x + TAP + 0.3, max(high, y + wf) + 0.4)
        x_end = tap_x + TAP
    return x_end


def tap_strip(cell, x1, x2, y, kind, reach):
    """A horizontal substrate ("p") or n-well ("n") tap contacted to met1, whose met1 runs
    on to reach; returns its met1."""
    rect(cell, "tap", x1, y - TAP / 2, x2, y + TAP / 2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y - TAP / 2 - 0.125, x2 + 0.125, y + TAP / 2 + 0.125)
    for xc in fit(x1, x2 - x1, LICON_PITCH, 0.12):
        square(cell, "licon", xc, y, CONT)
    for xc in fit(x1, x2 - x1, MCON_PITCH, 0.12):
        square(cell, "mcon", xc, y, CONT)
    rect(cell, "li", x1, y - CONT / 2, x2, y + CONT / 2)
    return rect(cell, "met1", min(x1, reach), y - TRACK / 2, x2 + 0.3, y + TRACK / 2)


class Row:
    """Strips on one baseline, with their nets on met1 tracks above and below, placed with
    its lowest shape gap above below_top.

    below and above list the track levels outward from the diffusion; a level is a net,
    or a tuple of nets that lie in separate strips. A net alone on its level runs from
    the slot band to the row's right end, where slots can take it, and a net on a level
    of each side takes every other column on each. tap names the body net, drawn as a tap
    strip outside the last level below (NMOS) or above (PMOS); a level of the body net on
    the other side shares its columns with the tap strip. mirror draws both sides of the
    strips alike, for a differential pair."""

    def __init__(self, cell, x, below_top, gap, kind, below, above, strips, tap, mirror=False):
        levels = {1: above, -1: below}
        tap_side = -1 if kind == "n" else 1
        wf_top = max(entry["wf"] for entry in strips)
        has_strap = {s: any(side == s for entry in strips for side in entry["side"].values()) for s in (1, -1)}
        net_side = {}
        for s in (1, -1):
            for level in levels[s]:
                for net in level if isinstance(level, tuple) else (level,):
                    net_side[net] = s
        tap_levels = {s for s in (1, -1) for level in levels[s]
                      if tap in (level if isinstance(level, tuple) else (level,))}
        assert tap_levels <= {-tap_side}, f"the body net {tap} takes the tap strip on its own side"
        net_side[tap] = tap_side
        tied = {s: any(_tied(entry, s, net_side) for entry in strips) or mirror for s in (1, -1)}

        # Find the first track on each side, the tap and the lowest shape from the baseline
        start = {}
        for s in (1, -1):
            edge = wf_top if s > 0 else 0.0
            clear = (1.0 if tied[s] else 0.35) + (STRAP if has_strap[s] else 0) + 0.3
            start[s] = edge + s * (clear + TRACK / 2)
        tap_offset = start[tap_side] + tap_side * (len(levels[tap_side]) * TRACK_PITCH + 0.1)
        ends = [start[s] + s * k * TRACK_PITCH for s in (1, -1) for k in range(len(levels[s]))]
        if tap is not None:
            ends.append(tap_offset)
        lowest = min(ends) - 0.5 - (0.6 if kind == "p" and tap is not None else 0.0)
        y = snap(below_top + gap - lowest)

        self.track, self.levels = {}, []
        for s in (1, -1):
            for k, level in enumerate(levels[s]):
                yt = snap(y + start[s] + s * k * TRACK_PITCH)
                nets = level if isinstance(level, tuple) else (level,)
                for net in nets:
                    self.track[net] = (self.track[net], yt) if net in self.track else yt
                self.levels.append((yt, nets))
        self.tap_y = snap(y + tap_offset)
        for _, nets in self.levels:
            for entry in strips:
                inside = set(entry["diffs"]) | set(entry["side"]) | {entry.get("well")}
                assert len(inside & set(nets)) <= 1, f"nets {nets} share a level and a strip"
        taps = {}
        if tap is not None:
            self.track[tap] = (self.tap_y, self.track[tap]) if tap in self.track else self.tap_y
            taps[tap] = self.tap_y

        # Draw the strips left to right and remember each net's columns
        position, spans = x, {}
        for entry in strips:
            position += entry.get("gap", 0.0)
            position = max(position, entry.get("at", position))
            track = {net: self.track[net] for net in set(entry["diffs"]) | set(entry["side"]) | {entry.get("well")}
                     if net is not None}
            end = strip(cell, position, y, kind, entry["wf"], entry["diffs"], entry["fingers"], track,
                        entry["side"], entry.get("well"), taps, mirror)
            for net in track:
                low, high = spans.get(net, (position, end))
                spans[net] = (min(low, position - PIN_OFFSET - 0.2), max(high, end + PIN_OFFSET + 0.2))
            position = end + STRIP_GAP
        self.right = position - STRIP_GAP + 1.0

        # Draw the tracks: a lone net runs the full row, shared levels only over their strips
        self.pins = {}
        for yt, nets in self.levels:
            for net in nets:
                low, high = (REACH, self.right) if len(nets) == 1 else spans[net]
                self.pins.setdefault(net, []).append(rect(cell, "met1", low, yt - TRACK / 2, high, yt + TRACK / 2))

        # Draw the body tap and the n-well of a PMOS row
        ends = [yt for yt, _ in self.levels]
        if tap is not None:
            tap_pin = tap_strip(cell, x - 1.0, self.right - 0.3, self.tap_y, "p" if tap_side < 0 else "n", REACH)
            self.pins.setdefault(tap, []).append(tap_pin)
            ends.append(self.tap_y)
        self.top, self.bottom = max(ends) + 0.5, min(ends) - 0.5
        if kind == "p" and tap is not None:
            rect(cell, "nwell", x - 1.5, self.bottom - 0.6, self.right, self.tap_y + TAP / 2 + 0.3)
            self.bottom -= 0.6
            self.top = max(self.top, self.tap_y + TAP / 2 + 0.3)


def _first(track):
    return track[0] if isinstance(track, tuple) else track


def _tied(entry, s, net_side):
    return any(gate == entry["diffs"][i] == entry["diffs"][i + 1] and net_side[gate] == s
               for i, (gate, _) in enumerate(entry["fingers"]))


def chain(rail, middle, output, lower, upper, l_lower, l_upper, gate):
    """Diffusions and fingers of a self-cascode on one gate: lower fingers between rail
    and middle, upper fingers between middle and output, in one strip."""
    diffs, fingers = [rail], []

    def run(count, a, b, gate_net, length):
        for _ in range(count):
            diffs.append(b if diffs[-1] == a else a)
            fingers.append((gate_net, length))

    if lower % 2:
        run(lower, rail, middle, gate, l_lower)
        run(upper, middle, output, gate, l_upper)
    else:
        run(lower - 1, rail, middle, gate, l_lower)
        run(upper, middle, output, gate, l_upper)
        assert diffs[-1] == middle, "an even cascode under an even lower device"
        run(1, middle, rail, gate, l_lower)
    return diffs, fingers


def slots(cell, rows, nets, x0, extra=None):
    """Join each net's full-length tracks across rows by a met2 slot at its own x.
    extra maps a net to more y values the slot must reach (a port edge, a met3 feed).
    Returns each net's slot x."""
    extra = extra or {}
    where = {}
    for index, net in enumerate(nets):
        x = snap(x0 + index * SLOT_PITCH)
        ys = [pin.center().y for row in rows for pin in row.pins.get(net, ())
              if pin.left <= x - 0.3 and pin.right >= x + 0.3]
        ys_all = ys + list(extra.get(net, ()))
        assert ys and len(ys_all) >= 2, f"slot {net} joins nothing"
        rect(cell, "met2", x - SLOT_WIDTH / 2, min(ys_all) - 0.25, x + SLOT_WIDTH / 2, max(ys_all) + 0.25)
        for yt in ys:
            via_stack(cell, x, yt, "met1", "met2")
        where[net] = x
    return where


# Floorplan

ROW_X = 19.0        # left end of every row, right of the slot band
ROW_GAP = 1.0
WELL_GAP = 2.2      # between rows whose wells differ


def unit(pattern, count, ends):
    """Diffusions of count common-centroid units in a row, each sharing its end diffusion
    with the next."""
    diffs = [ends]
    for _ in range(count):
        diffs += pattern[1:]
    return diffs


def nmos_bias(cell, y, gap):
    leg_i = chain("vss", "yin", "ibias", 5, 5, 4.0, 0.5, "ibias")
    leg_f = chain("vss", "yf", "fsw", 5, 5, 4.0, 0.5, "ibias")
    diffs = ["vss", "ys", "vbp", "fsw"] + leg_f[0][::-1][1:]
    fingers = [("ibias", 4.0), ("ibias", 0.5), ("mode", 0.15)] + leg_f[1][::-1]
    return Row(cell, ROW_X, y, gap, "n", tap="vss",
               below=[("yin", "yf", "yu"), "ibias"],
               above=[("ys", "yc"), "fsw", "mode", "vbp", "vbu", "vbpc"],
               strips=[dict(wf=2, diffs=leg_i[0], fingers=leg_i[1], side={"ibias": -1}),
                       dict(wf=2, diffs=diffs, fingers=fingers, side={"ibias": -1, "mode": 1}),
                       dict(wf=2, diffs=["vbu", "yu", "vss", "yc", "vbpc"],
                            fingers=[("ibias", 0.5), ("ibias", 4.0), ("ibias", 4.0), ("ibias", 0.5)],
                            side={"ibias": -1})])


def nmos_mirrors(cell, y, gap):
    return Row(cell, ROW_X, y, gap, "n", tap="vss",
               below=["fb", "bl", "br"],
               above=["vbn", "nsw", "vbnc", "gn", "vabp", "ns", "kd"],
               strips=[dict(wf=4, diffs=["vabp", "vss", "vabp", "vss", "vbn", "vss"],
                            fingers=[("vbn", 4.0)] * 5, side={"vbn": 1}),
                       dict(wf=2.5, diffs=["vss", "nsw", "vss", "ns", "vss", "nsw", "vss", "ns", "vss", "kd", "vss"],
                            fingers=[("nsw", 4.0)] * 10, side={"nsw": 1}),
                       dict(wf=4, diffs=["vss", "bl", "fb", "bl", "vss", "br", "gn", "br", "vss"],
                            fingers=[("fb", 4.0), ("vbnc", 0.5), ("vbnc", 0.5), ("fb", 4.0)] * 2,
                            side={"fb": -1, "vbnc": 1})])


def nmos_classab(cell, y, gap):
    output = ["vss", "out"] * 4 + ["vss", "t1"]

    # Keep XMT1 off the diffusion's end, because the output current follows its ratio to XMON
    dummy = dict(wf=3.3, diffs=["vss", "vss"], fingers=[("vss", 0.5)], side={}, gap=-0.6)
    return Row(cell, ROW_X, y, gap, "n", tap="vss",
               below=[("t1", "zn"), "gn", "vbnc", "out"],
               above=["vabn", "vref", "gp", ("leak", "release"), ("sense", "clamp"), "ibias"],
               strips=[dict(wf=3.3, diffs=output, fingers=[("gn", 0.5)] * 8 + [("t1", 0.5)], side={"gn": -1, "t1": 1}),
                       dummy,
                       dict(wf=4, diffs=["t1", "vabn", "t1"], fingers=[("vabn", 0.5)] * 2, side={"vabn": 1}),
                       dict(wf=4, diffs=["gn", "gp", "gn"], fingers=[("vabn", 0.5)] * 2, side={"vabn": 1}),
                       dict(wf=0.42, diffs=["vbnc", "zn", "vss", "vref"],
                            fingers=[("vbnc", 8.0), ("vbnc", 8.0), ("vref", 6.0)], side={"vbnc": -1, "vref": 1})]
               + detector_nmos())


def nmos_pair(cell, y, gap):
    pair = unit(["ns", "tr", "ns", "tl", "ns", "tl", "ns", "tr", "ns"], 4, "ns")
    gates = (["inp"] * 2 + ["inn"] * 4 + ["inp"] * 2) * 4
    dummy = dict(wf=7.25, diffs=["vss", "vss"], fingers=[("vss", 1.0)], side={})
    return Row(cell, ROW_X, y, gap, "n", tap="vss", mirror=True,
               below=["inp", "tr", "ns"], above=["inn", "tl", "ns"],
               strips=[dummy, dict(wf=7.25, diffs=pair, fingers=[(g, 1.0) for g in gates],
                                   side={"inp": -1, "inn": 1}, gap=-0.6), dict(dummy, gap=-0.6)])


def pmos_inputs(cell, y, gap):
    pair = ["ps"] + unit(["ps", "br", "ps", "bl", "ps", "bl", "ps", "br", "ps"], 10, "ps") + ["ps"]
    gates = ["ps"] + (["inp"] * 2 + ["inn"] * 4 + ["inp"] * 2) * 10 + ["ps"]
    switch = ["ps", "ps"] + ["nsw", "ps"] * 40 + ["ps"]

    # Mirror inp and br against inn and bl, because a common-mode input that couples more
    # onto one fold node than the other reaches the output. The ps columns alternate
    # between the tap and a track below for the same reason, since ps follows the input.
    return Row(cell, ROW_X, y, gap, "p", tap="ps", mirror=True,
               below=["inp", "br", "nsw", "ps"], above=["inn", "bl", "vref"],
               strips=[dict(wf=7.25, diffs=pair, fingers=[(g, 0.35) for g in gates], side={"inp": -1, "inn": 1}),
                       dict(wf=7.25, diffs=switch, fingers=[("ps", 0.35)] + [("vref", 0.35)] * 80 + [("ps", 0.35)],
                            side={"vref": 1})])


def self_cascode(rail, middle, output, lower, upper, gate, wf=4.0):
    diffs, fingers = chain(rail, middle, output, lower, upper, 4.0, 0.5, gate)
    return dict(wf=wf, diffs=diffs, fingers=fingers, side={gate: -1})


def pmos_tail(cell, y, gap):
    return Row(cell, ROW_X, y, gap, "p", tap="vdd",
               below=["zt", "vbp", "ps"], above=[],
               strips=[self_cascode("vdd", "zt", "ps", 20, 20, "vbp")])


def pmos_folds(cell, y, gap):
    left = self_cascode("vdd", "ztl", "tl", 11, 11, "vbp")
    right = self_cascode("vdd", "ztr", "tr", 11, 11, "vbp")
    for entry, output in ((left, "fa"), (right, "gp")):
        entry["diffs"] += [output, entry["diffs"][-1]]
        entry["fingers"] += [("vbpc", 0.5)] * 2
        entry["side"]["vbpc"] = 1

    # Keep vbp between tl and tr, and put tl next to the cascode level here and tr in the
    # tracking row, so both fold nodes see the same supply coupling
    return Row(cell, ROW_X, y, gap, "p", tap="vdd",
               below=[("ztl", "ztr"), "tl", "vbp", "tr"], above=["vbpc", "fa", "gp"],
               strips=[left, right])


def pmos_masters(cell, y, gap):
    return Row(cell, ROW_X, y, gap, "p", tap="vdd",
               below=[("zpd", "zpn", "ztk"), "vbp", "vbn", "vabn"], above=[],
               strips=[self_cascode("vdd", "zpd", "vbp", 4, 4, "vbp"),
                       self_cascode("vdd", "zpn", "vbn", 4, 4, "vbp"),
                       self_cascode("vdd", "ztk", "vabn", 6, 6, "vbp")])


def pmos_tracking(cell, y, gap):
    references = ["vdd", "vbu", "vdd", "vbu", "vdd", "vbnc", "vdd", "vbnc", "vdd", "vref", "vdd", "vref", "vdd"]
    return Row(cell, ROW_X, y, gap, "p", tap="vdd",
               below=[("zkd", "zkl", "zkr"), "tr", "kd", "tl"], above=["vbu", "vbnc", "vref"],
               strips=[self_cascode("vdd", "zkd", "kd", 4, 4, "kd"),
                       self_cascode("vdd", "zkl", "tl", 4, 4, "kd"),
                       self_cascode("vdd", "zkr", "tr", 4, 4, "kd"),
                       dict(wf=4, diffs=references, fingers=[("vbu", 4.0)] * 12, side={"vbu": 1})])


def pmos_output(cell, y, gap):
    half = ["vdd", "out"] * 13
    diffs = half + ["vdd", "s1"] * 3 + half + ["vdd"]
    gates = ["gp"] * 26 + ["s1"] * 6 + ["gp"] * 26
    return Row(cell, ROW_X, y, gap, "p", tap="vdd",
               below=["s1", "gp", "vbpc", ("sense", "clamp"), ("leak", "release"), "vabp"],
               above=["out", "zp"],
               strips=[dict(wf=2, diffs=diffs, fingers=[(g, 0.2) for g in gates], side={"gp": 1, "s1": -1}),
                       dict(wf=0.42, diffs=["vdd", "zp", "vbpc"], fingers=[("vbpc", 8.0)] * 2, side={"vbpc": -1})]
               + detector_pmos())


def pmos_floating(cell, y, gap):
    """The PMOS devices whose bodies are their sources, each in an n-well of its own."""
    return Row(cell, ROW_X, y, gap, "p", tap=None,
               below=["vabp", "fb", "gn"], above=["s1", "gp", "fa"],
               strips=[dict(wf=4, diffs=["s1", "vabp"] * 4 + ["s1"], fingers=[("vabp", 0.18)] * 8,
                            side={"vabp": -1}, well="s1"),
                       dict(wf=4, diffs=["gp", "gn"] * 5, fingers=[("vabp", 0.18)] * 9,
                            side={"vabp": -1}, well="gp", gap=WELL_SPACE + 0.6),
                       dict(wf=4, diffs=["fa", "fb"] * 9 + ["fa"], fingers=[("vabp", 0.18)] * 18,
                            side={"vabp": -1}, well="fa", gap=WELL_SPACE + 0.6)])


# The bias detector's NMOS strips sit in the class-AB row and its PMOS strips in the output
# row, each group starting at DETECTOR_X with its columns stacked above one another, so
# that its own nets join between the two rows on short met2 risers (DETECTOR_NETS).
DETECTOR_X = 69.0
DETECTOR_NETS = ["leak", "sense", "release", "clamp"]


def detector_nmos():
    leaker = ["vss", "leak"] * 13
    return [dict(wf=4, diffs=leaker, fingers=[("vss", 0.15)] * 25, side={"vss": -1}, at=DETECTOR_X),
            dict(wf=1, diffs=["sense", "vss"], fingers=[("ibias", 0.5)], side={"ibias": 1}),
            dict(wf=0.42, diffs=["release", "vss"], fingers=[("sense", 0.15)], side={"sense": 1}),
            dict(wf=0.42, diffs=["clamp", "vss"], fingers=[("release", 0.15)], side={"release": 1}),
            dict(wf=1, diffs=["gn", "vss", "vabn"], fingers=[("clamp", 0.5)] * 2, side={"clamp": 1})]


def detector_pmos():
    mirror = ["leak", "vdd", "sense", "vdd", "sense", "vdd"]
    return [dict(wf=2, diffs=mirror, fingers=[("leak", 1.0)] * 5, side={"leak": -1}, at=DETECTOR_X + 4.6),
            dict(wf=0.42, diffs=["vdd", "release"], fingers=[("sense", 2.0)], side={"sense": -1}),
            dict(wf=0.42, diffs=["clamp", "vdd"], fingers=[("release", 0.25)], side={"release": -1}),
            dict(wf=1, diffs=["gp", "vdd", "vabp"], fingers=[("release", 0.5)] * 2, side={"release": -1})]


def risers(cell, lower, upper, nets, pitch=0.7):
    """Join each net's met1 in the lower row to its met1 in the upper row by a met2 riser,
    at an x that both reach, each riser at least pitch from the others."""
    taken = []
    for net in nets:
        low = [pin for pin in lower.pins[net]]
        high = [pin for pin in upper.pins[net]]
        left = max(min(pin.left for pin in low), min(pin.left for pin in high)) + 0.3
        right = min(max(pin.right for pin in low), max(pin.right for pin in high)) - 0.3
        choices = [snap(left + k * 0.05) for k in range(int((right - left) / 0.05) + 1)]
        free = [x for x in choices if all(abs(x - other) >= pitch for other in taken)]
        assert free, f"riser {net} finds no x between {left:.2f} and {right:.2f}"
        x = free[0]
        y_low = max(pin.center().y for pin in low if pin.left <= x - 0.3 and pin.right >= x + 0.3)
        y_high = min(pin.center().y for pin in high if pin.left <= x - 0.3 and pin.right >= x + 0.3)
        via_stack(cell, x, y_low, "met1", "met2")
        via_stack(cell, x, y_high, "met1", "met2")
        rect(cell, "met2", x - SLOT_WIDTH / 2, y_low - 0.25, x + SLOT_WIDTH / 2, y_high + 0.25)
        taken.append(x)


def mim(cell, x, y, side, straps=3, tab=1.5):
    """A cap_mim_m3_1 of capm side x side at (x, y): met3 tab on the left for the bottom
    plate, met4 spine on the right for the top plate. A few met4 straps over via3 rows reach
    the top plate, because met4 drawn over the whole capm couples to met3 through it."""
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    bottom = rect(cell, "met3", x - 0.2 - tab, y - 0.2, x - 0.2, y + side + 0.2)
    columns = fit(x, side, 0.4, 0.3, 0.2)
    levels = [y + 0.4 + (side - 0.8) * (k + 0.5) / straps for k in range(straps)]
    spine_x = x + side + 0.7
    for yc in levels:
        for xc in columns:
            square(cell, "via3", xc, yc, 0.2)
        rect(cell, "met4", columns[0] - 0.165, yc - 0.2, spine_x, yc + 0.2)
    top = rect(cell, "met4", spine_x, min(levels) - 0.2, spine_x + 1.0, max(levels) + 0.2)
    return bottom, top


def poly_res(cell, x, y, length):
    """A vertical res_high_po_0p69 from (x, y) to (x, y + length); returns its head pins on met1."""
    half, head = 0.345, 2.08
    rect(cell, "poly", x - half, y - head, x + half, y + length + head)
    rect(cell, "polyres", x - half, y, x + half, y + length)
    rect(cell, "npc", x - 0.44, y - head - 0.095, x + 0.44, y + length + head + 0.095)
    rect(cell, "rpm", x - 0.635, y - head - 0.2, x + 0.635, y + length + head + 0.2)
    rect(cell, "psdm", x - 0.635, y - head - 0.2, x + 0.635, y + length + head + 0.2)
    pins = []
    for start in (y - 2.0, y + length):
        rect(cell, "licon", x - 0.095, start, x + 0.095, start + 2.0)
        rect(cell, "li", x - half, start - 0.08, x + half, start + 2.08)
        mcons = fit(start, 2.0, MCON_PITCH, 0.1)
        for yc in mcons:
            square(cell, "mcon", x, yc, CONT)
        pins.append(rect(cell, "met1", x - 0.2, mcons[0] - 0.145, x + 0.2, mcons[-1] + 0.145))
    return pins


# Rows from the bottom with their n-well nets; the first BESIDE rows leave room for the
# capacitors on their right
FLOORPLAN = ((nmos_classab, None), (nmos_pair, None), (nmos_bias, None), (pmos_output, "vdd"),
             (pmos_masters, "vdd"), (pmos_floating, "own"), (nmos_mirrors, None), (pmos_inputs, "ps"),
             (pmos_tail, "vdd"), (pmos_folds, "vdd"), (pmos_tracking, "vdd"))
BESIDE = 6

# Nets joined across rows, in slot order from the left; the ports come first
SLOTS = ["vss", "ibias", "mode", "inp", "inn", "vdd", "out",
         "vbp", "vbu", "vbpc", "vbnc", "vref", "vbn", "vabp", "vabn", "nsw", "ns", "kd",
         "bl", "br", "fb", "tl", "tr", "fa", "ps", "s1", "gp", "gn"]
PORTS_BELOW = ["vss", "ibias", "mode", "inp", "inn"]
PORTS_ABOVE = ["vdd", "out"]
CC_SIDE = 29.2
RZ_LENGTH = 30.7


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("putrail")

    # Stack the rows from vss up to vdd, with the short rows beside the capacitors
    rows, top, previous = [], 0.0, None
    for region, well in FLOORPLAN:
        apart = previous is not None and well is not None and not previous == well == "vdd"
        row = region(cell, top, WELL_GAP if apart else ROW_GAP)
        print(f"{region.__name__}: {row.right - ROW_X:.1f} um long, {row.bottom:.2f} um to {row.top:.2f} um")

        # Merge the n-wells of neighbouring rows on vdd
        if rows and previous == well == "vdd":
            rect(cell, "nwell", ROW_X - 1.5, rows[-1].top - 1.0, min(rows[-1].right, row.right), row.bottom + 1.0)
        rows.append(row)
        top, previous = row.top, well
    beside = max(row.right for row in rows[:BESIDE])
    risers(cell, rows[0], rows[3], DETECTOR_NETS)
    top += 1.0

    # Place the Miller capacitors and the zero resistor beside the short rows
    rz_x = beside + 2.0
    cc_x = rz_x + 4.0
    ccn_bottom, ccn_top = mim(cell, cc_x, 4.0, CC_SIDE)
    ccp_bottom, ccp_top = mim(cell, cc_x, 4.0 + CC_SIDE + 3.0, CC_SIDE)
    rect(cell, "met3", ccn_bottom.left, ccn_bottom.bottom, ccp_bottom.right, ccp_bottom.top)
    rz_low, rz_high = poly_res(cell, rz_x, 10.0, RZ_LENGTH)
    via_stack(cell, rz_x, rz_low.center().y, "met1", "met3")
    rect(cell, "met3", rz_x - 0.25, rz_low.center().y - 0.25, ccn_bottom.right, rz_low.center().y + 0.25)

    # Feed out, gp and gn from the passives to their slots
    feeds = {}
    out_y = rz_high.center().y
    via_stack(cell, rz_x, out_y, "met1", "met3")
    feeds["out"] = (out_y, "met3", rz_x)
    for net, plate, y_feed in (("gn", ccn_top, 2.0), ("gp", ccp_top, ccp_top.top + 2.0)):
        spine = plate.center().x
        wire(cell, "met4", spine, plate.center().y, spine, y_feed, 1.0)
        feeds[net] = (y_feed, "met4", spine)

    # Join each net across the rows in its slot, and reach the edges for the ports
    extra = {net: [0.0] for net in PORTS_BELOW}
    extra.update({net: [top] for net in PORTS_ABOVE})
    for net, (y_feed, _, _) in feeds.items():
        extra.setdefault(net, []).append(y_feed)
    where = slots(cell, rows, SLOTS, BAND, extra)
    for net, (y_feed, metal, x_end) in feeds.items():
        x = where[net]
        via_stack(cell, x, y_feed, "met2", metal)
        wire(cell, metal, x, y_feed, x_end, y_feed, 0.5 if metal == "met3" else 1.0)

    # Label the ports at the cell's edges
    for net in PORTS_BELOW:
        label(cell, "met2", where[net], 0.0, net)
    for net in PORTS_ABOVE:
        label(cell, "met2", where[net], top, net)
    return layout, cell, rows


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/putrail.gds"
    layout, cell, rows = draw()
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    box = cell.dbbox()
    print(f"wrote {target}: {box.width():.1f} um x {box.height():.1f} um")

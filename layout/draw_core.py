#!/usr/bin/env python3
# Oscillator core layout
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20),
    "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
GRID = 0.005

# cut size, cut space, lower and upper pad of each via level
VIAS = {
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.32, 0.32),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.37, 0.50),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.50, 0.50),
}
METALS = ["m1", "m2", "m3", "m4"]


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Draws boxes into a cell through a placement (offset, rotation by quarter turns, mirror)."""

    def __init__(self, cell, matrix=(1, 0, 0, 1), offset=(0.0, 0.0)):
        self.cell, self.matrix, self.offset = cell, matrix, offset

    def point(self, x, y):
        a, b, c, d = self.matrix
        return (a * x + b * y + self.offset[0], c * x + d * y + self.offset[1])

    def at(self, x, y, flip=False, turn=0):
        local = (1, 0, 0, -1) if flip else (1, 0, 0, 1)
        for _ in range(turn % 4):
            a, b, c, d = local
            local = (-c, -d, a, b)
        a, b, c, d = self.matrix
        e, f, g, h = local
        return Canvas(self.cell, (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h), self.point(x, y))

    def rect(self, layer, x0, y0, x1, y1):
        (u0, v0), (u1, v1) = self.point(x0, y0), self.point(x1, y1)
        u0, u1, v0, v1 = snap(min(u0, u1)), snap(max(u0, u1)), snap(min(v0, v1)), snap(max(v0, v1))
        if u1 - u0 < GRID / 2 or v1 - v0 < GRID / 2:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((u0, v0), (u1, v1), *LAYERS[layer]))
        return (u0, v0, u1, v1)

    def label(self, layer, text, x, y):
        u, v = self.point(x, y)
        self.cell.add(gdstk.Label(text, (snap(u), snap(v)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts(canvas, layer, x0, y0, x1, y1, size, space):
    """Fill the box with as many square cuts as fit, centred, and return their centres."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
    centres = []
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * pitch, sy + j * pitch
            canvas.rect(layer, cx, cy, cx + size, cy + size)
            centres.append((cx + size / 2, cy + size / 2))
    return centres


def via(canvas, x, y, lower, upper):
    """Stack single vias from metal lower to metal upper, centred on (x, y)."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for bottom, top in zip(levels, levels[1:]):
        cut, size, space, low, high = VIAS[(bottom, top)]
        for layer, pad in ((bottom, low), (top, high)):
            canvas.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        canvas.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(canvas, layer, points, width):
    """Draw a Manhattan path as overlapping boxes."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        canvas.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# MOSFET rows
SD = 0.29          # source or drain strip between gates and at island ends
ISLAND_GAP = 0.27  # diffusion spacing between islands
HEAD = 0.49        # poly above the diffusion, holding the gate contact
GATE_CUT = 0.24    # gate contact above the diffusion, 0.235 um from a p+ source
BUS = 0.38         # metal2 bus height, wide enough to hold the via pads
TAP_LOW, TAP_HIGH = 0.85, 1.14
PAD = 0.1          # poly pad beyond each side of a short gate, which is too thin for its own contact


def mos_row(canvas, kind, width, length, islands, reach=None, extend=None, gate_reach=None, tap=True, tie=True,
            widths=None, tap_low=None):
    """Draw a row of gate fingers.

    islands is a list of diffusion islands, each a list [node, gate, node, ..., node] of
    net names. reach maps a source or drain net to the y (below the row) of its metal2
    bus, and extend to a y that its metal1 strips run down to without a bus. gate_reach
    maps a gate net to the height over the diffusion of a metal2 bus that joins its runs.
    widths gives narrower islands their own width, aligned to the row's gate side, and
    tap_low raises the tap to line it up with a neighbouring row.
    """
    reach, extend, gate_reach = reach or {}, extend or {}, gate_reach or {}
    implant = "nsdm" if kind == "n" else "psdm"
    body = "VSS" if kind == "n" else "VDD"
    short = length < 0.27
    pad = PAD if short else 0.0
    strips, gates, x = [], [], 0.0
    for island, island_width in zip(islands, widths or [width] * len(islands)):
        start, base = x, width - island_width
        for index, net in enumerate(island):
            if index % 2 == 0:
                neighbours = [island[k] for k in (index - 1, index + 1) if 0 <= k < len(island)]
                strips.append({"net": net, "x": x + SD / 2, "tied": all(n == net for n in neighbours), "base": base})
                x += SD
            else:
                shorted = island[index - 1] == net == island[index + 1]
                gates.append({"net": net, "x0": x, "x1": x + length, "dummy": shorted, "base": base})
                x += length
        canvas.rect("diff", start, base, x, width)
        x += ISLAND_GAP
    end = x - ISLAND_GAP
    low = max([TAP_LOW] + [dy + 0.6 for dy in gate_reach.values()] + ([tap_low] if tap_low else []))

    # draw gates and their contacts
    # Short gates of one net share a poly bar above the diffusion, so gates of different
    # nets must sit on separate islands.
    canvas.rect(implant, -0.125, -0.125, end + 0.125, width + 0.125)
    for before, after in zip(gates, gates[1:]):
        if short and before["net"] != after["net"] and after["x0"] - before["x1"] < SD + ISLAND_GAP:
            raise ValueError(f"short gates {before['net']} and {after['net']} share an island")
    for gate in gates:
        canvas.rect("poly", gate["x0"], gate["base"] - 0.13, gate["x1"], width + HEAD)
        centre = (gate["x0"] + gate["x1"]) / 2
        canvas.rect("licon", centre - 0.085, width + GATE_CUT, centre + 0.085, width + GATE_CUT + 0.17)
        if not gate["dummy"]:
            canvas.rect("mcon", centre - 0.085, width + GATE_CUT, centre + 0.085, width + GATE_CUT + 0.17)
    canvas.rect("npc", gates[0]["x0"] - 0.1 - pad, width + GATE_CUT - 0.1, gates[-1]["x1"] + 0.1 + pad,
                width + GATE_CUT + 0.27)

    # contact sources and drains
    # The outermost dummy strips on the body net also run up to the tap strip. A strip of a
    # narrow island has one contact, and gets enough local interconnect and metal for their
    # minimum areas.
    columns = []
    for strip in strips:
        cx = strip["x"]
        licons = cuts(canvas, "licon", cx - 0.085, strip["base"] + 0.06, cx + 0.085, width - 0.06, 0.17, 0.17)
        bottom_cut = min(y for _, y in licons) - 0.085
        top_cut = max(y for _, y in licons) + 0.085
        li_top = width + GATE_CUT + 0.17 if strip["tied"] else top_cut + 0.08
        canvas.rect("li", cx - 0.085, min(bottom_cut - 0.08, li_top - 0.35), cx + 0.085, li_top)
        mcons = cuts(canvas, "mcon", cx - 0.085, bottom_cut, cx + 0.085, top_cut, 0.17, 0.19)
        top = max(y for _, y in mcons) + 0.145
        bottom = min(min(y for _, y in mcons) - 0.145, top - 0.33)
        if strip["net"] in reach:
            bottom = reach[strip["net"]] - 0.16
            via(canvas, cx, reach[strip["net"]], "m1", "m2")
        if strip["net"] in extend:
            bottom = extend[strip["net"]]
        if tap and tie and strip["tied"] and strip in (strips[0], strips[-1]) and strip["net"] == body:
            top = width + low + 0.1
        canvas.rect("m1", cx - 0.13, bottom, cx + 0.13, top)
        columns.append((strip["net"], cx))

    # join gates of one net
    runs = []
    for gate in gates:
        if runs and runs[-1]["net"] == gate["net"]:
            runs[-1]["x1"] = gate["x1"]
            runs[-1]["dummy"] &= gate["dummy"]
        else:
            runs.append(dict(gate))
    for run in runs:
        x0, x1 = run["x0"] - pad, run["x1"] + pad
        for strip in strips:
            if strip["tied"] and strip["net"] == run["net"] and abs(strip["x"] - x0) < SD:
                x0 = strip["x"] - 0.085
            if strip["tied"] and strip["net"] == run["net"] and abs(strip["x"] - x1) < SD:
                x1 = strip["x"] + 0.085
        if short:
            canvas.rect("poly", run["x0"] - pad, width + 0.1, run["x1"] + pad, width + HEAD)
        canvas.rect("li", x0, width + GATE_CUT, x1, width + GATE_CUT + 0.17)
        if not run["dummy"]:
            canvas.rect("m1", run["x0"] - pad, width + GATE_CUT - 0.065, run["x1"] + pad, width + GATE_CUT + 0.235)

    # add gate buses
    for net, dy in gate_reach.items():
        xs = [(run["x0"] + run["x1"]) / 2 for run in runs if run["net"] == net]
        for cx in xs:
            canvas.rect("m1", cx - 0.13, width + GATE_CUT + 0.2, cx + 0.13, width + dy + 0.16)
            via(canvas, cx, width + dy, "m1", "m2")
        canvas.rect("m2", min(xs) - 0.16, width + dy - BUS / 2, max(xs) + 0.16, width + dy + BUS / 2)

    # add source and drain buses
    buses = {}
    for net, y in reach.items():
        xs = [cx for name, cx in columns if name == net]
        buses[net] = (min(xs) - 0.16, max(xs) + 0.16, y)
        canvas.rect("m2", min(xs) - 0.16, y - BUS / 2, max(xs) + 0.16, y + BUS / 2)

    # add the well or substrate tap
    high = low + TAP_HIGH - TAP_LOW
    if tap:
        canvas.rect("tap", 0, width + low, end, width + high)
        canvas.rect("psdm" if kind == "n" else "nsdm", -0.125, width + low - 0.125, end + 0.125, width + high + 0.125)
        cuts(canvas, "licon", 0.12, width + low + 0.06, end - 0.12, width + high - 0.06, 0.17, 0.17)
        canvas.rect("li", 0, width + low, end, width + high)
        cuts(canvas, "mcon", 0.12, width + low + 0.06, end - 0.12, width + high - 0.06, 0.17, 0.19)
        canvas.rect("m1", 0, width + low, end, width + high)
    return {"columns": columns, "runs": runs, "buses": buses, "end": end, "width": width,
            "tap": (width + low, width + high)}


def column(row, net, index=0):
    return [cx for name, cx in row["columns"] if name == net][index]


# Precision poly resistors
HEAD_LENGTH = 2.08   # poly beyond the body, holding the 2 um contact
RES_PITCH = 0.83


def poly_resistor(canvas, kind, segments, length, width=0.35):
    """Draw series segments side by side, joined at alternate ends by local interconnect.

    Returns the centres of the two free heads: (x, y) of the first segment's lower head
    and of the last segment's free head.
    """
    marker = "urpm" if kind == "xhigh" else "rpm"
    half = width / 2
    top = length + HEAD_LENGTH
    for index in range(segments):
        cx = index * RES_PITCH
        canvas.rect("poly", cx - half, -HEAD_LENGTH, cx + half, top)
        canvas.rect("polyres", cx - half, 0, cx + half, length)
        for y0, y1 in ((-2.0, 0), (length, length + 2.0)):
            canvas.rect("licon", cx - 0.095, y0, cx + 0.095, y1)
            canvas.rect("li", cx - half, y0 - 0.08, cx + half, y1 + 0.08)
            cuts(canvas, "mcon", cx - 0.085, y0 + 0.01, cx + 0.085, y1 - 0.01, 0.17, 0.19)
            canvas.rect("m1", cx - 0.125, y0 - 0.055, cx + 0.125, y1 + 0.055)
    for index in range(segments - 1):
        cx = index * RES_PITCH
        y0, y1 = (length, length + 2.0) if index % 2 == 0 else (-2.0, 0)
        canvas.rect("li", cx - half, y0 - 0.08, cx + RES_PITCH + half, y1 + 0.08)
    last = (segments - 1) * RES_PITCH
    canvas.rect(marker, -0.635, -HEAD_LENGTH - 0.2, last + 0.635, top + 0.2)
    canvas.rect("psdm", -0.285, -HEAD_LENGTH - 0.11, last + 0.285, top + 0.11)
    canvas.rect("npc", -0.27, -HEAD_LENGTH - 0.095, last + 0.27, top + 0.095)
    return (0.0, -1.0), (last, length + 1.0 if segments % 2 == 1 else -1.0)


# MIM capacitor
def mim(canvas, side_x, side_y):
    """Draw cap_mim_m3_1 with its lower-left capm corner at the origin; the top plate is metal4."""
    canvas.rect("capm", 0, 0, side_x, side_y)
    canvas.rect("m3", -0.2, -0.2, side_x + 0.2, side_y + 0.2)
    cuts(canvas, "via3", 0.3, 0.3, side_x - 0.3, side_y - 0.3, 0.2, 0.2)
    canvas.rect("m4", 0.2, 0.2, side_x - 0.2, side_y - 0.2)


# xo_amp
def draw_amp(library):
    cell = library.new_cell("xo_amp")
    top = Canvas(cell)

    # place limiter with xlimdiode and xreplica
    dummy = ["VDD", "VDD", "VDD"]
    left = ["VDD"] + ["PLIM", "stack", "PLIM", "VDD"] * 12 + ["PLIM", "PLIM"]
    right = ["top", "PLIM", "VDD"] + ["PLIM", "stack", "PLIM", "VDD"] * 13
    limiter = mos_row(top.at(0, 0), "p", 4.5, 0.5, [dummy, left, right, dummy],
                      reach={"VDD": -0.55, "stack": -1.15}, extend={"top": -2.6})

    # place starving row with xdiode
    # The row is mirrored under the limiter and shares its stack bus. Its islands line up
    # with the limiter's, so that xreplica's drain strip runs straight into xdiode's source.
    left = ["stack"] + ["PSTV", "XOUT", "PSTV", "stack"] * 12 + ["PSTV", "XOUT"]
    right = ["top", "PSTV", "PSTV"]
    far = ["XOUT", "PSTV", "stack"] + ["PSTV", "XOUT", "PSTV", "stack"] * 12
    starve = mos_row(top.at(0, -2.3, flip=True), "p", 4.0, 0.5, [dummy, left, right, far, dummy],
                     reach={"XOUT": -0.55, "stack": -1.15})

    # tie wells to VDD
    right = max(limiter["end"], starve["end"]) + 0.6
    top.rect("nwell", -1.0, -2.3 - 4.0 - TAP_HIGH - 0.18, right + 0.4, 4.5 + TAP_HIGH + 0.18)
    for x in (-0.6, right):
        wire(top, "m1", [(x, 4.5 + TAP_LOW + 0.145), (x, -2.3 - 4.0 - TAP_LOW - 0.145)], 0.3)
        wire(top, "m2", [(x, -0.55), (limiter["buses"]["VDD"][0 if x < 0 else 1], -0.55)], BUS)
        via(top, x, -0.55, "m1", "m2")
    wire(top, "m1", [(-0.6, 4.5 + TAP_LOW + 0.145), (right, 4.5 + TAP_LOW + 0.145)], 0.29)
    wire(top, "m1", [(-0.6, -2.3 - 4.0 - TAP_LOW - 0.145), (right, -2.3 - 4.0 - TAP_LOW - 0.145)], 0.29)

    # place gain device
    gain_x, gain_y = 2.0, -15.5
    fingers = ["VSS", "VSS", "VSS", "XIN", "XOUT", "XIN", "VSS", "XIN", "XOUT", "XIN", "VSS", "VSS", "VSS"]
    gain = mos_row(top.at(gain_x, gain_y), "n", 6.0, 1.0, [fingers], reach={"XOUT": -0.55, "VSS": -1.15}, tie=False)
    tap_y = gain_y + 6.0 + TAP_LOW + 0.145
    strap = gain_x - 0.6
    wire(top, "m1", [(strap, tap_y), (strap, gain_y - 1.15)], 0.3)
    wire(top, "m1", [(strap, tap_y), (gain_x + 1.0, tap_y)], 0.29)
    wire(top, "m2", [(strap, gain_y - 1.15), (gain_x + gain["buses"]["VSS"][0], gain_y - 1.15)], BUS)
    via(top, strap, gain_y - 1.15, "m1", "m2")

    # route XOUT
    drain_x = gain_x + 4.0
    wire(top, "m3", [(drain_x, gain_y - 0.55), (drain_x, -1.75)], 0.5)
    via(top, drain_x, gain_y - 0.55, "m2", "m3")
    via(top, drain_x, -1.75, "m2", "m3")

    # place bias resistor and route XIN
    res = top.at(14.0, -10.5, turn=3)
    head_out, head_in = (res.point(*head) for head in poly_resistor(res, "xhigh", 6, 24.5))
    via(top, *head_out, "m1", "m3")
    wire(top, "m3", [head_out, (head_out[0], -1.75)], 0.5)
    via(top, head_out[0], -1.75, "m2", "m3")
    gate_y = gain_y + 6.0 + GATE_CUT + 0.085
    gate_x = gain_x + gain["end"] + 1.2
    via(top, *head_in, "m1", "m3")
    wire(top, "m3", [head_in, (gate_x, head_in[1]), (gate_x, gate_y)], 0.5)
    wire(top, "m1", [(gain_x + gain["runs"][1]["x1"], gate_y), (gate_x, gate_y)], 0.3)
    via(top, gate_x, gate_y, "m1", "m3")

    # label ports
    top.label("m1", "VDD", 1.0, 4.5 + TAP_LOW + 0.145)
    top.label("m1", "PLIM", 10.0, 4.5 + GATE_CUT + 0.085)
    top.label("m1", "PSTV", 10.0, -2.3 - 4.0 - GATE_CUT - 0.085)
    top.label("m2", "XOUT", 10.0, -1.75)
    top.label("m1", "XIN", gate_x - 0.6, gate_y)
    top.label("m1", "VSS", gain_x + 1.0, tap_y)
    return cell


# xo_det
def draw_det(library):
    cell = library.new_cell("xo_det")
    top = Canvas(cell)

    # place capacitors, the two on VSS joined below
    hold_x, couple_y = 53.85, -19.66
    mim(top.at(0, 0), 49.85, 49.85)
    mim(top.at(hold_x, 0), 44.6, 44.6)
    top.rect("m3", 49.85, -0.2, hold_x, 0.6)
    mim(top.at(0, couple_y), 15.66, 15.66)

    # place follower and replica between their mirrors
    row_y = -9.0
    source_row = mos_row(top.at(21.0, row_y), "p", 4.0, 4.0,
                         [["VDD", "VDD", "VDD"], ["PDET", "PDET", "VDD", "PDET", "bias"], ["VDD", "VDD", "VDD"]],
                         reach={"VDD": -0.55, "bias": -1.15})
    top.rect("nwell", 21.0 - 0.18, row_y - 0.18, 21.0 + source_row["end"] + 0.18, row_y + 4.0 + TAP_HIGH + 0.18)
    follow_x = 21.0 + source_row["end"] + 2.0
    follow_row = mos_row(top.at(follow_x, row_y), "n", 4.0, 1.0,
                         [["VSS", "VSS", "VSS"], ["VDD", "gate", "hold"], ["bias", "bias", "VREP"], ["VSS", "VSS", "VSS"]],
                         reach={"VDD": -0.55, "bias": -1.15, "hold": -1.75, "VREP": -2.35})
    sink_x = follow_x + follow_row["end"] + 1.5
    sink_row = mos_row(top.at(sink_x, row_y), "n", 4.0, 8.0,
                       [["VSS", "VSS", "VSS"], ["NBIAS", "NBIAS", "VSS", "NBIAS", "VDET"], ["VSS", "VSS", "VSS"]],
                       reach={"VSS": -0.55, "VDET": -1.15})
    tap_y = row_y + 4.0 + TAP_LOW + 0.145
    wire(top, "m1", [(follow_x, tap_y), (sink_x + 1.0, tap_y)], 0.29)
    wire(top, "m2", [(21.0 + source_row["buses"]["VDD"][0], row_y - 0.55), (follow_x + follow_row["buses"]["VDD"][1], row_y - 0.55)], BUS)
    wire(top, "m2", [(21.0 + source_row["buses"]["bias"][0], row_y - 1.15), (follow_x + follow_row["buses"]["bias"][1], row_y - 1.15)], BUS)

    # place set-point and level resistors
    head_x = 93.0
    set_res = top.at(head_x - 1.0, -14.0, turn=1)
    set_ends = [set_res.point(*head) for head in poly_resistor(set_res, "high", 4, 66.0)]
    level_res = top.at(head_x - 1.0, -18.8, turn=1)
    level_ends = [level_res.point(*head) for head in poly_resistor(level_res, "high", 4, 67.5)]

    # place gate bias resistor
    bias_res = top.at(18.0, -13.0)
    gate_end, bias_end = (bias_res.point(*head) for head in poly_resistor(bias_res, "xhigh", 2, 7.35))

    # route gate
    follower_gate = follow_x + follow_row["runs"][1]["x0"] + 0.5
    gate_y = row_y + 4.0 + GATE_CUT + 0.085
    wire(top, "m3", [(15.66, gate_y), (follower_gate, gate_y)], 0.5)
    via(top, follower_gate, gate_y, "m1", "m3")
    wire(top, "m3", [(15.66, gate_end[1]), gate_end], 0.5)
    via(top, *gate_end, "m1", "m3")

    # route bias
    bias_x = 35.0
    wire(top, "m4", [(bias_x, 1.0), (bias_x, bias_end[1]), bias_end], 0.5)
    via(top, bias_x, row_y - 1.15, "m2", "m4")
    via(top, *bias_end, "m1", "m4")

    # route hold
    hold_end, vdet_end = set_ends[1], set_ends[0]
    wire(top, "m4", [(hold_end[0], 1.0), hold_end], 0.5)
    via(top, *hold_end, "m1", "m4")
    wire(top, "m2", [(follow_x + follow_row["buses"]["hold"][0], row_y - 1.75), (hold_end[0], row_y - 1.75), hold_end], BUS)

    # route VDET
    wire(top, "m2", [(sink_x + sink_row["buses"]["VDET"][1], row_y - 1.15), (95.5, row_y - 1.15), (95.5, vdet_end[1]), vdet_end], BUS)
    via(top, *vdet_end, "m1", "m2")

    # route VREP
    vrep_end, ground_end = level_ends[1], level_ends[0]
    wire(top, "m2", [(follow_x + follow_row["buses"]["VREP"][0], row_y - 2.35), (90.0, row_y - 2.35)], BUS)
    via(top, 90.0, row_y - 2.35, "m2", "m3")
    wire(top, "m3", [(90.0, row_y - 2.35), (90.0, vrep_end[1]), vrep_end], 0.5)
    via(top, *vrep_end, "m1", "m3")

    # route VSS
    wire(top, "m3", [(60.0, -0.2), (60.0, tap_y)], 0.5)
    via(top, 60.0, tap_y, "m1", "m3")
    wire(top, "m3", [(96.5, -0.2), (96.5, ground_end[1]), ground_end], 0.5)
    via(top, *ground_end, "m1", "m3")

    # label ports
    top.label("m4", "XIN", 7.8, couple_y + 7.8)
    top.label("m1", "VDD", 22.0, tap_y)
    top.label("m1", "VSS", sink_x + 2.0, tap_y)
    top.label("m1", "PDET", 21.0 + source_row["runs"][1]["x0"] + 1.0, gate_y)
    top.label("m1", "NBIAS", sink_x + sink_row["runs"][1]["x0"] + 1.0, gate_y)
    top.label("m2", "VDET", sink_x + sink_row["buses"]["VDET"][1], row_y - 1.15)
    top.label("m2", "VREP", follow_x + follow_row["buses"]["VREP"][0] + 0.2, row_y - 2.35)
    return cell


# xo_ota
def draw_ota(library):
    cell = library.new_cell("xo_ota")
    top = Canvas(cell)

    # place POTA mirror row
    mirror = ["VDD", "VDD", "VDD"]
    for drain in "BBBBTTDTTTBBBB":
        mirror += ["POTA", {"B": "PSTV", "T": "tail", "D": "POTA"}[drain], "POTA", "VDD"]
    mirror += ["VDD", "VDD"]
    tail_row = mos_row(top.at(0, 0), "p", 4.0, 1.0, [mirror], reach={"VDD": -0.55, "PSTV": -1.15, "tail": -1.75},
                       extend={"VDD": -2.3})

    # place input pair, interdigitated
    pair_x, pair_y = 14.2, -12.6
    fingers = ["left", "VREP", "tail", "VDET", "right", "VDET", "tail", "VREP", "left", "VREP", "tail", "VDET", "right"]
    dummy = ["VDD", "VDD", "VDD"]
    levels = {"tail": -0.55, "left": -1.15, "right": -1.75}

    # land the pair's drains on the load diodes' buses
    drains = {"left": levels["left"], "right": levels["right"]}
    pair = mos_row(top.at(pair_x, pair_y), "p", 8.0, 1.0, [dummy, fingers, dummy],
                   reach={"tail": levels["tail"], **drains}, gate_reach={"VREP": 0.95, "VDET": 1.55})
    middle = pair_x + pair["end"] / 2
    top.rect("nwell", -0.18, pair_y - 0.18, tail_row["end"] + 0.18, 4.0 + TAP_HIGH + 0.18)

    # place loads and output mirror
    load_y = -16.2
    island = ["VSS", "VSS", "VSS", "right", "PSTV", "right", "VSS", "right", "right"]
    loads = [island, ["left", "left", "VSS", "right", "PSTV", "right", "VSS", "VSS", "VSS"]]
    load_x = middle - (2 * (5 * SD + 4 * 2.0) + ISLAND_GAP) / 2
    bus = {net: load_y - (pair_y + levels[net]) for net in ("left", "right")}
    load_row = mos_row(top.at(load_x, load_y, flip=True), "n", 4.0, 2.0, loads,
                       reach={"VSS": -0.55, "PSTV": -1.15, **bus}, gate_reach={"right": 0.95})

    # tie load row tap to VSS
    tap_y = load_y - load_row["tap"][0] - 0.145
    wire(top, "m1", [(load_x - 0.6, tap_y), (load_x - 0.6, load_y + 0.55)], 0.3)
    wire(top, "m1", [(load_x - 0.6, tap_y), (load_x + 1.0, tap_y)], 0.29)
    wire(top, "m2", [(load_x - 0.6, load_y + 0.55), (load_x + load_row["buses"]["VSS"][0], load_y + 0.55)], BUS)
    via(top, load_x - 0.6, load_y + 0.55, "m1", "m2")

    # route tail and PSTV
    # Each strap continues a drain strip of the mirror row, so it never crosses one.
    tail_x, output_x = column(tail_row, "tail", 0), column(tail_row, "PSTV", 4)
    for x, upper, lower in ((tail_x, -1.75, pair_y - 0.55), (output_x, -1.15, load_y + 1.15)):
        wire(top, "m1", [(x, upper), (x, lower)], 0.26)
        via(top, x, lower, "m1", "m2")
    wire(top, "m2", [(tail_x, pair_y - 0.55), (pair_x + pair["buses"]["tail"][0], pair_y - 0.55)], BUS)
    wire(top, "m2", [(output_x, load_y + 1.15), (load_x + load_row["buses"]["PSTV"][1], load_y + 1.15)], BUS)

    # place decoupling capacitor over the rows
    cap_x, cap_y, side = 4.0, -22.0, 31.5
    mim(top.at(cap_x, cap_y), side, side)
    wire(top, "m4", [(1.5, -0.55), (cap_x + 1.0, -0.55)], 0.5)
    via(top, 1.5, -0.55, "m2", "m4")
    wire(top, "m3", [(cap_x + side, -1.15), (cap_x + side + 1.0, -1.15)], 0.5)
    wire(top, "m2", [(tail_row["buses"]["PSTV"][1], -1.15), (cap_x + side + 1.0, -1.15)], BUS)
    via(top, cap_x + side + 1.0, -1.15, "m2", "m3")

    # label ports
    top.label("m1", "VDD", 1.0, 4.0 + TAP_LOW + 0.145)
    top.label("m1", "POTA", 10.0, 4.0 + GATE_CUT + 0.085)
    top.label("m2", "PSTV", 10.0, -1.15)
    top.label("m2", "VREP", middle, pair_y + 8.0 + 0.95)
    top.label("m2", "VDET", middle, pair_y + 8.0 + 1.55)
    top.label("m1", "VSS", middle, tap_y)
    return cell


# xo_boost sizes, as in spice/xo_boost.spice
BOOST_GROUPS = (
    {"gain": 3, "switch": 8, "limit": 38, "starve": 38},
    {"gain": 7, "switch": 19, "limit": 88, "starve": 88},
)
GAIN_WIDTH, GAIN_LENGTH = 6.0, 1.0
SWITCH_WIDTH, SWITCH_LENGTH = 5.0, 0.15
LIMIT_WIDTH, STARVE_WIDTH, STACK_LENGTH = 4.5, 4.0, 0.5
PASS_WIDTH, KEEPER_WIDTH, SELECT_LENGTH = 1.0, 0.42, 0.15
SELECT_GAP = 2.9   # PMOS to NMOS row of a select's pass gates
TRACK_PITCH = 0.85


def fingers(outer, gate, inner, count):
    """An island of count gates on strips that alternate between outer and inner."""
    island = [outer]
    for index in range(count):
        island += [gate, inner if index % 2 == 0 else outer]
    return island


def span(island, length):
    return (len(island) + 1) // 2 * SD + len(island) // 2 * length


def fill_implants(canvas, kind, width, start, end, tap):
    """Cover the implant gaps between rows drawn one select at a time."""
    canvas.rect("nsdm" if kind == "n" else "psdm", start - 0.125, -0.125, end + 0.125, width + 0.125)
    canvas.rect("psdm" if kind == "n" else "nsdm", start - 0.125, tap[0] - 0.125, end + 0.125, tap[1] + 0.125)


def draw_select(canvas, group):
    """Draw one select's pass gates, pull-ups and inverter, PMOS above and NMOS mirrored below.

    Strips of one net line up in the two rows and join straight across the gap. Returns the
    block's width, its tap heights, its select gate contacts and the places where its nets
    leave it on metal2.
    """
    sel, selb, limit, starve = f"SEL{group}", f"sel{group}b", f"limit{group}", f"starve{group}"
    gap = SELECT_GAP

    # place PMOS row
    upper = {"VDD": -0.55, "PLIM": -0.55, starve: -1.15, limit: -1.75}
    islands = [[limit, sel, "VDD", sel, starve], ["VDD", sel, selb], [limit, selb, "PLIM"], ["PSTV", selb, starve]]
    prow = mos_row(canvas, "p", PASS_WIDTH, SELECT_LENGTH, islands, reach=upper,
                   extend={selb: -gap / 2, "PSTV": -gap + 0.55}, tie=False,
                   widths=[KEEPER_WIDTH, KEEPER_WIDTH, PASS_WIDTH, PASS_WIDTH])
    canvas.rect("nwell", -0.18, -0.18, prow["end"] + 0.18, PASS_WIDTH + TAP_HIGH + 0.18)

    # place NMOS row under the PMOS strips of the same nets
    lower_x = span(islands[0], SELECT_LENGTH) + ISLAND_GAP
    meet = {net: -(gap + y - 0.12) for net, y in upper.items() if net != "VDD"}
    meet[selb] = -gap / 2
    nrow = mos_row(canvas.at(lower_x, -gap, flip=True), "n", PASS_WIDTH, SELECT_LENGTH,
                   [["VSS", sel, selb], [limit, sel, "PLIM"], ["PSTV", sel, starve]],
                   reach={"VSS": -0.55, "PSTV": -0.55}, extend=meet, tie=False,
                   widths=[KEEPER_WIDTH, PASS_WIDTH, PASS_WIDTH])

    # tie PMOS tap and pull-up sources to the strap on the left
    ptap_y = PASS_WIDTH + TAP_LOW + 0.145
    wire(canvas, "m1", [(-0.6, ptap_y), (0.5, ptap_y)], 0.29)
    wire(canvas, "m2", [(-0.6, -0.55), (column(prow, "VDD"), -0.55)], BUS)
    via(canvas, -0.6, -0.55, "m1", "m2")

    # tie NMOS tap and inverter source through a jog on the left
    ntap_y = -gap - PASS_WIDTH - TAP_LOW - 0.145
    jog = lower_x - 0.44
    wire(canvas, "m1", [(jog - 0.16, ntap_y), (lower_x + 0.5, ntap_y)], 0.29)
    wire(canvas, "m2", [(lower_x + column(nrow, "VSS"), -gap + 0.55), (jog, -gap + 0.55), (jog, ntap_y)], 0.28)
    via(canvas, jog, ntap_y, "m1", "m2")

    # route inverter output over the PMOS row to its pass gates
    bar_y = PASS_WIDTH + GATE_CUT + 0.085
    selb_x = column(prow, selb)
    run = [run for run in prow["runs"] if run["net"] == selb][0]
    target = (run["x0"] + run["x1"]) / 2
    via(canvas, selb_x, 0.2, "m1", "m2")
    wire(canvas, "m2", [(selb_x, 0.2), (selb_x, bar_y), (target, bar_y)], 0.28)
    via(canvas, target, bar_y, "m1", "m2")

    # bring select gates up to metal2
    run = [run for run in prow["runs"] if run["net"] == sel][0]
    upper_gate = (run["x0"] + run["x1"]) / 2, bar_y
    via(canvas, *upper_gate, "m1", "m2")
    run = nrow["runs"][0]
    lower_gate = lower_x + run["x1"] - 0.075, -gap - PASS_WIDTH - GATE_CUT - 0.085
    via(canvas, *lower_gate, "m1", "m2")
    return {
        "end": prow["end"], "ptap": ptap_y, "ntap": ntap_y, "lower_x": lower_x,
        "upper_gate": upper_gate, "lower_gate": lower_gate,
        "exits": {"PLIM": (column(prow, "PLIM"), -0.55), starve: (column(prow, starve, 1), -1.15),
                  limit: (column(prow, limit, 1), -1.75), "PSTV": (lower_x + column(nrow, "PSTV"), -gap + 0.55)},
    }


# xo_boost
def draw_boost(library):
    cell = library.new_cell("xo_boost")
    top = Canvas(cell)
    groups = range(len(BOOST_GROUPS))

    # place pass gates of select 1 above those of select 0
    # The switch gates line up with select 0's NMOS gates, unless longer fingers push them lower.
    gain_y = -0.6
    height = SELECT_GAP + 2 * (PASS_WIDTH + TAP_HIGH) + 0.125 + 0.18
    select_y = {0: gain_y - 4.0}
    select_y[1] = select_y[0] + height + 0.6
    switch_y = min(gain_y - 2.9, select_y[0] - SELECT_GAP - PASS_WIDTH + SWITCH_WIDTH)
    selects = {group: draw_select(top.at(0, select_y[group]), group) for group in groups}
    tracks = ["SEL0", "SEL1", "PLIM", "PSTV", "limit1", "limit0", "starve1", "starve0"]
    track_x = {net: selects[0]["end"] + 0.9 + TRACK_PITCH * index for index, net in enumerate(tracks)}

    # place gain and switch rows
    # Both rows of a select start at the same x, so the selects' source buses stay apart.
    # The gain and switch sources have buses of their own, because strips at two pitches
    # would meet on a shared one.
    strap = max(track_x.values()) + 0.9
    dummy = ["VSS", "VSS", "VSS"]
    offset = span(dummy, GAIN_LENGTH) + ISLAND_GAP
    x = strap + 0.9 + offset
    gains, switches = [], []
    for group in groups:
        sizes, source = BOOST_GROUPS[group], f"source{group}"
        gain = fingers(source, "XIN", "XOUT", sizes["gain"])
        if group:
            gain = gain[::-1]
        islands = ([dummy] if group == 0 else []) + [gain] + ([dummy] if group == groups[-1] else [])
        origin = x - offset if group == 0 else x
        gains.append((origin, mos_row(top.at(origin, gain_y), "n", GAIN_WIDTH, GAIN_LENGTH, islands,
                                      reach={"XOUT": -1.15, source: -0.55})))
        switch = fingers("VSS", f"SEL{group}", source, sizes["switch"])
        switches.append((x, mos_row(top.at(x, switch_y, flip=True), "n", SWITCH_WIDTH, SWITCH_LENGTH, [switch],
                                    reach={"VSS": -0.55, source: -1.15}, tie=False)))
        x += max(span(gain, GAIN_LENGTH), span(switch, SWITCH_LENGTH)) + ISLAND_GAP
    gain_end = gains[-1][0] + gains[-1][1]["end"]

    # join sources, gates and taps of the selects
    # Metal3 straps join the two source buses of a select across the XOUT bus.
    for group in groups:
        xs = [origin + cx for origin, row in (gains[group], switches[group])
              for name, cx in row["columns"] if name == f"source{group}"]
        for y in (gain_y - 0.55, switch_y + 1.15):
            wire(top, "m2", [(min(xs), y), (max(xs), y)], BUS)
        count = int(max(xs) - min(xs) - 0.6) + 1
        for index in range(count):
            cx = (min(xs) + max(xs)) / 2 + index - (count - 1) / 2
            wire(top, "m3", [(cx, gain_y - 0.55), (cx, switch_y + 1.15)], 0.5)
            via(top, cx, gain_y - 0.55, "m2", "m3")
            via(top, cx, switch_y + 1.15, "m2", "m3")
    for row_y, rows, width, flip in ((gain_y, gains, GAIN_WIDTH, False), (switch_y, switches, SWITCH_WIDTH, True)):
        fill_implants(top.at(0, row_y, flip=flip), "n", width, rows[0][0], rows[-1][0] + rows[-1][1]["end"],
                      rows[0][1]["tap"])
    xin_y = gain_y + GAIN_WIDTH + GATE_CUT + 0.085
    runs = [(origin + run["x0"], origin + run["x1"]) for origin, row in gains for run in row["runs"] if run["net"] == "XIN"]
    wire(top, "m1", [(runs[0][0], xin_y), (runs[-1][1], xin_y)], 0.3)
    gain_tap = gain_y + GAIN_WIDTH + TAP_LOW + 0.145
    switch_tap = switch_y - SWITCH_WIDTH - TAP_LOW - 0.145
    switch_end = switches[-1][0] + switches[-1][1]["end"]
    wire(top, "m1", [(strap, gain_tap), (gain_end, gain_tap)], 0.29)
    wire(top, "m1", [(strap, gain_tap), (strap, switch_tap)], 0.3)
    wire(top, "m1", [(strap, switch_tap), (switch_end, switch_tap)], 0.29)
    wire(top, "m2", [(strap, switch_y + 0.55), (switch_end, switch_y + 0.55)], BUS)
    via(top, strap, switch_y + 0.55, "m1", "m2")

    # place limiter and starving rows, one pair of calls for each select
    # The starving rows are mirrored under the limiter rows and share their stack buses, and
    # every select's gate bus sits on its own height so that it can pass over the others.
    pair_x = gain_end + 2.0
    dummy = ["VDD", "VDD", "VDD"]
    offset = span(dummy, STACK_LENGTH) + ISLAND_GAP
    rise = 0.95 + 0.6 * groups[-1] + 0.6
    x = pair_x + offset
    limiters, starvers = [], []
    for group in groups:
        sizes, stack = BOOST_GROUPS[group], f"stack{group}"
        limit = fingers("VDD", f"limit{group}", stack, sizes["limit"])
        starve = fingers(stack, f"starve{group}", "XOUT", sizes["starve"])
        origin = x - offset if group == 0 else x
        sides = ([dummy] if group == 0 else [], [dummy] if group == groups[-1] else [])
        limiters.append((origin, mos_row(top.at(origin, 0), "p", LIMIT_WIDTH, STACK_LENGTH, sides[0] + [limit] + sides[1],
                                         reach={"VDD": -0.55, stack: -1.15}, gate_reach={f"limit{group}": 0.95 + 0.6 * group},
                                         tap_low=rise)))
        starvers.append((origin, mos_row(top.at(origin, -2.3, flip=True), "p", STARVE_WIDTH, STACK_LENGTH,
                                         sides[0] + [starve] + sides[1], reach={"XOUT": -0.55, stack: -1.15},
                                         gate_reach={f"starve{group}": 0.95 + 0.6 * group}, tap_low=rise)))
        x += max(span(limit, STACK_LENGTH), span(starve, STACK_LENGTH)) + ISLAND_GAP
    pair_end = max(origin + row["end"] for origin, row in limiters + starvers)
    for row_y, rows, width, flip in ((0, limiters, LIMIT_WIDTH, False), (-2.3, starvers, STARVE_WIDTH, True)):
        fill_implants(top.at(0, row_y, flip=flip), "p", width, rows[0][0], rows[-1][0] + rows[-1][1]["end"],
                      rows[0][1]["tap"])

    # tie wells and taps to VDD
    right = pair_end + 0.6
    upper_tap = LIMIT_WIDTH + rise + 0.145
    lower_tap = -2.3 - STARVE_WIDTH - rise - 0.145
    top.rect("nwell", pair_x - 1.0, lower_tap - 0.145 - 0.18, right + 0.4, upper_tap + 0.145 + 0.18)
    for cx in (pair_x - 0.6, right):
        wire(top, "m1", [(cx, upper_tap), (cx, lower_tap)], 0.3)
        via(top, cx, -0.55, "m1", "m2")
    wire(top, "m2", [(pair_x - 0.6, -0.55), (right, -0.55)], BUS)
    wire(top, "m1", [(pair_x - 0.6, upper_tap), (right, upper_tap)], 0.29)
    wire(top, "m1", [(pair_x - 0.6, lower_tap), (right, lower_tap)], 0.29)

    # route XOUT from the gain drains along the starving rows
    xs = [origin + cx for origin, row in gains + starvers for name, cx in row["columns"] if name == "XOUT"]
    wire(top, "m2", [(min(xs), -1.75), (max(xs), -1.75)], BUS)

    # run gate buses left to the tracks
    lines = {}
    for group in groups:
        for (origin, row), net, y in ((limiters[group], f"limit{group}", LIMIT_WIDTH + 0.95 + 0.6 * group),
                                      (starvers[group], f"starve{group}", -2.3 - STARVE_WIDTH - 0.95 - 0.6 * group)):
            run = [run for run in row["runs"] if run["net"] == net][0]
            wire(top, "m2", [(origin + (run["x0"] + run["x1"]) / 2, y), (track_x[net], y)], BUS)
            lines[net] = y

    # join VDD of the selects and carry it to the pair
    wire(top, "m1", [(-0.6, select_y[0] - 0.55), (-0.6, upper_tap)], 0.3)
    wire(top, "m2", [(-0.6, upper_tap), (pair_x - 0.6, upper_tap)], 0.28)
    via(top, -0.6, upper_tap, "m1", "m2")
    via(top, pair_x - 0.6, upper_tap, "m1", "m2")

    # tie select NMOS taps to the switch block's strap
    for group in groups:
        block = selects[group]
        wire(top, "m1", [(block["lower_x"], select_y[group] + block["ntap"]), (strap, select_y[group] + block["ntap"])], 0.29)

    # route select outputs and inputs on metal3 tracks
    # Each track is a metal3 column and every run to it is metal2, so the runs cross freely.
    ends = {net: set() for net in tracks}
    joins = {net: set() for net in tracks}
    for group in groups:
        block, y = selects[group], select_y[group]
        for net, (cx, level) in block["exits"].items():
            wire(top, "m2", [(cx, y + level), (track_x[net], y + level)], BUS)
            ends[net].add(y + level)
        gate_x, gate_y = block["upper_gate"]
        wire(top, "m2", [(gate_x, y + gate_y), (gate_x, y + block["ptap"]), (track_x[f"SEL{group}"], y + block["ptap"])], 0.28)
        ends[f"SEL{group}"].add(y + block["ptap"])
        gate_x, gate_y = block["lower_gate"]
        wire(top, "m2", [(gate_x, y + gate_y), (track_x[f"SEL{group}"], y + gate_y)], 0.28)
        ends[f"SEL{group}"].add(y + gate_y)
    for net, y in lines.items():
        ends[net].add(y)

    # feed SEL0 on metal2 and SEL1 on metal3 from the switch gates
    # SEL1's track sits right of SEL0's, and no track right of it reaches the switch gates'
    # height, so its metal3 run meets no other track.
    sel_y = switch_y - SWITCH_WIDTH - GATE_CUT - 0.085
    sel_x = [switches[group][0] + switches[group][1]["runs"][0]["x0"] + 0.075 for group in groups]
    wire(top, "m2", [(track_x["SEL0"], sel_y), (sel_x[0], sel_y)], 0.28)
    via(top, sel_x[0], sel_y, "m1", "m2")
    ends["SEL0"].add(sel_y)
    via(top, sel_x[1], sel_y, "m1", "m3")
    wire(top, "m3", [(sel_x[1], sel_y), (track_x["SEL1"], sel_y)], 0.3)
    joins["SEL1"].add(sel_y)
    for net, ys in ends.items():
        reach = ys | joins[net]
        wire(top, "m3", [(track_x[net], min(reach)), (track_x[net], max(reach))], 0.3)
        for y in sorted(ys):
            via(top, track_x[net], y, "m2", "m3")

    # label ports
    top.label("m1", "VDD", pair_x + 1.0, upper_tap)
    top.label("m1", "VSS", strap + 1.5, gain_tap)
    top.label("m1", "XIN", runs[0][0] + 0.5, xin_y)
    top.label("m2", "XOUT", pair_x - 1.5, -1.75)
    top.label("m3", "PLIM", track_x["PLIM"], (min(ends["PLIM"]) + max(ends["PLIM"])) / 2)
    top.label("m3", "PSTV", track_x["PSTV"], (min(ends["PSTV"]) + max(ends["PSTV"])) / 2)
    top.label("m1", "SEL0", sel_x[0], sel_y)
    top.label("m1", "SEL1", sel_x[1] + 0.5, sel_y)
    return cell


def main():
    cells = {"xo_amp": draw_amp, "xo_boost": draw_boost, "xo_det": draw_det, "xo_ota": draw_ota}
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    names = sys.argv[2:] or list(cells)
    unknown = set(names) - set(cells)
    if unknown:
        sys.exit(f"draw_core.py: no cell {', '.join(sorted(unknown))}")
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        draw = cells[name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(library)
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()

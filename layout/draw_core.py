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


def mos_row(canvas, kind, width, length, islands, reach=None, extend=None, gate_reach=None, tap=True, tie=True):
    """Draw a row of gate fingers.

    islands is a list of diffusion islands, each a list [node, gate, node, ..., node] of
    net names. reach maps a source or drain net to the y (below the row) of its metal2
    bus, and extend to a y that its metal1 strips run down to without a bus. gate_reach
    maps a gate net to the height over the diffusion of a metal2 bus that joins its runs.
    """
    reach, extend, gate_reach = reach or {}, extend or {}, gate_reach or {}
    implant = "nsdm" if kind == "n" else "psdm"
    body = "VSS" if kind == "n" else "VDD"
    strips, gates, x = [], [], 0.0
    for island in islands:
        start = x
        for index, net in enumerate(island):
            if index % 2 == 0:
                neighbours = [island[k] for k in (index - 1, index + 1) if 0 <= k < len(island)]
                strips.append({"net": net, "x": x + SD / 2, "tied": all(n == net for n in neighbours)})
                x += SD
            else:
                shorted = island[index - 1] == net == island[index + 1]
                gates.append({"net": net, "x0": x, "x1": x + length, "dummy": shorted})
                x += length
        canvas.rect("diff", start, 0, x, width)
        x += ISLAND_GAP
    end = x - ISLAND_GAP

    # draw gates and their contacts
    canvas.rect(implant, -0.125, -0.125, end + 0.125, width + 0.125)
    if length < 0.27:
        raise ValueError("gate too short for a contact on its own poly")
    for gate in gates:
        canvas.rect("poly", gate["x0"], -0.13, gate["x1"], width + HEAD)
        centre = (gate["x0"] + gate["x1"]) / 2
        canvas.rect("licon", centre - 0.085, width + GATE_CUT, centre + 0.085, width + GATE_CUT + 0.17)
        if not gate["dummy"]:
            canvas.rect("mcon", centre - 0.085, width + GATE_CUT, centre + 0.085, width + GATE_CUT + 0.17)
    canvas.rect("npc", gates[0]["x0"] - 0.1, width + GATE_CUT - 0.1, gates[-1]["x1"] + 0.1, width + GATE_CUT + 0.27)

    # contact sources and drains
    # The outermost strips on the body net also run up to the tap strip.
    columns = []
    for strip in strips:
        cx = strip["x"]
        licons = cuts(canvas, "licon", cx - 0.085, 0.06, cx + 0.085, width - 0.06, 0.17, 0.17)
        low = min(y for _, y in licons) - 0.085
        high = max(y for _, y in licons) + 0.085
        canvas.rect("li", cx - 0.085, low - 0.08, cx + 0.085, width + GATE_CUT + 0.17 if strip["tied"] else high + 0.08)
        mcons = cuts(canvas, "mcon", cx - 0.085, low, cx + 0.085, high, 0.17, 0.19)
        top = max(y for _, y in mcons) + 0.145
        bottom = min(y for _, y in mcons) - 0.145
        if strip["net"] in reach:
            bottom = reach[strip["net"]] - 0.16
            via(canvas, cx, reach[strip["net"]], "m1", "m2")
        if strip["net"] in extend:
            bottom = extend[strip["net"]]
        if tap and tie and strip in (strips[0], strips[-1]) and strip["net"] == body:
            top = width + max([TAP_LOW] + [dy + 0.6 for dy in gate_reach.values()]) + 0.1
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
        x0, x1 = run["x0"], run["x1"]
        for strip in strips:
            if strip["tied"] and strip["net"] == run["net"] and abs(strip["x"] - x0) < SD:
                x0 = strip["x"] - 0.085
            if strip["tied"] and strip["net"] == run["net"] and abs(strip["x"] - x1) < SD:
                x1 = strip["x"] + 0.085
        canvas.rect("li", x0, width + GATE_CUT, x1, width + GATE_CUT + 0.17)
        if not run["dummy"]:
            canvas.rect("m1", run["x0"], width + GATE_CUT - 0.065, run["x1"], width + GATE_CUT + 0.235)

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
    low = max([TAP_LOW] + [dy + 0.6 for dy in gate_reach.values()])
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


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("xo_amp", draw_amp), ("xo_det", draw_det), ("xo_ota", draw_ota)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(library)
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()

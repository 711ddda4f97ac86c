# =============================================================================
# cgm_ref.py  --  drawn layout of the Dalgem bias core
# =============================================================================
import os
import sys

from common import (M1, NWELL, RES, RING_GAP, RING_W, ROOT, ROW_GAP, SPINE_P, STRIP_GAP, TRACK,
                    WELL_GAP, Block, Drawing, Placed, boxes, check_units, draw_caps, draw_row,
                    draw_straps, hull, ring, row_base, snap, tap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "cgm_ref.gds")
NETLIST = os.path.join(ROOT, "cells", "cgm_ref.sp")

# -----------------------------------------------------------------------------
# Layout-only strips, shorted to VSS (LVS drops them)
DUMMIES = {
    "xrpd": "xrp",
    "xrhd": "xrh",
    "xsd1": "xs2",
    "xsd2": "xs2",
}

# -----------------------------------------------------------------------------
# Rows: unit, gate, source, drain (resistor: "", bottom end, top end)
# -----------------------------------------------------------------------------
# Trim row: unit strips D seg5 seg4 seg3 seg2 seg1 seg0 D, then the switches.
# A strip's nets are bottom, top; a net shared by neighbours on one side is a Metal1 jumper.
ROW_S = [
    ("xsd1", "",      "VSS",  "VSS"),
    ("xs5a", "",      "r5",   "a51"),
    ("xs5b", "",      "a52",  "a51"),
    ("xs5c", "",      "a52",  "a53"),
    ("xs5d", "",      "a54",  "a53"),
    ("xs5e", "",      "a54",  "a55"),
    ("xs5f", "",      "a56",  "a55"),
    ("xs5g", "",      "a56",  "a57"),
    ("xs5h", "",      "r4",   "a57"),
    ("xs4a", "",      "r4",   "a41"),
    ("xs4b", "",      "a42",  "a41"),
    ("xs4c", "",      "a42",  "a43"),
    ("xs4d", "",      "r3",   "a43"),
    ("xs3a", "",      "r3",   "a31"),
    ("xs3b", "",      "r2",   "a31"),
    ("xs2",  "",      "r2",   "r1"),
    ("xs1",  "",      "r0",   "r1"),
    ("xs1",  "",      "r0",   "r1"),
    ("xs0",  "",      "r0",   "VSS"),
    ("xs0",  "",      "r0",   "VSS"),
    ("xs0",  "",      "r0",   "VSS"),
    ("xs0",  "",      "r0",   "VSS"),
    ("xsd2", "",      "VSS",  "VSS"),
    ("xw5",  "TRIM5", "r4",   "r5"),
    ("xw4",  "TRIM4", "r3",   "r4"),
    ("xw3",  "TRIM3", "r2",   "r3"),
    ("xw2",  "TRIM2", "r1",   "r2"),
    ("xw1",  "TRIM1", "r0",   "r1"),
    ("xw0",  "TRIM0", "VSS",  "r0"),
]
# Reference row D M2 M2 M1 M2 M2 D
ROW_A = [
    ("xdn1", "VSS",  "VSS",  "VSS"),
    ("xm2",  "n1",   "s2",   "d2"),
    ("xm2",  "n1",   "s2",   "d2"),
    ("xm1",  "n1",   "VSS",  "n1"),
    ("xm2",  "n1",   "s2",   "d2"),
    ("xm2",  "n1",   "s2",   "d2"),
    ("xdn2", "VSS",  "VSS",  "VSS"),
]
# Cascode bias, distribution, start-up
ROW_B = [
    ("xmcb", "cb",   "VSS",  "cb"),
    ("xmcr", "vcas", "cb",   "vcas"),
    ("xmc",  "vcas", "d2",   "pg"),
    ("xmc",  "vcas", "d2",   "pg"),
    ("xmbn", "VBN",  "VSS",  "VBN"),
    ("xm6",  "n1",   "VSS",  "VBP"),
    ("xmdn", "n1",   "VSS",  "sug"),
    ("xmsu", "sug",  "sus",  "pg"),
    ("xrsu", "",     "sus",  "n1"),
]
# Mirror row D M4 M3 M5 M7 M5 M3 M4 D, load diode
ROW_P = [
    ("xdp1", "VDD",  "VDD",  "VDD"),
    ("xm4",  "pg",   "VDD",  "pg"),
    ("xm3",  "pg",   "VDD",  "n1"),
    ("xm5",  "pg",   "VDD",  "VBN"),
    ("xm7",  "pg",   "VDD",  "vcas"),
    ("xm5",  "pg",   "VDD",  "VBN"),
    ("xm3",  "pg",   "VDD",  "n1"),
    ("xm4",  "pg",   "VDD",  "pg"),
    ("xdp2", "VDD",  "VDD",  "VDD"),
    ("xmbp", "VBP",  "VDD",  "VBP"),
]
# Start-up pull-up
ROW_Q = [
    ("xmpu", "VSS",  "VDD",  "sug"),
]
# Resistor strips, bottom up: strip, left end, right end
STRIPS = [
    ("xrhd", "VSS",  "VSS"),
    ("xrh",  "r5",   "rm"),
    ("xrp",  "s2",   "rm"),
    ("xrpd", "VSS",  "VSS"),
]

# -----------------------------------------------------------------------------
# Straps (Metal2) and spines (Metal3)
# -----------------------------------------------------------------------------
# Strap order: nearest the devices first
TRACKS = {
    "S": {"below": ["VSS", "r0", "r1", "r2", "r3", "r4", "r5"],
          "above": ["TRIM0", "TRIM2", "TRIM4", "TRIM1", "TRIM3", "TRIM5"]},     # alternate: labels apart
    "A": {"below": ["VSS", "s2", "d2"],                 "above": ["n1"]},
    "B": {"below": ["VSS", "d2", "pg", "VBP", "sus"],   "above": ["cb", "vcas", "VBN", "n1", "sug"]},
    "P": {"below": ["VDD", "n1", "VBN", "vcas"],        "above": ["pg", "VBP"]},
    "Q": {"below": ["VDD", "sug"],                      "above": ["VSS"]},
}
SPINES = ["VSS", "VDD", "s2", "d2", "n1", "pg", "vcas", "VBN", "VBP", "sug", "r5"]
TRIMS  = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]
LABELS = ["VDD", "VSS", "VBN", "VBP", "n1", "sug", "sus"] + TRIMS
EDGE   = TRIMS    # straps out to the right edge
# Cap terminals: Metal4 strap level above the ntap ring
CAP_LEVELS = {"VSS": 1.6, "VBN": 2.4, "VDD": 3.2, "VBP": 4.0}


# -----------------------------------------------------------------------------
# Resistor strips along x, right ends aligned
# -----------------------------------------------------------------------------
def draw_strips(d, right, y):
    pads = {}
    for key, left_net, right_net in STRIPS:
        cell = d.block.cell(key)
        body = hull(boxes(cell, RES))
        dev = Placed(key, d.block.kind(key), cell, right - body[3], y + body[2], rotate=True)
        d.top.add(dev.ref)
        left_pad, right_pad = dev.metal[0], dev.metal[-1]
        pads[key] = right_pad
        for pad, net in ((left_pad, left_net), (right_pad, right_net)):
            if net != "rm":
                cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
                d.via1(snap(cx), snap(cy))
                d.end(net, cy, cx)
        y += (body[2] - body[0]) + STRIP_GAP
    # rm: adjacent right ends in Metal1
    a, b = pads["xrp"], pads["xrh"]
    cx = (a[0] + a[2]) / 2
    d.rect(M1, cx - 0.15, (b[1] + b[3]) / 2, cx + 0.15, (a[1] + a[3]) / 2)
    return y - STRIP_GAP


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block("cgm_ref", NETLIST, OUT, DUMMIES)
    rows = ROW_S + ROW_A + ROW_B + ROW_P + ROW_Q + STRIPS
    check_units(block, [key for key, *_ in rows] + ["xcbp", "xcbn"])
    d = Drawing(block, block.lib.new_cell("cgm_ref"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}

    # NMOS region: strips, trim row, tie bar, reference row, bias row
    y = draw_strips(d, inner + 0.5 + block.devices["xrp"][2], inner)
    y = draw_row(d, ROW_S, TRACKS["S"], inner, row_base(y + RING_GAP, TRACKS["S"]))
    bar = snap(y - TRACK / 2 + RING_GAP)
    y = bar + RING_W + RING_GAP - TRACK / 2
    y = draw_row(d, ROW_A, TRACKS["A"], inner, row_base(y, TRACKS["A"]))
    y = draw_row(d, ROW_B, TRACKS["B"], inner, row_base(y + ROW_GAP - TRACK, TRACKS["B"]))
    p_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # PMOS region: mirror row, pull-up, one NWell
    n_bottom = snap(p_top + WELL_GAP)
    y = draw_row(d, ROW_P, TRACKS["P"], inner, row_base(n_bottom + inner, TRACKS["P"]))
    y = draw_row(d, ROW_Q, TRACKS["Q"], inner, row_base(y + ROW_GAP - TRACK, TRACKS["Q"]))
    n_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # Rings as wide as the widest row or strip
    right = snap(max(x for ends in d.ends.values() for _, x, _ in ends) + inner)
    ring(d, 0.0, 0.0, right, p_top, ptap=True)
    tap(d, RING_W, bar, right - RING_W, bar + RING_W, ptap=True)     # LU.b: ties within 20 um
    ring(d, 0.0, n_bottom, right, n_top, ptap=False)
    d.rect(NWELL, -0.31, n_bottom - 0.31, right + 0.31, n_top + 0.31)

    # Caps at the top edge
    levels = {net: snap(n_top + dy) for net, dy in CAP_LEVELS.items()}
    caps = [("xcbn", "VBN", "VSS"), ("xcbp", "VBP", "VDD")]
    draw_caps(d, caps, 1.0, snap(max(levels.values()) + 2.45), levels)

    draw_straps(d, spine_x, {"VSS": (0.0, p_top), "VDD": (n_bottom, n_top)}, right, LABELS, EDGE)

    block.write(d.top)


if __name__ == "__main__":
    build()

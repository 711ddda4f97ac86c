# =============================================================================
# gm_cell.py  --  drawn layout of the Dalgem transconductor
# =============================================================================
import os
import sys

from common import (NWELL, RING_GAP, RING_W, ROOT, ROW_GAP, SPINE_P, TRACK, WELL_GAP, Block,
                    Drawing, check_units, draw_row, draw_straps, ring, row_base, row_width, snap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "gm_cell.gds")
NETLIST = os.path.join(ROOT, "cells", "gm_cell.sp")

# -----------------------------------------------------------------------------
# Layout-only dummies, every terminal on its rail (LVS drops them)
# -----------------------------------------------------------------------------
DUMMIES = {
    "xdt1": "xmt",  "xdt2": "xmt",     # tail row ends
    "xdn1": "xmp",  "xdn2": "xmp",     # pair row ends
    "xdp1": "xlfp", "xdp2": "xlfp",    # load row ends
}

# -----------------------------------------------------------------------------
# Rows: unit, gate, source, drain
# -----------------------------------------------------------------------------
# Tail row D T T T T D: four units of one device, symmetric about the cell's axis
ROW_T = [
    ("xdt1", "VSS",   "VSS",  "VSS"),
    ("xmt",  "VBN",   "VSS",  "TAIL"),
    ("xmt",  "VBN",   "VSS",  "TAIL"),
    ("xmt",  "VBN",   "VSS",  "TAIL"),
    ("xmt",  "VBN",   "VSS",  "TAIL"),
    ("xdt2", "VSS",   "VSS",  "VSS"),
]
# Pair row D A B B A D: A = xmp (INP), B = xmn (INN), one centroid
ROW_N = [
    ("xdn1", "VSS",   "VSS",  "VSS"),
    ("xmp",  "INP",   "TAIL", "OUTN"),
    ("xmn",  "INN",   "TAIL", "OUTP"),
    ("xmn",  "INN",   "TAIL", "OUTP"),
    ("xmp",  "INP",   "TAIL", "OUTN"),
    ("xdn2", "VSS",   "VSS",  "VSS"),
]
# Load row D P N N P D: OUTP's and OUTN's loads on one centroid
ROW_P = [
    ("xdp1", "VDD",   "VDD",  "VDD"),
    ("xlfp", "VBP",   "VDD",  "OUTP"),
    ("xlfn", "VBP",   "VDD",  "OUTN"),
    ("xlcn", "VCMFB", "VDD",  "OUTN"),
    ("xlcp", "VCMFB", "VDD",  "OUTP"),
    ("xdp2", "VDD",   "VDD",  "VDD"),
]

# -----------------------------------------------------------------------------
# Straps (Metal2) and spines (Metal3), every port down to the cell's floor
# -----------------------------------------------------------------------------
# Strap order: nearest the devices first
TRACKS = {
    "T": {"below": ["VSS"],                  "above": ["VBN", "TAIL"]},
    "N": {"below": ["TAIL", "VSS"],          "above": ["OUTN", "INP", "INN", "OUTP"]},
    "P": {"below": ["OUTP", "VDD", "OUTN"],  "above": ["VBP", "VCMFB"]},
}
# P and N side by side in mirror order, so that each couples alike; quiet nets at both ends
SPINES = ["VDD", "VBN", "VBP", "VCMFB", "TAIL", "OUTN", "INP", "INN", "OUTP", "VSS"]
LABELS = SPINES
FLOOR  = 0.0     # spines end here: biquad taps them from below


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block("gm_cell", NETLIST, OUT, DUMMIES)
    rows = {"T": ROW_T, "N": ROW_N, "P": ROW_P}
    check_units(block, [key for row in rows.values() for key, *_ in row])
    d = Drawing(block, block.lib.new_cell("gm_cell"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}
    wide = max(row_width(block, row) for row in rows.values())
    x0 = {k: snap(inner + (wide - row_width(block, row)) / 2) for k, row in rows.items()}    # centred

    # NMOS region: tail row, pair row
    y = draw_row(d, ROW_T, TRACKS["T"], x0["T"], row_base(inner - TRACK / 2, TRACKS["T"]))
    y = draw_row(d, ROW_N, TRACKS["N"], x0["N"], row_base(y + ROW_GAP - TRACK, TRACKS["N"]))
    p_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # PMOS region: load row in one NWell
    n_bottom = snap(p_top + WELL_GAP)
    y = draw_row(d, ROW_P, TRACKS["P"], x0["P"], row_base(n_bottom + inner, TRACKS["P"]))
    n_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    right = snap(inner + wide + inner)
    ring(d, 0.0, 0.0, right, p_top, ptap=True)
    ring(d, 0.0, n_bottom, right, n_top, ptap=False)
    d.rect(NWELL, -0.31, n_bottom - 0.31, right + 0.31, n_top + 0.31)

    draw_straps(d, spine_x, {"VSS": (0.0, p_top), "VDD": (n_bottom, n_top)}, right, LABELS,
                floor=FLOOR)
    block.write(d.top)


if __name__ == "__main__":
    build()

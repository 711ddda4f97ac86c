# =============================================================================
# cm_amp.py  --  drawn layout of one common-mode amplifier unit
# =============================================================================
import os
import sys

from common import (M1, NWELL, RING_GAP, RING_W, ROOT, ROW_GAP, SPINE_P, TRACK, WELL_GAP, Block,
                    Drawing, check_units, draw_row, draw_straps, ring, row_base, snap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "cm_amp.gds")
NETLIST = os.path.join(ROOT, "cells", "cm_amp.sp")

# -----------------------------------------------------------------------------
# Layout-only devices, tied off (LVS drops them)
# -----------------------------------------------------------------------------
DUMMIES = {"xdn1": "xma", "xdn2": "xma", "xdp1": "xda", "xdp2": "xda"}

# -----------------------------------------------------------------------------
# Rows: unit, gate, source, drain
# -----------------------------------------------------------------------------
# Tail unit
# Hazard: the tail stays one 16 um finger, as the filter's tails and VBN's diode; split in four
# fingers it carried 44% less in weak inversion.
ROW_T = [
    ("xmt",  "VBN",   "VSS", "TC"),
]
# Pair D A B B A D
ROW_A = [
    ("xdn1", "VSS",   "VSS", "VSS"),
    ("xma",  "CM",    "TC",  "DA"),
    ("xmb",  "VCM",   "TC",  "VCMFB"),
    ("xmb",  "VCM",   "TC",  "VCMFB"),
    ("xma",  "CM",    "TC",  "DA"),
    ("xdn2", "VSS",   "VSS", "VSS"),
]
# Diodes D A B B A D, one NWell
ROW_P = [
    ("xdp1", "VDD",   "VDD", "VDD"),
    ("xda",  "DA",    "VDD", "DA"),
    ("xdb",  "VCMFB", "VDD", "VCMFB"),
    ("xdb",  "VCMFB", "VDD", "VCMFB"),
    ("xda",  "DA",    "VDD", "DA"),
    ("xdp2", "VDD",   "VDD", "VDD"),
]

# -----------------------------------------------------------------------------
# Straps (Metal2) and spines (Metal3)
# -----------------------------------------------------------------------------
# Strap order: nearest the devices first
TRACKS = {
    "T": {"below": ["VSS"],          "above": ["TC", "VBN"]},
    "A": {"below": ["VSS", "TC"],    "above": ["CM", "VCM", "DA", "VCMFB"]},
    "P": {"below": ["VDD"],          "above": ["DA", "VCMFB"]},
}
SPINES = ["TC", "DA", "VCMFB"]
EDGE   = ["CM", "VCM", "VBN"]        # straps out to the right edge
LABELS = ["CM", "VCM", "VBN", "VCMFB"]


def to_ring(d, net):
    """Each strap of a ring's net reaches the ring's left side."""
    for y in {y for y, _, _ in d.ends[net]}:
        d.end(net, y, RING_W / 2)


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block("cm_amp", NETLIST, OUT, DUMMIES)
    check_units(block, [key for key, *_ in ROW_T + ROW_A + ROW_P])
    d = Drawing(block, block.lib.new_cell("cm_amp"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}

    # NMOS region: tail row, pair row
    y = draw_row(d, ROW_T, TRACKS["T"], inner, row_base(inner - TRACK / 2, TRACKS["T"]))
    y = draw_row(d, ROW_A, TRACKS["A"], inner, row_base(y + ROW_GAP - TRACK, TRACKS["A"]))
    p_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # PMOS region: diode row, one NWell
    n_bottom = snap(p_top + WELL_GAP)
    y = draw_row(d, ROW_P, TRACKS["P"], inner, row_base(n_bottom + inner, TRACKS["P"]))
    n_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # Rings as wide as the widest row
    right = snap(max(dev.box[2] for dev in d.placed) + inner)
    ring(d, 0.0, 0.0, right, p_top, ptap=True)
    ring(d, 0.0, n_bottom, right, n_top, ptap=False)
    d.rect(NWELL, -0.31, n_bottom - 0.31, right + 0.31, n_top + 0.31)

    to_ring(d, "VSS")
    to_ring(d, "VDD")
    draw_straps(d, spine_x, {"VSS": (0.0, p_top), "VDD": (n_bottom, n_top)}, right, LABELS, EDGE)
    d.text("VSS", M1, RING_W / 2, p_top / 2)
    d.text("VDD", M1, RING_W / 2, (n_bottom + n_top) / 2)
    block.write(d.top)


if __name__ == "__main__":
    build()

# =============================================================================
# vcm_gen.py  --  drawn layout of the common-mode reference
# =============================================================================
import os
import sys

from common import (M1, NWELL, RING_GAP, RING_W, ROOT, SPINE_P, TRACK, WELL_GAP, Block, Drawing,
                    check_units, draw_caps, draw_row, draw_straps, ring, row_base, snap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "vcm_gen.gds")
NETLIST = os.path.join(ROOT, "cells", "vcm_gen.sp")

# -----------------------------------------------------------------------------
# Rows: unit, gate, source, drain
# -----------------------------------------------------------------------------
# Follower row D xf D, the replica beside it on X, then the sink and the reference
ROW_N = [
    ("xdn1", "VSS",  "VSS",  "VSS"),
    ("xf",   "VBN",  "X",    "N"),
    ("xdn2", "VSS",  "VSS",  "VSS"),
    ("xrep", "VCM",  "X",    "VCM"),
    ("xs",   "N",    "VSS",  "X"),
    ("xmr",  "VBN",  "VSS",  "PD"),
]
# Mirror row: follower current, diode, replica current
ROW_P = [
    ("xpf",  "PD",   "VDD",  "N"),
    ("xpd",  "PD",   "VDD",  "PD"),
    ("xpo",  "PD",   "VDD",  "VCM"),
]
CAPS = [("xcc", "N", "X")]          # top plate on N, bottom plate on X

# -----------------------------------------------------------------------------
# Straps (Metal2) and spines (Metal3)
# -----------------------------------------------------------------------------
# Strap order: nearest the devices first
TRACKS = {
    "N": {"below": ["VSS", "X", "PD"],   "above": ["VBN", "N", "VCM"]},
    "P": {"below": ["VDD", "VCM", "N"],  "above": ["PD"]},
}
SPINES = ["X", "N", "PD", "VCM"]
LABELS = ["VCM", "VBN"]
# Cap terminals: Metal4 strap level above the ntap ring
CAP_LEVELS = {"X": 1.6, "N": 2.4}


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block("vcm_gen", NETLIST, OUT)
    check_units(block, [key for key, *_ in ROW_N + ROW_P + CAPS])
    d = Drawing(block, block.lib.new_cell("vcm_gen"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}

    # NMOS region: follower row
    y = draw_row(d, ROW_N, TRACKS["N"], inner, row_base(inner - TRACK / 2, TRACKS["N"]))
    p_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # PMOS region: mirror row, one NWell
    n_bottom = snap(p_top + WELL_GAP)
    y = draw_row(d, ROW_P, TRACKS["P"], inner, row_base(n_bottom + inner - TRACK / 2, TRACKS["P"]))
    n_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # Rings as wide as the widest row
    right = snap(max(x for ends in d.ends.values() for _, x, _ in ends) + inner)
    ring(d, 0.0, 0.0, right, p_top, ptap=True)
    ring(d, 0.0, n_bottom, right, n_top, ptap=False)
    d.rect(NWELL, -0.31, n_bottom - 0.31, right + 0.31, n_top + 0.31)

    # Loop cap at the top edge
    levels = {net: snap(n_top + dy) for net, dy in CAP_LEVELS.items()}
    draw_caps(d, CAPS, 1.0, snap(max(levels.values()) + 2.45), levels)

    # Supply straps run left onto their ring (no supply spine)
    for net in ("VSS", "VDD"):
        for y, _, metal in {(y, 0, m) for y, _, m in d.ends[net]}:
            d.end(net, y, RING_W / 2, metal)
    draw_straps(d, spine_x, {"VSS": (0.0, p_top), "VDD": (n_bottom, n_top)}, right, LABELS)
    d.text("VSS", M1, RING_W / 2, p_top / 2)
    d.text("VDD", M1, RING_W / 2, (n_bottom + n_top) / 2)
    block.write(d.top)


if __name__ == "__main__":
    build()

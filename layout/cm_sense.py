# =============================================================================
# cm_sense.py  --  drawn layout of the common-mode sense
# =============================================================================
import os
import sys

from common import (M1, RING_GAP, RING_W, ROOT, SPINE_P, TRACK, Block, Drawing, check_units,
                    draw_caps, draw_row, draw_straps, ring, row_base, snap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "cm_sense.gds")
NETLIST = os.path.join(ROOT, "cells", "cm_sense.sp")
SEGS    = 12        # segments a side, as the subcircuit

# -----------------------------------------------------------------------------
# Layout-only strips, tied to the ring (LVS drops them)
# -----------------------------------------------------------------------------
DUMMIES = {"xsdl": "xsp1", "xsdr": "xsp1"}


# -----------------------------------------------------------------------------
# Strip row: D, then A B B A six times (A = OUTP side, B = OUTN side), D
# -----------------------------------------------------------------------------
# Segment k joins net k-1 to net k, its lower net on top for odd k: each side is a serpentine from
# its port on top to CM on top; A's links go over a B pair below, B's over an A pair on top.
def chain(side, k):
    nets = [f"OUT{side}"] + [f"{side}{i}" for i in range(1, SEGS)] + ["CM"]
    lo, hi = nets[k - 1], nets[k]
    return (hi, lo) if k % 2 else (lo, hi)


def strip_row():
    order = "ABBA" * (SEGS // 2)
    count = {"A": 0, "B": 0}
    row = [("xsdl", "", "", "")]
    for s in order:
        count[s] += 1
        k = count[s]
        key = f"xs{'p' if s == 'A' else 'n'}{k}"
        bottom, top = chain("P" if s == "A" else "N", k)
        row.append((key, "", bottom, top))
    return row + [("xsdr", "", "", "")]


ROW = strip_row()

# -----------------------------------------------------------------------------
# Straps (Metal2), spines (Metal3), cap levels (Metal4)
# -----------------------------------------------------------------------------
# Links between neighbours are Metal1 jumpers; the rest take a track of their own.
TRACKS = {"below": [f"P{i}" for i in range(1, SEGS, 2)],
          "above": ["OUTP", "OUTN"] + [f"N{i}" for i in range(2, SEGS, 2)] + ["CM"]}
SPINES = ["OUTP", "CM", "OUTN"]      # CM between: each side couples to it alike
CAPS   = [("xcsn", "OUTN", "CM"), ("xcsp", "OUTP", "CM")]
# Cap terminals: Metal4 level above the ptap ring; cap order and levels give each side the same
# coupling to CM (bypass within 0.3%, extracted, typ)
CAP_LEVELS = {"OUTP": 1.6, "CM": 2.4, "OUTN": 3.2}


# -----------------------------------------------------------------------------
# Dummy strips: both ends to the ring's nearer side in Metal1
# -----------------------------------------------------------------------------
def tie_dummies(d, right):
    for dev in d.placed:
        if dev.key in DUMMIES:
            for pad in (dev.metal[0], dev.metal[-1]):
                if dev.box[0] < right / 2:
                    d.rect(M1, RING_W - 0.1, pad[1], pad[2], pad[3])
                else:
                    d.rect(M1, pad[0], pad[1], right - RING_W + 0.1, pad[3])


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block("cm_sense", NETLIST, OUT, DUMMIES)
    check_units(block, [key for key, *_ in ROW] + [key for key, *_ in CAPS])
    d = Drawing(block, block.lib.new_cell("cm_sense"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}

    # Strip row inside the ptap ring
    y = draw_row(d, ROW, TRACKS, inner, row_base(inner - TRACK / 2, TRACKS))
    top = snap(y - TRACK / 2 + RING_GAP + RING_W)
    right = snap(max(dev.box[2] for dev in d.placed) + inner)
    ring(d, 0.0, 0.0, right, top, ptap=True)
    tie_dummies(d, right)

    # Bypass caps above the ring
    levels = {net: snap(top + dy) for net, dy in CAP_LEVELS.items()}
    draw_caps(d, CAPS, 1.0, snap(max(levels.values()) + 2.45), levels)

    draw_straps(d, spine_x, {}, right, SPINES)
    d.text("VSS", M1, RING_W / 2, top / 2)
    block.write(d.top)


if __name__ == "__main__":
    build()

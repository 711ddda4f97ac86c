# =============================================================================
# cgm_ref.py  --  drawn layout of the Dalgem bias core
# =============================================================================
import math
import os
import subprocess
import sys

import gdstk

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT   = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "cgm_ref.gds")
CELLS = os.path.join(os.path.dirname(os.path.abspath(OUT)), "pcells")

# -----------------------------------------------------------------------------
# Device sizes: read from the subcircuit, um
# -----------------------------------------------------------------------------
NETLIST = os.path.join(ROOT, "cells", "cgm_ref.sp")
PCELLS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh",
           "cap_cmim": "cmim"}


def read_devices(path):
    """Instance: (pcell, w, l, m, ng) of each device line of subckt cgm_ref."""
    devices, inside = {}, False
    for n, line in enumerate(open(path), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "cgm_ref"
        elif head == ".ends":
            inside = False
        elif inside:
            devices[words[0]] = device(words, f"{path}:{n}")
    if not devices:
        sys.exit(f"cgm_ref.py: no subckt cgm_ref in {path}")
    return devices


def device(words, where):
    model = next((w for w in words if w in PCELLS), None)
    if not words[0].startswith("x") or model is None:
        sys.exit(f"cgm_ref.py: {where}: no kit device in '{' '.join(words)}'")
    p = dict(w.split("=", 1) for w in words[words.index(model) + 1:])
    if set(p) - {"w", "l", "m", "ng", "b"} or p.get("b", "0") != "0":
        sys.exit(f"cgm_ref.py: {where}: parameters the layout does not draw: {p}")
    try:
        w, l = (float(p[k].removesuffix("u")) for k in ("w", "l"))
        m, ng = int(p.get("m", "1")), int(p.get("ng", "1"))
    except (KeyError, ValueError):
        sys.exit(f"cgm_ref.py: {where}: w and l in um ('u'), integer m and ng are needed")
    if ng < 1 or (ng > 1 and PCELLS[model] not in ("nmos", "pmos")):
        sys.exit(f"cgm_ref.py: {where}: ng={ng} on a {PCELLS[model]}")
    return PCELLS[model], w, l, m, ng


DEVICES = read_devices(NETLIST)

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
# Pitches and clearances, um
# -----------------------------------------------------------------------------
GRID      = 0.005
GAP       = 0.90    # activ to activ
RES_GAP   = 1.20    # resistor to activ
UNIT_GAP  = 0.90    # strip to strip in a row
TRACK     = 0.60    # strap pitch
STRAP_W   = 0.30
RISER_W   = 0.20    # Metal1 riser
LAND      = 0.29    # Via1 landing
VIA       = 0.19    # Via1..Via4
FIRST     = 0.75    # activ to first strap
ABOVE     = 0.45    # gate pad to first strap
ROW_GAP   = 0.90    # strap to next row's strap
SPINE_W   = 0.40
SPINE_P   = 0.80
RING_W    = 1.00    # tap ring
RING_GAP  = 1.20    # ring to straps
WELL_GAP  = 1.60    # ptap ring to ntap ring
STRIP_GAP = 1.20    # strip to strip
CAP_GAP   = 3.00    # cap to cap

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
M1      = (8, 0)
PSD     = (14, 0)
V1      = (19, 0)
M2      = (10, 0)
V2      = (29, 0)
NWELL   = (31, 0)
M3      = (30, 0)
MIM     = (36, 0)
V3      = (49, 0)
M4      = (50, 0)
V4      = (66, 0)
M5      = (67, 0)
TV1     = (125, 0)
TM1     = (126, 0)
RES     = (128, 0)     # resistor body marker
TEXT    = 25           # label datatype
RESISTORS = ("rppd", "rhigh")


def snap(v):
    return round(v / GRID) * GRID


def hull(bs):
    return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


def boxes(cell, layer):
    found = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            box = (snap(x0), snap(y0), snap(x1), snap(y1))
            if box not in found:
                found.append(box)
    return found


def kind_of(key):
    return DEVICES[DUMMIES.get(key, key)][0]


# -----------------------------------------------------------------------------
# Unit count against m
# -----------------------------------------------------------------------------
def check_units():
    drawn = {}
    for key, *_ in ROW_S + ROW_A + ROW_B + ROW_P + ROW_Q + STRIPS:
        drawn[key] = drawn.get(key, 0) + 1
    for key in ("xcbp", "xcbn"):
        drawn[key] = drawn.get(key, 0) + 1
    stray = set(drawn) - set(DEVICES) - set(DUMMIES)
    if stray:
        sys.exit(f"cgm_ref.py: {', '.join(sorted(stray))} placed but not in cells/cgm_ref.sp")
    for key, (_, _, _, m, _) in DEVICES.items():
        if drawn.get(key, 0) != m:
            sys.exit(f"cgm_ref.py: {key} has m={m} but {drawn.get(key, 0)} units are placed")


# -----------------------------------------------------------------------------
# Kit PCells, one at a time
# -----------------------------------------------------------------------------
def pcell_args(key):
    kind, w, l, _, ng = DEVICES[key]
    size = [f"w={w:g}u", f"l={l:g}u"]
    if kind == "cmim":
        return kind, size
    if kind in RESISTORS:
        return kind, size + ["b=0"]
    return kind, size + [f"ng={ng}"]


def draw_pcells(lib):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("cgm_ref.py: PYTHON_EXE (a Python with the klayout module) is not set")
    os.makedirs(CELLS, exist_ok=True)
    helper = os.path.join(ROOT, "layout", "pcell.py")
    names, cells = {}, {}
    for key in DEVICES:
        kind, args = pcell_args(key)
        name = (kind + "_" + "_".join(a.split("=")[1] for a in args[:2])).replace(".", "p")
        name += f"_ng{DEVICES[key][4]}" if DEVICES[key][4] > 1 else ""
        names[key] = name
        if name in cells:
            continue
        path = os.path.join(CELLS, name + ".gds")
        subprocess.run([python, helper, kind, path, name, *args], check=True)
        cell = gdstk.read_gds(path).cells[0]
        for label in list(cell.labels):
            cell.remove(label)    # kit texts are no net names
        lib.add(cell)
        cells[name] = cell
    return {key: cells[name] for key, name in names.items()}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, top):
        self.top = top
        self.ends = {}       # net: [(y, x, metal)], each strap's terminals
        self.spine = {}      # net: [y] of its vias to the spine

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(M1, x, y, LAND)
        self.square(V1, x, y, VIA)
        self.square(M2, x, y, LAND)

    def end(self, net, y, x, metal=M2):
        self.ends.setdefault(net, []).append((snap(y), snap(x), metal))

    def text(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


class Placed:
    """A PCell instance with its Metal1, poly and activ boxes in top-cell um."""

    def __init__(self, key, cell, x, y, rotate=False):
        self.key, self.kind = key, kind_of(key)
        self.ref = gdstk.Reference(cell, (snap(x), snap(y)), rotation=-math.pi / 2 if rotate else 0)

        def move(b):
            if rotate:    # (x, y) -> (y, -x)
                b = (b[1], -b[2], b[3], -b[0])
            return (snap(b[0] + x), snap(b[1] + y), snap(b[2] + x), snap(b[3] + y))

        along = 1 if self.kind in RESISTORS and not rotate else 0
        self.metal = sorted((move(b) for b in boxes(cell, M1)), key=lambda b: (b[along], b[1 - along]))
        self.poly = [move(b) for b in boxes(cell, POLY)]
        self.activ = [move(b) for b in boxes(cell, ACTIV)]
        self.box = hull(self.activ or self.poly)


def body_origin(cell, kind):
    """Offset that puts the activ (or the resistor body) at the origin."""
    b = hull(boxes(cell, RES) if kind in RESISTORS else boxes(cell, ACTIV))
    return -b[0], -b[1]


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
def gate_pad(d, dev):
    """Poly head, contact and Metal1 pad over the gate; one bar across all fingers."""
    gx0, _, gx1, gy1 = hull(dev.poly)
    gc = snap((gx0 + gx1) / 2)
    pw = gx1 - gx0 if len(dev.metal) > 2 else min(gx1 - gx0, 1.0)
    d.rect(POLY, gc - pw / 2, gy1 - 0.05, gc + pw / 2, gy1 + 0.30)
    d.rect(CONT, gc - 0.08, gy1 + 0.07, gc + 0.08, gy1 + 0.23)
    pad = (gc - 0.20, gy1 + 0.02, gc + 0.20, gy1 + 0.28)
    d.rect(M1, *pad)
    return gc, pad


def riser(d, net, x, y_from, y_strap, width=RISER_W):
    d.rect(M1, x - width / 2, y_from, x + width / 2, y_strap)
    d.via1(x, y_strap)
    d.end(net, y_strap, x)


def spacing(prev, kind):
    """Space before a device: activ, strip or mixed neighbours."""
    if prev is None:
        return RES_GAP - GAP if kind in RESISTORS else 0.0
    if prev in RESISTORS and kind in RESISTORS:
        return UNIT_GAP
    return RES_GAP if prev in RESISTORS or kind in RESISTORS else GAP


def draw_row(d, cells, row, tracks, x0, base):
    """Row with activ bottoms at base; returns the top of its highest strap."""
    placed, x, prev = [], x0, None
    for key, *_ in row:
        kind = kind_of(key)
        x += spacing(prev, kind)
        cell = cells[DUMMIES.get(key, key)]
        ox, oy = body_origin(cell, kind)
        dev = Placed(key, cell, x + ox, base + oy)
        d.top.add(dev.ref)
        placed.append(dev)
        x, prev = dev.box[2], kind
    top = max(dev.metal[-1][3] if dev.kind in RESISTORS else hull(dev.poly)[3] + 0.28 for dev in placed)
    strap = {net: ("below", snap(base - FIRST - TRACK * i)) for i, net in enumerate(tracks["below"])}
    strap |= {net: ("above", snap(top + ABOVE + TRACK * i)) for i, net in enumerate(tracks["above"])}

    for dev, (key, gate, source, drain) in zip(placed, row):
        if dev.kind in RESISTORS:
            continue
        cols = dev.metal
        gc, pad = gate_pad(d, dev)
        if gate == source == drain:
            # dummy: gate to source in Metal1
            s_col = cols[0]
            d.rect(M1, s_col[0], pad[1], pad[2], pad[3])
            d.rect(M1, s_col[0], s_col[3] - 0.1, s_col[2], pad[3])
        elif gate:
            assert strap[gate][0] == "above", f"{key}: gate {gate} must be strapped above"
            riser(d, gate, gc, pad[1], strap[gate][1])
        # fingers: source, drain, source, ... columns
        for i, col in enumerate(cols):
            net = source if i % 2 == 0 else drain
            if net:
                side, y = strap[net]
                riser(d, net, (col[0] + col[2]) / 2, col[1] + 0.1 if side == "below" else col[3] - 0.1, y)
    strip_nets(d, placed, row, strap)
    return max(y for _, y in strap.values()) + TRACK / 2


def strip_nets(d, placed, row, strap):
    """Strip ends: jumpers between neighbours, one riser per joined net."""
    pads = {}                         # (index, side): (pad, net)
    for i, (dev, (_, _, bottom, top)) in enumerate(zip(placed, row)):
        if dev.kind in RESISTORS:
            pads[(i, "below")] = (dev.metal[0], bottom)
            pads[(i, "above")] = (dev.metal[-1], top)
    group = {k: k for k in pads}

    def root(k):
        while group[k] != k:
            k = group[k]
        return k

    # jumpers: one net on the same side of neighbouring strips
    jumped = set()
    for (i, side), (pad, net) in pads.items():
        other = pads.get((i + 1, side))
        if net and other and other[1] == net:
            d.rect(M1, pad[2], pad[1], other[0][0], pad[3])
            group[root((i + 1, side))] = root((i, side))
            jumped.add((i, side))
    # one riser per joined net: on its strap's side, else down the gap beside it
    done, gaps = set(), set()
    for k in sorted(pads):
        pad, net = pads[k]
        if not net or root(k) in done:
            continue
        members = sorted(m for m in pads if root(m) == root(k))
        if net not in strap:
            assert len(members) > 1, f"{row[k[0]][0]}: {net} joins nothing"
            done.add(root(k))
            continue
        side, y = strap[net]
        near = [m for m in members if m[1] == side]
        if near:
            p = pads[near[0]][0]
            cy = (p[1] + p[3]) / 2
            riser(d, net, (p[0] + p[2]) / 2, cy, y, LAND)     # no notch under the pad
            done.add(root(k))
            continue
        far = "above" if side == "below" else "below"
        for i, _ in members:
            for j in (i, i - 1):      # gap right of strip i, then left
                if (j, side) in jumped or j in gaps or (j, side) not in pads or (j + 1, side) not in pads:
                    continue
                p, q = pads[(i, far)][0], (pads[(j, side)][0], pads[(j + 1, side)][0])
                gx = snap((q[0][2] + q[1][0]) / 2)
                cy = (p[1] + p[3]) / 2
                x_pad = p[2] if gx > p[2] else p[0]
                d.rect(M1, x_pad, p[1], gx, p[3])
                riser(d, net, gx, cy, y)
                gaps.add(j)
                done.add(root(k))
                break
            if root(k) in done:
                break
        assert root(k) in done, f"no free gap for {net} in the strip row"


def row_base(bottom, tracks):
    """Activ bottom of a row whose lowest strap sits half a pitch above bottom."""
    return snap(bottom + TRACK / 2 + FIRST + TRACK * (len(tracks["below"]) - 1))


# -----------------------------------------------------------------------------
# Resistor strips along x, right ends aligned
# -----------------------------------------------------------------------------
def draw_strips(d, cells, right, y):
    pads = {}
    for key, left_net, right_net in STRIPS:
        cell = cells[DUMMIES.get(key, key)]
        body = hull(boxes(cell, RES))
        dev = Placed(key, cell, right - body[3], y + body[2], rotate=True)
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
# Tap rings and bars
# -----------------------------------------------------------------------------
def tap(d, ax, ay, bx, by, ptap):
    """One tap side: Activ, Metal1, a line of contacts."""
    d.rect(ACTIV, ax, ay, bx, by)
    d.rect(M1, ax, ay, bx, by)
    if ptap:
        d.rect(PSD, ax - 0.03, ay - 0.03, bx + 0.03, by + 0.03)
    pitch, along_x = 0.36, bx - ax > by - ay
    length = (bx - ax) if along_x else (by - ay)
    n = int((length - 0.4) / pitch) + 1
    start = (length - (n - 1) * pitch) / 2
    for i in range(n):
        t = start + i * pitch
        cx, cy = (ax + t, (ay + by) / 2) if along_x else ((ax + bx) / 2, ay + t)
        d.square(CONT, cx, cy, 0.16)


def ring(d, x0, y0, x1, y1, ptap):
    w = RING_W
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    for side in sides:
        tap(d, *side, ptap)


# -----------------------------------------------------------------------------
# Decoupling caps, plates stacked down to Metal4
# -----------------------------------------------------------------------------
def draw_caps(d, cells, x, base, levels):
    for key, top_net, bottom_net in (("xcbn", "VBN", "VSS"), ("xcbp", "VBP", "VDD")):
        cell = cells[key]
        mim = hull(boxes(cell, MIM))
        d.top.add(gdstk.Reference(cell, (snap(x - mim[0]), snap(base - mim[1]))))
        plate = base + hull(boxes(cell, M5))[1] - mim[1]
        # bottom plate: Metal5 tab, Via4
        yb, xb = levels[bottom_net], x + 2.0
        d.rect(M5, xb - 1.0, yb - 0.40, xb + 1.0, plate + 0.5)
        for dx in (-0.25, 0.25):
            d.square(V4, xb + dx, yb, VIA)
        d.rect(M4, xb - 0.55, yb - 0.30, xb + 0.55, yb + 0.30)
        d.end(bottom_net, yb, xb + 0.55, M4)
        # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, Via4
        yt, xt = levels[top_net], x + 7.0
        assert yt + 0.31 + 0.21 < plate, "the Metal5 island touches the bottom plate"
        d.rect(TM1, xt - 1.0, yt - 0.85, xt + 1.0, base + 1.0)
        d.square(TV1, xt, yt, 0.42)
        d.square(M5, xt, yt, 0.62)
        d.square(V4, xt, yt, VIA)
        d.square(M4, xt, yt, 0.60)
        d.end(top_net, yt, xt + 0.30, M4)
        x += (mim[2] - mim[0]) + CAP_GAP


# -----------------------------------------------------------------------------
# Straps to spines, ring taps, labels
# -----------------------------------------------------------------------------
def draw_straps(d, spine_x, rings, right):
    for net, ends in d.ends.items():
        lines = {}
        for y, x, metal in ends:
            lines.setdefault((y, metal), []).append(x)
        for (y, metal), xs in lines.items():
            left = spine_x[net] - SPINE_W / 2 if net in spine_x else min(xs) - LAND / 2
            end = right if net in EDGE else max(xs) + LAND / 2
            d.rect(metal, left, y - STRAP_W / 2, end, y + STRAP_W / 2)
            if net in spine_x:
                d.square(V3 if metal == M4 else V2, spine_x[net], y, VIA)
                d.spine.setdefault(net, []).append(y)
            lo, hi = rings.get(net, (0, 0))
            if metal == M2 and lo < y < hi:
                d.via1(RING_W / 2, y)     # ring's left side
    for net, x in spine_x.items():
        ys = d.spine.get(net, [])
        assert len(ys) > 1, f"the spine {net} joins nothing"
        d.rect(M3, x - SPINE_W / 2, min(ys) - 0.3, x + SPINE_W / 2, max(ys) + 0.3)
    for net in LABELS:
        if net in spine_x:
            d.text(net, M3, spine_x[net], min(d.spine[net]) + 0.5)
        else:
            y, x, metal = d.ends[net][0]
            d.text(net, metal, x, y)


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    check_units()
    lib = gdstk.Library("cgm_ref", unit=1e-6, precision=1e-9)
    cells = draw_pcells(lib)
    d = Drawing(lib.new_cell("cgm_ref"))
    inner = RING_W + RING_GAP
    spine_x = {net: snap(-(inner + SPINE_P * (len(SPINES) - i))) for i, net in enumerate(SPINES)}

    # NMOS region: strips, trim row, tie bar, reference row, bias row
    y = draw_strips(d, cells, inner + 0.5 + DEVICES["xrp"][2], inner)
    y = draw_row(d, cells, ROW_S, TRACKS["S"], inner, row_base(y + RING_GAP, TRACKS["S"]))
    bar = snap(y - TRACK / 2 + RING_GAP)
    y = bar + RING_W + RING_GAP - TRACK / 2
    y = draw_row(d, cells, ROW_A, TRACKS["A"], inner, row_base(y, TRACKS["A"]))
    y = draw_row(d, cells, ROW_B, TRACKS["B"], inner, row_base(y + ROW_GAP - TRACK, TRACKS["B"]))
    p_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # PMOS region: mirror row, pull-up, one NWell
    n_bottom = snap(p_top + WELL_GAP)
    y = draw_row(d, cells, ROW_P, TRACKS["P"], inner, row_base(n_bottom + inner, TRACKS["P"]))
    y = draw_row(d, cells, ROW_Q, TRACKS["Q"], inner, row_base(y + ROW_GAP - TRACK, TRACKS["Q"]))
    n_top = snap(y - TRACK / 2 + RING_GAP + RING_W)

    # Rings as wide as the widest row or strip
    right = snap(max(x for ends in d.ends.values() for _, x, _ in ends) + inner)
    ring(d, 0.0, 0.0, right, p_top, ptap=True)
    tap(d, RING_W, bar, right - RING_W, bar + RING_W, ptap=True)     # LU.b: ties within 20 um
    ring(d, 0.0, n_bottom, right, n_top, ptap=False)
    d.rect(NWELL, -0.31, n_bottom - 0.31, right + 0.31, n_top + 0.31)

    # Caps at the top edge
    levels = {net: snap(n_top + dy) for net, dy in CAP_LEVELS.items()}
    draw_caps(d, cells, 1.0, snap(max(levels.values()) + 2.45), levels)

    draw_straps(d, spine_x, {"VSS": (0.0, p_top), "VDD": (n_bottom, n_top)}, right)

    os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = d.top.bounding_box()
    print(f"cgm_ref: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {OUT}")


if __name__ == "__main__":
    build()

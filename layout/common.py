# =============================================================================
# common.py  --  what the block scripts share: rows, straps, rings, caps
# =============================================================================
# Device rows, straps, spines, tap rings and labels on the kit's PCells; each block's script holds its
# own floor plan and matching.
import math
import os
import subprocess
import sys

import gdstk

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh",
           "cap_cmim": "cmim"}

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


# -----------------------------------------------------------------------------
# Device sizes: read from the subcircuit, um
# -----------------------------------------------------------------------------
def lines_of(path, subckt):
    """(line number, words) of each element line of the subckt."""
    inside = False
    for n, line in enumerate(open(path), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == subckt
        elif head == ".ends":
            inside = False
        elif inside:
            yield n, words


def read_devices(path, subckt):
    """Instance: (pcell, w, l, m, ng) of each kit device line of the subckt."""
    devices = {words[0]: device(words, f"{path}:{n}")
               for n, words in lines_of(path, subckt) if not is_instance(words)}
    if not devices:
        sys.exit(f"common.py: no devices in subckt {subckt} of {path}")
    return devices


def read_instances(path, subckt):
    """Instance: (cell, nets) of each subcircuit line (no kit device) of the subckt."""
    return {words[0]: (words[-1], words[1:-1]) for _, words in lines_of(path, subckt) if is_instance(words)}


def read_ports(path, subckt):
    """Port names of the subckt, in order."""
    for line in open(path):
        words = line.split(";")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            return [w for w in words[2:] if "=" not in w]
    sys.exit(f"common.py: no subckt {subckt} in {path}")


def read_nets(path, subckt):
    """Instance: its nets (the words before the model) of each kit device line of the subckt."""
    found = {}
    for _, words in lines_of(path, subckt):
        if not is_instance(words):
            model = next(w for w in words if w in PCELLS)
            found[words[0]] = words[1:words.index(model)]
    return found


def is_instance(words):
    return words[0].startswith("x") and not any(w in PCELLS for w in words) and "=" not in words[-1]


def device(words, where):
    model = next((w for w in words if w in PCELLS), None)
    if not words[0].startswith("x") or model is None:
        sys.exit(f"common.py: {where}: no kit device in '{' '.join(words)}'")
    p = dict(w.split("=", 1) for w in words[words.index(model) + 1:])
    if set(p) - {"w", "l", "m", "ng", "b"} or p.get("b", "0") != "0":
        sys.exit(f"common.py: {where}: parameters the layout does not draw: {p}")
    try:
        w, l = (float(p[k].removesuffix("u")) for k in ("w", "l"))
        m, ng = int(p.get("m", "1")), int(p.get("ng", "1"))
    except (KeyError, ValueError):
        sys.exit(f"common.py: {where}: w and l in um ('u'), integer m and ng are needed")
    if ng < 1 or (ng > 1 and PCELLS[model] not in ("nmos", "pmos")):
        sys.exit(f"common.py: {where}: ng={ng} on a {PCELLS[model]}")
    return PCELLS[model], w, l, m, ng


def check_units(block, placed):
    """Every device drawn as m units; placed is a list of instance keys, one a unit."""
    drawn = {}
    for key in placed:
        drawn[key] = drawn.get(key, 0) + 1
    stray = set(drawn) - set(block.devices) - set(block.dummies)
    if stray:
        sys.exit(f"{block.name}: {', '.join(sorted(stray))} placed but not in its subcircuit")
    for key, (_, _, _, m, _) in block.devices.items():
        if drawn.get(key, 0) != m:
            sys.exit(f"{block.name}: {key} has m={m} but {drawn.get(key, 0)} units are placed")


# -----------------------------------------------------------------------------
# Kit PCells, one at a time
# -----------------------------------------------------------------------------
def pcell_args(dev):
    kind, w, l, _, ng = dev
    size = [f"w={w:g}u", f"l={l:g}u"]
    if kind == "cmim":
        return kind, size
    if kind in RESISTORS:
        return kind, size + ["b=0"]
    return kind, size + [f"ng={ng}"]


def draw_pcells(lib, devices, folder):
    """Instance: its PCell, drawn once a size into folder and added to lib."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("common.py: PYTHON_EXE (a Python with the klayout module) is not set")
    os.makedirs(folder, exist_ok=True)
    helper = os.path.join(ROOT, "layout", "pcell.py")
    names, cells = {}, {c.name: c for c in lib.cells}
    for key, dev in devices.items():
        kind, args = pcell_args(dev)
        name = (kind + "_" + "_".join(a.split("=")[1] for a in args[:2])).replace(".", "p")
        name += f"_ng{dev[4]}" if dev[4] > 1 else ""
        names[key] = name
        if name in cells:
            continue
        path = os.path.join(folder, name + ".gds")
        subprocess.run([python, helper, kind, path, name, *args], check=True)
        cell = gdstk.read_gds(path).cells[0]
        for label in list(cell.labels):
            cell.remove(label)    # kit texts are no net names
        lib.add(cell)
        cells[name] = cell
    return {key: cells[name] for key, name in names.items()}


class Block:
    """A subcircuit's devices, its layout-only dummies and their PCells."""

    def __init__(self, name, netlist, out, dummies=None):
        self.name, self.out = name, out
        self.devices = read_devices(netlist, name)
        self.dummies = dummies or {}
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cells = draw_pcells(self.lib, self.devices,
                                 os.path.join(os.path.dirname(os.path.abspath(out)), "pcells"))

    def kind(self, key):
        return self.devices[self.dummies.get(key, key)][0]

    def cell(self, key):
        return self.cells[self.dummies.get(key, key)]

    def write(self, top):
        os.makedirs(os.path.dirname(os.path.abspath(self.out)), exist_ok=True)
        self.lib.write_gds(self.out)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{self.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {self.out}")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, block, top):
        self.block = block
        self.top = top
        self.ends = {}       # net: [(y, x, metal)], each strap's terminals
        self.spine = {}      # net: [y] of its vias to the spine
        self.placed = []     # every Placed of every row, in order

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

    def __init__(self, key, kind, cell, x, y, rotate=False):
        self.key, self.kind = key, kind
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


def draw_row(d, row, tracks, x0, base):
    """Row of (key, gate, source, drain) with activ bottoms at base; returns the top of its highest
    strap. A resistor's entry is (key, "", bottom net, top net); gate = source = drain is a dummy."""
    placed, x, prev = [], x0, None
    for key, *_ in row:
        kind = d.block.kind(key)
        x += spacing(prev, kind)
        cell = d.block.cell(key)
        ox, oy = body_origin(cell, kind)
        dev = Placed(key, kind, cell, x + ox, base + oy)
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
    d.placed += placed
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


def row_width(block, row):
    """Activ span of a row of (key, ...) entries as draw_row places them."""
    width, prev = 0.0, None
    for key, *_ in row:
        kind = block.kind(key)
        b = hull(boxes(block.cell(key), RES if kind in RESISTORS else ACTIV))
        width += spacing(prev, kind) + (b[2] - b[0])
        prev = kind
    return snap(width)


def row_base(bottom, tracks):
    """Activ bottom of a row whose lowest strap sits half a pitch above bottom."""
    return snap(bottom + TRACK / 2 + FIRST + TRACK * (len(tracks["below"]) - 1))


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
# Straps to spines, ring taps, labels
# -----------------------------------------------------------------------------
def draw_straps(d, spine_x, rings, right, labels, edge=(), floor=None):
    """Each strap from its spine (Metal3, left) to its last terminal, or to right for nets in edge;
    a strap of a ring's net inside the ring takes a via to the ring's left side. With a floor, every
    spine runs down to it, a port that a parent taps there, and a spine may serve one strap."""
    for net, ends in d.ends.items():
        lines = {}
        for y, x, metal in ends:
            lines.setdefault((y, metal), []).append(x)
        for (y, metal), xs in lines.items():
            left = spine_x[net] - SPINE_W / 2 if net in spine_x else min(xs) - LAND / 2
            end = right if net in edge else max(xs) + LAND / 2
            d.rect(metal, left, y - STRAP_W / 2, end, y + STRAP_W / 2)
            if net in spine_x:
                d.square(V3 if metal == M4 else V2, spine_x[net], y, VIA)
                d.spine.setdefault(net, []).append(y)
            lo, hi = rings.get(net, (0, 0))
            if metal == M2 and lo < y < hi:
                d.via1(RING_W / 2, y)     # ring's left side
    for net, x in spine_x.items():
        ys = d.spine.get(net, [])
        assert len(ys) > (0 if floor is not None else 1), f"the spine {net} joins nothing"
        low = floor if floor is not None else min(ys) - 0.3
        d.rect(M3, x - SPINE_W / 2, low, x + SPINE_W / 2, max(ys) + 0.3)
    for net in labels:
        if net in spine_x:
            low = floor if floor is not None else min(d.spine[net])
            d.text(net, M3, spine_x[net], low + 0.5)
        else:
            y, x, metal = d.ends[net][0]
            d.text(net, metal, x, y)


# -----------------------------------------------------------------------------
# MIM caps in a row, plates stacked down to Metal4
# -----------------------------------------------------------------------------
def draw_caps(d, caps, x, base, levels):
    """caps: (key, top net, bottom net) from left, MIM bottoms at base; each plate's terminal is a
    Metal4 end at its net's level below the caps (bottom plate: Metal5 tab; top plate: TopMetal1
    tab, TopVia1 to a Metal5 island, Via4)."""
    for key, top_net, bottom_net in caps:
        cell = d.block.cells[key]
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
        yt, xt = levels[top_net], x + min(7.0, mim[2] - mim[0] - 1.65)     # tab inside plate
        assert yt + 0.31 + 0.21 < plate, "the Metal5 island touches the bottom plate"
        d.rect(TM1, xt - 1.0, yt - 0.85, xt + 1.0, base + 1.0)
        d.square(TV1, xt, yt, 0.42)
        d.square(M5, xt, yt, 0.62)
        d.square(V4, xt, yt, VIA)
        d.square(M4, xt, yt, 0.60)
        d.end(top_net, yt, xt + 0.30, M4)
        x += (mim[2] - mim[0]) + CAP_GAP
    return x - CAP_GAP

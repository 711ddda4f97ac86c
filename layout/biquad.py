# =============================================================================
# biquad.py  --  drawn layout of the Dalgem biquad core
# =============================================================================
import math
import os
import sys

import gdstk

from common import (M3, M4, M5, MIM, TEXT, TM1, TV1, V3, V4, VIA, ROOT, Block, Drawing, boxes,
                    check_units, hull, read_instances, read_nets, read_ports, snap)

OUT     = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "biquad.gds")
NAME    = sys.argv[2] if len(sys.argv) > 2 else "biquad"       # a section of the same family
NETLIST = os.path.join(ROOT, "cells", f"{NAME}.sp")
CELL    = "gm_cell"
CELL_SP = os.path.join(ROOT, "cells", f"{CELL}.sp")
CELL_GDS = os.path.join(os.path.dirname(os.path.abspath(OUT)), f"{CELL}.gds")    # make layout

# -----------------------------------------------------------------------------
# Floor plan: one cell row over a channel of buses over the capacitor array
# -----------------------------------------------------------------------------
ORDER   = ["xgm1", "xgm4", "xgm3", "xgm2"]    # cell row, left to right; others follow
# Buses (Metal3), top down: P and N of a pair adjacent, each pair between two quiet buses
BUSES   = ["VDD", "VBP", "VCMFB1", "INP", "INN", "VCMFB2", "V1P", "V1N", "VBN", "OUTP", "OUTN", "VSS"]
PAIRS   = [("INP", "INN"), ("V1P", "V1N"), ("OUTP", "OUTN")]
DUMMY   = "xcd"                                # ring unit, both plates on VSS (LVS drops it)

# -----------------------------------------------------------------------------
# Pitches and clearances, um
# -----------------------------------------------------------------------------
CELL_GAP  = 1.00    # cell to cell
GAP_X     = 1.80    # MIM to MIM along a row; bottom plates 0.6 apart, bridged
TM1_SP    = 1.64    # TopMetal1 space (TM1.b)
MIM_SP    = 0.60    # TopMetal1 to another MIM (MIM.e)
PLATE     = 0.60    # Metal5 bottom plate beyond MIM (MIM.c)
ISLAND    = 1.25    # island centre above its unit's MIM
TAB_W     = 2.00    # TopMetal1 tab (TM1.a 1.64)
TAB_IN    = 1.00    # tab overlap into the top plate
TV1_W     = 0.42    # TopVia1 (TV1.a)
TV1_ENC   = 0.42    # TopMetal1 over TopVia1 (TV1.d)
ISLAND_W  = 0.62    # Metal5 island: TopVia1 + 0.1 (TV1.c)
PAD_W     = 0.60    # Metal4 landing under an island
TRACK_P   = 3.00    # Metal4 tracks under a column, kept apart: less coupling (at most)
LINE_W    = 0.30    # Metal4 line
VSS_STEP  = 1.50    # VSS link positions tried across a corner dummy
BUS_W     = 0.50
BUS_P     = 2.00    # 1.5 um between buses: less coupling between the nodes
BUS_LIFT  = 2.50    # lowest bus over the top dummy row's MIM
STUB_ROOM = 2.50    # top bus to the cells' floor
TAIL_STUB = 1.50    # labelled Metal4 below a cell's TAIL spine
CLEAR     = 0.80    # Metal4 lines at least this far apart, centre to centre


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


# -----------------------------------------------------------------------------
# Netlist: cells, their nets, capacitor groups
# -----------------------------------------------------------------------------
def read_cells():
    """Instance: {port: net} of each gm_cell, in floor-plan order."""
    ports = read_ports(CELL_SP, CELL)
    found = {k: dict(zip(ports, nets)) for k, (cell, nets) in read_instances(NETLIST, NAME).items()
             if cell == CELL}
    if not found:
        sys.exit(f"biquad.py: no {CELL} in subckt {NAME}")
    order = [k for k in ORDER if k in found] + [k for k in found if k not in ORDER]
    return {k: found[k] for k in order}


def read_groups(block):
    """(p key, n key, units a side) of each capacitor pair, fewest units first."""
    nets = read_nets(NETLIST, NAME)
    caps = {k: v for k, v in block.devices.items() if v[0] == "cmim"}
    sizes = {v[1:3] for v in caps.values()}
    if len(sizes) != 1:
        sys.exit(f"biquad.py: {NAME} has capacitors of {len(sizes)} sizes; LVS merges only equal units")
    top = {nets[k][0]: k for k in caps}
    groups = []
    for net, k in top.items():
        if net.endswith("P") and net[:-1] + "N" in top:
            n = top[net[:-1] + "N"]
            if caps[k][3] != caps[n][3]:
                sys.exit(f"biquad.py: {k} and {n} need one unit count a side")
            if nets[k][1] != "VSS" or nets[n][1] != "VSS":
                sys.exit(f"biquad.py: {k} and {n} need their bottom plates on VSS")
            groups.append((k, n, caps[k][3]))
    if 2 * sum(m for *_, m in groups) != sum(v[3] for v in caps.values()):
        sys.exit(f"biquad.py: every capacitor of {NAME} must have a P and N partner")
    return sorted(groups, key=lambda g: g[2]), nets


# -----------------------------------------------------------------------------
# Capacitor array: common centroid, P and N interleaved
# -----------------------------------------------------------------------------
def shape(units, px, room):
    """Rows and columns, both even: the fewest places with the dummy ring, then the fewest rows, in
    an array no wider than room; spare places are dummies."""
    if units % 4:
        sys.exit(f"biquad.py: {units} units: the two sides' totals must be even")
    fits = []
    for rows in range(2, units + 1, 2):
        cols = 2 * math.ceil(units / rows / 2)
        if (cols + 2) * px <= room:
            fits.append(((rows + 2) * (cols + 2), rows, cols))
    if not fits:
        sys.exit(f"biquad.py: {units} units fit no array under {room:g} um")
    return min(fits)[1:]


def pattern(groups, rows, cols):
    """(row, col): device key. P units on even (row + col), each group's P set symmetric under a
    half turn about the centre (one centroid), its N set the P set's mirror across the columns. An
    odd group's last unit shares a half turn with another odd group's, nearest the centre; spare
    positions, farthest out, stay dummies."""
    units = 2 * sum(m for *_, m in groups)
    pairs = sorted({min((r, c), (rows - 1 - r, cols - 1 - c))
                    for r in range(rows) for c in range(cols) if (r + c) % 2 == 0},
                   key=lambda rc: ((rc[0] - (rows - 1) / 2) ** 2 + (rc[1] - (cols - 1) / 2) ** 2, rc))
    grid, left = {}, pairs[:units // 4]          # spares: the pairs beyond, farthest out

    def put(r, c, p, n):
        grid[(r, c)] = p
        grid[(r, cols - 1 - c)] = n

    odd = [(p, n) for p, n, m in groups if m % 2]
    if len(odd) % 2:
        sys.exit("biquad.py: odd unit counts must come in pairs of groups")
    for (p1, n1), (p2, n2) in zip(odd[::2], odd[1::2]):
        r, c = left.pop(0)
        put(r, c, p1, n1)
        put(rows - 1 - r, cols - 1 - c, p2, n2)
    for p, n, m in groups:                      # fewest first, spread over the free pairs
        k = m // 2
        take = [left[int((i + 0.5) * len(left) / k)] for i in range(k)] if k else []
        for r, c in take:
            left.remove((r, c))
            for rr, cc in ((r, c), (rows - 1 - r, cols - 1 - c)):
                put(rr, cc, p, n)
    assert len(grid) == units and not left
    return grid


# -----------------------------------------------------------------------------
# Cell: ports from the drawn gm_cell's labels
# -----------------------------------------------------------------------------
def load_cell(lib):
    if not os.path.exists(CELL_GDS):
        sys.exit(f"biquad.py: {CELL_GDS} is missing (make layout draws gm_cell first)")
    src = gdstk.read_gds(CELL_GDS)
    top = next(c for c in src.cells if c.name == CELL)
    spines = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == M3]
    ports = {}
    for label in top.labels:
        x, y = label.origin
        box = next(b for b in spines if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1])
        ports[label.text] = (snap((box[0][0] + box[1][0]) / 2), snap(box[0][1]))
    for label in list(top.labels):
        top.remove(label)                       # the parent names the nets
    for c in src.cells:
        if c.name not in {k.name for k in lib.cells}:
            lib.add(c)
    return top, ports


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def build():
    block = Block(NAME, NETLIST, OUT, {DUMMY: None})
    cells = read_cells()
    groups, nets = read_groups(block)
    block.dummies[DUMMY] = groups[0][0]
    top = block.lib.new_cell(NAME)
    d = Drawing(block, top)
    gm, ports = load_cell(block.lib)
    unit = block.cells[groups[0][0]]
    mim = hull(boxes(unit, MIM))
    w = mim[2] - mim[0]
    tm1 = hull(boxes(unit, TM1))
    out = max(0.0, mim[0] - tm1[0], mim[1] - tm1[1], tm1[2] - mim[2], tm1[3] - mim[3])
    if GAP_X - 2 * out < TM1_SP:
        sys.exit(f"biquad.py: the {w:g} um unit's top plates stand {GAP_X - 2 * out:.2f} um apart")
    # rows apart by the lane: island, its tab, then TM1.b to the next top plate and MIM.e
    gap_y = ISLAND + TV1_W / 2 + TV1_ENC + max(TM1_SP + out, MIM_SP) + 0.05
    px, py = snap(w + GAP_X), snap(w + gap_y)
    (cx0, _), (cx1, _) = gm.bounding_box()
    least = snap(cx1 - cx0 + CELL_GAP)
    nrows, cols = shape(2 * sum(m for *_, m in groups), px, len(cells) * least - CELL_GAP)
    grid = pattern(groups, nrows, cols)
    check_units(block, list(grid.values()))
    net_of = {key: nets[key][0] for key in set(grid.values())}
    order = [net_of[p] for p, _, _ in groups]
    offset = {}                                  # net: track offset from a column's centre
    # track pitch: at most TRACK_P, less where a small unit must keep every tab over its plate
    track = min(TRACK_P, math.floor((w - TAB_W) / (2 * len(groups) - 1) * 100) / 100)
    for g, (p, n, _) in enumerate(groups):
        offset[net_of[p]] = (-(len(groups) - g) + 0.5) * track
        offset[net_of[n]] = ((len(groups) - g) - 0.5) * track
    partner = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}

    # Buses
    nets_used = {n for c in cells.values() for n in c.values()} | set(net_of.values())
    tails = sorted(n for c in cells.values() for p, n in c.items() if p == "TAIL")
    buses = [b for b in BUSES if b in nets_used]
    missing = nets_used - set(buses) - set(tails)
    if missing:
        sys.exit(f"biquad.py: no bus for {sorted(missing)}")
    arr_top = (nrows + 1) * py + w                # top dummy row's MIM top, array from y = 0
    bus_y = {b: snap(arr_top + BUS_LIFT + BUS_P * (len(buses) - 1 - i)) for i, b in enumerate(buses)}
    floor = snap(bus_y[buses[0]] + STUB_ROOM)

    def deepest(net):
        return min(bus_y[net], bus_y.get(partner.get(net), bus_y[net]))

    def highest(net):
        return max(bus_y[net], bus_y.get(partner.get(net), bus_y[net]))

    # Array: x of a column's MIM, dummies at -1 and cols, centred under the row as if its cells
    # stood at their least pitch
    def lines_at(x0):
        found = []
        for c in range(cols):
            cx = x0 + c * px + w / 2
            for net in order + [partner[n] for n in order]:
                rows = [r for r in range(nrows) if net_of.get(grid.get((r, c))) == net]
                if rows:
                    y_low = min(rows) * py + py + w + ISLAND
                    found.append((cx + offset[net], y_low - PAD_W / 2, highest(net) + 0.3, net, "cap"))
        return found

    def clashes(found, against):
        return sum(1 for a in found for b in against
                   if abs(a[0] - b[0]) < CLEAR and a[1] < b[2] and b[1] < a[2])

    x0 = snap((len(cells) * least - CELL_GAP) / 2 - (cols * px - GAP_X) / 2)
    lines = lines_at(x0)

    # Cell row at one pitch: the least pitch and start, in 0.1 um steps over a column pitch each,
    # at which no cell's stub comes near a line of the array; else each cell at its own step
    def cell_stubs(x, conn):
        found = []
        for port, (sx, sy) in ports.items():
            net, y0 = conn[port], floor + sy
            if port == "TAIL":
                found.append((x + sx, y0 - TAIL_STUB, y0 + 0.5, net, "tail"))
            else:
                found.append((x + sx, deepest(net) - 0.3, y0 + 0.5, net, "cell"))
        return found

    step, span = 0.1, int(round(px / 0.1))
    free = [{} for _ in cells]                   # cell: {position index: stubs clear}

    def clear(k, conn, i):
        if i not in free[k]:
            free[k][i] = not clashes(cell_stubs(snap(i * step - cx0), conn), lines)
        return free[k][i]

    row = next(((j, q) for j in range(span + 1) for q in range(span)
                if all(clear(k, conn, k * (int(round(least / step)) + j) + q - span // 2)
                       for k, conn in enumerate(cells.values()))), None)
    if row is not None:
        pitch, start = snap(least + row[0] * step), snap((row[1] - span // 2) * step)
        at = [(start + k * pitch) / step for k in range(len(cells))]
    else:                                        # no one pitch: the narrowest row of free places
        def greedy(first):
            at, i = [], first
            for k, conn in enumerate(cells.values()):
                i = next((j for j in range(i, i + 20 * span) if clear(k, conn, j)), None)
                if i is None:
                    return None
                at.append(i)
                i += int(round(least / step))
            return at
        found = [r for r in (greedy(f) for f in range(-3 * span, 3 * span)) if r]
        if not found:
            sys.exit("biquad.py: no place keeps a cell's stubs off the array's lines")
        at = min(found, key=lambda r: (r[-1] - r[0], abs(r[-1] + r[0])))
    stubs = []
    for k, conn in enumerate(cells.values()):
        x = snap(at[k] * step - cx0)
        top.add(gdstk.Reference(gm, (x, floor)))
        stubs += cell_stubs(x, conn)

    # VSS links from the top row's corner dummies, where they meet no stub
    links = {}
    for c in (-1, cols):
        cx = x0 + c * px + w / 2
        for dx in sorted((i * VSS_STEP for i in range(-4, 5)), key=abs):
            link = (snap(cx + dx), arr_top + ISLAND - PAD_W / 2, bus_y["VSS"] + 0.3, "VSS", "vss")
            if not clashes([link], stubs):
                links[c] = dx
                lines.append(link)
                break
    if len(links) < 2:
        sys.exit("biquad.py: a corner dummy has no room for its VSS link")

    # Units: tab, TopVia1, island or tongue; bottom plates bridged into one VSS plate
    for r in range(-1, nrows + 1):
        for c in range(-1, cols + 1):
            xm, ym = snap(x0 + c * px), snap((r + 1) * py)
            key = grid.get((r, c), DUMMY)
            top.add(gdstk.Reference(unit, (xm - mim[0], ym - mim[1])))
            dummy = key == DUMMY
            tx = snap(xm + w / 2 + (0 if dummy else offset[net_of[key]]))
            yi = snap(ym + w + ISLAND)
            rect(top, TM1, tx - TAB_W / 2, ym + w - TAB_IN, tx + TAB_W / 2, yi + TV1_W / 2 + TV1_ENC)
            d.square(TV1, tx, yi, TV1_W)
            if dummy:
                rect(top, M5, tx - ISLAND_W / 2, ym + w, tx + ISLAND_W / 2, yi + ISLAND_W / 2)
            else:
                d.square(M5, tx, yi, ISLAND_W)
                d.square(V4, tx, yi, VIA)
                d.square(M4, tx, yi, PAD_W)
            if c < cols:                          # along the row
                rect(top, M5, xm + w + PLATE - 0.01, ym - PLATE, xm + px - PLATE + 0.01, ym + w + PLATE)
            if c in (-1, cols) and r < nrows:      # up the dummy columns
                rect(top, M5, xm - PLATE, ym + w + PLATE - 0.01, xm + w + PLATE, ym + py - PLATE + 0.01)
            if r == nrows and c in links:          # VSS link to the channel
                for dx in (links[c],):
                    rect(top, M5, xm + w / 2 + dx - ISLAND_W / 2, ym + w,
                         xm + w / 2 + dx + ISLAND_W / 2, yi + ISLAND_W / 2)
                    d.square(V4, xm + w / 2 + dx, yi, VIA)
                    d.square(M4, xm + w / 2 + dx, yi, PAD_W)

    # Metal4 lines and stubs, Via3 onto their buses and spines
    for x, y0, y1, net, kind in lines + stubs:
        rect(top, M4, x - LINE_W / 2, y0, x + LINE_W / 2, y1)
        if kind == "tail":
            d.square(V3, x, y1 - 0.2, VIA)
            d.text(net, M4, x, y0 + 0.3)
            continue
        d.square(V3, x, bus_y[net], VIA)
        if kind == "cell":
            d.square(V3, x, y1 - 0.2, VIA)
    # Buses from their first to their last via, a pair's two alike; port labels at the left end
    reach = {}
    for x, _, _, net, kind in lines + stubs:
        if kind != "tail":
            lo, hi = reach.get(net, (x, x))
            reach[net] = (min(lo, x), max(hi, x))
    for net, y in bus_y.items():
        lo, hi = reach[net]
        if net in partner:
            lo, hi = min(lo, reach[partner[net]][0]), max(hi, reach[partner[net]][1])
        rect(top, M3, lo - 1.0, y - BUS_W / 2, hi + 1.0, y + BUS_W / 2)
        d.text(net, M3, lo - 0.5, y)

    block.write(top)
    print(f"{NAME}: {len(cells)} {CELL}, {nrows} x {cols} units of {w:g} um, "
          + ", ".join(f"{net_of[p]}/{net_of[n]} {m}" for p, n, m in groups))


if __name__ == "__main__":
    build()

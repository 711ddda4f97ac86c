# ==============================================================================
# rules.py  --  LU.b and wide-metal spacing, measured with klayout.db
# ==============================================================================

# ------------------------------------------------------------------------------
# References (the kit's own, under $PDK_ROOT/ihp-sg13g2)
# ------------------------------------------------------------------------------
# [LR]   SG13G2 Open Source Layout Rules, Rev. 0.4 (2024-12-19)
# [DRC]  the kit's KLayout DRC deck, with its default rule table

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:                               # not $PYTHON_EXE
    sys.stderr.write("rules: ERROR klayout.db is missing; run under $PYTHON_EXE\n")
    sys.exit(2)                                   # EXIT_ERROR


# ------------------------------------------------------------------------------
# Kit layers ([LR] section 2, Layer Table; [DRC] layer definitions)
# ------------------------------------------------------------------------------

ACTIV        = (1,  0)
NSD_BLOCK    = (7,  21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
DIGISUB      = (60, 0)
METALS       = {                              # drawing only; pins, filler apart
    "metal1": (8,  0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
}


# ------------------------------------------------------------------------------
# Rule values ([DRC] default rule table)
# ------------------------------------------------------------------------------

LU_B_UM      = 20.0                           # [LR] 7.2.2, LU.b


@dataclass(frozen=True)
class Tier:
    rule:   str
    space:  float                             # required space, um
    width:  float                             # wide when strictly wider, um
    run:    float                             # parallel run strictly above, um


M1_TIERS     = (Tier("M1.e", 0.22, 0.30,  1.0),     # [LR] 5.16
                Tier("M1.f", 0.60, 10.0, 10.0))
MN_TIERS     = (Tier("Mn.e", 0.24, 0.39,  1.0),     # [LR] 5.17
                Tier("Mn.f", 0.60, 10.0, 10.0))
TIERS        = {"metal1": M1_TIERS, "metal2": MN_TIERS, "metal3": MN_TIERS,
                "metal4": MN_TIERS, "metal5": MN_TIERS}

REACH_UM     = 5.0                            # pairs reported past the rule
CIRCLE_N     = 512                            # disk polygon vertices
GDS_HEADER   = b"\x00\x06\x00\x02"            # HEADER record, int16

EXIT_PASS    = 0
EXIT_FAIL    = 1                              # a violation
EXIT_ERROR   = 2                              # not measured


class MeasureError(RuntimeError):
    """A rule could not be measured."""


# ------------------------------------------------------------------------------
# GDS reading
# ------------------------------------------------------------------------------

def read_gds(path, top_name):
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"no GDS file at {path}")
    with p.open("rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        raise MeasureError(f"{path} is not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except Exception as exc:                  # garbled or cut short
        raise MeasureError(f"{path} is unreadable: {exc}") from exc
    if not 0.0 < layout.dbu <= 0.01:
        raise MeasureError(f"database unit {layout.dbu} um is implausible")
    tops = list(layout.top_cells())
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise MeasureError(f"no cell named {top_name}")
        return layout, cell
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise MeasureError(f"need one top cell (found: {names}); name it with --top")
    return layout, tops[0]


def region(layout, cell, ld):
    index = layout.find_layer(db.LayerInfo(*ld))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))        # flat, merged


def to_dbu(value_um, dbu):
    n = value_um / dbu
    if abs(n - round(n)) > 1e-6:
        raise MeasureError(f"{value_um} um is off the {dbu} um database grid")
    return int(round(n))


# ------------------------------------------------------------------------------
# LU.b: N+ Activ in PWell within 20 um of a substrate tie
# ------------------------------------------------------------------------------
# Derived layers as in [DRC] ("Pwell", "n activ", "p activ", "p tap",
# "nact FET" derivations), matching [LR] 4.2, Special Layer Configuration:
#   pwell     = chip - PWell:block - NWell - DigiSub rim (1 dbu)
#   N+ Activ  = Activ - (pSD + nSD:block)
#   tie       = Activ & pSD & pwell
#   subject   = N+ Activ & pwell
# ThickGateOx has no part in LU.b in [DRC].
# [DRC] flags only N+ pieces wholly beyond 20 um; this measures every point,
# as [LR] 7.2.2 words it ("any portion of N+Activ").

def lu_b_layers(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise MeasureError("LU.b: layer Activ (1/0) is missing")
    digisub = region(layout, cell, DIGISUB)
    rim = digisub - digisub.sized(-1)
    not_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + rim
    psd = region(layout, cell, PSD)
    nplus = activ - (psd + region(layout, cell, NSD_BLOCK))
    subject = nplus - not_pwell
    ties = (activ & psd) - not_pwell
    return subject, ties


def disk(r):
    # Inscribed polygon: a covered point lies within r (to 1 dbu rounding).
    pts = [db.Point(round(r * math.cos(2 * math.pi * i / CIRCLE_N)),
                    round(r * math.sin(2 * math.pi * i / CIRCLE_N)))
           for i in range(CIRCLE_N)]
    return db.Polygon(pts)


def uncovered(subject, pieces, r):
    reach = db.Region()
    if r == 0:
        for p in pieces:
            reach.insert(p)
    else:
        c = disk(r)
        for p in pieces:                          # convex pieces: fast sums
            reach.insert(p.minkowski_sum(c, False))
    return subject - reach


def measure_lu_b(layout, cell):
    dbu = layout.dbu
    subject, ties = lu_b_layers(layout, cell)
    if subject.is_empty():
        raise MeasureError("LU.b: no N+ Activ outside NWell to measure")
    n_sub, n_tie = subject.count(), ties.count()
    limit = to_dbu(LU_B_UM, dbu)
    if ties.is_empty():
        return dict(r=None, at=subject.bbox().center(), limit=limit,
                    note=f"N+ pieces {n_sub}, no substrate tie")
    pieces = list(ties.decompose_convex_to_region().each())
    box = subject.bbox() + ties.bbox()
    hi = int(math.ceil(math.hypot(box.width(), box.height())
                       / math.cos(math.pi / CIRCLE_N))) + 2
    if not uncovered(subject, pieces, hi).is_empty():
        raise MeasureError("LU.b: bisection bracket does not cover the N+ area")
    lo = 0
    if uncovered(subject, pieces, lo).is_empty():
        hi = 0
    # Bisection on whole dbu: smallest r whose disk around the ties covers all N+.
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if uncovered(subject, pieces, mid).is_empty():
            hi = mid
        else:
            lo = mid
    left = uncovered(subject, pieces, hi - 1) if hi > 0 else db.Region()
    at = max(left.each(), key=lambda q: q.area()).bbox().center() if not left.is_empty() \
        else subject.bbox().center()
    return dict(r=hi, at=at, limit=limit,
                note=f"N+ pieces {n_sub}, ties {n_tie}")


# ------------------------------------------------------------------------------
# Spacing beside wide metal ([LR] 5.16 M1.e/M1.f, 5.17 Mn.e/Mn.f)
# ------------------------------------------------------------------------------
# As [DRC] "5.16. Metal1" and "5.17 Metaln": wide part = metal opened by half
# the width; metal against wide part, Euclidean, parallel run above the limit,
# shielded.

def measure_wide(layout, cell):
    dbu = layout.dbu
    per_layer = {}
    for name, ld in METALS.items():
        metal = region(layout, cell, ld)
        if metal.is_empty():
            per_layer[name] = dict(value=None, note="not drawn")
            continue
        worst = None
        n_wide = None
        for tier in TIERS[name]:
            half = to_dbu(tier.width / 2, dbu)
            wide = metal.sized(-half).sized(half)
            if n_wide is None:
                n_wide = wide.count()                 # first tier, widest set
            if wide.is_empty():
                continue
            reach = to_dbu(tier.space + REACH_UM, dbu)
            pairs = metal.separation_check(
                wide, reach, False, db.Metrics.Euclidian, None,
                to_dbu(tier.run, dbu) + 1, None)
            for ep in pairs.each():
                margin = (ep.distance() - to_dbu(tier.space, dbu)) * dbu
                if worst is None or margin < worst["value"]:
                    worst = dict(value=margin, at=ep.bbox().center(),
                                 rule=tier.rule, space=ep.distance() * dbu)
        if worst is None and n_wide == 0:
            per_layer[name] = dict(
                value=None,
                note=f"no part wider than {TIERS[name][0].width:.3f} um")
        elif worst is None:
            per_layer[name] = dict(
                value=None,
                note=f"wide parts {n_wide}, no neighbour within "
                     f"{REACH_UM:.3f} um past the rule")
        else:
            worst["note"] = f"{worst['rule']} space {worst['space']:.3f} um"
            per_layer[name] = worst
    if all(v["note"] == "not drawn" for v in per_layer.values()):
        raise MeasureError("wide metal: none of Metal1 to Metal5 is drawn")
    return per_layer


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def fmt_at(pt, dbu):
    return f"at ({pt.x * dbu:.3f}, {pt.y * dbu:.3f}) um"


def line(name, value, rest):
    print(f"{name:<20} = {value:<8} {rest}")


def report_lu_b(res, dbu):
    bad = res["r"] is None or res["r"] > res["limit"]
    val = "inf" if res["r"] is None else f"{res['r'] * dbu:.3f}"
    verdict = "VIOLATION" if bad else "ok"
    line("lu_b", val, f"um  limit {LU_B_UM:.3f}  {fmt_at(res['at'], dbu)}  "
                      f"({res['note']})  {verdict}")
    return bad


def report_wide(per_layer, dbu):
    worst_name = None
    for name, res in per_layer.items():
        if res["value"] is None:
            line(f"wide_margin_{name}", "n/a", f"({res['note']})")
            continue
        verdict = "VIOLATION" if res["value"] < 0 else "ok"
        line(f"wide_margin_{name}", f"{res['value']:.3f}",
             f"um  {fmt_at(res['at'], dbu)}  ({res['note']})  {verdict}")
        if worst_name is None or res["value"] < per_layer[worst_name]["value"]:
            worst_name = name
    if worst_name is None:
        line("wide_margin", "n/a", "(no wide-metal neighbour on any layer)")
        return False
    res = per_layer[worst_name]
    bad = res["value"] < 0
    line("wide_margin", f"{res['value']:.3f}",
         f"um  on {worst_name}  {fmt_at(res['at'], dbu)}  "
         f"{'VIOLATION' if bad else 'ok'}")
    return bad


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    ap = argparse.ArgumentParser(prog="rules.py")
    ap.add_argument("gds")
    ap.add_argument("--top", default=None)
    ap.add_argument("--only", choices=("lu_b", "wide_metal"), default=None)
    args = ap.parse_args(argv)

    layout, cell = read_gds(args.gds, args.top)
    dbu = layout.dbu
    print(f"{'gds':<20} = {args.gds}  (top {cell.name}, dbu {dbu:g} um)")
    failed = []
    if args.only in (None, "lu_b"):
        if report_lu_b(measure_lu_b(layout, cell), dbu):
            failed.append("lu_b")
    if args.only in (None, "wide_metal"):
        if report_wide(measure_wide(layout, cell), dbu):
            failed.append("wide_margin")
    print("rules: FAIL (" + ", ".join(failed) + ")" if failed else "rules: PASS")
    return EXIT_FAIL if failed else EXIT_PASS


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as exc:
        sys.stdout.flush()
        sys.stderr.write(f"rules: ERROR {exc}\n")
        sys.exit(EXIT_ERROR)
    except Exception as exc:                      # a crash is no figure
        sys.stdout.flush()
        sys.stderr.write(f"rules: ERROR {type(exc).__name__}: {exc}\n")
        sys.exit(EXIT_ERROR)

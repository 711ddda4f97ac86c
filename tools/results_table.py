#!/usr/bin/env python3
# =====================================================================================================
# results_table.py  --  README results table from a sign-off run
# =====================================================================================================
# python3 tools/results_table.py [build/signoff/dalgem]; reads spec/values.csv and the limits.
# Worst figure at a corner over its supplies, temperatures and samples.
# Tag x: bias core extracted (Magic, C only), other blocks schematic; s: every block schematic.
# The run's values.csv says "schematic" for both, since the top cell has no layout of its own.
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot", "slow_hot")
LIMITS  = ("signoff/dalgem.limits.toml", "signoff/dalgem.toml")


# --- limits ------------------------------------------------------------------------------------------
def limits():
    rows = {}
    for f in LIMITS:
        for r in tomllib.loads(Path(f).read_text()).get("spec", []):
            rows[r["name"]] = r
    return rows


def bound(r):
    lim = (f"{r['min']} to {r['max']}" if "min" in r and "max" in r
           else f"min {r['min']}" if "min" in r else f"max {r['max']}")
    if r.get("statistic"):
        lim += f" ({r['statistic']})"
    return lim + (" (stretch)" if r.get("stretch") else "")


def worst(r, v):
    if "min" in r and "max" in r:
        mid = (r["min"] + r["max"]) / 2
        return max(v, key=lambda x: abs(x - mid))
    return min(v) if "min" in r else max(v)


# --- table -------------------------------------------------------------------------------------------
def main(folder):
    rows = limits()
    core = Path(folder) / "netlists" / "cgm_ref.spice"
    tag = "x" if core.exists() and "extracted" in core.read_text().splitlines()[0] else "s"
    got = {}
    with open(Path(folder) / "spec" / "values.csv", newline="") as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0]
            got.setdefault(rec["row"], {}).setdefault(corner, []).append((float(rec["value"]), tag))
    print("| row | limit | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, r in rows.items():
        cells = []
        for c in CORNERS:
            v = got.get(name, {}).get(c)
            if not v:
                cells.append("row not bound here" if name in got else "not measured")
                continue
            w = worst(r, [x for x, _ in v])
            tags = "".join(sorted({t for _, t in v}))
            ok = ("min" not in r or w >= r["min"]) and ("max" not in r or w <= r["max"])
            cells.append(f"{w:.4g} {tags}" + ("" if ok else " (missed)")
                         + (f" [{len(v)} runs]" if len(v) > 1 else ""))
        print(f"| {name} | {bound(r)} | {r.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalgem")

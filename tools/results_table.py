#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run: each row's worst figure at each corner.

Usage: python3 tools/results_table.py [build/signoff/dalgem]
Reads spec/values.csv and report.json that `signoff run signoff/dalgem.toml` leaves in that folder, and
the limits from signoff/dalgem.limits.toml and signoff/dalgem.toml. The worst figure at a corner is taken
over the row's supplies, temperatures and mismatch samples there, against the row's own limit.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot")


def limits():
    rows = {}
    for f in ("signoff/dalgem.limits.toml", "signoff/dalgem.toml"):
        for r in tomllib.loads(Path(f).read_text()).get("spec", []):
            rows[r["name"]] = r
    return rows


def main(folder):
    folder = Path(folder)
    rows = limits()
    got = {}
    with open(folder / "spec" / "values.csv", newline="") as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0]
            got.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
    print("| row | limit | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, r in rows.items():
        lim = (f"{r['min']} to {r['max']}" if "min" in r and "max" in r
               else f"min {r['min']}" if "min" in r else f"max {r['max']}")
        if r.get("stretch"):
            lim += " (stretch)"
        cells = []
        for c in CORNERS:
            v = got.get(name, {}).get(c)
            if not v:
                cells.append("row not bound here" if name in got else "not measured")
                continue
            if "min" in r and "max" in r:
                mid = (r["min"] + r["max"]) / 2
                w = max(v, key=lambda x: abs(x - mid))
            else:
                w = min(v) if "min" in r else max(v)
            ok = ("min" not in r or w >= r["min"]) and ("max" not in r or w <= r["max"])
            cells.append(f"{w:.4g}" + ("" if ok else " (missed)") + (f" [{len(v)} runs]" if len(v) > 1 else ""))
        print(f"| {name} | {lim} | {r.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalgem")

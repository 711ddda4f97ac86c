#!/usr/bin/env python3
# =====================================================================================================
# crossings_table.py  --  review table of the crossing corners
# =====================================================================================================
# python3 tools/crossings_table.py [build/crossings]; make crossings writes its input.
import csv
import re
import sys
from pathlib import Path

CROSSINGS = (
    ("x_ff_bcs_hot_lv", "ff, res/cap bcs, 85 C"),
    ("x_ss_bcs_cold",   "ss, res/cap bcs, -40 C"),
    ("x_ss_wcs_hot",    "ss, res/cap wcs, 85 C"),
    ("x_ff_wcs_cold",   "ff, res/cap wcs, -40 C"),
    ("x_ff_wcs_hot",    "ff, res/cap wcs, 85 C"),
    ("x_sf_hot",        "sf, 85 C"),
    ("x_sf_cold",       "sf, -40 C"),
    ("x_fs_hot",        "fs, 85 C"),
    ("x_fs_cold",       "fs, -40 C"),
)
# column: row name, reduce, format
# fc, DC gain, window: runs at 1.08 V; drift, HD3, CM PM, start-up: worst of 1.08, 1.2, 1.32 V
COLUMNS = (
    ("fc MHz",          "cutoff",             max, "{:.2f}"),
    ("drift %",         "drift",              max, "{:.2f}"),
    ("HD3 dBc",         "hd3",                max, "{:.1f}"),
    ("CM PM deg",       "cmfb_pm",            min, "{:.1f}"),
    ("window mV",       "vcm_window",         min, "{:.1f}"),
    ("window 3s mV",    "vcm_window_3sigma",  min, "{:.1f}"),
    ("start-up %",      "startup_1us",        max, "{:.1e}"),
)
UNBOUND = {"cutoff", "cutoff_spread"}   # typ only; spread reported: never a miss here


def one(folder, name):
    vals = {}
    with open(folder / name / "spec" / "values.csv", newline="") as fh:
        for rec in csv.DictReader(fh):
            vals.setdefault(rec["row"], []).append(float(rec["value"]))
    log = (folder / f"{name}.txt").read_text()
    gain = re.search(r"dc_gain_db=([-\d.e]+)", log)
    if gain is None:
        raise SystemExit(f"{name}: no dc_gain_db in the ac log")
    if re.search(r"^exit [01]$", log, re.M) is None:
        raise SystemExit(f"{name}: the run did not finish with a verdict")
    missed = re.findall(r"^row (\w+), missed", log, re.M)
    return vals, float(gain.group(1)), sorted(set(missed) - UNBOUND)


def main(folder):
    folder = Path(folder)
    head = ["crossing", "DC gain dB"] + [c[0] for c in COLUMNS] + ["rows missed"]
    body = []
    for name, label in CROSSINGS:
        vals, gain, missed = one(folder, name)
        row = [label, f"{gain:.2f}"]
        for _, key, red, fmt in COLUMNS:
            if key not in vals:
                raise SystemExit(f"{name}: row {key} missing")
            row.append(fmt.format(red(vals[key])))
        row.append(", ".join(missed) or "none")
        body.append(row)
    w = [max(len(r[i]) for r in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * x for x in w)
    print(rule)
    print("  ".join(h.ljust(x) for h, x in zip(head, w)))
    print(rule)
    for r in body:
        print("  ".join(c.ljust(x) for c, x in zip(r, w)))
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")

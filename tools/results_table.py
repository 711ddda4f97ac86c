#!/usr/bin/env python3
# =====================================================================================================
# results_table.py  --  results tables from a sign-off run
# =====================================================================================================
# python3 tools/results_table.py [build/signoff/dalgem|build/signoff/dalgem4] [--model]; reads
# spec/values.csv and the rows of the run's configuration, or with --model the model bench's figures.
# Worst figure at a corner over its supplies, temperatures and samples.
# Tag x: every analog block extracted (Magic, C only), the register from its routed netlist; p: some
# blocks extracted; s: every block schematic; l: logic, a bench with no corners that simulates no
# circuit (the register's RTL, the flow's reports). The run's values.csv says "schematic" for all,
# since the top cell has no layout of its own.
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot", "slow_hot")
LIMITS  = ("signoff/dalgem.limits.toml", "signoff/dalgem.toml")
CONFIGS = {"dalgem": LIMITS, "dalgem4": ("signoff/dalgem4.toml",)}   # by the run folder's name


# --- limits ------------------------------------------------------------------------------------------
def limits(files):
    rows = {}
    for f in files:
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
def logic_benches(files):
    benches = tomllib.loads(Path(files[-1]).read_text()).get("bench", [])
    return {b["name"] for b in benches if "no_corners" in b}


def extraction(folder, files):
    """x, p or s: how many of the configuration's analog cells the run simulated extracted."""
    cells = tomllib.loads(Path(files[-1]).read_text())["library"]["cells"]
    drawn = []
    for c in cells:
        net = Path(folder) / "netlists" / f"{c}.spice"
        if not net.exists():
            sys.exit(f"results_table.py: {net} is missing")
        drawn.append("extracted" in net.read_text().splitlines()[0])
    return "x" if all(drawn) else "p" if any(drawn) else "s"


def main(folder):
    files = CONFIGS.get(Path(folder).name)
    if files is None:
        sys.exit(f"results_table.py: no configuration for a run folder named {Path(folder).name}")
    rows = limits(files)
    tag = extraction(folder, files)
    logic = logic_benches(files)
    got = {}
    with open(Path(folder) / "spec" / "values.csv", newline="") as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0].rstrip(",")
            t = "l" if rows[rec["row"]]["figure"].split(".")[0] in logic else tag
            got.setdefault(rec["row"], {}).setdefault(corner, []).append((float(rec["value"]), t))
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


# --- model against the transistors -----------------------------------------------------------------
MODEL = (  # label, transistor figure, model figure, unit
    ("cutoff at 27 C", "fc_tr_27c_mhz", "fc_model_27c_mhz", "MHz"),
    ("largest cutoff error, -40 to 85 C", None, "fc_err_pct", "%"),
    ("drift, -40 to 85 C", "tr_fc_drift_pct", "fc_drift_pct", "%"),
    ("noise at 85 C, 10 kHz to 5 MHz", "tr_vn_uvrms", "vn_uvrms", "uVrms"),
    ("HD3 at 100 mVpp, 1 MHz", "hd3 bench", "hd3_dbc", "dBc"),
)


def printed(log):
    """name = value lines of a command log; any other non-empty line is an error."""
    out = {}
    for line in Path(log).read_text().splitlines():
        if not line.strip():
            continue
        name, eq, value = line.partition(" = ")
        if not eq:
            raise ValueError(f"{log}: unparsed line {line!r}")
        out[name.strip()] = float(value)
    return out


def model_table(folder):
    spec = Path(folder) / "spec"
    got = {c: printed(spec / "model" / c / "command.log") for c in CORNERS}
    # the hd3 bench at the corner's own supply
    vdd = {r["name"]: r["vdd"] for r in tomllib.loads(Path(LIMITS[0]).read_text())["corner"]}
    for c in CORNERS:
        got[c]["hd3 bench"] = printed(spec / "hd3" / f"{c}_vdd_{vdd[c]:g}" / "post.log")["hd3_dbc"]
    print("| figure | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for label, tr, mod, unit in MODEL:
        cells = [f"{got[c][mod]:.4g}" + (f" ({got[c][tr]:.4g})" if tr else "") for c in CORNERS]
        print(f"| {label} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--model"]
    folder = args[0] if args else "build/signoff/dalgem"
    if "--model" in sys.argv:
        model_table(folder)
    else:
        main(folder)

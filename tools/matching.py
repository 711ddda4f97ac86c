#!/usr/bin/env python3
# =====================================================================================================
# matching.py  --  mean and sigma of the I and Q pair's figures
# =====================================================================================================
# python3 tools/matching.py [build/matching]; make matching writes its input.
import re
import statistics
import sys
from pathlib import Path

# figure, label, unit
FIGURES = (
    ("vod_i_mv",        "differential output offset, I",     "mV"),
    ("vod_q_mv",        "differential output offset, Q",     "mV"),
    ("cmo_i_mv",        "output CM from VCM, I",             "mV"),
    ("cmo_q_mv",        "output CM from VCM, Q",             "mV"),
    ("fc_i_mhz",        "cutoff, I",                         "MHz"),
    ("fc_q_mhz",        "cutoff, Q",                         "MHz"),
    ("dfc_pct",         "cutoff, Q against I",               "%"),
    ("dgain_1m_db",     "gain, Q against I, 1 MHz",          "dB"),
    ("dgain_2p5m_db",   "gain, Q against I, 2.5 MHz",        "dB"),
    ("dgain_4m_db",     "gain, Q against I, 4 MHz",          "dB"),
    ("dphase_1m_deg",   "phase, Q against I, 1 MHz",         "deg"),
    ("dphase_2p5m_deg", "phase, Q against I, 2.5 MHz",       "deg"),
    ("dphase_4m_deg",   "phase, Q against I, 4 MHz",         "deg"),
)
LINE = re.compile(r"^(\w+) = (\S+)$")


def samples(folder):
    runs = sorted((folder / "spec" / "iq").glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"matching.py: no sample runs under {folder}/spec/iq")
    found = []
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            sys.exit(f"matching.py: {log} is missing: the run failed")
        vals = {}
        for line in log.read_text().splitlines():
            hit = LINE.match(line.strip())
            if not hit:
                sys.exit(f"matching.py: {log}: unparsed line '{line}'")
            vals[hit[1]] = float(hit[2])
        missing = [f for f, *_ in FIGURES if f not in vals]
        if missing:
            sys.exit(f"matching.py: {log}: no {', '.join(missing)}")
        found.append(vals)
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/matching")
    runs = samples(folder)
    print(f"| figure | unit | mean | sigma |  (n = {len(runs)})")
    print("|---|---|---|---|")
    for name, label, unit in FIGURES:
        xs = [r[name] for r in runs]
        print(f"| {label} | {unit} | {statistics.fmean(xs):.4g} | {statistics.stdev(xs):.3g} |")


if __name__ == "__main__":
    main()

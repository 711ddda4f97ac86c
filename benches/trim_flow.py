#!/usr/bin/env python3
# ==================================================================================================
# trim_flow.py    Trim register flow: route violations, derated slack
# ==================================================================================================
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from command import BenchError, guarded  # noqa: E402

# --- the run of flow/logic.sh ---------------------------------------------------------------------
WORK      = ROOT / "build" / "logic"
STEM      = Path("ihp-sg13g2") / "dalgem_trim" / "base"
ROUTE_LOG = WORK / "logs" / STEM / "5_2_route.log"
DRC_RPT   = WORK / "reports" / STEM / "5_route_drc.rpt"
SLACK_RPT = WORK / "slack.rpt"
CORNERS   = ("slow", "fast")
SLACKS    = ("setup_slack_ns", "hold_slack_ns")


# ==================================================================================================
# Reports
# ==================================================================================================
def read(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing (run make logic)")
    return path.read_text()


def route_violations(log, rpt):
    """Violations after the last detailed-route iteration; the log and the DRC report must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("route log: no 'Number of violations' line")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise BenchError("route log: detailed routing did not complete")
    last = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", rpt, flags=re.M))
    if listed != last:
        raise BenchError(f"route: the log ends on {last} violations, the DRC report lists {listed}")
    return last


def slack_sections(text):
    """Corner -> {name: value} from the slack report's [corner] sections; every line parsed."""
    sections, cur = {}, None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"\[(\w+)\]", s)
        if m:
            if m.group(1) in sections:
                raise BenchError(f"slack report line {n}: section [{m.group(1)}] twice")
            cur = sections[m.group(1)] = {}
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(.+)", s)
        if not m or cur is None:
            raise BenchError(f"slack report line {n}: unparsed {s!r}")
        cur[m.group(1)] = m.group(2).strip()
    return sections


def corner_slack(sections, corner):
    """Worst of setup and hold at a corner, ns."""
    if corner not in sections:
        raise BenchError(f"slack report: no [{corner}] section")
    values = []
    for name in SLACKS:
        if name not in sections[corner]:
            raise BenchError(f"slack report [{corner}]: no {name}")
        try:
            value = float(sections[corner][name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"slack report [{corner}]: {name} = "
                             f"{sections[corner][name]!r} is not a number")
        values.append(value)
    return min(values)


# ==================================================================================================
# Bench
# ==================================================================================================
def main():
    log, rpt, slack = read(ROUTE_LOG), read(DRC_RPT), read(SLACK_RPT)
    if SLACK_RPT.stat().st_mtime < ROUTE_LOG.stat().st_mtime:
        raise BenchError(f"{SLACK_RPT} is older than the route log: not from this run")
    violations = route_violations(log, rpt)
    sections = slack_sections(slack)
    slacks = [corner_slack(sections, c) for c in CORNERS]
    print(f"route_violations = {violations}")
    for corner, value in zip(CORNERS, slacks):
        print(f"slack_{corner}_ns = {value:.6g}")


if __name__ == "__main__":
    guarded(main)

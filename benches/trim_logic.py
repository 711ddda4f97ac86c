#!/usr/bin/env python3
# ==================================================================================================
# trim_logic.py    Logic bench: trim register and reset test, Icarus
# ==================================================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from command import BenchError, env, guarded  # noqa: E402

# --- sources --------------------------------------------------------------------------------------
BENCHES = ROOT / "benches"
RTL     = ROOT / "rtl" / "dalgem_trim.sv"
SIMS    = (  # top, its own files, the figure it prints
    ("trim_logic_tb", ("trim_logic_tb.sv", "trim_model.sv"), "failures"),
    ("trim_reset_tb", ("trim_reset_tb.sv",),                 "reset_unknown"),
)
# The benches' `timescale is meant to reach the RTL, which has none.
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
VVP      = ["vvp", "-n"]                                  # $stop ends, never waits
FINISH   = re.compile(r"\$finish(\(\d\))? called at ")     # Icarus, on $finish


# ==================================================================================================
# Log
# ==================================================================================================
def parse(text, name, where):
    """The one `name = N` of a log, N a whole count; the run must have reached its $finish."""
    found, end = [], None
    for k, line in enumerate(text.splitlines()):
        if FINISH.search(line):
            end = k
        elif " = " in line:
            found.append((k, line.strip()))
    if not found:
        raise BenchError(f"{where}: no summary line {name!r}")
    if len(found) > 1:
        raise BenchError(f"{where}: {len(found)} summary lines, one expected")
    k, line = found[0]
    hit = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
    if not hit:
        raise BenchError(f"{where}: line {k + 1} is not a whole count of {name!r}")
    if end is None or end < k:
        raise BenchError(f"{where}: the simulation did not reach its $finish after the summary")
    return int(hit.group(1))


# ==================================================================================================
# Runs
# ==================================================================================================
def tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"{name} is not on PATH")


def run(cmd, cwd, log, what):
    """One step in the run folder, its output kept; a non-zero exit fails the bench."""
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{what}: exit {p.returncode} (see {log.name})")
    return p.stdout


def simulate(top, files, name, folder):
    """Compile one top with the RTL, run it, read its figure."""
    sources = [str(BENCHES / f) for f in files] + [str(RTL)]
    image = f"{top}.vvp"
    run(IVERILOG + ["-s", top, "-o", image] + sources, folder, folder / f"{top}_compile.log",
        f"{top}: iverilog")
    out = run(VVP + [image], folder, folder / f"{top}.log", f"{top}: vvp")
    return parse(out, name, f"{top}.log")


# ==================================================================================================
# Bench
# ==================================================================================================
def main():
    folder = Path(env("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    tool("iverilog")
    tool("vvp")
    figures = [(name, simulate(top, files, name, folder)) for top, files, name in SIMS]
    for name, value in figures:  # printed only once both runs are read
        print(f"{name} = {value}")


if __name__ == "__main__":
    guarded(main)

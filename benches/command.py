#!/usr/bin/env python3
# ==================================================================================================
# command.py    Command benches: decks on the corner's header, ngspice
# ==================================================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dalgem import measure as m  # noqa: E402

NGSPICE_S = 900           # s, one deck at most


class BenchError(RuntimeError):
    """A simulation failed or left no data."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run under signoff")
    return value


# --- decks ----------------------------------------------------------------------------------------
def deck(template, title, values=None):
    """Title, the corner's header and cells, then the template with each @NAME@ filled."""
    text = (ROOT / "benches" / template).read_text()
    for k, v in (values or {}).items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {sorted(set(left))}")
    return (f"* {title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            + text)


def ngspice(name, text):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    run = Path(env("SIGNOFF_DIR"))
    (run / name).write_text(text)
    log = run / f"{Path(name).stem}.log"
    try:
        p = subprocess.run(["ngspice", "-b", name], cwd=run, capture_output=True, text=True,
                           timeout=NGSPICE_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_S} s") from None
    log.write_text(p.stdout + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {p.returncode}; {bad[:3]} (see {log.name})")


def data(name):
    return m.read_wrdata(Path(env("SIGNOFF_DIR")) / name)


# --- entry ----------------------------------------------------------------------------------------
def guarded(main, *errors):
    """A bench's main; a failed simulation or unreadable data prints no figure and exits 1."""
    try:
        main()
    except (BenchError, m.MeasureError, KeyError, OSError, *errors) as e:
        print(f"no figure: {type(e).__name__}: {e}")
        sys.exit(1)

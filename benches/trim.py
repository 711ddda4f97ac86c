#!/usr/bin/env python3
# ==================================================================================================
# trim.py    Trim bench: cutoff against code, searched code, band
# ==================================================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dalgem import measure as m  # noqa: E402
from dalgem import trim as tr  # noqa: E402
import post  # noqa: E402  live-bias guard, cutoff
from command import BenchError, data, deck, guarded, ngspice  # noqa: E402

# --- conditions -----------------------------------------------------------------------------------
AIM        = 5.00e6       # Hz, centre of the trimmed band
CENTRE_PCT = -0.84        # %, typical band centre against its 27 C, 1.2 V cutoff (every block drawn)
TRIM_T     = 27           # C, production trim
TRIM_V     = 1.2          # V
TEMPS      = (-40, -15, 27, 55, 85)
SUPPLIES   = (1.08, 1.2, 1.32)
AC         = {"dalgem":  "ac dec 100 10k 100meg",
              "dalgem4": "ac dec 50 10k 30meg"}      # the searched decks' grid (search4)
SAME_REL   = 1e-4         # sweep and band decks agree at the searched code
SAME_DRAW  = 5e-3         # window and band decks' Iu: a new draw moves it 2% (sigma, slow_cold, run K)
WINDOW_V   = 1.08         # V, common-mode window at the lowest supply (benches/window_op.sp)
ORDER      = {"dalgem": 2, "dalgem4": 4}            # the low-pass gate's order, each top
SEARCH4    = ROOT / "benches" / "search4.sp"      # the fourth order's searched decks hold its target
fig = post.figure


# ==================================================================================================
# Runs
# ==================================================================================================
def run(top, tag, code, t, v):
    """One operating point and AC at a code, temperature and supply."""
    lines = [f"option temp={t}", f"alter vdd dc={v}", f"alter vddl dc={v}"]
    lines += [f"alter vt{k} dc={v if b else 0}" for k, b in enumerate(tr.bits(code))]
    lines += ["op",
              "let imon = -i(vmon)",
              "let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)",
              f"wrdata {tag}_op.txt imon vsu",
              AC[top],
              "let h = v(outp) - v(outn)",
              f"wrdata {tag}_ac.txt h",
              "destroy all"]
    return lines


def simulate(top, name, title, runs):
    """One deck for a list of (tag, code, temperature, supply); cutoff of each, bias guarded."""
    body = [line for r in runs for line in run(top, *r)]
    ngspice(name, deck("trim.sp", title, {"TOP": top, "RUNS": "\n".join(body)}))
    ops = [data(f"{tag}_op.txt") for tag, *_ in runs]
    low = min(range(len(runs)), key=lambda i: float(ops[i]["imon"][0]))
    high = max(range(len(runs)), key=lambda i: float(ops[i]["vsu"][0]))
    stem = Path(name).stem
    post.check_live(ops[low]["imon"][0], ops[high]["vsu"][0], f"{stem}, worst run",
                    f"{stem}_iref_min_ua")
    fc = []
    for tag, *_ in runs:
        a = data(f"{tag}_ac.txt")
        fc.append(post.cutoff(a["frequency"], a["h"], ORDER[top]))
    return fc


def target_of(top):
    """The 27 C, 1.2 V target: dalgem's from its band centre, dalgem4's as its searched decks set it."""
    if top == "dalgem":
        return tr.target(AIM, CENTRE_PCT)
    found = re.findall(r"^set ftarget = (\S+)$", SEARCH4.read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{SEARCH4.name}: {len(found)} 'set ftarget' lines, not one")
    return float(found[0])


# ==================================================================================================
# Bench
# ==================================================================================================
def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "dalgem"
    if top not in ORDER or len(sys.argv) > 2:
        raise BenchError(f"usage: trim.py [{'|'.join(ORDER)}]")
    target = target_of(top)
    fc = simulate(top, "trim_sweep.sp", f"trim bench: every code of {top}",
                  [(f"c{c:02d}", c, TRIM_T, TRIM_V) for c in range(tr.CODES)])
    for c, f in enumerate(fc):
        fig(f"fc_c{c:02d}_mhz", f / 1e6)
    s = tr.search(fc, target)
    fig("target_mhz", target / 1e6)
    fig("code", s.code)
    fig("fc_mhz", s.fc / 1e6)
    fig("err_pct", s.err_pct)
    fig("step_max_pct", s.step_max)
    fig("msb_step_pct", s.msb_step)
    fig("reversals", s.reversals)
    fig("reach_lo_pct", s.reach_lo)
    fig("reach_hi_pct", s.reach_hi)

    runs = [(f"t{t + 40:03d}_v{round(v * 100)}", s.code, t, v) for t in TEMPS for v in SUPPLIES]
    band = simulate(top, "trim_band.sp", f"trim bench: code {s.code} of {top}, temperature and supply",
                    runs)
    again = band[runs.index(next(r for r in runs if r[2] == TRIM_T and r[3] == TRIM_V))]
    if abs(again / s.fc - 1) > SAME_REL:
        raise BenchError(f"code {s.code}: the band deck gives {again:.6g} Hz at the trim condition, "
                         f"the sweep {s.fc:.6g} Hz (not one mismatch draw)")
    lo, hi = tr.band_pct(band, AIM)
    fig("band_centre_pct", ((min(band) + max(band)) / 2 / s.fc - 1) * 100)
    fig("band_lo_pct", lo)
    fig("band_hi_pct", hi)
    fig("band_err_pct", max(-lo, hi))

    if top != "dalgem":
        return          # dalgem4's window is its own bench (window4)
    # window of the part as it ships: the searched code, lowest supply, -40 and 85 C
    levels = {f"T{k}": str(WINDOW_V if b else 0) for k, b in enumerate(tr.bits(s.code))}
    ngspice("trim_window.sp", deck("trim_window.sp", f"trim bench: window at code {s.code}",
                                   {"VDD": str(WINDOW_V), **levels}))
    for t in (-40, 85):
        here = float(data(f"live_{t}.txt")["imon"][0])
        band_op = float(data(f"t{t + 40:03d}_v{round(WINDOW_V * 100)}_op.txt")["imon"][0])
        if abs(here / band_op - 1) > SAME_DRAW:
            raise BenchError(f"code {s.code}, {t} C: the window deck's bias {here:.6g} A differs from "
                             f"the band deck's {band_op:.6g} A (not one mismatch draw)")
    post.window("window_")


if __name__ == "__main__":
    guarded(main, tr.TrimError)

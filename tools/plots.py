#!/usr/bin/env python3
# =====================================================================================================
# plots.py  --  datasheet curves from a sign-off run
# =====================================================================================================
# python3 tools/plots.py [build/signoff/dalgem]; writes doc/response.png and doc/drift.png (generated).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dalgem import measure as m  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot", "slow_hot")
TEMPS   = (-40, -15, 27, 55, 85)
OUT     = Path("doc")


# --- response at every corner ------------------------------------------------------------------------
def response(spec, source):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for c in CORNERS:
        d = m.read_wrdata(spec / "ac" / c / "ac.txt")
        f, h = d["frequency"], d["h"]
        fc = m.f3db(f, h)
        a1.semilogx(f, 20 * np.log10(np.abs(h)), label=f"{c}: fc {fc / 1e6:.2f} MHz")
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    a1.set_ylim(-40, 5)
    a1.set_ylabel("gain (dB)")
    a1.axhline(-3.01, color="grey", lw=0.5)
    a1.legend(fontsize=8)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    for a in (a1, a2):
        a.grid(True, which="both", lw=0.3)
    fig.suptitle(f"Differential response, ac bench ({source})", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT / "response.png", dpi=80)


# --- cutoff against temperature ----------------------------------------------------------------------
def drift(spec, source):
    fig, a = plt.subplots(figsize=(5.5, 3.2))
    for c in CORNERS:
        run = spec / "drift" / f"{c}_vdd_1.08"
        fc = []
        for t in TEMPS:
            d = m.read_wrdata(run / f"ac_{t}.txt")
            fc.append(m.f3db(d["frequency"], d["h"]))
        fc27 = fc[TEMPS.index(27)]
        a.plot(TEMPS, [(x / fc27 - 1) * 100 for x in fc], "o-",
               label=f"{c} (27 C: {fc27 / 1e6:.2f} MHz)")
    a.axhspan(-6, 6, color="green", alpha=0.06)
    a.axhspan(-3, 3, color="green", alpha=0.06)
    a.set_ylim(-7, 7)
    a.set_xlabel("temperature (C)")
    a.set_ylabel("fc / fc(27 C) - 1 (%)")
    a.grid(True, lw=0.3)
    a.legend(fontsize=8)
    a.set_title(f"Cutoff drift at 1.08 V, drift bench ({source})", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT / "drift.png", dpi=80)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalgem")
    source = sys.argv[2] if len(sys.argv) > 2 else "cgm_ref extracted"
    response(folder / "spec", source)
    drift(folder / "spec", source)

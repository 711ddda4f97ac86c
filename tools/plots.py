#!/usr/bin/env python3
# =====================================================================================================
# plots.py  --  datasheet curves from a sign-off run
# =====================================================================================================
# python3 tools/plots.py [folder [source [plot ...]]]; writes doc/<plot>.png (generated).
import dataclasses
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dalgem import measure as m  # noqa: E402
from dalgem import model as md  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot", "slow_hot")
TEMPS   = (-40, -15, 27, 55, 85)
OUT     = Path("doc")
LIMITS  = ("signoff/dalgem.limits.toml", "signoff/dalgem.toml")

F_PSRR     = 1e6          # judged frequency
BAND       = (10e3, 5e6)  # noise band
SETTLED_AT = 193e-6       # kicked run, as post.py
SETTLE_TOL = 0.01         # within 1%


# --- figures ---------------------------------------------------------------------------------------
def panel():
    return plt.subplots(figsize=(5.5, 3.2))


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / f"{name}.png", dpi=80)


def finish(fig, a, name, heading, xlabel, ylabel, **legend):
    """Labels, grid, legend and title of a one-panel plot; then saved."""
    a.set_xlabel(xlabel)
    a.set_ylabel(ylabel)
    a.grid(True, which="both", lw=0.3)
    a.legend(**{"fontsize": 7, **legend})
    a.set_title(heading, fontsize=9)
    save(fig, name)


# --- response at every corner ------------------------------------------------------------------------
def corner_responses(spec, bench, record):
    """Each corner's differential response from one record of a bench: corner, f, h, fc."""
    for c in CORNERS:
        d = m.read_wrdata(spec / bench / c / record)
        yield c, d["frequency"], d["h"], m.f3db(d["frequency"], d["h"])


def finish_pair(fig, axes, heading, name):
    """Grid, shared frequency label and title of a two-panel response plot; then saved."""
    axes[-1].set_xlabel("frequency (Hz)")
    for a in axes:
        a.grid(True, which="both", lw=0.3)
    fig.suptitle(heading, fontsize=10)
    save(fig, name)


def response(spec, source):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for c, f, h, fc in corner_responses(spec, "ac", "ac.txt"):
        a1.semilogx(f, 20 * np.log10(np.abs(h)), label=f"{c}: fc {fc / 1e6:.2f} MHz")
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    a1.set_ylim(-40, 5)
    a1.set_ylabel("gain (dB)")
    a1.axhline(-3.01, color="grey", lw=0.5)
    a1.legend(fontsize=8)
    a2.set_ylabel("phase (deg)")
    finish_pair(fig, (a1, a2), f"Differential response, ac bench ({source})", "response")


# --- cutoff against temperature ----------------------------------------------------------------------
def drift(spec, source):
    fig, a = panel()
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
    finish(fig, a, "drift", f"Cutoff drift at 1.08 V, drift bench ({source})",
           "temperature (C)", "fc / fc(27 C) - 1 (%)")


# --- supply rejection over the mismatch samples ------------------------------------------------------
def spec_row(name):
    for f in LIMITS:
        for r in tomllib.loads(Path(f).read_text()).get("spec", []):
            if r["name"] == name:
                return r
    raise KeyError(f"no [[spec]] row {name!r} in {', '.join(LIMITS)}")


def samples(bench, n):
    """Sample folders 1..n, each present."""
    found = {}
    for d in bench.glob("typ_sample_*"):
        k = re.fullmatch(r"typ_sample_(\d+)", d.name)
        if not k:
            raise m.MeasureError(f"{d}: not a typ_sample_N folder")
        found[int(k[1])] = d
    want = set(range(1, n + 1))
    if set(found) != want:
        raise m.MeasureError(f"{bench}: samples {sorted(want - set(found))} missing, "
                             f"{sorted(set(found) - want)} extra, of 1..{n}")
    return [found[k] for k in range(1, n + 1)]


def psrr(spec, source):
    row = spec_row("psrr")
    lim = float(row["min"])
    runs = samples(spec / "psrr", row["samples"])
    fig, a = panel()
    worst = None
    for n, run in enumerate(runs, start=1):
        s, i = m.read_wrdata(run / "supply.txt"), m.read_wrdata(run / "signal.txt")
        f = s["frequency"]
        if not np.array_equal(f, i["frequency"]):
            raise m.MeasureError(f"{run}: supply and signal runs on different frequency grids")
        db = 20 * np.log10(np.abs(i["hi"]) / np.abs(s["hs"]))
        at = 20 * np.log10(abs(m.gain_at(f, i["hi"], F_PSRR)) / abs(m.gain_at(f, s["hs"], F_PSRR)))
        a.semilogx(f, db, color="grey", lw=0.6, label=f"{len(runs)} samples" if n == 1 else None)
        if worst is None or at < worst[1]:
            worst = (n, at, f, db)
    n, at, f, db = worst
    a.semilogx(f, db, color="C0", lw=1.2)
    a.plot(F_PSRR, at, "o", color="C0", label=f"worst, sample {n}: {at:.1f} dB at 1 MHz")
    a.axhline(lim, color="C3", ls="--", lw=0.8, label=f"limit {lim:g} dB")
    a.axhspan(0, lim, color="C3", alpha=0.06)
    a.set_ylim(lim - 5, 100)
    finish(fig, a, "psrr",
           f"PSRR at typ, 1.2 V, {len(runs)} mismatch samples, psrr bench ({source})",
           "frequency (Hz)", "PSRR, |signal| / |supply| (dB)", loc="lower left")


# --- output noise at 85 C ----------------------------------------------------------------------------
def noise(spec, source):
    fig, a = panel()
    for c in CORNERS:
        d = m.read_wrdata(spec / "noise" / f"{c}_temp_85" / "noise.txt")
        f, vn = d["frequency"], d["onoise_spectrum"]
        vrms = m.integrate_noise(f, vn, *BAND)
        a.loglog(f, vn * 1e9, label=f"{c}: {vrms * 1e6:.1f} uVrms")
    for edge in BAND:
        a.axvline(edge, color="grey", ls="--", lw=0.8)
    a.axvspan(*BAND, color="green", alpha=0.05)
    a.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    a.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    a.set_yticks([20, 50, 100, 200, 300])
    finish(fig, a, "noise", f"Differential output noise at 85 C, noise bench ({source})",
           "frequency (Hz)", "output noise (nV/sqrt(Hz))", loc="lower left",
           title="10 kHz - 5 MHz", title_fontsize=7)


# --- bias current through the supply ramps -----------------------------------------------------------
def settle(t, i, live):
    """First instant after which |i/live - 1| stays within SETTLE_TOL."""
    out = np.flatnonzero(np.abs(i / live - 1) > SETTLE_TOL)
    if len(out) == 0 or out[-1] == len(t) - 1:
        raise m.MeasureError("the current is never, or not finally, within the settled band")
    return float(t[out[-1] + 1])


def startup(spec, source):
    run = spec / "startup" / "typ_vdd_1.2"
    k = m.read_wrdata(run / "kicked.txt")
    if np.count_nonzero(k["time"] >= SETTLED_AT) < 10:
        raise m.MeasureError(f"{run}/kicked.txt: too few points after {SETTLED_AT * 1e6:.0f} us")
    live = float(np.mean(k["imon"][k["time"] >= SETTLED_AT]))
    fig, axes = plt.subplots(1, 2, figsize=(5.5, 3.2), sharey=True)
    for a, (name, ramp) in zip(axes, (("1us", 1e-6), ("100us", 100e-6))):
        d = m.read_wrdata(run / f"ramp{name}.txt")
        t, i = d["time"], d["imon"]
        if t[-1] < ramp + 5e-6:
            raise m.MeasureError(f"{run}/ramp{name}.txt ends before the ramp end + 5 us")
        ts = settle(t, i, live)
        a.axvspan(0, ramp * 1e6, color="grey", alpha=0.1, label="supply ramp")
        a.plot(t * 1e6, i * 1e6, lw=1.0, color="C0", label="imon")
        a.axhline(live * 1e6, color="C2", ls="--", lw=0.8, label=f"settled {live * 1e6:.2f} uA")
        a.axvline((ramp + 5e-6) * 1e6, color="C3", ls=":", lw=1.0, label="ramp end + 5 us")
        a.set_xlim(0, t[-1] * 1e6)
        a.set_xlabel("time from ramp start (us)")
        a.set_title(f"{name[:-2]} us ramp: within {SETTLE_TOL:.0%} at {ts * 1e6:.2f} us",
                    fontsize=8)
        a.grid(True, lw=0.3)
    # The uic first step reads about 90 uA at 0.1 ns: left off scale.
    axes[0].set_ylim(-0.3, 1.3 * live * 1e6)
    axes[0].set_ylabel("tail-unit current (uA)")
    axes[1].legend(fontsize=7, loc="lower right")
    fig.suptitle(f"Bias start-up at typ, 1.2 V, startup bench ({source})", fontsize=10)
    save(fig, "startup")


# --- model: the model bench's block runs at each corner ----------------------------------------------
LOADS_PF = np.linspace(0, 1.0, 51)   # added a side
SWING_MV = np.linspace(20, 400, 77)  # mVpp differential


def bench_module(name="model"):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def corners():
    """Each locked corner's temperature and supply."""
    rows = tomllib.loads(Path(LIMITS[0]).read_text())["corner"]
    found = {r["name"]: (int(r["temp"]), float(r["vdd"])) for r in rows}
    if set(found) != set(CORNERS):
        raise KeyError(f"{LIMITS[0]}: corners {sorted(found)}, plots expect {sorted(CORNERS)}")
    return found


def model_at(spec, corner, t):
    """The corner's biquad at t and its cell's (c1, c3), from the model bench's files."""
    mb = bench_module()
    run = spec / "model" / corner
    bq = mb.biquad(m.read_wrdata(run / f"blocks_{mb.tag(t)}_ac.txt"), t)
    dc = m.read_wrdata(run / f"blocks_{mb.tag(t)}_dc.txt")
    return bq, md.fit_cubic(dc["v-sweep"], dc["idiff"], mb.HD3_SPAN)


def fc_load(spec, source):
    fig, a = panel()
    for c, (t, vdd) in corners().items():
        bq, _ = model_at(spec, c, t)
        fc = [md.cutoff(dataclasses.replace(bq, node2=dataclasses.replace(
            bq.node2, c_load=bq.node2.c_load + x * 1e-12))) for x in LOADS_PF]
        a.plot(LOADS_PF, np.array(fc) / 1e6, label=f"{c} ({t} C, {vdd:g} V)")
    for x in (0.2, 0.5):
        a.axvline(x, color="grey", ls=":", lw=0.8)
    finish(fig, a, "fc_load", f"Cutoff against added output load, model bench (model; {source})",
           "load added to the bench's next stage, a side (pF)", "fc (MHz)")


def hd3_swing(spec, source):
    fig, a = panel()
    for n, (c, (t, vdd)) in enumerate(corners().items()):
        bq, (c1, c3) = model_at(spec, c, t)
        hd3 = [md.hd3_dbc(bq, c3 / c1, vout_pk=v / 2e3) for v in SWING_MV]
        a.plot(SWING_MV, hd3, color=f"C{n}", label=f"{c} ({t} C, {vdd:g} V)")
        log = (spec / "hd3" / f"{c}_vdd_{vdd:g}" / "post.log").read_text()
        hit = re.search(r"^hd3_dbc = (\S+)$", log, re.M)
        if not hit:
            raise m.MeasureError(f"hd3 bench at {c}, {vdd:g} V printed no hd3_dbc")
        a.plot(100, float(hit[1]), "o", color=f"C{n}")
    lim = float(spec_row("hd3")["max"])
    a.axhline(lim, color="C3", ls="--", lw=0.8, label=f"limit {lim:g} dBc at 100 mVpp")
    a.axvline(100, color="grey", ls=":", lw=0.8)
    finish(fig, a, "hd3_swing", f"HD3 against output swing, model and hd3 benches ({source})",
           "differential output swing at 1 MHz (mVpp)", "HD3 (dBc)",
           title="lines: model; dots: hd3 bench", title_fontsize=7)


def model_error(spec, source):
    mb = bench_module()
    fig, a = panel()
    for c in CORNERS:
        err = []
        for t in TEMPS:
            d = m.read_wrdata(spec / "model" / c / f"filter_ac_{t}.txt")
            bq = mb.biquad(m.read_wrdata(spec / "model" / c / f"blocks_{mb.tag(t)}_ac.txt"), t)
            err.append((md.cutoff(bq) / m.f3db(d["frequency"], d["h"]) - 1) * 100)
        a.plot(TEMPS, err, "o-", label=c)
    lim = float(spec_row("model_cutoff")["max"])
    a.axhspan(-lim, lim, color="green", alpha=0.06)
    a.set_ylim(-0.5, 0.5)
    finish(fig, a, "model_error",
           f"Model cutoff against the whole filter, model bench ({source})",
           "temperature (C)", "fc(model) / fc(transistors) - 1 (%)")


# --- trim: the trim bench's code sweep and band at each corner ---------------------------------------
def printed(path):
    """A command bench's printed figures, name = value."""
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such log")
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def trim_log(spec, corner, codes):
    """The corner's printed figures and its cutoff at each code, MHz."""
    log = printed(spec / "trim" / corner / "command.log")
    names = [f"fc_c{c:02d}_mhz" for c in range(codes)]
    gone = [n for n in names + ["code", "target_mhz"] if n not in log]
    if gone:
        raise m.MeasureError(f"trim bench at {corner} printed no {', '.join(gone[:3])}")
    return log, np.array([log[n] for n in names])


def trim(spec, source):
    tb = bench_module("trim")
    codes = np.arange(tb.tr.CODES)
    fig, a = panel()
    for n, c in enumerate(CORNERS):
        log, fc = trim_log(spec, c, len(codes))
        k = int(log["code"])
        a.plot(codes, fc, ".-", color=f"C{n}", ms=3, lw=0.8,
               label=f"{c}: code {k}, {fc[k]:.3f} MHz")
        a.plot(k, fc[k], "o", color=f"C{n}", mfc="none", ms=8)
    target = log["target_mhz"]
    a.axhline(target, color="C3", ls="--", lw=0.8, label=f"target {target:.3f} MHz")
    a.axvline(tb.tr.RESET, color="grey", ls=":", lw=0.8)
    a.set_xlim(0, codes[-1])
    a.set_xticks(range(0, tb.tr.CODES + 1, 8))
    finish(fig, a, "trim",
           f"Cutoff against trim code, {tb.TRIM_T} C, {tb.TRIM_V:g} V, trim bench ({source})",
           f"trim code (reset {tb.tr.RESET} dotted; circles: searched)", "fc (MHz)",
           loc="upper left")


def trim_band(spec, source):
    tb = bench_module("trim")
    lim = float(spec_row("trim_band")["max"])
    aim = tb.AIM / 1e6
    fig, axes = plt.subplots(2, 2, figsize=(5.5, 4.6), sharex=True, sharey=True)
    for a, c in zip(axes.flat, CORNERS):
        log, _ = trim_log(spec, c, tb.tr.CODES)
        every = []
        for n, v in enumerate(tb.SUPPLIES):
            fc = []
            for t in tb.TEMPS:
                d = m.read_wrdata(spec / "trim" / c / f"t{t + 40:03d}_v{round(v * 100)}_ac.txt")
                fc.append(m.f3db(d["frequency"], d["h"]) / 1e6)
            every += fc
            a.plot(tb.TEMPS, fc, "o-", color=f"C{n}", ms=3, lw=0.9, label=f"{v:.2f} V")
        lo, hi = (min(every) / aim - 1) * 100, (max(every) / aim - 1) * 100
        a.axhspan(aim * (1 - lim / 100), aim * (1 + lim / 100), color="green", alpha=0.08,
                  label=f"{aim:.2f} MHz +/- {lim:g}%")
        a.axhline(aim, color="grey", lw=0.5)
        a.set_title(f"{c}, code {int(log['code'])}: {lo:+.2f} to {hi:+.2f}%", fontsize=8)
        a.grid(True, lw=0.3)
    a.set_ylim(aim * (1 - 1.3 * lim / 100), aim * (1 + 1.3 * lim / 100))
    for a in axes[1]:
        a.set_xlabel("temperature (C)")
    for a in axes[:, 0]:
        a.set_ylabel("fc (MHz)")
    axes[0, 0].legend(fontsize=7, loc="lower left", ncol=2, handlelength=1.2, columnspacing=0.8)
    fig.suptitle(f"Trimmed cutoff at the searched code, trim bench ({source})", fontsize=10)
    save(fig, "trim_band")


# --- fourth order: response at the searched code, Butterworth mask ---------------------------------
ORDER4   = 4
STOPS4   = ((10e6, 21), (20e6, 44))   # Hz, least attenuation (stop10, stop20)
PASS4_DB = 0.5                        # passband4


def response4(spec, source):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for c, f, h, fc in corner_responses(spec, "pass4", "pass_t27_v1.2.txt"):
        rel = 20 * np.log10(np.abs(h) / np.abs(h[0]))
        a1.semilogx(f, rel, label=f"{c}: fc {fc / 1e6:.2f} MHz")
        band = f <= fc
        a2.semilogx(f[band], rel[band] - m.butterworth_db(f[band], fc, ORDER4))
    f = np.logspace(5, np.log10(3e7), 300)
    a1.semilogx(f, m.butterworth_db(f, 5e6, ORDER4), "k--", lw=0.8, label="Butterworth, 5.00 MHz")
    for fs, att in STOPS4:
        a1.plot([fs, 3e7], [-att, -att], color="red", lw=1.2)
    a1.set_ylim(-60, 3)
    a1.set_ylabel("gain re low f (dB)")
    a1.legend(fontsize=7, loc="lower left")
    for lim in (-PASS4_DB, PASS4_DB):
        a2.axhline(lim, color="red", lw=1.2)
    a2.set_ylim(-0.7, 0.7)
    a2.set_ylabel("from Butterworth (dB)")
    finish_pair(fig, (a1, a2), f"dalgem4 at the searched code, 27 C, 1.2 V, pass4 bench ({source})",
                "response4")


PLOTS = {f.__name__: f for f in (response, drift, psrr, noise, startup, fc_load, hd3_swing,
                                 model_error, trim, trim_band, response4)}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalgem")
    source = sys.argv[2] if len(sys.argv) > 2 else "every block extracted"
    names  = sys.argv[3:] or list(PLOTS)
    if not set(names) <= set(PLOTS):
        sys.exit(f"usage: plots.py [folder [source [{{{','.join(PLOTS)}}} ...]]]")
    for name in names:
        PLOTS[name](folder / "spec", source)

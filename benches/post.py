#!/usr/bin/env python3
# ==================================================================================================
# post.py    Figures of the Dalgem benches from their runs
# ==================================================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dalgem import measure as m  # noqa: E402

# --- live-bias guard (R2) -------------------------------------------------------------------------
IU         = 4e-6         # cgm_ref branch, design
IREF_FLOOR = 0.5 * IU     # dead below
VSU_OFF    = 0.05         # start-up off below (cgm_ref)

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))


def data(name):
    return m.read_wrdata(RUN / name)


def figure(name, value):
    if not np.isfinite(value):
        raise m.MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def check_live(imon, vsu, where, name="iref_ua"):
    """Bias live, start-up off; the judged current is printed first."""
    imon, vsu = float(np.real(imon)), float(np.real(vsu))
    figure(name, imon * 1e6)
    if imon < IREF_FLOOR:
        raise m.MeasureError(f"{where}: bias dead, monitor current {imon * 1e6:.3f} uA < "
                             f"{IREF_FLOOR * 1e6:.2f} uA floor")
    if vsu > VSU_OFF:
        raise m.MeasureError(f"{where}: start-up branch on, Vgs = {vsu:.3f} V > {VSU_OFF} V")
    return imon


def live_op(name="live.txt", fig="iref_ua"):
    d = data(name)
    return check_live(d["imon"][0], d["vsu"][0], name, fig), d


# --- cutoff: ac, drift ----------------------------------------------------------------------------
def cutoff(freq, h, order=2):
    """fc of a stable low-pass (R1)."""
    fc = m.f3db(freq, h)
    m.lowpass_check(freq, h, fc, order)
    return fc


def ac():
    live_op()
    d = data("ac.txt")
    f, h = d["frequency"], d["h"]
    fc = cutoff(f, h)
    figure("dc_gain_db", 20 * np.log10(abs(h[0])))
    figure("phase_fc_deg", m.phase_at(f, h, fc))
    figure("fc_mhz", fc / 1e6)


# --- fourth order: response, passband, stopband (Q3) ----------------------------------------------
ORDER4     = 4
STOP_F     = (10e6, 20e6)     # Hz, the neighbour channel and the next


def shape4(f, h, tag=""):
    """Figures of one fourth-order response, every one printed before the low-pass gate."""
    fc = m.f3db(f, h)
    figure(f"fc{tag}_mhz", fc / 1e6)
    figure(f"phase_fc{tag}_deg", m.phase_at(f, h, fc))
    figure(f"passband_dev{tag}_db", m.butterworth_dev_db(f, h, fc, ORDER4))
    for fs in STOP_F:
        figure(f"stop{fs / 1e6:g}{tag}_db", m.atten_db(f, h, fs))
    return fc


def ac4():
    """Reset code: the untrimmed product's cutoff and its shape.

    The low-pass gate is a row here (lowpass4, on phase_fc_deg), not a refusal: sign-off voids every
    figure of a run whose post exits non-zero, so a refusal would hide the passband figure that
    catches a peaking fault (Q3)."""
    live_op()
    d = data("ac.txt")
    f, h = d["frequency"], d["h"]
    figure("dc_gain_db", 20 * np.log10(abs(h[0])))
    shape4(f, h)


PASS_T     = (27, -40, 85)
PASS_V     = (1.2, 1.08, 1.32)


def pass4():
    """Searched code: passband and stopband over temperature and supply, worst of each printed."""
    live_op()
    runs = {}
    for t in PASS_T:
        for v in PASS_V:
            tag = f"_{'m' if t < 0 else ''}{abs(t)}c_{round(v * 100)}"
            live_op(f"pass_live_t{t}_v{v:g}.txt", f"iref{tag}_ua")     # each condition's op
            d = data(f"pass_t{t}_v{v:g}.txt")
            runs[tag] = (d["frequency"], d["h"], shape4(d["frequency"], d["h"], tag))
    figure("fc_lo_mhz", min(r[2] for r in runs.values()) / 1e6)
    figure("fc_hi_mhz", max(r[2] for r in runs.values()) / 1e6)
    figure("passband_dev_db", max(m.butterworth_dev_db(f, h, fc, ORDER4)
                                  for f, h, fc in runs.values()))
    for fs in STOP_F:
        figure(f"stop{fs / 1e6:g}_db", min(m.atten_db(f, h, fs) for f, h, _ in runs.values()))
    for f, h, fc in runs.values():
        m.lowpass_check(f, h, fc, ORDER4)


TEMPS = (-40, -15, 27, 55, 85)
# rhigh mean TC, -40 to 85 C: kit's tc1 = -2300 ppm/K, tc2 = 2.1 ppm/K^2 about 27 C
RHIGH_TC_PPM = ((1 - 2300e-6 * 58 + 2.1e-6 * 58**2) / (1 + 2300e-6 * 67 + 2.1e-6 * 67**2) - 1) / 125 * 1e6


def drift():
    # temperature reaches the models (R12)
    v = {t: float(data(f"live_{t}.txt")["vrh"][0]) for t in TEMPS}
    tc = (v[85] / v[-40] - 1) / 125 * 1e6
    figure("rhigh_tc_ppm", tc)
    if abs(tc - RHIGH_TC_PPM) > 100:
        raise m.MeasureError(f"rhigh witness drifts {tc:.0f} ppm/K, not the kit's {RHIGH_TC_PPM:.0f}: "
                             "temperature not reaching the models")
    fc = {}
    for t in TEMPS:
        d = data(f"live_{t}.txt")
        check_live(d["imon"][0], d["vsu"][0], f"{t} C", f"iref_{'m' if t < 0 else ''}{abs(t)}c_ua")
        a = data(f"ac_{t}.txt")
        fc[t] = cutoff(a["frequency"], a["h"])
    for t in TEMPS:
        figure(f"fc_{'m' if t < 0 else ''}{abs(t)}c_mhz", fc[t] / 1e6)
    figure("fc_drift_pct", max(abs(fc[t] / fc[27] - 1) for t in TEMPS) * 100)


# --- supply rejection -----------------------------------------------------------------------------
def psrr():
    _, live = live_op()
    s = data("supply.txt")
    i = data("signal.txt")
    f = 1e6
    gs, gi = m.gain_at(s["frequency"], s["hs"], f), m.gain_at(i["frequency"], i["hi"], f)
    if abs(gs) == 0:
        raise m.MeasureError("supply gain is exactly zero: the supply reaches nothing")
    figure("offset_mv", float(np.real(live["vod"][0])) * 1e3)
    figure("psrr_db", 20 * np.log10(abs(gi) / abs(gs)))


# --- start-up -------------------------------------------------------------------------------------
def _at(t, y, when):
    if not t[0] <= when <= t[-1]:
        raise m.MeasureError(f"record {t[0]:.3g}..{t[-1]:.3g} s does not reach t = {when:.3g} s")
    return float(np.interp(when, t, y))


def startup():
    k = data("kicked.txt")
    t, i = k["time"], k["imon"]
    live = float(np.mean(i[t >= 193e-6]))
    check_live(live, _at(t, k["vsu"], t[-1]), "kicked run, settled", "ilive_ua")
    for name, ramp in (("1us", 1e-6), ("100us", 100e-6)):
        r = data(f"ramp{name}.txt")
        i5 = _at(r["time"], r["imon"], ramp + 5e-6)
        figure(f"i_{name}_ua", i5 * 1e6)
        figure(f"err_{name}_pct", abs(i5 / live - 1) * 100)


# --- distortion -----------------------------------------------------------------------------------
def hd3():
    live_op()
    e = data("hd3_live.txt")  # op solved anew after reset
    check_live(e["imon"][-1], e["vsu"][-1], "end of the transient", "iref_end_ua")
    d = data("hd3.txt")
    t, v = d["time"], d["vod"]
    keep = (t >= 4e-6 - 1e-13) & (t < 8e-6 - 0.5e-9)
    a = m.harmonics(t[keep], v[keep], 1e6, n=5)
    vpp = 2 * a[0]
    figure("vout_mvpp", vpp * 1e3)
    if not 90e-3 < vpp < 110e-3:
        raise m.MeasureError(f"settled output {vpp * 1e3:.1f} mVpp, not the 100 mVpp asked for")
    figure("hd2_dbc", 20 * np.log10(a[1] / a[0]))
    figure("hd3_dbc", m.hd_dbc(t[keep], v[keep], 1e6, k=3))


# --- noise ----------------------------------------------------------------------------------------
K_B = 1.380649e-23


def noise(band=(0.8, 1.25)):
    """Output noise; the witness's 4kTR ratio held inside `band`."""
    _, live = live_op()
    # witness: kit resistors make thermal noise
    r = float(np.real(live["vrw"][0])) / 1e-6
    tk = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    vw = float(np.real(data("rnoise.txt")["onoise_spectrum"][0]))
    ratio = vw**2 / (4 * K_B * tk * r)
    figure("rnoise_ratio", ratio)
    if not band[0] < ratio < band[1]:
        raise m.MeasureError(f"witness rppd noise is {ratio:.3f} x 4kTR at {tk - 273.15:g} C, "
                             f"outside {band[0]} to {band[1]}: resistor noise not modelled, "
                             "or the deck not at the corner's temperature")
    d = data("noise.txt")
    figure("vn_uvrms", m.integrate_noise(d["frequency"], d["onoise_spectrum"], 10e3, 5e6) * 1e6)


# --- power, bias current, budget ------------------------------------------------------------------
def settled(d, start=30e-6, stop=None):
    """Settled window, live at its end."""
    t = d["time"]
    sel = (t >= start) & (t <= (t[-1] if stop is None else stop))
    if np.count_nonzero(sel) < 10:
        raise m.MeasureError("too few points in the settled window")
    check_live(d["imon"][sel][-1], d["vsu"][sel][-1], "end of record", "iref_end_ua")
    return sel


def mean(d, name, sel):
    t = d["time"][sel]
    return float(np.trapezoid(d[name][sel], t) / (t[-1] - t[0]))


def power():
    d = data("power.txt")
    sel = settled(d)
    idd = mean(d, "idd", sel)
    figure("idd_ua", idd * 1e6)
    figure("p_uw", idd * mean(d, "vsup", sel) * 1e6)


def ibias():
    d = data("ibias.txt")
    t, i = d["time"], d["imon"]
    check_live(_at(t, i, 29e-6), _at(t, d["vsu"], 29e-6), "1.2 V before the sweep", "iref_29us_ua")
    ref = (t >= 28e-6) & (t <= 30e-6)
    if not np.allclose(d["vsup"][ref], 1.2, atol=1e-6):
        raise m.MeasureError("the reference window is not at 1.2 V")
    i12 = float(np.mean(i[ref]))
    sweep = (t >= 30e-6) & (t <= 74e-6)
    figure("iref_12_ua", i12 * 1e6)
    figure("supply_dev_pct", float(np.max(np.abs(i[sweep] / i12 - 1))) * 100)


def budget():
    d = data("budget.txt")
    sel = settled(d, 30e-6, 50e-6)                      # RSTN low
    total = 0.0
    for block in ("core", "bias", "vcm", "cmfb1", "cmfb2", "reg"):
        i = mean(d, f"i_{block}", sel)
        figure(f"i_{block}_ua", i * 1e6)
        total += i
    figure("i_total_ua", total * 1e6)
    figure("i_load_ua", mean(d, "i_load", sel) * 1e6)  # next stage, not in the total
    high = settled(d, 55e-6)                            # RSTN released
    figure("i_reg_rstn_high_ua", mean(d, "i_reg", high) * 1e6)
    figure("i_rstn_high_ua", mean(d, "i_rstn", high) * 1e6)  # into the pin: the pull-down


# --- common-mode loops ----------------------------------------------------------------------------
def tian(loop):
    """Tian return ratio: voltage run, then current run."""
    v, i = data(f"loop{loop}_v.txt"), data(f"loop{loop}_i.txt")
    if not np.array_equal(v["frequency"], i["frequency"]):
        raise m.MeasureError("the two probe runs have different frequency grids")
    a, b = v["vx"], v["ix"]
    c, d = i["vx"], i["ix"]
    return v["frequency"], -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))


def cmfb(loops=(1, 2)):
    live_op()
    pms = []
    for loop in loops:
        f, t = tian(loop)
        r = m.phase_margin(f, t)
        sign = 1 if np.real(r["dc_gain"]) > 0 else -1
        figure(f"dc_sign{loop}", sign)
        figure(f"dc_gain{loop}_db", 20 * np.log10(abs(r["dc_gain"])))
        figure(f"pm{loop}_deg", r["pm_deg"])
        figure(f"fcross{loop}_mhz", r["f_cross_hz"] / 1e6)
        figure(f"t1m{loop}_db", 20 * np.log10(abs(m.gain_at(f, t, 1e6))))
        if sign < 0:
            raise m.MeasureError(f"loop {loop} is positive feedback at DC")
        pms.append(r["pm_deg"])
    figure("pm_deg", min(pms))


# --- common-mode window ---------------------------------------------------------------------------
def vdsat(v, i, knee=1.0):
    """Drain voltage above which gds/Id stays below `knee` (1/V).

    One knee serves weak and strong inversion, and the drain-induced rise of the current past
    saturation does not move it."""
    i = np.abs(i)
    if v[-1] < 0.5 or len(v) < 20 or not np.all(np.diff(v) > 0):
        raise m.MeasureError("saturation sweep is not an increasing sweep up to 0.5 V")
    if not np.all(i > 0):
        raise m.MeasureError("a unit of the saturation sweep carries no current")
    r = np.gradient(i, v) / i
    over = np.nonzero(r > knee)[0]
    if len(over) == 0 or over[-1] >= len(v) - 2:
        raise m.MeasureError("the unit never leaves saturation in the sweep, or never enters it")
    k = over[-1]
    return float(np.interp(knee, [r[k + 1], r[k]], [v[k + 1], v[k]]))


# Knees (gds/Id, 1/V) chosen for the filter's figures, not for saturation alone (F1):
KNEE_TAIL  = 1.0          # tail current moves < 1% per 10 mV of CM
KNEE_LOAD  = 0.2          # a load pair costs < 2% of Gm an output
SWING      = 0.025        # output swing kept, V


def window(prefix=""):
    """Window margins from live_*.txt and sat_*.txt; figures named with `prefix` (the trim bench's)."""
    def fig(name, value):
        figure(prefix + name, value)

    lo_m, hi_m, worst = [], [], {}
    for t in (-40, 85):
        tag = f"{'m' if t < 0 else ''}{abs(t)}c"
        _, d = live_op(f"live_{t}.txt", f"{prefix}iref_{tag}_ua")
        s = data(f"sat_{t}.txt")
        sweep = s["v-sweep"]                                   # dc sweep scale
        vds_sat_tail = vdsat(sweep, s["it"], KNEE_TAIL)
        vsd_sat_load = vdsat(sweep, s["il"], KNEE_LOAD)
        g = {k: float(np.real(d[k][0])) for k in ("vcm", "vsup", "cm1", "cm2", "tail1", "tail2",
                                                  "tail3", "tail4")}
        lo = min(g[f"tail{c}"] for c in range(1, 5)) - vds_sat_tail   # worst tail's excess Vds
        ocm_hi = g["vsup"] - vsd_sat_load - SWING
        hi = ocm_hi - max(g["cm1"], g["cm2"])
        fig(f"vcm_{tag}_v", g["vcm"])
        fig(f"cm1_{tag}_v", g["cm1"])
        fig(f"cm2_{tag}_v", g["cm2"])
        fig(f"icm_lo_{tag}_v", g["vcm"] - lo)
        fig(f"ocm_hi_{tag}_v", ocm_hi)
        fig(f"vdsat_tail_{tag}_v", vds_sat_tail)
        fig(f"vsdsat_load_{tag}_v", vsd_sat_load)
        fig(f"vcm_over_floor_{tag}_mv", (g["tail1"] - vds_sat_tail) * 1e3)   # gm1: inputs at VCM
        lo_m.append(lo)
        hi_m.append(hi)
        worst[t] = (g["vcm"] - lo, ocm_hi, g["vcm"])
    fig("icm_lo_v", max(w[0] for w in worst.values()))
    fig("ocm_hi_v", min(w[1] for w in worst.values()))
    fig("vcm_v", max(w[2] for w in worst.values()))
    fig("tail_margin_mv", min(lo_m) * 1e3)
    fig("load_margin_mv", min(hi_m) * 1e3)
    fig("vcm_margin_mv", min(min(lo_m), min(hi_m)) * 1e3)


def vcm():
    """vcm_gen alone: VCM, the pair's tail and its margin over the tail's knee."""
    d, s = data("live.txt"), data("sat.txt")
    g = {k: float(np.real(d[k][0])) for k in ("vcm", "tail", "vbn")}
    knee = vdsat(s["v-sweep"], s["it"], KNEE_TAIL)
    figure("vbn_v", g["vbn"])
    figure("vcm_v", g["vcm"])
    figure("vcm_mv", g["vcm"] * 1e3)
    figure("tail_v", g["tail"])
    figure("vdsat_tail_v", knee)
    figure("margin_mv", (g["tail"] - knee) * 1e3)


# --- word loaded through the serial port ----------------------------------------------------------
RESET_CODE = 0b100000
F_SINE     = 5e6          # Hz, trimload.sp's input
T_RESET    = (4e-6, 6e-6)     # s, reset code: 3 us after the ramp, before SCLK
T_WORD     = (12e-6, 14e-6)   # s, the word latched at 6.6 us
CODE_RAIL  = 0.1          # of the supply: a TRIM net nearer mid-rail is undecided


def deck_word(deck="run.sp"):
    """The word w5..w0 of the deck's .param line."""
    bits = {}
    for line in (RUN / deck).read_text().splitlines():
        if line.lower().startswith(".param") and "w5=" in line.lower():
            for item in line.split()[1:]:
                k, _, v = item.partition("=")
                bits[k.lower()] = int(v)
    if sorted(bits) != [f"w{k}" for k in range(6)] or set(bits.values()) - {0, 1}:
        raise m.MeasureError(f"{deck}: no .param w5 .. w0 of 0 or 1")
    return sum(bits[f"w{k}"] << k for k in range(6))


def code_at(d, when):
    """TRIM5..0 read from the nets at one instant."""
    vdd = _at(d["time"], d["vsup"], when)
    code = 0
    for k in range(6):
        v = _at(d["time"], d[f"t{k}"], when)
        if CODE_RAIL * vdd < v < (1 - CODE_RAIL) * vdd:
            raise m.MeasureError(f"TRIM{k} at {v:.3f} V of {vdd:.3f} V at {when * 1e6:g} us: undecided")
        code |= (v > vdd / 2) << k
    return code


def amplitude(d, name, window):
    """Peak of the F_SINE component over whole periods, 1 ns grid."""
    dt = 1e-9
    t = window[0] + dt * np.arange(round((window[1] - window[0]) / dt))
    return float(m.harmonics(t, np.interp(t, d["time"], d[name]), F_SINE, 1)[0])


def trimload():
    d = data("trimload.txt")
    t = d["time"]
    first = (t >= T_RESET[0]) & (t <= T_RESET[1])
    sel = (t >= T_WORD[0]) & (t <= T_WORD[1])
    if np.count_nonzero(first) < 10 or np.count_nonzero(sel) < 10:
        raise m.MeasureError("too few points in the reset code's or the word's window")
    check_live(mean(d, "imon", first), d["vsu"][first][-1], "loaded filter, reset code", "iu_reset_ua")
    iu = check_live(mean(d, "imon", sel), d["vsu"][sel][-1], "loaded filter", "iu_word_ua")
    iu_static = check_live(mean(d, "imona", sel), d["vsua"][sel][-1], "static filter", "iu_static_ua")
    word = deck_word()
    reset, code = code_at(d, T_RESET[1]), code_at(d, T_WORD[1])
    figure("word", word)
    figure("code_reset", reset)
    figure("code", code)
    figure("code_errors", bin(reset ^ RESET_CODE).count("1") + bin(code ^ word).count("1"))
    figure("iu_dev_pct", abs(iu / iu_static - 1) * 100)
    gain = {}
    for tag, name, window in (("reset", "vout", T_RESET), ("word", "vout", T_WORD),
                              ("static", "vouta", T_WORD)):
        gain[tag] = 20 * np.log10(amplitude(d, name, window) / amplitude(d, "vind", window))
        figure(f"gain_{tag}_db", gain[tag])
    figure("moved_db", gain["word"] - gain["reset"])


# --- fourth order: noise, distortion, out-of-band IIP3 --------------------------------------------
# hd3_4 and hd3_4r use hd3() unchanged (benches/hd3_body.sp writes the same records).
# A searched deck restores the corner's temperature after its search at 27 C: the witness, at 85 C,
# would read 0.84 x 4kTR had it stayed at 27 C, so its band is narrowed to tell the two apart.
WITNESS_BAND4 = (0.95, 1.05)


def noise4():
    noise(WITNESS_BAND4)


IIP3_TONES = (11e6, 18e6)             # Hz, the neighbour channels' blockers
IIP3_F     = 2 * 11e6 - 18e6          # Hz, IM3 in band: 4 MHz
IIP3_PIN   = (-30, -24)               # dBVp a tone, differential: iip3_oob.sp's levels
IIP3_REC   = (2e-6, 4e-6)             # s, settled record: 2 periods of the 1 MHz grid
IIP3_SLOPE = (2.5, 3.5)               # dB of IM3 a dB of input: third order, uncompressed
TONE_TOL   = 0.1                      # dB, each tone against the level asked for


def dbv(a):
    return 20 * np.log10(a)


def iip3_oob():
    """Input-referred IIP3 from the IM3 at 4 MHz, at two levels 6 dB apart.

    Pin     = each tone's peak at the source, differential, dBVp (measured in the record)
    IM3_in  = |IM3 at the output| / |H(4 MHz)|, dBVp: the product referred to the input through the
              filter's own gain at its frequency
    IIP3    = Pin + (Pin - IM3_in) / 2, dBVp; the worse of the two levels is the figure
    slope   = d(IM3_in) / d(Pin): 3 for a third-order product read below compression"""
    live_op()
    g = data("iip3_gain.txt")
    h = {f: m.gain_at(g["frequency"], g["h"], f) for f in (IIP3_F,) + IIP3_TONES}
    for f, hf in h.items():
        figure(f"gain_{f / 1e6:g}m_db", dbv(abs(hf)))
    pin, im3_in, iip3 = [], [], []
    for p in IIP3_PIN:
        tag = f"{'m' if p < 0 else ''}{abs(p)}"
        e = data(f"iip3_live_p{p}.txt")
        check_live(e["imon"][-1], e["vsu"][-1], f"end of the {p} dBVp transient", f"iref_end_{tag}_ua")
        d = data(f"iip3_p{p}.txt")
        t = d["time"]
        dt = float(np.median(np.diff(t)))
        keep = (t >= IIP3_REC[0] - dt / 4) & (t < IIP3_REC[1] - dt / 2)
        a_in = m.tone_amplitudes(t[keep], d["vid"][keep], IIP3_TONES)
        a_out = m.tone_amplitudes(t[keep], d["vod"][keep], IIP3_TONES + (IIP3_F,))
        pin.append(dbv(np.mean(a_in)))
        im3_in.append(dbv(a_out[2] / abs(h[IIP3_F])))
        iip3.append(pin[-1] + (pin[-1] - im3_in[-1]) / 2)
        figure(f"pin_{tag}_dbvp", pin[-1])
        for k, f in enumerate(IIP3_TONES):
            # each tone's large-signal gain against the AC gain: compression, dB
            figure(f"tone{f / 1e6:g}_out_{tag}_dbvp", dbv(a_out[k]))
            figure(f"comp{f / 1e6:g}_{tag}_db", dbv(a_out[k] / a_in[k]) - dbv(abs(h[f])))
        figure(f"im3_out_{tag}_dbvp", dbv(a_out[2]))
        figure(f"im3_in_{tag}_dbvp", im3_in[-1])
        figure(f"iip3_{tag}_dbvp", iip3[-1])
        if max(abs(dbv(a_in) - p)) > TONE_TOL:
            raise m.MeasureError(f"input tones {dbv(a_in)[0]:.2f} and {dbv(a_in)[1]:.2f} dBVp, "
                                 f"not {p} dBVp each")
    slope = (im3_in[1] - im3_in[0]) / (pin[1] - pin[0])
    figure("im3_slope", slope)
    figure("iip3_dbvp", min(iip3))
    if not IIP3_SLOPE[0] <= slope <= IIP3_SLOPE[1]:
        raise m.MeasureError(f"IM3 slope {slope:.2f} dB/dB, not 3 +/- 0.5: compressed, or the "
                             "product at the numerical floor; no IIP3 is read off it")


# --- I and Q pair: offsets, cutoff, gain and phase match -------------------------------------------
IQ_FREQS = (1e6, 2.5e6, 4e6)


def iq():
    _, live = live_op()
    d = data("ac.txt")
    f = d["frequency"]
    fc = {ch: cutoff(f, d[f"h{ch}"]) for ch in "iq"}
    for ch in "iq":
        figure(f"vod_{ch}_mv", float(np.real(live[f"vod_{ch}"][0])) * 1e3)
        figure(f"cmo_{ch}_mv", float(np.real(live[f"cmo_{ch}"][0])) * 1e3)
        figure(f"fc_{ch}_mhz", fc[ch] / 1e6)
    figure("dfc_pct", (fc["q"] / fc["i"] - 1) * 100)
    for fx in IQ_FREQS:
        ratio = m.gain_at(f, d["hq"], fx) / m.gain_at(f, d["hi"], fx)
        tag = f"{fx / 1e6:g}".replace(".", "p")
        figure(f"dgain_{tag}m_db", 20 * np.log10(abs(ratio)))
        figure(f"dphase_{tag}m_deg", float(np.degrees(np.angle(ratio))))


# --- fourth order: common-mode loops, window, start-up, supply, power -----------------------------
# startup4, psrr4 and power4 share dalgem's deck bodies: startup(), psrr() and power() serve them.
LOOPS4     = ("a1", "a2", "b1", "b2")     # a's v1, a's output MID, b's v1, the output


def cmfb4():
    """Each loop broken in turn, the other three closed; the worst margin is pm_deg."""
    cmfb(LOOPS4)


# Node CMs and the tails whose pairs take their gates there; a's gm1 takes VCM (the input).
NODES4     = {"a1": ("cma1", ("ta2", "ta4")),     # a's v1: gm2, gm4 of a
              "a2": ("cma2", ("ta3", "tb1")),     # MID: gm3 of a, gm1 of b
              "b1": ("cmb1", ("tb2", "tb4")),     # b's v1: gm2, gm4 of b
              "b2": ("cmb2", ("tb3",))}           # output: gm3 of b; the next stage is the bench's
LIVE4      = ("vcm", "vsup", "cma1", "cma2", "cmb1", "cmb2", "ta1", "ta2", "ta3", "ta4",
              "tb1", "tb2", "tb3", "tb4")


def window4():
    """Margin at each node CM: its tails' Vds over their knee, the loads' room above it."""
    node = {n: [] for n in NODES4}
    tails, loads, inp = [], [], []
    for t in (-40, 85):
        tag = f"{'m' if t < 0 else ''}{abs(t)}c"
        _, d = live_op(f"live_{t}.txt", f"iref_{tag}_ua")
        s = data(f"sat_{t}.txt")
        knee_t = vdsat(s["v-sweep"], s["it"], KNEE_TAIL)
        knee_l = vdsat(s["v-sweep"], s["il"], KNEE_LOAD)
        g = {k: float(np.real(d[k][0])) for k in LIVE4}
        ocm_hi = g["vsup"] - knee_l - SWING
        figure(f"vcm_{tag}_v", g["vcm"])
        figure(f"vdsat_tail_{tag}_v", knee_t)
        figure(f"vsdsat_load_{tag}_v", knee_l)
        figure(f"ocm_hi_{tag}_v", ocm_hi)
        inp.append(g["ta1"] - knee_t)                              # VCM over the floor
        for n, (cm, ts) in NODES4.items():
            lo = min(g[k] for k in ts) - knee_t
            hi = ocm_hi - g[cm]
            figure(f"cm_{n}_{tag}_v", g[cm])
            node[n].append(min(lo, hi))
            tails.append(lo)
            loads.append(hi)
    figure("margin_in_mv", min(inp) * 1e3)
    for n in NODES4:
        figure(f"margin_{n}_mv", min(node[n]) * 1e3)
    figure("tail_margin_mv", min(tails + inp) * 1e3)
    figure("load_margin_mv", min(loads) * 1e3)
    figure("vcm_margin_mv", min(tails + inp + loads) * 1e3)


# --- entry ----------------------------------------------------------------------------------------
BENCHES = {f.__name__: f for f in (ac, ac4, pass4, drift, psrr, startup, hd3, noise, power, ibias, cmfb,
                                   window, vcm, budget, trimload, iq, noise4, iip3_oob, cmfb4,
                                   window4)}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (m.MeasureError, KeyError, OSError) as e:
        print(f"no figure: {type(e).__name__}: {e}")
        sys.exit(1)

#!/usr/bin/env python3
# ==================================================================================================
# model.py    Model bench: block runs, model against the filter
# ==================================================================================================
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dalgem import measure as m  # noqa: E402
from dalgem import model as md  # noqa: E402
import post  # noqa: E402  live-bias guard, cutoff
from command import BenchError, data, deck, env, guarded, ngspice  # noqa: E402

# --- conditions -----------------------------------------------------------------------------------
TEMPS      = (-40, -15, 27, 55, 85)
NOISE_TEMP = 85           # C, the noise row's
F_FIT      = 5e6          # Hz, admittances taken here
HD3_SPAN   = 0.1          # V, cubic fit range
TOP        = ROOT / "cells" / "dalgem.sp"
NODES      = {"V1P": "C1", "OUTP": "C2"}


def tag(t):
    return f"{'m' if t < 0 else ''}{abs(t)}c"


# ==================================================================================================
# Decks
# ==================================================================================================
def passives(top=TOP):
    """Each node's cap_cmim and wire lines, a side, as the top cell draws them."""
    body, inside = [], False
    for line in Path(top).read_text().splitlines():
        f = line.split(";")[0].split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            inside = f[1] == "dalgem_core"
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and len(f) >= 4 and f[1] in NODES and f[2] == "VSS" and (
                f[0][0].lower() == "c" or "cap_cmim" in f):
            body.append(" ".join(f))
    for node, name in NODES.items():
        if not any(f" {node} VSS cap_cmim" in b for b in body):
            raise BenchError(f"{Path(top).name}: no cap_cmim for {name} on {node} in dalgem_core")
    return "\n".join([".subckt node_pass V1P OUTP VSS", *body, ".ends node_pass"])


# ==================================================================================================
# Transistors: the whole filter
# ==================================================================================================
def filter_runs():
    ngspice("filter.sp", deck("model_filter.sp", "model bench: whole filter"))
    op, fc = {}, {}
    for t in TEMPS:
        d = data(f"filter_op_{t}.txt")
        post.check_live(d["imon"][0], d["vsu"][0], f"filter, {t} C", f"iref_{tag(t)}_ua")
        op[t] = {k: float(d[k][0]) for k in ("cmin", "cm1", "cm2", "vcm", "fb1", "fb2")}
        a = data(f"filter_ac_{t}.txt")
        fc[t] = post.cutoff(a["frequency"], a["h"])
    n = data("filter_noise.txt")
    vn = m.integrate_noise(n["frequency"], n["onoise_spectrum"], md.NOISE_LO, md.NOISE_HI)
    return op, fc, vn


# ==================================================================================================
# Blocks: bias, cells, nodes at the filter's CMs
# ==================================================================================================
def block_runs(t, op, node_pass):
    values = {"TEMP": str(t), "FFIT": f"{F_FIT:g}", "PASSIVES": node_pass,
              "CMIN": f"{op['cmin']:.6f}", "CM1": f"{op['cm1']:.6f}", "CM2": f"{op['cm2']:.6f}",
              "VCM": f"{op['vcm']:.6f}", "FB1": f"{op['fb1']:.6f}", "FB2": f"{op['fb2']:.6f}"}
    ngspice(f"blocks_{tag(t)}.sp", deck("model_blocks.sp", f"model bench: blocks at {t} C", values))
    run = Path(env("SIGNOFF_DIR"))
    for f in ("blocks_op.txt", "blocks_ac.txt", "blocks_noise.txt", "blocks_dc.txt"):
        (run / f).rename(run / f.replace("blocks_", f"blocks_{tag(t)}_"))
    b = data(f"blocks_{tag(t)}_op.txt")
    post.check_live(b["iu"][0], b["vsu"][0], f"blocks, {t} C", f"iu_{tag(t)}_ua")
    return [data(f"blocks_{tag(t)}_{k}.txt") for k in ("ac", "noise", "dc")]


def biquad(y, t):
    """The model's parameters from one temperature's two-port runs."""
    w = 2 * math.pi * F_FIT

    def one(name):
        if name not in y:
            raise md.ModelError(f"block data has no {name}")
        return complex(y[name][0])

    cells = [md.Cell(gm=one(f"gm{k}").real, go=one(f"yo{k}").real, c_out=one(f"yo{k}").imag / w,
                     c_in=one(f"yi{k}").imag / w, c_m=-one(f"gm{k}").imag / w)
             for k in (1, 2, 3, 4)]
    ys1, ys2, yl = one("ys1"), one("ys2"), one("yl")
    node1 = md.Node(c_cap=one("yp1").imag / w, c_sense=ys1.imag / w, g_sense=ys1.real)
    node2 = md.Node(c_cap=one("yp2").imag / w, c_sense=ys2.imag / w, g_sense=ys2.real,
                    c_load=yl.imag / w, g_load=yl.real)
    return md.Biquad(*cells, node1, node2, temp=float(t))


# ==================================================================================================
# Bench
# ==================================================================================================
fig = post.figure


def main():
    corner_t = float(env("SIGNOFF_TEMP"))
    if corner_t not in TEMPS:
        raise BenchError(f"corner temperature {corner_t:g} C is not one of {TEMPS}")
    op, fc_tr, vn_tr = filter_runs()
    node_pass = passives()
    fc_md, err = {}, {}
    for t in TEMPS:
        y, noise, dc = block_runs(t, op[t], node_pass)
        bq = biquad(y, t)
        fc_md[t] = md.cutoff(bq)
        err[t] = fc_md[t] / fc_tr[t] - 1
        k = tag(t)
        fig(f"gm_{k}_us", bq.gm1.gm * 1e6)
        fig(f"c1_{k}_pf", bq.c1 * 1e12)
        fig(f"c2_{k}_pf", bq.c2 * 1e12)
        fig(f"g1_{k}_us", bq.g1 * 1e6)
        fig(f"g2_{k}_us", bq.g2 * 1e6)
        fig(f"q_{k}", bq.q)
        fig(f"fc_tr_{k}_mhz", fc_tr[t] / 1e6)
        fig(f"fc_model_{k}_mhz", fc_md[t] / 1e6)
        fig(f"err_{k}_pct", err[t] * 100)
        if t == NOISE_TEMP:
            vn_md = md.noise_vrms(bq, noise["frequency"], noise["inoise_spectrum"])
        if t == corner_t:
            c1, c3 = md.fit_cubic(dc["v-sweep"], dc["idiff"], HD3_SPAN)
            hd3 = md.hd3_dbc(bq, c3 / c1)
    fig("tr_fc_drift_pct", md.drift_pct(fc_tr))
    fig("fc_drift_pct", md.drift_pct(fc_md))
    fig("tr_vn_uvrms", vn_tr * 1e6)
    fig("vn_uvrms", vn_md * 1e6)
    fig("hd3_dbc", hd3)
    fig("fc_err_pct", max(abs(e) for e in err.values()) * 100)


if __name__ == "__main__":
    guarded(main, md.ModelError)

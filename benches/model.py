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
NODES      = ("V1P", "V1N", "OUTP", "OUTN")


def tag(t):
    return f"{'m' if t < 0 else ''}{abs(t)}c"


# ==================================================================================================
# Decks
# ==================================================================================================
def subckt(text, name):
    """Words of each line of one subcircuit, continuation lines joined."""
    found, inside = [], False
    for f in subckt_lines(text):
        if f[0].lower() == ".subckt":
            inside = f[1].lower() == name
        elif f[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append(f)
    if not found:
        raise BenchError(f"no subckt {name} to read")
    return found


def passives():
    """Every capacitor on the four nodes: the biquad of the corner's netlist (extracted where
    drawn) and the top's wire loads between blocks; any other net is an AC ground (D3)."""
    lines = [("b", f) for f in subckt(Path(env("SIGNOFF_NETLIST")).read_text(), "biquad")]
    lines += [("w", f) for f in subckt(TOP.read_text(), "dalgem_core")]
    body, mims = [], set()
    for i, (src, f) in enumerate(lines):
        mim = any(w.lower() == "cap_cmim" for w in f)
        if not (mim or f[0][0] in "cC") or len(f) < 4:
            continue
        a, b = (n.upper() if n.upper() in NODES else "VSS" for n in f[1:3])
        if a == b:
            continue
        mims |= {a, b} & set(NODES) if mim else set()
        body.append(" ".join([f"{f[0][0]}{src}{i}", a, b, *f[3:]]))
    missing = sorted(set(NODES) - mims)
    if missing:
        raise BenchError(f"no cap_cmim on {', '.join(missing)} in the biquad")
    return "\n".join([".subckt node_pass V1P V1N OUTP OUTN VSS", *body, ".ends node_pass"])


# --- cells' wiring, held twice: in the drawn biquad and in the drawn gm_cell's two-ports ----------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
PINS  = {"INP": "INN", "INN": "INP", "OUTP": "OUTN", "OUTN": "OUTP"}
CORE  = ROOT / "cells" / "biquad.sp"


def number(word):
    w = word.lower()
    return float(w[:-1]) * SCALE[w[-1]] if w and w[-1] in SCALE else float(w)


def netlist(path):
    """Name: (ports, capacitors (a, b, farads), subcircuit lines (subckt, nets)) of each subckt."""
    found, cur = {}, None
    for f in subckt_lines(Path(path).read_text()):
        head = f[0].lower()
        if head == ".subckt":
            cur = found.setdefault(f[1], ([w for w in f[2:] if "=" not in w], [], []))
        elif head == ".ends":
            cur = None
        elif cur is not None and head[0] == "c" and len(f) >= 4:
            try:
                cur[1].append((f[1], f[2], number(f[3])))
            except ValueError:
                pass                                  # an expression, no extracted wire
        elif cur is not None and head[0] == "x":
            nets = [w for w in f[1:] if "=" not in w]
            cur[2].append((nets[-1], nets[:-1]))
    return found


def subckt_lines(text):
    """Words of each statement, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def placed_caps(cells, name, nets=None, prefix=""):
    """Capacitors of the subckts that a subckt places, on its nets (its own left out)."""
    ports, _, insts = cells[name]
    where = dict(zip(ports, nets)) if nets else {}
    out = []
    for i, (sub, sub_nets) in enumerate(insts):
        if sub in cells:
            mapped = [where.get(n, prefix + n) for n in sub_nets]
            sub_ports = cells[sub][0]
            to = dict(zip(sub_ports, mapped))
            out += [(to.get(a, f"{prefix}x{i}.{a}"), to.get(b, f"{prefix}x{i}.{b}"), c)
                    for a, b, c in cells[sub][1]]
            out += placed_caps(cells, sub, mapped, f"{prefix}x{i}.")
    return out


def side_cap(caps, node, partner):
    """Capacitance a side of a pair driven differentially, every other net an AC ground."""
    total = 0.0
    for a, b, c in caps:
        if node in (a, b) and a != b:
            total += 2 * c if partner in (a, b) else c
    return total


def wiring_correction(path, core=CORE):
    """C1, C2 a side to add to the node passives: the wiring of the placed gm_cell that the node
    passives miss, less that which the two-ports on the drawn gm_cell hold already. A flat,
    extracted biquad carries its cells' wiring in the node passives, so this is minus what the
    two-ports hold; a schematic biquad over drawn cells gives about zero."""
    cells = netlist(path)
    for name in ("biquad", "gm_cell"):
        if name not in cells:
            raise BenchError(f"{Path(path).name}: no subckt {name}")
    placed = placed_caps(cells, "biquad")
    inside = cells["gm_cell"][1]
    where = [dict(zip(cells["gm_cell"][0], nets)) for sub, nets in netlist(core)["biquad"][2]
             if sub == "gm_cell"]
    out = []
    for pair in (("V1P", "V1N"), ("OUTP", "OUTN")):
        sides = []
        for node, partner in (pair, pair[::-1]):
            held = sum(side_cap(inside, port, PINS[port]) for conn in where
                       for port, net in conn.items() if net == node and port in PINS)
            sides.append(side_cap(placed, node, partner) - held)
        out.append(sum(sides) / 2)
    return out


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


def biquad(y, t, wires=(0.0, 0.0)):
    """The model's parameters from one temperature's two-port runs; wires adds to C1, C2."""
    w = 2 * math.pi * F_FIT

    def one(name):
        if name not in y:
            raise md.ModelError(f"block data has no {name}")
        return complex(y[name][0])

    cells = [md.Cell(gm=one(f"gm{k}").real, go=one(f"yo{k}").real, c_out=one(f"yo{k}").imag / w,
                     c_in=one(f"yi{k}").imag / w, c_m=-one(f"gm{k}").imag / w)
             for k in (1, 2, 3, 4)]
    ys1, ys2, yl = one("ys1"), one("ys2"), one("yl")
    node1 = md.Node(c_cap=one("yp1").imag / w + wires[0], c_sense=ys1.imag / w, g_sense=ys1.real)
    node2 = md.Node(c_cap=one("yp2").imag / w + wires[1], c_sense=ys2.imag / w, g_sense=ys2.real,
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
    wires = wiring_correction(env("SIGNOFF_NETLIST"))
    fig("wire_c1_ff", wires[0] * 1e15)
    fig("wire_c2_ff", wires[1] * 1e15)
    fc_md, err = {}, {}
    for t in TEMPS:
        y, noise, dc = block_runs(t, op[t], node_pass)
        bq = biquad(y, t, wires)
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

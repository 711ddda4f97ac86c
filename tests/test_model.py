# ==================================================================================================
# test_model.py    Known answers and bad block data for dalgem.model
# ==================================================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dalgem import model as md
from dalgem.model import Biquad, Cell, ModelError, Node

ROOT = Path(__file__).resolve().parent.parent

# --- a lossless biquad ----------------------------------------------------------------------------
GM   = 80e-6              # S
C1   = 1.8e-12            # F a side
C2   = 3.6e-12            # F a side: Q = 1/sqrt(2) with gm4 = gm
K_B  = 1.380649e-23


def lossless(gm=GM, gm4=GM, c1=C1, c2=C2):
    cell, damp = Cell(gm=gm, go=0, c_out=0, c_in=0), Cell(gm=gm4, go=0, c_out=0, c_in=0)
    node = Node(c_cap=c1, c_sense=0, g_sense=0)
    return Biquad(cell, cell, cell, damp, node, Node(c_cap=c2, c_sense=0, g_sense=0), r_src=0)


def f3_closed(f0, q):
    """-3 dB point of w0^2 / (s^2 + s w0/Q + w0^2)."""
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def f0_q(gm, gm4, c1, c2):
    w0 = gm / math.sqrt(c1 * c2)
    return w0 / (2 * math.pi), w0 * c1 / gm4


# --- the bench, for its block-data reader ---------------------------------------------------------
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def block_data(**change):
    """Two-port data of one temperature, as the blocks deck writes it."""
    w = 2 * math.pi * 5e6
    y = {"frequency": np.array([5e6])}
    for k in (1, 2, 3, 4):
        y[f"gm{k}"] = np.array([GM - 1j * w * 15e-15])
        y[f"yi{k}"] = np.array([1j * w * 45e-15])
        y[f"yo{k}"] = np.array([3e-6 + 1j * w * 28e-15])
    y["yp1"], y["yp2"] = np.array([1j * w * 1.9e-12]), np.array([1j * w * 3.1e-12])
    y["ys1"] = y["ys2"] = np.array([0.5e-6 + 1j * w * 0.1e-12])
    y["yl"] = np.array([1j * w * 63e-15])
    for k, v in change.items():
        if v is None:
            del y[k]
        else:
            y[k] = np.array([v])
    return y


# ==================================================================================================
# Cutoff
# ==================================================================================================
@pytest.mark.parametrize("gm4", [GM, GM / math.sqrt(2), 2 * GM])
def test_lossless_matches_closed_form(gm4):
    bq = lossless(gm4=gm4)
    f0, q = f0_q(GM, gm4, C1, C2)
    assert bq.f0 == pytest.approx(f0, rel=1e-12)
    assert bq.q == pytest.approx(q, rel=1e-12)
    assert md.cutoff(bq) == pytest.approx(f3_closed(f0, q), rel=1e-7)


def test_butterworth_cutoff_is_f0():
    bq = lossless()
    assert bq.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert md.cutoff(bq) == pytest.approx(GM / math.sqrt(C1 * C2) / (2 * math.pi), rel=1e-7)


def test_lossy_cutoff_is_half_power_point():
    cell = Cell(gm=GM, go=3e-6, c_out=28e-15, c_in=45e-15, c_m=15e-15)
    bq = Biquad(cell, cell, cell, cell, Node(c_cap=1.9e-12, c_sense=0.1e-12, g_sense=0.5e-6),
                Node(c_cap=3.1e-12, c_sense=0.1e-12, g_sense=0.5e-6, c_load=63e-15))
    fc = md.cutoff(bq)
    h0 = abs(bq.h(0.0))
    assert abs(bq.h(fc)) / h0 == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    below = np.logspace(4, math.log10(fc), 2000)[:-1]
    assert np.all(np.abs(bq.h(below)) / h0 > 1 / math.sqrt(2))
    # the losses lower the DC gain below gm1/gm3
    assert h0 < 1


@pytest.mark.parametrize("what, f0_scale, q_scale", [
    ("c2", 1 / math.sqrt(2), 1 / math.sqrt(2)),      # w0 ~ 1/sqrt(C2); Q ~ sqrt(C1/C2)
    ("gm4", 1.0, 0.5),                              # Q ~ 1/gm4
    ("gm", 2.0, 2.0),                               # all four cells: w0 ~ gm, Q ~ gm/gm4
])
def test_factor_of_two_moves_cutoff(what, f0_scale, q_scale):
    base = dict(gm=GM, gm4=GM, c1=C1, c2=C2)
    f0, q = f0_q(**base)
    doubled = dict(base, **{what: 2 * base[what]})
    expected = f3_closed(f0 * f0_scale, q * q_scale)
    assert md.cutoff(lossless(**doubled)) == pytest.approx(expected, rel=1e-7)


def test_drift_against_27c():
    assert md.drift_pct({-40: 4.9e6, 27: 5.0e6, 85: 5.15e6}) == pytest.approx(3.0)
    with pytest.raises(ModelError):
        md.drift_pct({-40: 4.9e6, 85: 5.1e6})


# ==================================================================================================
# Noise and HD3
# ==================================================================================================
def test_source_noise_at_dc():
    bq = lossless()
    bq = Biquad(bq.gm1, bq.gm2, bq.gm3, bq.gm4, bq.node1, bq.node2, r_src=1e3, temp=27)
    f = np.array([10.0])
    density = md.noise_density(bq, f, [0.0])
    assert density[0] == pytest.approx(math.sqrt(2 * 4 * K_B * 300.15 * 1e3), rel=1e-6)


def test_cell_noise_at_dc_four_equal_cells():
    # z1(0) = 1/gm3, z2(0) = gm4/(gm2 gm3): (3 + 1) sv^2 with equal gm
    density = md.noise_density(lossless(), np.array([1.0]), [20e-9])
    assert density[0] == pytest.approx(2 * 20e-9, rel=1e-6)


def test_hd3_scales_with_swing_and_cubic():
    bq = lossless()
    base = md.hd3_dbc(bq, -5.0, vout_pk=0.05)
    assert md.hd3_dbc(bq, -5.0, vout_pk=0.1) - base == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert md.hd3_dbc(bq, -10.0, vout_pk=0.05) - base == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_fit_cubic_recovers_polynomial():
    v = np.linspace(-0.2, 0.2, 201)
    c1, c3 = md.fit_cubic(v, 1e-5 + 80e-6 * v + 2e-6 * v**2 - 1.5e-3 * v**3 + 4e-3 * v**5)
    assert c1 == pytest.approx(80e-6, rel=1e-9)
    assert c3 == pytest.approx(-1.5e-3, rel=1e-7)


@pytest.mark.parametrize("v, i", [
    (np.linspace(-0.05, 0.05, 51), np.linspace(-1, 1, 51)),      # does not cover the span
    (np.linspace(-0.2, 0.2, 5), np.linspace(-1, 1, 5)),          # too few points
    (np.linspace(-0.2, 0.2, 51), -np.linspace(-1, 1, 51)),       # falling slope
    (np.linspace(-0.2, 0.2, 51), np.full(51, np.nan)),           # garbled
])
def test_fit_cubic_rejects_bad_sweep(v, i):
    with pytest.raises(ModelError):
        md.fit_cubic(v, i)


# ==================================================================================================
# Bad block data
# ==================================================================================================
@pytest.mark.parametrize("kwargs", [
    dict(gm=float("nan"), go=0, c_out=0, c_in=0),
    dict(gm=-80e-6, go=0, c_out=0, c_in=0),
    dict(gm="80u", go=0, c_out=0, c_in=0),
    dict(gm=80e-6, go=-1e-6, c_out=0, c_in=0),
    dict(gm=80e-6, go=0, c_out=float("inf"), c_in=0),
])
def test_cell_rejects_garbled(kwargs):
    with pytest.raises(ModelError):
        Cell(**kwargs)


def test_node_rejects_missing_capacitor():
    with pytest.raises(ModelError):
        Node(c_cap=0.0, c_sense=0, g_sense=0)


def test_bench_reads_block_data():
    bq = bench().biquad(block_data(), 27)
    assert bq.gm1.gm == pytest.approx(GM)
    assert bq.gm1.c_m == pytest.approx(15e-15)
    assert bq.c2 == pytest.approx(3.1e-12 + 0.1e-12 + 63e-15 + 28e-15 + 45e-15)
    assert bq.g1 == pytest.approx(0.5e-6 + 3 * 3e-6)


@pytest.mark.parametrize("change", [
    {"gm3": None},                      # missing
    {"yo2": float("nan")},              # garbled
    {"gm1": -80e-6},                    # inverted cell
    {"yp1": 0.0},                       # no node capacitor
])
def test_bench_rejects_bad_block_data(change):
    with pytest.raises(ModelError):
        bench().biquad(block_data(**change), 27)


def test_bench_reads_the_biquads_passives(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt biquad V1P V1N OUTP OUTN VSS\n"
                   "X0 V1P VSS cap_cmim l=13.75u w=13.75u\nX1 V1N VSS cap_cmim l=13.75u w=13.75u\n"
                   "X2 OUTP VSS cap_cmim l=13.75u w=13.75u\nX3 OUTN VSS cap_cmim l=13.75u w=13.75u\n"
                   "Cw0 V1P V1N 3f\nCw1 TAIL1 VSS 2f\n.ends biquad\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    body = bench().passives().splitlines()
    assert body[0] == ".subckt node_pass V1P V1N OUTP OUTN VSS" and body[-1] == ".ends node_pass"
    assert sum("cap_cmim" in b for b in body) == 4
    assert sum(b.startswith("Cb") for b in body) == 1                 # TAIL1 to VSS dropped
    assert sum(b.startswith("cw") for b in body) == 4                 # top's runs on the nodes


def test_bench_rejects_biquad_without_capacitor(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt biquad V1P V1N OUTP OUTN VSS\nCw0 V1P VSS 1f\n.ends biquad\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    b = bench()
    with pytest.raises(b.BenchError):
        b.passives()


# --- the bench's wiring correction: cells' wiring counted once ------------------------------------
CELL_WIRES = """.subckt gm_cell INP INN OUTP OUTN VCMFB VBN VBP TAIL VDD VSS
C0 OUTP VSS 2f
C1 OUTP OUTN 1e-15
.ends gm_cell
"""


def test_bench_wiring_of_a_drawn_biquad(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(CELL_WIRES + """.subckt biquad INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP
+ TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS
X0 V1P VSS cap_cmim l=13.75u w=13.75u
Cw0 V1P VSS 10f
Cw1 V1P V1N 3f
.ends biquad
""")
    c1, c2 = bench().wiring_correction(net)
    # flat: less the two-ports' share; V1P three OUTP ports (2 + 2*1), V1N three OUTN ports (2*1)
    assert c1 == pytest.approx(-(12e-15 + 6e-15) / 2)
    # OUTP: gm2's OUTP (4); OUTN: gm2's OUTN (2); gm3's inputs hold none
    assert c2 == pytest.approx(-(4e-15 + 2e-15) / 2)


def test_bench_wiring_of_a_schematic_biquad(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(CELL_WIRES + (ROOT / "cells" / "biquad.sp").read_text())
    assert bench().wiring_correction(net) == pytest.approx([0.0, 0.0], abs=1e-21)

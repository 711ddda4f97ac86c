# ==============================================================================
# test_rules.py  --  known answers for layout/rules.py
# ==============================================================================

import math
import os
import random
import re
import struct
import subprocess
from pathlib import Path

import pytest

RULES        = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
DBU_UM       = 0.001                          # kit database unit
TOL_UM       = 0.002                          # disk polygon, dbu rounding
TIMEOUT_S    = 120

ACTIV        = (1,  0)
NSD_BLOCK    = (7,  21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
METAL1       = (8,  0)
METAL2       = (10, 0)
METAL3       = (30, 0)
METAL4       = (50, 0)

EXIT_PASS    = 0
EXIT_FAIL    = 1
EXIT_ERROR   = 2


# ------------------------------------------------------------------------------
# GDSII writer (plain records, no reader shared with rules.py)
# ------------------------------------------------------------------------------

def _real8(x):
    if x == 0:
        return bytes(8)
    sign, x, exp = (0x80 if x < 0 else 0), abs(x), 64
    while x >= 1:
        x, exp = x / 16, exp + 1
    while x < 1 / 16:
        x, exp = x * 16, exp - 1
    return bytes([sign | exp]) + int(round(x * 2**56)).to_bytes(7, "big")


def _rec(rtype, dtype, data=b""):
    return struct.pack(">HBB", 4 + len(data), rtype, dtype) + data


def _ascii(s):
    b = s.encode()
    return b + b"\0" * (len(b) % 2)


def write_gds(path, shapes, cell="TOP"):
    """shapes: list of ((layer, datatype), x0, y0, x1, y1) in um."""
    stamp = struct.pack(">12h", 2026, 12, 25, 0, 0, 0, 2026, 12, 25, 0, 0, 0)
    out = [_rec(0x00, 0x02, struct.pack(">h", 600)),             # HEADER
           _rec(0x01, 0x02, stamp),                               # BGNLIB
           _rec(0x02, 0x06, _ascii("TESTLIB")),                   # LIBNAME
           _rec(0x03, 0x05, _real8(DBU_UM) + _real8(DBU_UM * 1e-6)),  # UNITS
           _rec(0x05, 0x02, stamp),                               # BGNSTR
           _rec(0x06, 0x06, _ascii(cell))]                        # STRNAME
    for (layer, dtype), x0, y0, x1, y1 in shapes:
        a, b, c, d = (round(v / DBU_UM) for v in (x0, y0, x1, y1))
        xy = [a, b, c, b, c, d, a, d, a, b]
        out += [_rec(0x08, 0x00),                                 # BOUNDARY
                _rec(0x0D, 0x02, struct.pack(">h", layer)),       # LAYER
                _rec(0x0E, 0x02, struct.pack(">h", dtype)),       # DATATYPE
                _rec(0x10, 0x03, struct.pack(f">{len(xy)}i", *xy)),
                _rec(0x11, 0x00)]                                 # ENDEL
    out += [_rec(0x07, 0x00), _rec(0x04, 0x00)]                   # ENDSTR, ENDLIB
    Path(path).write_bytes(b"".join(out))
    return path


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kpython():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set (the python that has klayout.db)")
    if not Path(exe).is_file():
        pytest.fail(f"PYTHON_EXE={exe} does not exist")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    if probe.returncode != 0:
        pytest.fail(f"PYTHON_EXE={exe} has no klayout.db: {probe.stderr.strip()}")
    return exe


def run(kpython, gds, *opts):
    p = subprocess.run([kpython, str(RULES), str(gds), *opts], capture_output=True,
                       text=True, timeout=TIMEOUT_S)
    return p.returncode, p.stdout, p.stderr


def figure(stdout, name):
    m = re.search(rf"^{name}\s+=\s+(\S+)", stdout, re.M)
    assert m, f"no figure line {name} in:\n{stdout}"
    return math.inf if m.group(1) == "inf" else (
        None if m.group(1) == "n/a" else float(m.group(1)))


def lu_b(kpython, tmp_path, shapes):
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", shapes), "--only", "lu_b")
    assert code in (EXIT_PASS, EXIT_FAIL), err
    return code, figure(out, "lu_b")


def wide(kpython, tmp_path, shapes, name="wide_margin"):
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", shapes),
                         "--only", "wide_metal")
    assert code in (EXIT_PASS, EXIT_FAIL), err
    return code, figure(out, name), out


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


# ------------------------------------------------------------------------------
# LU.b known answers
# ------------------------------------------------------------------------------

def test_lu_b_tie_25um_fails(kpython, tmp_path):
    # Far edge of the N+ strip 25 um from the tie (gap 24 um).
    code, d = lu_b(kpython, tmp_path, [(ACTIV, 0, 0, 1, 10)] + tie(25, 0, 27, 10))
    assert code == EXIT_FAIL
    assert d == pytest.approx(25.0, abs=TOL_UM)


def test_lu_b_tie_15um_passes(kpython, tmp_path):
    # Far edge 15 um from the tie.
    code, d = lu_b(kpython, tmp_path, [(ACTIV, 0, 0, 1, 10)] + tie(15, 0, 17, 10))
    assert code == EXIT_PASS
    assert d == pytest.approx(15.0, abs=TOL_UM)


def test_lu_b_diagonal_is_euclidean(kpython, tmp_path):
    # Corner to corner 16 um in x and y: 22.627 um, not the 16 um of a square.
    code, d = lu_b(kpython, tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(16, 16, 18, 18))
    assert code == EXIT_FAIL
    assert d == pytest.approx(16 * math.sqrt(2), abs=TOL_UM)


def test_lu_b_midpoint_at_limit_passes(kpython, tmp_path):
    # Worst point inside the N+ area, 20 um from both ties.
    shapes = [(ACTIV, 0, 0, 38, 1)] + tie(-3, 0, -1, 1) + tie(39, 0, 41, 1)
    code, d = lu_b(kpython, tmp_path, shapes)
    assert code == EXIT_PASS
    assert d == pytest.approx(20.0, abs=TOL_UM)


def test_lu_b_midpoint_past_limit_fails(kpython, tmp_path):
    shapes = [(ACTIV, 0, 0, 40, 1)] + tie(-3, 0, -1, 1) + tie(41, 0, 43, 1)
    code, d = lu_b(kpython, tmp_path, shapes)
    assert code == EXIT_FAIL
    assert d == pytest.approx(21.0, abs=TOL_UM)


def test_lu_b_ring_tie(kpython, tmp_path):
    # N+ block in a 60 um ring tie, 2 um wide: centre 28 um from the ring.
    ring = (tie(-30, -30, 30, -28) + tie(-30, 28, 30, 30)
            + tie(-30, -28, -28, 28) + tie(28, -28, 30, 28))
    code, d = lu_b(kpython, tmp_path, [(ACTIV, -1, -1, 1, 1)] + ring)
    assert code == EXIT_FAIL
    assert d == pytest.approx(28.0, abs=TOL_UM)


def test_lu_b_nwell_and_psd_in_nwell_excluded(kpython, tmp_path):
    shapes = ([(ACTIV, 0, 0, 1, 10)] + tie(15, 0, 17, 10)
              + [(NWELL, -80, -5, -40, 15), (ACTIV, -70, 0, -69, 10)]   # N+ in NWell
              + [(NWELL, -12, -5, -2, 15)] + tie(-6, 0, -5, 10))         # P+ in NWell
    code, d = lu_b(kpython, tmp_path, shapes)
    assert code == EXIT_PASS
    assert d == pytest.approx(15.0, abs=TOL_UM)


def test_lu_b_blocks_excluded(kpython, tmp_path):
    shapes = ([(ACTIV, 0, 0, 1, 10)] + tie(15, 0, 17, 10)
              + [(ACTIV, 60, 0, 61, 10), (NSD_BLOCK, 59, -1, 62, 11)]    # not N+
              + [(ACTIV, 90, 0, 91, 10), (PWELL_BLOCK, 89, -1, 92, 11)])  # not PWell
    code, d = lu_b(kpython, tmp_path, shapes)
    assert code == EXIT_PASS
    assert d == pytest.approx(15.0, abs=TOL_UM)


def test_lu_b_no_tie_fails(kpython, tmp_path):
    code, d = lu_b(kpython, tmp_path, [(ACTIV, 0, 0, 1, 10)])
    assert code == EXIT_FAIL
    assert d == math.inf


def test_lu_b_no_nplus_is_not_measured(kpython, tmp_path):
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", tie(0, 0, 2, 2)),
                         "--only", "lu_b")
    assert code == EXIT_ERROR
    assert "no N+ Activ" in err


def test_lu_b_no_activ_is_not_measured(kpython, tmp_path):
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", [(METAL1, 0, 0, 1, 1)]),
                         "--only", "lu_b")
    assert code == EXIT_ERROR
    assert "Activ" in err


# ------------------------------------------------------------------------------
# Spacing beside wide metal, known answers
# ------------------------------------------------------------------------------

def strap_pair(layer, width, space, run=5.0, nb_width=0.2, nb_run=None):
    nb_run = run if nb_run is None else nb_run
    return [(layer, 0, 0, run, width),
            (layer, 0, width + space, nb_run, width + space + nb_width)]


# Each tier at its rule and 10 nm short: layer, width, space, run, neighbour width, exit, margin
AT_RULE = [
    pytest.param(METAL2, 0.5,  0.23, 5.0,  0.2,  EXIT_FAIL, -0.010, id="m2_wide_short_10nm"),
    pytest.param(METAL2, 0.5,  0.24, 5.0,  0.2,  EXIT_PASS,  0.0,   id="m2_wide_at_rule"),
    pytest.param(METAL1, 0.4,  0.21, 5.0,  0.16, EXIT_FAIL, -0.010, id="m1_wide_short_10nm"),
    pytest.param(METAL1, 0.4,  0.22, 5.0,  0.16, EXIT_PASS,  0.0,   id="m1_wide_at_rule"),
    pytest.param(METAL3, 12.0, 0.59, 12.0, 0.2,  EXIT_FAIL, -0.010, id="m3_over_10um_short_10nm"),
    pytest.param(METAL3, 12.0, 0.60, 12.0, 0.2,  EXIT_PASS,  0.0,   id="m3_over_10um_at_rule"),
]


@pytest.mark.parametrize("layer, width, space, run_um, nb_width, exit_code, margin", AT_RULE)
def test_wide_metal_at_rule(kpython, tmp_path, layer, width, space, run_um, nb_width,
                            exit_code, margin):
    shapes = strap_pair(layer, width, space, run=run_um, nb_width=nb_width)
    code, m, _ = wide(kpython, tmp_path, shapes)
    assert code == exit_code
    assert m == pytest.approx(margin, abs=1e-6)


def test_metal3_wide_but_short_run_keeps_024(kpython, tmp_path):
    # 12 um wide, 5 um run: Mn.e (0.24 um) applies, not Mn.f.
    code, m, _ = wide(kpython, tmp_path, strap_pair(METAL3, 12.0, 0.30, run=12.0, nb_run=5.0))
    assert code == EXIT_PASS
    assert m == pytest.approx(0.06, abs=1e-6)


def test_metal2_width_at_039_is_not_wide(kpython, tmp_path):
    code, m, out = wide(kpython, tmp_path, strap_pair(METAL2, 0.39, 0.22))
    assert code == EXIT_PASS
    assert m is None
    assert figure(out, "wide_margin_metal2") is None


def test_metal2_run_of_1um_is_exempt(kpython, tmp_path):
    code, m, _ = wide(kpython, tmp_path, strap_pair(METAL2, 0.5, 0.22, nb_run=1.0))
    assert code == EXIT_PASS
    assert m is None


def test_worst_layer_is_reported(kpython, tmp_path):
    shapes = (strap_pair(METAL1, 0.4, 0.27, nb_width=0.16)
              + [(METAL4, 0, 10, 5, 10.5), (METAL4, 0, 10.73, 5, 10.93)])
    code, m, out = wide(kpython, tmp_path, shapes)
    assert code == EXIT_FAIL
    assert m == pytest.approx(-0.010, abs=1e-6)
    assert figure(out, "wide_margin_metal1") == pytest.approx(0.050, abs=1e-6)
    assert figure(out, "wide_margin_metal4") == pytest.approx(-0.010, abs=1e-6)
    assert re.search(r"^wide_margin\s+=.*on metal4", out, re.M)


def test_no_metal_is_not_measured(kpython, tmp_path):
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", [(ACTIV, 0, 0, 1, 1)]),
                         "--only", "wide_metal")
    assert code == EXIT_ERROR
    assert "Metal1 to Metal5" in err


# ------------------------------------------------------------------------------
# Both rules, bad inputs
# ------------------------------------------------------------------------------

def test_both_rules_pass(kpython, tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 10)] + tie(15, 0, 17, 10) + strap_pair(METAL2, 0.5, 0.3)
    code, out, err = run(kpython, write_gds(tmp_path / "t.gds", shapes))
    assert code == EXIT_PASS, out + err
    assert figure(out, "lu_b") == pytest.approx(15.0, abs=TOL_UM)
    assert figure(out, "wide_margin") == pytest.approx(0.06, abs=1e-6)
    assert "rules: PASS" in out


def test_missing_gds_fails(kpython, tmp_path):
    code, out, err = run(kpython, tmp_path / "absent.gds")
    assert code == EXIT_ERROR
    assert "no GDS file" in err


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_gds_fails(kpython, tmp_path, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(1).randbytes(4096))
    code, out, err = run(kpython, path)
    assert code == EXIT_ERROR
    assert "rules: ERROR" in err


def test_cut_short_gds_fails(kpython, tmp_path):
    good = write_gds(tmp_path / "good.gds", [(ACTIV, 0, 0, 1, 10)] + tie(15, 0, 17, 10))
    path = tmp_path / "cut.gds"
    path.write_bytes(good.read_bytes()[:-30])
    code, out, err = run(kpython, path)
    assert code == EXIT_ERROR
    assert "unreadable" in err


def test_empty_gds_fails(kpython, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, out, err = run(kpython, path)
    assert code == EXIT_ERROR

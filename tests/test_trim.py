# ==================================================================================================
# test_trim.py    Trim search: known answers
# ==================================================================================================
import math

import pytest

from dalgem import trim as tr

F0 = 5.0e6                # Hz at the reset code


def ladder(step=0.012, bend=None):
    """Cutoff against code: a fixed ratio a code, or one step turned back at `bend`."""
    fc = [F0 * (1 + step) ** (c - tr.RESET) for c in range(tr.CODES)]
    if bend is not None:
        fc[bend + 1] = fc[bend] * 0.999
    return fc


# ==================================================================================================
# Code bits
# ==================================================================================================
def test_reset_code_bits():
    assert tr.bits(tr.RESET) == [0, 0, 0, 0, 0, 1]


def test_bits_lsb_first():
    assert tr.bits(0b000101) == [1, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 64])
def test_bits_outside_range(code):
    with pytest.raises(tr.TrimError):
        tr.bits(code)


# ==================================================================================================
# Search
# ==================================================================================================
def test_search_on_a_code():
    s = tr.search(ladder(), F0)
    assert s.code == tr.RESET
    assert s.err_pct == pytest.approx(0, abs=1e-12)


def test_search_nearest_between_codes():
    # 0.3 of a step above code 40: nearer 40 than 41
    fc = ladder()
    target = fc[40] * (1.012 ** 0.3)
    s = tr.search(fc, target)
    assert s.code == 40
    assert s.err_pct == pytest.approx((1 - 1 / 1.012 ** 0.3) * 100, rel=1e-9)


def test_search_tie_takes_lower_code():
    fc = [float(c + 1) for c in range(tr.CODES)]
    assert tr.search(fc, 10.5).code == 9


def test_sweep_figures():
    s = tr.search(ladder(), F0)
    assert s.step_max == pytest.approx(1.2, rel=1e-9)
    assert s.msb_step == pytest.approx(1.2, rel=1e-9)
    assert s.reversals == 0
    assert s.reach_lo == pytest.approx((1 - 1.012 ** -32) * 100, rel=1e-9)
    assert s.reach_hi == pytest.approx((1.012 ** 31 - 1) * 100, rel=1e-9)


def test_reversal_counted():
    s = tr.search(ladder(bend=50), F0)
    assert s.reversals == 1


def test_flat_step_is_a_reversal():
    fc = ladder()
    fc[21] = fc[20]
    assert tr.search(fc, F0).reversals == 1


def test_msb_step_alone():
    fc = ladder()
    fc[tr.RESET:] = [f * 1.01 for f in fc[tr.RESET:]]
    s = tr.search(fc, F0)
    assert s.msb_step == pytest.approx((1.012 * 1.01 - 1) * 100, rel=1e-9)
    assert s.step_max == pytest.approx(s.msb_step)


@pytest.mark.parametrize("fc", [[F0] * 63, [F0] * 65, [F0] * 63 + [math.nan], [F0] * 63 + [0.0]])
def test_sweep_refused(fc):
    with pytest.raises(tr.TrimError):
        tr.search(fc, F0)


@pytest.mark.parametrize("target", [0.0, -1.0, math.inf, math.nan])
def test_target_refused(target):
    with pytest.raises(tr.TrimError):
        tr.search(ladder(), target)


# ==================================================================================================
# Band and target
# ==================================================================================================
def test_band():
    lo, hi = tr.band_pct([4.9e6, 5.0e6, 5.1e6], 5.0e6)
    assert (lo, hi) == (pytest.approx(-2.0), pytest.approx(2.0))


def test_band_refused():
    with pytest.raises(tr.TrimError):
        tr.band_pct([], 5e6)
    with pytest.raises(tr.TrimError):
        tr.band_pct([5e6, math.nan], 5e6)


def test_target_centres_band():
    # band from -2% to +1% of the 27 C value: centre -0.5%; the target lifts it so the band centres
    t = tr.target(5.0e6, -0.5)
    assert (t * 0.98 + t * 1.01) / 2 == pytest.approx(5.0e6)

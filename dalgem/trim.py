# ==================================================================================================
# trim.py    Trim search over the cutoff-against-code sweep
# ==================================================================================================
import math
from dataclasses import dataclass

BITS  = 6
CODES = 1 << BITS         # 0 .. 63; TRIM[k] is bit k
RESET = 0b100000          # reset code, nominal R


class TrimError(ValueError):
    """A sweep that is not one finite cutoff a code."""


def bits(code):
    """TRIM[0] .. TRIM[5] of a code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 .. {CODES - 1}")
    return [code >> k & 1 for k in range(BITS)]


def _checked(fc):
    fc = [float(f) for f in fc]
    if len(fc) != CODES:
        raise TrimError(f"{len(fc)} cutoffs; the sweep has {CODES} codes")
    if not all(math.isfinite(f) and f > 0 for f in fc):
        raise TrimError("a cutoff in the sweep is not a positive finite number")
    return fc


# ==================================================================================================
# Sweep at the trim condition
# ==================================================================================================
@dataclass(frozen=True)
class Sweep:
    code:        int      # searched: nearest the target
    fc:          float    # Hz, there
    err_pct:     float    # |fc / target - 1|
    step_max:    float    # %, largest fc(k+1) / fc(k) - 1
    msb_step:    float    # %, 011111 -> 100000
    reversals:   int      # steps that do not rise
    reach_lo:    float    # %, code 0 below the target
    reach_hi:    float    # %, code 63 above the target


def search(fc, target):
    """The code nearest the target and the sweep's figures; a higher code, a higher cutoff."""
    fc = _checked(fc)
    if not (math.isfinite(target) and target > 0):
        raise TrimError(f"target {target!r} is not a positive finite number")
    code = min(range(CODES), key=lambda k: (abs(fc[k] - target), k))
    steps = [(fc[k + 1] / fc[k] - 1) * 100 for k in range(CODES - 1)]
    return Sweep(code=code, fc=fc[code], err_pct=abs(fc[code] / target - 1) * 100,
                 step_max=max(steps), msb_step=steps[RESET - 1],
                 reversals=sum(1 for s in steps if s <= 0),
                 reach_lo=(1 - fc[0] / target) * 100, reach_hi=(fc[-1] / target - 1) * 100)


# ==================================================================================================
# Band over temperature and supply at the searched code
# ==================================================================================================
def band_pct(fcs, aim):
    """Lowest and highest error from the aim, %."""
    fcs = [float(f) for f in fcs]
    if not fcs or not all(math.isfinite(f) and f > 0 for f in fcs):
        raise TrimError("the band needs positive finite cutoffs")
    errs = [(f / aim - 1) * 100 for f in fcs]
    return min(errs), max(errs)


def target(aim, centre_pct):
    """The 27 C, 1.2 V target that centres the band on the aim (T2)."""
    return aim / (1 + centre_pct / 100)

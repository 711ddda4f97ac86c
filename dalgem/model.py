# ==================================================================================================
# model.py    Dalgem biquad model: cutoff, drift, noise, HD3
# ==================================================================================================
import math
from dataclasses import dataclass, fields

import numpy as np

from dalgem import measure

# --- constants ------------------------------------------------------------------------------------
K_B       = 1.380649e-23  # J/K
T0        = 273.15        # K at 0 C
NOISE_LO  = 10e3          # noise band, Hz
NOISE_HI  = 5e6
HD3_F0    = 1e6           # HD3 fundamental, Hz
HD3_VOUT  = 0.05          # V peak differential: 100 mVpp
FC_SEARCH = (1e4, 1e9)    # -3 dB search range, Hz
FC_REL    = 1e-9          # bisection tolerance


class ModelError(ValueError):
    """Block data missing, garbled or without an answer."""


def _checked(obj, positive=(), nonnegative=()):
    for f in fields(obj):
        v = getattr(obj, f.name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"{type(obj).__name__}.{f.name} = {v!r} is not a finite number")
        if f.name in positive and v <= 0:
            raise ModelError(f"{type(obj).__name__}.{f.name} = {v:g} must be positive")
        if f.name in nonnegative and v < 0:
            raise ModelError(f"{type(obj).__name__}.{f.name} = {v:g} must not be negative")


# ==================================================================================================
# Parameters
# ==================================================================================================
@dataclass(frozen=True)
class Cell:
    """One gm_cell at its own node CMs; per side, differential drive."""
    gm:    float          # S, (i_p - i_n) / (v_inp - v_inn)
    go:    float          # S, output conductance a side
    c_out: float          # F, output capacitance a side
    c_in:  float          # F, input capacitance a side
    c_m:   float = 0.0    # F, transcapacitance: Gm(s) = gm - s c_m

    def __post_init__(self):
        _checked(self, positive=("gm",), nonnegative=("go", "c_out", "c_in"))

    def y21(self, s):
        """Gm(s), the pair's excess phase included."""
        return self.gm - s * self.c_m


@dataclass(frozen=True)
class Node:
    """Passive part of a node, a side."""
    c_cap:   float        # F, cap_cmim and wire
    c_sense: float        # F, cmfb sense and bypass
    g_sense: float        # S, cmfb sense resistor
    c_load:  float = 0.0  # F, next stage and its wire
    g_load:  float = 0.0  # S, next stage

    def __post_init__(self):
        _checked(self, positive=("c_cap",), nonnegative=("c_sense", "g_sense", "c_load", "g_load"))


@dataclass(frozen=True)
class Biquad:
    """gm1: in -> v1; gm2: v1 -> out; gm3: out -> v1 crossed; gm4: v1 -> v1 crossed."""
    gm1:   Cell
    gm2:   Cell
    gm3:   Cell
    gm4:   Cell
    node1: Node
    node2: Node
    r_src: float = 1e3    # ohm a side, the driver
    temp:  float = 27.0   # C

    # --- node totals ------------------------------------------------------------------------------
    @property
    def c1(self):
        n = self.node1
        return (n.c_cap + n.c_sense + n.c_load + self.gm1.c_out + self.gm3.c_out + self.gm4.c_out
                + self.gm4.c_in + self.gm2.c_in)

    @property
    def g1(self):
        n = self.node1
        return n.g_sense + n.g_load + self.gm1.go + self.gm3.go + self.gm4.go

    @property
    def c2(self):
        n = self.node2
        return n.c_cap + n.c_sense + n.c_load + self.gm2.c_out + self.gm3.c_in

    @property
    def g2(self):
        n = self.node2
        return n.g_sense + n.g_load + self.gm2.go

    # --- transfer ---------------------------------------------------------------------------------
    # (sC1 + gm4 + G1) v1   = gm1 vin - gm3 vout
    # (sC2 + G2)       vout = gm2 v1
    def den(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return ((s * self.c1 + self.gm4.y21(s) + self.g1) * (s * self.c2 + self.g2)
                + self.gm2.y21(s) * self.gm3.y21(s))

    def h(self, f):
        """vout / vin."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.gm1.y21(s) * self.gm2.y21(s) / self.den(f)

    def z1(self, f):
        """vout / current into v1."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.gm2.y21(s) / self.den(f)

    def z2(self, f):
        """vout / current into vout."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (s * self.c1 + self.gm4.y21(s) + self.g1) / self.den(f)

    @property
    def f0(self):
        w0 = math.sqrt(((self.gm4.gm + self.g1) * self.g2 + self.gm2.gm * self.gm3.gm)
                       / (self.c1 * self.c2))
        return w0 / (2 * math.pi)

    @property
    def q(self):
        w0 = 2 * math.pi * self.f0
        return w0 * self.c1 * self.c2 / (self.c2 * (self.gm4.gm + self.g1) + self.c1 * self.g2)


# ==================================================================================================
# Cutoff: -3 dB point of the lossy biquad (R4)
# ==================================================================================================
def cutoff(bq: Biquad) -> float:
    """First f where |H(f)| falls through |H(0)|/sqrt(2), by bisection in log f."""
    ref = abs(bq.h(0.0)) * measure.HALF_POWER
    grid = np.logspace(math.log10(FC_SEARCH[0]), math.log10(FC_SEARCH[1]), 801)
    below = np.abs(bq.h(grid)) < ref
    if below[0] or not below.any():
        raise ModelError("the model's response does not fall through -3 dB in the search range")
    i = int(np.argmax(below))
    lo, hi = math.log10(grid[i - 1]), math.log10(grid[i])
    while hi - lo > FC_REL:
        mid = 0.5 * (lo + hi)
        if abs(bq.h(10.0**mid)) < ref:
            hi = mid
        else:
            lo = mid
    return 10.0 ** (0.5 * (lo + hi))


def drift_pct(fc_by_temp: dict) -> float:
    """Largest |fc(T) / fc(27 C) - 1|, %."""
    if 27 not in fc_by_temp:
        raise ModelError("drift needs the 27 C cutoff")
    ref = fc_by_temp[27]
    return max(abs(fc / ref - 1) for fc in fc_by_temp.values()) * 100


# ==================================================================================================
# Noise: cell densities through the biquad's transimpedances
# ==================================================================================================
def noise_density(bq: Biquad, freq, sv_cell):
    """Output density, V/sqrt(Hz).

    sv_cell: one cell's input-referred density at freq, V/sqrt(Hz); each cell's
    differential noise current is gm * sv_cell. Resistors: 4kTG a side, so 2 * 4kTG
    differential."""
    freq = np.asarray(freq, dtype=float)
    sv2 = np.asarray(sv_cell, dtype=float) ** 2
    kt4 = 4 * K_B * (bq.temp + T0)
    i1 = (bq.gm1.gm**2 + bq.gm3.gm**2 + bq.gm4.gm**2) * sv2 + 2 * kt4 * bq.node1.g_sense
    i2 = bq.gm2.gm**2 * sv2 + 2 * kt4 * bq.node2.g_sense
    src = 2 * kt4 * bq.r_src
    out2 = (np.abs(bq.z1(freq))**2 * i1 + np.abs(bq.z2(freq))**2 * i2
            + np.abs(bq.h(freq))**2 * src)
    return np.sqrt(out2)


def noise_vrms(bq: Biquad, freq, sv_cell) -> float:
    """Output noise from NOISE_LO to NOISE_HI, Vrms."""
    return measure.integrate_noise(freq, noise_density(bq, freq, sv_cell), NOISE_LO, NOISE_HI)


# ==================================================================================================
# HD3: each cell's cubic term at its own input swing
# ==================================================================================================
def fit_cubic(vd, idiff, span=0.1):
    """(c1, c3) of a fifth-order polynomial fitted to idiff(v) over |v| <= span."""
    vd = np.asarray(vd, dtype=float)
    idiff = np.asarray(idiff, dtype=float)
    if vd.shape != idiff.shape or vd.ndim != 1:
        raise ModelError("the sweep's voltage and current differ in shape")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(idiff))):
        raise ModelError("NaN or inf in the sweep")
    keep = np.abs(vd) <= span + 1e-12
    if np.count_nonzero(keep) < 9 or vd[keep].min() > -0.9 * span or vd[keep].max() < 0.9 * span:
        raise ModelError(f"the sweep does not cover +/-{span} V with 9 points")
    v = vd[keep]
    c = np.polynomial.polynomial.polyfit(v, idiff[keep], 5)
    if c[1] <= 0:
        raise ModelError("the sweep's slope is not positive")
    return float(c[1]), float(c[3])


def hd3_dbc(bq: Biquad, c3_over_c1: float, vout_pk=HD3_VOUT, f0=HD3_F0) -> float:
    """HD3 of vout at vout_pk; cell k adds c3_k X_k^3 / 4 at 3 f0, X_k its input phasor."""
    if not math.isfinite(c3_over_c1):
        raise ModelError("the cubic coefficient is not finite")
    vin = vout_pk / abs(bq.h(f0))
    s = 2j * np.pi * f0
    v1 = vin * bq.gm1.y21(s) * (s * bq.c2 + bq.g2) / bq.den(f0)
    vo = vin * bq.h(f0)
    cube = {k: getattr(bq, k).gm * c3_over_c1 / 4 for k in ("gm1", "gm2", "gm3", "gm4")}
    i_v1 = cube["gm1"] * vin**3 + cube["gm3"] * (-vo)**3 + cube["gm4"] * (-v1)**3
    i_vo = cube["gm2"] * v1**3
    vo3 = bq.z1(3 * f0) * i_v1 + bq.z2(3 * f0) * i_vo
    if vo3 == 0:
        raise ModelError("no third harmonic: the cubic coefficient is zero")
    return 20 * math.log10(abs(vo3) / abs(vo))

# ==================================================================================================
# measure.py    Measurements on ngspice results for Dalgem
# ==================================================================================================
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

__all__ = [
    "MeasureError",
    "read_wrdata",
    "f3db",
    "phase_at",
    "gain_at",
    "lowpass_check",
    "butterworth_db",
    "butterworth_dev_db",
    "atten_db",
    "harmonics",
    "hd_dbc",
    "tone_amplitudes",
    "integrate_noise",
    "phase_margin",
]

# --- tolerances -----------------------------------------------------------------------------------
MIN_POINTS_SWEEP        = 5                       # f3db, phase_margin: fewest points
DC_PHASE_TOL_DEG        = 30.0                    # positive gain: phase within 0 +/- this
HALF_POWER              = 1.0 / math.sqrt(2.0)    # -3.0103 dB
UNIFORM_STEP_SPREAD     = 1e-6                    # (max(dt) - min(dt)) / mean(dt)
COHERENT_TOL_PERIODS    = 1e-3                    # whole periods, within this
BAND_EDGE_RTOL          = 1e-9                    # printed band edges, rounding
NOISE_POINTS_PER_DECADE = 200                     # integration grid


class MeasureError(ValueError):
    """Malformed input, or no answer in it: no figure is returned."""


# --- ngspice wrdata files -------------------------------------------------------------------------
def read_wrdata(path) -> dict[str, np.ndarray]:
    """ngspice `wrdata` file (wr_vecnames, wr_singlescale): vectors by name, scale first.

    Frequency record: a name in two adjacent columns is one complex vector (real, imag).
    Time record: a repeated name is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}:1: no header of vector names (set wr_vecnames)")
    scale = names[0]

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{lineno}: blank line inside the data "
                               "(several plots or sweeps in one file?)")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: unparsed line: {line.strip()!r}") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}:{lineno}: {len(row)} columns, header has {len(names)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}:{bad}: NaN or inf in the data")

    out = {scale: data[:, 0]}
    col = 1
    while col < len(names):
        name = names[col]
        pair = col + 1 < len(names) and names[col + 1] == name
        if pair and scale != "frequency":
            raise MeasureError(f"{path}: vector {name!r} repeated in a {scale!r} record")
        if name in out:
            raise MeasureError(f"{path}: vector {name!r} appears more than once")
        if pair:
            out[name] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            out[name] = data[:, col]
            col += 1
    return out


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


# --- frequency responses --------------------------------------------------------------------------
# Interpolation linear in log10(f): |h| in dB, phase unwrapped from the lowest frequency.
def _sweep(freq, h, min_points: int = 2, what: str = "h"):
    """Checked sweep: (freq, h) as float and complex arrays."""
    freq = _array(freq, float, "freq")
    h = _array(h, complex, what)
    if freq.ndim != 1 or h.ndim != 1:
        raise MeasureError("freq and h must be 1-D arrays")
    if freq.size != h.size:
        raise MeasureError(f"freq has {freq.size} points, {what} has {h.size}")
    if freq.size < min_points:
        raise MeasureError(f"{freq.size} points; at least {min_points} are needed")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(h)):
        raise MeasureError(f"NaN or inf in freq or {what}")
    if freq[0] <= 0.0:
        raise MeasureError("frequencies must be positive (log-frequency interpolation)")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequency is not strictly increasing")
    if np.any(h == 0):
        raise MeasureError(f"{what} is zero at some frequency (no dB, no phase)")
    return freq, h


def _array(x, dtype, what: str) -> np.ndarray:
    """x as an array of dtype, or MeasureError."""
    try:
        return np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{what} is not a numeric array: {err}") from None


def _unwrapped_phase_deg(h) -> np.ndarray:
    """Phase, deg, unwrapped from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(h)))


def _db(h) -> np.ndarray:
    return 20.0 * np.log10(np.abs(h))


def _interp_logf(freq, y, f: float) -> float:
    """y at f, linear in log10(f)."""
    f = float(f)
    if not math.isfinite(f) or f < freq[0] or f > freq[-1]:
        raise MeasureError(f"f = {f:g} Hz is outside the data [{freq[0]:g}, {freq[-1]:g}] Hz")
    return float(np.interp(math.log10(f), np.log10(freq), y))


def _first_down_crossing(freq, level_db, target_db: float) -> float:
    """First downward crossing of target_db, linear in log f and dB."""
    above = level_db >= target_db
    idx = np.flatnonzero(above[:-1] & ~above[1:])
    if idx.size == 0:
        raise MeasureError(f"the response never falls through {target_db:.3f} dB "
                           f"in [{freq[0]:g}, {freq[-1]:g}] Hz")
    i = int(idx[0])
    x0, x1 = math.log10(freq[i]), math.log10(freq[i + 1])
    y0, y1 = level_db[i], level_db[i + 1]
    x = x0 + (target_db - y0) * (x1 - x0) / (y1 - y0)
    return float(10.0 ** x)


def f3db(freq, h, ref="low") -> float:
    """-3 dB frequency: |h| first falls through ref/sqrt(2).

    ref "low": |h| at the lowest frequency; a float: the reference magnitude."""
    freq, h = _sweep(freq, h, MIN_POINTS_SWEEP)
    if isinstance(ref, str):
        if ref != "low":
            raise MeasureError(f"ref must be 'low' or a magnitude, not {ref!r}")
        ref_mag = abs(h[0])
    else:
        ref_mag = float(ref)
        if not math.isfinite(ref_mag) or ref_mag <= 0.0:
            raise MeasureError(f"reference magnitude must be positive, not {ref!r}")
    target_db = 20.0 * math.log10(ref_mag * HALF_POWER)
    return _first_down_crossing(freq, _db(h), target_db)


def phase_at(freq, h, f) -> float:
    """Phase at f, deg, unwrapped from the lowest frequency."""
    freq, h = _sweep(freq, h)
    return _interp_logf(freq, _unwrapped_phase_deg(h), f)


def gain_at(freq, h, f) -> complex:
    """h at f: dB and unwrapped phase, each linear in log f."""
    freq, h = _sweep(freq, h)
    hit = np.flatnonzero(freq == float(f))
    if hit.size:
        return complex(h[hit[0]])
    mag = 10.0 ** (_interp_logf(freq, _db(h), f) / 20.0)
    phi = math.radians(_interp_logf(freq, _unwrapped_phase_deg(h), f))
    return complex(mag * math.cos(phi), mag * math.sin(phi))


def lowpass_check(freq, h, fc, order: int = 2, tol_deg: float = 30.0) -> None:
    """Left-half-plane low-pass or MeasureError: positive DC gain, phase at fc -45*order +/- tol_deg.

    A right-half-plane pole pair has the same |h|, with +90 deg at fc."""
    if int(order) != order or order < 1:
        raise MeasureError(f"order must be a positive integer, not {order!r}")
    freq, h = _sweep(freq, h)
    phase = _unwrapped_phase_deg(h)
    if abs(phase[0]) > DC_PHASE_TOL_DEG:
        raise MeasureError(f"low-frequency phase is {phase[0]:.1f} deg at {freq[0]:g} Hz: "
                           f"the gain is not positive (need within +/-{DC_PHASE_TOL_DEG:g} deg of 0)")
    phase_fc = _interp_logf(freq, phase, fc)
    want = -45.0 * order
    if abs(phase_fc - want) > tol_deg:
        raise MeasureError(f"phase at fc = {float(fc):g} Hz is {phase_fc:.1f} deg, "
                           f"not {want:g} +/- {tol_deg:g} deg (right-half-plane poles or wrong order?)")


def butterworth_db(freq, fc, order: int) -> np.ndarray:
    """|H| of the Butterworth of `order` with its -3 dB point at fc, dB."""
    if int(order) != order or order < 1:
        raise MeasureError(f"order must be a positive integer, not {order!r}")
    return -10.0 * np.log10(1.0 + (_array(freq, float, "freq") / float(fc)) ** (2 * order))


def butterworth_dev_db(freq, h, fc, order: int) -> float:
    """Largest |dB| of |h|/|h(low)| from the Butterworth of `order` at fc, from the lowest f to fc."""
    freq, h = _sweep(freq, h)
    fc = float(fc)
    if not math.isfinite(fc) or not freq[0] < fc <= freq[-1]:
        raise MeasureError(f"fc = {fc:g} Hz is outside the data [{freq[0]:g}, {freq[-1]:g}] Hz")
    band = freq <= fc
    rel = _db(h[band]) - _db(h[0])
    return float(np.max(np.abs(rel - butterworth_db(freq[band], fc, order))))


def atten_db(freq, h, f) -> float:
    """Attenuation at f below the low-frequency gain, dB (positive when down)."""
    freq, h = _sweep(freq, h)
    return float(_db(h[0]) - _interp_logf(freq, _db(h), f))


# --- distortion -----------------------------------------------------------------------------------
def _uniform_record(t, v):
    """Checked record: (t, v) as float arrays, uniform steps; dt."""
    t = _array(t, float, "t")
    v = _array(v, float, "v")
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("t and v must be 1-D arrays of the same length")
    if t.size < 4:
        raise MeasureError(f"{t.size} samples; too few for a spectrum")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("NaN or inf in t or v")
    steps = np.diff(t)
    dt = float(np.mean(steps))
    if np.any(steps <= 0.0):
        raise MeasureError("time is not strictly increasing")
    spread = float(np.max(steps) - np.min(steps)) / dt
    if spread >= UNIFORM_STEP_SPREAD:
        raise MeasureError(f"record is not uniformly sampled (step spread {spread:.2g}, "
                           f"limit {UNIFORM_STEP_SPREAD:g}; use linearize)")
    return t, v, dt


def _whole_periods(t, dt, f) -> int:
    """Periods of f in the record, a whole number or MeasureError."""
    f = float(f)
    if not math.isfinite(f) or f <= 0.0:
        raise MeasureError(f"frequency must be positive, not {f!r}")
    periods = (t[-1] - t[0] + dt) * f
    m = round(periods)
    if m < 1 or abs(periods - m) > COHERENT_TOL_PERIODS:
        raise MeasureError(f"record holds {periods:.6f} periods of {f:g} Hz, "
                           "not a whole number: non-coherent record")
    return m


def harmonics(t, v, f0, n: int = 5) -> np.ndarray:
    """Peak amplitudes of harmonics 1..n of f0.

    Coherent record only: uniform steps, whole periods M, t[-1] - t[0] + dt = M / f0.
    No window: A_k = 2 |V[k*M]| / N."""
    f0 = float(f0)
    if int(n) != n or n < 1:
        raise MeasureError(f"n must be a positive integer, not {n!r}")
    n = int(n)
    t, v, dt = _uniform_record(t, v)
    if not math.isfinite(f0) or f0 <= 0.0:
        raise MeasureError(f"f0 must be positive, not {f0!r}")
    m = _whole_periods(t, dt, f0)
    N = t.size
    if n * m >= N / 2:
        raise MeasureError(f"harmonic {n} of {f0:g} Hz is at or above Nyquist "
                           f"({N} samples over {m} periods)")

    spectrum = np.fft.rfft(v - np.mean(v))
    return 2.0 * np.abs(spectrum[m * np.arange(1, n + 1)]) / N


def tone_amplitudes(t, v, freqs) -> np.ndarray:
    """Peak amplitudes at each of `freqs` (two tones, their products).

    Coherent record only: uniform steps, whole periods of every frequency (a common grid).
    No window: A = 2 |V[m]| / N, m the periods of that frequency in the record."""
    freqs = _array(freqs, float, "freqs")
    if freqs.ndim != 1 or freqs.size < 1:
        raise MeasureError("freqs must be a 1-D array of one frequency or more")
    t, v, dt = _uniform_record(t, v)
    N = t.size
    bins = np.array([_whole_periods(t, dt, f) for f in freqs])
    if np.any(bins >= N / 2):
        raise MeasureError(f"a frequency is at or above Nyquist ({N} samples, bins {bins.tolist()})")
    spectrum = np.fft.rfft(v - np.mean(v))
    return 2.0 * np.abs(spectrum[bins]) / N


def hd_dbc(t, v, f0, k: int = 3) -> float:
    """HD of order k, dBc: 20 log10(A_k / A_1)."""
    if int(k) != k or k < 2:
        raise MeasureError(f"k must be an integer >= 2, not {k!r}")
    a = harmonics(t, v, f0, int(k))
    if a[0] == 0.0:
        raise MeasureError("no fundamental in the record (A_1 = 0)")
    if a[-1] == 0.0:
        raise MeasureError(f"harmonic {k} is exactly zero: no dBc figure")
    return 20.0 * math.log10(a[-1] / a[0])


# --- noise ----------------------------------------------------------------------------------------
def integrate_noise(freq, density, f_lo, f_hi) -> float:
    """RMS voltage over [f_lo, f_hi] from a density in V/sqrt(Hz).

    Power law between points (log density linear in log f), NOISE_POINTS_PER_DECADE a decade;
    density^2 by the trapezoid rule."""
    freq = _array(freq, float, "freq")
    density = _array(density, float, "density")
    f_lo, f_hi = float(f_lo), float(f_hi)
    if freq.ndim != 1 or density.ndim != 1 or freq.size != density.size:
        raise MeasureError("freq and density must be 1-D arrays of the same length")
    if freq.size < 2:
        raise MeasureError(f"{freq.size} points; at least 2 are needed")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise MeasureError("NaN or inf in freq or density")
    if np.any(density < 0.0):
        raise MeasureError("negative noise density")
    if np.any(density == 0.0):
        raise MeasureError("zero noise density (log interpolation needs positive values)")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequency must be positive and strictly increasing")
    if not (math.isfinite(f_lo) and math.isfinite(f_hi)) or not 0.0 < f_lo < f_hi:
        raise MeasureError(f"band [{f_lo:g}, {f_hi:g}] Hz is not 0 < f_lo < f_hi")
    if f_lo < freq[0] * (1.0 - BAND_EDGE_RTOL) or f_hi > freq[-1] * (1.0 + BAND_EDGE_RTOL):
        raise MeasureError(f"band [{f_lo:g}, {f_hi:g}] Hz is not covered by the data "
                           f"[{freq[0]:g}, {freq[-1]:g}] Hz")
    f_lo, f_hi = max(f_lo, freq[0]), min(f_hi, freq[-1])

    # band edges, inner points, refined
    inside = freq[(freq > f_lo) & (freq < f_hi)]
    nodes = np.log10(np.concatenate(([f_lo], inside, [f_hi])))
    pieces = [np.linspace(a, b, max(2, math.ceil((b - a) * NOISE_POINTS_PER_DECADE) + 1))[:-1]
              for a, b in zip(nodes[:-1], nodes[1:])]
    log_f = np.concatenate(pieces + [nodes[-1:]])
    log_d = np.interp(log_f, np.log10(freq), np.log10(density))

    f = 10.0 ** log_f
    psd = 10.0 ** (2.0 * log_d)    # V^2/Hz
    power = float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f)))
    return math.sqrt(power)


# --- loop stability -------------------------------------------------------------------------------
def phase_margin(freq, loop) -> dict:
    """Phase margin from the return ratio T: PM = 180 + phase(T) at the first |T| = 1.

    Closed loop T/(1+T): a healthy loop has T real and positive at DC. Phase unwrapped from
    the lowest frequency. dc_gain is T there; a negative real part is positive feedback, and
    PM then means nothing."""
    freq, loop = _sweep(freq, loop, MIN_POINTS_SWEEP, what="loop")
    f_cross = _first_down_crossing(freq, _db(loop), 0.0)
    phase = _interp_logf(freq, _unwrapped_phase_deg(loop), f_cross)
    return {
        "pm_deg": 180.0 + phase,
        "f_cross_hz": f_cross,
        "dc_gain": complex(loop[0]),
    }

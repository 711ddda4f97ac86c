# ==================================================================================================
# test_measure.py    Known answers and malformed inputs for dalgem.measure
# ==================================================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from dalgem.measure import (
    MeasureError,
    atten_db,
    butterworth_dev_db,
    f3db,
    gain_at,
    harmonics,
    hd_dbc,
    integrate_noise,
    lowpass_check,
    phase_at,
    phase_margin,
    read_wrdata,
    tone_amplitudes,
)

# --- known answers --------------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"
FC    = 5e6                       # Dalgem's cutoff, Hz
W0    = 2 * math.pi * FC


def sweep(f_start=1e3, f_stop=1e9, per_decade=50):
    decades = math.log10(f_stop / f_start)
    return np.logspace(math.log10(f_start), math.log10(f_stop),
                       round(decades * per_decade) + 1)


def butterworth2(freq, rhp=False):
    """H(s) = w0^2 / (s^2 +/- sqrt(2) w0 s + w0^2); rhp: poles mirrored."""
    s = 2j * math.pi * freq
    sign = -1.0 if rhp else 1.0
    return W0**2 / (s**2 + sign * math.sqrt(2) * W0 * s + W0**2)


# --- Butterworth low-pass at 5 MHz ----------------------------------------------------------------
def test_butterworth_f3db():
    freq = sweep()
    assert f3db(freq, butterworth2(freq)) == pytest.approx(FC, rel=1e-3)


def test_butterworth_f3db_float_ref():
    freq = sweep()
    h = 2.0 * butterworth2(freq)               # gain 2: same fc with ref = 2.0
    assert f3db(freq, h, ref=2.0) == pytest.approx(FC, rel=1e-3)


def test_butterworth_phase_at_fc():
    freq = sweep()
    assert phase_at(freq, butterworth2(freq), FC) == pytest.approx(-90.0, abs=0.1)


def test_phase_unwrapped_past_minus_180():
    freq = sweep()
    h = butterworth2(freq) * butterworth2(freq)  # 4th order: -360 deg far above fc
    assert phase_at(freq, h, FC) == pytest.approx(-180.0, abs=0.2)
    assert phase_at(freq, h, 1e9) < -350.0


def test_gain_at_matches_analytic():
    freq = sweep()
    h = butterworth2(freq)
    for f in (1e4, 3.3e6, FC, 2e7):
        exact = complex(butterworth2(np.array([f]))[0])
        assert abs(gain_at(freq, h, f) - exact) < 1e-3 * abs(exact)
    assert gain_at(freq, h, freq[10]) == h[10]


def test_lowpass_check_passes_lhp():
    freq = sweep()
    lowpass_check(freq, butterworth2(freq), FC)


def test_lowpass_check_rejects_rhp_pair():
    freq = sweep()
    h_rhp = butterworth2(freq, rhp=True)
    assert np.allclose(np.abs(h_rhp), np.abs(butterworth2(freq)))  # same |H|
    assert f3db(freq, h_rhp) == pytest.approx(FC, rel=1e-3)        # same f3db
    with pytest.raises(MeasureError, match="phase at fc"):
        lowpass_check(freq, h_rhp, FC)


def butterworth4(freq, q_b=1.307):
    """Two sections at one w0, Q 0.541 and q_b: the fourth-order Butterworth at q_b = 1.307."""
    s = 2j * math.pi * freq
    return np.prod([W0**2 / (s**2 + W0 / q * s + W0**2) for q in (0.541, q_b)], axis=0)


def test_butterworth4_gate_takes_the_order():
    freq = sweep()
    h = butterworth4(freq)
    fc = f3db(freq, h)
    assert fc == pytest.approx(FC, rel=2e-3)
    lowpass_check(freq, h, fc, order=4)
    with pytest.raises(MeasureError, match="-90"):
        lowpass_check(freq, h, fc)                 # a second-order gate refuses it


def test_butterworth4_passband_and_stopband():
    freq = sweep(per_decade=200)
    h = butterworth4(freq)
    fc = f3db(freq, h)
    assert butterworth_dev_db(freq, h, fc, 4) < 0.01
    assert atten_db(freq, h, 2 * FC) == pytest.approx(10 * math.log10(1 + 2**8), abs=0.05)
    assert atten_db(freq, h, 4 * FC) == pytest.approx(10 * math.log10(1 + 4**8), abs=0.05)


def test_butterworth4_straight_damping_shows_in_the_passband():
    freq = sweep(per_decade=200)
    h = butterworth4(freq, q_b=-2.2)                # section b's damping wired straight
    fc = f3db(freq, h)
    assert butterworth_dev_db(freq, h, fc, 4) > 2   # printed before any refusal
    with pytest.raises(MeasureError):
        lowpass_check(freq, h, fc, order=4)


def test_lowpass_check_rejects_negative_gain():
    freq = sweep()
    with pytest.raises(MeasureError, match="not positive"):
        lowpass_check(freq, -butterworth2(freq), FC)


# --- harmonic distortion --------------------------------------------------------------------------
F0      = 1e6
HD3_DBC = -45.0


def sine_record(periods=10, samples_per_period=64, t0=3e-6):
    """1 V sine at F0, HD3 -45 dBc, DC offset, uniform steps."""
    n = periods * samples_per_period
    t = t0 + np.arange(n) / (F0 * samples_per_period)
    a3 = 10 ** (HD3_DBC / 20)
    v = (0.6 + np.sin(2 * math.pi * F0 * t)
         + a3 * np.sin(2 * math.pi * 3 * F0 * t + 0.7))
    return t, v


def test_hd3_known():
    t, v = sine_record()
    assert hd_dbc(t, v, F0, k=3) == pytest.approx(HD3_DBC, abs=0.1)


def test_harmonics_amplitudes():
    t, v = sine_record()
    a = harmonics(t, v, F0, n=5)
    assert a.shape == (5,)
    assert a[0] == pytest.approx(1.0, rel=1e-9)
    assert a[2] == pytest.approx(10 ** (HD3_DBC / 20), rel=1e-9)
    assert max(a[1], a[3], a[4]) < 1e-12


def test_non_coherent_record_raises():
    t, v = sine_record()
    t, v = t[:-32], v[:-32]                   # 9.5 periods
    with pytest.raises(MeasureError, match="non-coherent"):
        hd_dbc(t, v, F0)


def test_non_uniform_record_raises():
    t, v = sine_record()
    t = t.copy()
    t[100] += 1e-3 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="uniformly sampled"):
        harmonics(t, v, F0)


def test_harmonic_above_nyquist_raises():
    t, v = sine_record(samples_per_period=8)
    with pytest.raises(MeasureError, match="Nyquist"):
        harmonics(t, v, F0, n=5)


# --- two tones and their IM3 ----------------------------------------------------------------------
F_GRID = 1e6                      # Hz, the record's grid
F1, F2 = 11e6, 18e6               # Hz, the tones
F_IM3  = 2 * F1 - F2              # 4 MHz
IM3_DB = -57.0                    # dB below each tone


def two_tone_record(periods=2, dt=1e-9):
    """Two tones of 0.05 Vp, an IM3 at IM3_DB, a 7 MHz IM2, on a 1 MHz grid."""
    t = dt * np.arange(round(periods / F_GRID / dt))
    a, a3 = 0.05, 0.05 * 10 ** (IM3_DB / 20)
    v = (0.6 + a * np.sin(2 * math.pi * F1 * t) + a * np.sin(2 * math.pi * F2 * t + 1.1)
         + a3 * np.sin(2 * math.pi * F_IM3 * t + 0.3) + 1e-4 * np.sin(2 * math.pi * 7e6 * t))
    return t, v


def test_two_tones_and_im3_known():
    t, v = two_tone_record()
    a = tone_amplitudes(t, v, [F1, F2, F_IM3])
    assert a[0] == pytest.approx(0.05, rel=1e-9)
    assert a[1] == pytest.approx(0.05, rel=1e-9)
    assert 20 * math.log10(a[2] / a[0]) == pytest.approx(IM3_DB, abs=1e-6)


def test_tone_off_the_grid_raises():
    t, v = two_tone_record()
    with pytest.raises(MeasureError, match="non-coherent"):
        tone_amplitudes(t, v, [F1, 4.5e5])


def test_tone_above_nyquist_raises():
    t, v = two_tone_record(dt=50e-9)                # 20 MHz sampling
    with pytest.raises(MeasureError, match="Nyquist"):
        tone_amplitudes(t, v, [F1])


# --- noise integration ----------------------------------------------------------------------------
def test_white_noise():
    freq = sweep(1e3, 1e8, per_decade=10)
    density = np.full(freq.size, 1e-7)
    rms = integrate_noise(freq, density, 1e4, 5e6)
    assert rms == pytest.approx(1e-7 * math.sqrt(4.99e6), rel=5e-3)


def test_flicker_noise_pure():
    """density^2 = K/f: integral K ln(f_hi/f_lo)."""
    freq = sweep(1e3, 1e8, per_decade=10)
    k = 1e-10                                  # V^2
    density = np.sqrt(k / freq)
    rms = integrate_noise(freq, density, 1e4, 5e6)
    assert rms == pytest.approx(math.sqrt(k * math.log(5e6 / 1e4)), rel=5e-3)


def test_flicker_plus_white_noise():
    """density^2 = w^2 (1 + fk/f): integral w^2 (f_hi - f_lo + fk ln(f_hi/f_lo))."""
    freq = sweep(1e3, 1e8, per_decade=10)
    w, fk = 20e-9, 300e3
    density = w * np.sqrt(1 + fk / freq)
    f_lo, f_hi = 1e4, 5e6
    exact = w * math.sqrt(f_hi - f_lo + fk * math.log(f_hi / f_lo))
    assert integrate_noise(freq, density, f_lo, f_hi) == pytest.approx(exact, rel=5e-3)


def test_noise_band_not_covered_raises():
    freq = sweep(1e4, 1e6, per_decade=10)
    with pytest.raises(MeasureError, match="not covered"):
        integrate_noise(freq, np.full(freq.size, 1e-7), 1e4, 5e6)


def test_noise_negative_density_raises():
    freq = sweep(1e3, 1e8, per_decade=10)
    density = np.full(freq.size, 1e-7)
    density[5] = -1e-7
    with pytest.raises(MeasureError, match="negative"):
        integrate_noise(freq, density, 1e4, 5e6)


def test_noise_too_few_points_raises():
    with pytest.raises(MeasureError, match="at least 2"):
        integrate_noise([1e4], [1e-7], 1e4, 1e4)


# --- loop phase margin ----------------------------------------------------------------------------
def test_two_pole_phase_margin():
    """T = A0 / ((1 + s/p1)(1 + s/p2)); crossing exact, quadratic in w^2."""
    a0, p1, p2 = 1e4, 2 * math.pi * 1e3, 2 * math.pi * 20e6
    # |T|^2 = 1  <=>  x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, x = w^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    wc = math.sqrt((-qb + math.sqrt(qb**2 - 4 * qa * qc)) / (2 * qa))
    pm_exact = 180.0 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))

    freq = sweep(1.0, 1e10, per_decade=50)
    s = 2j * math.pi * freq
    loop = a0 / ((1 + s / p1) * (1 + s / p2))
    result = phase_margin(freq, loop)
    assert set(result) == {"pm_deg", "f_cross_hz", "dc_gain"}
    assert result["pm_deg"] == pytest.approx(pm_exact, abs=0.5)
    assert result["f_cross_hz"] == pytest.approx(wc / (2 * math.pi), rel=5e-3)
    assert result["dc_gain"] == loop[0]       # T at the lowest frequency, 1 Hz
    assert result["dc_gain"].real == pytest.approx(a0, rel=1e-5)
    assert 30.0 < pm_exact < 80.0             # the case is a real test, not 90 deg


def test_phase_margin_no_crossing_raises():
    freq = sweep()
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(freq, 0.5 * butterworth2(freq))


# --- malformed frequency responses ----------------------------------------------------------------
def test_no_3db_crossing_raises():
    freq = sweep(1e3, 1e6)                     # stops far below fc
    with pytest.raises(MeasureError, match="never falls"):
        f3db(freq, butterworth2(freq))


def test_nan_raises():
    freq = sweep()
    h = butterworth2(freq)
    h[7] = np.nan
    for call in (lambda: f3db(freq, h), lambda: phase_at(freq, h, FC),
                 lambda: phase_margin(freq, 1e3 * h), lambda: gain_at(freq, h, FC)):
        with pytest.raises(MeasureError, match="NaN"):
            call()


def test_too_few_points_raises():
    freq = np.array([1e6, 3e6, 1e7, 3e7])
    with pytest.raises(MeasureError, match="at least 5"):
        f3db(freq, butterworth2(freq))
    with pytest.raises(MeasureError, match="at least 5"):
        phase_margin(freq, 10 * butterworth2(freq))


def test_non_increasing_frequency_raises():
    freq = sweep()
    freq[20], freq[21] = freq[21], freq[20]
    with pytest.raises(MeasureError, match="increasing"):
        f3db(freq, butterworth2(sweep()))


def test_zero_gain_raises():
    freq = sweep()
    h = butterworth2(freq)
    h[0] = 0
    with pytest.raises(MeasureError, match="zero"):
        f3db(freq, h)


def test_phase_outside_data_raises():
    freq = sweep(1e3, 1e6)
    with pytest.raises(MeasureError, match="outside"):
        phase_at(freq, butterworth2(freq), FC)


# --- ngspice wrdata files -------------------------------------------------------------------------
def test_read_wrdata_ac_case():
    data = read_wrdata(CASES / "ac_small.txt")
    assert list(data) == ["frequency", "v(outp,outn)", "vdb(outp)", "v(xd.n1)"]
    assert np.allclose(data["frequency"], [1e3, 1e4, 1e5, 1e6, 1e7])
    assert np.iscomplexobj(data["v(outp,outn)"])
    assert np.iscomplexobj(data["v(xd.n1)"])
    assert not np.iscomplexobj(data["vdb(outp)"])
    assert data["v(outp,outn)"][3] == pytest.approx(4.99987255e-01 - 5.0e-01j)
    # symmetric halves: v(outp) = v(outp,outn) / 2
    vdb = 20 * np.log10(np.abs(data["v(outp,outn)"]) / 2)
    assert np.allclose(vdb, data["vdb(outp)"], atol=1e-6)


def test_read_wrdata_tran_case():
    data = read_wrdata(CASES / "tran_small.txt")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["time"][-1] == pytest.approx(5e-7)
    assert not np.iscomplexobj(data["v(in)"])
    assert data["v(in)"][2] == pytest.approx(9.50679233e-01)


HEADER = " frequency       v(out)          v(out)          v(in)           v(in)\n"
ROW    = " 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + ROW + " 2.0e+03  oops  0 1 0\n", "unparsed line"),
    (HEADER + ROW + " 2.00000000e+03  9.9e-01 -6.2e-03  1.0e+00\n", "columns"),
    (HEADER + ROW.replace("9.99960523e-01", "nan"), "NaN"),
    (HEADER + ROW.replace("9.99960523e-01", "inf"), "NaN or inf"),
    ("", "empty"),
    (ROW + ROW, "no header"),
    (HEADER, "no data"),
    (HEADER + ROW + "\n" + ROW, "blank line"),
    (" time v(out) v(out)\n 0 1 1\n", "repeated"),
])
def test_read_wrdata_malformed(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")

"""Dalgem: a fully differential 5 MHz gm-C low-pass filter on IHP SG13G2.

This package holds the measurements that the ngspice benches' post scripts use.
"""

from .measure import (
    MeasureError,
    f3db,
    gain_at,
    harmonics,
    hd_dbc,
    integrate_noise,
    lowpass_check,
    phase_at,
    phase_margin,
    read_wrdata,
)

__all__ = [
    "MeasureError",
    "read_wrdata",
    "f3db",
    "phase_at",
    "gain_at",
    "lowpass_check",
    "harmonics",
    "hd_dbc",
    "integrate_noise",
    "phase_margin",
]

"""S-parameter figures: gain at the carrier, Rollett K, |Delta|, input match over a band.

Port 1 is RFIN, port 2 RFOUT, both 50 ohm. Stability (Rollett):

    Delta = S11 S22 - S12 S21
    K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)

A two-port is unconditionally stable when K > 1 and |Delta| < 1.
"""

from __future__ import annotations

import numpy as np

from .errors import MeasurementError
from .plan import require

__all__ = ["delta", "rollett_k", "db20", "check_sweep", "band_mask", "interp_db",
           "max_db_in_band", "min_db_in_band", "peak_frequency", "sp_figures",
           "sp_figures_from_plot"]

#: Relative tolerance of band edges against the swept frequencies.
FREQ_RTOL = 1e-9


def delta(s11, s21, s12, s22):
    """Delta = S11 S22 - S12 S21 (complex)."""
    return np.asarray(s11) * np.asarray(s22) - np.asarray(s12) * np.asarray(s21)


def rollett_k(s11, s21, s12, s22):
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|).

    MeasurementError where S12 S21 = 0 (K is undefined for an exactly unilateral two-port).
    """
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    den = 2.0 * np.abs(s12 * s21)
    if np.any(den == 0):
        raise MeasurementError("Rollett K undefined: S12 S21 is zero at some frequency")
    d = delta(s11, s21, s12, s22)
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(d) ** 2) / den
    return float(k) if k.ndim == 0 else k


def db20(s):
    """20 log10 |s|; MeasurementError where s = 0."""
    a = np.abs(np.asarray(s))
    if np.any(a == 0):
        raise MeasurementError("|S| is zero: no dB value")
    out = 20.0 * np.log10(a)
    return float(out) if out.ndim == 0 else out


def check_sweep(freq, *edges: float) -> np.ndarray:
    """freq as a float array, checked strictly rising and covering every edge (within FREQ_RTOL)."""
    f = np.asarray(freq, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise MeasurementError("the sweep needs at least two frequencies")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("the sweep's frequencies do not rise")
    for e in edges:
        if e < f[0] * (1 - FREQ_RTOL) or e > f[-1] * (1 + FREQ_RTOL):
            raise MeasurementError(f"the sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not cover "
                                   f"{e:.6g} Hz")
    return f


def band_mask(freq, f1: float, f2: float) -> np.ndarray:
    """Points with f1 <= f <= f2 (edges within FREQ_RTOL); MeasurementError if f1 >= f2 or empty."""
    if not f1 < f2:
        raise MeasurementError(f"band [{f1:.6g}, {f2:.6g}] Hz is empty or reversed")
    f = np.asarray(freq, dtype=float)
    m = (f >= f1 * (1 - FREQ_RTOL)) & (f <= f2 * (1 + FREQ_RTOL))
    if not np.any(m):
        raise MeasurementError(f"no swept point in [{f1:.6g}, {f2:.6g}] Hz")
    return m


def interp_db(freq, s, f0: float) -> float:
    """20 log10 |S| at f0, interpolated linearly in dB between the neighbouring swept points."""
    f = check_sweep(freq, f0)
    return float(np.interp(f0, f, db20(s)))


def max_db_in_band(freq, s, f1: float, f2: float) -> float:
    """Greatest 20 log10 |S| over [f1, f2]: the swept points inside and the dB values
    interpolated at both edges."""
    f = check_sweep(freq, f1, f2)
    m = band_mask(f, f1, f2)
    d = db20(s)
    return float(max(np.max(d[m]), np.interp(f1, f, d), np.interp(f2, f, d)))


def min_db_in_band(freq, s, f1: float, f2: float) -> float:
    """Least 20 log10 |S| over [f1, f2]: the swept points inside and the dB values interpolated
    at both edges (the mirror of max_db_in_band)."""
    f = check_sweep(freq, f1, f2)
    m = band_mask(f, f1, f2)
    d = db20(s)
    return float(min(np.min(d[m]), np.interp(f1, f, d), np.interp(f2, f, d)))


def peak_frequency(freq, s) -> float:
    """Frequency (Hz) of the greatest |S| over the whole sweep.

    The swept point k of greatest 20 log10 |S| is found; inside the sweep, the vertex of the
    parabola through points k - 1, k, k + 1 (in dB against frequency) places the peak between
    them, within half a step of point k (a smooth peak is locally a parabola: on a 30 MHz grid
    a resonance of Q 6 comes back within 0.3 MHz, tests/test_sparams.py). On an unequal grid the
    parabola is taken through the three points as they lie. At the first or last point (no
    maximum inside the sweep) that point's frequency is returned as it is.
    """
    f = check_sweep(freq)
    s = np.asarray(s)
    if s.shape != f.shape:
        raise MeasurementError(f"|S| has {s.size} points, the sweep {f.size}")
    d = db20(s)
    k = int(np.argmax(d))
    if k == 0 or k == f.size - 1:
        return float(f[k])
    h = 0.5 * (f[k + 1] - f[k - 1])
    x = (f[k - 1:k + 2] - f[k]) / h            # about -1, 0, 1
    y = d[k - 1:k + 2]
    # y = a x^2 + b x + c through the three points; the vertex lies at -b / (2a), a < 0 here
    # (y[1] is the greatest), and is held to half of each neighbouring step
    a, b, _ = np.polyfit(x, y, 2)
    if not a < 0:
        return float(f[k])                     # flat top: three equal values
    return float(f[k] + h * np.clip(-b / (2 * a), x[0] / 2, x[2] / 2))


def sp_figures(freq, s11, s21, s12, s22, *, f0: float, fmin: float, fmax: float,
               s11_f1: float, s11_f2: float) -> dict[str, float]:
    """Figures of the sp bench.

    s21_db     20 log10 |S21| at f0 (interp_db)
    k_min      least Rollett K over the swept points in [fmin, fmax]
    delta_max  greatest |Delta| over the swept points in [fmin, fmax]
    s11_max_db greatest 20 log10 |S11| over [s11_f1, s11_f2] (max_db_in_band)
    s21_min_band_db  least 20 log10 |S21| over the same band, 2.40 to 2.48 GHz
               (min_db_in_band; design review W4)
    s21_peak_ghz     frequency of the greatest |S21| over the whole sweep, in GHz
               (peak_frequency; W4)
    k_min_ghz  frequency of the swept point where K is least in [fmin, fmax], in GHz (the first
               such point where two are equal): where the reverse path closes
    """
    f = check_sweep(freq, f0, fmin, fmax, s11_f1, s11_f2)
    m = band_mask(f, fmin, fmax)
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    for name, s in (("S_1_1", s11), ("S_2_1", s21), ("S_1_2", s12), ("S_2_2", s22)):
        if s.shape != f.shape:
            raise MeasurementError(f"{name} has {s.size} points, the sweep {f.size}")
    k = rollett_k(s11[m], s21[m], s12[m], s22[m])
    kmin_at = int(np.argmin(k))
    return {
        "s21_db": interp_db(f, s21, f0),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(np.abs(delta(s11[m], s21[m], s12[m], s22[m])))),
        "s11_max_db": max_db_in_band(f, s11, s11_f1, s11_f2),
        "s21_min_band_db": min_db_in_band(f, s21, s11_f1, s11_f2),
        "s21_peak_ghz": peak_frequency(f, s21) / 1e9,
        "k_min_ghz": float(f[m][kmin_at]) / 1e9,
    }


def sp_figures_from_plot(plot, plan: dict[str, float]) -> dict[str, float]:
    """sp_figures from a raw plot (frequency, S_1_1, S_2_1, S_1_2, S_2_2) and the sp plan
    (sp_f0, sp_fmin, sp_fmax, sp_s11_f1, sp_s11_f2; the last two bound the band of both the
    input match and the least gain)."""
    f0, fmin, fmax, f1, f2 = require(plan, "sp_f0", "sp_fmin", "sp_fmax", "sp_s11_f1", "sp_s11_f2")
    freq = plot.vector("frequency", "real")
    s = [plot.vector(n, "complex") for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    return sp_figures(freq, *s, f0=f0, fmin=fmin, fmax=fmax, s11_f1=f1, s11_f2=f2)

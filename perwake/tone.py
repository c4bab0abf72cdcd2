"""Tone fits, envelopes, window means and band power on ngspice's variable time step.

Phasor convention: a tone x(t) = |A| cos(2 pi f0 t + phi) has the complex amplitude (peak phasor)
A = |A| e^{j phi}, referenced to t = 0, so phasors from different windows and signals compare
directly: x(t) = Re(A e^{j 2 pi f0 t}).

Method (tone_phasor): the samples of the window [t_s, t_s + N/f0] (N whole carrier periods) are
interpolated by a cubic spline onto a uniform grid of M = N S points (S samples a period, endpoint
excluded), t_n = t_s + n N / (f0 M), weighted by the periodic Hann window
w_n = 1/2 - 1/2 cos(2 pi n / M), and the single DFT bin at f0 is taken:

    A = 2 / sum(w_n) * sum_n x(t_n) w_n e^{-j 2 pi f0 t_n}

Why this way: over a whole number of periods every harmonic k f0 falls exactly on bin k N and DC on
bin 0, and the Hann window mixes bin N only with bins N - 1 and N + 1, so with N >= 2 neither DC nor
any harmonic reaches the f0 bin: the result is exact for any periodic signal at f0 up to the
interpolation error. That error, on seeded random grids in tests/test_tone.py (a tone with DC, 2nd
and 3rd harmonics): at most 1e-3 relative in amplitude (0.01 dB) and 2e-3 rad in phase with steps
up to 1/8 of a period, below 5e-5 with steps up to 1/20 of a period. What the window adds over a
rectangular one is rejection of what is not periodic: the tail of a step's transition or of a
bias line still settling leaks into the f0 bin about N^2 times less than with a rectangle. A
rectangular window (window='rect') is exact for N >= 1 and is kept for one-period windows.
The cubic spline (error O(h^4)) is used rather than linear interpolation (O(h^2), which also
shrinks the amplitude) because ngspice's time step is a sizeable part of the period.

Carrier check (tone_phasor, design review D2). A tone at f = f0 + df read at f0 is a phasor that
turns at df. Over the window's first and last h = floor(N/2) periods (each Hann-windowed as above,
on the same resample), whose centres lie D = (N - h) / f0 apart, the phasors A1 and A2 of such a
tone differ in phase by

    drift = angle(A2 / A1) = 360 deg * df * D

while the whole window reads its amplitude low by the Hann response W(nu) = sinc(nu) / (1 - nu^2),
nu = df N / f0 (10 MHz over 20 ns: nu = 0.2, W = 0.974, the 0.2 dB that a 2.45 GHz plan read from a
2.44 GHz run). tone_phasor refuses the window (MeasurementError) when

    |drift| > CARRIER_DRIFT_DEG = 1 deg,   or   |A - (A1 + A2) / 2| > CARRIER_CLOSURE |A| = 0.01 |A|

The bound on the drift: a steady tone at f0 gives A1 = A2 = A; a step still settling moves the
phasor a little. The pa bench's transistor runs (8 levels, 45 ns steps, 20 ns windows of 48
periods from 17 ns after each raised-cosine transition; tt and eight mismatch samples) drift at
most 0.09 deg and 0.022 dB between halves on vs, vin, vout, vgp and vgn; the spline's error at the
coarsest step allowed (1/8 period) adds at most 0.2 deg (tests/test_tone.py). On the pa window
(D = 9.8 ns) an offset of 2 MHz drifts 7.1 deg and 10 MHz 35 deg: 1 deg refuses them by factors
of 7 and 35 and passes the real runs by a factor of 11. The least offset refused is
1 deg / (360 deg D): 0.28 MHz on the pa window (where W reads the amplitude 0.0002 dB low),
0.06 MHz on the wake bench's 100 ns settled window; a 2 MHz offset is refused by windows of at
least 7 periods (D >= 1.4 ns).

The bound on the closure: the drift wraps round at whole turns (df D = 1, 2, ...; 102 MHz on the pa
window), where it reads near zero. There the whole window, twice as long as its halves, sits near
a zero of its Hann response while the halves read about half the amplitude (df D = 1: W = 0.5 for
the halves, 0 for the whole window at even N, 0.013 at N = 29), so A is far from (A1 + A2) / 2.
For a steady tone at f0 the three agree exactly; a settling tail parts them only in second order
(the real runs above: at most 2.5e-5), a small offset by about 3 (df D)^2 (1.2e-3 at 2 MHz,
0.03 at 10 MHz over the pa window), the spline's error at the coarsest step by at most 2e-3.
0.01 is five times that error. What neither test is sure to see is a tone in a null of all three
windows (df D = 2, 3, ... at even N: 203 MHz and more off the pa window's carrier): then next to
nothing of it is read at f0, and the benches refuse the near-zero phasor by their level checks on
vs.

The amplitude drift between the halves is not bounded here: an offset carrier leaves it unchanged,
and how settled a step must be is each bench's own test (pa and wake: LEVEL_TOL_DB on vs; wake:
the envelope's drift). A window of fewer than CARRIER_MIN_PERIODS = 4 periods (tone_envelope's
2-period windows, which follow a changing amplitude on purpose; one-period rect windows) is not
checked: its halves would hold fewer than the 2 periods a Hann window needs. Neither is a window
whose three phasors are all below 1e-9 of its largest sample (no tone: the caller judges that).

A window needs the data to cover it, and ngspice's largest step inside it must be at most
1/8 of a period (MAX_STEP_PER_PERIOD), otherwise MeasurementError. A NaN or an infinity anywhere
in the time vector or the signal given is a MeasurementError too (clean_grid, check_finite).
"""

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

__all__ = ["MAX_STEP_PER_PERIOD", "BAND_MAX_STEP_PER_PERIOD", "TIME_TOL", "CARRIER_DRIFT_DEG",
           "CARRIER_CLOSURE", "CARRIER_MIN_PERIODS", "check_finite", "clean_grid", "check_covers",
           "max_step", "whole_period_window", "resample_uniform", "tone_phasor", "carrier_drift",
           "tone_envelope", "window_mean", "window_samples", "band_power", "period_means"]

#: Largest ngspice time step allowed inside a tone window, as a fraction of the carrier period.
MAX_STEP_PER_PERIOD = 1.0 / 8.0
#: Largest ngspice time step allowed inside a band-power window, as a fraction of 1 / fmax.
#: Nyquist (1/2) is not enough: the spline resample of a tone sampled at 2 to 3 points a period
#: reads it 1 to 2 dB low (9.5 GHz at steps up to 50 ps: -1.1 dB). At 1/4, tests/test_tone.py
#: finds at most 0.15 dB low for tones up to 0.99 fmax.
BAND_MAX_STEP_PER_PERIOD = 1.0 / 4.0
#: Absolute tolerance (s) on window edges against the first and last time points.
TIME_TOL = 1e-15
#: Largest phase drift (deg) between the tone phasors of a window's two halves (carrier check,
#: module docstring).
CARRIER_DRIFT_DEG = 1.0
#: Largest |A - (A1 + A2) / 2| / |A| of a window's phasor A and its halves' A1, A2 (carrier check).
CARRIER_CLOSURE = 0.01
#: Fewest whole periods in a window for the carrier check: two Hann halves of 2 periods each.
CARRIER_MIN_PERIODS = 4
#: Phasors below this fraction of the window's largest |sample| are no tone: not checked.
_NO_TONE = 1e-9


def check_finite(x, what: str) -> None:
    """MeasurementError naming the first point of x that is NaN or infinite.

    A NaN compares false with everything, so without this a NaN time point slips past the
    'time decreases' test and is dropped with the sample before it, a NaN sample reaches the
    spline (scipy's ValueError) or turns a mean into NaN (design review M2).
    """
    bad = ~np.isfinite(x)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasurementError(f"{what} has a non-finite value ({x[k]}) at point {k} of {x.size}")


def clean_grid(t, x):
    """t and x as float arrays with repeated time points dropped (the later sample kept).

    MeasurementError if t or x holds a NaN or an infinity, if t decreases anywhere, if lengths
    differ, or if fewer than 2 points remain.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasurementError(f"time and signal must be 1-D of equal length ({t.shape}, {x.shape})")
    check_finite(t, "time vector")
    check_finite(x, "signal")
    dt = np.diff(t)
    if np.any(dt < 0):
        k = int(np.argmax(dt < 0))
        raise MeasurementError(f"time decreases at point {k + 1} ({t[k]:.6g} -> {t[k + 1]:.6g} s)")
    keep = np.ones(t.size, dtype=bool)
    keep[:-1] = dt > 0
    t, x = t[keep], x[keep]
    if t.size < 2:
        raise MeasurementError("fewer than two distinct time points")
    return t, x


def check_covers(t, t_start: float, t_stop: float, what: str = "window") -> None:
    """MeasurementError unless the samples t span [t_start, t_stop] (within TIME_TOL)."""
    if not t_stop > t_start:
        raise MeasurementError(f"{what}: empty window [{t_start:.6g}, {t_stop:.6g}] s")
    if t[0] > t_start + TIME_TOL or t[-1] < t_stop - TIME_TOL:
        raise MeasurementError(f"{what}: data span {t[0]:.6g} to {t[-1]:.6g} s does not cover "
                               f"[{t_start:.6g}, {t_stop:.6g}] s (simulation too short?)")


def max_step(t, t_start: float, t_stop: float) -> float:
    """Largest step between consecutive samples that overlaps [t_start, t_stop]."""
    t = np.asarray(t, dtype=float)
    lo = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    hi = min(int(np.searchsorted(t, t_stop, side="left")), t.size - 1)
    if hi <= lo:
        return float(t[-1] - t[0])
    return float(np.max(np.diff(t[lo:hi + 1])))


def whole_period_window(t_end: float, length: float, f0: float) -> tuple[float, int]:
    """(t_start, N): the largest whole number N of periods 1/f0 that fits in length, ending at t_end.

    t_start = t_end - N / f0; MeasurementError if not even one period fits.
    """
    n = int(math.floor(length * f0 * (1 + 1e-9)))
    if n < 1:
        raise MeasurementError(f"window of {length:.6g} s holds no whole period at {f0:.6g} Hz")
    return t_end - n / f0, n


def _spline(t, x, t_start, t_stop):
    """Cubic spline through the samples around [t_start, t_stop] (three extra points a side)."""
    lo = max(int(np.searchsorted(t, t_start, side="left")) - 3, 0)
    hi = min(int(np.searchsorted(t, t_stop, side="right")) + 3, t.size)
    if hi - lo < 2:
        raise MeasurementError("too few samples in the window")
    if hi - lo < 4:
        return lambda tt: np.interp(tt, t[lo:hi], x[lo:hi])
    return CubicSpline(t[lo:hi], x[lo:hi])


def resample_uniform(t, x, t_start: float, t_stop: float, n: int, kind: str = "cubic"):
    """(tu, xu): x interpolated at tu = t_start + k (t_stop - t_start) / n, k = 0 .. n-1.

    kind 'cubic' (spline, default) or 'linear'. The endpoint t_stop is excluded, so that a window
    of whole periods resampled this way is exactly periodic. The data must cover the window.
    """
    t, x = clean_grid(t, x)
    check_covers(t, t_start, t_stop)
    tu = t_start + (t_stop - t_start) * np.arange(n) / n
    if kind == "cubic":
        xu = _spline(t, x, t_start, t_stop)(tu)
    elif kind == "linear":
        xu = np.interp(tu, t, x)
    else:
        raise ValueError(f"kind must be 'cubic' or 'linear', not {kind!r}")
    return tu, np.asarray(xu, dtype=float)


def _window(kind: str, m: int, n_periods: int) -> np.ndarray:
    if kind == "hann":
        if n_periods < 2:
            raise MeasurementError("a Hann tone window needs at least 2 periods (with 1, DC and "
                                   "the 2nd harmonic leak into the f0 bin); use window='rect'")
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(m) / m)
    if kind == "rect":
        return np.ones(m)
    raise ValueError(f"window must be 'hann' or 'rect', not {kind!r}")


def _check_step(t, t_start, t_stop, f0, what):
    h = max_step(t, t_start, t_stop)
    if h > MAX_STEP_PER_PERIOD / f0 * (1 + 1e-9):
        raise MeasurementError(
            f"{what}: time step {h:.3g} s is coarser than 1/{round(1 / MAX_STEP_PER_PERIOD)} of "
            f"the {1 / f0:.4g} s period: set the .tran maximum step to at most "
            f"{MAX_STEP_PER_PERIOD / f0:.3g} s")


def _hann_bin(tu, xu, f0):
    """2 / sum(w) * sum x_n w_n exp(-j 2 pi f0 t_n), periodic Hann w over the points given."""
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(tu.size) / tu.size)
    return complex(2.0 / np.sum(w) * np.sum(xu * w * np.exp(-2j * np.pi * f0 * tu)))


def _resample_window(t, x, f0, t_start, n_periods, samples_per_period, what):
    if f0 <= 0 or n_periods < 1:
        raise MeasurementError(f"{what}: need f0 > 0 and at least one period")
    t, x = clean_grid(t, x)
    t_stop = t_start + n_periods / f0
    check_covers(t, t_start, t_stop, what)
    _check_step(t, t_start, t_stop, f0, what)
    tu = t_start + np.arange(n_periods * samples_per_period) / (f0 * samples_per_period)
    xu = np.asarray(_spline(t, np.asarray(x, dtype=float), t_start, t_stop)(tu), dtype=float)
    return tu, xu


def _carrier_phasors(tu, xu, f0, n_periods, samples_per_period):
    """(A, A1, A2, D): Hann phasors of the whole window and of its first and last floor(N/2)
    periods, and D, the time between the halves' centres."""
    h = n_periods // 2
    m = h * samples_per_period
    return (_hann_bin(tu, xu, f0), _hann_bin(tu[:m], xu[:m], f0), _hann_bin(tu[-m:], xu[-m:], f0),
            (n_periods - h) / f0)


def _drift_and_closure(a, a1, a2):
    drift = float(np.degrees(np.angle(a2 / a1))) if a1 != 0 and a2 != 0 else math.nan
    closure = abs(a - (a1 + a2) / 2) / abs(a) if a != 0 else math.inf
    return drift, float(closure)


def carrier_drift(t, x, f0: float, t_start: float, n_periods: int, *,
                  samples_per_period: int = 64, what: str = "tone window") -> tuple[float, float]:
    """(drift_deg, closure) of the window [t_start, t_start + n_periods / f0] (module docstring):

        drift_deg = angle(A2 / A1) in degrees, -180 to 180   (a tone at f0 + df: 360 df D)
        closure   = |A - (A1 + A2) / 2| / |A|

    A the window's Hann phasor at f0, A1 and A2 those of its first and last floor(N/2) periods,
    D = (N - floor(N/2)) / f0 apart. drift_deg is NaN if A1 or A2 is zero, closure infinite if A is.
    MeasurementError for fewer than CARRIER_MIN_PERIODS periods, and as tone_phasor.
    """
    if n_periods < CARRIER_MIN_PERIODS:
        raise MeasurementError(f"{what}: the carrier check needs at least {CARRIER_MIN_PERIODS} "
                               f"periods ({n_periods} given)")
    tu, xu = _resample_window(t, x, f0, t_start, n_periods, samples_per_period, what)
    a, a1, a2, _ = _carrier_phasors(tu, xu, f0, n_periods, samples_per_period)
    return _drift_and_closure(a, a1, a2)


def _check_carrier(tu, xu, f0, n_periods, samples_per_period, what):
    """MeasurementError if the window's halves show a carrier other than f0 (module docstring)."""
    a, a1, a2, d = _carrier_phasors(tu, xu, f0, n_periods, samples_per_period)
    if max(abs(a), abs(a1), abs(a2)) <= _NO_TONE * float(np.max(np.abs(xu))):
        return
    drift, closure = _drift_and_closure(a, a1, a2)
    if math.isnan(drift):
        raise MeasurementError(f"{what}: a tone at {f0:.6g} Hz in one half of the window only")
    if abs(drift) > CARRIER_DRIFT_DEG:
        raise MeasurementError(
            f"{what}: the tone's phase drifts {drift:+.3g} deg between the window's halves "
            f"({1e9 * d:.4g} ns apart; at most {CARRIER_DRIFT_DEG:g} deg): its carrier is about "
            f"{drift / 360 / d / 1e6:+.3g} MHz from f0 = {f0:.6g} Hz (plan and run disagree?)")
    if closure > CARRIER_CLOSURE:
        raise MeasurementError(
            f"{what}: the window's tone phasor differs from the mean of its halves' by "
            f"{closure:.3g} of its amplitude (at most {CARRIER_CLOSURE:g}): its carrier is not "
            f"f0 = {f0:.6g} Hz (plan and run disagree?), or the tone is not steady")


def tone_phasor(t, x, f0: float, t_start: float, n_periods: int, *, window: str = "hann",
                samples_per_period: int = 64, check_carrier: bool = True,
                what: str = "tone window") -> complex:
    """Complex peak amplitude A of the tone at f0 over [t_start, t_start + n_periods / f0].

    A = 2 / sum(w) * sum x(t_n) w_n exp(-j 2 pi f0 t_n) on the uniform, spline-resampled grid t_n
    (module docstring); x(t) ~ Re(A exp(j 2 pi f0 t)). With check_carrier (the default) and at
    least CARRIER_MIN_PERIODS periods, MeasurementError if the tone's phase drifts more than
    CARRIER_DRIFT_DEG between the window's halves, or the window's Hann phasor is more than
    CARRIER_CLOSURE of its amplitude from the mean of theirs: the signal's carrier is not f0
    (carrier_drift gives both numbers). The check uses Hann windows whatever `window` is.
    """
    tu, xu = _resample_window(t, x, f0, t_start, n_periods, samples_per_period, what)
    w = _window(window, tu.size, n_periods)
    a = complex(2.0 / np.sum(w) * np.sum(xu * w * np.exp(-2j * np.pi * f0 * tu)))
    if check_carrier and n_periods >= CARRIER_MIN_PERIODS:
        _check_carrier(tu, xu, f0, n_periods, samples_per_period, what)
    return a


def _period_windows(t, x, f0: float, t_begin: float, t_end: float, periods: int,
                    samples_per_period: int, what: str):
    """(stamps, tu, xu): x resampled uniformly on consecutive windows of `periods` whole periods
    of f0 from t_begin, as many as fit before t_end; tu and xu have one row per window, and each
    window is stamped at its end."""
    t, x = clean_grid(t, x)
    span = periods / f0
    k = int(math.floor((t_end - t_begin) / span * (1 + 1e-12)))
    if k < 1:
        raise MeasurementError(f"{what}: no whole window of {periods} periods in "
                               f"[{t_begin:.6g}, {t_end:.6g}] s")
    t_stop = t_begin + k * span
    check_covers(t, t_begin, t_stop, what)
    _check_step(t, t_begin, t_stop, f0, what)
    m = periods * samples_per_period
    tu = t_begin + np.arange(k * m) / (f0 * samples_per_period)
    xu = _spline(t, np.asarray(x, dtype=float), t_begin, t_stop)(tu)
    stamps = t_begin + span * np.arange(1, k + 1)
    return stamps, tu.reshape(k, m), xu.reshape(k, m)


def tone_envelope(t, x, f0: float, t_begin: float, t_end: float, *, periods: int = 2,
                  window: str = "hann", samples_per_period: int = 64, what: str = "envelope"):
    """(stamps, phasors): tone phasors at f0 on consecutive windows of `periods` whole periods.

    Window k spans [t_begin + k P / f0, t_begin + (k + 1) P / f0] and is stamped at its end; the
    windows that fit before t_end are returned. Each phasor is as in tone_phasor.
    """
    stamps, tu, xu = _period_windows(t, x, f0, t_begin, t_end, periods, samples_per_period, what)
    w = _window(window, tu.shape[1], periods)
    rot = xu * np.exp(-2j * np.pi * f0 * tu)
    phasors = 2.0 / np.sum(w) * (rot @ w)
    return stamps, phasors


def window_mean(t, x, t_start: float, t_stop: float, what: str = "window") -> float:
    """Time average (1 / (b - a)) * integral_a^b x dt of the piecewise-linear signal through the
    samples (trapezoid rule on the samples inside, ends interpolated)."""
    t, x = clean_grid(t, x)
    check_covers(t, t_start, t_stop, what)
    tt, xx = window_samples(t, x, t_start, t_stop)
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t_stop - t_start))


def window_samples(t, x, t_start: float, t_stop: float):
    """(tt, xx): the samples with t_start < t < t_stop, plus x interpolated at both ends.

    t must rise (as from clean_grid); MeasurementError if t or x holds a NaN or an infinity."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    check_finite(t, "time vector")
    check_finite(x, "signal")
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    xx = np.concatenate(([np.interp(t_start, t, x)], x[inside], [np.interp(t_stop, t, x)]))
    return tt, xx


def band_power(t, x, t_start: float, t_stop: float, fmin: float, fmax: float, *,
               r: float = 50.0, oversample: float = 4.0, what: str = "band power") -> float:
    """Power (W) that the voltage x delivers into r from fmin to fmax over [t_start, t_stop].

    x is spline-resampled onto M uniform points at a rate of at least oversample * fmax, its mean
    removed, Hann-windowed (periodic, w_n = 1/2 - 1/2 cos(2 pi n / M)) and transformed,
    X_k = sum x_n w_n e^{-j 2 pi k n / M}, bins f_k = k / (t_stop - t_start). With the window's
    power correction, the one-sided mean square in the band is

        <x^2>_band = 2 sum_{fmin <= f_k <= fmax} |X_k|^2 / (M sum_n w_n^2)

    and the power is <x^2>_band / r (a tone of peak A inside the band gives A^2 / (2 r)).
    The largest ngspice step in the window must be at most BAND_MAX_STEP_PER_PERIOD / fmax
    (1 / (4 fmax)), otherwise the spline resample cannot follow content up to fmax and
    MeasurementError is raised. A tone within two DFT bins (2 / (t_stop - t_start)) of a band edge
    is partly cut by the Hann main lobe (exactly at the edge: 1/6 of its power, -0.79 dB).
    """
    if not (0 <= fmin < fmax):
        raise MeasurementError(f"{what}: band [{fmin:.6g}, {fmax:.6g}] Hz is empty or reversed")
    t, x = clean_grid(t, x)
    check_covers(t, t_start, t_stop, what)
    h = max_step(t, t_start, t_stop)
    h_max = BAND_MAX_STEP_PER_PERIOD / fmax
    if h > h_max * (1 + 1e-9):
        raise MeasurementError(f"{what}: time step {h:.3g} s cannot hold content up to "
                               f"{fmax:.4g} Hz: set the .tran maximum step to at most "
                               f"{h_max:.3g} s")
    duration = t_stop - t_start
    if 1.0 / duration > fmin and fmin > 0:
        raise MeasurementError(f"{what}: window {duration:.3g} s is too short to resolve "
                               f"{fmin:.4g} Hz")
    m = int(math.ceil(oversample * fmax * duration))
    tu = t_start + duration * np.arange(m) / m
    xu = np.asarray(_spline(t, np.asarray(x, dtype=float), t_start, t_stop)(tu), dtype=float)
    xu = xu - np.mean(xu)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(m) / m)
    spec = np.fft.rfft(xu * w)
    f = np.arange(spec.size) / duration
    band = (f >= fmin * (1 - 1e-12)) & (f <= fmax * (1 + 1e-12)) & (f > 0) & (f < m / duration / 2)
    ms = 2.0 * np.sum(np.abs(spec[band]) ** 2) / (m * np.sum(w ** 2))
    return float(ms / r)


def period_means(t, x, f0: float, t_begin: float, t_end: float, *, periods: int = 2,
                 samples_per_period: int = 64, what: str = "period means"):
    """(stamps, means): the mean of x over consecutive windows of `periods` whole periods of f0.

    The windows are those of tone_envelope (same span, same end stamps). A plain mean over whole
    periods of a uniform resample removes the carrier and its harmonics, so a bias line that
    carries RF ripple is read by its slow part.
    """
    stamps, _, xu = _period_windows(t, x, f0, t_begin, t_end, periods, samples_per_period, what)
    return stamps, xu.mean(axis=1)

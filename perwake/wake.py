"""The wake bench: wake-up time, settled gain, READY and the settling of each bias line.

Plan (benches/wake_plan.inc): wake_f0, wake_rs, wake_lvl (available dBm of the tone), wake_tstop
(the least length of a run), wake_tsettle (the final window that defines settled values),
wake_tol_db, wake_bias_tol (relative). Vectors: time, ven, vout, vs, vready, vbd, vbp, vcas, vddl
(constant). A re-wake run (EN high, low, high again; the deck's wake_rewake) is longer than
wake_tstop and is read from EN's last rising edge in the same way.

    EN edge       t_en: last rising crossing of vddl / 2 by ven
    settled       tone phasors of vout and vs over the largest whole number of periods in the
                  final wake_tsettle, ending at the run's last time point (tone.tone_phasor, Hann)
    gain_db       20 log10(2 |Vout_settled| / |Vs_settled|)   (transducer gain, 50 ohm load and
                  source: |Vs| / 2 is the matched input voltage)
    envelope      |tone phasor of vout| on consecutive windows of ENVELOPE_PERIODS periods from
                  the first time point, each stamped at its end (tone.tone_envelope)
    t_wake_ns     (last time the envelope is outside |Vout_settled| 10^(+-tol_db / 20), taken
                  where it crosses back into the band) - t_en
    t_ready_ns    first rising crossing of vddl / 2 by vready after t_en - t_en
    t_<line>_ns   for vbd, vbp, vcas, read by their means over the envelope's windows (whole
                  periods, which removes RF ripple; tone.period_means): (last window stamp at
                  which the mean is outside final (1 +- bias_tol), interpolated back into the
                  band, the final value being the mean of the windows in the final wake_tsettle)
                  - t_en

Device voltages (the deck's st_<device>_<kind> vectors, benches/stress_probes.inc; every device of
perwake.pa.STRESS_GROUPS with each kind of perwake.pa.STRESS_KINDS, as the pa bench has them), read
sample by sample in every state the run passes through (power-down, the EN and OUT_EN edges, the
settled amplifier; in a re-wake run also EN's fall and the second wake-up):
    vstress_max_v      greatest |st_*| sample of the whole run
    vstress_pd_v       greatest |st_*| sample before EN's first rise (power-down)
    v<kind>_<group>_max_v  each device group's greatest |st_<device>_<kind>| of the whole run

Errors (no figure): EN never rises; the measured tone disagrees with wake_lvl by more than
LEVEL_TOL_DB; the envelope, or a bias line, strays outside its band inside the final window (not
settled); the envelope drifts by more than DRIFT_FRACTION * wake_tol_db across the final window
(slope of the least-squares line through its dB values, times the window's length; not settled
either, though inside its band); it never was outside, or last was before the EN edge (nothing
woke up); READY never rises after EN's last edge (in a re-wake run also when it stayed high
through EN low); the run is shorter than wake_tstop; a NaN or an infinity in any vector.
"""

from __future__ import annotations

import numpy as np

from .errors import MeasurementError
from .pa import stress_groups
from .plan import PlanError, require
from .rf import available_power_w, dbm
from .tone import (check_covers, check_finite, clean_grid, period_means, tone_envelope,
                   tone_phasor, whole_period_window, window_mean, window_samples)

__all__ = ["ENVELOPE_PERIODS", "LEVEL_TOL_DB", "DRIFT_FRACTION", "WAKE_VECTORS", "BIAS_LINES",
           "constant_value", "first_rising_crossing", "last_rising_crossing", "settling_time",
           "envelope_drift_db",
           "wake_figures", "wake_figures_from_plot"]

#: Periods in each envelope window (Hann needs at least 2; 2 periods = 0.82 ns at 2.44 GHz).
ENVELOPE_PERIODS = 2
#: Largest allowed difference between the measured available power of vs and wake_lvl.
LEVEL_TOL_DB = 0.25
#: Largest drift of the envelope across the final window, as a fraction of wake_tol_db (0.25 dB
#: for the plan's 1 dB). The settled value is the envelope over that window, so an envelope that
#: drifts D dB across it ends about D / 2 beyond that value; at D = tol / 4 the band that t_wake
#: is read against sits at most tol / 8 off. An envelope approaching its end exponentially with a
#: time constant up to the window's length has at most D / (e - 1) = 0.58 D (0.15 dB) still to go
#: after the window. The wake bench at tt (schematic of b3ab0c5) drifts +0.005 dB across its last
#: 100 ns, 50 times under the bound; the review's unsettled case (M1) drifts 1.7 dB while staying
#: inside the +-1 dB band.
DRIFT_FRACTION = 0.25
WAKE_VECTORS = ("ven", "vout", "vs", "vready", "vbd", "vbp", "vcas", "vddl")
BIAS_LINES = ("vbd", "vbp", "vcas")


def constant_value(x, name: str = "vector") -> float:
    """The value of a vector that must be constant (spread at most 1e-6 relative)."""
    x = np.asarray(x, dtype=float)
    v = float(np.mean(x))
    if np.ptp(x) > 1e-6 * max(abs(v), 1e-12):
        raise MeasurementError(f"{name} is not constant ({x.min():.6g} to {x.max():.6g})")
    return v


def _rising_crossing(t, x, level: float, which: int) -> float | None:
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    check_finite(t, "time vector")
    check_finite(x, "signal")
    hit = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    if hit.size == 0:
        return None
    i = int(hit[which])
    return float(t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]))


def first_rising_crossing(t, x, level: float) -> float | None:
    """Time of the first rising crossing of level: the first i with x[i-1] < level <= x[i],
    interpolated linearly between the two samples. None if x never rises through level
    (a signal that starts at or above level has not crossed it)."""
    return _rising_crossing(t, x, level, 0)


def last_rising_crossing(t, x, level: float) -> float | None:
    """Time of the last rising crossing of level (as first_rising_crossing, from the end)."""
    return _rising_crossing(t, x, level, -1)


def settling_time(t, x, lo: float, hi: float) -> float | None:
    """Time from which x stays inside [lo, hi] for good.

    The last sample i outside the band is found; the result is where the straight line from
    sample i to sample i+1 crosses the band edge it re-enters through. None if x is never
    outside; MeasurementError if the last sample is outside (never settles).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    check_finite(t, "time vector")
    check_finite(x, "signal")
    outside = (x < lo) | (x > hi)
    if not np.any(outside):
        return None
    i = int(np.nonzero(outside)[0][-1])
    if i == x.size - 1:
        raise MeasurementError("the signal is outside its band at the last point: not settled")
    edge = hi if x[i] > hi else lo
    return float(t[i] + (edge - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]))


def envelope_drift_db(stamps, amp, span: float) -> float:
    """Drift (dB, signed: positive rising) of an envelope across span: the slope of the least-
    squares straight line through 20 log10(amp) against stamps, times span.

    The amplitudes are tone phasors over whole carrier periods (tone.tone_envelope), so carrier
    ripple and harmonics do not reach them; a line through all the windows is moved less than
    the difference of two windows by what is left of ripple or by one odd window. A straight
    rise of D dB across span reads D exactly. MeasurementError for fewer than
    3 points or an amplitude that is not positive (zero, negative, NaN).
    """
    s = np.asarray(stamps, dtype=float)
    a = np.asarray(amp, dtype=float)
    if s.ndim != 1 or a.shape != s.shape or s.size < 3:
        raise MeasurementError(f"envelope drift needs at least 3 windows ({a.size} given)")
    if np.any(~(a > 0)):
        raise MeasurementError("envelope drift: an amplitude is not positive")
    check_finite(s, "envelope stamps")
    db = 20.0 * np.log10(a)
    x = s - s.mean()
    slope = float(np.sum(x * (db - db.mean())) / np.sum(x * x))
    return slope * span


def _after_en(t_settle: float | None, t_en: float, what: str) -> float:
    if t_settle is None:
        raise MeasurementError(f"{what} never left its band: nothing woke up to measure")
    if t_settle < t_en:
        raise MeasurementError(f"{what} was settled {1e9 * (t_en - t_settle):.3f} ns before the "
                               f"EN edge: it did not power down")
    return t_settle - t_en


def wake_figures(t, v: dict[str, np.ndarray], plan: dict[str, float]) -> dict[str, float]:
    """The wake figures (module docstring) from time t, vectors v and the wake plan."""
    f0, rs, lvl, tstop, tsettle, tol_db, bias_tol = require(
        plan, "wake_f0", "wake_rs", "wake_lvl", "wake_tstop", "wake_tsettle", "wake_tol_db",
        "wake_bias_tol")
    if not (f0 > 0 and rs > 0 and tstop > tsettle > 0 and tol_db > 0 and bias_tol > 0):
        raise PlanError("wake plan: need f0, rs, tol_db, bias_tol > 0 and tstop > tsettle > 0")
    t, idx = clean_grid(t, np.arange(len(t)))
    v = {k: np.asarray(x, dtype=float)[idx] for k, x in v.items()}
    check_covers(t, t[0], tstop, "wake run")
    t_end = float(t[-1])
    vddl = constant_value(v["vddl"], "vddl")
    if vddl <= 0:
        raise MeasurementError(f"vddl is {vddl:.6g} V: no logic threshold")
    t_en = last_rising_crossing(t, v["ven"], vddl / 2)
    if t_en is None:
        raise MeasurementError("EN never rises through vddl/2")

    ts, n = whole_period_window(t_end, tsettle, f0)
    vout_s = tone_phasor(t, v["vout"], f0, ts, n, what="settled window, vout")
    vs_s = tone_phasor(t, v["vs"], f0, ts, n, what="settled window, vs")
    pavs = dbm(available_power_w(vs_s, rs)) if abs(vs_s) > 0 else -np.inf
    if abs(pavs - lvl) > LEVEL_TOL_DB:
        raise MeasurementError(f"measured available power {pavs:.3f} dBm differs from wake_lvl "
                               f"({lvl:.3f} dBm) by more than {LEVEL_TOL_DB} dB")
    if abs(vout_s) == 0:
        raise MeasurementError("no tone at vout in the settled window")
    gain_db = 20.0 * np.log10(2.0 * abs(vout_s) / abs(vs_s))

    stamps, env = tone_envelope(t, v["vout"], f0, float(t[0]), t_end,
                                periods=ENVELOPE_PERIODS, what="vout envelope")
    amp = np.abs(env)
    lo, hi = abs(vout_s) * 10 ** (-tol_db / 20), abs(vout_s) * 10 ** (tol_db / 20)
    final = stamps - ENVELOPE_PERIODS / f0 >= ts - 1e-15
    if np.any((amp[final] < lo) | (amp[final] > hi)):
        worst = float(np.max(np.abs(20 * np.log10(np.maximum(amp[final], 1e-300) / abs(vout_s)))))
        raise MeasurementError(f"envelope strays {worst:.3f} dB from its settled value inside the "
                               f"final window (tolerance {tol_db} dB): not settled")
    # Inside the band is not enough: an envelope still creeping across the window (design review
    # M1) makes its own settled value wrong. Its drift is bounded too (DRIFT_FRACTION).
    drift = envelope_drift_db(stamps[final], amp[final], n / f0)
    if abs(drift) > DRIFT_FRACTION * tol_db:
        raise MeasurementError(f"envelope drifts {drift:+.2f} dB across the final window "
                               f"({1e9 * n / f0:.4g} ns; at most {DRIFT_FRACTION * tol_db:.3g} dB, "
                               f"{DRIFT_FRACTION:g} of wake_tol_db): not settled")
    t_wake = _after_en(settling_time(stamps, amp, lo, hi), t_en, "the vout envelope")

    after = t >= t_en
    t_ready = first_rising_crossing(t[after], v["vready"][after], vddl / 2)
    if t_ready is None:
        raise MeasurementError("READY never rises through vddl/2 after EN's last rising edge")

    out = {"gain_db": float(gain_db), "t_wake_ns": 1e9 * t_wake, "t_ready_ns": 1e9 * (t_ready - t_en)}
    out.update(_stress_figures(t, v, vddl))
    for line in BIAS_LINES:
        # A bias line carries RF ripple (VBD is the RF ground of the input termination): it is
        # read by its means over the envelope's windows of whole periods.
        lstamps, lmeans = period_means(t, v[line], f0, float(t[0]), t_end,
                                       periods=ENVELOPE_PERIODS, what=f"{line} period means")
        lfinal = lstamps - ENVELOPE_PERIODS / f0 >= ts - 1e-15
        vf = float(np.mean(lmeans[lfinal]))
        if abs(vf) < 1e-3:
            raise MeasurementError(f"{line} final value {vf:.3g} V is too close to 0 V for a "
                                   f"relative tolerance")
        blo, bhi = vf - bias_tol * abs(vf), vf + bias_tol * abs(vf)
        if np.any((lmeans[lfinal] < blo) | (lmeans[lfinal] > bhi)):
            raise MeasurementError(f"{line} strays outside +-{bias_tol:g} of its final value "
                                   f"{vf:.4g} V inside the final window: not settled")
        ts_line = settling_time(lstamps, lmeans, blo, bhi)
        out[f"t_{line}_ns"] = 1e9 * _after_en(ts_line, t_en, line)
    return out


def _stress_figures(t, v: dict[str, np.ndarray], vddl: float) -> dict[str, float]:
    """vstress_max_v, vstress_pd_v and v<kind>_<group>_max_v (module docstring) from the st_*
    vectors of v; MeasurementError if there are none, or a device lacks a kind (stress_groups)."""
    stress = {k: x for k, x in v.items() if k.startswith("st_")}
    if not stress:
        raise MeasurementError("no st_* stress vectors in the raw file: vstress_max_v has no input")
    groups = stress_groups(stress)
    for name, x in stress.items():
        check_finite(x, name)
    peak = {k: float(np.max(np.abs(x))) for k, x in stress.items()}
    t_first = first_rising_crossing(t, v["ven"], vddl / 2)
    pd = t < t_first
    if not np.any(pd):
        raise MeasurementError("EN rises at the run's first point: no power-down samples")
    return {
        "vstress_max_v": max(peak.values()),
        "vstress_pd_v": max(float(np.max(np.abs(x[pd]))) for x in stress.values()),
        **{f"v{k}_{g}_max_v": max(peak[n] for n in names)
           for g, kinds in groups.items() for k, names in kinds.items()},
    }


def wake_figures_from_plot(plot, plan: dict[str, float]) -> dict[str, float]:
    """wake_figures from a raw plot holding time, WAKE_VECTORS and the st_* stress vectors."""
    t = plot.vector("time")
    names = list(WAKE_VECTORS) + sorted({b for b in plot.base_names() if b.startswith("st_")})
    return wake_figures(t, {name: plot.vector(name) for name in names}, plan)

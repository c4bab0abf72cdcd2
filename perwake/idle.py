"""The idle bench: active DC power with no input, and how quiet the output is after a kick.

Plan (benches/idle_plan.inc): idle_tpa, idle_tpb (window of the DC power average), idle_tlate_a,
idle_tlate_b (late window after the kick), idle_fmin, idle_fmax (band of the output power).
Vectors: time, vout, pdc (total DC supply power, W, instantaneous), vready (the READY output,
VDDL-level), vddl (constant).

Guard: READY must rise through vddl / 2 (its first rising crossing, wake.first_rising_crossing)
before idle_tpa and stay at or above vddl / 2 through [idle_tpa, idle_tpb]; otherwise the macro was
not awake while the DC power was averaged (a d_cosim that failed to load leaves READY low, and the
power-down power would be reported as active DC power), and there is no figure.

    p_dc_mw  = 1000 * mean of pdc over [tpa, tpb]                           (tone.window_mean)
    out_dbm  = 10 log10(P / 1 mW), P the power of vout into 50 ohm from fmin to fmax over the
               late window (uniform resample, Hann window with its power correction, sum of the
               bins in the band: tone.band_power)

If P is exactly zero, out_dbm is printed as OUT_FLOOR_DBM (-200 dBm): a noiseless simulation of a
stable circuit can ring down to numerical zero, which has no logarithm, and the quietest possible
output must not become an error. Only an exact zero does this; any positive power is printed as it is.
"""

from __future__ import annotations

import numpy as np

from .errors import MeasurementError
from .plan import PlanError, require
from .rf import dbm
from .tone import band_power, check_covers, clean_grid, window_mean, window_samples
from .wake import constant_value, first_rising_crossing

__all__ = ["OUT_FLOOR_DBM", "R_LOAD", "check_awake", "idle_figures", "idle_figures_from_plot"]

#: out_dbm printed when the band power is exactly zero (see the module docstring).
OUT_FLOOR_DBM = -200.0
R_LOAD = 50.0


def check_awake(t, vready, vddl, tpa: float, tpb: float) -> float:
    """Time READY first rises through vddl / 2; MeasurementError unless that is before tpa and
    READY stays at or above vddl / 2 through [tpa, tpb] (t a clean grid covering the window)."""
    vddl = constant_value(vddl, "vddl")
    if vddl <= 0:
        raise MeasurementError(f"vddl is {vddl:.6g} V: no logic threshold")
    t_ready = first_rising_crossing(t, vready, vddl / 2)
    if t_ready is None:
        raise MeasurementError("READY never rises through vddl/2: the macro did not wake up, so "
                               "the DC power would be the power-down power")
    if t_ready >= tpa:
        raise MeasurementError(f"READY rises through vddl/2 at {1e9 * t_ready:.6g} ns, not before "
                               f"the DC power window starts (idle_tpa {1e9 * tpa:.6g} ns)")
    _, vr = window_samples(t, vready, tpa, tpb)
    if np.any(vr < vddl / 2):
        raise MeasurementError("READY falls below vddl/2 inside the DC power window: the macro "
                               "did not stay awake")
    return t_ready


def idle_figures(t, vout, pdc, plan: dict[str, float], *, vready, vddl) -> dict[str, float]:
    """p_dc_mw and out_dbm (module docstring) from time, vout, pdc and the idle plan, after the
    READY guard (check_awake) on vready and vddl."""
    tpa, tpb, ta, tb, fmin, fmax = require(plan, "idle_tpa", "idle_tpb", "idle_tlate_a",
                                           "idle_tlate_b", "idle_fmin", "idle_fmax")
    if not (tpb > tpa >= 0 and tb > ta >= 0 and fmax > fmin > 0):
        raise PlanError("idle plan: need 0 <= tpa < tpb, 0 <= tlate_a < tlate_b, 0 < fmin < fmax")
    n = len(t)
    t, idx = clean_grid(t, np.arange(n))
    v = {}
    for name, x in (("vout", vout), ("pdc", pdc), ("vready", vready), ("vddl", vddl)):
        x = np.asarray(x, dtype=float)
        if x.shape != (n,):
            raise MeasurementError(f"{name} has shape {x.shape}; one value per time point "
                                   f"({n}) expected")
        v[name] = x[idx]
    vout, pdc, vready, vddl = v["vout"], v["pdc"], v["vready"], v["vddl"]
    check_covers(t, tpa, tpb, "idle DC power window")
    check_awake(t, vready, vddl, tpa, tpb)
    p_dc = window_mean(t, pdc, tpa, tpb, what="idle DC power window")
    if not p_dc > 0:
        raise MeasurementError(f"mean pdc {p_dc:.6g} W is not positive (sign of pdc?)")
    p_out = band_power(t, vout, ta, tb, fmin, fmax, r=R_LOAD, what="idle late window")
    out_dbm = OUT_FLOOR_DBM if p_out == 0.0 else dbm(p_out)
    return {"p_dc_mw": 1e3 * p_dc, "out_dbm": float(out_dbm)}


def idle_figures_from_plot(plot, plan: dict[str, float]) -> dict[str, float]:
    """idle_figures from a raw plot holding time, vout, pdc, vready and vddl."""
    return idle_figures(plot.vector("time"), plot.vector("vout"), plot.vector("pdc"), plan,
                        vready=plot.vector("vready"), vddl=plot.vector("vddl"))

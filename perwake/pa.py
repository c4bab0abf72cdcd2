"""The pa bench: compression, imbalance, PAE, AM-PM and stress from a stepped-amplitude transient.

Plan (benches/pa_plan.inc): pa_f0, pa_rs, pa_t0 (start of step 1), pa_tstep (length of a step),
pa_tramp (raised-cosine transition at the start of each step), pa_twin (analysis window at the end
of each step), pa_n, pa_lvl1 .. pa_lvl<n> (available source power, dBm, rising; any n >= 2 levels).

Step k (1 .. n) spans [t0 + (k - 1) tstep, t0 + k tstep]. Its window ends at the step's end and
holds the largest whole number of carrier periods N that fits in twin (tone.whole_period_window);
twin must leave the transition out (twin <= tstep - tramp) and hold at least 2 periods.

Per level, from tone phasors (tone.tone_phasor, Hann, whole periods, with its carrier check: a
window whose tone drifts in phase between its halves, a run whose carrier is not pa_f0, gives no
figure; design review D2):
    pavs  = 10 log10(|Vs|^2 / (8 rs) / 1 mW)          available input power, measured EMF
    pout  = 10 log10(|Vout|^2 / (2 * 50) / 1 mW)       into the 50 ohm load
    gain  = pout - pavs                                transducer gain
    pin   = Re(Vin conj((Vs - Vin) / rs)) / 2          delivered into RFIN
    pdc   = time mean of pdc over the window
    pae   = 100 (Pout - Pin) / Pdc
    imbalance of Vgp, Vgn (rf.imbalance), each the power-stage gate's voltage against node 0,
    the board's ground; phase of Vout / Vs (unwrapped across levels)
The measured pavs must agree with the planned level within LEVEL_TOL_DB (else the deck and the
plan disagree, or the window is not where the step is settled).

Figures (rf.compression_point brackets the 1 dB point between levels lo, lo + 1 with weight frac;
a per-level quantity at compression is q[lo] + frac (q[lo+1] - q[lo])):
    op1db_dbm         output power at compression
    imb_amp_db        |signed amplitude imbalance at compression|
    imb_phase_deg     |signed phase error from 180 deg at compression|
    pae_pct           PAE at compression
    am_pm_deg         phase of Vout / Vs at compression minus that of the lowest level (signed)
    vstress_max_v     greatest |st_*| sample over the windows of levels lo and lo + 1
    pmos_vdg_margin_v least vtp - (va - vb) sample over those windows
    imb_amp_worst_db  greatest |amplitude imbalance| over the levels below compression (lo and
                      those before it: pa_lvl1 .. pa_lvl<lo+1>) and the value at compression
                      (rf.worst_abs_up_to; design review W2)
    imb_phase_worst_deg  the same for the phase error
    vstress_<g>_v     for each device group g of STRESS_GROUPS, the greatest |st_*| sample of its
                      devices over the windows of levels lo and lo + 1, as vstress_max_v (W5)
Figures over every level, 1 .. n (pa_lvl<n> the top one), not only up to compression:
    v<k>_<g>_max_v    for each group g and kind k of STRESS_KINDS (vds_, vgs_, vgd_): the greatest
                      |st_<d>_<k>| sample over every level's window, d the devices of g
    vstress_top_v     the greatest of those: greatest |st_*| sample over every level's window
    imb_amp_all_db    greatest |amplitude imbalance| over the levels 1 .. n
    imb_phase_all_deg greatest |phase error from 180 deg| over the levels 1 .. n
    pmos_vdg_margin_all_v  least vtp - (va - vb) sample over every level's window
    pae_top_pct       PAE at the top level n
    pout_top_dbm      output power at the top level
    gain_top_db       transducer gain at the top level (pout - pavs)
Samples between the windows (the transitions) are in none of these.

Stress vectors are named st_<device>_<kind> by the deck (benches/pa.sp: st_m1_ds, st_mp_gd, ...),
each read between the device's own terminals: kind ds (drain-source), gs (gate-source) or gd
(gate-drain). Each device belongs to one group of STRESS_GROUPS, and every device of every group
needs each of the kinds STRESS_KINDS: a missing one would leave that device's stress unread while
its group's figures are printed, so it is an error, as are a vector of no group (a device the
measurement does not know) and a kind other than ds, gs, gd.
"""

from __future__ import annotations

import csv
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .plan import PlanError, require, require_int
from .rf import (available_power_w, compression_point, dbm, delivered_power_w, imbalance,
                 interp_at, load_power_w, pae_pct, worst_abs_up_to)
from .tone import clean_grid, tone_phasor, whole_period_window, window_mean, window_samples

__all__ = ["LEVEL_TOL_DB", "R_LOAD", "PaPlan", "pa_plan", "LevelTable", "analyse_levels",
           "pa_figures", "write_levels_csv", "pa_figures_from_plot", "PA_VECTORS",
           "STRESS_GROUPS", "STRESS_KINDS", "stress_groups", "top_figures",
           "top_figures_from_plot"]

#: Largest allowed difference between a level's measured available power and its planned value.
LEVEL_TOL_DB = 0.25
#: The load at RFOUT.
R_LOAD = 50.0
#: Vectors the pa raw file must hold besides time and the st_* stress vectors.
PA_VECTORS = ("vs", "vin", "vout", "vgp", "vgn", "va", "vb", "pdc", "vtp")
#: Device groups of the stress figures (vstress_<group>_v, v<kind>_<group>_max_v) and the devices
#: of each, as named in the deck's st_<device>_<kind> vectors: the driver's NMOS and PMOS, the
#: power stage's common-source pair M1/M2, its cascodes M3/M4, the gate clamps MCP/MCN and the
#: fast-charge block's CLAMP inverter NCL/PCL (across the die's supply in every state).
STRESS_GROUPS = {"mn": ("mn",), "mp": ("mp",), "m12": ("m1", "m2"), "m34": ("m3", "m4"),
                 "mcl": ("mcp", "mcn"), "icl": ("ncl", "pcl")}
#: Kinds of stress vector each device needs: drain-source, gate-source, gate-drain.
STRESS_KINDS = ("ds", "gs", "gd")
_STRESS_NAME = re.compile(r"^st_([a-z0-9]+)_([a-z]+)$")


def stress_groups(names) -> dict[str, dict[str, list[str]]]:
    """{group: {kind: [st_* names]}} for STRESS_GROUPS and STRESS_KINDS.

    MeasurementError for a name that is not st_<device>_<kind> with a device of some group, for a
    kind not in STRESS_KINDS, and for a device of STRESS_GROUPS that lacks one of the kinds.
    """
    names = list(names)
    device_group = {dev: g for g, devs in STRESS_GROUPS.items() for dev in devs}
    out: dict[str, dict[str, list[str]]] = {g: {k: [] for k in STRESS_KINDS}
                                            for g in STRESS_GROUPS}
    for name in names:
        m = _STRESS_NAME.match(name)
        if not m or m.group(1) not in device_group:
            raise MeasurementError(
                f"stress vector {name!r} is not st_<device>_<kind> with a device of "
                f"{', '.join(d for devs in STRESS_GROUPS.values() for d in devs)}: its group "
                f"(perwake.pa.STRESS_GROUPS) is unknown")
        if m.group(2) not in STRESS_KINDS:
            raise MeasurementError(f"stress vector {name!r} is of kind {m.group(2)!r}, none of "
                                   f"{', '.join(STRESS_KINDS)} (perwake.pa.STRESS_KINDS)")
        out[device_group[m.group(1)]][m.group(2)].append(name)
    missing = [(g, f"st_{dev}_{k}") for g, devs in STRESS_GROUPS.items() for dev in devs
               for k in STRESS_KINDS if f"st_{dev}_{k}" not in names]
    if missing:
        short = sorted({g for g, _ in missing}, key=list(STRESS_GROUPS).index)
        figs = [f for g in short for f in (f"vstress_{g}_v", *(f"v{k}_{g}_max_v"
                                                                for k in STRESS_KINDS))]
        raise MeasurementError(
            f"no stress vector {', '.join(n for _, n in missing)} (every device of "
            f"perwake.pa.STRESS_GROUPS needs st_<device>_ds, _gs and _gd): {', '.join(figs)} "
            f"have no full input")
    return out


@dataclass(frozen=True)
class PaPlan:
    """The pa plan's values, checked (pa_plan)."""

    f0: float
    rs: float
    t0: float
    tstep: float
    tramp: float
    twin: float
    levels_dbm: tuple[float, ...]

    def windows(self) -> list[tuple[float, float, int]]:
        """(t_start, t_stop, N) of each level's analysis window, N whole periods ending at the
        step's end."""
        out = []
        for k in range(1, len(self.levels_dbm) + 1):
            t_end = self.t0 + k * self.tstep
            t_start, n = whole_period_window(t_end, self.twin, self.f0)
            out.append((t_start, t_end, n))
        return out


def pa_plan(plan: dict[str, float]) -> PaPlan:
    """PaPlan from the plan's pa_* values; PlanError if one is missing or they do not fit
    together (levels not rising, window overlapping the transition, fewer than 2 periods)."""
    f0, rs, t0, tstep, tramp, twin = require(plan, "pa_f0", "pa_rs", "pa_t0", "pa_tstep",
                                             "pa_tramp", "pa_twin")
    n = require_int(plan, "pa_n")
    if n < 2:
        raise PlanError(f"pa_n is {n}: at least 2 levels are needed")
    levels = tuple(require(plan, *[f"pa_lvl{k}" for k in range(1, n + 1)]))
    if np.any(np.diff(levels) <= 0):
        raise PlanError(f"pa levels do not rise: {levels}")
    if f0 <= 0 or rs <= 0 or tstep <= 0 or tramp < 0 or twin <= 0 or t0 < 0:
        raise PlanError("pa_f0, pa_rs, pa_tstep, pa_twin must be positive, pa_t0 and pa_tramp "
                        "not negative")
    if twin > tstep - tramp:
        raise PlanError(f"pa_twin ({twin:.4g} s) overlaps the transition: it must be at most "
                        f"pa_tstep - pa_tramp ({tstep - tramp:.4g} s)")
    if twin * f0 < 2:
        raise PlanError(f"pa_twin ({twin:.4g} s) holds fewer than 2 periods at {f0:.4g} Hz")
    return PaPlan(f0=f0, rs=rs, t0=t0, tstep=tstep, tramp=tramp, twin=twin, levels_dbm=levels)


@dataclass
class LevelTable:
    """Per-level results, one array entry per level (see the module docstring)."""

    level_dbm: np.ndarray
    t_start: np.ndarray
    t_stop: np.ndarray
    n_periods: np.ndarray
    pavs_dbm: np.ndarray
    pout_dbm: np.ndarray
    gain_db: np.ndarray
    pin_del_dbm: np.ndarray
    pout_w: np.ndarray
    pin_del_w: np.ndarray
    pdc_w: np.ndarray
    pae_pct: np.ndarray
    imb_amp_db: np.ndarray
    imb_phase_deg: np.ndarray
    phase_out_deg: np.ndarray
    vs: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    vgp: np.ndarray
    vgn: np.ndarray


def analyse_levels(t, v: dict[str, np.ndarray], pp: PaPlan) -> LevelTable:
    """Tone fits and powers per level from time t and vectors v['vs'], 'vin', 'vout', 'vgp',
    'vgn', 'pdc' (module docstring). MeasurementError on a level that disagrees with the plan."""
    rows = []
    for k, (ts, te, n) in enumerate(pp.windows()):
        what = f"pa level {k + 1} window [{ts * 1e9:.3f}, {te * 1e9:.3f}] ns"
        ph = {name: tone_phasor(t, v[name], pp.f0, ts, n, what=f"{what}, {name}")
              for name in ("vs", "vin", "vout", "vgp", "vgn")}
        pavs_w = available_power_w(ph["vs"], pp.rs)
        if pavs_w <= 0:
            raise MeasurementError(f"{what}: no tone on vs")
        pavs = dbm(pavs_w)
        if abs(pavs - pp.levels_dbm[k]) > LEVEL_TOL_DB:
            raise MeasurementError(
                f"{what}: measured available power {pavs:.3f} dBm differs from the plan's "
                f"pa_lvl{k + 1} ({pp.levels_dbm[k]:.3f} dBm) by more than {LEVEL_TOL_DB} dB "
                f"(deck and plan disagree, or the step has not settled)")
        pout_w = load_power_w(ph["vout"], R_LOAD)
        if pout_w <= 0:
            raise MeasurementError(f"{what}: no tone at vout")
        pin_w = float(delivered_power_w(ph["vs"], ph["vin"], pp.rs))
        pdc_w = window_mean(t, v["pdc"], ts, te, what=f"{what}, pdc")
        amp, phase = imbalance(ph["vgp"], ph["vgn"])
        rows.append(dict(level_dbm=pp.levels_dbm[k], t_start=ts, t_stop=te, n_periods=n,
                         pavs_dbm=pavs, pout_dbm=dbm(pout_w), gain_db=dbm(pout_w) - pavs,
                         pin_del_dbm=dbm(pin_w) if pin_w > 0 else -np.inf,
                         pout_w=pout_w, pin_del_w=pin_w, pdc_w=pdc_w,
                         pae_pct=pae_pct(pout_w, pin_w, pdc_w), imb_amp_db=float(amp),
                         imb_phase_deg=float(phase),
                         phase_out_deg=float(np.degrees(np.angle(ph["vout"] / ph["vs"]))),
                         **ph))
    cols = {f.name: np.array([r[f.name] for r in rows]) for f in fields(LevelTable)}
    cols["phase_out_deg"] = np.degrees(np.unwrap(np.radians(cols["phase_out_deg"])))
    return LevelTable(**cols)


def _peaks(t, stress: dict[str, np.ndarray], windows) -> dict[str, float]:
    """{name: greatest |sample| of the vector over the windows [(a, b), ...]}."""
    return {name: max(float(np.max(np.abs(window_samples(t, x, a, b)[1]))) for a, b in windows)
            for name, x in stress.items()}


def _least(t, x, windows) -> float:
    """Least sample of x over the windows [(a, b), ...]."""
    return min(float(np.min(window_samples(t, x, a, b)[1])) for a, b in windows)


def _worst_abs(values, what: str) -> float:
    """Greatest |q| over all levels; MeasurementError if a value is not finite."""
    q = np.asarray(values, dtype=float)
    if q.size == 0 or not np.all(np.isfinite(q)):
        raise MeasurementError(f"{what}: a level's value is not finite: {q}")
    return float(np.max(np.abs(q)))


def pa_figures(table: LevelTable, t, va, vb, vtp, stress: dict[str, np.ndarray]) -> dict[str, float]:
    """The pa figures from the level table and the sample vectors over the windows (module
    docstring). MeasurementError if compression is not bracketed, or a st_* vector is missing,
    of no group or of no kind (stress_groups)."""
    cp = compression_point(table.pavs_dbm, table.gain_db)
    if not stress:
        raise MeasurementError("no st_* stress vectors in the raw file: vstress_max_v has no input")
    groups = stress_groups(stress)
    amp = interp_at(table.imb_amp_db, cp)
    phase = interp_at(table.imb_phase_deg, cp)
    bracket = [(table.t_start[i], table.t_stop[i]) for i in (cp.lo, cp.lo + 1)]
    every = list(zip(table.t_start, table.t_stop))
    peak = _peaks(t, stress, bracket)
    peak_all = _peaks(t, stress, every)
    vdg_margin = np.asarray(vtp) - (np.asarray(va) - np.asarray(vb))
    return {
        "op1db_dbm": cp.pout_dbm,
        "imb_amp_db": abs(amp),
        "imb_phase_deg": abs(phase),
        "pae_pct": interp_at(table.pae_pct, cp),
        "am_pm_deg": interp_at(table.phase_out_deg, cp) - float(table.phase_out_deg[0]),
        "vstress_max_v": max(peak.values()),
        "pmos_vdg_margin_v": _least(t, vdg_margin, bracket),
        "imb_amp_worst_db": worst_abs_up_to(table.imb_amp_db, cp),
        "imb_phase_worst_deg": worst_abs_up_to(table.imb_phase_deg, cp),
        **{f"vstress_{g}_v": max(peak[n] for names in kinds.values() for n in names)
           for g, kinds in groups.items()},
        **{f"v{k}_{g}_max_v": max(peak_all[n] for n in names)
           for g, kinds in groups.items() for k, names in kinds.items()},
        "vstress_top_v": max(peak_all.values()),
        "imb_amp_all_db": _worst_abs(table.imb_amp_db, "imb_amp_all_db"),
        "imb_phase_all_deg": _worst_abs(table.imb_phase_deg, "imb_phase_all_deg"),
        "pmos_vdg_margin_all_v": _least(t, vdg_margin, every),
        "pae_top_pct": float(table.pae_pct[-1]),
        "pout_top_dbm": float(table.pout_dbm[-1]),
        "gain_top_db": float(table.gain_db[-1]),
    }


def top_figures(table: LevelTable, t, stress: dict[str, np.ndarray]) -> dict[str, float]:
    """The top bench's figures (benches/top.sp): over the window of the plan's last level alone,
    vstress_max_v, the greatest |st_*| sample, and v<kind>_<group>_max_v, each device group's
    greatest |st_<device>_<kind>| sample; pout_dbm, the output power at that level. No compression
    point is read (the run holds the top of the range only). MeasurementError on missing, unknown
    or incomplete stress vectors (stress_groups)."""
    if not stress:
        raise MeasurementError("no st_* stress vectors in the raw file: vstress_max_v has no input")
    groups = stress_groups(stress)
    peak = _peaks(t, stress, [(table.t_start[-1], table.t_stop[-1])])
    return {
        "vstress_max_v": max(peak.values()),
        "pout_dbm": float(table.pout_dbm[-1]),
        **{f"v{k}_{g}_max_v": max(peak[n] for n in names)
           for g, kinds in groups.items() for k, names in kinds.items()},
    }


def _plot_vectors(plot):
    """(t, PA_VECTORS, st_* vectors) of a pa raw plot on one clean time grid."""
    t_raw = plot.vector("time")
    vec = {name: plot.vector(name) for name in PA_VECTORS}
    stress_names = sorted({b for b in plot.base_names() if b.startswith("st_")})
    stress_raw = {name: plot.vector(name) for name in stress_names}
    # one grid for all vectors: drop repeated time points once
    t, idx = clean_grid(t_raw, np.arange(t_raw.size))
    return t, {k: x[idx] for k, x in vec.items()}, {k: x[idx] for k, x in stress_raw.items()}


def top_figures_from_plot(plot, plan: dict[str, float]) -> dict[str, float]:
    """top figures from a raw plot of the pa deck and the top plan (a pa plan of at least two
    levels; every level is fitted and checked against the plan as in the pa bench)."""
    pp = pa_plan(plan)
    t, vec, stress = _plot_vectors(plot)
    return top_figures(analyse_levels(t, vec, pp), t, stress)


def write_levels_csv(path: str | Path, table: LevelTable) -> None:
    """Write the per-level table (real columns, and magnitude / phase in degrees of each phasor)."""
    names = [f.name for f in fields(LevelTable)]
    header, cols = [], []
    for name in names:
        col = getattr(table, name)
        if np.iscomplexobj(col):
            header += [f"{name}_mag", f"{name}_deg"]
            cols += [np.abs(col), np.degrees(np.angle(col))]
        else:
            header.append(name)
            cols.append(col)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        for i in range(len(table.level_dbm)):
            w.writerow([f"{c[i]:.9g}" for c in cols])


def pa_figures_from_plot(plot, plan: dict[str, float],
                         levels_csv: str | Path | None = None) -> dict[str, float]:
    """pa figures from a raw plot and the pa plan; writes the level table to levels_csv if given."""
    pp = pa_plan(plan)
    t, vec, stress = _plot_vectors(plot)
    table = analyse_levels(t, vec, pp)
    if levels_csv is not None:
        write_levels_csv(levels_csv, table)
    return pa_figures(table, t, vec["va"], vec["vb"], vec["vtp"], stress)

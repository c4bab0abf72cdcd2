"""The pa bench on a synthetic stepped-amplitude run (conftest.make_pa: a Rapp amplifier with known
compression, AM-PM, gate imbalance, supply power and stress), through the raw file and plan.

Two kinds of expected value:
  analytic   the true 1 dB point of the model (the measurement interpolates between levels, so it
             differs by the curvature of the gain between the two bracketing levels: 0.03 dB)
  per level  the model's exact value at each planned level, interpolated by hand here the way the
             issue asks (gain linear in input dB between the bracketing levels); this checks the
             whole chain of tone fits, powers and interpolation to a tight tolerance.
"""

import csv
from pathlib import Path

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.pa import (LEVEL_TOL_DB, PA_VECTORS, STRESS_GROUPS, STRESS_KINDS,
                        pa_figures_from_plot, pa_plan, top_figures_from_plot)
from perwake.plan import PlanError, read_plan
from perwake.raw import RawError, read_plot, write_raw
from perwake.rf import emf_amplitude

from conftest import PA_GROUPS, PA_KINDS, PA_STRESS, Rapp, make_pa

LEVELS = (-24, -12, -8, -6, -5, -4, -3, -1)


def per_level_expectation(levels=LEVELS, imb_amp_db=0.5, imb_amp_slope=0.1, imb_phase_deg=5.0,
                          imb_phase_slope=1.0, zin=100.0, pdc0=0.030, pdc_beta=0.8):
    """The model's figures at each level, and their hand interpolation at the first level whose
    gain is 1 dB below the lowest level's (same model and parameters as conftest.make_pa)."""
    amp, rs = Rapp(), 50.0
    lv = np.asarray(levels, dtype=float)
    div = zin / (rs + zin)
    e = emf_amplitude(lv, rs)
    a = div * e
    aout = amp.out_amp(a)
    pout_w = aout ** 2 / 100.0
    gain = 10 * np.log10(pout_w / 1e-3) - lv
    pin_w = a ** 2 / (2 * zin)
    pae = 100 * (pout_w - pin_w) / (pdc0 + pdc_beta * pout_w)
    ampm = amp.ampm_deg(a) - amp.ampm_deg(a[0])
    # analytic compression EMF (as in make_pa) and the imbalance laws around it
    x_c = amp.x_at_drop(amp.comp(amp.x(a[0])))
    e_c = x_c * amp.vsat / amp.g / div
    dlev = 20 * np.log10(e / e_c)
    imb_a = imb_amp_db + imb_amp_slope * dlev
    imb_p = imb_phase_deg + imb_phase_slope * dlev
    # hand interpolation
    target = gain[0] - 1.0
    k = next(i for i in range(1, lv.size) if gain[i] <= target)
    frac = (gain[k - 1] - target) / (gain[k - 1] - gain[k])

    def at(q):
        return q[k - 1] + frac * (q[k] - q[k - 1])

    pin_c = at(lv)
    # worst over the levels up to compression: levels 0 .. k-1 and the value at compression
    # (level k lies above compression and is left out)
    return dict(lo=k - 1, frac=frac, op1db_dbm=pin_c + target, imb_amp_db=abs(at(imb_a)),
                imb_phase_deg=abs(at(imb_p)), pae_pct=at(pae), am_pm_deg=at(ampm),
                imb_amp_worst_db=max(np.max(np.abs(imb_a[:k])), abs(at(imb_a))),
                imb_phase_worst_deg=max(np.max(np.abs(imb_p[:k])), abs(at(imb_p))),
                imb_amp_levels=imb_a, imb_phase_levels=imb_p,
                imb_amp_all_db=float(np.max(np.abs(imb_a))),
                imb_phase_all_deg=float(np.max(np.abs(imb_p))),
                pae_top_pct=float(pae[-1]), pout_top_dbm=float(10 * np.log10(pout_w[-1] / 1e-3)),
                gain_top_db=float(gain[-1]), gain_levels=gain)


def figures_of(run_dir, plan_path, **kw):
    return pa_figures_from_plot(read_plot(run_dir / "pa.raw", scale="time"), read_plan(plan_path),
                                **kw)


@pytest.fixture(scope="module")
def pa_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("pa")
    plan_path, expect = make_pa(d)
    figs = figures_of(d, plan_path, levels_csv=d / "pa_levels.csv")
    return d, plan_path, expect, figs


def test_pa_against_the_analytic_model(pa_run):
    """True 1 dB point of the model: op1db 9.419 dBm, PAE 22.71 %, AM-PM 4.256 deg; the
    interpolation between levels -5 and -4 dBm gives them within 0.03 dB, 0.1 %, 0.02 deg."""
    _, _, expect, figs = pa_run
    assert expect["hi"] == 5                       # bracketed by levels 5 and 6 (-5, -4 dBm)
    assert figs["op1db_dbm"] == pytest.approx(expect["op1db_dbm"], abs=0.03)
    assert figs["pae_pct"] == pytest.approx(expect["pae_pct"], abs=0.1)
    assert figs["am_pm_deg"] == pytest.approx(expect["am_pm_deg"], abs=0.02)
    assert figs["imb_amp_db"] == pytest.approx(0.5, abs=0.005)
    assert figs["imb_phase_deg"] == pytest.approx(5.0, abs=0.05)


def test_pa_against_the_hand_interpolation(pa_run):
    """The same figures from the model's exact per-level values, interpolated by hand: the tone
    fits and powers on the non-uniform grid are good to 0.002 dB, 0.01 %, 0.002 deg."""
    _, _, _, figs = pa_run
    h = per_level_expectation()
    assert h["lo"] == 4
    assert figs["op1db_dbm"] == pytest.approx(h["op1db_dbm"], abs=2e-3)
    assert figs["pae_pct"] == pytest.approx(h["pae_pct"], abs=0.01)
    assert figs["am_pm_deg"] == pytest.approx(h["am_pm_deg"], abs=2e-3)
    assert figs["imb_amp_db"] == pytest.approx(h["imb_amp_db"], abs=1e-3)
    assert figs["imb_phase_deg"] == pytest.approx(h["imb_phase_deg"], abs=2e-3)


def test_pa_stress_and_pmos_margin(pa_run):
    """Stress peaks over the windows of the two bracketing levels only: st_m3_ds = 5 V during the
    last step is outside them. The greatest |offset| + |amplitude| r of conftest.PA_STRESS
    (st_m4_ds: 2.5 + 0.8 r) with r = A_out(level 6) / A_out,c; margin 0.45 - (0.1 + 0.2 a6 / a_c).
    """
    _, _, expect, figs = pa_run
    assert figs["vstress_max_v"] == pytest.approx(expect["vstress_max_v"], abs=2e-3)
    assert figs["vstress_max_v"] < 5.0
    assert figs["pmos_vdg_margin_v"] == pytest.approx(expect["pmos_vdg_margin_v"], abs=2e-3)


def test_pa_levels_csv(pa_run):
    d, _, _, _ = pa_run
    with open(d / "pa_levels.csv", newline="") as fh:
        rows = list(csv.DictReader(fh))
    assert len(rows) == len(LEVELS)
    assert [float(r["level_dbm"]) for r in rows] == [float(x) for x in LEVELS]
    for r, lv in zip(rows, LEVELS):
        assert float(r["pavs_dbm"]) == pytest.approx(lv, abs=0.01)
        assert float(r["vs_mag"]) == pytest.approx(emf_amplitude(lv), rel=1e-3)
        assert float(r["t_stop"]) > float(r["t_start"]) and int(r["n_periods"]) == 29
    gain = [float(r["gain_db"]) for r in rows]
    assert gain[0] - gain[4] < 1.0 <= gain[0] - gain[5]


@pytest.mark.parametrize("amp_db, phase_deg", [(0.5, 5.0), (-0.5, 5.0), (0.5, -5.0),
                                               (-0.5, -5.0), (-0.8, -6.5)])
def test_pa_unequal_arms_both_orders(tmp_path, amp_db, phase_deg):
    """Either gate larger, either gate leading: the figures are the magnitudes at compression."""
    plan_path, _ = make_pa(tmp_path, imb_amp_db=amp_db, imb_phase_deg=phase_deg)
    figs = figures_of(tmp_path, plan_path)
    h = per_level_expectation(imb_amp_db=amp_db, imb_phase_deg=phase_deg)
    assert figs["imb_amp_db"] == pytest.approx(h["imb_amp_db"], abs=1e-3)
    assert figs["imb_phase_deg"] == pytest.approx(h["imb_phase_deg"], abs=2e-3)
    assert figs["imb_amp_db"] == pytest.approx(abs(amp_db), abs=0.005)
    assert figs["imb_phase_deg"] == pytest.approx(abs(phase_deg), abs=0.05)


def test_pa_ascii_raw(tmp_path):
    plan_path, _ = make_pa(tmp_path, binary=False)
    figs = figures_of(tmp_path, plan_path)
    assert figs["op1db_dbm"] == pytest.approx(per_level_expectation()["op1db_dbm"], abs=2e-3)


def test_pa_other_levels_and_input(tmp_path):
    """Other level set (compression bracketed by -3 and -1 dBm) and a 50 ohm (matched) input.
    With 2 dB between the bracketing levels the interpolated point lies 0.13 dB below the model's
    true one; the hand interpolation still agrees to 0.002 dB."""
    levels = (-20, -10, -7, -5, -3, -1)
    plan_path, expect = make_pa(tmp_path, levels=levels, zin=50.0)
    figs = figures_of(tmp_path, plan_path)
    h = per_level_expectation(levels=levels, zin=50.0)
    assert h["lo"] == 4
    assert figs["op1db_dbm"] == pytest.approx(h["op1db_dbm"], abs=2e-3)
    assert figs["pae_pct"] == pytest.approx(h["pae_pct"], abs=0.01)
    assert figs["am_pm_deg"] == pytest.approx(h["am_pm_deg"], abs=2e-3)
    assert figs["op1db_dbm"] == pytest.approx(expect["op1db_dbm"] - 0.133, abs=0.01)


def test_pa_not_bracketed_gives_no_figure(tmp_path):
    """Levels that stop before the gain has fallen 1 dB: no figure, never an extrapolation."""
    plan_path, expect = make_pa(tmp_path, levels=(-24, -12, -8, -6))
    assert expect["hi"] is None
    with pytest.raises(MeasurementError, match="not bracketed"):
        figures_of(tmp_path, plan_path)


def test_pa_plan_disagrees_with_the_run(tmp_path):
    """A planned level 0.5 dB off what the source gives (more than LEVEL_TOL_DB)."""
    plan_path, _ = make_pa(tmp_path)
    text = plan_path.read_text().replace(".param pa_lvl3=-8", ".param pa_lvl3=-7.5")
    plan_path.write_text(text)
    assert 0.5 > LEVEL_TOL_DB
    with pytest.raises(MeasurementError, match="pa_lvl3"):
        figures_of(tmp_path, plan_path)


def test_pa_window_at_the_wrong_place(tmp_path):
    """Steps planned 5 ns later than the run has them: the windows straddle the next step."""
    plan_path, _ = make_pa(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("pa_t0=10n", "pa_t0=15n"))
    with pytest.raises(MeasurementError):
        figures_of(tmp_path, plan_path)


def rewrite(run_dir, change):
    """Read run_dir/pa.raw, let change(names, types, data) edit it, write it back."""
    p = read_plot(run_dir / "pa.raw")
    names, types, data = list(p.names), list(p.types), p.data.copy()
    names, types, data = change(names, types, data)
    write_raw(run_dir / "pa.raw", names, types, data)


def test_pa_negative_supply_power(tmp_path):
    """pdc with the wrong sign (current into the supply counted positive): no PAE."""
    plan_path, _ = make_pa(tmp_path)

    def flip(names, types, data):
        data[names.index("pdc")] *= -1
        return names, types, data
    rewrite(tmp_path, flip)
    with pytest.raises(MeasurementError, match="sign of pdc"):
        figures_of(tmp_path, plan_path)


@pytest.mark.parametrize("drop", ["v(vgn)", "vtp", "pdc", "v(vs)"])
def test_pa_missing_vector(tmp_path, drop):
    plan_path, _ = make_pa(tmp_path)

    def remove(names, types, data):
        i = names.index(drop)
        return names[:i] + names[i + 1:], types[:i] + types[i + 1:], np.delete(data, i, axis=0)
    rewrite(tmp_path, remove)
    with pytest.raises(RawError, match="no vector"):
        figures_of(tmp_path, plan_path)


def test_pa_no_stress_vectors(tmp_path):
    plan_path, _ = make_pa(tmp_path)

    def remove(names, types, data):
        keep = [i for i, n in enumerate(names) if not n.startswith("st_")]
        return [names[i] for i in keep], [types[i] for i in keep], data[keep]
    rewrite(tmp_path, remove)
    with pytest.raises(MeasurementError, match="st_"):
        figures_of(tmp_path, plan_path)


def test_pa_vectors_list():
    assert PA_VECTORS == ("vs", "vin", "vout", "vgp", "vgn", "va", "vb", "pdc", "vtp")


BASE_PLAN = {"pa_f0": 2.44e9, "pa_rs": 50.0, "pa_t0": 10e-9, "pa_tstep": 20e-9,
             "pa_tramp": 5e-9, "pa_twin": 12e-9, "pa_n": 3.0, "pa_lvl1": -20.0, "pa_lvl2": -10.0,
             "pa_lvl3": -5.0}


def test_pa_plan_windows():
    """Level k's window: the largest whole number of periods within twin, ending at t0 + k tstep
    (12 ns holds 29 periods of 2.44 GHz)."""
    pp = pa_plan(BASE_PLAN)
    wins = pp.windows()
    assert [n for _, _, n in wins] == [29, 29, 29]
    for k, (ts, te, n) in enumerate(wins, start=1):
        assert te == pytest.approx(10e-9 + k * 20e-9, abs=1e-18)
        assert te - ts == pytest.approx(29 / 2.44e9, rel=1e-12)
        assert ts >= 10e-9 + (k - 1) * 20e-9 + 5e-9          # after the transition


@pytest.mark.parametrize("change, match", [
    ({"pa_n": 1.0}, "at least 2"),
    ({"pa_n": 2.5}, "whole number"),
    ({"pa_n": 4.0}, "pa_lvl4"),
    ({"pa_lvl2": -25.0}, "do not rise"),
    ({"pa_twin": 16e-9}, "overlaps the transition"),
    ({"pa_twin": 0.5e-9}, "fewer than 2 periods"),
    ({"pa_f0": -1.0}, "positive"),
])
def test_pa_plan_refusals(change, match):
    plan = dict(BASE_PLAN)
    plan.update(change)
    with pytest.raises(PlanError, match=match):
        pa_plan(plan)
    plan = dict(BASE_PLAN)
    del plan["pa_tramp"]
    with pytest.raises(PlanError, match="pa_tramp"):
        pa_plan(plan)


# ------------------------------------------------ worst imbalance up to compression (W2)
@pytest.mark.parametrize("amp_db, amp_slope, phase_deg, phase_slope, worst_at", [
    (0.5, 0.1, 5.0, 1.0, "lowest"),           # both cross zero: worst at -24 dBm, other sign
    (-0.5, -0.1, -5.0, -1.0, "lowest"),
    (2.0, 0.15, 8.0, 0.6, "compression"),     # growing with level: worst at compression
    (-2.0, -0.15, -8.0, -0.6, "compression"),
    (2.0, 0.15, -8.0, -0.6, "compression"),
])
def test_pa_worst_imbalance_up_to_compression(tmp_path, amp_db, amp_slope, phase_deg,
                                             phase_slope, worst_at):
    """imb_amp_worst_db and imb_phase_worst_deg: the greatest |imbalance| over levels 1 .. lo and
    the value interpolated at compression, either at the lowest level or at compression, of either
    sign. The level above compression (lo + 1, larger still in the growing cases) is left out."""
    plan_path, _ = make_pa(tmp_path, imb_amp_db=amp_db, imb_amp_slope=amp_slope,
                           imb_phase_deg=phase_deg, imb_phase_slope=phase_slope)
    figs = figures_of(tmp_path, plan_path)
    h = per_level_expectation(imb_amp_db=amp_db, imb_amp_slope=amp_slope, imb_phase_deg=phase_deg,
                              imb_phase_slope=phase_slope)
    assert figs["imb_amp_worst_db"] == pytest.approx(h["imb_amp_worst_db"], abs=2e-3)
    assert figs["imb_phase_worst_deg"] == pytest.approx(h["imb_phase_worst_deg"], abs=5e-3)
    lo = h["lo"]
    a, p = h["imb_amp_levels"], h["imb_phase_levels"]
    if worst_at == "lowest":
        assert figs["imb_amp_worst_db"] == pytest.approx(abs(a[0]), abs=2e-3)
        assert figs["imb_phase_worst_deg"] == pytest.approx(abs(p[0]), abs=5e-3)
        assert abs(a[0]) > figs["imb_amp_db"] + 0.5 and np.sign(a[0]) != np.sign(amp_db)
    else:
        assert figs["imb_amp_worst_db"] == pytest.approx(figs["imb_amp_db"], abs=1e-9)
        assert figs["imb_phase_worst_deg"] == pytest.approx(figs["imb_phase_deg"], abs=1e-9)
        assert figs["imb_amp_db"] == pytest.approx(abs(amp_db), abs=0.005)
        # the level above compression would read larger: it is not part of the figure
        assert abs(a[lo + 1]) > figs["imb_amp_worst_db"] + 0.01
        assert abs(p[lo + 1]) > figs["imb_phase_worst_deg"] + 0.04
        assert abs(a[0]) < abs(amp_db) - 0.5 and abs(p[0]) < abs(phase_deg) - 0.5


# ------------------------------------------------------------- stress per device group (W5)
def test_pa_stress_per_device_group(pa_run):
    """One figure per group (mn, mp, m12, m34), each its greatest |st_*| sample over the two
    bracketing levels; vstress_max_v is the greatest of them."""
    _, _, expect, figs = pa_run
    for group in PA_GROUPS:
        assert figs[f"vstress_{group}_v"] == pytest.approx(expect["vstress"][group], abs=2e-3)
    assert expect["vstress"]["m34"] > expect["vstress"]["m12"] + 0.05     # 2.5 + 0.8 r, 2 + 1.2 r
    assert figs["vstress_max_v"] == pytest.approx(max(figs[f"vstress_{g}_v"] for g in PA_GROUPS),
                                                  abs=1e-12)
    assert figs["vstress_m34_v"] < 5.0                   # st_m3_ds's last step is not counted


@pytest.mark.parametrize("m1, m2, m4", [
    ((2.0, 1.2, 0.0), (-1.0, -1.5, 1.0), (2.5, 0.8, 0.4)),     # m1 over m2; m34 over m12
    ((1.0, 1.0, 0.0), (-2.0, -1.5, 1.0), (2.5, 0.4, 0.4)),     # m2 over m1; m12 over m34
])
def test_pa_stress_groups_both_orders(tmp_path, m1, m2, m4):
    """Within a group the worst device wins whichever it is, and groups do not trade values."""
    stress = dict(PA_STRESS, st_m1_ds=m1, st_m2_gd=m2, st_m4_ds=m4)
    plan_path, expect = make_pa(tmp_path, stress=stress)
    figs = figures_of(tmp_path, plan_path)
    for group in PA_GROUPS:
        assert figs[f"vstress_{group}_v"] == pytest.approx(expect["vstress"][group], abs=2e-3)
    assert figs["vstress_max_v"] == pytest.approx(expect["vstress_max_v"], abs=2e-3)


def test_pa_stress_group_without_vectors(tmp_path):
    """A group with no st_* vector has no figure: an error, never a zero."""
    plan_path, _ = make_pa(tmp_path)

    def remove(names, types, data):
        keep = [i for i, n in enumerate(names) if not n.startswith("st_mp_")]
        return [names[i] for i in keep], [types[i] for i in keep], data[keep]
    rewrite(tmp_path, remove)
    with pytest.raises(MeasurementError, match="vstress_mp_v"):
        figures_of(tmp_path, plan_path)


@pytest.mark.parametrize("name", ["st_m9_ds", "st_mnx_ds", "st_m12_ds", "st_mn"])
def test_pa_stress_vector_of_no_group(tmp_path, name):
    """An st_* vector whose device is in no group (or whose name has no device) is refused."""
    plan_path, _ = make_pa(tmp_path)

    def add(names, types, data):
        return names + [name], types + ["notype"], np.vstack([data, data[names.index("st_m1_ds")]])
    rewrite(tmp_path, add)
    with pytest.raises(MeasurementError, match=name):
        figures_of(tmp_path, plan_path)


# ------------------------------------------------------ figures over every level (8-level plan)
#: The eight levels the pa plan steps through (pa_n = 8, up to 0 dBm available).
PLAN_LEVELS = (-20, -12, -10, -8, -6, -4, -2, 0)


def test_pa_stress_groups_and_kinds_of_the_deck():
    """The deck's stress vectors: 10 devices in 6 groups, each with ds, gs and gd (30 vectors, as
    conftest's synthetic run writes them)."""
    assert STRESS_GROUPS == PA_GROUPS
    assert STRESS_KINDS == PA_KINDS == ("ds", "gs", "gd")
    assert sorted(f"st_{d}_{k}" for devs in PA_GROUPS.values() for d in devs for k in PA_KINDS) \
        == sorted(set(PA_STRESS) | {"st_m3_ds"})


@pytest.mark.parametrize("levels", [PLAN_LEVELS, LEVELS,
                                    (-24, -16, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0)],
                         ids=["plan8", "default8", "twelve"])
def test_pa_top_and_all_level_figures(tmp_path, levels):
    """Eight levels up to 0 dBm (the plan), or twelve: nothing assumes six. The top figures are
    the model's values at the last level; the all-level figures read every level's window, so
    st_m3_ds's 5 V in the last step is in vds_m34_max_v and vstress_top_v (and in no figure read
    over the bracketing levels), and each stress vector's peak is that of the top level."""
    plan_path, expect = make_pa(tmp_path, levels=levels)
    figs = figures_of(tmp_path, plan_path)
    h = per_level_expectation(levels=levels)
    assert figs["pae_top_pct"] == pytest.approx(h["pae_top_pct"], abs=0.01)
    assert figs["pout_top_dbm"] == pytest.approx(h["pout_top_dbm"], abs=2e-3)
    assert figs["gain_top_db"] == pytest.approx(h["gain_top_db"], abs=2e-3)
    assert figs["gain_top_db"] == pytest.approx(figs["pout_top_dbm"] - levels[-1], abs=0.01)
    # the top level lies past compression: its gain is more than 1 dB down, its output higher
    assert figs["gain_top_db"] < h["gain_levels"][0] - 1.0
    assert figs["pout_top_dbm"] > figs["op1db_dbm"] + 0.5
    for g in PA_GROUPS:
        for k in PA_KINDS:
            assert figs[f"v{k}_{g}_max_v"] == pytest.approx(expect[f"v{k}_{g}_max_v"], abs=2e-3)
    assert figs["vds_m34_max_v"] == pytest.approx(5.0, abs=1e-12)
    assert figs["vstress_top_v"] == pytest.approx(5.0, abs=1e-12)
    assert figs["vstress_max_v"] < 5.0 and figs["vstress_m34_v"] < 5.0
    # every per-kind figure over every level is at least the bracket's figure of its group
    for g in PA_GROUPS:
        assert max(figs[f"v{k}_{g}_max_v"] for k in PA_KINDS) >= figs[f"vstress_{g}_v"] - 1e-12
    assert figs["pmos_vdg_margin_all_v"] == pytest.approx(expect["pmos_vdg_margin_all_v"],
                                                          abs=2e-3)
    assert figs["imb_amp_all_db"] == pytest.approx(h["imb_amp_all_db"], abs=2e-3)
    assert figs["imb_phase_all_deg"] == pytest.approx(h["imb_phase_all_deg"], abs=5e-3)


def test_pa_top_figures_by_hand(tmp_path):
    """The plan's top level, 0 dBm available, through conftest's model by hand: EMF
    sqrt(8 * 50 ohm * 1 mW) = 0.63246 V, vin = 2/3 of it (100 ohm input) = 0.42164 V, x = 4 vin /
    1.2 V = 1.40546, c = (1 + x^4)^(-1/4) = 0.67206, vout = 4 vin c = 1.13347 V: 12.847 mW =
    11.088 dBm out, 11.088 dB gain; Pin = vin^2 / 200 ohm = 0.889 mW, Pdc = 30 mW + 0.8 Pout
    = 40.28 mW, PAE = 100 (12.847 - 0.889) / 40.28 = 29.69 %."""
    plan_path, _ = make_pa(tmp_path, levels=PLAN_LEVELS)
    figs = figures_of(tmp_path, plan_path)
    assert per_level_expectation(levels=PLAN_LEVELS)["lo"] == 4       # between -6 and -4 dBm
    assert figs["pout_top_dbm"] == pytest.approx(11.088, abs=2e-3)
    assert figs["gain_top_db"] == pytest.approx(11.088, abs=2e-3)
    assert figs["pae_top_pct"] == pytest.approx(29.69, abs=0.01)


@pytest.mark.parametrize("amp_db, amp_slope, phase_deg, phase_slope, worst_at", [
    (0.5, 0.1, 5.0, 1.0, "lowest"),           # both cross zero: worst at -24 dBm, other sign
    (-0.5, -0.1, -5.0, -1.0, "lowest"),
    (2.0, 0.15, 8.0, 0.6, "top"),             # growing with level: worst at the top level
    (-2.0, -0.15, -8.0, -0.6, "top"),
    (2.0, 0.15, -8.0, -0.6, "top"),
])
def test_pa_imbalance_over_every_level(tmp_path, amp_db, amp_slope, phase_deg, phase_slope,
                                       worst_at):
    """imb_amp_all_db, imb_phase_all_deg: the greatest |imbalance| over levels 1 .. n, at the
    lowest level or at the top one, of either sign. At the top it exceeds imb_*_worst_db, which
    stops at compression; at the lowest level the two agree."""
    plan_path, _ = make_pa(tmp_path, imb_amp_db=amp_db, imb_amp_slope=amp_slope,
                           imb_phase_deg=phase_deg, imb_phase_slope=phase_slope)
    figs = figures_of(tmp_path, plan_path)
    h = per_level_expectation(imb_amp_db=amp_db, imb_amp_slope=amp_slope, imb_phase_deg=phase_deg,
                              imb_phase_slope=phase_slope)
    a, p = h["imb_amp_levels"], h["imb_phase_levels"]
    assert figs["imb_amp_all_db"] == pytest.approx(h["imb_amp_all_db"], abs=2e-3)
    assert figs["imb_phase_all_deg"] == pytest.approx(h["imb_phase_all_deg"], abs=5e-3)
    if worst_at == "lowest":
        assert figs["imb_amp_all_db"] == pytest.approx(abs(a[0]), abs=2e-3)
        assert figs["imb_phase_all_deg"] == pytest.approx(abs(p[0]), abs=5e-3)
        assert figs["imb_amp_all_db"] == pytest.approx(figs["imb_amp_worst_db"], abs=1e-9)
        assert abs(a[0]) > abs(a[-1]) + 0.5
    else:
        assert figs["imb_amp_all_db"] == pytest.approx(abs(a[-1]), abs=2e-3)
        assert figs["imb_phase_all_deg"] == pytest.approx(abs(p[-1]), abs=5e-3)
        # the top level (-1 dBm) lies 3.1 dB above compression (-4.12 dBm): 0.47 dB, 1.9 deg more
        assert figs["imb_amp_all_db"] > figs["imb_amp_worst_db"] + 0.3
        assert figs["imb_phase_all_deg"] > figs["imb_phase_worst_deg"] + 1.5
        assert abs(a[-1]) > abs(a[0]) + 0.5


@pytest.mark.parametrize("vtp_levels, least_at", [
    (None, 7),                                                 # 0.45 V: least at the top level
    ((0.45, 0.20, 0.45, 0.45, 0.45, 0.45, 0.45, 0.45), 1),     # a dip at level 2 (-12 dBm)
])
def test_pmos_margin_over_every_level(tmp_path, vtp_levels, least_at):
    """pmos_vdg_margin_all_v: least vtp - (va - vb) over every level's window, where
    va - vb = 0.1 + 0.2 (a_k / a_c) cos(w t) (conftest.make_pa): at the top level (-1 dBm, where it
    swings most) or at level 2 (vtp dipping to 0.2 V there), while pmos_vdg_margin_v keeps the
    bracketing levels' 0.45 - 0.1 - 0.2 a_hi / a_c either way."""
    plan_path, expect = make_pa(tmp_path, vtp_levels=vtp_levels)
    figs = figures_of(tmp_path, plan_path)
    a_k = (100 / 150) * emf_amplitude(LEVELS[least_at])           # vin amplitude at that level
    vtp = 0.45 if vtp_levels is None else vtp_levels[least_at]
    assert figs["pmos_vdg_margin_all_v"] == pytest.approx(vtp - 0.1 - 0.2 * a_k / expect["a_c"],
                                                          abs=2e-3)
    assert figs["pmos_vdg_margin_all_v"] == pytest.approx(expect["pmos_vdg_margin_all_v"],
                                                          abs=2e-3)
    assert figs["pmos_vdg_margin_v"] == pytest.approx(expect["pmos_vdg_margin_v"], abs=2e-3)
    assert figs["pmos_vdg_margin_all_v"] < figs["pmos_vdg_margin_v"] - 0.02


@pytest.mark.parametrize("change, winner", [
    ({}, {"vds_m12_max_v": "st_m1_ds", "vgd_mcl_max_v": "st_mcn_gd", "vstress_top_v": "st_m3_ds"}),
    ({"st_m2_ds": (2.5, 1.5, 0.3), "st_mcp_gd": (0.3, 0.7, 0.1), "st_mcn_gs": (1.0, 4.5, 0.0)},
     {"vds_m12_max_v": "st_m2_ds", "vgd_mcl_max_v": "st_mcp_gd", "vstress_top_v": "st_mcn_gs"}),
])
def test_pa_stress_kinds_both_orders(tmp_path, change, winner):
    """Within a group and kind the worst device wins, whichever it is (m1 or m2, mcn or mcp); the
    top figure goes to whichever group holds the greatest peak (m34's 5 V spike, or a clamp's
    larger swing), and the kinds do not trade values."""
    stress = dict(PA_STRESS, **change)
    plan_path, expect = make_pa(tmp_path, stress=stress)
    figs = figures_of(tmp_path, plan_path)
    for fig, name in winner.items():
        assert figs[fig] == pytest.approx(expect["vstress_all"][name], abs=2e-3)
    for g in PA_GROUPS:
        for k in PA_KINDS:
            assert figs[f"v{k}_{g}_max_v"] == pytest.approx(expect[f"v{k}_{g}_max_v"], abs=2e-3)
    assert figs["vstress_top_v"] == pytest.approx(expect["vstress_top_v"], abs=2e-3)
    assert figs["vstress_max_v"] == pytest.approx(expect["vstress_max_v"], abs=2e-3)
    # the per-kind figures of a group differ: gs and gd are not read as ds
    assert len({round(figs[f"v{k}_m12_max_v"], 3) for k in PA_KINDS}) == 3


def remove_vectors(run_dir, drop):
    def remove(names, types, data):
        keep = [i for i, n in enumerate(names) if n not in drop]
        return [names[i] for i in keep], [types[i] for i in keep], data[keep]
    rewrite(run_dir, remove)


@pytest.mark.parametrize("drop, match", [
    (("st_m2_gs",), "no stress vector st_m2_gs .*vgs_m12_max_v"),           # one device's kind
    (("st_m3_gd", "st_m4_gd"), "st_m3_gd, st_m4_gd .*vgd_m34_max_v"),        # a group's kind
    (("st_mcp_ds", "st_mcp_gs", "st_mcp_gd", "st_mcn_ds", "st_mcn_gs", "st_mcn_gd"),
     "vstress_mcl_v"),                                                       # the clamps
])
def test_pa_missing_stress_kind(tmp_path, drop, match):
    """A device without one of the kinds ds, gs, gd: no figure (never its group's figure from
    the other device alone)."""
    plan_path, _ = make_pa(tmp_path)
    remove_vectors(tmp_path, drop)
    with pytest.raises(MeasurementError, match=match):
        figures_of(tmp_path, plan_path)


@pytest.mark.parametrize("name, match", [
    ("st_mp_sd", "kind 'sd'"),            # the former deck's PMOS source-drain vector
    ("st_m1_db", "kind 'db'"),
    ("st_mc_ds", "st_mc_ds"),             # no device mc
    ("st_m5_gs", "st_m5_gs"),
])
def test_pa_unknown_stress_kind_or_device(tmp_path, name, match):
    plan_path, _ = make_pa(tmp_path)

    def add(names, types, data):
        return names + [name], types + ["notype"], np.vstack([data, data[names.index("st_m1_ds")]])
    rewrite(tmp_path, add)
    with pytest.raises(MeasurementError, match=match):
        figures_of(tmp_path, plan_path)


def test_pa_garbled_stress_vector(tmp_path):
    """A NaN in a stress vector, inside the top level's window only (outside the bracket): the
    all-level figures read it, so there is no figure."""
    plan_path, _ = make_pa(tmp_path)

    def garble(names, types, data):
        t = data[0].real
        i = int(np.searchsorted(t, t[-1] - 2e-9))
        data[names.index("st_mcn_gd"), i] = np.nan
        return names, types, data
    rewrite(tmp_path, garble)
    with pytest.raises(MeasurementError, match="non-finite"):
        figures_of(tmp_path, plan_path)


# ------------------------------------------------------- carrier not the plan's (design review D2)
@pytest.mark.parametrize("f0, sign", [("2.45g", "-"), ("2.43g", "+"), ("2.442g", "-"),
                                      ("2.438g", "+")])
def test_pa_plan_carrier_not_the_runs(tmp_path, f0, sign):
    """pa_f0 10 MHz or 2 MHz off the run's 2.44 GHz: refused (it read op1db 0.2 dB low at
    2.45 GHz and exited 0), the message naming the level, the vector and the offset's sign."""
    plan_path, _ = make_pa(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("pa_f0=2.44g", f"pa_f0={f0}"))
    with pytest.raises(MeasurementError, match=rf"pa level 1 .*vs: .*drifts \{sign}.*carrier is "
                                               rf"about \{sign}"):
        figures_of(tmp_path, plan_path)


# ------------------------------------------------- the top bench (the pa deck at its top level alone)
def top_of(run_dir, plan_path):
    return top_figures_from_plot(read_plot(run_dir / "pa.raw", scale="time"), read_plan(plan_path))


def test_top_bench_reads_the_last_level_alone(tmp_path):
    """Two levels, -2 and 0 dBm (the top plan's): every stress figure is that level's peak
    (conftest's vstress_all, the top level's, with st_m3_ds's 5 V in the last step), and the
    output power is the model's at 0 dBm by hand (as test_pa_top_figures_by_hand: 11.088 dBm)."""
    plan_path, expect = make_pa(tmp_path, levels=(-2, 0))
    figs = top_of(tmp_path, plan_path)
    assert figs["pout_dbm"] == pytest.approx(11.088, abs=2e-3)
    for g in PA_GROUPS:
        for k in PA_KINDS:
            assert figs[f"v{k}_{g}_max_v"] == pytest.approx(expect[f"v{k}_{g}_max_v"], abs=2e-3)
    assert figs["vds_m34_max_v"] == pytest.approx(5.0, abs=1e-12)
    assert figs["vstress_max_v"] == pytest.approx(5.0, abs=1e-12)
    assert set(figs) == {"vstress_max_v", "pout_dbm"} | {
        f"v{k}_{g}_max_v" for g in PA_GROUPS for k in PA_KINDS}


@pytest.mark.parametrize("spike_in, counted", [("first", False), ("last", True)])
def test_top_bench_spike_in_either_level(tmp_path, spike_in, counted):
    """A 7 V spike on one clamp's gate-drain vector, inside the first level's window or inside the
    top level's: only the top level's window is read, so it counts in the second case alone
    (and there it outranks st_m3_ds's 5 V)."""
    plan_path, expect = make_pa(tmp_path, levels=(-2, 0))
    pp = pa_plan(read_plan(plan_path))
    (a1, b1, _), (a2, b2, _) = pp.windows()
    lo, hi = (a1, b1) if spike_in == "first" else (a2, b2)

    def spike(names, types, data):
        t = data[0].real
        i = int(np.searchsorted(t, 0.5 * (lo + hi)))
        data[names.index("st_mcn_gd"), i] = 7.0
        return names, types, data
    rewrite(tmp_path, spike)
    figs = top_of(tmp_path, plan_path)
    if counted:
        assert figs["vgd_mcl_max_v"] == pytest.approx(7.0, abs=1e-12)
        assert figs["vstress_max_v"] == pytest.approx(7.0, abs=1e-12)
    else:
        assert figs["vgd_mcl_max_v"] == pytest.approx(expect["vgd_mcl_max_v"], abs=2e-3)
        assert figs["vstress_max_v"] == pytest.approx(5.0, abs=1e-12)


def test_top_bench_missing_or_garbled(tmp_path):
    """A device without its gate-source vector, or a NaN in the top level's window: no figure."""
    plan_path, _ = make_pa(tmp_path, levels=(-2, 0))
    remove_vectors(tmp_path, ("st_m4_gs",))
    with pytest.raises(MeasurementError, match="no stress vector st_m4_gs"):
        top_of(tmp_path, plan_path)
    plan_path, _ = make_pa(tmp_path, levels=(-2, 0))

    def garble(names, types, data):
        t = data[0].real
        data[names.index("st_m1_ds"), int(np.searchsorted(t, t[-1] - 2e-9))] = np.nan
        return names, types, data
    rewrite(tmp_path, garble)
    with pytest.raises(MeasurementError, match="non-finite"):
        top_of(tmp_path, plan_path)


def test_top_plan_of_the_project():
    """benches/top_plan.inc is a pa plan of two levels, -2 and 0 dBm, whose 0 dBm window holds
    whole carrier periods after the transition; the deck's source levels 3 to 8 equal the top."""
    plan = read_plan(Path(__file__).resolve().parent.parent / "benches" / "top_plan.inc")
    pp = pa_plan(plan)
    assert pp.levels_dbm == (-2.0, 0.0)
    assert all(plan[f"pa_lvl{k}"] == 0.0 for k in range(3, 9))
    (_, _, n1), (_, _, n2) = pp.windows()
    assert n1 == n2 and n2 >= 40

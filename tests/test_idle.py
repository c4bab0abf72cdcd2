"""The idle bench on synthetic runs (conftest.make_idle) through the raw file and plan: DC power
before the kick, output power in 0.1 to 10 GHz in the late window, and the READY guard (the macro
must be awake before the DC power window). The guard's command-line cases are in test_post.py."""

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.idle import OUT_FLOOR_DBM, check_awake, idle_figures_from_plot
from perwake.idle import idle_figures as _idle_figures
from perwake.plan import PlanError, read_plan
from perwake.raw import RawError, read_plot, write_raw

from conftest import make_idle, nonuniform_grid


def figures_of(run_dir, plan_path):
    return idle_figures_from_plot(read_plot(run_dir / "idle.raw", scale="time"),
                                  read_plan(plan_path))


PLAN = {"idle_tpa": 100e-9, "idle_tpb": 390e-9, "idle_tlate_a": 700e-9, "idle_tlate_b": 1000e-9,
        "idle_fmin": 0.1e9, "idle_fmax": 10e9}


@pytest.fixture(scope="module")
def idle_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("idle")
    plan_path, expect = make_idle(d)
    return d, plan_path, expect, figures_of(d, plan_path)


def test_idle_known_answers(idle_run):
    """41 mW mean (a 1 mW ripple at 4.88 GHz averages out; the 200 mW after the kick at 400 ns is
    outside the 100 to 390 ns window); a 10 mV, 3 GHz tone: 10 log10(1e-4 / 100 / 1 mW) = -30 dBm,
    the 1 V ring at 5 GHz (2 ns decay) gone by 700 ns and the 100 mV tones at 50 MHz and 15 GHz
    outside the band."""
    _, _, expect, figs = idle_run
    assert expect == {"p_dc_mw": 41.0, "out_dbm": pytest.approx(-30.0)}
    assert figs["p_dc_mw"] == pytest.approx(41.0, abs=0.005)
    assert figs["out_dbm"] == pytest.approx(-30.0, abs=0.005)


@pytest.mark.parametrize("tone_v, out_dbm", [(0.1, -10.0), (1e-3, -50.0), (1e-4, -70.0)])
def test_idle_output_levels(tmp_path, tone_v, out_dbm):
    """(With no 3 GHz tone the out-of-band tones and the spline leave a floor near -99 dBm.)"""
    plan_path, _ = make_idle(tmp_path, tone_v=tone_v)
    assert figures_of(tmp_path, plan_path)["out_dbm"] == pytest.approx(out_dbm, abs=0.01)


def test_idle_exact_zero_is_the_floor(tmp_path):
    plan_path, _ = make_idle(tmp_path, zero=True)
    figs = figures_of(tmp_path, plan_path)
    assert OUT_FLOOR_DBM == -200.0
    assert figs["out_dbm"] == -200.0


def test_idle_kick_inside_a_window(tmp_path):
    """The late window moved to 300 to 500 ns, the kick at its centre: the Hann window weighs a
    short event there by 1 against its mean-square correction 3/8, so the 1 V ring
    (integral of e^(-2x / 2 ns) sin^2 = 0.5 ns V^2) reads 0.5 ns / 200 ns * 8/3 / 50 ohm
    = -8.75 dBm. (At a window edge the same ring would hardly count: the late window must be one
    where the output is steady.) The power window moved over the kick: the 200 mW after it
    raises the mean."""
    plan_path, _ = make_idle(tmp_path)
    plan = read_plan(plan_path)
    plan.update(idle_tlate_a=300e-9, idle_tlate_b=500e-9)
    p = read_plot(tmp_path / "idle.raw")
    figs = idle_figures_from_plot(p, plan)
    assert figs["out_dbm"] == pytest.approx(10 * np.log10(0.5 / 200 * 8 / 3 / 50 / 1e-3), abs=0.1)
    plan.update(idle_tpa=300e-9, idle_tpb=500e-9)
    figs = idle_figures_from_plot(p, plan)
    assert figs["p_dc_mw"] == pytest.approx(0.5 * 41.0 + 0.5 * 200.0, abs=0.5)


def test_idle_coarse_step_refused(tmp_path):
    """Steps up to 30 ps cannot show content to 10 GHz (the limit is 1 / (4 fmax) = 25 ps)."""
    plan_path, _ = make_idle(tmp_path, h_max=30e-12)
    with pytest.raises(MeasurementError, match="maximum step"):
        figures_of(tmp_path, plan_path)


def test_idle_refusals():
    t = nonuniform_grid(1000e-9, 5e-12, 20e-12, seed=9)
    vout = 0.01 * np.cos(2 * np.pi * 3e9 * t)
    pdc = np.full_like(t, 0.041)
    awake = {"vready": 1.2 * np.clip((t - 50e-9) / 100e-12, 0, 1), "vddl": np.full_like(t, 1.2)}

    def idle_figures(t, vout, pdc, plan):
        return _idle_figures(t, vout, pdc, plan, **awake)

    assert idle_figures(t, vout, pdc, PLAN)["p_dc_mw"] == pytest.approx(41.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="sign of pdc"):
        idle_figures(t, vout, -pdc, PLAN)
    with pytest.raises(MeasurementError, match="sign of pdc"):
        idle_figures(t, vout, 0 * pdc, PLAN)
    with pytest.raises(MeasurementError, match="does not cover"):
        idle_figures(t, vout, pdc, dict(PLAN, idle_tlate_b=1100e-9))
    for change in ({"idle_tpa": 400e-9}, {"idle_tlate_a": 1000e-9},
                   {"idle_fmin": 20e9}, {"idle_fmin": 0.0}):
        with pytest.raises(PlanError, match="idle plan"):
            idle_figures(t, vout, pdc, dict(PLAN, **change))
    plan = dict(PLAN)
    del plan["idle_fmax"]
    with pytest.raises(PlanError, match="idle_fmax"):
        idle_figures(t, vout, pdc, plan)


# --------------------------------------------------------------------------- READY guard
@pytest.mark.parametrize("t_ready, match", [
    (None, "READY never rises"),
    (100e-9, "READY rises through vddl/2 at 100.05 ns, not before"),   # crossing 50 ps after tpa
    (300e-9, "READY rises through vddl/2 at 300.05 ns"),
    (-1.0, "READY never rises"),                                      # high from the start
])
def test_idle_ready_late_or_never(tmp_path, t_ready, match):
    """READY low throughout (a d_cosim that did not load), rising just after or well after the DC
    window starts (100 ns), or high from the first point (it never rose, so the wake-up was not
    seen): no figure, although pdc and vout are the good ones."""
    plan_path, _ = make_idle(tmp_path, t_ready=t_ready)
    with pytest.raises(MeasurementError, match=match):
        figures_of(tmp_path, plan_path)


def test_idle_ready_just_in_time(tmp_path):
    """READY crossing at 99.95 ns, 50 ps before the window: the figures as usual."""
    plan_path, _ = make_idle(tmp_path, t_ready=99.9e-9)
    figs = figures_of(tmp_path, plan_path)
    assert figs["p_dc_mw"] == pytest.approx(41.0, abs=0.005)


@pytest.mark.parametrize("t_fall, ok", [(200e-9, False), (389.8e-9, False), (395e-9, True)])
def test_idle_ready_falls_in_window(tmp_path, t_fall, ok):
    """READY falling inside the DC window (100 to 390 ns; at 389.8 ns its 100 ps edge is half
    way down at 389.85 ns) means the macro did not stay awake; after the window it is not looked
    at."""
    plan_path, _ = make_idle(tmp_path, t_ready_fall=t_fall)
    if ok:
        assert figures_of(tmp_path, plan_path)["p_dc_mw"] == pytest.approx(41.0, abs=0.005)
    else:
        with pytest.raises(MeasurementError, match="READY falls below vddl/2 inside"):
            figures_of(tmp_path, plan_path)


@pytest.mark.parametrize("name", ["vready", "vddl"])
def test_idle_needs_ready_and_vddl(tmp_path, name):
    """An idle raw without vready or vddl (the deck saving only vout and pdc) is refused."""
    plan_path, _ = make_idle(tmp_path)
    p = read_plot(tmp_path / "idle.raw")
    keep = [i for i, n in enumerate(p.base_names()) if n != name]
    write_raw(tmp_path / "idle.raw", [p.names[i] for i in keep], [p.types[i] for i in keep],
              p.data[keep])
    with pytest.raises(RawError, match=f"no vector '{name}'"):
        figures_of(tmp_path, plan_path)


def test_check_awake_direct():
    t = np.linspace(0, 400e-9, 4001)
    vddl = np.full_like(t, 1.2)
    ready = 1.2 * np.clip((t - 50e-9) / 1e-9, 0, 1)
    assert check_awake(t, ready, vddl, 100e-9, 390e-9) == pytest.approx(50.5e-9, rel=1e-9)
    with pytest.raises(MeasurementError, match="vddl is not constant"):
        check_awake(t, ready, vddl + 0.1 * (t > 200e-9), 100e-9, 390e-9)
    with pytest.raises(MeasurementError, match="no logic threshold"):
        check_awake(t, ready, 0 * vddl, 100e-9, 390e-9)
    with pytest.raises(MeasurementError, match="never rises"):
        check_awake(t, 0.55 + 0 * t, vddl, 100e-9, 390e-9)       # just below 0.6 V
    with pytest.raises(MeasurementError, match="one value per time point"):
        _idle_figures(t, 0 * t, 0.04 + 0 * t, PLAN, vready=ready, vddl=1.2)

"""The power-down bench on synthetic runs (conftest.make_pd): the summed pin currents averaged over
[pd_ta, pd_tb], the sign checks, and the log checks on run.log. The command line of the bench
(exit status, stderr, stdout) is in test_post.py."""

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.pd import (LOG_FAILURES, LOG_NAME, PD_PINS, PIN_TOL_A, check_run_log, pd_figures,
                        pd_figures_from_plot)
from perwake.plan import PlanError, read_plan
from perwake.post import bench_figures
from perwake.raw import RawError, read_plot, write_raw

from conftest import PD_LOG, make_pd, nonuniform_grid, pd_mean

PINS = ("ivdd", "iiref", "ivddl")


def figures_of(run_dir, plan_path):
    return bench_figures("pd", run_dir, plan_path)


@pytest.fixture(scope="module")
def pd_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("pd")
    plan_path, expect = make_pd(d)
    return d, plan_path, expect


def test_pd_names():
    assert PD_PINS == PINS
    assert LOG_NAME == "run.log"
    assert [s for s, _ in LOG_FAILURES] == ["Transient op", "Unable to open input file"]


def test_pd_known_answer(pd_run):
    """0.9 uA (ivdd, its 3 uA clock sine averaging out over 5 whole periods and its 40 uA start-up
    gone by 400 ns) + 0.25 uA (iiref) + 0.05 uA + 5 pulses of 2 fC in 100 ns (ivddl) = 1.3 uA."""
    d, plan_path, expect = pd_run
    assert expect["i_pd_ua"] == pytest.approx(1.3, abs=1e-7)
    figs = figures_of(d, plan_path)
    assert list(figs) == ["i_pd_ua"]
    assert figs["i_pd_ua"] == pytest.approx(1.3, abs=1e-4)


def test_pd_window_is_the_plans(pd_run):
    """The window comes from pd_ta and pd_tb: at 100 to 200 ns the start-up tail adds
    40 uA * 20 ns (e^-5 - e^-10) / 100 ns = 0.0535 uA; over the whole run 1.6 uA."""
    d, plan_path, _ = pd_run
    p = read_plot(d / "pd.raw", scale="time")
    plan = read_plan(plan_path)
    assert plan == {"pd_ta": 400e-9, "pd_tb": 500e-9}
    for ta, tb in ((100e-9, 200e-9), (0.0, 500e-9), (400e-9, 500e-9)):
        want = 1e6 * sum(pd_mean(pin, ta, tb) for pin in PINS)
        got = pd_figures_from_plot(p, dict(plan, pd_ta=ta, pd_tb=tb))["i_pd_ua"]
        assert got == pytest.approx(want, abs=1e-4)
    assert 1e6 * sum(pd_mean(pin, 100e-9, 200e-9) for pin in PINS) == \
        pytest.approx(1.3 + 40 * 20 / 100 * (np.exp(-5) - np.exp(-10)), abs=1e-9)
    assert 1e6 * sum(pd_mean(pin, 0.0, 500e-9) for pin in PINS) == pytest.approx(2.9, abs=1e-4)


@pytest.mark.parametrize("pin, value", [("ivdd", 0.9), ("iiref", 0.25), ("ivddl", 0.15)])
def test_pd_each_pin_alone(tmp_path, pin, value):
    """Only one pin carries current, the others are exactly zero: the figure is that pin's mean,
    so a pin left out of the sum (or read twice in place of another) is seen."""
    plan_path, expect = make_pd(tmp_path, pins=(pin,))
    assert expect["i_pd_ua"] == pytest.approx(value, abs=1e-7)
    assert figures_of(tmp_path, plan_path)["i_pd_ua"] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("pin", PINS)
def test_pd_wrong_sign_on_one_pin(tmp_path, pin):
    """A pin saved with the wrong sign (a source's branch current, negative when it feeds the
    circuit): refused by name, also for iiref and ivddl, where the sum would stay positive."""
    plan_path, _ = make_pd(tmp_path, flip=(pin,))
    with pytest.raises(MeasurementError, match=f"mean {pin} is .* flows out of the macro"):
        figures_of(tmp_path, plan_path)


def test_pd_sign_in_process():
    """Direct calls: every pin flipped; the sum negative while each pin is within PIN_TOL_A;
    exactly zero; and a pin a little below zero (within the tolerance) that still sums positive."""
    t = nonuniform_grid(500e-9, 20e-12, 60e-12, seed=12)
    plan = {"pd_ta": 400e-9, "pd_tb": 500e-9}
    one = np.full_like(t, 1e-6)
    small = np.full_like(t, -0.5 * PIN_TOL_A)
    zero = np.zeros_like(t)
    good = {"ivdd": one, "iiref": 0.2 * one, "ivddl": 0.1 * one}
    assert pd_figures(t, good, plan)["i_pd_ua"] == pytest.approx(1.3, rel=1e-12)
    with pytest.raises(MeasurementError, match="mean ivdd is -1 uA"):
        pd_figures(t, {k: -v for k, v in good.items()}, plan)
    with pytest.raises(MeasurementError, match="summed supply current -0.0015 uA is not positive"):
        pd_figures(t, {"ivdd": small, "iiref": small, "ivddl": small}, plan)
    with pytest.raises(MeasurementError, match="not positive"):
        pd_figures(t, {"ivdd": zero, "iiref": zero, "ivddl": zero}, plan)
    assert pd_figures(t, dict(good, iiref=small), plan)["i_pd_ua"] == \
        pytest.approx(1.1 - 0.5e-3, rel=1e-12)
    with pytest.raises(MeasurementError, match="not given: ivddl"):
        pd_figures(t, {"ivdd": one, "iiref": one}, plan)


def test_pd_plan_and_coverage():
    t = nonuniform_grid(500e-9, 20e-12, 60e-12, seed=13)
    cur = {pin: np.full_like(t, 1e-6) for pin in PINS}
    with pytest.raises(MeasurementError, match="does not cover"):
        pd_figures(t, cur, {"pd_ta": 400e-9, "pd_tb": 600e-9})
    for bad in ({"pd_ta": 500e-9, "pd_tb": 400e-9}, {"pd_ta": -1e-9, "pd_tb": 400e-9},
                {"pd_ta": 400e-9, "pd_tb": 400e-9}):
        with pytest.raises(PlanError, match="pd plan"):
            pd_figures(t, cur, bad)
    with pytest.raises(PlanError, match="pd_tb"):
        pd_figures(t, cur, {"pd_ta": 400e-9})


def test_pd_missing_vector(tmp_path):
    """A raw without one of the pin currents is refused by name."""
    plan_path, _ = make_pd(tmp_path)
    p = read_plot(tmp_path / "pd.raw")
    write_raw(tmp_path / "pd.raw", p.names[:3], p.types[:3], p.data[:3])
    with pytest.raises(RawError, match="no vector 'ivddl'"):
        figures_of(tmp_path, plan_path)


# --------------------------------------------------------------------------- the log
def test_good_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(PD_LOG)
    check_run_log(tmp_path / "run.log")


@pytest.mark.parametrize("line, meaning", [
    ("Note: Transient op started", "pseudo-transient"),
    ("Transient op finished successfully", "metastable"),
    ("Error: Transient op failed, timestep too small", "pseudo-transient"),
    ("seq.vvp: Unable to open input file.", "could not load its .vvp"),
])
def test_bad_log_refused(tmp_path, line, meaning):
    """ngspice-45's own lines (from the binary and its libvvp.so on this machine), anywhere in the
    log; the error names the line."""
    plan_path, _ = make_pd(tmp_path, log=PD_LOG.replace("Initial Transient Solution",
                                                        line + "\nInitial Transient Solution"))
    with pytest.raises(MeasurementError, match=meaning) as info:
        figures_of(tmp_path, plan_path)
    assert line.strip() in str(info.value) and "run.log:" in str(info.value)


@pytest.mark.parametrize("log, match", [(None, "log not found"), ("", "is empty"),
                                        ("\n  \n", "is empty")])
def test_missing_or_empty_log_refused(tmp_path, log, match):
    """No log, or an empty one: the operating point cannot be checked, so there is no figure."""
    plan_path, _ = make_pd(tmp_path, log=log)
    with pytest.raises(MeasurementError, match=match):
        figures_of(tmp_path, plan_path)


def test_log_checked_before_raw(tmp_path):
    """A failed operating point is reported as such even when the raw is fine, and a good log does
    not hide a broken raw."""
    plan_path, _ = make_pd(tmp_path, log=PD_LOG + "Transient op started\n")
    with pytest.raises(MeasurementError, match="Transient op"):
        figures_of(tmp_path, plan_path)
    (tmp_path / "run.log").write_text(PD_LOG)
    (tmp_path / "pd.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty file"):
        figures_of(tmp_path, plan_path)

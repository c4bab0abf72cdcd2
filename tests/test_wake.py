"""The wake bench on synthetic runs with known settling times (conftest.make_wake), through the raw
file and plan; and its two helpers, first_rising_crossing and settling_time, on numbers by hand.

The envelope is measured on consecutive 2-period windows (0.82 ns at 2.44 GHz), each stamped at
its end (perwake.wake, perwake.tone.tone_envelope). A Hann window's amplitude is that of the
envelope at the window's centre, so t_wake_ns comes out late by half a window, P / (2 f0) =
0.41 ns: a documented, conservative lag, held here to 0.01 ns so that a change of stamp (start or
centre) or of band edge shows.
"""

import re

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.plan import PlanError, read_plan
from perwake.raw import RawError, read_plot, write_raw
from perwake.wake import (BIAS_LINES, DRIFT_FRACTION, ENVELOPE_PERIODS, WAKE_VECTORS,
                          constant_value, envelope_drift_db, first_rising_crossing, settling_time,
                          wake_figures_from_plot)

from conftest import F0, PA_GROUPS, PA_KINDS, WAKE_STRESS, make_wake

HALF_WINDOW_NS = 1e9 * ENVELOPE_PERIODS / (2 * F0)
EDGE = 100e-12                      # EN and READY edges in make_wake; their crossings are 50 ps in
ONE_DB = 10 ** (1 / 20)


def figures_of(run_dir, plan_path):
    return wake_figures_from_plot(read_plot(run_dir / "wake.raw", scale="time"),
                                  read_plan(plan_path))


def set_vector(run_dir, name, fn):
    """Replace vector `name` of run_dir/wake.raw by fn(t, old)."""
    p = read_plot(run_dir / "wake.raw")
    data = p.data.copy()
    i = p.index(name)
    data[i] = fn(data[0], data[i])
    write_raw(run_dir / "wake.raw", p.names, p.types, data)


def vcas_settle_ns(t_en=52e-9, tstop=400e-9, tsettle=100e-9, tau=25e-9, tol=0.02):
    """vcas = 2.2 (1 - e^(-x/tau)) has not quite reached 2.2 V in the final window: its mean there,
    vf = 2.2 (1 - tau / tsettle (e^(-xa/tau) - e^(-xb/tau))), sets the band; it enters
    (1 - tol) vf at x = -tau ln(1 - (1 - tol) vf / 2.2)."""
    xa, xb = tstop - tsettle - t_en, tstop - t_en
    vf = 2.2 * (1 - tau / tsettle * (np.exp(-xa / tau) - np.exp(-xb / tau)))
    return 1e9 * (-tau * np.log(1 - (1 - tol) * vf / 2.2) - EDGE / 2)


def test_constants():
    assert WAKE_VECTORS == ("ven", "vout", "vs", "vready", "vbd", "vbp", "vcas", "vddl")
    assert BIAS_LINES == ("vbd", "vbp", "vcas")
    assert HALF_WINDOW_NS == pytest.approx(0.4098, abs=1e-4)


@pytest.fixture(scope="module")
def wake_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("wake")
    plan_path, expect = make_wake(d)
    return d, plan_path, expect, figures_of(d, plan_path)


def test_wake_gain_and_ready(wake_run):
    _, _, expect, figs = wake_run
    assert figs["gain_db"] == pytest.approx(15.0, abs=1e-3)
    assert figs["t_ready_ns"] == pytest.approx(230.0, abs=1e-6)


def test_wake_time_of_an_exponential_envelope(wake_run):
    """Amplitude A_s (1 - e^(-x/20 ns)) from the EN crossing: inside -1 dB from
    x = 20 ns ln(1 / (1 - 10^(-1/20))) = 44.37 ns (44.32 ns after the EN crossing), plus the
    half-window lag."""
    _, _, expect, figs = wake_run
    assert expect["t_wake_ns"] == pytest.approx(44.3242, abs=1e-4)
    assert figs["t_wake_ns"] == pytest.approx(expect["t_wake_ns"] + HALF_WINDOW_NS, abs=0.01)


def test_wake_bias_lines(wake_run):
    """Relative band 0.02: vbd 10 ns ln 50, vbp (0.9 + 0.5 e^(-x/15 ns)) 15 ns ln(0.5/0.018),
    vcas as vcas_settle_ns (its final-window mean is 2.6e-5 V short of 2.2 V, 15 ps earlier than
    25 ns ln 50); each from the EN crossing. The lines are read by their means over the
    envelope's windows, stamped at each window's end: half a window later, as the envelope."""
    _, _, expect, figs = wake_run
    assert figs["t_vbd_ns"] == pytest.approx(expect["t_vbd_ns"] + HALF_WINDOW_NS, abs=0.03)
    assert figs["t_vbp_ns"] == pytest.approx(expect["t_vbp_ns"] + HALF_WINDOW_NS, abs=0.03)
    assert figs["t_vcas_ns"] == pytest.approx(vcas_settle_ns() + HALF_WINDOW_NS, abs=0.03)
    assert vcas_settle_ns() == pytest.approx(expect["t_vcas_ns"] - 0.015, abs=1e-3)


@pytest.mark.parametrize("tau, tstop", [(10e-9, 400e-9), (40e-9, 600e-9)])
def test_wake_time_scales_with_tau(tmp_path, tau, tstop):
    """Other time constants and gain (the run long enough for e^(-x/tau) to vanish by the final
    window, so that the settled value is the model's)."""
    plan_path, expect = make_wake(tmp_path, tau=tau, gain_db=18.0, tstop=tstop)
    figs = figures_of(tmp_path, plan_path)
    assert figs["gain_db"] == pytest.approx(18.0, abs=1e-3)
    assert figs["t_wake_ns"] == pytest.approx(expect["t_wake_ns"] + HALF_WINDOW_NS, abs=0.01)


def test_wake_overshoot_leaves_through_the_upper_edge(tmp_path):
    """Envelope A_s (1 + 0.5 e^(-x/20 ns)) from EN (0 before): it comes down into the band through
    +1 dB, at x = 20 ns ln(0.5 / (10^(1/20) - 1)) = 28.21 ns (28.16 ns after the EN crossing);
    interpolating towards the lower edge instead would put it elsewhere."""
    plan_path, _ = make_wake(tmp_path)
    t_en, tau, w = 52e-9, 20e-9, 2 * np.pi * F0
    a_s = 10 ** (15 / 20) * 0.2 / 2

    def vout(t, old):
        x = np.maximum(t - t_en, 0.0)
        return np.where(t > t_en, a_s * (1 + 0.5 * np.exp(-x / tau)), 0.0) * np.cos(w * t + 2.0)
    set_vector(tmp_path, "v(vout)", vout)
    figs = figures_of(tmp_path, plan_path)
    exact = 1e9 * (tau * np.log(0.5 / (ONE_DB - 1)) - EDGE / 2)
    assert exact == pytest.approx(28.159, abs=1e-3)
    assert figs["t_wake_ns"] == pytest.approx(exact + HALF_WINDOW_NS, abs=0.01)


def test_wake_not_settled(tmp_path):
    """tau = 600 ns: over the final 100 ns the envelope rises from 1.2 dB below to 1.0 dB above its
    mean there (the settled value), so it strays out of +-1 dB inside the final window.
    (A slower drift that stays within +-1 dB of the final window's mean is taken as settled.)"""
    plan_path, _ = make_wake(tmp_path, tau=600e-9)
    with pytest.raises(MeasurementError, match="envelope strays"):
        figures_of(tmp_path, plan_path)


def test_wake_en_never_rises(tmp_path):
    plan_path, _ = make_wake(tmp_path, en=False)
    with pytest.raises(MeasurementError, match="EN never rises"):
        figures_of(tmp_path, plan_path)


def test_wake_en_falling_edge_is_not_a_wake(tmp_path):
    """EN high from the start that falls at 52 ns: no rising edge, no figure."""
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "v(ven)", lambda t, old: 1.2 - old)
    with pytest.raises(MeasurementError, match="EN never rises"):
        figures_of(tmp_path, plan_path)


def test_wake_ready_problems(tmp_path):
    plan_path, _ = make_wake(tmp_path, ready=False)
    with pytest.raises(MeasurementError, match="READY never rises"):
        figures_of(tmp_path, plan_path)
    # READY before the EN edge: there is no rising edge of READY after EN's.
    plan_path, _ = make_wake(tmp_path, t_ready=-30e-9)
    with pytest.raises(MeasurementError, match="READY never rises"):
        figures_of(tmp_path, plan_path)


def test_wake_rewake_read_from_the_last_edge(tmp_path):
    """EN high, low for 100 ns after READY, high again: the figures are those of the second
    wake, read from EN's second rising edge, over a run longer than the plan's tstop."""
    (tmp_path / "once").mkdir()
    (tmp_path / "again").mkdir()
    plan_once, _ = make_wake(tmp_path / "once")
    plan_again, _ = make_wake(tmp_path / "again", rewake=(300e-9, 100e-9))
    once = figures_of(tmp_path / "once", plan_once)
    again = figures_of(tmp_path / "again", plan_again)
    assert again["t_ready_ns"] == pytest.approx(230.0, abs=1e-6)
    for name, value in once.items():
        assert again[name] == pytest.approx(value, abs=0.03 if name.startswith("t_") else 1e-3), name


def test_wake_rewake_ready_stuck_high(tmp_path):
    """READY that stays high through EN low never rises after the second edge: no figure."""
    plan_path, _ = make_wake(tmp_path, rewake=(300e-9, 100e-9), ready_stuck=True)
    with pytest.raises(MeasurementError, match="READY never rises"):
        figures_of(tmp_path, plan_path)


def test_wake_level_disagrees_with_plan(tmp_path):
    plan_path, _ = make_wake(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("wake_lvl=-10", "wake_lvl=-9.5"))
    with pytest.raises(MeasurementError, match="wake_lvl"):
        figures_of(tmp_path, plan_path)


def test_wake_bias_line_problems(tmp_path):
    plan_path, _ = make_wake(tmp_path)
    # a bias line still moving in the final window
    set_vector(tmp_path, "v(vcas)", lambda t, old: 2.2 * (1 - np.exp(-np.maximum(t - 52e-9, 0)
                                                                      / 150e-9)))
    with pytest.raises(MeasurementError, match="vcas strays"):
        figures_of(tmp_path, plan_path)
    # a line that never leaves its band: nothing woke up
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "v(vbd)", lambda t, old: np.full_like(t, 0.8))
    with pytest.raises(MeasurementError, match="never left its band"):
        figures_of(tmp_path, plan_path)
    # a line settled before the EN edge: it did not power down
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "v(vbd)", lambda t, old: np.where(t < 10e-9, 0.0, 0.8))
    with pytest.raises(MeasurementError, match="before the EN edge"):
        figures_of(tmp_path, plan_path)
    # a line at 0 V has no relative band
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "v(vbp)", lambda t, old: np.zeros_like(t))
    with pytest.raises(MeasurementError, match="too close to 0 V"):
        figures_of(tmp_path, plan_path)


def test_wake_vddl_must_be_constant(tmp_path):
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "vddl", lambda t, old: old + 0.01 * (t > 100e-9))
    with pytest.raises(MeasurementError, match="vddl is not constant"):
        figures_of(tmp_path, plan_path)


def test_wake_short_run_and_missing_vector(tmp_path):
    plan_path, _ = make_wake(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("wake_tstop=4e-07", "wake_tstop=5e-07"))
    with pytest.raises(MeasurementError, match="does not cover"):
        figures_of(tmp_path, plan_path)
    plan_path, _ = make_wake(tmp_path)
    p = read_plot(tmp_path / "wake.raw")
    keep = [i for i, n in enumerate(p.names) if n != "v(vready)"]
    write_raw(tmp_path / "wake.raw", [p.names[i] for i in keep], [p.types[i] for i in keep],
              p.data[keep])
    with pytest.raises(RawError, match="no vector 'vready'"):
        figures_of(tmp_path, plan_path)


@pytest.mark.parametrize("change, match", [
    ("wake_tsettle=100n", "lacks"),                   # removed below
    ("wake_tsettle=500n", "tstop > tsettle"),
    ("wake_tol_db=0", "tol_db"),
])
def test_wake_plan_refusals(tmp_path, change, match):
    plan_path, _ = make_wake(tmp_path)
    text = plan_path.read_text()
    if match == "lacks":
        text = text.replace(".param " + change + "\n", "")
    else:
        name = change.split("=")[0]
        text = "\n".join(f".param {change}" if ln.startswith(f".param {name}=") else ln
                         for ln in text.splitlines()) + "\n"
    plan_path.write_text(text)
    with pytest.raises(PlanError, match=match):
        figures_of(tmp_path, plan_path)


# --------------------------------------------------------------------------- helpers by hand
def test_first_rising_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert first_rising_crossing(t, [0.0, 0.2, 1.0, 0.0, 1.0], 0.6) == pytest.approx(1.5)
    assert first_rising_crossing(t, [0.0, 0.6, 1.0, 0.0, 1.0], 0.6) == pytest.approx(1.0)
    assert first_rising_crossing(t, [1.0, 1.0, 0.0, 0.0, 0.0], 0.6) is None   # falls only
    assert first_rising_crossing(t, [0.7, 1.0, 1.0, 0.8, 1.0], 0.6) is None   # starts above
    assert first_rising_crossing(t, [0.0, 0.1, 0.2, 0.3, 0.4], 0.6) is None


def test_settling_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    # last outside sample 3 (1.05 > 1.03): back in through the upper edge at 3 + 0.02/0.05 = 3.4
    assert settling_time(t, [0.0, 0.5, 0.9, 1.05, 1.0, 1.0], 0.97, 1.03) == pytest.approx(3.4)
    # through the lower edge: sample 2 (0.9) last outside, 0.97 reached at 2 + 0.07/0.1 = 2.7
    assert settling_time(t, [0.0, 1.2, 0.9, 1.0, 1.0, 1.0], 0.97, 1.03) == pytest.approx(2.7)
    assert settling_time(t, [1.0] * 6, 0.97, 1.03) is None
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(t, [0.0, 1.0, 1.0, 1.0, 1.0, 0.5], 0.97, 1.03)


def test_constant_value():
    assert constant_value(np.full(5, 1.2)) == pytest.approx(1.2)
    with pytest.raises(MeasurementError, match="not constant"):
        constant_value(np.array([1.2, 1.2, 1.21]), "vddl")


def _own_copy(wake_run, tmp_path):
    import shutil
    d, plan_path, expect, _ = wake_run
    shutil.copy(d / "wake.raw", tmp_path / "wake.raw")
    return tmp_path, plan_path, expect


def test_wake_bias_line_with_rf_ripple(wake_run, tmp_path):
    """VBD is the RF ground of the input termination and carries carrier ripple. A 30 mV ripple at
    f0 on vbd (3.75% of its 0.8 V, beyond the 2% band) must leave its settling time as without it:
    the line is read by its means over whole periods."""
    d, plan_path, expect = _own_copy(wake_run, tmp_path)
    set_vector(d, "v(vbd)", lambda t, x: x + 0.03 * np.sin(2 * np.pi * F0 * t + 0.7) * (x > 0))
    figs = figures_of(d, plan_path)
    assert figs["t_vbd_ns"] == pytest.approx(expect["t_vbd_ns"] + HALF_WINDOW_NS, abs=0.03)


def test_wake_bias_line_slow_ripple_not_settled(wake_run, tmp_path):
    """A slow wobble of 3% at 20 MHz on vbp is not carrier ripple: the line is not settled."""
    d, plan_path, _ = _own_copy(wake_run, tmp_path)
    set_vector(d, "v(vbp)", lambda t, x: x * (1 + 0.03 * np.sin(2 * np.pi * 20e6 * t)))
    with pytest.raises(MeasurementError, match="vbp strays"):
        figures_of(d, plan_path)


# ------------------------------------------ an envelope still drifting (design review M1)
FINAL_A, FINAL_B = 400e-9 - 100e-9, 400e-9     # make_wake's final window (tstop 400 ns, 100 ns)


def test_drift_bound():
    """The bound is a quarter of wake_tol_db: 0.25 dB for the plan's 1 dB."""
    assert DRIFT_FRACTION == 0.25


@pytest.mark.parametrize("slope_db", [0.7, -0.7, 0.05, -1.9])
def test_envelope_drift_of_a_straight_line_in_db(slope_db):
    """An amplitude whose dB value is a straight line drifts by its slope times the span, with its
    sign: rising positive, falling negative (not the change between two samples, nor half of it)."""
    stamps = 300e-9 + 0.82e-9 * np.arange(1, 122)
    amp = 0.5 * 10 ** ((slope_db * (stamps - 300e-9) / 100e-9 - 3.0) / 20)
    assert envelope_drift_db(stamps, amp, 100e-9) == pytest.approx(slope_db, abs=1e-9)
    assert envelope_drift_db(stamps, amp, 50e-9) == pytest.approx(slope_db / 2, abs=1e-9)


def test_envelope_drift_ignores_a_wobble_of_whole_cycles_and_refuses_bad_input():
    """A symmetric wobble about a flat line has no slope; fewer than 3 points, or a zero or
    non-finite amplitude, gives no drift."""
    stamps = np.linspace(0.0, 100e-9, 201)
    amp = 1.0 + 0.01 * np.cos(2 * np.pi * stamps / 50e-9)
    assert abs(envelope_drift_db(stamps, amp, 100e-9)) < 2e-3
    with pytest.raises(MeasurementError, match="at least 3"):
        envelope_drift_db(stamps[:2], amp[:2], 100e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        envelope_drift_db(stamps, np.where(stamps > 50e-9, 0.0, amp), 100e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        envelope_drift_db(stamps, np.where(stamps > 50e-9, np.nan, amp), 100e-9)


def test_wake_review_case_still_rising_is_refused(tmp_path):
    """The review's case: A_s (1 - e^(-x/300 ns)) rises 1.73 dB across the final 100 ns and ends
    3.27 dB short of A_s, yet stays within +-1 dB of its final-window value, so the band check
    alone passed it with a wake time. The drift (1.73 dB > 0.25 dB) refuses it."""
    t_en, tau = 52e-9, 300e-9
    x = np.linspace(FINAL_A - t_en, FINAL_B - t_en, 2001)
    a = 1 - np.exp(-x / tau)
    assert 20 * np.log10(a[-1] / a[0]) == pytest.approx(1.73, abs=0.01)
    assert 20 * np.log10(a[-1]) == pytest.approx(-3.27, abs=0.01)
    assert np.max(np.abs(20 * np.log10(a / a.mean()))) < 0.96         # inside the 1 dB band
    plan_path, _ = make_wake(tmp_path, tau=tau)
    with pytest.raises(MeasurementError,
                       match=r"envelope drifts \+1\.7\d dB across the final window"):
        figures_of(tmp_path, plan_path)


def test_wake_slowly_falling_envelope_is_refused(tmp_path):
    """An overshoot that is still coming down: A_s (1 + 0.5 e^(-x/200 ns)) falls 0.44 dB across the
    final window (inside the 1 dB band throughout): refused, with the sign of the drift."""
    plan_path, _ = make_wake(tmp_path)
    t_en, tau, w = 52e-9, 200e-9, 2 * np.pi * F0
    a_s = 10 ** (15 / 20) * 0.2 / 2
    x1, x2 = FINAL_A - t_en, FINAL_B - t_en
    fall = 20 * np.log10((1 + 0.5 * np.exp(-x2 / tau)) / (1 + 0.5 * np.exp(-x1 / tau)))
    assert fall == pytest.approx(-0.443, abs=1e-3)

    def vout(t, old):
        x = np.maximum(t - t_en, 0.0)
        return np.where(t > t_en, a_s * (1 + 0.5 * np.exp(-x / tau)), 0.0) * np.cos(w * t + 2.0)
    set_vector(tmp_path, "v(vout)", vout)
    with pytest.raises(MeasurementError, match=r"envelope drifts -0\.4\d dB"):
        figures_of(tmp_path, plan_path)


def _ramp_in_final_window(wake_run, tmp_path, drift_db):
    """wake_run's vout with a dB ramp of drift_db across the final window only."""
    d, plan_path, expect = _own_copy(wake_run, tmp_path)
    set_vector(d, "v(vout)", lambda t, x: x * 10 ** (
        drift_db * np.clip((t - FINAL_A) / (FINAL_B - FINAL_A), 0, 1) / 20))
    return d, plan_path


@pytest.mark.parametrize("drift_db", [0.2, -0.2])
def test_wake_drift_under_the_bound_passes(wake_run, tmp_path, drift_db):
    """0.2 dB across the final window (0.8 of the bound), either way: settled."""
    d, plan_path = _ramp_in_final_window(wake_run, tmp_path, drift_db)
    figs = figures_of(d, plan_path)
    assert 40.0 < figs["t_wake_ns"] < 50.0


@pytest.mark.parametrize("drift_db", [0.3, -0.3])
def test_wake_drift_over_the_bound_is_refused(wake_run, tmp_path, drift_db):
    """0.3 dB across the final window (1.2 of the bound), either way: not settled. Measured as
    the ramp itself (0.30 dB), not half or twice it."""
    d, plan_path = _ramp_in_final_window(wake_run, tmp_path, drift_db)
    with pytest.raises(MeasurementError, match=re.escape(f"envelope drifts {drift_db:+.2f} dB")
                       + r".* at most 0\.25 dB"):
        figures_of(d, plan_path)


def test_wake_carrier_ripple_does_not_count(wake_run, tmp_path):
    """AM at the carrier (30%) and a 3rd harmonic on vout put energy only at DC, 2 f0 and 3 f0:
    the envelope, read on windows of whole periods, neither drifts nor moves the wake time."""
    d, plan_path, expect = _own_copy(wake_run, tmp_path)
    w = 2 * np.pi * F0
    set_vector(d, "v(vout)", lambda t, x: x * (1 + 0.3 * np.cos(w * t + 0.5))
               + 0.2 * np.abs(x).max() * np.cos(3 * w * t) * (t > 52e-9))
    figs = figures_of(d, plan_path)
    assert figs["t_wake_ns"] == pytest.approx(expect["t_wake_ns"] + HALF_WINDOW_NS, abs=0.01)


# ------------------------------------------------- non-finite input (design review M2)
def test_helpers_refuse_nan():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasurementError, match="non-finite"):
        first_rising_crossing(t, [0.0, np.nan, 1.0, 1.0, 1.0], 0.6)
    with pytest.raises(MeasurementError, match="non-finite"):
        first_rising_crossing([0.0, 1.0, np.nan, 3.0, 4.0], [0.0, 0.2, 1.0, 1.0, 1.0], 0.6)
    with pytest.raises(MeasurementError, match="non-finite"):
        settling_time(t, [0.0, 0.5, np.nan, 1.0, 1.0], 0.97, 1.03)
    with pytest.raises(MeasurementError, match="non-finite"):
        settling_time(t, [0.0, 0.5, 1.0, 1.0, np.nan], 0.97, 1.03)


# ------------------------------------------------ carrier not the plan's (design review D2)
@pytest.mark.parametrize("f0, sign", [("2.45g", "-"), ("2.438g", "+"), ("2.4402g", "-")])
def test_wake_plan_carrier_not_the_runs(tmp_path, f0, sign):
    """wake_f0 10 MHz, 2 MHz or 0.2 MHz off the run's 2.44 GHz: the settled window (100 ns, its
    halves 50 ns apart) drifts 360 df 50 ns (180, 36, 3.6 deg; wrapped): no figure. The message
    names the window and vector and the sign of the offset."""
    plan_path, _ = make_wake(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("wake_f0=2.44g", f"wake_f0={f0}"))
    with pytest.raises(MeasurementError, match=r"settled window, vout: .*(drifts|halves)"):
        figures_of(tmp_path, plan_path)
    if f0 != "2.45g":            # 180 deg: the sign of a half turn is not defined
        with pytest.raises(MeasurementError, match=rf"carrier is about \{sign}"):
            figures_of(tmp_path, plan_path)


def test_wake_plan_carrier_within_the_resolution(tmp_path):
    """20 kHz off (0.36 deg over the settled window's halves, under the 1 deg bound): read, with
    the gain unchanged (the Hann response at 0.002 bins is 1 - 3e-6)."""
    plan_path, expect = make_wake(tmp_path)
    plan_path.write_text(plan_path.read_text().replace("wake_f0=2.44g", "wake_f0=2.44002g"))
    figs = figures_of(tmp_path, plan_path)
    assert figs["gain_db"] == pytest.approx(expect["gain_db"], abs=1e-3)


# --------------------------------------------------------------- device voltages in every state
def test_wake_stress_whole_run_and_power_down(wake_run):
    """conftest.WAKE_STRESS: the whole run's greatest sample is the -4.4 V spike on st_m3_gd 5 ns
    after EN (an edge), power-down's the clamp gates' 3.5 V before EN; every group and kind as
    the model has it."""
    _, _, expect, figs = wake_run
    assert expect["vstress_max_v"] == pytest.approx(4.4)
    assert expect["vstress_pd_v"] == pytest.approx(3.5)
    assert figs["vstress_max_v"] == pytest.approx(4.4, abs=1e-12)
    assert figs["vstress_pd_v"] == pytest.approx(3.5, abs=1e-12)
    assert figs["vgd_m34_max_v"] == pytest.approx(4.4, abs=1e-12)
    assert figs["vgs_mcl_max_v"] == pytest.approx(3.5, abs=1e-12)
    for g in PA_GROUPS:
        for k in PA_KINDS:
            assert figs[f"v{k}_{g}_max_v"] == pytest.approx(expect[f"v{k}_{g}_max_v"], abs=2e-3)


@pytest.mark.parametrize("pd_value, on_peak", [(3.9, 1.0), (1.0, 3.9)])
def test_wake_stress_power_down_against_the_settled_run(tmp_path, pd_value, on_peak):
    """One vector (st_mn_ds) larger than all the others, either in power-down or in the settled
    run: the whole-run figure takes it both ways, the power-down figure only in the first."""
    stress = dict(WAKE_STRESS, st_mn_ds=(pd_value, 0.0, on_peak))
    plan_path, expect = make_wake(tmp_path, stress=stress)
    figs = figures_of(tmp_path, plan_path)
    assert figs["vds_mn_max_v"] == pytest.approx(3.9, abs=2e-3)
    assert figs["vstress_max_v"] == pytest.approx(4.4, abs=1e-12)       # the spike is larger
    assert figs["vstress_pd_v"] == pytest.approx(max(pd_value, 3.5), abs=1e-12)


def test_wake_stress_read_in_a_rewake_too(tmp_path):
    """A re-wake run: the spike after the second EN edge counts, and power-down is read before
    the first edge only."""
    plan_path, _ = make_wake(tmp_path, rewake=(242e-9, 100e-9), tstop=600e-9,
                             stress=dict(WAKE_STRESS, st_mp_gd=(0.2, 0.0, 0.1)))
    figs = figures_of(tmp_path, plan_path)
    assert figs["vstress_max_v"] == pytest.approx(4.4, abs=1e-12)
    assert figs["vstress_pd_v"] == pytest.approx(3.5, abs=1e-12)


def test_wake_stress_missing_or_garbled(tmp_path):
    """A device without its gate-drain vector, or a NaN in a stress vector: no figure."""
    plan_path, _ = make_wake(tmp_path, stress={k: v for k, v in WAKE_STRESS.items()
                                               if k != "st_mcn_gd"})
    with pytest.raises(MeasurementError, match="no stress vector st_mcn_gd"):
        figures_of(tmp_path, plan_path)
    plan_path, _ = make_wake(tmp_path)
    set_vector(tmp_path, "st_m1_gs", lambda t, old: np.where(np.arange(t.size) == t.size // 2,
                                                             np.nan, old))
    with pytest.raises(MeasurementError, match="non-finite"):
        figures_of(tmp_path, plan_path)

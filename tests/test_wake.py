"""The wake bench on synthetic runs with known settling times (conftest.make_wake), through the raw
file and plan; and its two helpers, first_rising_crossing and settling_time, on numbers by hand.

The envelope is measured on consecutive 2-period windows (0.82 ns at 2.44 GHz), each stamped at
its end (perwake.wake, perwake.tone.tone_envelope). A Hann window's amplitude is that of the
envelope at the window's centre, so t_wake_ns comes out late by half a window, P / (2 f0) =
0.41 ns: a documented, conservative lag, held here to 0.01 ns so that a change of stamp (start or
centre) or of band edge shows.
"""

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.plan import PlanError, read_plan
from perwake.raw import RawError, read_plot, write_raw
from perwake.wake import (BIAS_LINES, ENVELOPE_PERIODS, WAKE_VECTORS, constant_value,
                          first_rising_crossing, settling_time, wake_figures_from_plot)

from conftest import F0, make_wake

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
    plan_path, _ = make_wake(tmp_path, t_ready=-30e-9)
    with pytest.raises(MeasurementError, match="READY rises before"):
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

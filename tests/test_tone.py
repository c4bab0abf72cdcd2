"""Tone fits, envelopes, window means and band power on non-uniform (ngspice-like) time grids.

Every signal here is synthetic with its answer known in closed form; grids come from
conftest.nonuniform_grid (seeded random steps), so no input file is involved.
Tolerances are stated beside each test and come from the interpolation error of the cubic spline
at the given step (runs of this file with 20 seeds gave at most a third of each).
"""

import re

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.tone import (BAND_MAX_STEP_PER_PERIOD, CARRIER_CLOSURE, CARRIER_DRIFT_DEG,
                          CARRIER_MIN_PERIODS, MAX_STEP_PER_PERIOD, band_power, carrier_drift,
                          check_covers, clean_grid, max_step, resample_uniform, tone_envelope,
                          period_means, tone_phasor, whole_period_window, window_mean,
                          window_samples)

from conftest import F0, nonuniform_grid

T = 1.0 / F0
W = 2 * np.pi * F0


def multitone(t, amp=0.37, phase=1.1):
    """DC, the carrier (amp, phase) and its 2nd and 3rd harmonics."""
    return (0.5 + amp * np.cos(W * t + phase) + 0.2 * np.cos(2 * W * t + 0.3)
            + 0.05 * np.cos(3 * W * t - 2.0))


# Steps as ngspice gives with a .tran maximum step of T/20 (fine) and at the largest allowed step
# T/8 (coarse); relative amplitude and absolute phase (rad) tolerances for each.
GRIDS = [pytest.param(T / 40, T / 20, 5e-5, 5e-5, id="fine"),
         pytest.param(T / 16, T / 8, 1.5e-3, 2e-3, id="coarsest")]


@pytest.mark.parametrize("h_min, h_max, rtol_amp, tol_phase", GRIDS)
@pytest.mark.parametrize("n_periods", [2, 10])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tone_fit_on_a_nonuniform_grid(h_min, h_max, rtol_amp, tol_phase, n_periods, seed):
    """Hann-windowed DFT bin at f0 over N whole periods of a uniform spline resample: the carrier's
    peak amplitude and phase (referenced to t = 0) come back; DC and harmonics do not leak in.
    The window starts off the grid, 3.3 periods in."""
    t = nonuniform_grid(20 * T, h_min, h_max, seed=seed)
    a = tone_phasor(t, multitone(t), F0, 3.3 * T, n_periods)
    assert abs(a) == pytest.approx(0.37, rel=rtol_amp)
    assert np.angle(a) == pytest.approx(1.1, abs=tol_phase)


@pytest.mark.parametrize("phase_deg", [-150.0, -90.0, -30.0, 0.0, 45.0, 120.0, 179.0])
def test_phase_sign_and_reference(phase_deg):
    """x = cos(w t + phi) gives angle phi (not -phi) wherever the window sits."""
    t = nonuniform_grid(30 * T, T / 40, T / 20, seed=11)
    x = 0.2 * np.cos(W * t + np.radians(phase_deg))
    for t_start in (0.0, 7.77 * T, 20 * T):
        a = tone_phasor(t, x, F0, t_start, 4)
        assert np.degrees(np.angle(a)) == pytest.approx(phase_deg, abs=5e-3)
        assert abs(a) == pytest.approx(0.2, rel=1e-4)


def test_sine_is_minus_90_degrees():
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=12)
    a = tone_phasor(t, np.sin(W * t), F0, 0.0, 4)
    assert np.degrees(np.angle(a)) == pytest.approx(-90.0, abs=5e-3)
    assert abs(a) == pytest.approx(1.0, rel=1e-4)


def test_phasors_of_two_signals_compare_directly():
    """Phase difference and amplitude ratio of two tones, as the pa and wake benches use them."""
    t = nonuniform_grid(12 * T, T / 40, T / 20, seed=13)
    vs = 0.3 * np.cos(W * t + 0.4)
    vout = 1.5 * np.cos(W * t + 0.4 - np.pi / 2)       # 5 x, lagging 90 degrees
    r = tone_phasor(t, vout, F0, 2 * T, 8) / tone_phasor(t, vs, F0, 2 * T, 8)
    assert abs(r) == pytest.approx(5.0, rel=1e-4)
    assert np.degrees(np.angle(r)) == pytest.approx(-90.0, abs=5e-3)


def test_rect_window_one_period_and_hann_refuses_one():
    t = nonuniform_grid(4 * T, T / 40, T / 20, seed=14)
    x = multitone(t)
    a = tone_phasor(t, x, F0, 1.25 * T, 1, window="rect")
    assert abs(a) == pytest.approx(0.37, rel=2e-4)
    assert np.angle(a) == pytest.approx(1.1, abs=2e-4)
    with pytest.raises(MeasurementError, match="at least 2 periods"):
        tone_phasor(t, x, F0, 1.25 * T, 1)


def test_step_limit():
    """The largest step in the window may be T/8 and no more (the error names the .tran step)."""
    assert MAX_STEP_PER_PERIOD == pytest.approx(1 / 8)
    t_ok = np.arange(0, 41) * T / 8                     # exactly T/8
    tone_phasor(t_ok, np.cos(W * t_ok), F0, 0.0, 4)
    t_bad = np.arange(0, 36) * T / 7
    with pytest.raises(MeasurementError, match="maximum step"):
        tone_phasor(t_bad, np.cos(W * t_bad), F0, 0.0, 4)
    # one coarse step inside the window is enough to refuse it; outside the window it is ignored
    t_mix = np.concatenate((np.arange(0, 20) * T / 20, T + np.arange(0, 5) * T / 4,
                            2 * T + T / 4 + np.arange(0, 120) * T / 20))
    x = np.cos(W * t_mix)
    with pytest.raises(MeasurementError, match="maximum step"):
        tone_phasor(t_mix, x, F0, 0.0, 3)
    a = tone_phasor(t_mix, x, F0, 3 * T, 2)
    assert abs(a) == pytest.approx(1.0, rel=1e-4)


def test_window_must_be_covered():
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=15)
    x = np.cos(W * t)
    with pytest.raises(MeasurementError, match="does not cover"):
        tone_phasor(t, x, F0, 7 * T, 4)                  # ends at 11 T, data to 10 T
    with pytest.raises(MeasurementError, match="does not cover"):
        tone_phasor(t + T, x, F0, 0.0, 2)               # data start at T
    with pytest.raises(MeasurementError):
        tone_phasor(t, x, -F0, 0.0, 2)
    with pytest.raises(MeasurementError):
        tone_phasor(t, x, F0, 0.0, 0)


def test_clean_grid():
    t, x = clean_grid([0.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert list(t) == [0.0, 1.0, 2.0] and list(x) == [5.0, 7.0, 8.0]   # later sample kept
    with pytest.raises(MeasurementError, match="decreases"):
        clean_grid([0.0, 2.0, 1.0], [0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError, match="equal length"):
        clean_grid([0.0, 1.0], [0.0])
    with pytest.raises(MeasurementError, match="two distinct"):
        clean_grid([1.0, 1.0], [0.0, 0.0])


def test_check_covers_and_max_step():
    t = np.array([0.0, 1.0, 3.0, 3.5, 7.0])
    check_covers(t, 0.0, 7.0)
    with pytest.raises(MeasurementError, match="empty window"):
        check_covers(t, 3.0, 3.0)
    with pytest.raises(MeasurementError, match="does not cover"):
        check_covers(t, 0.0, 7.5)
    assert max_step(t, 1.5, 3.2) == 2.0          # the steps that overlap [1.5, 3.2]: 2.0 and 0.5
    assert max_step(t, 3.1, 3.4) == 0.5
    assert max_step(t, 3.5, 6.0) == 3.5


def test_whole_period_window():
    ts, n = whole_period_window(100e-9, 12e-9, F0)
    assert n == 29 and ts == pytest.approx(100e-9 - 29 * T, abs=1e-18)
    ts, n = whole_period_window(50e-9, 5 * T, F0)             # exactly 5 periods: 5, not 4
    assert n == 5
    with pytest.raises(MeasurementError, match="no whole period"):
        whole_period_window(50e-9, 0.9 * T, F0)


def test_resample_uniform():
    """Uniform grid with the endpoint excluded; a cubic comes back exactly (not-a-knot spline)."""
    t = nonuniform_grid(1.0, 0.01, 0.05, seed=16)
    x = 2 - t + 3 * t ** 2 - 0.5 * t ** 3
    tu, xu = resample_uniform(t, x, 0.2, 0.8, 6)
    np.testing.assert_allclose(tu, [0.2, 0.3, 0.4, 0.5, 0.6, 0.7], rtol=0, atol=1e-15)
    np.testing.assert_allclose(xu, 2 - tu + 3 * tu ** 2 - 0.5 * tu ** 3, rtol=0, atol=1e-12)
    tu, xu = resample_uniform(t, 4 * t, 0.2, 0.8, 6, kind="linear")
    np.testing.assert_allclose(xu, 4 * tu, atol=1e-12)
    with pytest.raises(MeasurementError, match="does not cover"):
        resample_uniform(t, x, 0.5, 1.5, 10)


def test_envelope_of_a_ramp():
    """Amplitude 0.1 + 0.02 t/T: each 2-period Hann window gives the amplitude at its centre
    (within 3e-4), the phase stays, and the windows are stamped at their ends."""
    t = nonuniform_grid(40 * T, T / 40, T / 20, seed=4)
    x = (0.1 + 0.02 * t / T) * np.cos(W * t + 0.7)
    stamps, ph = tone_envelope(t, x, F0, 0.0, 40 * T, periods=2)
    assert stamps.size == 20
    np.testing.assert_allclose(stamps, 2 * T * np.arange(1, 21), rtol=1e-12)
    centre = stamps - T
    np.testing.assert_allclose(np.abs(ph), 0.1 + 0.02 * centre / T, atol=3e-4)
    np.testing.assert_allclose(np.angle(ph), 0.7, atol=3e-4)
    # a partial window at the end is dropped; no whole window is an error
    stamps, _ = tone_envelope(t, x, F0, 0.0, 39 * T, periods=2)
    assert stamps.size == 19
    with pytest.raises(MeasurementError, match="no whole window"):
        tone_envelope(t, x, F0, 0.0, 1.5 * T, periods=2)


def test_window_mean_and_samples():
    """Trapezoid over the samples with the ends interpolated: exact for a piecewise-linear
    signal."""
    t = np.array([0.0, 1.0, 2.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 6.0])
    tt, xx = window_samples(t, x, 0.5, 3.0)
    assert list(tt) == [0.5, 1.0, 2.0, 3.0] and list(xx) == [1.0, 2.0, 2.0, 4.0]
    # integral 0.5..3: 0.75 + 2 + 3 = 5.75 over 2.5
    assert window_mean(t, x, 0.5, 3.0) == pytest.approx(5.75 / 2.5, rel=1e-14)
    tg = nonuniform_grid(10 * T, T / 40, T / 20, seed=17)
    ripple = 0.030 + 0.002 * np.cos(2 * W * tg)          # ripple at 2 f0 averages out
    assert window_mean(tg, ripple, 2 * T, 8 * T) == pytest.approx(0.030, rel=2e-4)
    with pytest.raises(MeasurementError, match="does not cover"):
        window_mean(t, x, 0.5, 5.0)


@pytest.mark.parametrize("f_tone", [3e9, 3.0017e9, 0.2e9, 9.5e9])
def test_band_power_of_a_tone_in_band(f_tone):
    """A tone of peak 10 mV in 0.1 to 10 GHz: 10 mV^2 / (2 * 50 ohm) = -30 dBm, within 0.005 dB
    at steps up to 10 ps, on and off a DFT bin; a DC offset is removed."""
    t = nonuniform_grid(300e-9, 5e-12, 10e-12, seed=2)
    x = 0.01 * np.cos(2 * np.pi * f_tone * t + 0.4) + 0.3
    p = band_power(t, x, 0.0, 300e-9, 0.1e9, 10e9)
    assert 10 * np.log10(p / 1e-3) == pytest.approx(-30.0, abs=0.005)


@pytest.mark.parametrize("f_tone", [5e9, 8e9, 9.5e9, 9.9e9])
@pytest.mark.parametrize("h_low", [0.5, 0.99])
def test_band_power_at_the_coarsest_step(f_tone, h_low):
    """Steps up to the limit 1 / (4 fmax) = 25 ps: a tone up to 0.99 fmax reads at most 0.15 dB
    low (the spline's loss; at the former limit 1 / (2 fmax) a 9.5 GHz tone read 1.1 dB low)."""
    assert BAND_MAX_STEP_PER_PERIOD == pytest.approx(1 / 4)
    t = nonuniform_grid(300e-9, h_low * 25e-12, 25e-12, seed=5)
    x = 0.01 * np.cos(2 * np.pi * f_tone * t + 0.4)
    err_db = 10 * np.log10(band_power(t, x, 0.0, 300e-9, 0.1e9, 10e9) / 1e-3) + 30.0
    assert -0.15 <= err_db <= 0.005


def test_band_power_leaves_out_of_band_tones():
    """100 mV tones at 50 MHz and 15 GHz (each -10 dBm) stay out of 0.1 to 10 GHz (Hann leakage
    below -80 dBm), while a 10 mV tone at 3 GHz reads -30 dBm."""
    t = nonuniform_grid(300e-9, 2e-12, 5e-12, seed=3)
    x = 0.1 * np.cos(2 * np.pi * 50e6 * t) + 0.1 * np.cos(2 * np.pi * 15e9 * t)
    p_out = band_power(t, x, 0.0, 300e-9, 0.1e9, 10e9)
    assert 10 * np.log10(p_out / 1e-3) < -80.0
    x = x + 0.01 * np.cos(2 * np.pi * 3e9 * t)
    p = band_power(t, x, 0.0, 300e-9, 0.1e9, 10e9)
    assert 10 * np.log10(p / 1e-3) == pytest.approx(-30.0, abs=0.002)
    assert band_power(t, np.zeros_like(t), 0.0, 300e-9, 0.1e9, 10e9) == 0.0


def test_band_power_refusals():
    t = nonuniform_grid(300e-9, 5e-12, 30e-12, seed=3)
    x = np.cos(2 * np.pi * 3e9 * t)
    with pytest.raises(MeasurementError, match="empty or reversed"):
        band_power(t, x, 0.0, 300e-9, 10e9, 0.1e9)                 # swapped edges
    with pytest.raises(MeasurementError, match="maximum step to at most 2.5e-11"):
        band_power(t, x, 0.0, 300e-9, 0.1e9, 10e9)                 # steps up to 30 ps > 25 ps
    band_power(t, x, 0.0, 300e-9, 0.1e9, 8e9)                      # 31 ps allowed at 8 GHz
    with pytest.raises(MeasurementError, match="too short"):
        band_power(t, x, 0.0, 5e-9, 0.1e9, 8e9)                    # 5 ns cannot resolve 100 MHz
    with pytest.raises(MeasurementError, match="does not cover"):
        band_power(t, x, 100e-9, 400e-9, 0.1e9, 8e9)


# ------------------------------------------------- non-finite input (design review M2)
def _nan_at(a, k, value=np.nan):
    a = np.array(a, dtype=float)
    a[k] = value
    return a


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_time_is_refused(bad):
    """A NaN (or inf) in the time vector used to be dropped silently, with the sample before it;
    now it is an error naming the point, from clean_grid and from everything built on it."""
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=21)
    x = np.cos(W * t)
    tb = _nan_at(t, 100, bad)
    with pytest.raises(MeasurementError,
                       match="time vector has a non-finite value .* at point 100"):
        clean_grid(tb, x)
    with pytest.raises(MeasurementError, match="non-finite"):
        tone_phasor(tb, x, F0, T, 4)
    with pytest.raises(MeasurementError, match="non-finite"):
        window_mean(tb, x, T, 5 * T)
    with pytest.raises(MeasurementError, match="non-finite"):
        tone_envelope(tb, x, F0, 0.0, 10 * T)


@pytest.mark.parametrize("bad", [np.nan, -np.inf])
def test_non_finite_sample_is_refused(bad):
    """A NaN sample used to raise scipy's ValueError (spline) or give a NaN mean; each function
    now raises MeasurementError, inside its window or outside it."""
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=22)
    for k in (60, t.size - 2):                                    # inside, then outside the windows
        x = _nan_at(np.cos(W * t), k, bad)
        with pytest.raises(MeasurementError,
                           match=f"signal has a non-finite value .* at point {k}"):
            clean_grid(t, x)
        with pytest.raises(MeasurementError, match="non-finite"):
            tone_phasor(t, x, F0, T, 4)
        with pytest.raises(MeasurementError, match="non-finite"):
            tone_envelope(t, x, F0, 0.0, 8 * T)
        with pytest.raises(MeasurementError, match="non-finite"):
            period_means(t, x, F0, 0.0, 8 * T)
        with pytest.raises(MeasurementError, match="non-finite"):
            resample_uniform(t, x, T, 5 * T, 40)
        with pytest.raises(MeasurementError, match="non-finite"):
            band_power(t, x, 0.0, 8 * T, 0.1e9, 8e9)


def test_window_mean_and_samples_refuse_nan():
    """window_mean of a vector with a NaN used to return NaN; window_samples is refused too."""
    t = np.array([0.0, 1.0, 2.0, 4.0])
    x = np.array([0.0, 2.0, np.nan, 6.0])
    with pytest.raises(MeasurementError, match="non-finite"):
        window_mean(t, x, 0.5, 3.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        window_samples(t, x, 0.5, 3.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        window_samples(np.array([0.0, np.nan, 2.0, 4.0]), np.zeros(4), 0.5, 3.0)


# ------------------------------------------------- carrier check (design review D2)
def settling_tone(t, df=0.0):
    """A 0.5 V tone at F0 + df (phase 0.4 rad at t = 0) on 0.9 V DC, with 2nd and 3rd harmonics
    and the tails of a step still settling with 10 ns from t = 0: DC +30 mV, amplitude +2.5 %,
    phase +2 deg, each times e^(-t / 10 ns). Over the window of 48 periods from 8 ns (as the pa
    bench's, 17 ns after a transition) the halves then differ by about 0.03 dB and 0.3 deg, the
    size of the transistor runs' drift (perwake.tone's docstring)."""
    tail = np.exp(-t / 10e-9)
    w = 2 * np.pi * (F0 + df)
    return (0.9 + 0.030 * tail
            + 0.5 * (1 + 0.025 * tail) * np.cos(w * t + 0.4 + np.radians(2.0) * tail)
            + 0.1 * np.cos(2 * w * t + 0.3) + 0.03 * np.cos(3 * w * t - 2.0))


N_PA = 48                        # the pa bench's window: 20 ns holds 48 periods
D_PA = (N_PA - N_PA // 2) * T    # 9.84 ns between the centres of its halves


def hann_response(nu):
    """Amplitude a Hann-windowed DFT bin reads of a unit tone nu bins off it: sinc(nu) / (1 - nu^2)
    (0.5 at nu = 1)."""
    nu = np.asarray(nu, dtype=float)
    near = np.isclose(np.abs(nu), 1.0)
    return np.where(near, 0.5, np.sinc(nu) / np.where(near, 1.0, 1 - nu ** 2))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_a_settling_tone_at_f0_passes_the_carrier_check(seed):
    """A tone at F0 with DC, harmonics and a settling tail of realistic size: read as before
    (amplitude and phase near those at the window's centre), with a drift well inside the bound
    but not zero (the tail is really there)."""
    t = nonuniform_grid(40e-9, T / 40, T / 20, seed=seed)
    x = settling_tone(t)
    drift, closure = carrier_drift(t, x, F0, 8e-9, N_PA)
    assert 0.1 < abs(drift) < 0.5 * CARRIER_DRIFT_DEG
    assert closure < 0.1 * CARRIER_CLOSURE
    a = tone_phasor(t, x, F0, 8e-9, N_PA)
    tail_c = np.exp(-(8e-9 + N_PA * T / 2) / 10e-9)
    assert abs(a) == pytest.approx(0.5 * (1 + 0.025 * tail_c), rel=1e-3)
    assert np.degrees(np.angle(a)) == pytest.approx(np.degrees(0.4) + 2.0 * tail_c, abs=0.05)
    # the drift's sign follows the tail's: a phase that settles downwards drifts negative
    assert drift < 0


@pytest.mark.parametrize("df", [10e6, -10e6, 2e6, -2e6])
@pytest.mark.parametrize("seed", [1, 2])
def test_a_carrier_off_f0_is_refused(df, seed):
    """Tones at F0 +- 10 MHz and +- 2 MHz (with the same DC, harmonics and tail): the halves'
    phase drifts 360 df D (+-35.4 deg, +-7.08 deg over the pa window; the sign is the offset's),
    and tone_phasor refuses the window, naming the offset. Without the check the phasor would
    read low by the Hann response (10 MHz: 0.22 dB, the D2 case)."""
    t = nonuniform_grid(40e-9, T / 40, T / 20, seed=seed)
    x = settling_tone(t, df)
    drift, _ = carrier_drift(t, x, F0, 8e-9, N_PA)
    tail_drift = carrier_drift(t, settling_tone(t), F0, 8e-9, N_PA)[0]
    assert drift == pytest.approx(360 * df * D_PA + tail_drift, abs=0.02 * abs(360 * df * D_PA))
    assert abs(drift) > 5 * CARRIER_DRIFT_DEG
    sign = re.escape("+" if df > 0 else "-")
    with pytest.raises(MeasurementError, match=f"vout: .* drifts {sign}.* carrier is about {sign}"):
        tone_phasor(t, x, F0, 8e-9, N_PA, what="vout")
    a = tone_phasor(t, x, F0, 8e-9, N_PA, check_carrier=False)
    a_on = tone_phasor(t, settling_tone(t), F0, 8e-9, N_PA)
    nu = df * N_PA * T
    assert 20 * np.log10(abs(a / a_on)) == pytest.approx(20 * np.log10(hann_response(nu)),
                                                         abs=0.01)


def test_carrier_closure_of_a_small_offset():
    """For a small offset the whole window and the mean of its halves part by
    |W(nu_h) cos(pi nu_h) - W(2 nu_h)| / W(2 nu_h), nu_h = df D (even N): about 3 nu_h^2,
    1.2e-3 at 2 MHz and 0.029 at 10 MHz over the pa window."""
    t = nonuniform_grid(40e-9, T / 40, T / 20, seed=5)
    for df in (2e6, 10e6, -10e6):
        x = 0.5 * np.cos(2 * np.pi * (F0 + df) * t + 0.4)
        nu = df * D_PA
        expect = abs(hann_response(nu) * np.cos(np.pi * nu) - hann_response(2 * nu)) \
            / hann_response(2 * nu)
        _, closure = carrier_drift(t, x, F0, 8e-9, N_PA)
        assert closure == pytest.approx(expect, rel=0.03)
    assert 3 * (2e6 * D_PA) ** 2 == pytest.approx(1.16e-3, rel=0.01)


@pytest.mark.parametrize("n_periods", [48, 29])
def test_a_carrier_one_turn_off_is_refused_by_the_closure(n_periods):
    """df = 1 / D: the halves' drift has wrapped round to 0 deg, but the whole window reads next to
    nothing of the tone while each half reads about half of it: refused by the closure."""
    d = (n_periods - n_periods // 2) * T
    df = 1 / d                                   # 101.7 MHz (N = 48), 162.7 MHz (N = 29)
    t = nonuniform_grid(40e-9, T / 40, T / 20, seed=6)
    x = 0.9 + 0.5 * np.cos(2 * np.pi * (F0 + df) * t + 0.4)
    drift, closure = carrier_drift(t, x, F0, 8e-9, n_periods)
    assert abs(drift) < 0.05
    assert closure > 30
    with pytest.raises(MeasurementError, match="mean of its halves"):
        tone_phasor(t, x, F0, 8e-9, n_periods)


def test_carrier_bound_is_tight():
    """0.5 MHz over the pa window drifts 1.77 deg: refused; 0.2 MHz drifts 0.71 deg: passes.
    The bound is 1 deg, not 2 (which 0.5 MHz would pass) nor 0.5 (which 0.2 MHz would fail)."""
    assert CARRIER_DRIFT_DEG == 1.0 and CARRIER_CLOSURE == 0.01 and CARRIER_MIN_PERIODS == 4
    t = nonuniform_grid(40e-9, T / 40, T / 20, seed=7)
    x = 0.5 * np.cos(2 * np.pi * (F0 + 0.5e6) * t)
    assert carrier_drift(t, x, F0, 8e-9, N_PA)[0] == pytest.approx(1.77, abs=0.02)
    with pytest.raises(MeasurementError, match="drifts"):
        tone_phasor(t, x, F0, 8e-9, N_PA)
    x = 0.5 * np.cos(2 * np.pi * (F0 - 0.2e6) * t)
    assert carrier_drift(t, x, F0, 8e-9, N_PA)[0] == pytest.approx(-0.708, abs=0.02)
    tone_phasor(t, x, F0, 8e-9, N_PA)


@pytest.mark.parametrize("n_periods", [4, 5, 7, 29])
def test_carrier_check_on_short_and_odd_windows(n_periods):
    """Odd and short windows: halves of floor(N/2) periods, D = ceil(N/2) periods apart; a steady
    tone at F0 on the coarsest grid allowed passes, 10 MHz off drifts 360 df D."""
    t = nonuniform_grid(40e-9, T / 16, T / 8, seed=8)
    x = multitone(t)
    drift, closure = carrier_drift(t, x, F0, 3.3 * T, n_periods)
    assert abs(drift) < 0.25 and closure < 3e-3
    tone_phasor(t, x, F0, 3.3 * T, n_periods)
    x = 0.37 * np.cos(2 * np.pi * (F0 + 10e6) * t)
    d = (n_periods - n_periods // 2) * T
    assert carrier_drift(t, x, F0, 3.3 * T, n_periods)[0] == pytest.approx(360 * 10e6 * d,
                                                                           rel=0.03)


def test_carrier_check_needs_four_periods_and_a_tone():
    """carrier_drift refuses a window of fewer than 4 periods; tone_phasor reads such a window
    unchecked (tone_envelope's 2-period windows follow a changing amplitude on purpose). A window
    with no tone at all (zero, or DC only) is not refused by the check: the caller judges it."""
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=9)
    x = np.cos(2 * np.pi * (F0 + 50e6) * t)
    with pytest.raises(MeasurementError, match="at least 4 periods"):
        carrier_drift(t, x, F0, T, 3)
    tone_phasor(t, x, F0, T, 3)
    assert tone_phasor(t, np.zeros_like(t), F0, T, 8) == 0
    assert abs(tone_phasor(t, np.full_like(t, 1.2), F0, T, 8)) < 1e-12


def test_carrier_drift_refuses_garbled_input():
    t = nonuniform_grid(10 * T, T / 40, T / 20, seed=10)
    x = np.cos(W * t)
    with pytest.raises(MeasurementError, match="non-finite"):
        carrier_drift(t, _nan_at(x, 50), F0, T, 8)
    with pytest.raises(MeasurementError, match="does not cover"):
        carrier_drift(t, x, F0, 4 * T, 8)

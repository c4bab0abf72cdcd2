"""S-parameter figures on two-ports with answers worked by hand: Rollett K and |Delta| of a matched
attenuator and of a written-out S-matrix, gain at the carrier between swept points, the input
match over a band with its edges interpolated, and the sp bench's band limits."""

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.plan import PlanError, read_plan
from perwake.raw import read_plot
from perwake.sparams import (band_mask, check_sweep, db20, delta, interp_db, max_db_in_band,
                             min_db_in_band, peak_frequency, rollett_k, sp_figures,
                             sp_figures_from_plot)

from conftest import SP_PEAK_GHZ, make_sp, sp_data, write_plan


@pytest.mark.parametrize("att_db", [3.0, 6.0, 20.0])
def test_matched_attenuator(att_db):
    """S11 = S22 = 0, S21 = S12 = a: Delta = -a^2, K = (1 + a^4) / (2 a^2)."""
    a = 10 ** (-att_db / 20)
    k = rollett_k(0, a, a, 0)
    assert k == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-12)
    assert abs(delta(0, a, a, 0)) == pytest.approx(a ** 2, rel=1e-12)


def test_six_db_attenuator_numbers():
    """a = 0.5 exactly: K = (1 + 1/16) / (2/4) = 2.125, |Delta| = 0.25."""
    assert rollett_k(0, 0.5, 0.5, 0) == pytest.approx(2.125, rel=1e-12)
    assert abs(delta(0, 0.5, 0.5, 0)) == pytest.approx(0.25, rel=1e-12)


def test_hand_computed_matrix():
    """S11 = 0.3j, S21 = 2, S12 = 0.1j, S22 = -0.4:
    Delta = (0.3j)(-0.4) - (0.1j)(2) = -0.32j, |Delta| = 0.32;
    K = (1 - 0.09 - 0.16 + 0.1024) / (2 * 0.2) = 0.8524 / 0.4 = 2.131."""
    s11, s21, s12, s22 = 0.3j, 2.0, 0.1j, -0.4
    assert delta(s11, s21, s12, s22) == pytest.approx(-0.32j, abs=1e-15)
    assert rollett_k(s11, s21, s12, s22) == pytest.approx(2.131, rel=1e-12)
    # argument order is (S11, S21, S12, S22): S21 and S22 swapped gives another number
    assert rollett_k(s11, s22, s12, s21) != pytest.approx(2.131, rel=1e-3)


def test_potentially_unstable_and_lossless():
    """S11 = S22 = 0.9, S21 = 5, S12 = 0.1: Delta = 0.81 - 0.5 = 0.31,
    K = (1 - 0.81 - 0.81 + 0.0961) / (2 * 0.5) = -0.5239. A lossless through: K = 1, |Delta| = 1."""
    assert rollett_k(0.9, 5.0, 0.1, 0.9) == pytest.approx(-0.5239, rel=1e-12)
    assert abs(delta(0.9, 5.0, 0.1, 0.9)) == pytest.approx(0.31, rel=1e-12)
    assert rollett_k(0, 1, 1, 0) == pytest.approx(1.0, rel=1e-12)
    assert abs(delta(0, 1, 1, 0)) == pytest.approx(1.0, rel=1e-12)


def test_rollett_k_arrays_and_unilateral():
    k = rollett_k([0, 0.3j], [0.5, 2.0], [0.5, 0.1j], [0, -0.4])
    np.testing.assert_allclose(k, [2.125, 2.131], rtol=1e-12)
    with pytest.raises(MeasurementError, match="S12 S21 is zero"):
        rollett_k([0.1, 0.1], [2.0, 2.0], [0.1, 0.0], [0.2, 0.2])


def test_db20_interp_and_band_max():
    assert db20(0.1) == pytest.approx(-20.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="zero"):
        db20([0.1, 0.0])
    f = np.array([1e9, 2e9, 3e9, 4e9])
    s = 10 ** (np.array([-20.0, -10.0, -30.0, -40.0]) / 20)
    assert interp_db(f, s, 2.25e9) == pytest.approx(-15.0, rel=1e-12)   # linear in dB
    # band [2.5, 3.5] GHz: swept point 3 GHz (-30 dB); edges interpolated: -20 and -35 dB
    assert max_db_in_band(f, s, 2.5e9, 3.5e9) == pytest.approx(-20.0, rel=1e-12)
    assert max_db_in_band(f, s, 3.0e9, 4.0e9) == pytest.approx(-30.0, rel=1e-12)
    assert max_db_in_band(f, s, 1.0e9, 4.0e9) == pytest.approx(-10.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="does not cover"):
        interp_db(f, s, 4.5e9)
    with pytest.raises(MeasurementError, match="does not cover"):
        max_db_in_band(f, s, 0.5e9, 2e9)


def test_sweep_and_band_checks():
    f = np.array([1e9, 2e9, 3e9])
    assert list(check_sweep(f, 1e9, 3e9 * (1 + 1e-12))) == list(f)       # edge within tolerance
    with pytest.raises(MeasurementError, match="do not rise"):
        check_sweep([1e9, 3e9, 2e9])
    with pytest.raises(MeasurementError, match="at least two"):
        check_sweep([1e9])
    assert list(band_mask(f, 1.5e9, 3e9)) == [False, True, True]
    with pytest.raises(MeasurementError, match="empty or reversed"):
        band_mask(f, 3e9, 1.5e9)
    with pytest.raises(MeasurementError, match="no swept point"):
        band_mask(f, 1.2e9, 1.8e9)


def hand_k(s11, s21, s12, s22):
    """K written out again from the issue's formula, independent of perwake.sparams."""
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))


def test_sp_figures_on_the_synthetic_two_port():
    """conftest.sp_data: |S21| = 15 - f/GHz dB (12.56 dB at 2.44 GHz, which lies between the swept
    2.42 and 2.45 GHz), |S11| = 0.1 + 0.01 f/GHz (greatest in 2.40 to 2.48 GHz at the 2.48 GHz edge:
    20 log10 0.1248), S12 bump at 11 GHz outside the 0.1 to 10 GHz band: K and Delta over the band
    only."""
    f, s11, s21, s12, s22 = sp_data()
    figs = sp_figures(f, s11, s21, s12, s22, f0=2.44e9, fmin=0.1e9, fmax=10e9,
                      s11_f1=2.40e9, s11_f2=2.48e9)
    assert figs["s21_db"] == pytest.approx(12.56, abs=1e-9)
    assert figs["s21_min_band_db"] == pytest.approx(12.52, abs=1e-9)
    assert figs["s21_peak_ghz"] == pytest.approx(SP_PEAK_GHZ, abs=5e-4)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.1248), abs=1e-9)
    inband = (f >= 0.1e9) & (f <= 10e9)
    ks = np.array([hand_k(*(s[i] for s in (s11, s21, s12, s22))) for i in np.nonzero(inband)[0]])
    ds = np.abs(s11 * s22 - s12 * s21)[inband]
    assert figs["k_min"] == pytest.approx(ks.min(), rel=1e-12)
    assert figs["k_min_ghz"] == pytest.approx(f[inband][np.argmin(ks)] / 1e9, abs=1e-12)
    assert figs["delta_max"] == pytest.approx(ds.max(), rel=1e-12)
    # the band matters: over the whole sweep the bump at 11 GHz lowers K and raises |Delta|
    k_all = min(hand_k(*(s[i] for s in (s11, s21, s12, s22))) for i in range(f.size))
    assert k_all < figs["k_min"] - 0.1
    assert np.abs(s11 * s22 - s12 * s21).max() > figs["delta_max"] + 0.01


def test_sp_figures_shape_mismatch():
    f, s11, s21, s12, s22 = sp_data()
    with pytest.raises(MeasurementError, match="S_2_2 has"):
        sp_figures(f, s11, s21, s12, s22[:-1], f0=2.44e9, fmin=0.1e9, fmax=10e9,
                   s11_f1=2.40e9, s11_f2=2.48e9)


@pytest.mark.parametrize("binary", [True, False])
def test_sp_from_raw_and_plan(tmp_path, binary):
    plan_path = make_sp(tmp_path, binary=binary)
    figs = sp_figures_from_plot(read_plot(tmp_path / "sp.raw", scale="frequency"),
                                read_plan(plan_path))
    assert figs["s21_db"] == pytest.approx(12.56, abs=1e-9)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.1248), abs=1e-9)
    assert figs["s21_min_band_db"] == pytest.approx(12.52, abs=1e-9)
    assert figs["s21_peak_ghz"] == pytest.approx(SP_PEAK_GHZ, abs=5e-4)


def test_min_db_in_band():
    """Least 20 log10 |S| over [f1, f2]: swept points inside and both edges interpolated in dB
    (the mirror of max_db_in_band, on the same numbers)."""
    f = np.array([1e9, 2e9, 3e9, 4e9])
    s = 10 ** (np.array([-20.0, -10.0, -30.0, -40.0]) / 20)
    # [1.5, 2.5] GHz: swept point 2 GHz (-10 dB); edges -15 and -20 dB: the upper edge is least
    assert min_db_in_band(f, s, 1.5e9, 2.5e9) == pytest.approx(-20.0, rel=1e-12)
    # [1.2, 2.2] GHz: edges -18 and -14 dB, point -10 dB: the lower edge
    assert min_db_in_band(f, s, 1.2e9, 2.2e9) == pytest.approx(-18.0, rel=1e-12)
    # [2.5, 3.5] GHz: point 3 GHz (-30 dB), edges -20 and -35 dB
    assert min_db_in_band(f, s, 2.5e9, 3.5e9) == pytest.approx(-35.0, rel=1e-12)
    assert min_db_in_band(f, s, 1.0e9, 3.0e9) == pytest.approx(-30.0, rel=1e-12)
    # a dip at a swept point inside the band, both orders of the edges' values
    s2 = 10 ** (np.array([-10.0, -30.0, -20.0, -5.0]) / 20)
    assert min_db_in_band(f, s2, 1.5e9, 3.5e9) == pytest.approx(-30.0, rel=1e-12)
    assert min_db_in_band(f, s2[::-1], 1.5e9, 3.5e9) == pytest.approx(-30.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="does not cover"):
        min_db_in_band(f, s, 0.5e9, 2e9)
    with pytest.raises(MeasurementError, match="empty or reversed"):
        min_db_in_band(f, s, 3e9, 2e9)


def lorentz(f, fc, q=6.0, g=5.0):
    """|S21| of a parallel resonance: g / sqrt(1 + q^2 (f / fc - fc / f)^2), greatest at fc."""
    return g / np.sqrt(1 + q ** 2 * (f / fc - fc / f) ** 2)


@pytest.mark.parametrize("fc", [2.4637e9, 2.45e9, 2.3712e9])
def test_peak_frequency_between_swept_points(fc):
    """A resonance at fc on a 30 MHz grid: the vertex of the parabola through the three greatest
    points (in dB) finds fc within 0.3 MHz, on a point or between points (the nearest swept
    point is up to 15 MHz off)."""
    f = 2.0e9 + 0.03e9 * np.arange(34)
    assert peak_frequency(f, lorentz(f, fc)) == pytest.approx(fc, abs=0.3e6)


def test_peak_frequency_picks_the_greatest_of_two():
    """Two resonances of unequal height, in both orders: the greater one wins (not the first,
    not a dip between them)."""
    f = 1.0e9 + 0.01e9 * np.arange(301)
    a, b = lorentz(f, 1.8e9, g=3.0), lorentz(f, 3.2e9, g=4.0)
    assert peak_frequency(f, a + b) == pytest.approx(3.2e9, abs=5e6)
    a, b = lorentz(f, 1.8e9, g=4.0), lorentz(f, 3.2e9, g=3.0)
    assert peak_frequency(f, a + b) == pytest.approx(1.8e9, abs=5e6)


def test_peak_frequency_at_an_end_of_the_sweep():
    """|S21| greatest at the first or last swept point: that point's frequency (no parabola)."""
    f = np.array([1e9, 2e9, 3e9, 4e9])
    assert peak_frequency(f, np.array([4.0, 3.0, 2.0, 1.0])) == 1e9
    assert peak_frequency(f, np.array([1.0, 2.0, 3.0, 4.0])) == 4e9
    with pytest.raises(MeasurementError, match="zero"):
        peak_frequency(f, np.array([1.0, 0.0, 3.0, 2.0]))
    with pytest.raises(MeasurementError, match="points"):
        peak_frequency(f, np.array([1.0, 2.0, 3.0]))


def test_sp_plan_problems(tmp_path):
    make_sp(tmp_path)
    plot = read_plot(tmp_path / "sp.raw", scale="frequency")
    plan = read_plan(write_plan(tmp_path / "p1.inc", {"sp_f0": "2.44g", "sp_fmin": "0.1g",
                                                      "sp_fmax": "10g", "sp_s11_f1": "2.4g"}))
    with pytest.raises(PlanError, match="sp_s11_f2"):
        sp_figures_from_plot(plot, plan)
    plan["sp_s11_f2"] = 2.48e9
    plan["sp_fmax"] = 20e9                                   # beyond the 11.99 GHz sweep
    with pytest.raises(MeasurementError, match="does not cover"):
        sp_figures_from_plot(plot, plan)
    plan["sp_fmax"] = 10e9
    plan["sp_s11_f1"], plan["sp_s11_f2"] = 2.48e9, 2.40e9    # swapped edges
    with pytest.raises(MeasurementError, match="empty or reversed"):
        sp_figures_from_plot(plot, plan)


@pytest.mark.parametrize("order", [(3.98, 6.98), (6.98, 3.98)])
def test_k_min_ghz_at_the_deeper_of_two_dips(order):
    """S12 with two narrow bumps (one sweep step wide), at 3.98 and 6.98 GHz (swept points); the
    larger bump makes the deeper dip in K, whichever frequency carries it: k_min_ghz names that
    swept point, not the other."""
    f, s11, s21, s12, s22 = sp_data()
    fg = f / 1e9
    big, small = order
    s12 = s12 * (1 + 4 * np.exp(-((fg - big) / 0.03) ** 2) + 2 * np.exp(-((fg - small) / 0.03) ** 2))
    figs = sp_figures(f, s11, s21, s12, s22, f0=2.44e9, fmin=0.1e9, fmax=10e9,
                      s11_f1=2.40e9, s11_f2=2.48e9)
    assert figs["k_min_ghz"] == pytest.approx(big, abs=1e-9)
    inband = (f >= 0.1e9) & (f <= 10e9)
    ks = np.array([hand_k(*(s[i] for s in (s11, s21, s12, s22))) for i in np.nonzero(inband)[0]])
    assert figs["k_min"] == pytest.approx(ks.min(), rel=1e-12)

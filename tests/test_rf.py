"""RF relations on numbers worked by hand: powers, imbalance of unequal arms in both orders, PAE,
and the 1 dB compression point (interpolated between levels, never extrapolated)."""

import numpy as np
import pytest

from perwake.errors import MeasurementError
from perwake.rf import (Compression, available_power_w, compression_point, dbm, delivered_power_w,
                        emf_amplitude, imbalance, interp_at, load_power_w, pae_pct, watts,
                        worst_abs_up_to, wrap_deg)


def test_dbm_and_watts():
    assert dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert dbm(10e-3) == pytest.approx(10.0, rel=1e-12)
    assert dbm(0.5e-3) == pytest.approx(-3.0103, abs=1e-4)
    np.testing.assert_allclose(dbm(np.array([1e-4, 1e-2])), [-10.0, 10.0], rtol=1e-12)
    assert watts(-10.0) == pytest.approx(1e-4, rel=1e-12)
    assert watts(dbm(3.7e-3)) == pytest.approx(3.7e-3, rel=1e-12)
    for bad in (0.0, -1e-3, np.nan):
        with pytest.raises(MeasurementError, match="no dBm"):
            dbm(bad)


def test_source_and_load_powers():
    """-10 dBm available from 50 ohm is an EMF of peak sqrt(8 * 50 * 1e-4) = 0.2 V; 1 V peak across
    50 ohm is 10 mW (|V|^2 / (2 R), not |V|^2 / R)."""
    assert emf_amplitude(-10.0) == pytest.approx(0.2, rel=1e-12)
    assert emf_amplitude(0.0, rs=100.0) == pytest.approx(np.sqrt(0.8), rel=1e-12)
    assert available_power_w(0.2) == pytest.approx(1e-4, rel=1e-12)
    assert available_power_w(0.2j) == pytest.approx(1e-4, rel=1e-12)
    assert load_power_w(1.0) == pytest.approx(10e-3, rel=1e-12)
    assert load_power_w(1.0 * np.exp(1j), r=100.0) == pytest.approx(5e-3, rel=1e-12)


def test_delivered_power():
    vs = 0.2 * np.exp(0.3j)
    # matched input: all the available power
    assert delivered_power_w(vs, vs / 2) == pytest.approx(1e-4, rel=1e-12)
    # 100 ohm input: vin = vs * 100 / 150, P = |vin|^2 / (2 * 100)
    vin = vs * 100 / 150
    assert delivered_power_w(vs, vin) == pytest.approx(abs(vin) ** 2 / 200, rel=1e-12)
    # a pure capacitance takes no power: vin = vs Z / (Z + 50) with Z = -j 80
    z = -80j
    assert delivered_power_w(vs, vs * z / (z + 50)) == pytest.approx(0.0, abs=1e-18)
    # open input
    assert delivered_power_w(vs, vs) == 0.0


@pytest.mark.parametrize("x, y", [(0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170),
                                  (540, 180), (359, -1), (-360, 0), (725, 5)])
def test_wrap_deg(x, y):
    assert wrap_deg(x) == pytest.approx(y, abs=1e-12)


# Gate phasors of unequal arms: |Vgp| / |Vgn| = 10^(amp/20) and Vgp leading Vgn by 180 + err
# degrees; every order and sign, and reference angles that put the pair across the +-180 wrap.
@pytest.mark.parametrize("amp_db", [0.5, -1.7, 0.0])
@pytest.mark.parametrize("err_deg", [5.0, -12.5, 0.0])
@pytest.mark.parametrize("ref_deg", [20.0, 170.0, -175.0])
def test_imbalance_both_orders(amp_db, err_deg, ref_deg):
    vgn = 0.8 * np.exp(1j * np.radians(ref_deg))
    vgp = 0.8 * 10 ** (amp_db / 20) * np.exp(1j * np.radians(ref_deg + 180.0 + err_deg))
    amp, phase = imbalance(vgp, vgn)
    assert amp == pytest.approx(amp_db, abs=1e-12)
    assert phase == pytest.approx(err_deg, abs=1e-9)
    # the other arm larger / leading: the same magnitudes with the opposite signs
    amp2, phase2 = imbalance(vgn, vgp)
    assert amp2 == pytest.approx(-amp_db, abs=1e-12)
    assert phase2 == pytest.approx(-err_deg, abs=1e-9)


def test_imbalance_arrays_and_refusals():
    vgn = np.array([1.0, 1.0, 1.0])
    vgp = np.array([-1.0, -2.0, 1.0])           # antiphase; 6.02 dB larger; in phase (180 off)
    amp, phase = imbalance(vgp, vgn)
    np.testing.assert_allclose(amp, [0.0, 20 * np.log10(2), 0.0], atol=1e-12)
    np.testing.assert_allclose(np.abs(phase), [0.0, 0.0, 180.0], atol=1e-12)
    with pytest.raises(MeasurementError, match="zero"):
        imbalance(0.0, 1.0)
    with pytest.raises(MeasurementError, match="zero"):
        imbalance(1.0, 0.0)


def test_pae_on_known_numbers():
    """Pout 10 mW, Pin 1 mW, Pdc 45 mW: 100 (10 - 1) / 45 = 20 %."""
    assert pae_pct(10e-3, 1e-3, 45e-3) == pytest.approx(20.0, rel=1e-12)
    assert pae_pct(8.9125e-3, 0.25e-3, 41e-3) == pytest.approx(100 * 8.6625 / 41, rel=1e-12)
    assert pae_pct(1e-3, 2e-3, 10e-3) == pytest.approx(-10.0, rel=1e-12)      # a loss: signed
    np.testing.assert_allclose(pae_pct(np.array([10e-3, 20e-3]), 0.0, np.array([50e-3, 50e-3])),
                               [20.0, 40.0], rtol=1e-12)
    for bad in (0.0, -45e-3):
        with pytest.raises(MeasurementError, match="not positive"):
            pae_pct(10e-3, 1e-3, bad)


def test_compression_on_known_numbers():
    """Gain 20, 19.8, 19.5, 18.0 dB at -20, -10, -5, 0 dBm: the target 19.0 dB lies between the
    last two levels, frac = (19.5 - 19) / (19.5 - 18) = 1/3, Pin = -5 + 5/3 dBm, Pout = Pin + 19."""
    cp = compression_point([-20.0, -10.0, -5.0, 0.0], [20.0, 19.8, 19.5, 18.0])
    assert isinstance(cp, Compression)
    assert cp.lo == 2 and cp.frac == pytest.approx(1 / 3, rel=1e-12)
    assert cp.gain_ss_db == 20.0 and cp.gain_db == pytest.approx(19.0)
    assert cp.pin_dbm == pytest.approx(-10 / 3, rel=1e-12)
    assert cp.pout_dbm == pytest.approx(19.0 - 10 / 3, rel=1e-12)
    # a per-level quantity at compression: q[2] + (q[3] - q[2]) / 3
    assert interp_at([0.0, 0.0, 30.0, 36.0], cp) == pytest.approx(32.0, rel=1e-12)
    assert interp_at([0.0, 0.0, 36.0, 30.0], cp) == pytest.approx(34.0, rel=1e-12)


def test_compression_first_crossing_and_expansion():
    """Gain expanding first (+0.3 dB), then crossing twice: the first crossing counts."""
    cp = compression_point([-20, -15, -10, -5, 0, 5], [10.0, 10.3, 9.4, 8.6, 9.2, 7.0])
    assert cp.lo == 2
    assert cp.frac == pytest.approx((9.4 - 9.0) / (9.4 - 8.6), rel=1e-12)
    assert cp.pin_dbm == pytest.approx(-10 + 5 * 0.5, rel=1e-12)
    assert cp.pout_dbm == pytest.approx(-7.5 + 9.0, rel=1e-12)


def test_compression_exactly_on_a_level_and_other_drops():
    cp = compression_point([-10.0, -5.0, 0.0], [15.0, 14.5, 14.0])
    assert (cp.lo, cp.frac) == (1, pytest.approx(1.0))
    assert cp.pin_dbm == pytest.approx(0.0, abs=1e-12)
    cp3 = compression_point([-10.0, -5.0, 0.0, 5.0], [15.0, 14.0, 13.0, 11.0], drop_db=3.0)
    assert cp3.lo == 2 and cp3.frac == pytest.approx(0.5)
    assert cp3.pin_dbm == pytest.approx(2.5) and cp3.pout_dbm == pytest.approx(14.5)


@pytest.mark.parametrize("gains", [
    [20.0, 19.9, 19.5, 19.01],          # 0.99 dB short: extrapolation would put it just above 0 dBm
    [20.0, 20.0, 20.0, 20.0],
    [20.0, 20.5, 21.0, 21.5],           # expanding only
])
def test_compression_never_extrapolated(gains):
    with pytest.raises(MeasurementError, match="not bracketed"):
        compression_point([-20.0, -10.0, -5.0, 0.0], gains)


@pytest.mark.parametrize("pin, gain, match", [
    ([-10.0], [20.0], "at least two"),
    ([-10.0, -5.0], [20.0], "at least two"),
    ([-10.0, -10.0, 0.0], [20.0, 19.0, 17.0], "do not rise"),
    ([-5.0, -10.0, 0.0], [20.0, 19.0, 17.0], "do not rise"),
    ([-10.0, -5.0, 0.0], [20.0, np.nan, 17.0], "not finite"),
])
def test_compression_refusals(pin, gain, match):
    with pytest.raises(MeasurementError, match=match):
        compression_point(pin, gain)


def _cp(lo, frac):
    return Compression(lo=lo, frac=frac, gain_ss_db=15.0, gain_db=14.0, pin_dbm=-5.0,
                       pout_dbm=9.0)


@pytest.mark.parametrize("q, lo, frac, worst", [
    ([-1.0, 0.5, 2.0, 9.0], 2, 0.25, 3.75),    # at compression: 2 + 0.25 (9 - 2); 9 is above it
    ([1.0, -0.5, -2.0, -9.0], 2, 0.25, 3.75),  # the same, negative
    ([-4.0, 0.5, 2.0, 1.0], 2, 0.5, 4.0),      # at the lowest level, negative
    ([4.0, -0.5, -2.0, -1.0], 2, 0.5, 4.0),    # at the lowest level, positive
    ([0.1, -3.0, 0.2, 0.4], 2, 0.5, 3.0),      # a level in between
    ([0.1, 0.2, -3.0, 5.0], 1, 0.0, 0.2),      # frac 0: compression on level lo; level 2 above it
    ([0.1, 0.2, -3.0, 5.0], 1, 1.0, 3.0),      # frac 1: compression on level lo + 1
])
def test_worst_abs_up_to(q, lo, frac, worst):
    """Greatest |q| over levels 0 .. lo and the value interpolated at compression (never level
    lo + 1 itself), whichever order and sign the values have."""
    assert worst_abs_up_to(q, _cp(lo, frac)) == pytest.approx(worst, abs=1e-12)


def test_worst_abs_up_to_refuses_non_finite():
    with pytest.raises(MeasurementError, match="not finite"):
        worst_abs_up_to([0.1, np.nan, 0.3, 0.4], _cp(2, 0.5))

"""The model's equations and fits on synthetic cases whose answers are known analytically: the
physical forms recovered exactly, the node equations' balance and gain per side, the admittance
matrix and gm_n of a three-node network solved by hand, the compression of a chain with a Rapp
power stage, both orders of the band's least oP1dB, and missing, garbled or out-of-range inputs,
which must fail."""

from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from perwake import model as m
from perwake.errors import MeasurementError
from perwake.plan import PlanError, read_plan
from perwake.raw import write_raw
from perwake.rf import emf_amplitude

from conftest import ROOT, Rapp, nonuniform_grid, raised_cosine_envelope

F0 = 2.44e9
W0 = 2 * np.pi * F0
F = np.linspace(2.36e9, 2.52e9, 17)
W = 2 * np.pi * F


# --------------------------------------------------------------------------- physical forms
def test_fit_shunt_exact():
    y = 4.3e-3 + 1j * W * 0.52e-12
    s, r = m.fit_shunt(W, y)
    assert s.g == pytest.approx(4.3e-3, rel=1e-12)
    assert s.c == pytest.approx(0.52e-12, rel=1e-12)
    assert r < 1e-12
    # a transconductance with a negative capacitive part
    s, _ = m.fit_shunt(W, 15.3e-3 - 1j * W * 108e-15)
    assert s.c == pytest.approx(-108e-15, rel=1e-12)


def test_fit_tank_exact():
    """Y_t = 1 / (R + j w L) + G + j w C with the tank coil of ip/coils.lib's form (12.4 nH, Q 12
    at 2.44 GHz: R = w0 L / 12 = 15.84 ohm) and 47 fF: every parameter comes back."""
    r, l, g, c = W0 * 12.4e-9 / 12, 12.4e-9, 0.05e-3, 47e-15
    tank, res = m.fit_tank(W, 1 / (r + 1j * W * l) + g + 1j * W * c)
    assert tank.r == pytest.approx(r, rel=1e-6)
    assert tank.l == pytest.approx(l, rel=1e-9)
    assert tank.g == pytest.approx(g, rel=1e-5)
    assert tank.c == pytest.approx(c, rel=1e-6)
    assert res < 1e-9


def test_fit_tank_needs_a_coil():
    with pytest.raises(MeasurementError, match="no inductive part"):
        m.fit_tank(W, 1e-3 + 1j * W * 1e-12)


def test_fit_divider_and_quadratic_exact():
    a, b = 0.357, 4.8e8
    d, r = m.fit_divider(W, 1 / (1 + a - 1j * b / W))
    assert (d.a, d.b) == (pytest.approx(a, rel=1e-12), pytest.approx(b, rel=1e-9))
    assert r < 1e-12
    h = (-1.7 + 0.85j, 3.9 + 9.9j, 50.0 - 21.6j)
    x = (F - F0) / F0
    q, r = m.fit_quadratic(F, h[0] + h[1] * x + h[2] * x ** 2, F0)
    np.testing.assert_allclose(q.h, h, rtol=1e-8)
    assert q(F0) == pytest.approx(h[0], rel=1e-12)


@pytest.mark.parametrize("bad", ["nan", "short", "zero"])
def test_fits_refuse_garbled_input(bad):
    y = 4.3e-3 + 1j * W * 0.52e-12
    w = W
    if bad == "nan":
        y = y.copy()
        y[3] = np.nan
    elif bad == "short":
        w, y = W[:2], y[:2]
    else:
        y = np.zeros_like(y)
    with pytest.raises(MeasurementError):
        m.fit_shunt(w, y)


def test_fit_residual_sees_a_wrong_form():
    """A series R-C branch (node A's AC-coupled shunt) is not G + j w C: the residual says so."""
    y = 1 / (253.0 + 1 / (1j * W * 2.4e-12)) + 1j * W * 0.4e-12
    _, r_narrow = m.fit_shunt(W, y)
    w_wide = 2 * np.pi * np.linspace(0.5e9, 5e9, 30)
    y_wide = 1 / (253.0 + 1 / (1j * w_wide * 2.4e-12)) + 1j * w_wide * 0.4e-12
    _, r_wide = m.fit_shunt(w_wide, y_wide)
    assert r_narrow < 0.01 < r_wide


# --------------------------------------------------------------------------- node equations
def balanced_driver(g_a=4.0e-3, c_a=0.65e-12, l_t=12.4e-9, g_b=3.8e-3, gm_n=15e-3):
    """A driver at balance at f0: the tank's coil alone (G = C = 0 besides its loss) resonates
    with C_A / 2, so 2 B_t = -w0 C_A needs 1 / (w0 L)-type susceptance; the coil's series R sets
    G_t; gm_p = G_A + 2 G_t (real). Returns the driver and G_t, B_t at f0."""
    r_t = W0 * l_t / 12
    coil = 1 / (r_t + 1j * W0 * l_t)
    # C of the tank so that B_t = Im(coil) + w0 C = -w0 C_A / 2
    c_t = (-W0 * c_a / 2 - coil.imag) / W0
    tank = m.Tank(r=r_t, l=l_t, g=0.0, c=c_t)
    yt0 = tank(W0)
    assert yt0.imag == pytest.approx(-W0 * c_a / 2, rel=1e-12)
    drv = m.Driver(y_a=m.Shunt(g_a, c_a), y_b=m.Shunt(g_b, -2 * yt0.imag / W0), y_t=tank,
                   gm_p=m.Shunt(g_a + 2 * yt0.real, 0.0), gm_n=m.Shunt(gm_n, 0.0))
    return drv, yt0


def test_balance_and_gain_per_side():
    """At gm_p = G_A + 2 G_t and 2 B_t = -w C_A: v_A = -v_B; with node B resonant too
    (w C_B = -2 B_t) the gain per side is gm_n / (G_B + 2 G_t)."""
    drv, yt0 = balanced_driver()
    assert drv.balance(W0) == pytest.approx(-1.0, abs=1e-12)
    v_a, v_b = drv.nodes(W0, 1.0)
    assert v_a == pytest.approx(-v_b, rel=1e-12)
    assert v_b == pytest.approx(-15e-3 / (3.8e-3 + 2 * yt0.real), rel=1e-12)
    ga, gb = drv.gain_per_side(W0)
    assert (ga, gb) == (pytest.approx(v_a, rel=1e-12), pytest.approx(v_b, rel=1e-12))
    # off balance (gm_p 10% high): v_A / v_B = -(1 + 0.1 gm_p / (Y_A + Y_t)), with Y_A + Y_t =
    # G_A + G_t - j B_t at balance
    off = m.Driver(drv.y_a, drv.y_b, drv.y_t, m.Shunt(drv.gm_p.g * 1.1, 0.0), drv.gm_n)
    expect = -(1 + 0.1 * drv.gm_p.g / (4e-3 + yt0.real - 1j * yt0.imag))
    assert off.balance(W0) == pytest.approx(expect, rel=1e-12)


def test_nodes_satisfy_kcl_with_injection():
    drv = m.Driver(m.Shunt(4.3e-3, 0.52e-12), m.Shunt(3.8e-3, 0.72e-12),
                   m.Tank(16.9, 12.37e-9, -4.7e-5, 47e-15), m.Shunt(5.25e-3, -64e-15),
                   m.Shunt(15.3e-3, -108e-15))
    i_a, i_b, v_g = 1e-3 * (0.3 - 0.2j), -2e-3j, 0.07 * np.exp(0.4j)
    v_a, v_b = drv.nodes(W, v_g, i_a, i_b)
    yt, ya, yb, gp, gn = drv.y_t(W), drv.y_a(W), drv.y_b(W), drv.gm_p(W), drv.gm_n(W)
    np.testing.assert_allclose((ya + yt) * v_a + (gp - yt) * v_b, i_a, rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(-yt * v_a + (yb + yt) * v_b, i_b - gn * v_g, rtol=1e-12, atol=1e-18)


def test_nodes_with_the_input_reaching_node_a():
    """gm_x: the input's injection at A (the package's shared wires) enters the first row of the
    node equations; gain_per_side agrees with the nodes, and gm_x = 0 is the driver without it."""
    base = m.Driver(m.Shunt(4.3e-3, 0.52e-12), m.Shunt(3.8e-3, 0.72e-12),
                    m.Tank(16.9, 12.37e-9, -4.7e-5, 47e-15), m.Shunt(5.25e-3, -64e-15),
                    m.Shunt(15.3e-3, -108e-15))
    drv = m.Driver(base.y_a, base.y_b, base.y_t, base.gm_p, base.gm_n, m.Shunt(0.6e-3, 20e-15))
    v_g = 0.07 * np.exp(0.4j)
    v_a, v_b = drv.nodes(W, v_g)
    yt, ya, yb, gp, gn = drv.y_t(W), drv.y_a(W), drv.y_b(W), drv.gm_p(W), drv.gm_n(W)
    gx = drv.gm_x(W)
    np.testing.assert_allclose((ya + yt) * v_a + (gp - yt) * v_b, gx * v_g, rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(-yt * v_a + (yb + yt) * v_b, -gn * v_g, rtol=1e-12, atol=1e-18)
    ga, gb = drv.gain_per_side(W)
    np.testing.assert_allclose(ga * v_g, v_a, rtol=1e-12)
    np.testing.assert_allclose(gb * v_g, v_b, rtol=1e-12)
    # gm_x moves the nodes: neither is the driver's without it
    v_a0, v_b0 = base.nodes(W, v_g)
    assert np.min(np.abs(v_a - v_a0)) > 1e-3 * np.max(np.abs(v_a0))
    # the input run's first row gives gm_x back
    y = drv.matrix(W)
    gm_n, gm_x = m.gm_n_from_input(y, v_a, v_b, v_g)
    np.testing.assert_allclose(gm_n, gn, rtol=1e-10)
    np.testing.assert_allclose(gm_x, gx, rtol=1e-10)


def test_node_parameters_from_admittance_matrix():
    """Y = [[Y_A + Y_t, gm_p - Y_t], [-Y_t, Y_B + Y_t]] taken apart again, and Z = Y^-1 from the
    injection runs' columns inverted back."""
    drv = m.Driver(m.Shunt(4.3e-3, 0.52e-12), m.Shunt(3.8e-3, 0.72e-12),
                   m.Tank(16.9, 12.37e-9, -4.7e-5, 47e-15), m.Shunt(5.25e-3, -64e-15),
                   m.Shunt(15.3e-3, -108e-15))
    y = drv.matrix(W)
    z = np.linalg.inv(y)
    y_back = m.admittance_matrix((z[:, 0, 0], z[:, 1, 0]), (z[:, 0, 1], z[:, 1, 1]))
    np.testing.assert_allclose(y_back, y, rtol=1e-10)
    par = m.node_parameters(y_back)
    np.testing.assert_allclose(par["y_t"], drv.y_t(W), rtol=1e-9)
    np.testing.assert_allclose(par["y_a"], drv.y_a(W), rtol=1e-9)
    np.testing.assert_allclose(par["y_b"], drv.y_b(W), rtol=1e-9)
    np.testing.assert_allclose(par["gm_p"], drv.gm_p(W), rtol=1e-9)
    with pytest.raises(MeasurementError, match="singular"):
        m.admittance_matrix((np.ones(3), np.ones(3)), (np.ones(3), np.ones(3)))


def three_node_runs():
    """The driver's three nodes G, A, B solved by hand (a 3x3 nodal matrix): G loaded by Y_G
    (the source network folded in as a Norton current i_src), the NMOS (gm from G into B, Cgd
    between G and B), and the node pair A, B. Returns (Z columns of injections at A and B with
    i_src = 0, node voltages of the input run, v_g with B held at ground)."""
    gm, cgd = 15.2e-3, 30e-15
    y_g0 = 20.8e-3 + 1j * W * 0.22e-12 + 1 / (50 + 1 / (1j * W * 2e-12))
    ya, yb = 4.3e-3 + 1j * W * 0.52e-12, 3.8e-3 + 1j * W * 0.70e-12
    yt = m.Tank(16.9, 12.37e-9, 0.0, 47e-15)(W)
    gp = 5.25e-3 - 1j * W * 64e-15
    ycgd = 1j * W * cgd
    n = W.size
    # rows: KCL at G, A, B; unknowns v_G, v_A, v_B
    mat = np.zeros((n, 3, 3), dtype=complex)
    mat[:, 0, 0], mat[:, 0, 2] = y_g0 + ycgd, -ycgd
    mat[:, 1, 1], mat[:, 1, 2] = ya + yt, gp - yt
    mat[:, 2, 0], mat[:, 2, 1], mat[:, 2, 2] = gm - ycgd, -yt, yb + yt + ycgd
    i_src = 0.01 * np.exp(0.2j)
    sol = lambda rhs, mm=mat: np.linalg.solve(mm, rhs[..., None])[..., 0]
    za = sol(np.tile([0, 1, 0], (n, 1)).astype(complex))
    zb = sol(np.tile([0, 0, 1], (n, 1)).astype(complex))
    vin = sol(np.tile([i_src, 0, 0], (n, 1)).astype(complex))
    vg_b0 = i_src / (y_g0 + ycgd)              # B at AC ground: G alone
    return dict(za=za, zb=zb, vin=vin, vg_b0=vg_b0, gm=gm, cgd=cgd, ya=ya, yb=yb, yt=yt, gp=gp,
                y_g0=y_g0)


def test_gm_n_is_the_norton_transconductance():
    """With Y measured with the input network in place and v_g read with B at AC ground, gm_n =
    gm - j w Cgd exactly, and the 2x2 node equations reproduce the input run's v_A, v_B; the
    input run's own gate voltage (with the Miller feedback from B) would not give that form."""
    r = three_node_runs()
    y = m.admittance_matrix((r["za"][:, 1], r["za"][:, 2]), (r["zb"][:, 1], r["zb"][:, 2]))
    v_a, v_b = r["vin"][:, 1], r["vin"][:, 2]
    gm_n, check = m.gm_n_from_input(y, v_a, v_b, r["vg_b0"])
    np.testing.assert_allclose(gm_n, r["gm"] - 1j * W * r["cgd"], rtol=1e-9)
    assert np.max(np.abs(check)) < 1e-9 * np.max(np.abs(gm_n))
    s, res = m.fit_shunt(W, gm_n)
    assert (s.g, s.c) == (pytest.approx(r["gm"], rel=1e-9), pytest.approx(-r["cgd"], rel=1e-6))
    par = m.node_parameters(y)
    drv = m.Driver(m.fit_shunt(W, par["y_a"])[0], m.fit_shunt(W, par["y_b"])[0],
                   m.fit_tank(W, par["y_t"])[0], m.fit_shunt(W, par["gm_p"])[0], s)
    va2, vb2 = drv.nodes(W, r["vg_b0"])
    assert m._residual(v_a, va2) < 0.01 and m._residual(v_b, vb2) < 0.01
    # with the input run's gate voltage the 'transconductance' carries the feedback's frequency
    gm_bad, _ = m.gm_n_from_input(y, v_a, v_b, r["vin"][:, 0])
    assert m.fit_shunt(W, gm_bad)[1] > 10 * res


def test_input_network():
    """v_g / v_s = (1 / Y_g) / (R_s + 1 / Y_in + 1 / Y_g): 50 ohm into 50 ohm through a block
    of negligible impedance is 1/2; with a 2 pF block at 2.44 GHz (Z = -j 32.6 ohm) it is
    50 / (100 - j 32.6)."""
    big = m.InputNetwork(rs=50.0, y_in=m.Shunt(1e9, 0.0), y_g=m.Shunt(1 / 50, 0.0))
    assert big.transfer(W0) == pytest.approx(0.5, rel=1e-9)
    inp = m.InputNetwork(rs=50.0, y_in=m.Shunt(0.0, 2e-12), y_g=m.Shunt(1 / 50, 0.0))
    zc = 1 / (1j * W0 * 2e-12)
    assert inp.transfer(W0) == pytest.approx(50 / (100 + zc), rel=1e-12)
    assert abs(zc) == pytest.approx(32.6, abs=0.05)


# --------------------------------------------------------------------------- large signal
def test_level_curve_interpolates_and_refuses_extrapolation():
    x = np.array([-20.0, -10.0, -5.0, 0.0])
    c = 10 ** (np.array([0, -0.1, -0.5, -2.0]) / 20) * np.exp(1j * np.radians([0, -1, -3, -8]))
    lc = m.LevelCurve(x, c)
    np.testing.assert_allclose(lc(x), c, rtol=1e-12)
    mid = lc(np.linspace(-20, 0, 41))
    assert np.all(np.diff(20 * np.log10(np.abs(mid))) <= 1e-12)      # monotone (PCHIP)
    with pytest.raises(MeasurementError, match="no extrapolation"):
        lc(0.5)
    with pytest.raises(MeasurementError, match="do not rise"):
        m.LevelCurve(x[::-1], c)
    with pytest.raises(MeasurementError):
        m.LevelCurve(x, c[:3])
    with pytest.raises(MeasurementError):
        m.LevelCurve(x, np.where(x == -5, np.nan, c))


def linear_chain(k_vd: float, ps_curve: m.LevelCurve, c_p=None, c_n=None, h=None):
    """A chain whose gates are exactly v_GP = k/2 v_s, v_GN = -k/2 v_s: a balanced driver with a
    real gain per side (input network and dividers with no effect), then the power stage."""
    drv, _ = balanced_driver()
    g_side = abs(drv.gain_per_side(W0)[1])
    inp = m.InputNetwork(rs=50.0, y_in=m.Shunt(1e12, 0.0), y_g=m.Shunt(1e-12, 0.0))   # v_g = v_s
    div = m.Divider(a=(g_side / (k_vd / 2)) - 1.0, b=0.0)                               # scale
    flat = m.LevelCurve([-30.0, 10.0], [1.0, 1.0])
    h = h or m.Quadratic(F0, (2.0 + 0j, 0j, 0j))
    return m.Chain(rs=50.0, inp=inp, drv=drv, t_p=div, t_n=div, c_p=c_p or flat, c_n=c_n or flat,
                   ps=m.PowerStage(h=h, c=ps_curve))


def rapp_ps_curve(amp: Rapp, x_db):
    """c_S(|v_d|) of a Rapp stage against 20 log10 |v_d|, with AM-PM, relative to its first
    point (as the fixture normalises it)."""
    vd = 10 ** (np.asarray(x_db) / 20)
    c = amp.comp(amp.x(vd)) * np.exp(1j * np.radians(amp.ampm_deg(vd)))
    return m.LevelCurve(x_db, c / c[0])


def test_chain_compression_of_a_rapp_stage():
    """Gates v_d = k v_s (k = 1.2) into a Rapp stage (gain 1 against |v_d|, vsat 1.2, p 2) behind
    H = 2: the 1 dB point is where c(x) falls 1 dB below its value at the grid's first level;
    oP1dB = 10 log10(|2 k_c v_d,c|^2 / 100 / 1 mW) with v_d,c = x_c vsat (analytic)."""
    amp = Rapp(gain=1.0, vsat=1.2, p=2.0, alpha_deg=10.0)
    k = 1.2
    ps = rapp_ps_curve(amp, np.linspace(-60, 10, 400))
    chain = linear_chain(k, ps)
    cp, cc = chain.compression(F0, 0.05)
    vd0 = k * emf_amplitude(-30.0)                       # the grid starts at the curve's -30 dBm
    c_ref = amp.comp(amp.x(vd0)) / amp.comp(amp.x(10 ** (-60 / 20)))
    x_c = amp.x_at_drop(amp.comp(amp.x(vd0)))
    vd_c = x_c * amp.vsat
    c_c = amp.comp(x_c) / amp.comp(amp.x(10 ** (-60 / 20)))
    op1db = 10 * np.log10(abs(2 * c_c * vd_c) ** 2 / 100 / 1e-3)
    assert cp.pout_dbm == pytest.approx(op1db, abs=0.01)
    assert cp.gain_ss_db == pytest.approx(10 * np.log10((2 * k * c_ref) ** 2 / 100 * 400), abs=1e-3)
    assert np.max(np.abs(cc.imb_amp_db)) < 1e-9
    # AM-PM at compression: alpha x^2 / (1 + x^2) at x_c, less its value at the first level
    ampm = m.at_compression(cc.phase_deg - cc.phase_deg[0], cp)
    x0 = amp.x(vd0)
    expect = 10 * (x_c ** 2 / (1 + x_c ** 2) - x0 ** 2 / (1 + x0 ** 2))
    assert ampm == pytest.approx(expect, abs=0.02)
    # small-signal gain of the linear equations: |H k|^2 / (2 R_L) over 1 / (8 R_s)
    assert chain.small_signal_gain_db(F0) == pytest.approx(10 * np.log10((2 * k) ** 2 * 4),
                                                           abs=1e-9)


def test_chain_driver_compression_per_side():
    """With the power stage linear, a 2 dB compression of GP alone from -10 dBm on (and GN flat)
    compresses v_d = v_GP - v_GN by 20 log10((10^(-2/20) + 1) / 2) = -0.95 dB: no 1 dB point, so
    no figure; with both sides compressed by 2 dB the 1 dB point lies where the ramp reaches
    1 dB."""
    ps = m.LevelCurve([-60.0, 20.0], [1.0, 1.0])
    x = np.array([-30.0, -10.0, 0.0, 10.0])
    ramp = m.LevelCurve(x, 10 ** (np.array([0, 0, -2.0, -2.0]) / 20) + 0j)
    one = linear_chain(1.2, ps, c_p=ramp)
    with pytest.raises(MeasurementError, match="not bracketed"):
        one.compression(F0, 0.05)
    cc = one.curve(F0, np.array([-30.0, 10.0]))
    drop = 20 * np.log10((10 ** -0.1 + 1) / 2)
    assert cc.gain_db[1] - cc.gain_db[0] == pytest.approx(drop, abs=1e-9)
    assert cc.imb_amp_db[1] == pytest.approx(-2.0, abs=1e-9)
    both = linear_chain(1.2, ps, c_p=ramp, c_n=ramp)
    cp, _ = both.compression(F0, 0.05)
    # PCHIP through (-10, 0 dB) and (0, -2 dB) with flat ends: the 1 dB point lies between them
    assert -10.0 < cp.pin_dbm < 0.0
    assert cp.gain_db == pytest.approx(cp.gain_ss_db - 1.0, abs=1e-12)


@pytest.mark.parametrize("slope", [+1.0, -1.0])
def test_band_least_op1db_both_orders(slope):
    """H_S rising or falling across the band: oP1dB follows |H_S| (the stage compresses against
    |v_d|), and the least over the band is at the end where |H_S| is least, in both orders."""
    amp = Rapp(gain=1.0, vsat=1.2, p=2.0)
    ps = rapp_ps_curve(amp, np.linspace(-60, 10, 400))
    h = m.Quadratic(F0, (2.0 + 0j, slope * 10.0 + 0j, 0j))       # +-3.3% across 2.40-2.48 GHz
    chain = linear_chain(1.2, ps, h=h)
    band = np.linspace(2.40e9, 2.48e9, 9)
    op = np.array([chain.compression(f, 0.05)[0].pout_dbm for f in band])
    least = int(np.argmin(op))
    assert least == (0 if slope > 0 else band.size - 1)
    assert op.max() - op.min() == pytest.approx(20 * np.log10((2 + 10 * 0.04e9 / F0 * 1) /
                                                             (2 - 10 * 0.04e9 / F0)), abs=0.02)


def test_chain_refuses_levels_outside_the_fixtures():
    amp = Rapp(gain=1.0, vsat=1.2, p=2.0)
    # the power stage measured only up to 0.3 V: the chain stops before compression
    short = linear_chain(1.2, rapp_ps_curve(amp, np.linspace(-60, 20 * np.log10(0.3), 50)))
    with pytest.raises(MeasurementError, match="not bracketed"):
        short.compression(F0, 0.05)
    # its lowest level above the chain's first gate amplitude
    high = linear_chain(1.2, rapp_ps_curve(amp, np.linspace(-10, 10, 50)))
    with pytest.raises(MeasurementError, match="outside the power-stage fixture"):
        high.compression(F0, 0.05)
    ok = linear_chain(1.2, rapp_ps_curve(amp, np.linspace(-60, 10, 50)))
    with pytest.raises(MeasurementError, match="leaves the driver"):
        ok.curve(F0, np.array([-40.0, 0.0]))


# --------------------------------------------------------------------------- plan, runs, logs
def test_project_plan_reads():
    mp = m.model_plan(read_plan(ROOT / "benches" / "model_plan.inc"))
    assert mp.f0 == 2.44e9 and len(mp.drv.levels) == m.DECK_LEVELS["model_drv"]
    assert len(mp.ps.levels) == m.DECK_LEVELS["model_ps"]
    assert mp.band_freqs()[0] >= mp.ac[0] and mp.band_freqs()[-1] <= mp.ac[1]


def plan_values(**over):
    v = read_plan(ROOT / "benches" / "model_plan.inc")
    v.update(over)
    return v


@pytest.mark.parametrize("over, match", [
    ({"model_drv_n": 10}, "8 levels"),
    ({"model_drv_twin": 30e-9}, "overlaps"),
    ({"model_drv_lvl3": -13}, "do not rise"),
    ({"model_band_f2": 2.6e9}, "model_band_f2"),
    ({"model_dt": 60e-12}, "1/8"),
])
def test_plan_refusals(over, match):
    with pytest.raises(PlanError, match=match):
        m.model_plan(plan_values(**over))


def test_plan_missing_value():
    v = plan_values()
    del v["model_ps_v4"]
    with pytest.raises(PlanError, match="model_ps_v4"):
        m.model_plan(v)


GOOD_LOG = """Circuit: * perwake model bench, run drv
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 17
binary raw file "drv_ac_in.raw"
"""


@pytest.mark.parametrize("line", ["Note: Transient op started", "Error: no such vector v(xx)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "tran simulation(s) aborted"])
def test_check_log_fails_on_failures(tmp_path, line):
    (tmp_path / "run.log").write_text(GOOD_LOG + line + "\n")
    with pytest.raises(MeasurementError):
        m.check_log(tmp_path / "run.log")


def test_check_log_good_empty_missing(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    m.check_log(tmp_path / "run.log")
    (tmp_path / "empty.log").write_text("  \n")
    with pytest.raises(MeasurementError, match="empty"):
        m.check_log(tmp_path / "empty.log")
    with pytest.raises(MeasurementError, match="not found"):
        m.check_log(tmp_path / "none.log")


def test_deck_text(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* a body\n.include $ROOT/benches/model_plan.inc\n.control\nop\n.endc\n.end\n")
    text = m.deck_text(body, "title", tmp_path / "h.spice", tmp_path / "c.spice",
                       {"model_vbd": 1.0287564783}, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f'.include "{tmp_path / "h.spice"}"' and lines[2].endswith('c.spice"')
    assert ".param model_vbd=1.028756478" in text
    assert f".include {tmp_path}/benches/model_plan.inc" in text and "$ROOT" not in text
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    body.write_text("* no control\n.end\n")
    with pytest.raises(MeasurementError, match="control"):
        m.deck_text(body, "t", tmp_path / "h", tmp_path / "c", None)


# --------------------------------------------------------------------------- fixtures' readers
def stepped(steps: m.Steps, amps, seed):
    """Envelope through `amps` with the plan's raised-cosine steps, on a random grid."""
    t_end = steps.t0 + len(amps) * steps.tstep
    t = nonuniform_grid(t_end, 1 / (40 * F0), 1 / (20 * F0), seed=seed)
    return t, raised_cosine_envelope(t, steps.t0, steps.tstep, steps.tramp, amps)


def test_driver_curves_from_a_synthetic_transient(tmp_path):
    """GP compresses by 0.3 dB per dB above -9 dBm with 2 deg per dB of AM-PM, GN by half: the
    per-side curves come back at the levels, relative to the lowest."""
    mp = m.model_plan(plan_values())
    lv = np.array(mp.drv.levels)
    t, env = stepped(mp.drv, emf_amplitude(lv), seed=21)
    over = np.clip(lv + 9, 0, None)
    lvl_t = np.interp(env, emf_amplitude(lv), lv)          # the level in force at each time
    over_t = np.clip(lvl_t + 9, 0, None)
    w = 2 * np.pi * F0
    vs = env * np.cos(w * t)
    gp = 0.9 * env * 10 ** (-0.3 * over_t / 20) * np.cos(w * t - 0.2 + np.radians(2 * over_t))
    gn = 0.85 * env * 10 ** (-0.15 * over_t / 20) * np.cos(w * t + np.pi - 0.2)
    write_raw(tmp_path / "drv_tran.raw", ["time", "v(vs)", "v(gp)", "v(gn)"],
              ["time"] + ["voltage"] * 3, np.vstack([t, vs, gp, gn]))
    c_p, c_n, _ = m.driver_curves(tmp_path, mp)
    np.testing.assert_allclose(20 * np.log10(np.abs(c_p.c)), -0.3 * over, atol=2e-3)
    np.testing.assert_allclose(np.degrees(np.angle(c_p.c)), 2 * over, atol=0.05)
    np.testing.assert_allclose(20 * np.log10(np.abs(c_n.c)), -0.15 * over, atol=2e-3)
    # a deck whose source disagrees with the plan (levels 1 dB high) fails
    write_raw(tmp_path / "drv_tran.raw", ["time", "v(vs)", "v(gp)", "v(gn)"],
              ["time"] + ["voltage"] * 3, np.vstack([t, vs * 10 ** 0.05, gp, gn]))
    with pytest.raises(MeasurementError, match="plan"):
        m.driver_curves(tmp_path, mp)


def test_power_stage_from_synthetic_runs(tmp_path):
    """An AC run with an exact quadratic H_S and a transient of a Rapp stage: H_S, and c_S at the
    measured gate amplitudes, come back; a truncated transient fails."""
    mp = m.model_plan(plan_values())
    f1, f2, n = mp.ac
    f = np.linspace(f1, f2, n)
    x = (f - F0) / F0
    h = 1.9 * np.exp(2.67j) * (1 + 3 * x - 40 * x ** 2)
    vgp = 0.5 * np.exp(0.1j) * np.ones_like(f)
    vgn = -0.45 * np.exp(0.12j) * np.ones_like(f)
    write_raw(tmp_path / "ps_ac.raw", ["frequency", "v(gp)", "v(gn)", "v(rfout)"],
              ["frequency"] + ["voltage"] * 3, np.vstack([f + 0j, vgp, vgn, h * (vgp - vgn)]),
              plotname="AC Analysis")
    amp = Rapp(gain=1.0, vsat=1.2, p=2.0, alpha_deg=10.0)
    emf = np.array(mp.ps.levels)
    t, env = stepped(mp.ps, emf, seed=23)
    w = 2 * np.pi * F0
    vd_amp = 0.46 * 2 * env                                    # gates at 0.46 of the EMF a side
    out_amp = 1.9 * vd_amp * amp.comp(amp.x(vd_amp))
    ve = env * np.sin(w * t)
    gp = 0.46 * env * np.sin(w * t)
    gn = -gp
    out = out_amp * np.sin(w * t + 2.67 + np.radians(amp.ampm_deg(vd_amp)))
    write_raw(tmp_path / "ps_tran.raw", ["time", "v(ve)", "v(gp)", "v(gn)", "v(rfout)"],
              ["time"] + ["voltage"] * 4, np.vstack([t, ve, gp, gn, out]))
    ps, res, _ = m.fit_power_stage(tmp_path, mp)
    assert res["h_ps"] < 1e-9
    assert ps.h(F0) == pytest.approx(1.9 * np.exp(2.67j), rel=1e-9)
    vd = 0.92 * emf
    expect = amp.comp(amp.x(vd)) / amp.comp(amp.x(vd[0]))
    np.testing.assert_allclose(np.abs(ps.c.c), expect, rtol=2e-3)
    np.testing.assert_allclose(ps.c.x, 20 * np.log10(vd), atol=0.01)
    cut = t < mp.ps.t0 + 7 * mp.ps.tstep
    write_raw(tmp_path / "ps_tran.raw", ["time", "v(ve)", "v(gp)", "v(gn)", "v(rfout)"],
              ["time"] + ["voltage"] * 4, np.vstack([t[cut], ve[cut], gp[cut], gn[cut], out[cut]]))
    with pytest.raises(MeasurementError, match="does not cover"):
        m.fit_power_stage(tmp_path, mp)


def test_ac_run_with_the_wrong_point_count_fails(tmp_path):
    f = np.linspace(2.36e9, 2.52e9, 5)
    write_raw(tmp_path / "ps_ac.raw", ["frequency", "v(gp)", "v(gn)", "v(rfout)"],
              ["frequency"] + ["voltage"] * 3, np.vstack([f + 0j] + [np.ones(5, complex)] * 3),
              plotname="AC Analysis")
    with pytest.raises(MeasurementError, match="planned"):
        m.fit_power_stage(tmp_path, m.model_plan(plan_values()))


# --------------------------------------------------------------------------- the command
def test_command_without_signoff_prints_no_figure(tmp_path):
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "perwake.model"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_DIR is not set" in run.stderr and " = " not in run.stderr


def test_command_with_garbled_runs_prints_no_figure(tmp_path):
    """--no-sim over a run folder whose logs are good but whose op.raw is garbled: exit 1."""
    import os
    for name in ("op", "drv", "ps", "chain"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(GOOD_LOG)
    (tmp_path / "op" / "op.raw").write_bytes(b"Title: x\nNo. Variables: 3\ngarbage")
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "c.spice").write_text("* c\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "c.spice"), SIGNOFF_CORNER="tt")
    run = subprocess.run([sys.executable, "-m", "perwake.model", "--no-sim"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "perwake.model: error:" in run.stderr


def test_chain_figures_from_a_synthetic_transient(tmp_path):
    """The RF chain run (d): a Rapp stage driven from the 50 ohm source's EMF at the pa plan's
    levels; oP1dB, the lowest level's gain and AM-PM as compression_point and the pa
    measurement's definitions give them from the exact per-level values."""
    from perwake.pa import pa_plan
    from perwake.rf import compression_point, dbm
    mp = m.model_plan(plan_values())
    lv = np.array(pa_plan(read_plan(ROOT / "benches" / "pa_plan.inc")).levels_dbm)
    t0, tstep, tramp, twin = mp.chain
    steps = m.Steps(f0=F0, t0=t0, tstep=tstep, tramp=tramp, twin=twin, levels=tuple(lv))
    t, env = stepped(steps, emf_amplitude(lv), seed=33)
    amp = Rapp(gain=12.0, vsat=1.6, p=2.0, alpha_deg=-8.0)
    w = 2 * np.pi * F0
    vs = env * np.cos(w * t)
    vout = amp.out_amp(env) * np.cos(w * t + 0.4 + np.radians(amp.ampm_deg(env)))
    write_raw(tmp_path / "chain_tran.raw", ["time", "v(vs)", "v(rfout)"],
              ["time"] + ["voltage"] * 2, np.vstack([t, vs, vout]))
    figs = m.chain_figures(tmp_path, mp, lv)
    a = emf_amplitude(lv)
    gain = dbm(amp.out_amp(a) ** 2 / (2 * 50.0)) - lv
    cp = compression_point(lv, gain)
    ph = amp.ampm_deg(a)
    assert figs["op1db_dbm"] == pytest.approx(cp.pout_dbm, abs=0.01)
    assert figs["gain_db"] == pytest.approx(gain[0], abs=0.01)
    assert figs["am_pm_deg"] == pytest.approx(m.at_compression(ph - ph[0], cp), abs=0.05)
    # a deck whose source disagrees with the pa plan fails
    with pytest.raises(MeasurementError, match="plan"):
        m.chain_figures(tmp_path, mp, lv + 1.0)


def test_shunt_conductance_slope_recovered():
    """A conductance that moves across the band (G0 + G1 x, x = w / W_REF - 1) and a capacitance
    are fitted back exactly; a constant G gives G1 = 0; a slope of the other sign too."""
    for g1 in (2.5e-4, -2.5e-4, 0.0):
        y = 4.1e-3 + g1 * (W / m.W_REF - 1.0) + 1j * W * 0.61e-12
        s, res = m.fit_shunt(W, y)
        assert (s.g, s.g1, s.c) == (pytest.approx(4.1e-3, rel=1e-9), pytest.approx(g1, abs=1e-12),
                                    pytest.approx(0.61e-12, rel=1e-9))
        assert res < 1e-9
    # a factor of 2 in the slope is not fitted as the same shunt
    y2 = 4.1e-3 + 5e-4 * (W / m.W_REF - 1.0)
    assert m.fit_shunt(W, y2)[0].g1 == pytest.approx(5e-4, rel=1e-9)


def test_shunt_capacitance_slope_recovered():
    """A susceptance that is not w C alone across the band (what a node sees of a resonance outside
    it): j w (C0 + C1 x), slopes of both signs, fitted back exactly with the conductance's slope;
    a constant C gives C1 = 0."""
    for c1 in (0.2e-12, -0.2e-12, 0.0):
        y = 4.1e-3 - 1.5e-4 * (W / m.W_REF - 1.0) + 1j * W * (0.61e-12 + c1 * (W / m.W_REF - 1.0))
        s, res = m.fit_shunt(W, y)
        assert (s.c, s.c1, s.g, s.g1) == (pytest.approx(0.61e-12, rel=1e-9),
                                          pytest.approx(c1, abs=1e-21),
                                          pytest.approx(4.1e-3, rel=1e-9),
                                          pytest.approx(-1.5e-4, rel=1e-9))
        assert res < 1e-9


@pytest.mark.parametrize("g1", [6e-4, -6e-4, 0.0])
def test_fit_tank_conductance_slope(g1):
    """The tank of test_fit_tank_exact with its parallel conductance moving across the band
    (G + G1 x): every parameter comes back, the slope of either sign too."""
    r, l, g, c = W0 * 12.4e-9 / 12, 12.4e-9, 1.9e-3, 47e-15
    y = 1 / (r + 1j * W * l) + g + g1 * (W / m.W_REF - 1.0) + 1j * W * c
    tank, res = m.fit_tank(W, y)
    assert tank.r == pytest.approx(r, rel=1e-6)
    assert tank.l == pytest.approx(l, rel=1e-9)
    assert tank.g == pytest.approx(g, rel=1e-6)
    assert tank.g1 == pytest.approx(g1, abs=1e-9)
    assert tank.c == pytest.approx(c, rel=1e-6)
    assert res < 1e-9

"""The Perwake model: gain, compression, AM-PM and gate imbalance of the chain from its equations.

    python3 -m perwake.model          (the model bench: run by signoff once per corner and sample)

The chain is RFIN -> input network -> driver (active balun) -> DC blocks -> power-stage gates GP, GN
-> power stage and transformer -> RFOUT into 50 ohm. Phasors are complex peak amplitudes at the
carrier (perwake.tone); w = 2 pi f.

Input network (50 ohm source of EMF v_s, the series DC block Y_in, and at the NMOS gate node G
the 50 ohm termination to VBD with the gate, Y_g):

    v_g / v_s = (1 / Y_g) / (R_s + 1 / Y_in + 1 / Y_g)

v_g is the gate voltage of the NMOS's Norton form: read with B held at AC ground, so that the
gate-drain capacitance's feedback from B stays out of it (that feedback is in the driver's Y, which
is measured with the input network in place); gm_n is then the transconductance less j w C_gd.

Driver. A is the PMOS drain (LA), B the NMOS drain and PMOS gate (LB), Y_t the tank between them
(coil and capacitance), Y_A and Y_B the rest of each node (shunts, devices, wires and the power
stage's gate load through the DC blocks); v_A and v_B are read against the die's VSS pin. KCL with
currents i_A, i_B injected into the nodes:

    at A:  (Y_A + Y_t) v_A + (gm_p - Y_t) v_B = i_A + gm_x v_g
    at B:      -Y_t v_A + (Y_B + Y_t) v_B = i_B - gm_n v_g

gm_x is the input's reach into node A by any path but the NMOS: in the package the input's return
current crosses the ground and supply wires that node A's shunt and the PMOS source share (zero with
ideal grounds). With i_A = i_B = 0 and det = (Y_A + Y_t)(Y_B + Y_t) + Y_t (gm_p - Y_t),

    v_A / v_g = (gm_n (gm_p - Y_t) + gm_x (Y_B + Y_t)) / det,
    v_B / v_g = (gm_x Y_t - gm_n (Y_A + Y_t)) / det,
    v_A / v_B = -(gm_p - Y_t) / (Y_A + Y_t)       (the balance of node A alone, gm_x = 0)

At balance (gm_p = G_A + 2 G_t and 2 B_t = -w C_A) v_A = -v_B and v_B / v_g = -gm_n / (Y_B + 2 Y_t).
The node pair's admittance matrix, [i_A, i_B] = Y [v_A, v_B] with the source's EMF at zero, is

    Y = [[Y_A + Y_t, gm_p - Y_t], [-Y_t, Y_B + Y_t]]

so Y_t = -Y21, Y_A = Y11 - Y_t, gm_p = Y12 + Y_t, Y_B = Y22 - Y_t, and the input run (i_A = i_B =
0) gives gm_n = -(Y21 v_A + Y22 v_B) / v_g and gm_x = (Y11 v_A + Y12 v_B) / v_g.

Physical forms, fitted over the AC band by least squares:
    Y_A, Y_B, gm_p, gm_n, gm_x,        G + G1 x + j w C, x = f/f0 - 1  (Shunt: a conductance that
    Y_g, Y_in                         may move across the band, and a capacitance)
    Y_t                               1 / (R + j w L) + G + j w C      (Tank: coil and capacitance)
    v_GP / v_A, v_GN / v_B            1 / (1 + a - j b / w)            (Divider: the DC block C_b
                                      into the gate load G_g + j w C_g, a = C_g / C_b,
                                      b = G_g / C_b)
    v_RFOUT / (v_GP - v_GN)           h0 + h1 x + h2 x^2, x = (f - f0) / f0   (Quadratic: the power
                                      stage and transformer's small-signal gain)

Large signal, from stepped-level transients at f0 (the curves are taken to hold across the band):
    driver, per side     c_P(P), c_N(P): (v_GP / v_s) at available input power P over its value at
                         the lowest level; the same for GN (the PMOS leaving saturation, W1, and the
                         power stage's gates loading the driver as they compress)
    power stage          c_S(|v_d|): (v_RFOUT / v_d) over its value at the lowest level, against the
                         differential gate amplitude |v_d| = |v_GP - v_GN| (AM-AM and AM-PM)

The chain at available input power P (v_s = sqrt(8 R_s P), phase 0) and frequency f:

    v_GP = T_P v_A c_P(P),   v_GN = T_N v_B c_N(P),   v_d = v_GP - v_GN
    v_out = H_S(f) c_S(|v_d|) v_d,   P_out = |v_out|^2 / (2 R_L),   G = P_out / P

oP1dB is perwake.rf.compression_point of G against P, never past the highest level of either
large-signal curve (no extrapolation: no figure if compression is not reached). The model reads it
twice: at the pa bench's own levels (benches/pa_plan.inc), interpolated between them as the pa
measurement reads the transistors, which is the figure compared with theirs (op1db_model_dbm); and
on a grid of P (step model_grid_db) from the driver fixture's lowest level (op1db_model_fine_dbm,
and the band records). Between levels a few dB apart, the gain's chord lies below its concave
curve, so the bench's reading falls short of the grid's (0.26 dB at tt). AM-PM is the phase of
v_out / v_s at compression less its value at the lowest level; imbalance is
perwake.rf.imbalance(v_GP, v_GN), both read at the pa bench's levels.

The bench (main) simulates at the run's corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
    (a) benches/model_op.sp   perwake_rf at rest, controls on: VBD, VBP, VCAS
    (b) benches/model_drv.sp  the driver loaded by the power stage on its transformer: four AC runs
                              (the node equations) and a stepped transient (c_P, c_N)
    (c) benches/model_ps.sp   the power stage with its transformer, gates driven through the
                              driver's output resistance: an AC run (H_S) and a stepped
                              transient (c_S)
    (d) benches/model_chain.sp  the transistors: the RF chain (driver, tank, power stage,
                              transformer into 50 ohm, the wire loads) with the bias lines held as
                              in (b) and (c), its source stepping through the pa bench's levels
                              with short steps (chain_figures: the pa measurement's definitions)
and prints op1db_model_dbm, op1db_tran_dbm (the chain's), op1db_err_db = |model - transistors|, the
small-signal gains (the model's from its linear equations, the chain's at its lowest level), AM-PM
and gate imbalance at compression, and the grid's oP1dB at f0 and its least
across the band; it writes the model's records (CSV) into $SIGNOFF_DIR. Any failed
simulation, fit or measurement prints an error on stderr, no figure at all, and exits 1, with one
exception: a chain (the model's or the transistors') that does not compress within the pa bench's
levels gives no compression figure and no record, but the two gains are printed, with the error
on stderr; the rows of the missing figures then have no value at that corner, which fails them.
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from .errors import MeasurementError
from .pa import LEVEL_TOL_DB, pa_plan
from .plan import PlanError, read_plan, require, require_int
from .raw import read_plot
from .rf import Compression, compression_point, dbm, emf_amplitude, imbalance
from .tone import tone_phasor, whole_period_window

__all__ = ["Shunt", "Tank", "Divider", "Quadratic", "fit_shunt", "fit_tank", "fit_divider",
           "fit_quadratic", "InputNetwork", "Driver", "admittance_matrix", "node_parameters",
           "gm_n_from_input", "LevelCurve", "PowerStage", "Chain", "ChainCurve", "Steps",
           "ModelPlan", "model_plan", "step_phasors", "check_log", "LOG_FAILURES", "R_LOAD",
           "FIT_TOL", "DECK_LEVELS", "DRV_AC_RUNS", "at_compression", "fit_driver",
           "driver_curves", "fit_power_stage", "deck_text", "run_deck", "run_bench", "FIGURES",
           "main"]

#: Project root: the folder that holds the perwake package, benches/ and ip/.
PROJECT_ROOT = Path(__file__).resolve().parent.parent
#: The load at RFOUT.
R_LOAD = 50.0
#: Largest residual of a fit over its band, relative to the largest |value| fitted there; also
#: the composed model's gate voltages against the driver fixture's input run. Signoff runs of the
#: extracted core (tt, slow_hot, fast_cold): each fit within 0.9%, the composed gate voltages
#: within 1.3 to 2.2%; 3% is about 0.26 dB in a gain.
FIT_TOL = 0.03
#: Largest relative difference between a stepped level's measured source amplitude and the plan.
PS_LEVEL_TOL = 0.01
#: Strings whose presence in an ngspice log fails the run, with what each means.
LOG_FAILURES = (
    ("Transient op", "the operating point failed and ngspice replaced it by a pseudo-transient "
                     "one"),
    ("Timestep too small", "the transient stopped"),
    ("simulation(s) aborted", "an analysis was aborted"),
    ("doAnalyses", "an analysis failed"),
    ("Error", "ngspice reported an error"),
    ("error:", "ngspice reported an error"),
    ("Fatal", "ngspice stopped"),
    ("no such vector", "a vector the deck writes does not exist"),
    ("Unable to open", "a file the deck includes could not be opened"),
)


# ============================================================================ physical forms
#: The carrier about which a Shunt's conductance may move (rad/s): 2 pi 2.44 GHz.
W_REF = 2 * np.pi * 2.44e9


@dataclass(frozen=True)
class Shunt:
    """An admittance (or transconductance) G + G1 x + j w (C + C1 x), x = w / W_REF - 1: a
    conductance and a capacitance that may each move linearly across the band about the carrier
    (an AC-coupled shunt's, or a coil end's substrate branch, moves with frequency, and so does what
    a node sees of a resonance outside the band)."""

    g: float
    c: float
    g1: float = 0.0
    c1: float = 0.0

    def __call__(self, w):
        w = np.asarray(w)
        x = w / W_REF - 1.0
        return self.g + self.g1 * x + 1j * w * (self.c + self.c1 * x)


@dataclass(frozen=True)
class Tank:
    """The tank between A and B: a coil L with series R, in parallel with G + G1 x + j w C,
    x = w / W_REF - 1 (the coupling conductance that the nodes' common return adds may move across
    the band, as a shunt's does).

    Y_t = 1 / (R + j w L) + G + G1 x + j w C
    """

    r: float
    l: float
    g: float
    c: float
    g1: float = 0.0

    def __call__(self, w):
        w = np.asarray(w)
        return (1.0 / (self.r + 1j * w * self.l) + self.g + self.g1 * (w / W_REF - 1.0)
                + 1j * w * self.c)


@dataclass(frozen=True)
class Divider:
    """The DC block C_b into a gate load G_g + j w C_g: v_gate / v_node = 1 / (1 + a - j b / w),
    a = C_g / C_b, b = G_g / C_b."""

    a: float
    b: float

    def __call__(self, w):
        return 1.0 / (1.0 + self.a - 1j * self.b / np.asarray(w))


@dataclass(frozen=True)
class Quadratic:
    """A smooth complex response h0 + h1 x + h2 x^2 with x = (f - f0) / f0."""

    f0: float
    h: tuple[complex, complex, complex]

    def __call__(self, f):
        x = (np.asarray(f) - self.f0) / self.f0
        return self.h[0] + self.h[1] * x + self.h[2] * x ** 2


def _residual(y, y_fit) -> float:
    """Largest |y_fit - y| over the band, relative to the largest |y|."""
    y = np.asarray(y)
    scale = float(np.max(np.abs(y)))
    if not scale > 0:
        raise MeasurementError("a fitted quantity is zero over the whole band")
    return float(np.max(np.abs(np.asarray(y_fit) - y)) / scale)


def _check_band(w, y, what: str):
    w = np.asarray(w, dtype=float)
    y = np.asarray(y, dtype=complex)
    if w.ndim != 1 or w.shape != y.shape or w.size < 3:
        raise MeasurementError(f"{what}: a fit needs at least 3 frequencies and one value each")
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(y))) or np.any(w <= 0):
        raise MeasurementError(f"{what}: a frequency or value is not finite (or not positive)")
    return w, y


def fit_shunt(w, y, what: str = "shunt") -> tuple[Shunt, float]:
    """(Shunt, residual): least squares of |y - (G + G1 x + j w (C + C1 x))|^2 over the band,
    x = w / W_REF - 1: G and G1 the straight line through Re y against x, C and C1 the straight
    line through Im y / w against x (the least squares of Im y weighted by w)."""
    w, y = _check_band(w, y, what)
    x = w / W_REF - 1.0
    g1, g0 = np.polyfit(x, y.real, 1)
    c1, c0 = np.polyfit(x, y.imag / w, 1, w=w)
    s = Shunt(g=float(g0), c=float(c0), g1=float(g1), c1=float(c1))
    return s, _residual(y, s(w))


def fit_tank(w, y, what: str = "tank") -> tuple[Tank, float]:
    """(Tank, residual): least squares of |y - Y_t(w)|^2 over the band (R, L, G, C and G1).

    Start (G1 = 0): with R << w L, 1 / (R + j w L) ~ R / (w L)^2 - j / (w L), so Im y = w C - 1 / (w L) and
    Re y = G + (R / L^2) / w^2 are linear in (C, 1 / L) and (G, R / L^2); then Levenberg-Marquardt
    on the exact form. A band in which the coil does not show (1 / L not positive) is an error.
    """
    w, y = _check_band(w, y, what)
    wm = float(np.mean(w))
    u = w / wm                      # columns scaled to order 1
    (wc0, y_l), *_ = np.linalg.lstsq(np.column_stack([u, -1.0 / u]), y.imag, rcond=None)
    if not y_l > 0:
        raise MeasurementError(f"{what}: no inductive part over the band (1/(w L) = {y_l:.4g} S)")
    c0, l0 = wc0 / wm, 1.0 / (y_l * wm)
    (g0, g_l), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(u), 1.0 / u ** 2]), y.real,
                                    rcond=None)
    r0 = max(float(g_l) * (wm * l0) ** 2, 1e-3 * wm * l0)
    # scaled unknowns: R and L relative to their start, G and C in units of the coil's admittance
    y0 = 1.0 / (wm * l0)

    def unpack(x):
        return Tank(r=r0 * math.exp(x[0]), l=l0 * math.exp(x[1]), g=float(g0) + y0 * x[2],
                    c=float(c0) + y0 / wm * x[3], g1=y0 * x[4])

    def resid(x):
        d = (unpack(x)(w) - y) / y0
        return np.concatenate([d.real, d.imag])

    sol = least_squares(resid, np.zeros(5), method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14,
                        max_nfev=2000)
    tank = unpack(sol.x)
    return tank, _residual(y, tank(w))


def fit_divider(w, t, what: str = "divider") -> tuple[Divider, float]:
    """(Divider, residual): with q = 1 / t - 1 = a - j b / w, a = mean(Re q) and b the least
    squares of Im q = -b / w: b = -sum(Im q / w) / sum(1 / w^2)."""
    w, t = _check_band(w, t, what)
    if np.any(t == 0):
        raise MeasurementError(f"{what}: a transfer is zero")
    q = 1.0 / t - 1.0
    d = Divider(a=float(np.mean(q.real)), b=float(-np.sum(q.imag / w) / np.sum(1.0 / w ** 2)))
    return d, _residual(t, d(w))


def fit_quadratic(f, h, f0: float, what: str = "response") -> tuple[Quadratic, float]:
    """(Quadratic, residual): complex least squares of h0 + h1 x + h2 x^2, x = (f - f0) / f0."""
    f, h = _check_band(f, h, what)
    x = (f - f0) / f0
    a = np.column_stack([np.ones_like(x), x, x ** 2]).astype(complex)
    coef, *_ = np.linalg.lstsq(a, h, rcond=None)
    q = Quadratic(f0=float(f0), h=tuple(complex(c) for c in coef))
    return q, _residual(h, q(f))


# ============================================================================ the equations
@dataclass(frozen=True)
class InputNetwork:
    """v_g / v_s = (1 / Y_g) / (R_s + 1 / Y_in + 1 / Y_g): the 50 ohm source, the series block
    Y_in and the gate node's termination and gate Y_g."""

    rs: float
    y_in: Shunt
    y_g: Shunt

    def transfer(self, w):
        z_g = 1.0 / self.y_g(w)
        return z_g / (self.rs + 1.0 / self.y_in(w) + z_g)


@dataclass(frozen=True)
class Driver:
    """The driver's node equations (module docstring) with their fitted physical forms."""

    y_a: Shunt
    y_b: Shunt
    y_t: Tank
    gm_p: Shunt
    gm_n: Shunt
    gm_x: Shunt = Shunt(0.0, 0.0)

    def matrix(self, w):
        """Y = [[Y_A + Y_t, gm_p - Y_t], [-Y_t, Y_B + Y_t]], shape (..., 2, 2)."""
        yt, ya, yb, gp = self.y_t(w), self.y_a(w), self.y_b(w), self.gm_p(w)
        return np.moveaxis(np.array([[ya + yt, gp - yt], [-yt, yb + yt]]), (0, 1), (-2, -1))

    def nodes(self, w, v_g, i_a=0.0, i_b=0.0):
        """(v_A, v_B) from Y [v_A, v_B] = [i_A + gm_x v_g, i_B - gm_n v_g]."""
        m = self.matrix(w)
        rhs = np.stack(np.broadcast_arrays(np.asarray(i_a + self.gm_x(w) * v_g, dtype=complex),
                                           np.asarray(i_b - self.gm_n(w) * v_g, dtype=complex)),
                       axis=-1)
        v = np.linalg.solve(m, rhs[..., None])[..., 0]
        return v[..., 0], v[..., 1]

    def balance(self, w):
        """v_A / v_B = -(gm_p - Y_t) / (Y_A + Y_t)."""
        yt = self.y_t(w)
        return -(self.gm_p(w) - yt) / (self.y_a(w) + yt)

    def gain_per_side(self, w):
        """(v_A / v_g, v_B / v_g) = ((gm_n (gm_p - Y_t) + gm_x (Y_B + Y_t)) / det,
        (gm_x Y_t - gm_n (Y_A + Y_t)) / det)."""
        yt, ya, yb, gp, gn = self.y_t(w), self.y_a(w), self.y_b(w), self.gm_p(w), self.gm_n(w)
        gx = self.gm_x(w)
        det = (ya + yt) * (yb + yt) + yt * (gp - yt)
        return (gn * (gp - yt) + gx * (yb + yt)) / det, (gx * yt - gn * (ya + yt)) / det

    def conductances(self, w):
        """(Re(Y_A + Y_t), Re(Y_B + Y_t)): each node's own conductance (its output resistance's
        inverse)."""
        yt = self.y_t(w)
        return float(np.real(self.y_a(w) + yt)), float(np.real(self.y_b(w) + yt))


def admittance_matrix(z_col_a, z_col_b):
    """Y = Z^-1, shape (n, 2, 2), from the node voltages (v_A, v_B) of unit current injections at
    A (z_col_a) and at B (z_col_b), each a pair of arrays over frequency."""
    z = np.array([[z_col_a[0], z_col_b[0]], [z_col_a[1], z_col_b[1]]], dtype=complex)
    z = np.moveaxis(z, -1, 0)
    det = z[:, 0, 0] * z[:, 1, 1] - z[:, 0, 1] * z[:, 1, 0]
    if np.any(~np.isfinite(det)) or np.any(np.abs(det) == 0):
        raise MeasurementError("the injection runs' node voltages give a singular matrix")
    return np.linalg.inv(z)


def node_parameters(y):
    """{y_t, y_a, gm_p, y_b} from the admittance matrix: Y_t = -Y21, Y_A = Y11 - Y_t,
    gm_p = Y12 + Y_t, Y_B = Y22 - Y_t."""
    y = np.asarray(y)
    y_t = -y[..., 1, 0]
    return {"y_t": y_t, "y_a": y[..., 0, 0] - y_t, "gm_p": y[..., 0, 1] + y_t,
            "y_b": y[..., 1, 1] - y_t}


def gm_n_from_input(y, v_a, v_b, v_g):
    """(gm_n, gm_x): gm_n = -(Y21 v_A + Y22 v_B) / v_g from the input run's node voltages and the
    gate voltage v_g; gm_x = (Y11 v_A + Y12 v_B) / v_g, zero when the input reaches the node pair
    only as a current at B."""
    y = np.asarray(y)
    v_g = np.asarray(v_g)
    if np.any(v_g == 0):
        raise MeasurementError("the input run's gate voltage is zero")
    gm_n = -(y[..., 1, 0] * v_a + y[..., 1, 1] * v_b) / v_g
    check = (y[..., 0, 0] * v_a + y[..., 0, 1] * v_b) / v_g
    return gm_n, check


class LevelCurve:
    """A complex gain ratio c(x) against a level x (dBm or dBV), from measured points.

    Between the points, 20 log10 |c| and the unwrapped phase of c are interpolated by monotone
    cubics (PCHIP) in x; outside [x_1, x_n] the curve is not defined (MeasurementError).
    """

    def __init__(self, x, c, what: str = "curve"):
        x = np.asarray(x, dtype=float)
        c = np.asarray(c, dtype=complex)
        if x.ndim != 1 or x.shape != c.shape or x.size < 2:
            raise MeasurementError(f"{what}: needs at least two levels and a value each")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(c))) or np.any(c == 0):
            raise MeasurementError(f"{what}: a level or value is not finite, or a value is zero")
        if np.any(np.diff(x) <= 0):
            raise MeasurementError(f"{what}: levels do not rise: {np.round(x, 4)}")
        self.x, self.c, self.what = x, c, what
        self._db = PchipInterpolator(x, 20.0 * np.log10(np.abs(c)))
        self._ph = PchipInterpolator(x, np.unwrap(np.angle(c)))

    @property
    def span(self) -> tuple[float, float]:
        return float(self.x[0]), float(self.x[-1])

    def covers(self, x):
        tol = 1e-9 * max(1.0, float(np.max(np.abs(self.x))))
        x = np.asarray(x, dtype=float)
        return (x >= self.x[0] - tol) & (x <= self.x[-1] + tol)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if not np.all(self.covers(x)):
            raise MeasurementError(f"{self.what}: level(s) outside the measured "
                                   f"{self.x[0]:.4g} to {self.x[-1]:.4g} (no extrapolation)")
        x = np.clip(x, self.x[0], self.x[-1])
        return 10.0 ** (self._db(x) / 20.0) * np.exp(1j * self._ph(x))


@dataclass(frozen=True)
class PowerStage:
    """v_out = H_S(f) c_S(|v_d|) v_d: small-signal gain and AM-AM/AM-PM against the
    differential gate amplitude (c_S's level is 20 log10 |v_d| in dBV)."""

    h: Quadratic
    c: LevelCurve

    def output(self, f, v_d):
        return self.h(f) * self.c(20.0 * np.log10(np.abs(v_d))) * v_d


@dataclass
class ChainCurve:
    """The chain's response at one frequency on a grid of available input power."""

    f: float
    pavs_dbm: np.ndarray
    v_s: np.ndarray
    v_gp: np.ndarray
    v_gn: np.ndarray
    v_d: np.ndarray
    v_out: np.ndarray
    pout_dbm: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    imb_amp_db: np.ndarray
    imb_phase_deg: np.ndarray


@dataclass(frozen=True)
class Chain:
    """The whole chain (module docstring): input network, driver, DC blocks, the driver's
    per-side compression, the power stage."""

    rs: float
    inp: InputNetwork
    drv: Driver
    t_p: Divider
    t_n: Divider
    c_p: LevelCurve
    c_n: LevelCurve
    ps: PowerStage
    r_load: float = R_LOAD

    def gates_linear(self, f, v_s):
        """(v_GP, v_GN) of the small-signal chain: T_P v_A, T_N v_B."""
        w = 2 * np.pi * np.asarray(f)
        v_a, v_b = self.drv.nodes(w, self.inp.transfer(w) * v_s)
        return self.t_p(w) * v_a, self.t_n(w) * v_b

    def small_signal_gain_db(self, f):
        """Transducer gain with every large-signal ratio at 1: |H_S (T_P v_A - T_N v_B)|^2 /
        (2 R_L) over |v_s|^2 / (8 R_s), in dB."""
        v_gp, v_gn = self.gates_linear(f, 1.0)
        v_out = self.ps.h(f) * (v_gp - v_gn)
        return 10.0 * np.log10((np.abs(v_out) ** 2 / (2 * self.r_load)) / (1.0 / (8 * self.rs)))

    def curve(self, f: float, pavs_dbm) -> ChainCurve:
        """The chain at frequency f over the rising grid pavs_dbm, cut before the first level
        whose |v_d| lies above the power stage's measured span. MeasurementError if the grid
        leaves the driver's measured levels, or its first level lies outside the power stage's."""
        p = np.asarray(pavs_dbm, dtype=float)
        if not np.all(self.c_p.covers(p)) or not np.all(self.c_n.covers(p)):
            raise MeasurementError(f"chain grid {p[0]:.3f} to {p[-1]:.3f} dBm leaves the driver "
                                   f"fixture's levels {self.c_p.span}")
        v_s = emf_amplitude(p, self.rs).astype(complex)
        lin_p, lin_n = self.gates_linear(f, v_s)
        v_gp, v_gn = lin_p * self.c_p(p), lin_n * self.c_n(p)
        v_d = v_gp - v_gn
        inside = self.ps.c.covers(20.0 * np.log10(np.abs(v_d)))
        if not inside[0]:
            raise MeasurementError(f"at {p[0]:.3f} dBm the gate amplitude |v_d| = "
                                   f"{abs(v_d[0]):.4g} V lies outside the power-stage fixture's "
                                   f"levels (dBV {self.ps.c.span})")
        n = int(np.argmin(inside)) if not np.all(inside) else p.size
        p, v_s, v_gp, v_gn, v_d = p[:n], v_s[:n], v_gp[:n], v_gn[:n], v_d[:n]
        v_out = self.ps.output(f, v_d)
        pout = dbm(np.abs(v_out) ** 2 / (2 * self.r_load))
        amp, phase = imbalance(v_gp, v_gn)
        return ChainCurve(f=float(f), pavs_dbm=p, v_s=v_s, v_gp=v_gp, v_gn=v_gn, v_d=v_d,
                          v_out=v_out, pout_dbm=np.atleast_1d(pout),
                          gain_db=np.atleast_1d(pout) - p,
                          phase_deg=np.degrees(np.unwrap(np.angle(v_out / v_s))),
                          imb_amp_db=np.atleast_1d(amp), imb_phase_deg=np.atleast_1d(phase))

    def grid(self, step_db: float):
        """Available input power from the driver fixture's lowest level to its highest, in steps
        of step_db (the last step may be shorter)."""
        lo, hi = self.c_p.span
        if not step_db > 0:
            raise MeasurementError("the grid step must be positive")
        n = int(math.floor((hi - lo) / step_db + 1e-9))
        p = lo + step_db * np.arange(n + 1)
        return p if p[-1] >= hi - 1e-9 else np.append(p, hi)

    def compression(self, f: float, step_db: float) -> tuple[Compression, ChainCurve]:
        """(perwake.rf.compression_point of the chain at f on its grid, the curve)."""
        cc = self.curve(f, self.grid(step_db))
        return compression_point(cc.pavs_dbm, cc.gain_db), cc

    def compression_at(self, f: float, levels_dbm) -> tuple[Compression, ChainCurve]:
        """(compression_point of the chain at f on the given levels, the curve): the 1 dB point
        read as a bench reads it, interpolated between those levels. MeasurementError if a level
        lies outside the fixtures' levels."""
        levels = np.asarray(levels_dbm, dtype=float)
        cc = self.curve(f, levels)
        if cc.pavs_dbm.size != levels.size:
            raise MeasurementError(f"level {levels[cc.pavs_dbm.size]:.3f} dBm drives the gates "
                                   f"beyond the power-stage fixture's levels")
        return compression_point(cc.pavs_dbm, cc.gain_db), cc


def at_compression(values, cp: Compression) -> float:
    """q[lo] + frac (q[lo + 1] - q[lo]) (as perwake.rf.interp_at)."""
    q = np.asarray(values, dtype=float)
    return float(q[cp.lo] + cp.frac * (q[cp.lo + 1] - q[cp.lo]))


# ============================================================================ plan and fixtures
@dataclass(frozen=True)
class Steps:
    """A stepped-level transient: step k (1 .. n) spans [t0 + (k - 1) tstep, t0 + k tstep] and is
    read over the whole periods of f0 that fit in its last twin (the pa bench's layout)."""

    f0: float
    t0: float
    tstep: float
    tramp: float
    twin: float
    levels: tuple[float, ...]

    def windows(self) -> list[tuple[float, int]]:
        """(t_start, N) of each step's window: N whole periods ending at the step's end."""
        return [whole_period_window(self.t0 + k * self.tstep, self.twin, self.f0)
                for k in range(1, len(self.levels) + 1)]


#: Levels of the stepped sources in benches/model_drv.sp and benches/model_ps.sp.
DECK_LEVELS = {"model_drv": 8, "model_ps": 10}


def _steps(plan, prefix: str, level_key: str, f0: float) -> Steps:
    t0, tstep, tramp, twin = require(plan, f"{prefix}_t0", f"{prefix}_tstep", f"{prefix}_tramp",
                                     f"{prefix}_twin")
    n = require_int(plan, f"{prefix}_n")
    if n != DECK_LEVELS[prefix]:
        raise PlanError(f"{prefix}_n is {n}: the deck's stepped source has "
                        f"{DECK_LEVELS[prefix]} levels")
    levels = tuple(require(plan, *[f"{prefix}_{level_key}{k}" for k in range(1, n + 1)]))
    if np.any(np.diff(levels) <= 0):
        raise PlanError(f"{prefix} levels do not rise: {levels}")
    if not (t0 >= 0 and tstep > 0 and tramp >= 0 and twin > 0):
        raise PlanError(f"{prefix}: t0, tramp must not be negative, tstep and twin positive")
    if twin > tstep - tramp:
        raise PlanError(f"{prefix}_twin overlaps the transition: at most tstep - tramp")
    if twin * f0 < 2:
        raise PlanError(f"{prefix}_twin holds fewer than 2 periods")
    return Steps(f0=f0, t0=t0, tstep=tstep, tramp=tramp, twin=twin, levels=levels)


@dataclass(frozen=True)
class ModelPlan:
    """benches/model_plan.inc, checked."""

    f0: float
    rs: float
    ac: tuple[float, float, int]
    band: tuple[float, float, int]
    dt: float
    drv: Steps
    ps: Steps
    grid_db: float
    chain: tuple[float, float, float, float]

    def band_freqs(self):
        f1, f2, n = self.band
        return np.linspace(f1, f2, n)


def model_plan(plan: dict[str, float]) -> ModelPlan:
    """ModelPlan from the plan's model_* values; PlanError if one is missing or they disagree."""
    f0, rs, f1, f2, b1, b2, dt, grid = require(
        plan, "model_f0", "model_rs", "model_ac_f1", "model_ac_f2", "model_band_f1",
        "model_band_f2", "model_dt", "model_grid_db")
    n_ac, n_band = require_int(plan, "model_ac_n"), require_int(plan, "model_band_n")
    if not (0 < f1 < b1 <= f0 <= b2 < f2) or n_ac < 3 or n_band < 2:
        raise PlanError("model plan: need model_ac_f1 < model_band_f1 <= model_f0 <= "
                        "model_band_f2 < model_ac_f2, at least 3 AC points and 2 band points")
    if not (rs > 0 and dt > 0 and grid > 0):
        raise PlanError("model plan: model_rs, model_dt and model_grid_db must be positive")
    if dt > 0.125 / f0:
        raise PlanError("model_dt is coarser than 1/8 of a period")
    return ModelPlan(f0=f0, rs=rs, ac=(f1, f2, n_ac), band=(b1, b2, n_band), dt=dt,
                     drv=_steps(plan, "model_drv", "lvl", f0),
                     ps=_steps(plan, "model_ps", "v", f0), grid_db=grid,
                     chain=_chain_timing(plan, f0))


def _chain_timing(plan, f0: float) -> tuple[float, float, float, float]:
    """(t0, tstep, tramp, twin) of the RF chain run (d); its levels are the pa plan's."""
    t0, tstep, tramp, twin = require(plan, "model_chain_t0", "model_chain_tstep",
                                     "model_chain_tramp", "model_chain_twin")
    if not (t0 >= 0 and tramp > 0 and twin >= 2 / f0 and tramp + twin <= tstep):
        raise PlanError("model plan: need model_chain_tramp > 0, a window of at least two periods "
                        "and model_chain_tramp + model_chain_twin <= model_chain_tstep")
    return (t0, tstep, tramp, twin)


def step_phasors(plot, names, steps: Steps, what: str) -> dict[str, np.ndarray]:
    """{name: complex phasor per step} from a transient plot (perwake.tone.tone_phasor over each
    step's window)."""
    t = plot.vector("time")
    out = {}
    for name in names:
        x = plot.vector(name)
        out[name] = np.array([tone_phasor(t, x, steps.f0, ts, n,
                                          what=f"{what} step {k + 1}, {name}")
                              for k, (ts, n) in enumerate(steps.windows())])
    return out


def check_log(path: str | Path) -> None:
    """MeasurementError if an ngspice log is missing or empty, or holds a LOG_FAILURES string."""
    p = Path(path)
    try:
        text = p.read_bytes().decode("latin-1")
    except FileNotFoundError:
        raise MeasurementError(f"log not found: {p}") from None
    if not text.strip():
        raise MeasurementError(f"log {p} is empty")
    for lineno, line in enumerate(text.splitlines(), start=1):
        for needle, meaning in LOG_FAILURES:
            if needle in line:
                raise MeasurementError(f"{p}:{lineno}: {line.strip()[:120]!r}: {meaning}")


# ======================================================================== fixtures in, model out
def _ac_plot(path, n_points: int):
    plot = read_plot(path, scale="frequency")
    if plot.n_points != n_points:
        raise MeasurementError(f"{path}: {plot.n_points} frequencies, {n_points} planned")
    return plot.vector("frequency", kind="complex").real, plot


#: The driver fixture's AC runs (benches/model_drv.sp) and the vectors each holds.
DRV_AC_RUNS = ("drv_ac_in", "drv_ac_a", "drv_ac_b", "drv_ac_g")
DRV_AC_VECTORS = ("vs", "rfin", "xdrv.g", "la", "lb", "gp", "gn")
#: Of those, the node pair and the gates, read against the die's VSS pin, so that the ground wire's
#: drop that they share drops out of the node equations; vs, RFIN and the NMOS gate stay against the
#: board (node 0), so that the input network's series chain (source, DC block, gate, return) and
#: gm_n refer to one voltage.
DRV_DIE_NODES = ("la", "lb", "gp", "gn")


def fit_driver(run_dir: Path, mp: ModelPlan) -> dict:
    """The input network, the node equations, the DC-block dividers and the fits' residuals from
    the driver fixture's AC runs (DRV_AC_RUNS):

    Y from the injection runs (drv_ac_a, drv_ac_b); gm_n = -(Y21 v_A + Y22 v_B) / v_g with v_A,
    v_B of the input run (drv_ac_in) and v_g of the run with LB at AC ground (drv_ac_g), where
    also the input network is read: i_s = (v_s - v_RFIN) / R_s, Y_in = i_s / (v_RFIN - v_g),
    Y_g = i_s / v_g; T_P = v_GP / v_A and T_N = v_GN / v_B from the input run."""
    n = mp.ac[2]
    runs = {}
    for name in DRV_AC_RUNS:
        f_run, plot = _ac_plot(run_dir / f"{name}.raw", n)
        runs[name] = {k: plot.vector(k, kind="complex") for k in DRV_AC_VECTORS}
        # the driver's nodes against the die's VSS pin (the fixture is in the package)
        vss = plot.vector("vss", kind="complex")
        for k in DRV_DIE_NODES:
            runs[name][k] = runs[name][k] - vss
        if name == DRV_AC_RUNS[0]:
            f = f_run
        elif not np.allclose(f, f_run):
            raise MeasurementError("the driver fixture's AC runs have different frequencies")
    w = 2 * np.pi * f
    v, va, vb, vg = (runs[k] for k in DRV_AC_RUNS)
    y = admittance_matrix((va["la"], va["lb"]), (vb["la"], vb["lb"]))
    par = node_parameters(y)
    gm_n, gm_x = gm_n_from_input(y, v["la"], v["lb"], vg["xdrv.g"])
    i_s = (vg["vs"] - vg["rfin"]) / mp.rs
    fits, res = {}, {}
    for name, data in (("y_a", par["y_a"]), ("y_b", par["y_b"]), ("gm_p", par["gm_p"]),
                       ("gm_n", gm_n), ("y_in", i_s / (vg["rfin"] - vg["xdrv.g"])),
                       ("y_g", i_s / vg["xdrv.g"])):
        fits[name], res[name] = fit_shunt(w, data, what=name)
    # gm_x is small beside gm_n (a few %): its fit is judged by its error against gm_n's size
    fits["gm_x"], _ = fit_shunt(w, gm_x, what="gm_x")
    res["gm_x"] = float(np.max(np.abs(fits["gm_x"](w) - gm_x)) / np.max(np.abs(gm_n)))
    fits["y_t"], res["y_t"] = fit_tank(w, par["y_t"], what="y_t")
    fits["t_p"], res["t_p"] = fit_divider(w, v["gp"] / v["la"], what="v_GP / v_A")
    fits["t_n"], res["t_n"] = fit_divider(w, v["gn"] / v["lb"], what="v_GN / v_B")
    bad = {k: r for k, r in res.items() if not r <= FIT_TOL}
    if bad:
        raise MeasurementError("driver fit residual(s) above " + f"{FIT_TOL:g}: " +
                               ", ".join(f"{k} {r:.4g}" for k, r in bad.items()))
    inp = InputNetwork(rs=mp.rs, y_in=fits["y_in"], y_g=fits["y_g"])
    drv = Driver(y_a=fits["y_a"], y_b=fits["y_b"], y_t=fits["y_t"], gm_p=fits["gm_p"],
                 gm_n=fits["gm_n"], gm_x=fits["gm_x"])
    # the composed small-signal transfer to the gates against the AC run itself
    v_a, v_b = drv.nodes(w, inp.transfer(w) * v["vs"])
    res["gp_composed"] = _residual(v["gp"], fits["t_p"](w) * v_a)
    res["gn_composed"] = _residual(v["gn"], fits["t_n"](w) * v_b)
    for k in ("gp_composed", "gn_composed"):
        if not res[k] <= FIT_TOL:
            raise MeasurementError(f"composed driver model misses the AC run: {k} {res[k]:.4g}")
    return {"inp": inp, "drv": drv, "t_p": fits["t_p"], "t_n": fits["t_n"], "residuals": res,
            "f": f, "y": y}


def driver_curves(run_dir: Path, mp: ModelPlan) -> tuple[LevelCurve, LevelCurve, dict]:
    """(c_P, c_N, phasors) from the driver fixture's stepped transient (drv_tran)."""
    plot = read_plot(run_dir / "drv_tran.raw", scale="time")
    ph = step_phasors(plot, ("vs", "gp", "gn"), mp.drv, "driver fixture")
    pavs = dbm(np.abs(ph["vs"]) ** 2 / (8 * mp.rs))
    off = np.abs(pavs - np.asarray(mp.drv.levels))
    if np.any(off > LEVEL_TOL_DB):
        k = int(np.argmax(off))
        raise MeasurementError(f"driver fixture step {k + 1}: measured {pavs[k]:.3f} dBm, plan "
                               f"{mp.drv.levels[k]:.3f} dBm (deck and plan disagree?)")
    g_p, g_n = ph["gp"] / ph["vs"], ph["gn"] / ph["vs"]
    c_p = LevelCurve(mp.drv.levels, g_p / g_p[0], what="driver compression at GP")
    c_n = LevelCurve(mp.drv.levels, g_n / g_n[0], what="driver compression at GN")
    return c_p, c_n, ph


def fit_power_stage(run_dir: Path, mp: ModelPlan) -> tuple[PowerStage, dict, dict]:
    """(PowerStage, residuals, phasors) from the power-stage fixture's AC run and stepped
    transient (ps_ac, ps_tran)."""
    f, p_ac = _ac_plot(run_dir / "ps_ac.raw", mp.ac[2])
    v_d = p_ac.vector("gp", kind="complex") - p_ac.vector("gn", kind="complex")
    h_ac = p_ac.vector("rfout", kind="complex") / v_d
    h, r_h = fit_quadratic(f, h_ac, mp.f0, what="v_RFOUT / v_d")
    if not r_h <= FIT_TOL:
        raise MeasurementError(f"power-stage gain fit residual {r_h:.4g} above {FIT_TOL:g}")
    plot = read_plot(run_dir / "ps_tran.raw", scale="time")
    ph = step_phasors(plot, ("ve", "gp", "gn", "rfout"), mp.ps, "power-stage fixture")
    emf = np.abs(ph["ve"])
    off = np.abs(emf / np.asarray(mp.ps.levels) - 1.0)
    if np.any(off > PS_LEVEL_TOL):
        k = int(np.argmax(off))
        raise MeasurementError(f"power-stage fixture step {k + 1}: measured EMF {emf[k]:.4g} V, "
                               f"plan {mp.ps.levels[k]:.4g} V (deck and plan disagree?)")
    vd = ph["gp"] - ph["gn"]
    hs = ph["rfout"] / vd
    c = LevelCurve(20.0 * np.log10(np.abs(vd)), hs / hs[0], what="power-stage AM-AM/AM-PM")
    # the transient's lowest level against the AC run at the carrier (a check, recorded)
    r_small = float(abs(hs[0] / h(mp.f0) - 1.0))
    return PowerStage(h=h, c=c), {"h_ps": r_h, "ps_small_vs_ac": r_small}, ph


# ============================================================================ simulation
def deck_text(body_path: Path, title: str, header: Path, netlist: Path, params: dict | None,
              root: Path = PROJECT_ROOT) -> str:
    """A runnable deck: title, the corner's header and cells, .param lines, then the body with
    $ROOT replaced by the project root (as signoff does for a deck) and set num_threads=1 first
    in its .control section."""
    body = body_path.read_text().replace("$ROOT", str(root))
    lines = body.splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise MeasurementError(f"{body_path}: no .control section")
    out = []
    for line in lines:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    head = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    head += [f".param {k}={v:.10g}" for k, v in (params or {}).items()]
    return "\n".join(head + out) + "\n"


def run_deck(name: str, body_path: Path, run_dir: Path, header: Path, netlist: Path,
             params: dict | None = None, title: str | None = None) -> float:
    """Write run_dir/name/run.sp, run ngspice -b on it there (its log run.log), check the log;
    the wall time in s. MeasurementError on a non-zero exit or a failure in the log."""
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(body_path, title or f"perwake model bench, run {name}", header,
                              netlist, params))
    log = folder / "run.log"
    t0 = time.monotonic()
    with open(log, "wb") as fh:
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasurementError("ngspice is not installed (not on PATH)") from None
    wall = time.monotonic() - t0
    if proc.returncode != 0:
        raise MeasurementError(f"ngspice exited with {proc.returncode} on {deck} (see {log})")
    check_log(log)
    return wall


# ============================================================================ records
def _write_csv(path: Path, note: str, header: list[str], rows) -> None:
    with open(path, "w", newline="") as fh:
        fh.write(f"# {note}\n")
        w = csv.writer(fh)
        w.writerow(header)
        for row in rows:
            w.writerow([f"{x:.9g}" if isinstance(x, (float, np.floating)) else x for x in row])


def write_records(run_dir: Path, note: str, chain: Chain, mp: ModelPlan, fits: dict,
                  ps_res: dict, c_p: LevelCurve, c_n: LevelCurve, drv_ph: dict, ps_ph: dict,
                  walls: dict) -> None:
    """The model's records (CSV, each with a first line saying whose and from which run)."""
    # gain and oP1dB across the band
    rows = []
    for f in mp.band_freqs():
        cp, cc = chain.compression(f, mp.grid_db)
        rows.append((f / 1e9, float(chain.small_signal_gain_db(f)), cp.pin_dbm, cp.pout_dbm,
                     at_compression(cc.phase_deg - cc.phase_deg[0], cp),
                     at_compression(cc.imb_amp_db, cp), at_compression(cc.imb_phase_deg, cp)))
    _write_csv(run_dir / "model_band.csv", note,
               ["f_ghz", "gain_ss_db", "ip1db_dbm", "op1db_dbm", "am_pm_deg_at_p1db",
                "imb_amp_db_at_p1db", "imb_phase_deg_at_p1db"], rows)
    # the chain's AM-AM, AM-PM and gate imbalance against input level, at each band frequency
    rows = []
    for f in mp.band_freqs():
        cc = chain.curve(f, chain.grid(mp.grid_db))
        for k in range(cc.pavs_dbm.size):
            rows.append((f / 1e9, cc.pavs_dbm[k], cc.pout_dbm[k], cc.gain_db[k],
                         cc.phase_deg[k] - cc.phase_deg[0], cc.imb_amp_db[k],
                         cc.imb_phase_deg[k], abs(cc.v_gp[k]), abs(cc.v_gn[k]), abs(cc.v_d[k])))
    _write_csv(run_dir / "model_chain.csv", note,
               ["f_ghz", "pavs_dbm", "pout_dbm", "gain_db", "am_pm_deg", "imb_amp_db",
                "imb_phase_deg", "vgp_v", "vgn_v", "vd_v"], rows)
    # the fixtures' measured large-signal points
    rows = [(mp.drv.levels[k], 20 * np.log10(abs(c_p.c[k])), np.degrees(np.angle(c_p.c[k])),
             20 * np.log10(abs(c_n.c[k])), np.degrees(np.angle(c_n.c[k])),
             abs(drv_ph["gp"][k]), abs(drv_ph["gn"][k]))
            for k in range(len(mp.drv.levels))]
    _write_csv(run_dir / "model_driver_levels.csv", note,
               ["pavs_dbm", "c_p_db", "c_p_deg", "c_n_db", "c_n_deg", "vgp_v", "vgn_v"], rows)
    vd = ps_ph["gp"] - ps_ph["gn"]
    c_s = chain.ps.c
    rows = [(mp.ps.levels[k], abs(vd[k]), 20 * np.log10(abs(c_s.c[k])),
             np.degrees(np.angle(c_s.c[k])), abs(ps_ph["rfout"][k]),
             float(dbm(abs(ps_ph["rfout"][k]) ** 2 / (2 * R_LOAD))))
            for k in range(len(mp.ps.levels))]
    _write_csv(run_dir / "model_ps_levels.csv", note,
               ["emf_v", "vd_v", "c_s_db", "c_s_deg", "vout_v", "pout_dbm"], rows)
    # fitted parameters, residuals and run times
    d, inp = chain.drv, chain.inp
    rows = [("G_A", d.y_a.g, "S"), ("C_A", d.y_a.c, "F"), ("G_B", d.y_b.g, "S"),
            ("C_B", d.y_b.c, "F"), ("tank_R", d.y_t.r, "ohm"), ("tank_L", d.y_t.l, "H"),
            ("G_A1", d.y_a.g1, "S"), ("C_A1", d.y_a.c1, "F"), ("G_B1", d.y_b.g1, "S"),
            ("C_B1", d.y_b.c1, "F"), ("tank_G1", d.y_t.g1, "S"),
            ("tank_G", d.y_t.g, "S"), ("tank_C", d.y_t.c, "F"), ("gm_p_G", d.gm_p.g, "S"),
            ("gm_p_C", d.gm_p.c, "F"), ("gm_n_G", d.gm_n.g, "S"), ("gm_n_C", d.gm_n.c, "F"),
             ("gm_x_G", d.gm_x.g, "S"), ("gm_x_C", d.gm_x.c, "F"),
            ("Y_in_G", inp.y_in.g, "S"), ("Y_in_C", inp.y_in.c, "F"), ("Y_g_G", inp.y_g.g, "S"),
            ("Y_g_C", inp.y_g.c, "F"), ("T_P_a", chain.t_p.a, "1"), ("T_P_b", chain.t_p.b, "1/s"),
            ("T_N_a", chain.t_n.a, "1"), ("T_N_b", chain.t_n.b, "1/s")]
    rows += [(f"H_S_h{k}_re", chain.ps.h.h[k].real, "1") for k in range(3)]
    rows += [(f"H_S_h{k}_im", chain.ps.h.h[k].imag, "1") for k in range(3)]
    w0 = 2 * np.pi * mp.f0
    ga, gb = d.conductances(w0)
    bal = d.balance(w0)
    rows += [("R_out_P", 1 / ga, "ohm"), ("R_out_N", 1 / gb, "ohm"),
             ("balance_db_f0", 20 * np.log10(abs(bal)), "dB"),
             ("balance_deg_f0", float(np.degrees(np.angle(-bal))), "deg")]
    rows += [(f"residual_{k}", v, "1") for k, v in {**fits["residuals"], **ps_res}.items()]
    rows += [(f"wall_{k}", v, "s") for k, v in walls.items()]
    _write_csv(run_dir / "model_params.csv", note, ["name", "value", "unit"], rows)


# ============================================================================ the bench
FIGURES = ("op1db_err_db", "op1db_model_dbm", "op1db_tran_dbm", "gain_model_db", "gain_tran_db",
           "am_pm_model_deg", "am_pm_tran_deg", "imb_amp_model_db", "imb_phase_model_deg",
           "op1db_model_fine_dbm", "op1db_model_band_min_dbm")


def _env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set (the model bench runs under signoff)")
    p = Path(value)
    if name != "SIGNOFF_DIR" and not p.is_file():
        raise MeasurementError(f"{name} names no file: {p}")
    return p


def chain_levels(run_dir: Path, mp: ModelPlan, levels_dbm) -> dict[str, np.ndarray]:
    """The RF chain's stepped transient (chain_tran.raw) read by the pa measurement's definitions
    (perwake/pa.py): {pavs_dbm, gain_db, phase_deg} per level, the available power from the
    source's tone, the transducer gain into R_LOAD, the phase of v_out / v_s."""
    steps = Steps(f0=mp.f0, t0=mp.chain[0], tstep=mp.chain[1], tramp=mp.chain[2],
                  twin=mp.chain[3], levels=tuple(float(x) for x in levels_dbm))
    plot = read_plot(run_dir / "chain_tran.raw", scale="time")
    ph = step_phasors(plot, ("vs", "rfout"), steps, "RF chain")
    pavs = dbm(np.abs(ph["vs"]) ** 2 / (8 * mp.rs))
    off = np.abs(pavs - np.asarray(steps.levels))
    if np.any(off > LEVEL_TOL_DB):
        k = int(np.argmax(off))
        raise MeasurementError(f"RF chain step {k + 1}: measured {pavs[k]:.3f} dBm, plan "
                               f"{steps.levels[k]:.3f} dBm (deck and plan disagree?)")
    pout = dbm(np.abs(ph["rfout"]) ** 2 / (2 * R_LOAD))
    return {"pavs_dbm": pavs, "gain_db": pout - pavs,
            "phase_deg": np.degrees(np.unwrap(np.angle(ph["rfout"] / ph["vs"])))}


def chain_figures(run_dir: Path, mp: ModelPlan, levels_dbm) -> dict[str, float]:
    """The RF chain's compression (chain_levels): compression_point between levels, the lowest
    level's gain, and AM-PM as the phase at compression less that of the lowest level.
    MeasurementError if the chain does not compress within the levels."""
    lv = chain_levels(run_dir, mp, levels_dbm)
    cp = compression_point(lv["pavs_dbm"], lv["gain_db"])
    phase = lv["phase_deg"]
    return {"op1db_dbm": cp.pout_dbm, "gain_db": float(lv["gain_db"][0]),
            "am_pm_deg": at_compression(phase - phase[0], cp)}


def run_bench(run_dir: Path, header: Path, netlist: Path, corner: str,
              root: Path = PROJECT_ROOT, simulate: bool = True) -> dict[str, float]:
    """Simulate (a) to (d) in run_dir, fit, compose, and return the figures (FIGURES); where a
    chain does not compress within the levels, only the gains, and the reason under "missing"."""
    benches = root / "benches"
    mp = model_plan(read_plan(benches / "model_plan.inc"))
    walls: dict[str, float] = {}

    def sim(name, body, params=None):
        if simulate:
            walls[name] = run_deck(name, body, run_dir, header, netlist, params)
        else:
            check_log(run_dir / name / "run.log")

    # (a) the bias point
    sim("op", benches / "model_op.sp")
    op = read_plot(run_dir / "op" / "op.raw")
    # each line against the die's VSS pin, which sits behind the package's ground wires
    vss = float(op.vector("vss")[0])
    bias = {f"model_{k}": float(op.vector(f"xdut.{k}")[0]) - vss for k in ("vbd", "vbp")}
    # (b) the driver loaded by the power stage
    sim("drv", benches / "model_drv.sp", bias)
    fits = fit_driver(run_dir / "drv", mp)
    c_p, c_n, drv_ph = driver_curves(run_dir / "drv", mp)
    ga, gb = fits["drv"].conductances(2 * np.pi * mp.f0)
    if not (ga > 0 and gb > 0):
        raise MeasurementError(f"a driver node's conductance is not positive ({ga:.4g}, "
                               f"{gb:.4g} S)")
    # (c) the power stage through the driver's output resistance
    sim("ps", benches / "model_ps.sp", {**bias, "model_rout_p": 1 / ga, "model_rout_n": 1 / gb})
    ps, ps_res, ps_ph = fit_power_stage(run_dir / "ps", mp)
    chain = Chain(rs=mp.rs, inp=fits["inp"], drv=fits["drv"], t_p=fits["t_p"], t_n=fits["t_n"],
                  c_p=c_p, c_n=c_n, ps=ps)
    pa_levels = pa_plan(read_plan(benches / "pa_plan.inc")).levels_dbm
    # (d) the transistors: the RF chain with the bias lines held, at the pa bench's levels
    sim("chain", benches / "model_chain.sp", bias)
    figs = {"gain_model_db": float(chain.small_signal_gain_db(mp.f0)),
            "gain_tran_db": float(chain_levels(run_dir / "chain", mp, pa_levels)["gain_db"][0])}
    # Compression, read by the model at the pa bench's own levels as the pa measurement reads the
    # transistors, and on its fine grid. A chain that does not compress within the levels gives
    # none of these figures (never an extrapolation); the gains above are still printed.
    try:
        fine, _ = chain.compression(mp.f0, mp.grid_db)
        band = [chain.compression(f, mp.grid_db)[0].pout_dbm for f in mp.band_freqs()]
        cp, cc = chain.compression_at(mp.f0, pa_levels)
        pa = chain_figures(run_dir / "chain", mp, pa_levels)
    except MeasurementError as exc:
        figs["missing"] = f"no compression figure: {exc}"
    else:
        note = (f"perwake.model: the model's record, fitted at corner {corner} from the block "
                f"simulations in {run_dir} (op, drv, ps: benches/model_op.sp, model_drv.sp, "
                f"model_ps.sp); transistors: the RF chain run in {run_dir / 'chain'} "
                f"(benches/model_chain.sp)")
        write_records(run_dir, note, chain, mp, fits, ps_res, c_p, c_n, drv_ph, ps_ph, walls)
        phase = cc.phase_deg - cc.phase_deg[0]
        figs.update({
            "op1db_err_db": abs(cp.pout_dbm - pa["op1db_dbm"]),
            "op1db_model_dbm": cp.pout_dbm,
            "op1db_tran_dbm": pa["op1db_dbm"],
            "am_pm_model_deg": at_compression(phase, cp),
            "am_pm_tran_deg": pa["am_pm_deg"],
            "imb_amp_model_db": abs(at_compression(cc.imb_amp_db, cp)),
            "imb_phase_model_deg": abs(at_compression(cc.imb_phase_deg, cp)),
            "op1db_model_fine_dbm": fine.pout_dbm,
            "op1db_model_band_min_dbm": float(min(band)),
        })
    for name in FIGURES:
        if name in figs and not math.isfinite(figs[name]):
            raise MeasurementError(f"figure {name} is not finite ({figs[name]})")
    if walls:
        print("perwake.model: wall times " + ", ".join(f"{k} {v:.1f} s" for k, v in walls.items()),
              file=sys.stderr)
    return figs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m perwake.model",
        description="The model bench: fit the Perwake model at the run's corner and compare it "
                    "with the transistors.")
    parser.add_argument("--no-sim", action="store_true",
                        help="fit and compare from the run folder's existing runs (no ngspice)")
    args = parser.parse_args(argv)
    try:
        run_dir = _env_path("SIGNOFF_DIR")
        header = _env_path("SIGNOFF_HEADER")
        netlist = _env_path("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        if os.environ.get("SIGNOFF_SEED"):
            corner += f" sample {os.environ['SIGNOFF_SEED']}"
        figs = run_bench(run_dir, header, netlist, corner, simulate=not args.no_sim)
    except MeasurementError as exc:
        print(f"perwake.model: error: {str(exc).replace(' = ', '=')}", file=sys.stderr)
        return 1
    except Exception as exc:  # a bug or an unforeseen input: still no figure, and a traceback
        trace = traceback.format_exc().replace(" = ", "=")
        print(f"{trace}perwake.model: error: unexpected {type(exc).__name__}: "
              f"{str(exc).replace(' = ', '=')}", file=sys.stderr)
        return 1
    if "missing" in figs:
        # Its rows then have no value at this corner, which fails them: never a pass.
        print(f"perwake.model: error: {figs['missing'].replace(' = ', '=')}", file=sys.stderr)
    sys.stdout.write("".join(f"{name} = {figs[name]:.6g}\n" for name in FIGURES if name in figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The driver's loop probe (perwake.loop): the double injection against a loop of known gain run in
ngspice with the same probe, the margins against loops written analytically, and the netlist edits."""

from __future__ import annotations

import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from perwake.errors import MeasurementError
from perwake.loop import double_injection, margins, probe_netlist, probe_top
from perwake.raw import read_plot

from conftest import CASES, ROOT


def test_double_injection_in_ngspice(tmp_path):
    """tests/cases/loop_known.sp: T = A Zy / (Rx + Zy) with A = 10, Rx = 100 ohm, Zy = 1 kohm || 1 pF."""
    shutil.copy(CASES / "loop_known.sp", tmp_path / "loop_known.sp")
    run = subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    pv = read_plot(tmp_path / "loop_v.raw")
    pi = read_plot(tmp_path / "loop_i.raw")
    f = pv.vector("frequency")
    t = double_injection(pv.vector("v(x)", kind="complex"), pv.vector("v(y)", kind="complex"),
                         pi.vector("i(vprobe)", kind="complex"))
    zy = 1e3 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
    expect = 10 * zy / (100 + zy)
    assert np.allclose(t, expect, rtol=1e-6)


def three_poles(f, a0=100.0, poles=(1e6, 1e8, 3e8)):
    s = 1j * np.asarray(f)
    t = a0 * np.ones_like(s)
    for p in poles:
        t = t / (1 + s / p)
    return t


def test_margins_of_three_poles():
    """|T| = 1 and arg T = -180 deg found by root search on the analytic loop, against margins()
    on a sweep of 200 points a decade."""
    f = np.logspace(4, 11, 1401)
    t = three_poles(f)
    fu = brentq(lambda x: abs(three_poles(x)) - 1, 1e6, 1e10)
    f180 = brentq(lambda x: sum(np.arctan(x / p) for p in (1e6, 1e8, 3e8)) - np.pi, 1e6, 1e10)
    m = margins(f, t)
    assert m["f_unity_ghz"] == pytest.approx(fu / 1e9, rel=1e-3)
    assert m["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(three_poles(fu))), abs=0.05)
    assert m["gm_db"] == pytest.approx(-20 * np.log10(abs(three_poles(f180))), abs=0.05)
    assert m["t_dc_db"] == pytest.approx(40.0, abs=1e-3)


def test_margins_without_a_crossover():
    f = np.logspace(6, 10, 100)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        margins(f, three_poles(f, a0=0.5))
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margins(f, -three_poles(f))


CELLS = """* cells
.subckt perwake_driver RFIN LA LB GP GN VBD VDD VSS
X0 LA LB s VDD sg13_hv_pmos w=14u l=0.4u
X1 LB g VSS VSS sg13_hv_nmos w=12.5u l=0.45u
X4 s LB LA VDD sg13_hv_pmos w=14u l=0.4u
X5 LB GN cap_cmim l=31.6u w=31.6u
.ends
.subckt perwake_ps GP GN DP DN RFOUT VBP VCAS CLAMP VDD VSS
X0 SP GP VSS VSS sg13_hv_nmos w=10u l=0.45u
.ends
"""


def test_probe_netlist_moves_each_pmos_gate():
    text, moved = probe_netlist(CELLS)
    assert moved == 2
    sub = text.split(".subckt perwake_driver_lp", 1)[1]
    assert sub.startswith(" RFIN LA LB GP GN VBD VDD VSS LBG")
    assert "X0 LA LBG s VDD sg13_hv_pmos" in sub and "X4 s LBG LA VDD sg13_hv_pmos" in sub
    assert "X1 LB g VSS VSS sg13_hv_nmos" in sub and "X5 LB GN cap_cmim" in sub
    assert text.startswith(CELLS)  # the original cells stay as they were


def test_probe_netlist_refuses():
    with pytest.raises(MeasurementError, match="not in the cell netlist"):
        probe_netlist(CELLS.replace("perwake_driver", "other"))
    with pytest.raises(MeasurementError, match="gate"):
        probe_netlist(CELLS.replace("X0 LA LB s", "X0 LA LC s"))


def test_probe_top_of_the_project():
    top = probe_top((ROOT / "ip" / "perwake_rf.sp").read_text())
    assert ".subckt perwake_rf_lp RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF FC_EN BIAS_EN OUT_EN LB LBG" in top
    assert "Xdrv RFIN LA LB GP GN VBD VDD VSS LBG perwake_driver_lp" in top

"""Shared helpers of the measurement tests: synthetic benches with answers known analytically.

Every synthetic waveform is sampled on a non-uniform, seeded random time grid (as ngspice's variable
time step would give), written with perwake.raw.write_raw into a temporary run folder together with
a plan file, so that the whole path (raw file, plan, measurement, command line) is exercised.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from perwake.raw import write_raw
from perwake.rf import emf_amplitude

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """Folder of genuine ngspice raw files, made now by the decks in tests/cases (rc_tran.sp,
    rc_sp.sp: binary and ascii each). No ngspice, or a deck that fails, fails the tests that use it."""
    out = tmp_path_factory.mktemp("raw_cases")
    for deck in ("rc_tran.sp", "rc_sp.sp"):
        shutil.copy(CASES / deck, out / deck)
        run = subprocess.run(["ngspice", "-b", deck], cwd=out, capture_output=True, text=True,
                             timeout=120)
        assert run.returncode == 0, f"ngspice -b {deck} failed:\n{run.stdout}\n{run.stderr}"
    for name in ("rc_tran.raw", "rc_tran_ascii.raw", "rc_sp.raw", "rc_sp_ascii.raw"):
        assert (out / name).stat().st_size > 0, f"{name} was not written"
    return out


def nonuniform_grid(t_end: float, h_min: float, h_max: float, seed: int = 1) -> np.ndarray:
    """Times 0 .. t_end with random steps uniformly drawn in [h_min, h_max] (fixed seed)."""
    rng = np.random.default_rng(seed)
    n = int(t_end / h_min) + 10
    steps = rng.uniform(h_min, h_max, size=n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


def write_plan(path: Path, values: dict[str, str]) -> Path:
    """A plan file with one '.param name=value' line each (values as SPICE text)."""
    lines = ["* plan written by a test"] + [f".param {k}={v}" for k, v in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(bench: str, run_dir: Path | None, plan: Path | None = None, env_dir: bool = True):
    """Run `python3 -m perwake.post bench` from the project root; the CompletedProcess."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir and run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    cmd = [sys.executable, "-m", "perwake.post", bench]
    if plan is not None:
        cmd += ["--plan", str(plan)]
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(stdout: str) -> dict[str, float]:
    """The 'name = value' lines of a post script's output (every line must be one)."""
    out = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"stray output line {line!r}"
        out[name] = float(value)
    return out


# --------------------------------------------------------------------------- pa
class Rapp:
    """Quasi-static amplifier: vout amplitude G a / (1 + (G a / Vsat)^(2p))^(1/(2p)) for an input
    amplitude a at the RFIN pin, with AM-PM phase alpha x^2 / (1 + x^2), x = G a / Vsat."""

    def __init__(self, gain=4.0, vsat=1.2, p=2.0, alpha_deg=10.0):
        self.g, self.vsat, self.p, self.alpha = gain, vsat, p, alpha_deg

    def x(self, a):
        return self.g * np.asarray(a, dtype=float) / self.vsat

    def comp(self, x):
        """Output over linear output, c(x) = (1 + x^(2p))^(-1/(2p))."""
        return (1.0 + np.asarray(x) ** (2 * self.p)) ** (-1.0 / (2 * self.p))

    def out_amp(self, a):
        return self.g * np.asarray(a) * self.comp(self.x(a))

    def ampm_deg(self, a):
        x = self.x(a)
        return self.alpha * x ** 2 / (1.0 + x ** 2)

    def x_at_drop(self, c_ref, drop_db=1.0):
        """x where c(x) = c_ref 10^(-drop/20): x^(2p) = (c_ref 10^(-drop/20))^(-2p) - 1."""
        return ((c_ref * 10 ** (-drop_db / 20)) ** (-2 * self.p) - 1.0) ** (1.0 / (2 * self.p))


def raised_cosine_envelope(t, t0, tstep, tramp, amps):
    """Envelope that starts at 0 and, at the start of step k (t0 + (k-1) tstep), moves from the
    previous amplitude to amps[k-1] along 1/2 (1 - cos(pi s / tramp)) over tramp."""
    env = np.zeros_like(t)
    prev = 0.0
    for k, a in enumerate(amps):
        ts = t0 + k * tstep
        s = np.clip((t - ts) / tramp, 0.0, 1.0)
        seg = prev + (a - prev) * 0.5 * (1 - np.cos(np.pi * s))
        env = np.where(t >= ts, seg, env)
        prev = a
    return env


#: make_pa's stress vectors: name -> (offset, amplitude, phase in rad); the vector is
#: offset + amplitude (A_out / A_out,c) cos(w t + phase), whose greatest |sample| over a settled
#: step is |offset| + |amplitude| A_out / A_out,c (the cosine reaches both -1 and +1). Device
#: groups (PA_GROUPS): mn (st_mn_*), mp (st_mp_*), m12 (st_m1_*, st_m2_*), m34 (st_m3_*, st_m4_*),
#: mcl (st_mcp_*, st_mcn_*), icl (st_ncl_*, st_pcl_*: the CLAMP inverter, near the supply rail), each
#: device with the kinds ds, gs, gd (PA_KINDS); besides these,
#: st_m3_ds is 5 V during the last step only (outside the bracketing levels, inside the top one).
PA_STRESS = {"st_mn_ds": (1.5, 0.5, 0.3), "st_mn_gs": (0.6, 0.35, 0.1),
             "st_mn_gd": (-0.4, -0.6, 1.2),
             "st_mp_ds": (-0.8, -0.9, 0.0), "st_mp_gs": (-0.5, 0.3, 0.7),
             "st_mp_gd": (0.3, 0.2, 2.0),
             "st_m1_ds": (2.0, 1.2, 0.0), "st_m1_gs": (0.5, 0.4, 0.2), "st_m1_gd": (-0.7, 0.6, 0.9),
             "st_m2_ds": (0.8, 0.5, 3.0), "st_m2_gs": (0.45, 0.55, 1.4),
             "st_m2_gd": (-1.0, -1.5, 1.0),
             "st_m3_gs": (0.9, 0.15, 0.4), "st_m3_gd": (-1.1, 0.7, 2.2),
             "st_m4_ds": (2.5, 0.8, 0.4), "st_m4_gs": (0.85, 0.1, 0.0),
             "st_m4_gd": (-1.2, 0.5, 1.7),
             "st_mcp_ds": (0.5, 0.4, 0.1), "st_mcp_gs": (0.7, 0.05, 0.0),
             "st_mcp_gd": (0.2, 0.45, 2.5),
             "st_mcn_ds": (0.5, 0.3, 3.3), "st_mcn_gs": (0.7, 0.1, 0.5),
             "st_mcn_gd": (0.25, 0.5, 0.8),
             "st_ncl_ds": (3.3, 0.02, 0.0), "st_pcl_ds": (0.01, 0.03, 0.5),
             "st_ncl_gs": (0.0, 0.01, 0.2), "st_pcl_gs": (3.3, 0.02, 0.1),
             "st_ncl_gd": (-3.3, 0.03, 0.0), "st_pcl_gd": (-3.3, 0.03, 0.0)}
PA_GROUPS = {"mn": ("mn",), "mp": ("mp",), "m12": ("m1", "m2"), "m34": ("m3", "m4"),
             "mcl": ("mcp", "mcn"), "icl": ("ncl", "pcl")}
PA_KINDS = ("ds", "gs", "gd")


def make_pa(run_dir: Path, *, levels=(-24, -12, -8, -6, -5, -4, -3, -1), imb_amp_db=0.5,
            imb_amp_slope=0.1, imb_phase_deg=5.0, imb_phase_slope=1.0, zin=100.0,
            pdc0=0.030, pdc_beta=0.8, binary=True, seed=3, stress=None, vtp_levels=None):
    """Write run_dir/pa.raw and run_dir/pa_plan.inc for a Rapp amplifier; return the plan path and
    the analytic answers.

    Source: EMF vs = E(t) cos(w t) behind 50 ohm, E stepping through `levels` (dBm available).
    Input: a resistor zin, so vin = vs zin / (50 + zin). Output: vout = A(vin) cos(w t - 90 deg +
    AM-PM) into 50 ohm. Gates: |Vgp| / |Vgn| and the phase error from 180 deg vary linearly with
    the available power in dB around the analytic compression level (imb_*_slope per dB), so that
    their values at compression are imb_amp_db and imb_phase_deg. pdc = pdc0 + beta Pout plus a
    ripple at 2 f0 that averages out. Stress: the vectors of `stress` (default PA_STRESS), with
    A / A_c the output amplitude over that at compression, and st_m3_ds = 5 V during the last
    step only (outside the bracket). va - vb = 0.1 + 0.2 (a / a_c) cos(w t) with vtp = 0.45, or
    vtp_levels[k] through step k + 1 (a plain step at the step's start) if given.
    expect["vstress"] holds each device group's greatest |st_*| over the bracketing levels,
    expect["vstress_all"] each vector's over every level's window (the top level's, where the
    output is largest, and 5 V for st_m3_ds), expect["v<kind>_<group>_max_v"] and
    expect["vstress_top_v"] the figures of those, expect["pmos_vdg_margin_all_v"] the least
    vtp_k - (0.1 + 0.2 a_k / a_c) over every level k.
    """
    f0, rs = F0, 50.0
    t0, tstep, tramp, twin = 10e-9, 20e-9, 5e-9, 12e-9
    amp = Rapp()
    levels = np.asarray(levels, dtype=float)
    n = levels.size
    div = zin / (rs + zin)
    # analytic compression: reference gain at the lowest level
    e_levels = emf_amplitude(levels, rs)
    c1 = amp.comp(amp.x(div * e_levels[0]))
    x_c = amp.x_at_drop(c1)
    a_c = x_c * amp.vsat / amp.g               # vin amplitude at compression
    e_c = a_c / div
    pavs_c = 10 * np.log10(e_c ** 2 / (8 * rs) / 1e-3)
    aout_c = float(amp.out_amp(a_c))
    pout_c_w = aout_c ** 2 / 100.0
    op1db = 10 * np.log10(pout_c_w / 1e-3)
    pin_c_w = a_c ** 2 / (2 * zin)
    pae_c = 100 * (pout_c_w - pin_c_w) / (pdc0 + pdc_beta * pout_c_w)
    ampm_c = float(amp.ampm_deg(a_c) - amp.ampm_deg(div * e_levels[0]))

    t_end = t0 + n * tstep
    t = nonuniform_grid(t_end, 1 / (40 * f0), 1 / (20 * f0), seed=seed)
    w = 2 * np.pi * f0
    e = raised_cosine_envelope(t, t0, tstep, tramp, e_levels)
    a = div * e
    aout = amp.out_amp(a)
    vs = e * np.cos(w * t)
    vin = a * np.cos(w * t)
    vout = aout * np.cos(w * t + np.radians(-90 + amp.ampm_deg(a)))
    with np.errstate(divide="ignore"):
        dlev = np.where(e > 0, 20 * np.log10(np.maximum(e, 1e-30) / e_c), 0.0)
    ratio_db = imb_amp_db + imb_amp_slope * dlev
    perr = imb_phase_deg + imb_phase_slope * dlev
    g_amp = 1.3 * a
    vgp = g_amp * 10 ** (ratio_db / 40) * np.cos(w * t + np.radians(20.0))
    vgn = g_amp * 10 ** (-ratio_db / 40) * np.cos(w * t + np.radians(20.0 + 180.0 + perr))
    pout_inst = aout ** 2 / 100.0
    pdc = pdc0 + pdc_beta * pout_inst + 0.002 * np.cos(2 * w * t)
    vtp_lv = np.full(n, 0.45) if vtp_levels is None else np.asarray(vtp_levels, dtype=float)
    step_of = np.clip(np.floor((t - t0) / tstep).astype(int), 0, n - 1)
    vtp = vtp_lv[step_of]
    vb = 1.0 + 0.3 * a * np.cos(w * t)
    va = vb + 0.1 + 0.2 * (a / a_c) * np.cos(w * t)
    stress = PA_STRESS if stress is None else stress
    st = {name: off + amp_ * (aout / aout_c) * np.cos(w * t + ph)
          for name, (off, amp_, ph) in stress.items()}
    st["st_m3_ds"] = np.where(t >= t0 + (n - 1) * tstep, 5.0, 0.0)

    names = ["time", "v(vs)", "v(vin)", "v(vout)", "v(vgp)", "v(vgn)", "v(va)", "v(vb)", "pdc",
             "vtp"] + list(st)
    types = ["time"] + ["voltage"] * 7 + ["power", "notype"] + ["notype"] * len(st)
    data = np.vstack([t, vs, vin, vout, vgp, vgn, va, vb, pdc, vtp] + list(st.values()))
    write_raw(run_dir / "pa.raw", names, types, data, binary=binary)
    plan = {"pa_f0": "2.44g", "pa_rs": "50", "pa_t0": "10n", "pa_tstep": "20n", "pa_tramp": "5n",
            "pa_twin": "12n", "pa_n": str(n)}
    plan.update({f"pa_lvl{k + 1}": f"{lv:g}" for k, lv in enumerate(levels)})
    plan_path = write_plan(run_dir / "pa_plan.inc", plan)

    # bracketing levels, analytically: first level whose gain is 1 dB below the first one's
    c_lv = amp.comp(amp.x(div * e_levels))
    drop = 20 * np.log10(c_lv / c1)
    hi = int(np.nonzero(drop <= -1.0)[0][0]) if np.any(drop <= -1.0) else None
    expect = dict(op1db_dbm=op1db, pavs_c=pavs_c, imb_amp_db=abs(imb_amp_db),
                  imb_phase_deg=abs(imb_phase_deg), pae_pct=pae_c, am_pm_deg=ampm_c, hi=hi,
                  a_c=a_c)
    if hi is not None:
        aout_hi = float(amp.out_amp(div * e_levels[hi]))
        a_hi = div * e_levels[hi]
        r_hi = aout_hi / aout_c
        peak = {name: abs(off) + abs(amp_) * r_hi for name, (off, amp_, _) in stress.items()}
        peak["st_m3_ds"] = 0.0                      # its 5 V lies outside the bracketing levels
        expect["vstress"] = {g: max((v for k, v in peak.items() if k.split("_")[1] in devs),
                                    default=None) for g, devs in PA_GROUPS.items()}
        expect["vstress_max_v"] = max(peak.values())
        a_lv = div * e_levels
        margin = vtp_lv - (0.1 + 0.2 * a_lv / a_c)
        expect["pmos_vdg_margin_v"] = float(min(margin[hi - 1], margin[hi]))
        expect["pmos_vdg_margin_all_v"] = float(np.min(margin))
    # every level's window: the top level's output is the largest
    r_top = float(amp.out_amp(div * e_levels[-1])) / aout_c
    peak_all = {name: abs(off) + abs(amp_) * r_top for name, (off, amp_, _) in stress.items()}
    peak_all["st_m3_ds"] = 5.0
    expect["vstress_all"] = peak_all
    for g, devs in PA_GROUPS.items():
        for kind in PA_KINDS:
            expect[f"v{kind}_{g}_max_v"] = max((peak_all[f"st_{d}_{kind}"] for d in devs
                                                if f"st_{d}_{kind}" in peak_all), default=None)
    expect["vstress_top_v"] = max(peak_all.values())
    return plan_path, expect


# --------------------------------------------------------------------------- wake
#: make_wake's stress vectors: name -> (power-down value, on-state offset, on-state amplitude); on,
#: the vector is offset + amplitude (1 - e^(-x/tau)) cos(w t + 0.7), x the time since EN's edge, so
#: its greatest |sample| is |offset| + |amplitude| in the settled run. st_mcp_gs and st_mcn_gs hold
#: the clamp gate at 3.5 V in power-down (the greatest power-down value), st_m3_gd carries a
#: -4.4 V spike of 300 ps 5 ns after each EN rise (an edge: in the whole run, not in power-down).
WAKE_STRESS = {f"st_{d}_{k}": (0.2 + 0.1 * i, 0.5 + 0.05 * i, 0.3 + 0.02 * i)
               for i, (d, k) in enumerate((d, k) for devs in PA_GROUPS.values() for d in devs
                                          for k in PA_KINDS)}
WAKE_STRESS.update({"st_mcp_gs": (3.5, 0.0, 0.0), "st_mcn_gs": (3.5, 0.0, 0.0)})
WAKE_SPIKE = ("st_m3_gd", -4.4, 5e-9, 300e-12)


def make_wake(run_dir: Path, *, tau=20e-9, gain_db=15.0, t_en=52e-9, t_ready=230e-9,
              ready=True, en=True, tstop=400e-9, seed=5, rewake=None, ready_stuck=False,
              stress=None):
    """Write run_dir/wake.raw and wake_plan.inc; return the plan path and the analytic answers.

    vs: a -10 dBm tone behind 50 ohm throughout. EN rises from 0 to vddl = 1.2 V in 100 ps
    starting at t_en (so its vddl/2 crossing is at t_en + 50 ps). vout amplitude
    A_s (1 - exp(-(t - t_en)/tau)) after EN, 0 before, with A_s = 10^(gain/20) |Vs| / 2, so
    that the envelope enters the 1 dB band at t_en + tau ln(1 / (1 - 10^(-1/20))).
    Bias lines (relative tolerance 0.02): vbd = 0.8 (1 - e^(-x/10n)) settles at 10n ln 50;
    vbp = 0.9 + 0.5 e^(-x/15n) (0 before EN) at 15n ln(0.5 / 0.018); vcas = 2.2 (1 - e^(-x/25n))
    at 25n ln 50. READY rises in 100 ps from t_en + t_ready (crossing 50 ps later).
    rewake = (t_drop, t_low): EN falls at t_drop (100 ps) and rises again at t_en2 = t_drop + t_low;
    while it is low every line is 0 (powered down) and READY falls with it (unless ready_stuck);
    from t_en2 all of the above repeats from t_en2, and the run is longer than the plan's tstop by
    t_en2 - t_en, as the deck makes it; the answers are the same, read from t_en2.
    """
    f0, rs = F0, 50.0
    es = float(emf_amplitude(-10.0, rs))
    a_s = 10 ** (gain_db / 20) * es / 2
    edge = 100e-12
    t_run = tstop
    if rewake is not None:
        t_drop, t_low = rewake
        t_en2 = t_drop + t_low
        t_run = tstop + (t_en2 - t_en)
    t = nonuniform_grid(t_run, 1 / (40 * f0), 1 / (20 * f0), seed=seed)
    w = 2 * np.pi * f0
    x = np.maximum(t - t_en, 0.0)
    on = t > t_en
    ven = 1.2 * np.clip((t - t_en) / edge, 0, 1) if en else np.zeros_like(t)
    vready = (1.2 * np.clip((t - t_en - t_ready) / edge, 0, 1)) if ready else np.zeros_like(t)
    if rewake is not None:
        second = t > t_en2
        x = np.where(second, t - t_en2, x)
        on = (on & (t < t_drop)) | second
        ven = np.where(t < t_drop, ven, 1.2 * (1 - np.clip((t - t_drop) / edge, 0, 1)))
        ven = np.where(t < t_en2, ven, 1.2 * np.clip((t - t_en2) / edge, 0, 1))
        low = 1.2 * (1 - np.clip((t - t_drop) / edge, 0, 1))
        again = 1.2 * np.clip((t - t_en2 - t_ready) / edge, 0, 1)
        if not ready_stuck:
            vready = np.where(t < t_drop, vready, np.where(t < t_en2, low, again))
    vs = es * np.cos(w * t + 0.3)
    vout = np.where(on, a_s * (1 - np.exp(-x / tau)), 0.0) * np.cos(w * t + 2.0)
    vbd = np.where(on, 0.8 * (1 - np.exp(-x / 10e-9)), 0.0)
    vbp = np.where(on, 0.9 + 0.5 * np.exp(-x / 15e-9), 0.0)
    vcas = np.where(on, 2.2 * (1 - np.exp(-x / 25e-9)), 0.0)
    vddl = np.full_like(t, 1.2)
    stress = WAKE_STRESS if stress is None else stress
    st = {name: np.where(on, off + amp_ * (1 - np.exp(-x / tau)) * np.cos(w * t + 0.7), pd_v)
          for name, (pd_v, off, amp_) in stress.items()}
    sname, sval, sdelay, swidth = WAKE_SPIKE
    edges = [t_en] + ([t_en2] if rewake is not None else [])
    if sname in st:
        for e0 in edges:
            st[sname] = np.where((t >= e0 + sdelay) & (t < e0 + sdelay + swidth), sval, st[sname])
    names = ["time", "v(ven)", "v(vout)", "v(vs)", "v(vready)", "v(vbd)", "v(vbp)", "v(vcas)",
             "vddl"] + list(st)
    types = ["time"] + ["voltage"] * 7 + ["notype"] * (1 + len(st))
    write_raw(run_dir / "wake.raw", names, types,
              np.vstack([t, ven, vout, vs, vready, vbd, vbp, vcas, vddl] + list(st.values())))
    plan_path = write_plan(run_dir / "wake_plan.inc", {
        "wake_f0": "2.44g", "wake_rs": "50", "wake_lvl": "-10", "wake_tstop": f"{tstop:g}",
        "wake_tsettle": "100n", "wake_tol_db": "1", "wake_bias_tol": "0.02"})
    expect = dict(gain_db=gain_db,
                  t_wake_ns=1e9 * (tau * np.log(1 / (1 - 10 ** (-1 / 20))) - edge / 2),
                  t_ready_ns=1e9 * t_ready,
                  t_vbd_ns=1e9 * (10e-9 * np.log(50) - edge / 2),
                  t_vbp_ns=1e9 * (15e-9 * np.log(0.5 / 0.018) - edge / 2),
                  t_vcas_ns=1e9 * (25e-9 * np.log(50) - edge / 2))
    # stress: power-down values before EN, settled peaks |off| + |amp|, the spike on its vector
    peak = {name: max(abs(pd_v), abs(off) + abs(amp_)) for name, (pd_v, off, amp_) in stress.items()}
    if sname in peak:
        peak[sname] = max(peak[sname], abs(sval))
    expect["vstress_max_v"] = max(peak.values())
    expect["vstress_pd_v"] = max(abs(pd_v) for pd_v, _, _ in stress.values())
    for g, devs in PA_GROUPS.items():
        for kind in PA_KINDS:
            expect[f"v{kind}_{g}_max_v"] = max((peak[f"st_{d}_{kind}"] for d in devs
                                                if f"st_{d}_{kind}" in peak), default=None)
    return plan_path, expect


# --------------------------------------------------------------------------- idle
def make_idle(run_dir: Path, *, tone_v=0.010, zero=False, h_max=5e-12, seed=7, t_ready=60e-9,
              t_ready_fall=None):
    """Write run_dir/idle.raw and idle_plan.inc; return the plan path and the analytic answers.

    pdc: 41 mW with a 1 mW ripple at 4.88 GHz, and 200 mW from the kick at 400 ns onwards.
    vout: a 1 V, 5 GHz ring decaying with 2 ns from the kick (gone long before the late window),
    a 3 GHz tone of peak tone_v (inside 0.1 to 10 GHz: tone_v^2 / 100 W), and 100 mV tones at
    50 MHz and 15 GHz (outside the band). zero=True makes vout exactly 0.
    vddl = 1.2 V; vready rises from 0 to 1.2 V in 100 ps from t_ready (crossing 0.6 V 50 ps
    later; the DC window starts at 100 ns), stays low if t_ready is None, and falls back to 0 in
    100 ps from t_ready_fall if that is given.
    """
    t = nonuniform_grid(1000e-9, 2e-12, h_max, seed=seed)
    kick = 400e-9
    after = t >= kick
    pdc = np.where(after, 0.200, 0.041 + 0.001 * np.cos(2 * np.pi * 4.88e9 * t))
    vout = (np.where(after, np.exp(-(t - kick) / 2e-9), 0.0) * np.sin(2 * np.pi * 5e9 * (t - kick))
            + tone_v * np.cos(2 * np.pi * 3e9 * t + 0.4)
            + 0.1 * np.cos(2 * np.pi * 50e6 * t) + 0.1 * np.cos(2 * np.pi * 15e9 * t))
    if zero:
        vout = np.zeros_like(t)
    vddl = np.full_like(t, 1.2)
    vready = np.zeros_like(t)
    if t_ready is not None:
        vready = 1.2 * np.clip((t - t_ready) / 100e-12, 0, 1)
    if t_ready_fall is not None:
        vready = vready * (1 - np.clip((t - t_ready_fall) / 100e-12, 0, 1))
    write_raw(run_dir / "idle.raw", ["time", "v(vout)", "pdc", "v(vready)", "vddl"],
              ["time", "voltage", "power", "voltage", "notype"],
              np.vstack([t, vout, pdc, vready, vddl]))
    plan_path = write_plan(run_dir / "idle_plan.inc", {
        "idle_tpa": "100n", "idle_tpb": "390n", "idle_tlate_a": "700n", "idle_tlate_b": "1000n",
        "idle_fmin": "0.1g", "idle_fmax": "10g"})
    expect = dict(p_dc_mw=41.0, out_dbm=-200.0 if zero else 10 * np.log10(tone_v ** 2 / 100 / 1e-3))
    return plan_path, expect


# --------------------------------------------------------------------------- pd
#: A plausible ngspice batch log of a good run (none of perwake.pd.LOG_FAILURES in it).
PD_LOG = """
Note: Compatibility modes selected: hs a

Circuit: * perwake power-down bench

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 1
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        3.6

No. of Data Rows : 25031
binary raw file "pd.raw"
"""

#: Pin currents (A) of make_pd: their means over any window [100 ns, 500 ns] that holds whole
#: clock periods: DC level, and charge per 20 ns clock period of the pulse train.
PD_DC = {"ivdd": 0.9e-6, "iiref": 0.25e-6, "ivddl": 0.05e-6}
PD_Q = {"ivdd": 0.0, "iiref": 0.0, "ivddl": 2e-15}
PD_START = 40e-6     # start-up current of ivdd, decaying with PD_TAU from t = 0
PD_TAU = 20e-9


def pd_mean(pin: str, ta: float, tb: float) -> float:
    """Analytic mean (A) of make_pd's pin over [ta, tb] (window edges between pulses): DC, the
    whole pulses inside (centred at 5 ns + k 20 ns) and, for ivdd, the start-up decay."""
    n_pulses = sum(1 for k in range(100) if ta < 5e-9 + 20e-9 * k < tb)
    mean = PD_DC[pin] + PD_Q[pin] * n_pulses / (tb - ta)
    if pin == "ivdd":
        mean += PD_START * PD_TAU * (np.exp(-ta / PD_TAU) - np.exp(-tb / PD_TAU)) / (tb - ta)
    return float(mean)


def make_pd(run_dir: Path, *, pins=("ivdd", "iiref", "ivddl"), flip=(), log=PD_LOG, seed=11,
            plan_over=None):
    """Write run_dir/pd.raw, run.log and pd_plan.inc; return the plan path and the analytic
    answer of i_pd_ua (the pins in `pins` summed; the others are written as exactly zero).

    Currents into the pins, 0 to 500 ns on a random grid with steps of 10 to 40 ps:
    ivdd   0.9 uA + 40 uA e^(-t / 20 ns) (start-up, 8e-14 A by 400 ns) + a 3 uA, 50 MHz sine
           (the clock's capacitive current: zero mean over whole periods);
    iiref  0.25 uA;
    ivddl  0.05 uA + a Gaussian pulse of 2 fC (sigma 0.2 ns) each 20 ns clock period, centred at
           5 ns + k 20 ns (0.1 uA on average), plus on each pulse a zero-area dipole
           -5 uA u e^(-u^2 / 2), u = (t - centre) / sigma (peaks +-3 uA), so that the
           instantaneous current dips below zero.
    Pins in `flip` are written with the opposite sign (a sign error in the deck).
    The default plan pd_ta = 400 ns, pd_tb = 500 ns gives 0.9 + 0.25 + 0.15 = 1.3 uA.
    """
    t = nonuniform_grid(500e-9, 10e-12, 40e-12, seed=seed)
    sigma = 0.2e-9
    centres = 5e-9 + 20e-9 * np.arange(25)
    u = (t[None, :] - centres[:, None]) / sigma
    gauss = np.exp(-0.5 * u ** 2).sum(axis=0) / (sigma * np.sqrt(2 * np.pi))
    dipole = (-u * np.exp(-0.5 * u ** 2)).sum(axis=0)
    cur = {
        "ivdd": PD_DC["ivdd"] + PD_START * np.exp(-t / PD_TAU)
        + 3e-6 * np.sin(2 * np.pi * 50e6 * t),
        "iiref": np.full_like(t, PD_DC["iiref"]),
        "ivddl": PD_DC["ivddl"] + PD_Q["ivddl"] * gauss + 5e-6 * dipole,
    }
    rows = []
    for pin in ("ivdd", "iiref", "ivddl"):
        x = cur[pin] if pin in pins else np.zeros_like(t)
        rows.append(-x if pin in flip else x)
    write_raw(run_dir / "pd.raw", ["time", "i(ivdd)", "i(iiref)", "i(ivddl)"],
              ["time", "current", "current", "current"], np.vstack([t] + rows))
    if log is not None:
        (run_dir / "run.log").write_text(log)
    plan = {"pd_ta": "400e-9", "pd_tb": "500e-9"}
    plan.update(plan_over or {})
    plan_path = write_plan(run_dir / "pd_plan.inc", plan)
    expect = {"i_pd_ua": 1e6 * sum(pd_mean(p, 400e-9, 500e-9) for p in pins)}
    return plan_path, expect


# --------------------------------------------------------------------------- sp
#: Frequency (GHz) of the greatest |S21| of sp_data, found on a 0.1 kHz grid: the maximum of
#: 15 - f + 3 exp(-((f - 1) / 0.25)^2), between the swept 0.98 and 1.01 GHz.
SP_PEAK_GHZ = 0.9895652


def sp_data():
    """A synthetic two-port from 0.05 to 11.99 GHz in 30 MHz steps (2.44 GHz between points):
    |S21| in dB = 15 - f/GHz + 3 exp(-((f/GHz - 1) / 0.25)^2) (a bump that peaks at SP_PEAK_GHZ
    and adds under 1e-13 dB above 2.4 GHz), S12 = 0.05 with a bump to 0.35 at 11 GHz (outside
    0.1 to 10 GHz), |S11| = 0.1 + 0.01 f/GHz (rising, so its greatest in 2.40 to 2.48 GHz is at
    2.48 GHz), S22 = 0.2. |S21| falls across 2.40 to 2.48 GHz: its least there is 12.52 dB, at
    the swept point 2.48 GHz."""
    f = 0.05e9 + 0.03e9 * np.arange(399)
    fg = f / 1e9
    s21 = (10 ** ((15 - fg + 3 * np.exp(-((fg - 1) / 0.25) ** 2)) / 20)
           * np.exp(-2j * np.pi * f * 80e-12))
    s12 = (0.05 + 0.3 * np.exp(-((fg - 11.0) / 0.4) ** 2)) * np.exp(-2j * np.pi * f * 80e-12)
    s11 = (0.1 + 0.01 * fg) * np.exp(-1j * np.pi * fg / 4)
    s22 = 0.2 * np.exp(-1j * np.pi * fg / 6) + 0 * f
    return f, s11, s21, s12, s22


def make_sp(run_dir: Path, *, binary=True, plan_over=None):
    f, s11, s21, s12, s22 = sp_data()
    write_raw(run_dir / "sp.raw", ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"],
              ["frequency"] + ["s-param"] * 4, np.vstack([f + 0j, s11, s21, s12, s22]),
              plotname="SP Analysis", binary=binary)
    plan = {"sp_fmin": "0.1g", "sp_fmax": "10g", "sp_f0": "2.44g", "sp_s11_f1": "2.40g",
            "sp_s11_f2": "2.48g"}
    plan.update(plan_over or {})
    return write_plan(run_dir / "sp_plan.inc", plan)


@pytest.fixture
def synth():
    """The synthetic bench builders and command-line helpers of this file."""
    return SimpleNamespace(make_pa=make_pa, make_wake=make_wake, make_idle=make_idle,
                           make_pd=make_pd, make_sp=make_sp, sp_data=sp_data,
                           run_post=run_post, figures=figures,
                           write_plan=write_plan, nonuniform_grid=nonuniform_grid, Rapp=Rapp,
                           F0=F0, CASES=CASES, ROOT=ROOT)

"""The coils of ip/coils.lib through benches/coils.sp, against the same geometry computed here.

ngspice runs the bench (a missing ngspice fails these tests). Its Q at 2.44 GHz must be the
specification's (12 for the tank coil, 10 for each transformer winding, +-0.3), its self-resonances
above 2 x 2.44 GHz, and its L at 10 MHz the current-sheet value of the geometry that ip/coils.lib
states (within 1%). This file computes each winding's network again from that geometry and the kit's
stack, with its own nodal solver and with R found numerically rather than from the file's closed
form, and the bench's L at 2.44 GHz and self-resonances must agree with it within 1%: a factor of 2
in any inductance, resistance or capacitance of the file fails one of these checks.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "ip" / "coils.lib"
BENCH = ROOT / "benches" / "coils.sp"
F0 = 2.44e9
W0 = 2 * np.pi * F0

# The kit's stack (SG13G2 process specification, sections 2.13, 2.16, 2.17) and constants.
MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
EOX = 4.1 * EPS0
ESI = 11.9 * EPS0
RHO_SUB = 0.5            # ohm m (50 ohm cm)
T_TM2, T_TM1 = 3.0e-6, 2.0e-6
H_TM2, H_TM1 = 11.23e-6, 6.43e-6   # silicon to the metal's bottom
H_TM21, H_TM15 = 2.8e-6, 0.85e-6   # TopMetal1-TopMetal2 and Metal5-TopMetal1 dielectric
OCT = 8 * (np.sqrt(2) - 1)         # octagon perimeter / across-flats
AOCT = 2 * (np.sqrt(2) - 1)        # octagon area / across-flats^2


# --------------------------------------------------------------------------- geometry
def si(text: str) -> float:
    """A SPICE number with an optional scale suffix (only those this file's geometry uses)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(u|n|p|f|m)?", text.strip())
    assert m, f"not a plain SPICE number: {text!r}"
    return float(m.group(1)) * {None: 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
                                "m": 1e-3}[m.group(2)]


def lib_geometry() -> dict[str, float]:
    """The tank's default instance parameters and the transformer's primary geometry, as stated in
    ip/coils.lib (the transformer's secondary is derived from the primary there, as here)."""
    text = LIB.read_text()
    sub = re.search(r"^\.subckt coil_tank LA LB VSS (.*)$", text, re.M)
    assert sub, "no .subckt coil_tank line with parameters"
    g = {k: si(v) for k, v in re.findall(r"(\w+)=(\S+)", sub.group(1))}
    for name in ("ntp", "doutp", "wp", "sp"):
        m = re.search(rf"^\.param {name} = (\S+)$", text, re.M)
        assert m, f"no .param {name} in coil_xfmr"
        g[name] = si(m.group(1))
    return g


def din(n, d, w, s):
    return d - 2 * n * w - 2 * (n - 1) * s


def l_current_sheet(n, d, w, s):
    """Mohan et al. (IEEE JSSC 1999), octagon: mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2)."""
    di = din(n, d, w, s)
    assert di > 0, "the rings do not fit in the outer diameter"
    davg, rho = (d + di) / 2, (d - di) / (d + di)
    return MU0 * n * n * davg * 1.07 / 2 * (np.log(2.29 / rho) + 0.19 * rho * rho)


def metal_length(n, d, w, s):
    """Centre-line length of n concentric octagonal rings."""
    return sum(OCT * (din(n, d, w, s) + w + 2 * j * (w + s)) for j in range(n))


def winding_capacitance(n, d, w, s, t, h_under):
    """Energy-equivalent capacitance of the symmetric spiral, summed ring by ring: adjacent rings
    j, j+1 (0 innermost) differ by (n-1-j)/n of the winding voltage along their gap and at their
    crossing; each port lead passes under ring j >= 1 at j/(2n) (j even) or (2n-1-j)/(2n) (j odd)."""
    c = 0.0
    for j in range(n - 1):
        dv = (n - 1 - j) / n
        gap = din(n, d, w, s) + 2 * (j + 1) * w + (2 * j + 1) * s   # gap's centre line, across flats
        c += EOX * t / s * OCT * gap * dv ** 2                        # sidewalls
        c += EOX * w * w / h_under * dv ** 2                          # crossing
    for j in range(1, n):
        dv = (j if j % 2 == 0 else 2 * n - 1 - j) / (2 * n)
        c += 2 * EOX * w * w / h_under * dv ** 2                      # both leads
    return c


def disc(d):
    """Substrate under an octagon of across-flats d, as a disc of equal area on a half-space:
    spreading resistance rho/(4a) and capacitance 4 eps_si a."""
    a = np.sqrt(AOCT * d * d / np.pi)
    return RHO_SUB / (4 * a), 4 * ESI * a


# --------------------------------------------------------------------------- networks
def impedance(elems, port, freqs):
    """Port impedance of a network by nodal analysis. elems: ('R'|'C', a, b, value), ('L', name,
    a, b, value), ('K', name1, name2, k); node '0' is ground; 1 A into port[0], out of port[1]."""
    nodes = sorted({n for e in elems if e[0] in "RC" for n in e[1:3]}
                   | {n for e in elems if e[0] == "L" for n in e[2:4]} - {"0"})
    ix = {n: i for i, n in enumerate(nodes)}
    inds = [e for e in elems if e[0] == "L"]
    li = {e[1]: i for i, e in enumerate(inds)}
    size = len(nodes) + len(inds)
    out = []
    for f in np.atleast_1d(freqs):
        w = 2 * np.pi * f
        a = np.zeros((size, size), complex)
        b = np.zeros(size, complex)
        for e in elems:
            if e[0] in "RC":
                y = 1 / e[3] if e[0] == "R" else 1j * w * e[3]
                for p, q, sg in ((e[1], e[1], 1), (e[2], e[2], 1), (e[1], e[2], -1), (e[2], e[1], -1)):
                    if p in ix and q in ix:
                        a[ix[p], ix[q]] += sg * y
        for i, (_, _, p, q, lval) in enumerate(inds):
            r = len(nodes) + i
            for node, sg in ((p, 1), (q, -1)):
                if node in ix:
                    a[ix[node], r] += sg
                    a[r, ix[node]] += sg
            a[r, r] -= 1j * w * lval
        for e in elems:
            if e[0] == "K":
                i, j = li[e[1]], li[e[2]]
                m = e[3] * np.sqrt(inds[i][4] * inds[j][4])
                a[len(nodes) + i, len(nodes) + j] -= 1j * w * m
                a[len(nodes) + j, len(nodes) + i] -= 1j * w * m
        for node, sg in ((port[0], 1), (port[1], -1)):
            if node in ix:
                b[ix[node]] += sg
        x = np.linalg.solve(a, b)
        out.append(sum(sg * x[ix[n]] for n, sg in ((port[0], 1), (port[1], -1)) if n in ix))
    return np.array(out)


def end_branch(name, node, cox, r, c):
    return [("C", node, name, cox), ("R", name, "0", r), ("C", name, "0", c)]


def tank_elems(r, nt, dout, w, s, cw_scale=1.0):
    lt = l_current_sheet(nt, dout, w, s)
    cw = cw_scale * winding_capacitance(nt, dout, w, s, T_TM2, H_TM21)
    cox = EOX * metal_length(nt, dout, w, s) * w / H_TM2
    rsub, csub = disc(dout)
    return ([("L", "L1", "a", "m", lt), ("R", "m", "b", r), ("C", "a", "b", cw)]
            + end_branch("xa", "a", cox / 2, 2 * rsub, csub / 2)
            + end_branch("xb", "b", cox / 2, 2 * rsub, csub / 2))


def xfmr_elems(rp, rs, g, mode, k=0.75, kh=0.5):
    """mode 'p': port DP-DN, everything else floating; 's': port RFOUT, RFGND on ground; 'sf':
    port RFOUT-RFGND, everything else floating."""
    ntp, dp, wp, sp = int(g["ntp"]), g["doutp"], g["wp"], g["sp"]
    ws, ss = 3 * wp + 2 * sp, sp               # the secondary: two rings, each under three
    lp, ls = l_current_sheet(ntp, dp, wp, sp), l_current_sheet(2, dp, ws, ss)
    lh = lp / (2 * (1 + kh))
    ks = k * np.sqrt((1 + kh) / 2)
    cwp = winding_capacitance(ntp, dp, wp, sp, T_TM2, H_TM21)
    cws = winding_capacitance(2, dp, ws, ss, T_TM1, H_TM15)
    cps = EOX * metal_length(ntp, dp, wp, sp) * wp / H_TM21   # all primary metal over the secondary
    coxp = EOX * 1e-12 / H_TM2                                  # the file's 1 um2 floor
    coxs = EOX * metal_length(2, dp, ws, ss) * ws / H_TM1
    rsub, csub = disc(dp)
    fp, fs = coxp / (coxp + coxs), coxs / (coxp + coxs)
    rg = "0" if mode == "s" else "rg"
    el = [("L", "L1", "dp", "m1", lh), ("R", "m1", "ct", rp / 2), ("L", "L2", "ct", "m2", lh),
          ("R", "m2", "dn", rp / 2), ("L", "L3", "ro", "m3", ls), ("R", "m3", rg, rs),
          ("K", "L1", "L2", kh), ("K", "L1", "L3", ks), ("K", "L2", "L3", ks),
          ("C", "dp", "dn", cwp), ("C", "ro", rg, cws)]
    for node, share in (("dp", 0.25), ("ct", 0.5), ("dn", 0.25)):
        el += end_branch("x" + node, node, coxp * share, rsub / (fp * share), csub * fp * share)
        for sec in ("ro", rg):
            el.append(("C", node, sec, cps * share * 0.5))
    for node in ("ro", rg):   # with RFGND on ground its branch is shorted
        if node != "0":
            el += end_branch("x" + node, node, coxs / 2, rsub / (fs / 2), csub * fs / 2)
    nodes = {n for e in el if e[0] in "RC" for n in e[1:3]} | {"m1", "m2", "m3"}
    el += [("R", n, "0", 1e12) for n in sorted(nodes - {"0"})]   # the bench's rshunt
    return el, {"p": ("dp", "dn"), "s": ("ro", "0"), "sf": ("ro", "rg")}[mode]


def q_at(elems, port, f=F0):
    z = impedance(elems, port, [f])[0]
    return z.imag / z.real


def figures_of(elems, port, f_max=60e9):
    z_lf, z_f0 = impedance(elems, port, [10e6, F0])
    f = np.logspace(np.log10(0.5e9), np.log10(f_max), 4001)
    zi = impedance(elems, port, f).imag
    k = int(np.nonzero((zi[:-1] > 0) & (zi[1:] <= 0))[0][0])
    srf = f[k] - zi[k] * (f[k + 1] - f[k]) / (zi[k + 1] - zi[k])
    return {"l": z_lf.imag / (2 * np.pi * 10e6), "l_f0": z_f0.imag / W0,
            "q_f0": z_f0.imag / z_f0.real, "srf": srf}


def solve_tank(q0, **geom):
    r = brentq(lambda r: q_at(*tank_elems_port(r, **geom)) - q0, 1e-3, 100.0)
    return figures_of(*tank_elems_port(r, **geom))


def tank_elems_port(r, **geom):
    return tank_elems(r, **geom), ("a", "b")


def solve_xfmr(g, q0=10.0):
    """Rp and Rs together: each winding's Q with the other open, by alternating root finds."""
    rp, rs = W0 * 12e-9 / q0, W0 * 1.4e-9 / q0
    for _ in range(6):
        rp = brentq(lambda r: q_at(*xfmr_elems(r, rs, g, "p")) - q0, 1e-3, 200.0)
        rs = brentq(lambda r: q_at(*xfmr_elems(rp, r, g, "s")) - q0, 1e-4, 50.0)
    return {m: figures_of(*xfmr_elems(rp, rs, g, m)) for m in ("p", "s")}


# --------------------------------------------------------------------------- the bench
def run_ngspice(deck: Path, cwd: Path) -> dict[str, float]:
    """Run `ngspice -b deck` in cwd; the `name = value` lines it printed (single spaces)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the coils bench needs it"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout}\n{run.stderr}"
    for bad in ("rror", "failed", "singular", "Undefined"):
        assert bad not in run.stdout + run.stderr, f"ngspice reported {bad!r}:\n{run.stdout}"
    out = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    figs = run_ngspice(BENCH, tmp_path_factory.mktemp("coils"))
    print("\n" + "\n".join(f"{k} = {v:.6g}" for k, v in figs.items()))
    return figs


@pytest.fixture(scope="module")
def geometry():
    return lib_geometry()


def test_bench_prints_every_figure(bench):
    for w in ("tank", "tank_cw07", "tank_cw13", "pri", "sec"):
        for fig in ("l_{}", "l_{}_f0", "q_{}_f0", "srf_{}"):
            assert fig.format(w) in bench, f"{fig.format(w)} not printed"


def test_q_at_the_carrier(bench):
    """The specification's Q at 2.44 GHz: 12 for the tank coil (also with its winding capacitance at
    0.7 and 1.3 of the model, R re-sized), 10 for each transformer winding with the other open."""
    for w in ("tank", "tank_cw07", "tank_cw13"):
        assert bench[f"q_{w}_f0"] == pytest.approx(12.0, abs=0.3)
    assert bench["q_pri_f0"] == pytest.approx(10.0, abs=0.3)
    assert bench["q_sec_f0"] == pytest.approx(10.0, abs=0.3)


def test_self_resonances_above_twice_the_carrier(bench):
    srf = {w: bench[f"srf_{w}"] for w in ("tank", "pri", "sec")}
    print("self-resonances (GHz): " + ", ".join(f"{w} {v / 1e9:.3f}" for w, v in srf.items()))
    for w, v in srf.items():
        assert v > 2 * F0, f"{w}: self-resonance {v / 1e9:.3f} GHz is below 4.88 GHz"
    # more winding capacitance, lower resonance
    assert bench["srf_tank_cw13"] < bench["srf_tank"] < bench["srf_tank_cw07"]


def test_l_is_the_current_sheet_value(bench, geometry):
    g = geometry
    lt = l_current_sheet(int(g["nt"]), g["dout"], g["w"], g["s"])
    lp = l_current_sheet(int(g["ntp"]), g["doutp"], g["wp"], g["sp"])
    ls = l_current_sheet(2, g["doutp"], 3 * g["wp"] + 2 * g["sp"], g["sp"])
    print(f"current sheet: tank {lt * 1e9:.3f} nH, primary {lp * 1e9:.3f} nH, "
          f"secondary {ls * 1e9:.3f} nH")
    assert bench["l_tank"] == pytest.approx(lt, rel=0.01)
    assert bench["l_tank_cw07"] == pytest.approx(lt, rel=0.01)
    assert bench["l_pri"] == pytest.approx(lp, rel=0.01)
    assert bench["l_sec"] == pytest.approx(ls, rel=0.01)
    # the tank's re-fit (ip/coils.lib) and the transformer's sizes, as nearly as the geometry
    # gives them
    assert lt == pytest.approx(8.44e-9, rel=0.01)
    assert lp == pytest.approx(12.3e-9, rel=0.01)
    assert ls == pytest.approx(1.38e-9, rel=0.02)


def test_tank_network_agrees(bench, geometry):
    """L at 2.44 GHz and the self-resonance of the tank coil, at 1, 0.7 and 1.3 of its winding
    capacitance, against this file's own network."""
    g = dict(nt=int(geometry["nt"]), dout=geometry["dout"], w=geometry["w"], s=geometry["s"])
    for suffix, scale in (("", 1.0), ("_cw07", 0.7), ("_cw13", 1.3)):
        ref = solve_tank(12.0, cw_scale=scale, **g)
        assert bench[f"l_tank{suffix}_f0"] == pytest.approx(ref["l_f0"], rel=0.01)
        assert bench[f"srf_tank{suffix}"] == pytest.approx(ref["srf"], rel=0.01)


def test_xfmr_network_agrees(bench, geometry):
    ref = solve_xfmr(geometry)
    for w, m in (("pri", "p"), ("sec", "s")):
        assert bench[f"l_{w}_f0"] == pytest.approx(ref[m]["l_f0"], rel=0.01)
        assert bench[f"srf_{w}"] == pytest.approx(ref[m]["srf"], rel=0.01)


@pytest.mark.parametrize("nt, dout_um", [(2, 200), (3, 200), (4, 250)])
def test_tank_resized_by_instance_parameters(tmp_path, nt, dout_um):
    """coil_tank nt=... dout=...: the current-sheet L at 10 MHz, Q 12 at 2.44 GHz, and the
    self-resonance of this file's network (w and s at their defaults)."""
    g = lib_geometry()
    deck = tmp_path / "resize.sp"
    deck.write_text(
        "* coil_tank re-sized\n"
        f".include {LIB}\n.option rshunt=1e12\n"
        f"X1 a b 0 coil_tank nt={nt} dout={dout_um}u\nI1 b a dc 0 ac 1\n"
        ".control\nset num_threads=1\n"
        "ac lin 1 10e6 10e6\nlet l_lf = imag(v(a) - v(b))/(2*3.14159265358979*10e6)\n"
        'echo "l_lf = $&l_lf"\n'
        "ac lin 1 2.44e9 2.44e9\nlet q_f0 = imag(v(a) - v(b))/real(v(a) - v(b))\n"
        'echo "q_f0 = $&q_f0"\n'
        "ac dec 400 0.5e9 60e9\nlet zi = imag(v(a) - v(b))\nmeas ac srf when zi=0 fall=1\n"
        'echo "srf = $&srf"\n.endc\n.end\n')
    figs = run_ngspice(deck, tmp_path)
    geom = dict(nt=nt, dout=dout_um * 1e-6, w=g["w"], s=g["s"])
    assert figs["l_lf"] == pytest.approx(l_current_sheet(*geom.values()), rel=0.01)
    assert figs["q_f0"] == pytest.approx(12.0, abs=0.3)
    assert figs["srf"] == pytest.approx(solve_tank(12.0, **geom)["srf"], rel=0.01)


FREQS = (1e9, 2.44e9, 4e9, 8e9, 15e9)


def test_impedance_follows_the_geometry(tmp_path, geometry):
    """The whole impedance of each winding, below, at and well above the carrier (where the
    capacitances carry it), within 0.1% of |Z| of this file's network (they agree within 1e-4, the
    difference being the file's closed-form R against R found here); the secondary also floating
    (RFOUT-RFGND), so that RFGND's branch counts. Every element of the pi models counts somewhere
    between 1 and 15 GHz, but for the primary's oxide branches, which this geometry makes 3 aF."""
    ports = {"tank": ("Xt ta tb 0 coil_tank\nIt tb ta dc 0 ac 1", "v(ta) - v(tb)"),
             "pri": ("Xp pdp pdn pct pro prg 0 coil_xfmr\nIp pdn pdp dc 0 ac 1", "v(pdp) - v(pdn)"),
             "sec": ("Xs sdp sdn sct sro 0 0 coil_xfmr\nIs 0 sro dc 0 ac 1", "v(sro)"),
             "secf": ("Xf fdp fdn fct fro frg 0 coil_xfmr\nIf frg fro dc 0 ac 1", "v(fro) - v(frg)")}
    lines = ["* coils: port impedances", f".include {LIB}", ".option rshunt=1e12"]
    lines += [p[0] for p in ports.values()]
    lines += [".control", "set num_threads=1"]
    for i, f in enumerate(FREQS):
        lines.append(f"ac lin 1 {f:g} {f:g}")
        for w, (_, z) in ports.items():
            lines += [f"let zr_{w}_{i} = real({z})", f"let zi_{w}_{i} = imag({z})",
                      f'echo "zr_{w}_{i} = $&zr_{w}_{i}"', f'echo "zi_{w}_{i} = $&zi_{w}_{i}"']
    lines += [".endc", ".end", ""]
    deck = tmp_path / "impedance.sp"
    deck.write_text("\n".join(lines))
    figs = run_ngspice(deck, tmp_path)

    g = geometry
    geom = dict(nt=int(g["nt"]), dout=g["dout"], w=g["w"], s=g["s"])
    rt = brentq(lambda r: q_at(*tank_elems_port(r, **geom)) - 12.0, 1e-3, 100.0)
    rp, rs = W0 * 12e-9 / 10, W0 * 1.4e-9 / 10
    for _ in range(6):
        rp = brentq(lambda r: q_at(*xfmr_elems(r, rs, g, "p")) - 10.0, 1e-3, 200.0)
        rs = brentq(lambda r: q_at(*xfmr_elems(rp, r, g, "s")) - 10.0, 1e-4, 50.0)
    ref = {"tank": impedance(*tank_elems_port(rt, **geom), FREQS),
           "pri": impedance(*xfmr_elems(rp, rs, g, "p"), FREQS),
           "sec": impedance(*xfmr_elems(rp, rs, g, "s"), FREQS),
           "secf": impedance(*xfmr_elems(rp, rs, g, "sf"), FREQS)}
    for w, zref in ref.items():
        for i, f in enumerate(FREQS):
            z = figs[f"zr_{w}_{i}"] + 1j * figs[f"zi_{w}_{i}"]
            assert abs(z - zref[i]) <= 1e-3 * abs(zref[i]), (
                f"{w} at {f / 1e9:g} GHz: {z:.4g} ohm, geometry gives {zref[i]:.4g} ohm")

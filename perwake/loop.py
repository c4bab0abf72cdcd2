"""The driver's loop, broken at the PMOS gate: loop gain, phase margin and gain margin.

Command bench (signoff bench "loop"): python3 -m perwake.loop, run by signoff once for each corner
from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.

The driver is a feedback amplifier: the PMOS gate is fed from the NMOS drain B (LB), and the PMOS
drain A (LA) returns to B through the tank. S12 of -72 dB makes Rollett's K say little about that
inner loop (design review R10), so its loop gain is measured directly:

- In a copy of the cell netlist (the extracted perwake_driver as signoff gives it), every
  sg13_hv_pmos of perwake_driver has its gate pin moved from LB to a new port LBG; in a copy of
  ip/perwake_rf.sp the driver instance connects LBG, and LB and LBG become ports of the top.
- A probe joins LB (x, the loop's return) to LBG (y, the PMOS gates): a 0 V source Vprobe from y
  (+) to x (-) and a current source Iprobe into x. Two AC runs (Middlebrook's double injection):
      voltage run  (Vprobe ac 1, Iprobe ac 0):  T_v = -v_x / v_y
      current run  (Vprobe ac 0, Iprobe ac 1):  i_y = -i(Vprobe), the current from x into the gates,
                                                T_i = -(i_y - 1) / i_y
  and the loop gain  T = (T_v T_i - 1) / (T_v + T_i + 2),  exact for a loop with loading on both
  sides of the break (for a Thevenin return E = -A v_y with Z_x into a load Z_y it gives
  A Z_y / (Z_x + Z_y)). Negative feedback reads T > 0 at low frequency.
- Phase margin: 180 deg + arg T at each frequency where |T| falls through 1, the least of them.
  Gain margin: -20 log10 |T| where arg T passes through +-180 deg, the least of them.

The bias, the power stage, the coils, the decoupling and the wire loads are those of the pa and sp
benches, in the same package (benches/package.inc: bond wires to the board; controls tied on through
1 kohm, the 50 uA bench mirror), the input terminated in 50 ohm and the output in 50 ohm on the board.

Figures: t_dc_db (|T| at the lowest frequency), pm_deg, f_unity_ghz (the unity crossing that sets
pm_deg), gm_db (only where arg T reaches 180 deg; otherwise none is printed and the phase's
nearest approach is printed as phase_min_margin_deg), t_peak_db.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .model import check_log
from .raw import read_raw

__all__ = ["double_injection", "margins", "probe_netlist", "probe_top", "main"]

ROOT = Path(__file__).resolve().parent.parent
#: AC sweep: 1 MHz (below the loop's first pole) to 30 GHz, 40 points a decade.
F_START, F_STOP, PER_DECADE = 1e6, 3e10, 40


def double_injection(vx_v, vy_v, iprobe_i):
    """Loop gain T from the two runs (module docstring): vx_v, vy_v are v(x) and v(y) of the
    voltage run, iprobe_i is i(Vprobe) of the current run (1 A injected)."""
    vx_v = np.asarray(vx_v, dtype=complex)
    vy_v = np.asarray(vy_v, dtype=complex)
    i_y = -np.asarray(iprobe_i, dtype=complex)
    if np.any(vy_v == 0) or np.any(i_y == 0):
        raise MeasurementError("loop probe: a zero where the double injection divides")
    t_v = -vx_v / vy_v
    t_i = -(i_y - 1.0) / i_y
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def _crossings(x, level):
    """Indices i where x passes level between samples i and i+1 (either way)."""
    s = np.sign(np.asarray(x, dtype=float) - level)
    return np.nonzero(s[:-1] * s[1:] < 0)[0]


def margins(f, t) -> dict[str, float]:
    """Phase and gain margins of the loop gain t(f) (module docstring), with linear
    interpolation in log f between samples."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasurementError("loop probe: the sweep must rise and have at least 3 points")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("loop probe: the loop gain is not finite")
    mag_db = 20.0 * np.log10(np.abs(t))
    phase = np.unwrap(np.angle(t))  # radians, continuous
    lf = np.log10(f)
    out = {"t_dc_db": float(mag_db[0]), "t_peak_db": float(mag_db.max())}
    if np.real(t[0]) <= 0:
        raise MeasurementError(f"loop probe: T at {f[0]:.3g} Hz is {t[0]:.4g}: not negative feedback")
    pms, fus = [], []
    for i in _crossings(mag_db, 0.0):
        if mag_db[i] < mag_db[i + 1]:
            continue  # |T| rising through 1: not a crossover that sets a margin
        w = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        ph = phase[i] + w * (phase[i + 1] - phase[i])
        pm = 180.0 + np.degrees(np.angle(np.exp(1j * ph)))
        pms.append(pm)
        fus.append(10 ** (lf[i] + w * (lf[i + 1] - lf[i])))
    if not pms:
        raise MeasurementError(f"loop probe: |T| never falls through 1 between {f[0]:.3g} and "
                               f"{f[-1]:.3g} Hz (from {mag_db[0]:.1f} dB): no phase margin")
    k = int(np.argmin(pms))
    out["pm_deg"] = float(pms[k])
    out["f_unity_ghz"] = float(fus[k] / 1e9)
    # Gain margin where the phase passes an odd multiple of 180 deg.
    gms = []
    for m in range(-5, 6):
        level = np.pi * (2 * m + 1)
        for i in _crossings(phase, level):
            w = (level - phase[i]) / (phase[i + 1] - phase[i])
            gms.append(-(mag_db[i] + w * (mag_db[i + 1] - mag_db[i])))
    if gms:
        out["gm_db"] = float(min(gms))
    else:
        wrapped = np.degrees(np.angle(t))
        out["phase_min_margin_deg"] = float(180.0 - np.max(np.abs(wrapped)))
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)


def probe_netlist(text: str) -> tuple[str, int]:
    """A copy of the cell netlist with perwake_driver_lp added: perwake_driver with every
    sg13_hv_pmos gate moved from LB to a new port LBG. Returns the text and the number of
    PMOS instances moved (continuation lines are not expected in extracted netlists)."""
    lines = text.splitlines()
    start = end = None
    for i, line in enumerate(lines):
        m = _SUBCKT.match(line.strip())
        if m and m.group(1).lower() == "perwake_driver":
            start = i
        elif start is not None and line.strip().lower().startswith(".ends"):
            end = i
            break
    if start is None or end is None:
        raise MeasurementError("loop probe: perwake_driver is not in the cell netlist")
    body = lines[start + 1:end]
    if any(b.startswith("+") for b in body):
        raise MeasurementError("loop probe: continuation lines in perwake_driver: not read")
    moved, out = 0, []
    for b in body:
        f = b.split()
        if f and f[0][0] in "xX" and "sg13_hv_pmos" in (x.lower() for x in f):
            if f[2].upper() != "LB":
                raise MeasurementError(f"loop probe: a PMOS of perwake_driver has gate {f[2]}, not LB")
            f[2] = "LBG"
            moved += 1
            out.append(" ".join(f))
        else:
            out.append(b)
    if moved == 0:
        raise MeasurementError("loop probe: no sg13_hv_pmos in perwake_driver")
    head = _SUBCKT.match(lines[start].strip())
    sub = [f".subckt perwake_driver_lp{head.group(2)} LBG"] + out + [".ends perwake_driver_lp"]
    return text + "\n" + "\n".join(sub) + "\n", moved


def probe_top(rf_text: str) -> str:
    """ip/perwake_rf.sp turned into perwake_rf_lp: the driver is perwake_driver_lp with its
    LBG port, and LB, LBG are ports of the top."""
    out, seen_drv, seen_head = [], 0, 0
    for line in rf_text.splitlines():
        s = line.strip()
        m = _SUBCKT.match(s)
        if m and m.group(1).lower() == "perwake_rf":
            line = f".subckt perwake_rf_lp{m.group(2)} LB LBG"
            seen_head += 1
        elif s.lower().startswith(".ends"):
            line = ".ends perwake_rf_lp"
        elif s.split() and s.split()[-1].lower() == "perwake_driver":
            f = s.split()
            line = " ".join(f[:-1] + ["LBG", "perwake_driver_lp"])
            seen_drv += 1
        out.append(line)
    if seen_head != 1 or seen_drv != 1:
        raise MeasurementError("loop probe: ip/perwake_rf.sp has not one perwake_rf with one driver")
    return "\n".join(out) + "\n"


DECK = """* Perwake loop bench: the driver's loop broken at the PMOS gate (perwake.loop), in the package
.include {header}
.include {package}
.include {cells}
.include {top}
Vbench vbench 0 {{vdd}}
Iref0 nref 0 {{50u*iref_scale}}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 iref nref vbench vbench sg13_hv_pmos w=20u l=2u
Rben bias_en vddl 1k
Roen out_en vddl 1k
Rfc fc_en vss 1k
Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref fc_en bias_en out_en lb lbg perwake_rf_lp
Rsrc rfin 0 50
Rload rfout 0 50
Vprobe lbg lb dc 0 ac 1
Iprobe 0 lb dc 0 ac 0
.control
set num_threads=1
ac dec {per_decade} {f_start} {f_stop}
write {dir}/loop_v.raw v(lb) v(lbg)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec {per_decade} {f_start} {f_stop}
write {dir}/loop_i.raw i(vprobe)
.endc
.end
"""


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise MeasurementError(f"{name} is not set (run by signoff)")
    return v


def _vector(path: Path, name: str):
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasurementError(f"{path.name}: {len(plots)} plots, expected 1")
    p = plots[0]
    return p.vector("frequency", kind="real"), p.vector(name, kind="complex")


def run(run_dir: Path) -> dict[str, float]:
    header, cells = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    cells_lp, moved = probe_netlist(Path(cells).read_text())
    (run_dir / "loop_cells.spice").write_text(cells_lp)
    (run_dir / "loop_top.spice").write_text(probe_top((ROOT / "ip" / "perwake_rf.sp").read_text()))
    deck = DECK.format(header=header, package=ROOT / "benches" / "package.inc",
                       cells=run_dir / "loop_cells.spice",
                       top=run_dir / "loop_top.spice", dir=run_dir, per_decade=PER_DECADE,
                       f_start=F_START, f_stop=F_STOP)
    (run_dir / "loop.sp").write_text(deck)
    for stale in ("loop_v.raw", "loop_i.raw"):
        (run_dir / stale).unlink(missing_ok=True)
    log = run_dir / "loop.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(run_dir / "loop.sp")], cwd=run_dir,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise MeasurementError(f"ngspice exited with {rc} on the loop deck; see {log}")
    check_log(log)   # the model bench's list of ngspice failures (perwake.model.LOG_FAILURES)
    f, vx = _vector(run_dir / "loop_v.raw", "v(lb)")
    _, vy = _vector(run_dir / "loop_v.raw", "v(lbg)")
    f2, ip = _vector(run_dir / "loop_i.raw", "i(vprobe)")
    if f.shape != f2.shape or np.any(f != f2):
        raise MeasurementError("loop probe: the two AC runs have different frequencies")
    t = double_injection(vx, vy, ip)
    with open(run_dir / "loop_gain.csv", "w") as fh:
        fh.write("# Loop gain of the driver broken at the PMOS gate (perwake.loop), "
                 f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: f_hz, mag_db, phase_deg\n")
        for fi, ti in zip(f, t):
            fh.write(f"{fi:.6g},{20 * np.log10(abs(ti)):.6g},{np.degrees(np.angle(ti)):.6g}\n")
    out = margins(f, t)
    out["pmos_moved"] = float(moved)
    return out


def main() -> int:
    try:
        run_dir = Path(_env("SIGNOFF_DIR"))
        figs = run(run_dir)
    except MeasurementError as e:
        print(f"perwake.loop: error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's plots: python3 scripts/datasheet_plots.py SPEC_DIR OUT_DIR RUN_NAME

SPEC_DIR is the spec folder of one `signoff run signoff/perwake.toml` (build/signoff/perwake/spec of
the CI run the datasheet names); RUN_NAME (for example "CI 1a2b3c4") goes into every plot's title.
Reads, per corner, the benches' own outputs in their run folders: sp/<corner>/sp.raw,
pa/<corner>/pa_levels.csv, wake/tt/wake.raw and wake/tt_wake_rewake_1/wake.raw,
loop/<corner>/loop_gain.csv and the model's records model/<corner>/model_*.csv; writes small PNGs
into OUT_DIR (docs/):

    ds_sparams.png   S21 and S11 against frequency, every corner (extracted core, sp bench)
    ds_power.png     output power, gain and PAE against available input power, and DC power
                     against output power, every corner (extracted core, pa bench)
    ds_ampm.png      AM-PM and the gate imbalance against input level (extracted core, pa bench)
    ds_wake.png      the wake-up at tt: output envelope, READY and the bias lines; and the re-wake
                     (extracted core, wake bench)
    ds_loop.png      the driver's loop gain broken at the PMOS gate (extracted driver, loop bench)
    ds_model.png     the model's gain and oP1dB across 2.40 to 2.48 GHz and its AM-AM and AM-PM
                     (the model, fitted at each corner by the model bench)

Fails (exit 1) if a file it needs is missing. Every figure says where it comes from.
"""

from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perwake.raw import read_plot  # noqa: E402
from perwake.tone import tone_envelope, period_means  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "k", "slow_cold": "tab:blue", "slow_hot": "tab:purple", "fast_cold": "tab:green",
           "fast_hot": "tab:red"}
F0 = 2.44e9


def need(path: Path) -> Path:
    if not path.is_file():
        raise SystemExit(f"datasheet_plots.py: missing {path}")
    return path


def read_csv(path: Path) -> dict[str, np.ndarray]:
    rows = [r for r in csv.reader(l for l in open(need(path)) if not l.startswith("#"))]
    head, body = rows[0], rows[1:]
    return {h: np.array([float(r[i]) for r in body]) for i, h in enumerate(head)}


def db20(x):
    return 20 * np.log10(np.abs(x))


def finish(fig, ax, out: Path, name: str, title: str):
    """Grid on every axis, the corners' legend on the first, the run in the title; save."""
    for a in ax:
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    save(fig, out, name)


def save(fig, out: Path, name: str):
    fig.tight_layout()
    fig.savefig(out / name, dpi=80)
    plt.close(fig)
    print(f"wrote {out / name}")


def plot_sparams(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        p = read_plot(need(spec / "sp" / c / "sp.raw"), scale="frequency")
        f = p.vector("frequency") / 1e9
        ax[0].plot(f, db20(p.vector("S_2_1", kind="complex")), color=COLOURS[c], lw=1, label=c)
        ax[1].plot(f, db20(p.vector("S_1_1", kind="complex")), color=COLOURS[c], lw=1, label=c)
    ax[0].set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(0.1, 10), ylim=(-30, 25),
              title="S21, extracted core")
    ax[1].set(xlabel="frequency (GHz)", ylabel="S11 (dB)", xlim=(1, 4), ylim=(-20, 0),
              title="S11, extracted core")
    ax[1].axvspan(2.40, 2.48, color="0.9")
    ax[1].axhline(-10, color="0.5", ls=":", lw=1)
    ax[0].axhline(12, color="0.5", ls=":", lw=1)
    finish(fig, ax, out, "ds_sparams.png", f"sp bench, {run}")


def plot_power(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4))
    for c in CORNERS:
        t = read_csv(spec / "pa" / c / "pa_levels.csv")
        ax[0].plot(t["pavs_dbm"], t["pout_dbm"], color=COLOURS[c], marker=".", lw=1, label=c)
        ax[1].plot(t["pavs_dbm"], t["gain_db"], color=COLOURS[c], marker=".", lw=1)
        ax[1].plot(t["pavs_dbm"], t["pae_pct"] / 2, color=COLOURS[c], ls="--", lw=0.8)
        ax[2].plot(t["pout_dbm"], 1e3 * t["pdc_w"], color=COLOURS[c], marker=".", lw=1)
    ax[0].set(xlabel="available input power (dBm)", ylabel="output power (dBm)",
              title="output power")
    ax[1].set(xlabel="available input power (dBm)", ylabel="gain (dB); PAE/2 (%), dashed",
              title="transducer gain and PAE")
    ax[2].set(xlabel="output power (dBm)", ylabel="DC power (mW)", title="DC power")
    finish(fig, ax, out, "ds_power.png",
           f"pa bench (eight levels, each read after 25 ns), extracted core in the package, {run}")


def plot_ampm(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in CORNERS:
        t = read_csv(spec / "pa" / c / "pa_levels.csv")
        ph = np.degrees(np.unwrap(np.radians(t["phase_out_deg"])))
        ax[0].plot(t["pavs_dbm"], ph - ph[0], color=COLOURS[c], marker=".", lw=1, label=c)
        ax[1].plot(t["pavs_dbm"], t["imb_amp_db"], color=COLOURS[c], marker=".", lw=1)
        ax[1].plot(t["pavs_dbm"], t["imb_phase_deg"] / 8, color=COLOURS[c], ls="--", lw=0.8)
    ax[0].set(xlabel="available input power (dBm)", ylabel="output phase change (deg)",
              title="AM-PM")
    ax[1].set(xlabel="available input power (dBm)",
              ylabel="amplitude (dB); phase/8 (deg), dashed", title="GP/GN imbalance, signed")
    finish(fig, ax, out, "ds_ampm.png", f"pa bench, extracted core in the package, {run}")


def plot_wake(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 2, figsize=(11, 3.6), sharey=False)
    for a, folder, title in ((ax[0], "tt", "wake-up"),
                             (ax[1], "tt_wake_rewake_1", "re-wake: EN low 100 ns after READY")):
        p = read_plot(need(spec / "wake" / folder / "wake.raw"), scale="time")
        t = p.vector("time")
        keep = np.concatenate(([True], np.diff(t) > 0))
        t = t[keep]
        v = {k: p.vector(k)[keep] for k in ("ven", "vout", "vready", "vbd", "vbp", "vcas")}
        st, env = tone_envelope(t, v["vout"], F0, float(t[0]), float(t[-1]), periods=2)
        a.plot(1e9 * st, np.abs(env), "k", lw=1, label="RFOUT amplitude (V)")
        for k, col in (("vbd", "tab:blue"), ("vbp", "tab:orange"), ("vcas", "tab:green")):
            ms, mean = period_means(t, v[k], F0, float(t[0]), float(t[-1]), periods=2)
            a.plot(1e9 * ms, mean, col, lw=1, label=k.upper())
        a.plot(1e9 * t, v["ven"], "0.6", lw=0.8, label="EN")
        a.plot(1e9 * t, v["vready"], "tab:red", lw=0.8, ls="--", label="READY")
        a.set(xlabel="time (ns)", ylabel="V", title=title)
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=7, ncol=2)
    fig.suptitle(f"wake bench at tt, -10 dBm tone, extracted core, {run}", fontsize=9)
    save(fig, out, "ds_wake.png")


def plot_loop(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in CORNERS:
        t = np.loadtxt(need(spec / "loop" / c / "loop_gain.csv"), delimiter=",", comments="#")
        ax[0].semilogx(t[:, 0] / 1e9, t[:, 1], color=COLOURS[c], lw=1, label=c)
        ax[1].semilogx(t[:, 0] / 1e9, t[:, 2], color=COLOURS[c], lw=1)
    ax[0].axhline(0, color="0.5", ls=":", lw=1)
    ax[0].set(xlabel="frequency (GHz)", ylabel="|T| (dB)", title="driver loop gain")
    ax[1].set(xlabel="frequency (GHz)", ylabel="arg T (deg)", title="phase")
    finish(fig, ax, out, "ds_loop.png",
           f"loop bench: broken at the PMOS gate, extracted driver, {run}")


def plot_model(spec: Path, out: Path, run: str):
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4))
    for c in CORNERS:
        band = read_csv(spec / "model" / c / "model_band.csv")
        ax[0].plot(band["f_ghz"], band["gain_ss_db"], color=COLOURS[c], lw=1, label=c)
        ax[0].plot(band["f_ghz"], band["op1db_dbm"], color=COLOURS[c], ls="--", lw=1)
        ch = read_csv(spec / "model" / c / "model_chain.csv")
        f0 = ch["f_ghz"][np.argmin(np.abs(ch["f_ghz"] - F0 / 1e9))]
        at = np.abs(ch["f_ghz"] - f0) < 1e-6
        ax[1].plot(ch["pavs_dbm"][at], ch["gain_db"][at], color=COLOURS[c], lw=1)
        ax[1].plot(ch["pavs_dbm"][at], ch["am_pm_deg"][at], color=COLOURS[c], ls="--", lw=1)
        ax[2].plot(ch["pavs_dbm"][at], ch["imb_amp_db"][at], color=COLOURS[c], lw=1)
        ax[2].plot(ch["pavs_dbm"][at], ch["imb_phase_deg"][at] / 8, color=COLOURS[c], ls="--",
                   lw=0.8)
    ax[0].set(xlabel="frequency (GHz)", ylabel="gain (dB); oP1dB (dBm), dashed",
              title="gain and oP1dB across the band")
    ax[1].set(xlabel="available input power (dBm)", ylabel="gain (dB); AM-PM (deg), dashed",
              title="AM-AM and AM-PM at 2.44 GHz")
    ax[2].set(xlabel="available input power (dBm)",
              ylabel="amplitude (dB); phase/8 (deg), dashed", title="GP/GN imbalance")
    finish(fig, ax, out, "ds_model.png",
           f"the model (perwake/model.py), fitted at each corner by the model bench, {run}")


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec, out, run = Path(argv[0]), Path(argv[1]), argv[2]
    out.mkdir(parents=True, exist_ok=True)
    plot_sparams(spec, out, run)
    plot_power(spec, out, run)
    plot_ampm(spec, out, run)
    plot_wake(spec, out, run)
    plot_loop(spec, out, run)
    plot_model(spec, out, run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

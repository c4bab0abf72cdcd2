"""The datasheet's tables: python3 scripts/datasheet_table.py SPEC_DIR RUN_NAME

Prints, as Markdown, three tables from one `signoff run signoff/perwake.toml` (SPEC_DIR is its
build/signoff/perwake/spec, of the CI run named RUN_NAME):

- the results: one line for each row of signoff/perwake.toml (the specification's locked rows and the
  project's own) with its figure at each corner, from SPEC_DIR/values.csv. Rows with mismatch samples
  give the worst sample at each corner, marked (s). The source column says where the figure comes
  from: the extracted core (the drawn driver and power stage from their C-only extraction, the other
  blocks as schematics), the model against the RF chain, the RTL and its synthesised netlist in
  Icarus, or the stock OpenROAD flow.
- the device voltages: for each device group of benches/stress_probes.inc and each of Vds, Vgs and
  Vgd (magnitudes, between the device's own terminals), the greatest that the pa bench read over its
  levels up to 0 dBm at each corner (and, in brackets, the worst of the corner's mismatch samples),
  then the wake bench's run at fast_cold with 0 dBm and a re-wake (every state of that run: power-down,
  the EN and OUT_EN edges, full drive); from each run folder's post.log (name = value lines).
- the figures that the benches print and no row holds (the plan's budgets among them), at each
  corner's nominal run, with the worst mismatch sample in brackets where the pa bench has samples;
  the model bench's figures from its command.log (the same name = value lines).

Fails if a row has no value, or a run folder, its post.log or a figure is missing.
"""

from __future__ import annotations

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SOURCE = {
    "sp": "extracted core", "pa": "extracted core", "wake": "extracted core",
    "idle": "extracted core", "pd": "extracted core (sequencer as kit cells)",
    "loop": "extracted driver and core", "model": "model against the extracted RF chain",
    "logic": "RTL, synthesised netlist (Icarus)", "flow": "sequencer, stock OpenROAD flow",
}


def rows_of_config() -> list[dict]:
    rows = []
    for path in ("signoff/perwake.limits.toml", "signoff/perwake.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows


def limit_text(row: dict) -> str:
    unit = (" " + row["unit"]) if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec, run = Path(argv[0]), argv[1]
    values: dict[str, list[tuple[str, float]]] = {}
    with open(spec / "values.csv") as fh:
        for r in csv.DictReader(fh):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    print(f"| Row | Limit | {' | '.join(CORNERS)} | Source ({run}) |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows_of_config():
        name = row["name"]
        if name not in values:
            raise SystemExit(f"datasheet_table.py: row {name} has no value in {spec / 'values.csv'}")
        bench = row["figure"].split(".")[0]
        worse_is_high = "max" in row
        cells = []
        for c in CORNERS:
            here = [(w, v) for w, v in values[name] if w == c or w.startswith(c + " ")]
            if not here:
                cells.append("-")
                continue
            w, v = (max if worse_is_high else min)(here, key=lambda x: x[1])
            mark = " (s)" if "sample" in w else ""
            extra = w[len(c):].strip()
            at = f" ({extra})" if extra and "sample" not in extra else ""
            cells.append(f"{v:.4g}{mark}{at}")
        source = SOURCE.get(bench, bench)
        if bench == "model" and not row["figure"].endswith("_err_db"):
            source = "model, fitted to the extracted cells"
        print(f"| {name} ({row['figure']}) | {limit_text(row)} | {' | '.join(cells)} | {source} |")
    print()
    stress_table(spec, run)
    print()
    held_by_no_row(spec, run)
    return 0


# Device groups of benches/stress_probes.inc (perwake.pa.STRESS_GROUPS) and the datasheet's names.
GROUPS = (("mn", "driver NMOS"), ("mp", "driver PMOS"), ("m12", "common-source pair"),
          ("m34", "cascodes"), ("mcl", "gate clamps"), ("icl", "CLAMP inverter (across the supply)"))
KINDS = ("ds", "gs", "gd")
WAKE_EDGES = "fast_cold_wake_lvl_0_wake_rewake_1"


def figures_of(folder: Path, log_name: str = "post.log") -> dict[str, float]:
    """The name = value lines of a run folder's post.log (or another log of it)."""
    log = folder / log_name
    if not log.is_file():
        raise SystemExit(f"datasheet_table.py: missing {log}")
    out = {}
    for line in log.read_text().splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            out[name.strip()] = float(value)
    return out


def figure(figs: dict[str, float], name: str, folder: Path) -> float:
    if name not in figs:
        raise SystemExit(f"datasheet_table.py: no {name} in {folder}'s log")
    return figs[name]


def pa_samples(spec: Path, corner: str) -> list[tuple[Path, dict[str, float]]]:
    """(folder, figures) of each of a corner's mismatch samples on the pa bench."""
    return [(f, figures_of(f)) for f in sorted((spec / "pa").glob(f"{corner}_sample_*"))]


def stress_table(spec: Path, run: str) -> None:
    pa = spec / "pa"
    nominal = {c: (pa / c, figures_of(pa / c)) for c in CORNERS}
    samples = {c: pa_samples(spec, c) for c in CORNERS}
    edges_folder = spec / "wake" / WAKE_EDGES
    edges = figures_of(edges_folder)
    print(f"| device, voltage between its own terminals (V) | {' | '.join(CORNERS)} | "
          f"wake, fast_cold, 0 dBm, re-wake | Source ({run}) |")
    print("|---|" + "---|" * len(CORNERS) + "---|---|")
    for g, label in GROUPS:
        for k in KINDS:
            name = f"v{k}_{g}_max_v"
            cells = []
            for c in CORNERS:
                folder, figs = nominal[c]
                v = figure(figs, name, folder)
                worst = [figure(f, name, fo) for fo, f in samples[c]]
                cells.append(f"{v:.2f}" + (f" ({max(worst):.2f} s)" if worst else ""))
            kind = {"ds": "Vds", "gs": "Vgs", "gd": "Vgd"}[k]
            print(f"| {label}, {kind} | {' | '.join(cells)} | {figure(edges, name, edges_folder):.2f} | "
                  f"extracted core |")


# Figures that no row holds: (bench, figure, label, format, worse): worse "min" or "max" picks the
# mismatch samples' worst for the pa bench's figures.
HELD_BY_NO_ROW = (
    ("sp", "s21_min_band_db", "S21, least across 2.40 to 2.48 GHz (dB)", "{:.2f}", "min"),
    ("sp", "s21_peak_ghz", "S21 peak (GHz)", "{:.3f}", None),
    ("sp", "k_min_ghz", "frequency of K's least (GHz)", "{:.2f}", None),
    ("model", "op1db_tran_dbm", "oP1dB of the RF chain with the bias held (model bench, dBm)", "{:.2f}", None),
    ("pa", "am_pm_deg", "AM-PM at compression (pa, deg)", "{:.2f}", None),
    ("pa", "pout_top_dbm", "output power at 0 dBm available input (pa, dBm)", "{:.2f}", "min"),
    ("pa", "pae_top_pct", "PAE at 0 dBm available input (pa, %)", "{:.1f}", "min"),
    ("pa", "imb_amp_worst_db", "worst amplitude imbalance, levels up to compression (pa, dB; plan 0.8 dB)", "{:.2f}", "max"),
    ("pa", "imb_amp_all_db", "worst amplitude imbalance, levels up to 0 dBm (pa, dB; next issue 1.0 dB)", "{:.2f}", "max"),
    ("pa", "imb_phase_all_deg", "worst phase error, levels up to 0 dBm (pa, deg)", "{:.2f}", "max"),
    ("pa", "pmos_vdg_margin_v", "driver PMOS gate-drain margin at compression (pa, V; plan positive)", "{:.2f}", "min"),
    ("pa", "pmos_vdg_margin_all_v", "driver PMOS gate-drain margin, levels up to 0 dBm (pa, V)", "{:.2f}", "min"),
    ("wake", "t_ready_ns", "READY after EN (wake, ns)", "{:.1f}", None),
    ("wake", "vstress_pd_v", "greatest device voltage in power-down, -10 dBm input (wake, V)", "{:.3f}", None),
    ("idle", "p_dc_mw", "DC power, no input (idle, mW)", "{:.1f}", None),
)


def held_by_no_row(spec: Path, run: str) -> None:
    print(f"| figure | {' | '.join(CORNERS)} | Source ({run}) |")
    print("|---|" + "---|" * len(CORNERS) + "---|")
    for bench, name, label, fmt, worse in HELD_BY_NO_ROW:
        log = "command.log" if bench == "model" else "post.log"
        cells = []
        for c in CORNERS:
            folder = spec / bench / c
            v = figure(figures_of(folder, log), name, folder)
            text = fmt.format(v)
            if bench == "pa" and worse:
                worst = [figure(figs, name, f) for f, figs in pa_samples(spec, c)]
                if worst:
                    text += f" ({fmt.format((min if worse == 'min' else max)(worst))} s)"
            cells.append(text)
        source = "model bench, the extracted RF chain" if bench == "model" else "extracted core"
        print(f"| {label} | {' | '.join(cells)} | {source} |")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

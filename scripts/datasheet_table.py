"""The datasheet's results table: python3 scripts/datasheet_table.py SPEC_DIR RUN_NAME

Prints, as Markdown, one line for each row of signoff/perwake.toml (the specification's locked rows
and the project's own) with its figure at each corner, from SPEC_DIR/values.csv of one
`signoff run signoff/perwake.toml` (build/signoff/perwake/spec of the CI run named RUN_NAME). Rows with
mismatch samples give the worst sample at each corner, marked (s). The source column says where the
figure comes from: the extracted core (the drawn driver and power stage from their C-only
extraction, the other blocks as schematics), the model against the RF chain, the RTL and its
synthesised netlist in Icarus, or the stock OpenROAD flow. Fails if a row has no value.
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Post script of a bench: python3 -m perwake.post <bench> [--dir RUN] [--plan FILE]

Run by signoff after the bench's deck, from the project root, with SIGNOFF_DIR set to the run
folder. Reads RUN/<bench>.raw and the plan benches/<bench>_plan.inc (beside the perwake package),
and prints each figure as one line 'name = value'; nothing else it prints contains ' = '.
The pa bench also writes its per-level table to RUN/pa_levels.csv. The top bench (the pa deck's
body with benches/top_plan.inc) reads RUN/pa.raw. The pd bench first reads the
deck's log RUN/run.log (perwake.pd.check_run_log): a missing log, a failed operating point or a
d_cosim that could not load its .vvp gives no figure.

On any problem it prints 'perwake.post <bench>: error: ...' to stderr (with no ' = ' in it), prints
no figure at all, and exits with status 1 (status 2 for a bad command line; an unforeseen
exception also exits 1, after its traceback).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
import traceback
from pathlib import Path

from .errors import MeasurementError
from .idle import idle_figures_from_plot
from .pa import STRESS_GROUPS, STRESS_KINDS, pa_figures_from_plot, top_figures_from_plot
from .pd import LOG_NAME, check_run_log, pd_figures_from_plot
from .plan import read_plan, run_overrides
from .raw import read_plot
from .sparams import sp_figures_from_plot
from .wake import wake_figures_from_plot

__all__ = ["BENCHES", "PROJECT_ROOT", "bench_figures", "format_figures", "main", "raw_file"]

#: Project root: the folder that holds the perwake package and benches/.
PROJECT_ROOT = Path(__file__).resolve().parent.parent

#: Figures each bench prints, in order (figures added later come after the first ones, so that
#: earlier lines keep their places).
BENCHES = {
    "sp": ("s21_db", "k_min", "delta_max", "s11_max_db", "s21_min_band_db", "s21_peak_ghz",
           "k_min_ghz"),
    "pa": ("op1db_dbm", "imb_amp_db", "imb_phase_deg", "pae_pct", "am_pm_deg",
           "vstress_max_v", "pmos_vdg_margin_v", "imb_amp_worst_db", "imb_phase_worst_deg",
           "vstress_mn_v", "vstress_mp_v", "vstress_m12_v", "vstress_m34_v",
           "vstress_mcl_v",
           "vds_mn_max_v", "vgs_mn_max_v", "vgd_mn_max_v", "vds_mp_max_v", "vgs_mp_max_v",
           "vgd_mp_max_v", "vds_m12_max_v", "vgs_m12_max_v", "vgd_m12_max_v", "vds_m34_max_v",
           "vgs_m34_max_v", "vgd_m34_max_v", "vds_mcl_max_v", "vgs_mcl_max_v", "vgd_mcl_max_v",
           "vstress_top_v", "imb_amp_all_db", "imb_phase_all_deg", "pmos_vdg_margin_all_v",
           "pae_top_pct", "pout_top_dbm", "gain_top_db",
           "vstress_icl_v", "vds_icl_max_v", "vgs_icl_max_v", "vgd_icl_max_v"),
    "top": ("vstress_max_v", "pout_dbm") + tuple(f"v{k}_{g}_max_v" for g in STRESS_GROUPS
                                                  for k in STRESS_KINDS),
    "wake": ("gain_db", "t_wake_ns", "t_ready_ns", "t_vbd_ns", "t_vbp_ns", "t_vcas_ns",
             "vstress_max_v", "vstress_pd_v") + tuple(f"v{k}_{g}_max_v" for g in STRESS_GROUPS
                                                      for k in STRESS_KINDS),
    "idle": ("p_dc_mw", "out_dbm"),
    "pd": ("i_pd_ua",),
}


def raw_file(bench: str) -> str:
    """The raw file a bench's deck writes: <bench>.raw, but pa.raw for the top bench (the pa deck's
    body with its own plan)."""
    return "pa.raw" if bench == "top" else f"{bench}.raw"


def bench_figures(bench: str, run_dir: str | Path, plan_path: str | Path,
                  environ=None) -> dict[str, float]:
    """Figures of one bench from run_dir/<bench>.raw and the plan file, checked complete and
    finite (MeasurementError otherwise). environ: the run's SIGNOFF_* variables, whose values
    replace the plan's where a row set a plan parameter (perwake.plan.run_overrides)."""
    if bench not in BENCHES:
        raise MeasurementError(f"unknown bench {bench!r} (one of {', '.join(BENCHES)})")
    run_dir = Path(run_dir)
    plan = run_overrides(read_plan(plan_path), environ or {})
    raw = run_dir / raw_file(bench)
    if bench == "sp":
        figs = sp_figures_from_plot(read_plot(raw, scale="frequency"), plan)
    elif bench == "pa":
        figs = pa_figures_from_plot(read_plot(raw, scale="time"), plan,
                                    levels_csv=run_dir / "pa_levels.csv")
    elif bench == "top":
        figs = top_figures_from_plot(read_plot(raw, scale="time"), plan)
    elif bench == "wake":
        figs = wake_figures_from_plot(read_plot(raw, scale="time"), plan)
    elif bench == "idle":
        figs = idle_figures_from_plot(read_plot(raw, scale="time"), plan)
    else:
        check_run_log(run_dir / LOG_NAME)
        figs = pd_figures_from_plot(read_plot(raw, scale="time"), plan)
    missing = [n for n in BENCHES[bench] if n not in figs]
    if missing:
        raise MeasurementError(f"figures not computed: {', '.join(missing)}")
    for name in BENCHES[bench]:
        if not math.isfinite(figs[name]):
            raise MeasurementError(f"figure {name} is not finite ({figs[name]})")
    return {name: float(figs[name]) for name in BENCHES[bench]}


def format_figures(figs: dict[str, float]) -> str:
    """One 'name = value' line per figure, values with 6 significant digits."""
    return "".join(f"{name} = {value:.6g}\n" for name, value in figs.items())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m perwake.post",
                                     description="Print a bench's figures from its raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plan", help="plan file (default: benches/<bench>_plan.inc)")
    args = parser.parse_args(argv)
    try:
        run_dir = args.dir or os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set and --dir not given")
        plan = args.plan or PROJECT_ROOT / "benches" / f"{args.bench}_plan.inc"
        figs = bench_figures(args.bench, run_dir, plan, os.environ)
    except MeasurementError as exc:
        # an echoed input line may hold ' = '; no line but a figure may, so it is closed up
        message = str(exc).replace(" = ", "=")
        print(f"perwake.post {args.bench}: error: {message}", file=sys.stderr)
        return 1
    except Exception as exc:  # a bug or an unforeseen input: still no figure, and a traceback
        trace = traceback.format_exc().replace(" = ", "=")
        print(f"{trace}perwake.post {args.bench}: error: unexpected {type(exc).__name__}: "
              f"{str(exc).replace(' = ', '=')}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

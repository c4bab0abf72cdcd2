"""The post command line, python3 -m perwake.post <bench> [--dir RUN] [--plan FILE], per bench.

Whole benches: a synthetic raw written with perwake.raw.write_raw and a plan file (conftest.make_*)
in a temporary run folder, run as a separate process; the printed 'name = value' lines carry the
known answers (6 significant digits) in the bench's figure order.

Broken waveforms (missing, empty, truncated, garbled header, garbled value) for every bench: the
measurement raises a MeasurementError subclass, and the command line exits with status 1, an
'error:' line on stderr and no ' = ' on stdout. The full bench x fault matrix runs in-process
through perwake.post.main; one fault per bench (all five faults covered) also runs as a separate
process. The separate processes run four at a time to keep the suite fast.

The pd bench's own failures (a log with 'Transient op' or 'Unable to open input file', no log, an
empty or truncated raw) and the idle bench's READY guard (READY rising too late, or never) run both
ways too.
"""

from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from perwake import post
from perwake.errors import MeasurementError
from perwake.plan import PlanError
from perwake.post import BENCHES, bench_figures, format_figures, main, raw_file
from perwake.raw import RawError, read_plot, write_raw

from conftest import (PA_GROUPS, PD_LOG, ROOT, SP_PEAK_GHZ, figures, make_idle, make_pa, make_pd,
                      make_sp, make_wake, sp_data)
from test_pa import per_level_expectation
from test_sparams import hand_k
from test_wake import HALF_WINDOW_NS, vcas_settle_ns

def make_top(run_dir: Path, **kw):
    """The top bench's run: make_pa at the top plan's two levels, -2 and 0 dBm (pa.raw)."""
    return make_pa(run_dir, levels=(-2, 0), **kw)


MAKERS = {"sp": make_sp, "pa": make_pa, "top": make_top, "wake": make_wake, "idle": make_idle,
          "pd": make_pd}


def build(bench: str, run_dir: Path, **kw) -> tuple[Path, dict | None]:
    """Write run_dir/<bench>.raw and its plan; (plan path, analytic answers or None)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    out = MAKERS[bench](run_dir, **kw)
    return out if isinstance(out, tuple) else (out, None)


def cli(bench: str, run_dir: Path | None, plan: Path | None, *, use_env: bool = False,
        extra: list[str] | None = None) -> subprocess.CompletedProcess:
    """python3 -m perwake.post from the project root, with --dir (or SIGNOFF_DIR) and --plan."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env["OMP_NUM_THREADS"] = "1"
    cmd = [sys.executable, "-m", "perwake.post", bench]
    if run_dir is not None:
        if use_env:
            env["SIGNOFF_DIR"] = str(run_dir)
        else:
            cmd += ["--dir", str(run_dir)]
    if plan is not None:
        cmd += ["--plan", str(plan)]
    return subprocess.run(cmd + (extra or []), cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


# --------------------------------------------------------------------------- faults
def _garble_header(raw: Path) -> None:
    buf = raw.read_bytes()
    i = buf.index(b"No. Points: ")
    raw.write_bytes(buf[:i] + b"No. Points: many" + buf[buf.index(b"\n", i):])


def _garble_value(raw: Path) -> None:
    """A NaN in the second vector (a signal every bench reads) a third of the way in."""
    p = read_plot(raw)
    data = p.data.copy()
    data[1, p.n_points // 3] = np.nan
    write_raw(raw, p.names, p.types, data, plotname=p.plotname)


FAULTS = {
    "missing": (lambda raw: raw.unlink(), "not found"),
    "empty": (lambda raw: raw.write_bytes(b""), "empty file"),
    "truncated": (lambda raw: raw.write_bytes(raw.read_bytes()[:-100]), "truncated"),
    "garbled_header": (_garble_header, "No. Points"),
    "garbled_value": (_garble_value, "non-finite"),
}
# the fault each bench also meets as a separate process (every fault at least once)
CLI_FAULTS = {"sp": ["missing", "garbled_value"], "pa": ["truncated"], "top": ["missing"],
              "wake": ["empty"],
              "idle": ["garbled_header"], "pd": ["empty", "truncated"]}
# cases of the pd log and the idle READY guard: (bench, builder keywords, expected error text)
GUARD_CASES = {
    "pd_transient_op": ("pd", {"log": PD_LOG + "Note: Transient op started\n"},
                        "Transient op started"),
    "pd_no_vvp": ("pd", {"log": PD_LOG + "seq.vvp: Unable to open input file.\n"},
                  "could not load its .vvp"),
    "pd_no_log": ("pd", {"log": None}, "log not found"),
    "idle_ready_late": ("idle", {"t_ready": 150e-9}, "not before the DC power window"),
    "idle_ready_never": ("idle", {"t_ready": None}, "READY never rises"),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case of this module's separate processes, built and run once, four at a time."""
    base = tmp_path_factory.mktemp("post")
    jobs, built = {}, {}
    for bench in BENCHES:
        d = base / bench
        plan, expect = build(bench, d)
        built[bench] = (d, plan, expect)
        jobs[("good", bench)] = (bench, d, plan, {"use_env": bench in ("sp", "wake")})
        for fault in CLI_FAULTS[bench]:
            fd = base / f"{bench}_{fault}"
            fplan, _ = build(bench, fd)
            FAULTS[fault][0](fd / raw_file(bench))
            jobs[(fault, bench)] = (bench, fd, fplan, {})
    for case, (bench, kw, _) in GUARD_CASES.items():
        d = base / case
        plan, _ = build(bench, d, **kw)
        jobs[(case, bench)] = (bench, d, plan, {})
    # pa with levels that stop before compression
    d = base / "pa_unbracketed"
    plan, _ = build("pa", d, levels=(-24, -12, -8, -6))
    jobs[("unbracketed", "pa")] = ("pa", d, plan, {})
    # pa planned at 2.45 GHz against a 2.44 GHz run (design review D2: it exited 0, op1db low)
    d = base / "pa_off_carrier"
    plan, _ = build("pa", d)
    plan.write_text(plan.read_text().replace("pa_f0=2.44g", "pa_f0=2.45g"))
    jobs[("off_carrier", "pa")] = ("pa", d, plan, {})
    # no run folder at all; a missing plan file; an unknown bench
    jobs[("no_dir", "idle")] = ("idle", None, built["idle"][1], {})
    jobs[("no_plan", "idle")] = ("idle", built["idle"][0], base / "nothing.inc", {})
    jobs[("unknown", "xx")] = ("xx", built["idle"][0], built["idle"][1], {})
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {k: pool.submit(cli, b, d, p, **kw) for k, (b, d, p, kw) in jobs.items()}
        results = {k: f.result() for k, f in futures.items()}
    return results, built


def assert_failed_cleanly(r: subprocess.CompletedProcess, bench: str, match: str = "") -> None:
    assert r.returncode == 1, (r.returncode, r.stdout, r.stderr)
    assert " = " not in r.stdout and r.stdout == ""
    assert " = " not in r.stderr
    last = r.stderr.strip().splitlines()[-1]
    assert last.startswith(f"perwake.post {bench}: error: ")
    assert match in last
    assert "Traceback" not in r.stderr            # a foreseen problem, not a crash


# --------------------------------------------------------------------------- whole benches
def test_cli_sp(runs):
    results, _ = runs
    r = results[("good", "sp")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["sp"])
    f, s11, s21, s12, s22 = sp_data()
    band = (f >= 0.1e9) & (f <= 10e9)
    assert figs["s21_db"] == pytest.approx(12.56, rel=1e-5)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.1248), rel=1e-5)
    assert figs["k_min"] == pytest.approx(min(hand_k(s11[i], s21[i], s12[i], s22[i])
                                              for i in np.nonzero(band)[0]), rel=1e-5)
    assert figs["delta_max"] == pytest.approx(np.abs(s11 * s22 - s12 * s21)[band].max(), rel=1e-5)
    assert figs["s21_min_band_db"] == pytest.approx(12.52, rel=1e-5)
    assert figs["s21_peak_ghz"] == pytest.approx(SP_PEAK_GHZ, abs=5e-4)


def test_cli_pa(runs):
    results, built = runs
    r = results[("good", "pa")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["pa"])
    h = per_level_expectation()
    _, _, expect = built["pa"]
    assert figs["op1db_dbm"] == pytest.approx(h["op1db_dbm"], abs=2e-3)
    assert figs["op1db_dbm"] == pytest.approx(expect["op1db_dbm"], abs=0.03)
    assert figs["imb_amp_db"] == pytest.approx(h["imb_amp_db"], abs=1e-3)
    assert figs["imb_phase_deg"] == pytest.approx(h["imb_phase_deg"], abs=2e-3)
    assert figs["pae_pct"] == pytest.approx(h["pae_pct"], abs=0.01)
    assert figs["am_pm_deg"] == pytest.approx(h["am_pm_deg"], abs=2e-3)
    assert figs["vstress_max_v"] == pytest.approx(expect["vstress_max_v"], abs=2e-3)
    assert figs["pmos_vdg_margin_v"] == pytest.approx(expect["pmos_vdg_margin_v"], abs=2e-3)
    assert figs["imb_amp_worst_db"] == pytest.approx(h["imb_amp_worst_db"], abs=2e-3)
    assert figs["imb_phase_worst_deg"] == pytest.approx(h["imb_phase_worst_deg"], abs=5e-3)
    for group in PA_GROUPS:
        assert figs[f"vstress_{group}_v"] == pytest.approx(expect["vstress"][group], abs=2e-3)
        for kind in ("ds", "gs", "gd"):
            assert figs[f"v{kind}_{group}_max_v"] == pytest.approx(
                expect[f"v{kind}_{group}_max_v"], abs=2e-3)
    assert figs["vstress_top_v"] == pytest.approx(5.0, abs=1e-5)
    assert figs["imb_amp_all_db"] == pytest.approx(h["imb_amp_all_db"], abs=2e-3)
    assert figs["imb_phase_all_deg"] == pytest.approx(h["imb_phase_all_deg"], abs=5e-3)
    assert figs["pmos_vdg_margin_all_v"] == pytest.approx(expect["pmos_vdg_margin_all_v"],
                                                          abs=2e-3)
    assert figs["pae_top_pct"] == pytest.approx(h["pae_top_pct"], abs=0.01)
    assert figs["pout_top_dbm"] == pytest.approx(h["pout_top_dbm"], abs=2e-3)
    assert figs["gain_top_db"] == pytest.approx(h["gain_top_db"], abs=2e-3)
    assert (built["pa"][0] / "pa_levels.csv").is_file()


def test_cli_pa_carrier_not_the_plans(runs):
    """pa_f0 = 2.45 GHz against a 2.44 GHz run: exit 1, no figure, the drift named (D2)."""
    results, _ = runs
    assert_failed_cleanly(results[("off_carrier", "pa")], "pa", "carrier is about -10 MHz")


def test_cli_wake(runs):
    results, built = runs
    r = results[("good", "wake")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["wake"])
    _, _, expect = built["wake"]
    assert figs["gain_db"] == pytest.approx(15.0, abs=1e-3)
    assert figs["t_wake_ns"] == pytest.approx(expect["t_wake_ns"] + HALF_WINDOW_NS, abs=0.01)
    assert figs["t_ready_ns"] == pytest.approx(230.0, abs=1e-3)
    assert figs["t_vbd_ns"] == pytest.approx(expect["t_vbd_ns"] + HALF_WINDOW_NS, abs=0.03)
    assert figs["t_vbp_ns"] == pytest.approx(expect["t_vbp_ns"] + HALF_WINDOW_NS, abs=0.03)
    assert figs["t_vcas_ns"] == pytest.approx(vcas_settle_ns() + HALF_WINDOW_NS, abs=0.03)


def test_cli_top(runs):
    """The top bench's figures, as test_pa.test_top_bench_reads_the_last_level_alone has them."""
    results, built = runs
    r = results[("good", "top")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["top"])
    _, _, expect = built["top"]
    assert figs["pout_dbm"] == pytest.approx(11.088, abs=2e-3)
    assert figs["vstress_max_v"] == pytest.approx(5.0, abs=1e-5)
    for group in PA_GROUPS:
        for kind in ("ds", "gs", "gd"):
            assert figs[f"v{kind}_{group}_max_v"] == pytest.approx(
                expect[f"v{kind}_{group}_max_v"], abs=2e-3)


def test_cli_idle(runs):
    results, _ = runs
    r = results[("good", "idle")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["idle"])
    assert figs["p_dc_mw"] == pytest.approx(41.0, abs=0.005)
    assert figs["out_dbm"] == pytest.approx(-30.0, abs=0.005)


def test_cli_pd(runs):
    results, built = runs
    r = results[("good", "pd")]
    assert r.returncode == 0, r.stderr
    figs = figures(r.stdout)
    assert list(figs) == list(BENCHES["pd"]) == ["i_pd_ua"]
    assert figs["i_pd_ua"] == pytest.approx(1.3, abs=1e-4)      # 1.29999 printed
    assert built["pd"][2] == {"i_pd_ua": pytest.approx(1.3, abs=1e-7)}


def test_cli_output_is_only_figures(runs):
    results, _ = runs
    for bench in BENCHES:
        r = results[("good", bench)]
        lines = r.stdout.splitlines()
        assert len(lines) == len(BENCHES[bench])
        assert all(line.count(" = ") == 1 for line in lines)
        assert " = " not in r.stderr


# ------------------------------------------------------------ failures, separate process
@pytest.mark.parametrize("bench, fault", [(b, f) for b, fs in CLI_FAULTS.items() for f in fs])
def test_cli_broken_raw(runs, bench, fault):
    results, _ = runs
    assert_failed_cleanly(results[(fault, bench)], bench, FAULTS[fault][1])


@pytest.mark.parametrize("case", sorted(GUARD_CASES))
def test_cli_guards(runs, case):
    results, _ = runs
    bench, _, match = GUARD_CASES[case]
    assert_failed_cleanly(results[(case, bench)], bench, match)


def test_cli_unbracketed_compression(runs):
    results, _ = runs
    assert_failed_cleanly(results[("unbracketed", "pa")], "pa", "not bracketed")


def test_cli_no_run_folder_and_no_plan(runs):
    results, _ = runs
    assert_failed_cleanly(results[("no_dir", "idle")], "idle", "SIGNOFF_DIR")
    assert_failed_cleanly(results[("no_plan", "idle")], "idle", "plan file not found")


def test_cli_unknown_bench(runs):
    results, _ = runs
    r = results[("unknown", "xx")]
    assert r.returncode == 2 and r.stdout == "" and "invalid choice" in r.stderr


# ------------------------------------------------------------ failures, in-process
@pytest.fixture(scope="module")
def good_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("good")
    return {b: build(b, base / b)[0] for b in BENCHES}


def _copy_case(good_plan: Path, bench: str, dest: Path) -> Path:
    dest.mkdir()
    (dest / raw_file(bench)).write_bytes((good_plan.parent / raw_file(bench)).read_bytes())
    plan = dest / good_plan.name
    plan.write_text(good_plan.read_text())
    log = good_plan.parent / "run.log"
    if log.exists():
        (dest / "run.log").write_bytes(log.read_bytes())
    return plan


@pytest.mark.parametrize("fault", sorted(FAULTS))
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_broken_raw_matrix(good_runs, tmp_path, capsys, bench, fault):
    plan = _copy_case(good_runs[bench], bench, tmp_path / "run")
    damage, match = FAULTS[fault]
    damage(tmp_path / "run" / raw_file(bench))
    with pytest.raises(RawError, match=match) as info:
        bench_figures(bench, tmp_path / "run", plan)
    assert isinstance(info.value, MeasurementError)
    status = main([bench, "--dir", str(tmp_path / "run"), "--plan", str(plan)])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert err.startswith(f"perwake.post {bench}: error: ") and match in err
    assert " = " not in err


def test_time_running_backwards(good_runs, tmp_path, capsys):
    """Two time points swapped in a transient raw: an error, not a figure."""
    plan = _copy_case(good_runs["idle"], "idle", tmp_path / "run")
    raw = tmp_path / "run" / "idle.raw"
    p = read_plot(raw)
    data = p.data.copy()
    data[0, [500, 501]] = data[0, [501, 500]]
    write_raw(raw, p.names, p.types, data)
    with pytest.raises(MeasurementError, match="time decreases"):
        bench_figures("idle", tmp_path / "run", plan)
    assert main(["idle", "--dir", str(tmp_path / "run"), "--plan", str(plan)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "error: time decreases" in err


def test_wrong_kind_of_raw(good_runs, tmp_path):
    """A transient raw where the sp bench expects a frequency sweep, and the reverse."""
    d = tmp_path / "run"
    d.mkdir()
    (d / "sp.raw").write_bytes((good_runs["idle"].parent / "idle.raw").read_bytes())
    (d / "idle.raw").write_bytes((good_runs["sp"].parent / "sp.raw").read_bytes())
    with pytest.raises(RawError, match="scale vector"):
        bench_figures("sp", d, good_runs["sp"])
    with pytest.raises(RawError, match="scale vector"):
        bench_figures("idle", d, good_runs["idle"])


def test_plan_problems_in_process(good_runs, tmp_path, capsys):
    plan = _copy_case(good_runs["sp"], "sp", tmp_path / "run")
    plan.write_text(plan.read_text() + ".param sp_extra=1ghz\n")
    with pytest.raises(PlanError, match="sp_extra"):
        bench_figures("sp", tmp_path / "run", plan)
    assert main(["sp", "--dir", str(tmp_path / "run"), "--plan", str(plan)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "error:" in err and " = " not in err


def test_unforeseen_exception(good_runs, monkeypatch, capsys):
    """A bug inside a measurement still prints no figure and exits 1, after its traceback."""
    def boom(*args, **kwargs):
        raise ZeroDivisionError("x = 1 / 0")
    monkeypatch.setattr(post, "idle_figures_from_plot", boom)
    assert main(["idle", "--dir", str(good_runs["idle"].parent),
                 "--plan", str(good_runs["idle"])]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "Traceback" in err and "error: unexpected ZeroDivisionError" in err
    assert " = " not in err


def test_non_finite_figure_is_refused(good_runs, monkeypatch):
    monkeypatch.setattr(post, "idle_figures_from_plot",
                        lambda plot, plan: {"p_dc_mw": 41.0, "out_dbm": float("nan")})
    with pytest.raises(MeasurementError, match="out_dbm is not finite"):
        bench_figures("idle", good_runs["idle"].parent, good_runs["idle"])
    monkeypatch.setattr(post, "idle_figures_from_plot", lambda plot, plan: {"p_dc_mw": 41.0})
    with pytest.raises(MeasurementError, match="not computed: out_dbm"):
        bench_figures("idle", good_runs["idle"].parent, good_runs["idle"])


@pytest.mark.parametrize("case", sorted(GUARD_CASES))
def test_guards_in_process(tmp_path, capsys, case):
    bench, kw, match = GUARD_CASES[case]
    plan, _ = build(bench, tmp_path / "run", **kw)
    with pytest.raises(MeasurementError, match=match):
        bench_figures(bench, tmp_path / "run", plan)
    status = main([bench, "--dir", str(tmp_path / "run"), "--plan", str(plan)])
    out, err = capsys.readouterr()
    assert status == 1 and out == ""
    assert err.startswith(f"perwake.post {bench}: error: ") and match in err
    assert " = " not in err


def test_format_figures():
    assert format_figures({"a": 1.23456789, "b": -200.0, "c": 1e-9}) == \
        "a = 1.23457\nb = -200\nc = 1e-09\n"


def test_bench_names():
    assert BENCHES == {
        "sp": ("s21_db", "k_min", "delta_max", "s11_max_db", "s21_min_band_db", "s21_peak_ghz",
               "k_min_ghz"),
        "pa": ("op1db_dbm", "imb_amp_db", "imb_phase_deg", "pae_pct", "am_pm_deg",
               "vstress_max_v", "pmos_vdg_margin_v", "imb_amp_worst_db", "imb_phase_worst_deg",
               "vstress_mn_v", "vstress_mp_v", "vstress_m12_v", "vstress_m34_v",
               "vstress_mcl_v",
               "vds_mn_max_v", "vgs_mn_max_v", "vgd_mn_max_v", "vds_mp_max_v", "vgs_mp_max_v",
               "vgd_mp_max_v", "vds_m12_max_v", "vgs_m12_max_v", "vgd_m12_max_v",
               "vds_m34_max_v", "vgs_m34_max_v", "vgd_m34_max_v", "vds_mcl_max_v",
               "vgs_mcl_max_v", "vgd_mcl_max_v",
               "vstress_top_v", "imb_amp_all_db", "imb_phase_all_deg", "pmos_vdg_margin_all_v",
               "pae_top_pct", "pout_top_dbm", "gain_top_db",
               "vstress_icl_v", "vds_icl_max_v", "vgs_icl_max_v", "vgd_icl_max_v"),
        "top": ("vstress_max_v", "pout_dbm", "vds_mn_max_v", "vgs_mn_max_v", "vgd_mn_max_v",
                "vds_mp_max_v", "vgs_mp_max_v", "vgd_mp_max_v", "vds_m12_max_v", "vgs_m12_max_v",
                "vgd_m12_max_v", "vds_m34_max_v", "vgs_m34_max_v", "vgd_m34_max_v",
                "vds_mcl_max_v", "vgs_mcl_max_v", "vgd_mcl_max_v", "vds_icl_max_v",
                "vgs_icl_max_v", "vgd_icl_max_v"),
        "wake": ("gain_db", "t_wake_ns", "t_ready_ns", "t_vbd_ns", "t_vbp_ns", "t_vcas_ns",
                 "vstress_max_v", "vstress_pd_v", "vds_mn_max_v", "vgs_mn_max_v", "vgd_mn_max_v",
                 "vds_mp_max_v", "vgs_mp_max_v", "vgd_mp_max_v", "vds_m12_max_v", "vgs_m12_max_v",
                 "vgd_m12_max_v", "vds_m34_max_v", "vgs_m34_max_v", "vgd_m34_max_v",
                 "vds_mcl_max_v", "vgs_mcl_max_v", "vgd_mcl_max_v", "vds_icl_max_v",
                 "vgs_icl_max_v", "vgd_icl_max_v"),
        "idle": ("p_dc_mw", "out_dbm"),
        "pd": ("i_pd_ua",),
    }
    with pytest.raises(MeasurementError, match="unknown bench"):
        bench_figures("logic", ".", ".")

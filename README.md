# Perwake

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller on IHP SG13G2, at
transistor level on the open kit. It takes a single-ended 50 ohm input and delivers at least 6 dBm
output 1 dB compression into 50 ohm. Its driver is an active balun: an sg13_hv PMOS, a tank coil with
its parallel MIM cap, and an sg13_hv NMOS are stacked across the supply, and the PMOS gate is fed from
the NMOS drain, so the stage turns the single-ended input into a differential drive with no input
transformer. A differential cascode power stage drives a lumped output transformer into 50 ohm. A bias
generator mirrored from a bench reference current, a fast-charge path with power-down switches, and a
SystemVerilog sequencer give it a defined wake-up from power-down.

## Block diagram

```
                   VDD                                  VDD (primary centre tap)
                    |                                    |
                 rppd R_s                       DP -- L_p --+-- L_p -- DN      L_s (Q 10, k 0.75)
                    |                            |   coil_xfmr         |   RFOUT --+-- 50 ohm
               [PMOS_d] gate <--------+        [CAS]                 [CAS]         |
                    |                 |          |                     |          VSS
                    A --||-- GP ------+-------> [CS]                 [CS] <----- GN
                    |                 |          |                     |          |
          coil_tank || C_t || R_t     |         VSS                   VSS         |
                    |                 |      gates biased from VBP through rppd,  |
                    B --||-- GN ------+---   clamped to VSS until OUT_EN ---------+
                    |
  RFIN --||--+--> [NMOS_d]        driver: active balun, PMOS gate fed from the NMOS drain (B)
             |      |
        rppd 50 ohm VSS
          to VBD

  IREF -> perwake_bias -> VREFN, VBD_RAW, VBP_RAW, VCAS_RAW -> perwake_fastcharge (filters, 10-20x
          fast-charge copies, power-down pull-downs, CLAMP) -> VBD, VBP, VCAS
  CLK, EN -> perwake_seq (SystemVerilog, VDDL, clock gated by sg13g2_lgcp_1) -> kit buffers ->
          level shifters -> FC_EN, BIAS_EN, OUT_EN; READY
```

| file | block |
|---|---|
| ip/perwake_driver.sp | active-balun driver |
| ip/perwake_ps.sp | differential cascode power stage, gate clamps, gate-bias switch |
| ip/perwake_bias.sp | bias generator (replicas of the driver and power-stage devices, cascode voltage) |
| ip/perwake_fastcharge.sp | level shifters, bias-line filters, fast-charge copies, pull-downs, CLAMP |
| ip/perwake_lvlshift.sp | VDDL to VDD level shifter |
| ip/coils.lib | the tank coil (Q 12) and the output transformer (Q 10, k 0.75, an assumption) as physical pi models computed from their spiral geometry (no EM solver here); their bench benches/coils.sp and test tests/test_coils.py |
| ip/perwake_rf.sp | analog top with the wire loads between the cells and to the coils |
| ip/perwake.sp | whole macro: perwake_rf and the sequencer in ngspice's d_cosim (Icarus) |
| ip/perwake_gl.sp | whole macro with the sequencer synthesised to kit cells, for power-down current |
| rtl/perwake_seq.sv | wake-up sequencer: OFF, CHARGE (fast charge and bias), BIAS, ON (output; fast charge on again until READY, second review case 1), READY |
| perwake/ | measurements (product code): tone fits, compression, imbalance, K and Delta, wake time, PAE; the model (perwake/model.py) and its bench; the driver's loop probe (perwake/loop.py) |
| benches/ | ngspice decks sp, pa, wake, idle, pd and their plans; the model bench's decks (model_*.sp); driver_cell and ps_cell, each drawn cell alone with its next stage as load; the sequencer's bench (perwake_seq_tb.sv around its reference model perwake_seq_ref.sv), its reset test (perwake_seq_reset_tb.sv) and their script logic.sh |
| flow/ | the sequencer through the kit's stock OpenROAD flow, fill, the kit's KLayout deck and timing at the slow and fast corners (run.sh, the signoff bench flow) |
| scripts/ | the sequencer's synthesis and SPICE generator; s2p.py (Touchstone files); datasheet_plots.py and datasheet_table.py (the datasheet's plots and table) |
| requirements.txt | the pinned Python packages that make and .ci/run install |
| layout/draw_core.py | draws perwake_driver and perwake_ps from the kit's KLayout PCells (`make layout`: build/layout/*.gds, layout/*.png) |
| signoff/perwake.toml | the macro's sign-off configuration: every locked row, the drawn core simulated from its C-only extraction |
| signoff/perwake_driver.toml, signoff/perwake_ps.toml | each drawn cell's own configuration: DRC, LVS, and one row on the cell alone, extracted (the driver's loaded by the drawn power stage) |
| crossings/perwake_crossings.toml | the crossing corners, run outside CI by `make crossings` (record: docs/crossings.md, of commit 7c702c5, before the 8.2 pF input block and the six-level pa plan; not re-run since) |
| tests/faults/ | planted faults: fc_clamp_polarity.patch and the model's (circuit), ps_vcas_via_missing.patch (layout), seq_settle_count.patch (logic) |
| docs/ | datasheet.md (the datasheet and its plots ds_*.png), failures.md (design failures), review.md (review table), crossings.md (crossings record) |

The drawn core (layout/perwake_ps.png, layout/perwake_driver.png; `make layout` of this commit):

![perwake_ps](layout/perwake_ps.png)
![perwake_driver](layout/perwake_driver.png)

## Results

Each figure names its run and its source. "CI 4cce48f" is CI's `make check` (`.ci/run` on a clean
clone, empty HOME) of commit 4cce48f on 2026-12-23, whose `signoff run signoff/perwake.toml` wrote
this table (build/signoff/perwake/spec/table.md); the bench is the deck or command that made the
figure. Source "extracted core" means the whole macro with perwake_driver and perwake_ps simulated
from their drawn layouts' C-only extraction (the layout keys of signoff/perwake.toml), and the bias
generator, the fast-charge block, the level shifters, the sequencer's kit cells and the wires between
the cells and to the coils as schematics and estimates (signoff's own table says "on the schematic"
for these rows, since the macro's top is not drawn). Source "model" is perwake/model.py, fitted at
that corner by the model bench to block simulations of the two drawn cells (extracted); model_agree
compares it with the transistors of the same cells on the RF chain. Worst, least and greatest are
over the row's corners (and the eight fixed-seed mismatch samples at each corner). The verdict was
SIGNOFF PASS for all three configurations; the project's own open items stand in signoff/pending
(below). The datasheet (docs/datasheet.md) gives the same run's figures corner by corner, with its
plots. CI of e1576d5 (the last change to code: the loop bench's log check; 26.2 minutes, the same
three SIGNOFF PASS verdicts, faults caught) wrote a values.csv identical to CI 4cce48f's, figure for
figure.

| Row | Figure (bench) | Limit | Worst, where | Least to greatest | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| function_tt | wake.gain_db | at least 12 dB | 17.851 dB, tt | 17.851 to 17.851 dB | met | CI 4cce48f, wake bench | extracted core |
| function | wake.gain_db | at least 12 dB | 15.56 dB, slow_hot | 15.56 to 19.192 dB | met | CI 4cce48f, wake bench | extracted core |
| gain | sp.s21_db | at least 12 dB | 16.056 dB, slow_hot | 16.056 to 19.603 dB | met | CI 4cce48f, sp bench | extracted core |
| op1db | pa.op1db_dbm | at least 6 dBm | 9.1079 dBm, slow_hot | 9.1079 to 11.612 dBm | met | CI 4cce48f, pa bench | extracted core |
| imbalance_amp | pa.imb_amp_db | at most 1 dB | 0.5232 dB, fast_hot | 0.089878 to 0.5232 dB | met | CI 4cce48f, pa bench | extracted core |
| imbalance_phase | pa.imb_phase_deg | at most 8 deg | 1.6485 deg, slow_hot | 0.030596 to 1.6485 deg | met | CI 4cce48f, pa bench | extracted core |
| imbalance_amp_mismatch | pa.imb_amp_db | at most 1 dB | 0.60323 dB, fast_hot sample 3 | 0.019196 to 0.60323 dB | met | CI 4cce48f, pa bench | extracted core |
| imbalance_phase_mismatch | pa.imb_phase_deg | at most 8 deg | 2.0952 deg, fast_cold sample 6 | 0.0016995 to 2.0952 deg | met | CI 4cce48f, pa bench | extracted core |
| rollett_k | sp.k_min | at least 1 | 140.47, slow_cold | 140.47 to 235.07 | met | CI 4cce48f, sp bench | extracted core |
| rollett_delta | sp.delta_max | at most 1 | 0.8909, fast_hot | 0.87212 to 0.8909 | met | CI 4cce48f, sp bench | extracted core |
| quiet | idle.out_dbm | at most -40 dBm | -208.49 dBm, fast_cold | -213.47 to -208.49 dBm | met | CI 4cce48f, idle bench | extracted core |
| wake_time | wake.t_wake_ns | at most 300 ns | 188.9 ns, slow_hot | 173.97 to 188.9 ns | met | CI 4cce48f, wake bench | extracted core |
| pd_current | pd.i_pd_ua | at most 2 uA | 1.0482 uA, fast_hot | 1.0482 to 1.0482 uA | met | CI 4cce48f, pd bench | extracted core, sequencer as kit cells |
| dc_power | idle.p_dc_mw | at most 70 mW | 52.084 mW, tt | 52.084 to 52.084 mW | met | CI 4cce48f, idle bench | extracted core |
| model_agree | model.op1db_err_db | at most 1 dB | 0.16791 dB, slow_hot | 0.043949 to 0.16791 dB | met | CI 4cce48f, model bench | model against the extracted RF chain |
| logic_bench | logic.failures | at most 0 | 0, no corners | 0 to 0 | met | CI 4cce48f, logic bench | RTL and synthesised netlist (Icarus) |
| logic_reset | logic.reset_unknowns | at most 0 | 0, no corners | 0 to 0 | met | CI 4cce48f, logic bench | RTL and synthesised netlist (Icarus) |
| flow_violations | flow.violations | at most 0 | 0, no corners | 0 to 0 | met | CI 4cce48f, flow bench | stock OpenROAD flow |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 18.623 ns, no corners | 18.623 to 18.623 ns | met | CI 4cce48f, flow bench | stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1168 ns, no corners | 0.1168 to 0.1168 ns | met | CI 4cce48f, flow bench | stock OpenROAD flow |
| s11 (stretch) | sp.s11_max_db | at most -10 dB | -10.525 dB, fast_cold | -11.946 to -10.525 dB | met (stretch) | CI 4cce48f, sp bench | extracted core |
| pae (stretch) | pa.pae_pct | at least 8 % | 15.058 %, slow_hot | 15.058 to 21.422 % | met (stretch) | CI 4cce48f, pa bench | extracted core |
| wake_shifters_vdd_high | wake.t_wake_ns | at most 300 ns | 180.47 ns, slow_cold vdd=3.6 | 180.47 to 180.47 ns | met | CI 4cce48f, wake bench | extracted core |
| vbp_after_out_en | wake.t_vbp_ns | at most 190 ns | 180.29 ns, slow_hot | 165.03 to 180.29 ns | met | CI 4cce48f, wake bench | extracted core |
| rewake | wake.t_wake_ns | at most 300 ns | 178.88 ns, tt wake_rewake=1 | 178.88 to 178.88 ns | met | CI 4cce48f, wake bench | extracted core |
| model_gain | model.gain_model_db | at least 12 dB | 16.055 dB, slow_hot | 16.055 to 19.602 dB | met | CI 4cce48f, model bench | model, fitted to the extracted cells |
| model_op1db | model.op1db_model_dbm | at least 6 dBm | 9.4098 dBm, slow_hot | 9.4098 to 11.839 dBm | met | CI 4cce48f, model bench | model, fitted to the extracted cells |
| driver_loop_pm | loop.pm_deg | at least 45 deg | 119.6 deg, fast_hot | 119.6 to 123.61 deg | met | CI 4cce48f, loop bench | extracted driver and core |
| driver_loop_gm | loop.gm_db | at least 6 dB | 7.608 dB, slow_cold | 7.608 to 8.1627 dB | met | CI 4cce48f, loop bench | extracted driver and core |

The rows from wake_shifters_vdd_high on are the project's own (design review R11; second review,
case 1; W3; issue 8's re-wake, the model's gain and compression against the specification's limits,
and the driver's loop, design review R10). The planted faults were caught in the same run:
- circuit, tests/faults/fc_clamp_polarity.patch (the CLAMP inverter fed from the wrong side of its
  level shifter): by the gain row, S21 -44.7 to -42.9 dB over the five corners;
- circuit, tests/faults/bias_vcas_tap.patch (VCAS tapped below the cascode divider's diodes): by the
  model's gain row, model_gain -6.5 to 9.1 dB over the five corners (model_agree held, as the model
  follows the fault through its operating point);
- logic, tests/faults/seq_settle_count.patch (ON's counter loaded one too high, READY a clock late):
  by logic_bench, 2465 failed checks.

The drawn cells' own configurations, same run (CI 4cce48f), each cell extracted (C only) with its
next stage as load (the driver's is the drawn power stage, extracted); both SIGNOFF PASS (KLayout DRC
0 errors, LVS match):

| Configuration | Row | Limit | Worst, where | Least to greatest | Status |
|---|---|---|---|---|---|
| perwake_driver | driver_phase (driver_cell bench, loaded by the drawn power stage): phase error at GP, GN | at most 8 deg | 1.651 deg, slow_hot | 0.20411 to 1.651 deg | met |
| perwake_ps | ps_gain (ps_cell bench): gate-to-RFOUT voltage gain | at least 3 dB | 4.0265 dB, slow_hot | 4.0265 to 6.0701 dB | met |

The planted layout fault (tests/faults/ps_vcas_via_missing.patch: the via stack from the cascodes'
VCAS gate bar to its route left out of layout/draw_core.py) was caught by lvs in the same run.

Budget figures of the plan, printed by the benches and held by no row (CI 4cce48f, extracted core;
the corners' figures, with the mismatch samples' worst where they are worse):

| Figure (bench) | Budget | Least to greatest, where | State |
|---|---|---|---|
| S21 at tt (sp.s21_db) | 18 dB typical (the plan) | 18.28 dB | met |
| S21 at slow_hot (sp.s21_db) | at least 14.3 dB (W4) | 16.06 dB | met |
| least S21 across 2.40 to 2.48 GHz (sp.s21_min_band_db) | (W4, printed) | 15.71 dB (slow_hot) to 19.35 dB (fast_cold) | printed |
| function at slow_hot (wake.gain_db) | at least 13.5 dB (W4) | 15.56 dB | met |
| oP1dB at slow_hot (pa.op1db_dbm) | at least 7.5 dBm (W4) | 9.11 dBm; samples down to 9.01 dBm | met |
| model agreement on oP1dB (model.op1db_err_db) | 0.5 dB (the plan) | 0.04 (fast_cold) to 0.17 dB (slow_hot) | met |
| the model bench's RF chain against the pa bench (model.op1db_tran_dbm, pa.op1db_dbm) | (printed) | the chain 0.10 (slow_cold) to 0.21 dB (fast_hot) above the pa bench, whose filtered VBP sags under the gates' rectified current | printed |
| worst amplitude imbalance over every level up to compression (pa.imb_amp_worst_db) | 0.8 dB worst sample (the plan) | 0.13 (slow_cold) to 0.52 dB (fast_hot); samples up to 0.60 dB (fast_hot sample 3) | met |
| worst phase error over every level up to compression (pa.imb_phase_worst_deg) | 6.5 deg worst sample (the plan) | 0.23 (tt) to 1.85 deg (fast_cold); samples up to 2.34 deg (fast_cold sample 6) | met |
| driver PMOS gate-drain margin at compression (pa.pmos_vdg_margin_v) | positive (R6, W1) | -0.59 V (fast_hot) to -0.31 V (slow_hot); samples down to -0.64 V | not met, in signoff/pending |
| greatest hv drain-source voltage at compression (pa.vstress_max_v, the cascodes) | at most 3.6 V (W5) | 3.31 V (slow_hot) to 4.22 V (fast_cold); samples up to 4.27 V (fast_cold sample 6) | not met, in signoff/pending |
| VCAS settled (wake.t_vcas_ns) | by the wake budget | 80.2 ns (fast_cold) to 163.5 ns (fast_hot) | met |
| READY after EN (wake.t_ready_ns) | 230 ns (the plan) | 198.5 ns at every corner | met |

The 8.2 pF input block of this run (Perwake design failures, note 21) raised S21 by 0.6 to 0.8 dB and
met the stretch S11; with the larger input drive at compression, the two open budgets moved by 0.07 V
(stress) and 0.08 V (PMOS margin) against CI e258a9b's 2 pF block.

Every operating point of the run converged in ngspice's DC analysis with rshunt in the options (no
run fell back to the transient operating point; of the 63 deck runs 37 needed gmin stepping and 2
source stepping; of the model bench's 20 runs, 3 gmin stepping); the rshunt aid is itself open in
signoff/pending (Perwake design failures, note 18).

## Commands

    make          # installs the pinned Python packages, builds the sequencer (Icarus, yosys, its SPICE),
                  # then the whole macro's wake-up at typical
    make check    # the same packages, builds everything, runs the tests, signs off signoff/*.toml,
                  # prints signoff/pending
    make layout   # draws the core's two cells (KLayout, the kit's PCells)
    make s2p      # Touchstone files of the extracted core, one a corner, into build/s2p/
    make datasheet RUN="CI 1a2b3c4"   # the datasheet's plots and table from the last make check
    make crossings  # the crossing corners, outside CI (about 13 minutes on 8 cores)

`make check` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice 45, Icarus Verilog,
Yosys, KLayout, OpenROAD with the kit's stock flow under `$FLOW_HOME`, Python 3 with the packages
pinned in requirements.txt (numpy, scipy, pytest, matplotlib; `make deps` installs them), and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. While a row of signoff's own stands in signoff/pending the verdict is
`SIGNOFF OPEN`. In CI 4cce48f all three configurations gave SIGNOFF PASS; signoff/pending still holds
the project's own open items (two budgets of the plan and the operating point's convergence aid),
which signoff does not judge and which `make check` prints.

## Runs and minutes

Minutes per run measured in the same CI run (CI 4cce48f), from each run folder's file times (a
command bench's folder with everything under it); runs side by side on 8 cores, one ngspice thread
each, so a run's minutes include its share of the machine. The whole CI run (`.ci/run` from the
package installs to signoff/pending) took 25.8 minutes (1547 s) of wall time; `signoff run
signoff/perwake.toml` took 1316 s for the rows and 202 s for the three planted faults, with the two
drawn cells' configurations beside it (make runs the three side by side); the run folders of all
three configurations sum to 165.4 minutes of simulation. The pa bench runs six levels (note 22).

| configuration | bench | corner | runs | minutes per run (longest) | core-minutes |
|---|---|---|---|---|---|
| perwake | flow | tt | 1 | 1.73 | 1.7 |
| perwake | idle | fast_cold | 1 | 1.71 | 1.7 |
| perwake | idle | fast_hot | 1 | 1.71 | 1.7 |
| perwake | idle | slow_cold | 1 | 1.71 | 1.7 |
| perwake | idle | slow_hot | 1 | 1.68 | 1.7 |
| perwake | idle | tt | 1 | 1.69 | 1.7 |
| perwake | logic | tt | 1 | 0.02 | 0.0 |
| perwake | loop | fast_cold | 1 | 0.03 | 0.0 |
| perwake | loop | fast_hot | 1 | 0.03 | 0.0 |
| perwake | loop | slow_cold | 1 | 0.05 | 0.0 |
| perwake | loop | slow_hot | 1 | 0.07 | 0.1 |
| perwake | loop | tt | 1 | 0.05 | 0.1 |
| perwake | model | fast_cold | 1 | 1.07 | 1.1 |
| perwake | model | fast_hot | 1 | 0.96 | 1.0 |
| perwake | model | slow_cold | 1 | 1.02 | 1.0 |
| perwake | model | slow_hot | 1 | 0.98 | 1.0 |
| perwake | model | tt | 1 | 1.00 | 1.0 |
| perwake | pa | fast_cold | 1 | 2.60 | 2.6 |
| perwake | pa | fast_cold (8 mismatch samples) | 8 | 2.86 | 21.6 |
| perwake | pa | fast_hot | 1 | 2.49 | 2.5 |
| perwake | pa | fast_hot (8 mismatch samples) | 8 | 2.59 | 19.8 |
| perwake | pa | slow_cold | 1 | 2.68 | 2.7 |
| perwake | pa | slow_cold (8 mismatch samples) | 8 | 2.69 | 20.6 |
| perwake | pa | slow_hot | 1 | 2.45 | 2.5 |
| perwake | pa | slow_hot (8 mismatch samples) | 8 | 2.59 | 19.2 |
| perwake | pa | tt | 1 | 2.53 | 2.5 |
| perwake | pa | tt (8 mismatch samples) | 8 | 2.46 | 19.1 |
| perwake | pd | fast_hot | 1 | 3.65 | 3.6 |
| perwake | sp | fast_cold | 1 | 0.05 | 0.1 |
| perwake | sp | fast_hot | 1 | 0.06 | 0.1 |
| perwake | sp | slow_cold | 1 | 0.06 | 0.1 |
| perwake | sp | slow_hot | 1 | 0.08 | 0.1 |
| perwake | sp | tt | 1 | 0.08 | 0.1 |
| perwake | wake | fast_cold | 1 | 4.28 | 4.3 |
| perwake | wake | fast_hot | 1 | 3.66 | 3.7 |
| perwake | wake | slow_cold | 1 | 3.89 | 3.9 |
| perwake | wake | slow_cold_vdd_3.6 | 1 | 3.77 | 3.8 |
| perwake | wake | slow_hot | 1 | 3.67 | 3.7 |
| perwake | wake | tt | 1 | 3.80 | 3.8 |
| perwake | wake | tt_wake_rewake_1 | 1 | 3.73 | 3.7 |
| perwake fault clamp_polarity | sp | fast_cold | 1 | 0.04 | 0.0 |
| perwake fault clamp_polarity | sp | fast_hot | 1 | 0.05 | 0.0 |
| perwake fault clamp_polarity | sp | slow_cold | 1 | 0.04 | 0.0 |
| perwake fault clamp_polarity | sp | slow_hot | 1 | 0.05 | 0.0 |
| perwake fault clamp_polarity | sp | tt | 1 | 0.04 | 0.0 |
| perwake fault seq_settle_count | logic | tt | 1 | 0.02 | 0.0 |
| perwake fault vcas_tap | model | fast_cold | 1 | 1.25 | 1.2 |
| perwake fault vcas_tap | model | fast_hot | 1 | 0.98 | 1.0 |
| perwake fault vcas_tap | model | slow_cold | 1 | 1.12 | 1.1 |
| perwake fault vcas_tap | model | slow_hot | 1 | 1.27 | 1.3 |
| perwake fault vcas_tap | model | tt | 1 | 1.07 | 1.1 |
| perwake_driver | driver_cell | fast_cold | 1 | 0.03 | 0.0 |
| perwake_driver | driver_cell | fast_hot | 1 | 0.04 | 0.0 |
| perwake_driver | driver_cell | slow_cold | 1 | 0.04 | 0.0 |
| perwake_driver | driver_cell | slow_hot | 1 | 0.04 | 0.0 |
| perwake_driver | driver_cell | tt | 1 | 0.03 | 0.0 |
| perwake_ps | ps_cell | fast_cold | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | fast_hot | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | slow_cold | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | slow_hot | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | tt | 1 | 0.02 | 0.0 |
| all | | | 96 | | 165.4 |

## Assumptions and limits of the models
- The coils are lumped models of the project's own (the kit has no inductor model): a series resistor
  sets Q at 2.44 GHz, and the transformer's coupling of 0.75 is an assumption.
- The driver and the power stage are drawn and simulated from their C-only extraction (no wire
  resistance); the wires between the cells and to the coils are estimates (the kit's cparasitic in
  ip/perwake_rf.sp). The bias generator, the fast-charge block, the level shifters and the sequencer
  are schematics.
- The operating points need a simulator aid: rshunt (1 Tohm from every node to ground) in the
  sign-off configuration; without it some cold mismatch samples of the pa bench settle on a false
  operating point (Perwake design failures, note 18). Listed in signoff/pending. With it, the kit's
  rppd model still prints "voltage is greater than specified by vmax" debug warnings during the
  operating-point iterations of 16 of CI 4cce48f's 63 deck runs (the driver's extracted resistors);
  every one of those runs then converged in DC.
- ngspice's devices are silent in transient: the idle bench kicks the input with a real edge to show a
  slowly growing oscillation instead of waiting for noise.

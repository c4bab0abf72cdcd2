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
| ip/coils.lib | lumped tank coil (Q 12) and output transformer (Q 10, k 0.75, an assumption) |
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
| crossings/perwake_crossings.toml | the crossing corners, run outside CI by `make crossings` (record: docs/crossings.md) |
| tests/faults/ | planted faults: fc_clamp_polarity.patch and the model's (circuit), ps_vcas_via_missing.patch (layout), seq_settle_count.patch (logic) |
| docs/ | datasheet.md (the datasheet and its plots ds_*.png), failures.md (design failures), review.md (review table), crossings.md (crossings record) |

The drawn core (layout/perwake_ps.png, layout/perwake_driver.png; `make layout` of this commit):

![perwake_ps](layout/perwake_ps.png)
![perwake_driver](layout/perwake_driver.png)

## Results

Each figure names its run and its source. "CI e258a9b" is CI's `make check` (`.ci/run` on a clean
clone, empty HOME) of commit e258a9b on 2026-12-23, whose `signoff run signoff/perwake.toml` wrote
this table (build/signoff/perwake/spec/table.md); the bench is the deck in benches/ that made the
figure. Source "extracted core" means the whole macro with perwake_driver and perwake_ps simulated
from their drawn layouts' C-only extraction (the layout keys of signoff/perwake.toml), and the bias
generator, the fast-charge block, the level shifters, the sequencer's kit cells and the wires between
the cells and to the coils as schematics and estimates (signoff's own table says "on the schematic"
for every row, since the macro's top is not drawn). No figure comes from a model: the model is not
built yet. Worst, least and greatest are over the row's corners (and the eight fixed-seed mismatch
samples at each corner). The verdict was SIGNOFF OPEN: the rows not met and the parts not built stand
in signoff/pending.

| Row | Figure (bench) | Limit | Worst, where | Least to greatest | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| function_tt | wake.gain_db | at least 12 dB | 17.162 dB, tt | 17.162 to 17.162 dB | met | CI e258a9b, wake bench | extracted core |
| function | wake.gain_db | at least 12 dB | 14.989 dB, slow_hot | 14.989 to 18.352 dB | met | CI e258a9b, wake bench | extracted core |
| gain | sp.s21_db | at least 12 dB | 15.262 dB, fast_hot | 15.262 to 18.661 dB | met | CI e258a9b, sp bench | extracted core |
| op1db | pa.op1db_dbm | at least 6 dBm | 9.291 dBm, slow_hot | 9.291 to 11.686 dBm | met | CI e258a9b, pa bench | extracted core |
| imbalance_amp | pa.imb_amp_db | at most 1 dB | 0.5255 dB, fast_hot | 0.094809 to 0.5255 dB | met | CI e258a9b, pa bench | extracted core |
| imbalance_phase | pa.imb_phase_deg | at most 8 deg | 1.6482 deg, slow_hot | 0.034119 to 1.6482 deg | met | CI e258a9b, pa bench | extracted core |
| imbalance_amp_mismatch | pa.imb_amp_db | at most 1 dB | 0.58723 dB, fast_hot sample 3 | 0.030213 to 0.58723 dB | met | CI e258a9b, pa bench | extracted core |
| imbalance_phase_mismatch | pa.imb_phase_deg | at most 8 deg | 2.1256 deg, fast_cold sample 6 | 0.011938 to 2.1256 deg | met | CI e258a9b, pa bench | extracted core |
| rollett_k | sp.k_min | at least 1 | 140.58, slow_cold | 140.58 to 235.29 | met | CI e258a9b, sp bench | extracted core |
| rollett_delta | sp.delta_max | at most 1 | 0.91512, fast_hot | 0.91248 to 0.91512 | met | CI e258a9b, sp bench | extracted core |
| quiet | idle.out_dbm | at most -40 dBm | -206.88 dBm, fast_cold | -212.6 to -206.88 dBm | met | CI e258a9b, idle bench | extracted core |
| wake_time | wake.t_wake_ns | at most 300 ns | 187.97 ns, slow_hot | 173.72 to 187.97 ns | met | CI e258a9b, wake bench | extracted core |
| pd_current | pd.i_pd_ua | at most 2 uA | 1.0465 uA, fast_hot | 1.0465 to 1.0465 uA | met | CI e258a9b, pd bench | extracted core |
| dc_power | idle.p_dc_mw | at most 70 mW | 52.084 mW, tt | 52.084 to 52.084 mW | met | CI e258a9b, idle bench | extracted core |
| model_agree | model.op1db_err_db | at most 1 dB | - | - | pending (not measured) | none: bench not built | - |
| logic_bench | logic.failures | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| logic_reset | logic.reset_unknowns | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| flow_violations | flow.violations | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | - | - | pending (not measured) | none: bench not built | - |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | - | - | pending (not measured) | none: bench not built | - |
| s11 (stretch) | sp.s11_max_db | at most -10 dB | -5.697 dB, fast_cold | -7.1667 to -5.697 dB | missed (stretch) | CI e258a9b, sp bench | extracted core |
| pae (stretch) | pa.pae_pct | at least 8 % | 15.37 %, slow_hot | 15.37 to 21.778 % | met (stretch) | CI e258a9b, pa bench | extracted core |
| wake_shifters_vdd_high | wake.t_wake_ns | at most 300 ns | 180.03 ns, slow_cold vdd=3.6 | 180.03 to 180.03 ns | met | CI e258a9b, wake bench | extracted core |
| vbp_after_out_en | wake.t_vbp_ns | at most 190 ns | 181.17 ns, slow_hot | 165.05 to 181.17 ns | met | CI e258a9b, wake bench | extracted core |

The last two rows are the project's own (design review R11; second review, case 1; W3). The planted
circuit fault (tests/faults/fc_clamp_polarity.patch, the CLAMP inverter fed from the wrong side of
its level shifter) was caught by the gain row in the same run: S21 -45.6 to -43.5 dB over the five
corners.

The drawn cells' own configurations, same run (CI e258a9b), each cell extracted (C only) with its
next stage as load (the driver's is the drawn power stage, extracted); both SIGNOFF PASS (KLayout DRC
0 errors, LVS match):

| Configuration | Row | Limit | Worst, where | Least to greatest | Status |
|---|---|---|---|---|---|
| perwake_driver | driver_phase (driver_cell bench, loaded by the drawn power stage): phase error at GP, GN | at most 8 deg | 1.651 deg, slow_hot | 0.20411 to 1.651 deg | met |
| perwake_ps | ps_gain (ps_cell bench): gate-to-RFOUT voltage gain | at least 3 dB | 4.0265 dB, slow_hot | 4.0265 to 6.0701 dB | met |

The planted layout fault (tests/faults/ps_vcas_via_missing.patch: the via stack from the cascodes'
VCAS gate bar to its route left out of layout/draw_core.py) was caught by lvs in the same run: the VCAS
net split in two.

Budget figures of the plan, printed by the benches and held by no row (CI e258a9b, extracted core;
the corners' figures, with the mismatch samples' worst where they are worse):

| Figure (bench) | Budget | Least to greatest, where | State |
|---|---|---|---|
| S21 at slow_hot (sp.s21_db) | at least 14.3 dB (W4) | 15.43 dB | met |
| least S21 across 2.40 to 2.48 GHz (sp.s21_min_band_db) | (W4, printed) | 14.99 dB (fast_hot) to 18.38 dB (fast_cold) | printed |
| function at slow_hot (wake.gain_db) | at least 13.5 dB (W4) | 14.99 dB | met |
| oP1dB at slow_hot (pa.op1db_dbm) | at least 7.5 dBm (W4) | 9.29 dBm; samples down to 9.18 dBm | met |
| S21 at tt (sp.s21_db) | 18 dB typical (the plan) | 17.52 dB | not met, in signoff/pending |
| worst amplitude imbalance over every level up to compression (pa.imb_amp_worst_db) | 0.8 dB worst sample (the plan) | 0.13 (slow_cold) to 0.53 dB (fast_hot); samples up to 0.59 dB (fast_hot sample 3) | met |
| worst phase error over every level up to compression (pa.imb_phase_worst_deg) | 6.5 deg worst sample (the plan) | 0.23 (fast_hot) to 1.85 deg (fast_cold); samples up to 2.34 deg (fast_cold sample 6) | met |
| driver PMOS gate-drain margin at compression (pa.pmos_vdg_margin_v) | positive (R6, W1) | -0.51 V (fast_hot) to -0.26 V (slow_hot); samples down to -0.56 V | not met, in signoff/pending |
| greatest hv drain-source voltage at compression (pa.vstress_max_v, the cascodes) | at most 3.6 V (W5) | 3.24 V (slow_hot) to 4.15 V (fast_cold); samples up to 4.21 V (fast_cold sample 6) | not met, in signoff/pending |
| VBP back within 1% after OUT_EN (wake.t_vbp_ns) | by the wake budget | 165.0 to 181.2 ns | met (own row) |
| VCAS settled (wake.t_vcas_ns) | by the wake budget | 80.1 ns (fast_cold) to 163.5 ns (fast_hot) | met |

Every operating point of the run converged in ngspice's DC analysis with rshunt in the options (no
run fell back to the transient operating point; 39 of 62 runs needed gmin stepping and 3 source
stepping); the rshunt aid is itself open in signoff/pending (Perwake design failures, note 18).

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
IHP SG13G2 kit under `$PDK_ROOT`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in
signoff/pending the verdict is `SIGNOFF OPEN`: the macro is not signed off.

## Runs and minutes

Minutes per run measured in the same CI run (CI e258a9b), from each run folder's file times; runs
side by side on 8 cores, one ngspice thread each, so a run's minutes include its share of the
machine. The whole CI run (`.ci/run` from the package installs to signoff/pending) took 27.9 minutes
of wall time; `signoff run signoff/perwake.toml` took 1633 s of it for the rows and 8 s for the
planted fault; the run folders of all three configurations sum to 195.2 minutes of simulation. The
typical corner alone: sp 0.04, pa 3.33 (and eight mismatch samples of up to 3.75 each), wake 3.64,
idle 1.62 minutes; pd runs at fast_hot only (4.04).

| configuration | bench | corner | runs | minutes per run (longest) | core-minutes |
|---|---|---|---|---|---|
| perwake | idle | fast_cold | 1 | 1.68 | 1.7 |
| perwake | idle | fast_hot | 1 | 1.72 | 1.7 |
| perwake | idle | slow_cold | 1 | 1.67 | 1.7 |
| perwake | idle | slow_hot | 1 | 1.76 | 1.8 |
| perwake | idle | tt | 1 | 1.62 | 1.6 |
| perwake | pa | fast_cold | 1 | 3.42 | 3.4 |
| perwake | pa | fast_cold (8 mismatch samples) | 8 | 3.94 | 30.0 |
| perwake | pa | fast_hot | 1 | 3.14 | 3.1 |
| perwake | pa | fast_hot (8 mismatch samples) | 8 | 3.65 | 27.2 |
| perwake | pa | slow_cold | 1 | 3.52 | 3.5 |
| perwake | pa | slow_cold (8 mismatch samples) | 8 | 4.11 | 30.2 |
| perwake | pa | slow_hot | 1 | 3.30 | 3.3 |
| perwake | pa | slow_hot (8 mismatch samples) | 8 | 3.64 | 27.1 |
| perwake | pa | tt | 1 | 3.33 | 3.3 |
| perwake | pa | tt (8 mismatch samples) | 8 | 3.75 | 28.0 |
| perwake | pd | fast_hot | 1 | 4.04 | 4.0 |
| perwake | sp | fast_cold | 1 | 0.04 | 0.0 |
| perwake | sp | fast_hot | 1 | 0.04 | 0.0 |
| perwake | sp | slow_cold | 1 | 0.03 | 0.0 |
| perwake | sp | slow_hot | 1 | 0.05 | 0.1 |
| perwake | sp | tt | 1 | 0.04 | 0.0 |
| perwake | wake | fast_cold | 1 | 3.84 | 3.8 |
| perwake | wake | fast_hot | 1 | 3.67 | 3.7 |
| perwake | wake | slow_cold | 1 | 3.88 | 3.9 |
| perwake | wake | slow_cold_vdd_3.6 | 1 | 4.28 | 4.3 |
| perwake | wake | slow_hot | 1 | 3.69 | 3.7 |
| perwake | wake | tt | 1 | 3.64 | 3.6 |
| perwake fault clamp_polarity | sp | fast_cold | 1 | 0.04 | 0.0 |
| perwake fault clamp_polarity | sp | fast_hot | 1 | 0.03 | 0.0 |
| perwake fault clamp_polarity | sp | slow_cold | 1 | 0.03 | 0.0 |
| perwake fault clamp_polarity | sp | slow_hot | 1 | 0.09 | 0.1 |
| perwake fault clamp_polarity | sp | tt | 1 | 0.04 | 0.0 |
| perwake_driver | driver_cell | fast_cold | 1 | 0.02 | 0.0 |
| perwake_driver | driver_cell | fast_hot | 1 | 0.02 | 0.0 |
| perwake_driver | driver_cell | slow_cold | 1 | 0.02 | 0.0 |
| perwake_driver | driver_cell | slow_hot | 1 | 0.02 | 0.0 |
| perwake_driver | driver_cell | tt | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | fast_cold | 1 | 0.01 | 0.0 |
| perwake_ps | ps_cell | fast_hot | 1 | 0.01 | 0.0 |
| perwake_ps | ps_cell | slow_cold | 1 | 0.01 | 0.0 |
| perwake_ps | ps_cell | slow_hot | 1 | 0.01 | 0.0 |
| perwake_ps | ps_cell | tt | 1 | 0.01 | 0.0 |
| all | | | 77 | | 195.2 |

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
  operating-point iterations of 15 of CI e258a9b's 62 runs (the driver's extracted resistors); every
  one of those runs then converged in DC.
- ngspice's devices are silent in transient: the idle bench kicks the input with a real edge to show a
  slowly growing oscillation instead of waiting for noise.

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
| perwake/ | measurements (product code): tone fits, compression, imbalance, K and Delta, wake time, PAE |
| benches/ | ngspice decks sp, pa, wake, idle, pd and their plans; driver_cell and ps_cell, each drawn cell alone with its next stage as load |
| layout/draw_core.py | draws perwake_driver and perwake_ps from the kit's KLayout PCells (`make layout`: build/layout/*.gds, layout/*.png) |
| signoff/perwake.toml | the macro's sign-off configuration: every locked row, the drawn core simulated from its C-only extraction |
| signoff/perwake_driver.toml, signoff/perwake_ps.toml | each drawn cell's own configuration: DRC, LVS, and one row on the cell alone, extracted |
| crossings/perwake_crossings.toml | the crossing corners, run outside CI by `make crossings` (record: docs/crossings.md) |
| tests/faults/ | planted faults: fc_clamp_polarity.patch (circuit), ps_vcas_via_missing.patch (layout) |
| docs/ | failures.md (design failures), review.md (review table), crossings.md (crossings record) |

The drawn core (layout/perwake_ps.png, layout/perwake_driver.png; `make layout` of this commit):

![perwake_ps](layout/perwake_ps.png)
![perwake_driver](layout/perwake_driver.png)

## Results

Each figure names its run and its source. "CI 07e0d3c" is CI's `make check` (`.ci/run` on a clean
clone, empty HOME) of commit 07e0d3c on 2026-12-22, whose `signoff run signoff/perwake.toml` wrote
this table (build/signoff/perwake/spec/table.md); the bench is the deck in benches/ that made the
figure. Every figure is from the schematic: no block is drawn or extracted yet, and the model does
not exist yet. Worst, least and greatest are over the row's corners (and mismatch samples). The verdict was SIGNOFF OPEN: the rows
not met and the parts not built stand in signoff/pending.

| Row | Figure (bench) | Limit | Worst, where | Least to greatest | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| function_tt | wake.gain_db | at least 12 dB | 15.503 dB, tt | 15.503 to 15.503 dB | met | CI 07e0d3c, wake bench | schematic |
| function | wake.gain_db | at least 12 dB | 12.745 dB, slow_hot | 12.745 to 17.011 dB | met | CI 07e0d3c, wake bench | schematic |
| gain | sp.s21_db | at least 12 dB | 13.246 dB, slow_hot | 13.246 to 17.299 dB | met | CI 07e0d3c, sp bench | schematic |
| op1db | pa.op1db_dbm | at least 6 dBm | 8.038 dBm, slow_hot | 8.038 to 10.704 dBm | met | CI 07e0d3c, pa bench | schematic |
| imbalance_amp | pa.imb_amp_db | at most 1 dB | 0.86366 dB, fast_cold | 0.22143 to 0.86366 dB | met | CI 07e0d3c, pa bench | schematic |
| imbalance_phase | pa.imb_phase_deg | at most 8 deg | 5.033 deg, slow_cold | 1.9792 to 5.033 deg | met | CI 07e0d3c, pa bench | schematic |
| imbalance_amp_mismatch | pa.imb_amp_db | at most 1 dB | 1.1256 dB, fast_cold sample 6 | 0.053702 to 1.1256 dB | missed | CI 07e0d3c, pa bench | schematic |
| imbalance_phase_mismatch | pa.imb_phase_deg | at most 8 deg | 5.9803 deg, slow_cold sample 6 | 1.1262 to 5.9803 deg | met | CI 07e0d3c, pa bench | schematic |
| rollett_k | sp.k_min | at least 1 | 109.87, slow_cold | 109.87 to 165.7 | met | CI 07e0d3c, sp bench | schematic |
| rollett_delta | sp.delta_max | at most 1 | 0.91516, fast_hot | 0.91254 to 0.91516 | met | CI 07e0d3c, sp bench | schematic |
| quiet | idle.out_dbm | at most -40 dBm | -229.08 dBm, fast_cold | -235.78 to -229.08 dBm | met | CI 07e0d3c, idle bench | schematic |
| wake_time | wake.t_wake_ns | at most 300 ns | 189.39 ns, slow_hot | 179.14 to 189.39 ns | met | CI 07e0d3c, wake bench | schematic |
| pd_current | pd.i_pd_ua | at most 2 uA | 1.0446 uA, fast_hot | 1.0446 to 1.0446 uA | met | CI 07e0d3c, pd bench | schematic |
| dc_power | idle.p_dc_mw | at most 70 mW | 51.129 mW, tt | 51.129 to 51.129 mW | met | CI 07e0d3c, idle bench | schematic |
| model_agree | model.op1db_err_db | at most 1 dB | - | - | pending (not measured) | none: bench not built | - |
| logic_bench | logic.failures | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| logic_reset | logic.reset_unknowns | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| flow_violations | flow.violations | at most 0 | - | - | pending (not measured) | none: bench not built | - |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | - | - | pending (not measured) | none: bench not built | - |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | - | - | pending (not measured) | none: bench not built | - |
| s11 (stretch) | sp.s11_max_db | at most -10 dB | -5.4169 dB, fast_cold | -6.7477 to -5.4169 dB | missed (stretch) | CI 07e0d3c, sp bench | schematic |
| pae (stretch) | pa.pae_pct | at least 8 % | 11.792 %, slow_hot | 11.792 to 18.48 % | met (stretch) | CI 07e0d3c, pa bench | schematic |
| wake_shifters_vdd_high | wake.t_wake_ns | at most 300 ns | 185.47 ns, slow_cold vdd=3.6 | 185.47 to 185.47 ns | met | CI 07e0d3c, wake bench | schematic |
| vbp_after_out_en | wake.t_vbp_ns | at most 190 ns | 185.65 ns, tt | 185.65 to 185.65 ns | met | CI 07e0d3c, wake bench | schematic |

The last two rows are the project's own (design review R11; second review, case 1). The planted
circuit fault (tests/faults/ps_gate_switch_polarity.patch) was caught by function_tt in the same run.
Printed but held by no row (CI 07e0d3c, pa bench, schematic): device stress 3.2 to 4.05 V (budget 3.6 V) and the
driver PMOS gate-drain margin -0.09 to -0.40 V (budget: positive), both open in signoff/pending.

## Commands

    make          # builds the sequencer (Icarus, yosys, its SPICE), then the whole macro's wake-up at typical
    make check    # builds everything, runs the measurement tests, signs off signoff/*.toml, prints signoff/pending
    make layout   # draws the core's two cells (KLayout, the kit's PCells)
    make crossings  # the crossing corners, outside CI (about 13 minutes on 8 cores)

`make check` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice 45, Icarus Verilog,
Yosys, KLayout, Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in
signoff/pending the verdict is `SIGNOFF OPEN`: the macro is not signed off.

## Runs and minutes

Minutes per run measured in the same CI run (from each run folder's file times; runs of a bench
at one corner ran side by side on 8 cores). The typical corner alone: sp 0.04, pa 1.41 (and eight
mismatch samples of up to 1.51 each), wake 1.57, idle 0.77 minutes; pd runs at fast_hot only (3.16).
The whole CI run took 13.6 minutes of wall time; its run folders sum to 78.6 minutes of simulation,
and the planted fault's rerun of function_tt took 1.6 minutes.

| bench | corner | runs | minutes per run (longest) | core-minutes |
|---|---|---|---|---|
| idle | fast_cold | 1 | 0.76 | 0.8 |
| idle | fast_hot | 1 | 0.76 | 0.8 |
| idle | slow_cold | 1 | 0.93 | 0.9 |
| idle | slow_hot | 1 | 0.79 | 0.8 |
| idle | tt | 1 | 0.77 | 0.8 |
| pa | fast_cold (8 mismatch samples) | 8 | 1.45 | 11.0 |
| pa | fast_cold | 1 | 1.51 | 1.5 |
| pa | fast_hot (8 mismatch samples) | 8 | 1.51 | 11.6 |
| pa | fast_hot | 1 | 1.42 | 1.4 |
| pa | slow_cold (8 mismatch samples) | 8 | 1.26 | 10.1 |
| pa | slow_cold | 1 | 1.39 | 1.4 |
| pa | slow_hot (8 mismatch samples) | 8 | 1.27 | 9.7 |
| pa | slow_hot | 1 | 1.36 | 1.4 |
| pa | tt (8 mismatch samples) | 8 | 1.51 | 11.1 |
| pa | tt | 1 | 1.41 | 1.4 |
| pd | fast_hot | 1 | 3.16 | 3.2 |
| sp | fast_cold | 1 | 0.03 | 0.0 |
| sp | fast_hot | 1 | 0.03 | 0.0 |
| sp | slow_cold | 1 | 0.03 | 0.0 |
| sp | slow_hot | 1 | 0.04 | 0.0 |
| sp | tt | 1 | 0.04 | 0.0 |
| wake | fast_cold | 1 | 1.84 | 1.8 |
| wake | fast_hot | 1 | 1.71 | 1.7 |
| wake | slow_cold | 1 | 1.77 | 1.8 |
| wake | slow_cold_vdd_3.6 | 1 | 2.16 | 2.2 |
| wake | slow_hot | 1 | 1.69 | 1.7 |
| wake | tt | 1 | 1.57 | 1.6 |
| all | | 62 | | 78.6 |

## Assumptions and limits of the models
- The coils are lumped models of the project's own (the kit has no inductor model): a series resistor
  sets Q at 2.44 GHz, and the transformer's coupling of 0.75 is an assumption.
- The driver and the power stage are drawn and simulated from their C-only extraction (no wire
  resistance); the wires between the cells and to the coils are estimates (the kit's cparasitic in
  ip/perwake_rf.sp). The bias generator, the fast-charge block, the level shifters and the sequencer
  are schematics.
- The operating points need a simulator aid: rshunt (1 Tohm from every node to ground) in the
  sign-off configuration; without it some cold mismatch samples of the pa bench settle on a false
  operating point (Perwake design failures, note 18). Listed in signoff/pending.
- ngspice's devices are silent in transient: the idle bench kicks the input with a real edge to show a
  slowly growing oscillation instead of waiting for noise.

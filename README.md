# Perwake

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller on IHP SG13G2, at
transistor level on the open kit. It takes a single-ended 50 ohm input and delivers at least 6 dBm
output 1 dB compression into 50 ohm. Its driver is an active balun: an sg13_hv PMOS, a tank coil with
its parallel MIM cap, and an sg13_hv NMOS are stacked across the supply, and the PMOS gate is fed from
the NMOS drain, so the stage turns the single-ended input into a differential drive with no input
transformer. A differential cascode power stage drives a lumped output transformer into 50 ohm. A bias
generator mirrored from a bench reference current, a fast-charge path with power-down switches, and a
SystemVerilog sequencer give it a defined wake-up from power-down. It is judged in a package: bond
wires to every supply and ground pin, the power stage's supply on a pin of its own (VDDPA), three
ground pins (VSS, VSSPA, RFGND), on-die decoupling, and coils modelled from their spiral geometry.
Every hv device is drawn at the length at which the kit rates its gate (NMOS 0.6 um, PMOS 0.5 um or
more), and the benches read each device's voltages between its own terminals.

## Quick start

    make          # about 6 minutes after the installs: builds the sequencer, draws the core, then one
                  # wake-up of the whole macro at typical, in its package
    make check    # about 45 minutes on 8 cores: builds everything, runs the tests, signs off the three
                  # configurations of signoff/ and prints signoff/pending

`make` ends with what `signoff sim` prints for that run, for example (CI 094b9eb; the first line cut
after its first figures, the rest of it being each device group's voltages):

    wake tt: gain_db=16.657, t_wake_ns=182.75, t_ready_ns=198.48, t_vbd_ns=189.21, t_vbp_ns=171.22, t_vcas_ns=196.81, vstress_max_v=3.4072, vstress_pd_v=3.3098, ...
    row q_function, met on the schematic: 16.6568 dB (at least 12) at tt
    row q_wake_time, met on the schematic: 182.752 ns (at most 300) at tt

("on the schematic" is signoff sim's wording for a run that is not a sign-off: the driver and the
power stage are simulated from their drawn layouts' extraction, the rest from schematics.) The
headline figures at typical (tt, 3.3 V, 27 C; CI 094b9eb, extracted core in the package): S21 17.2 dB
at 2.44 GHz, output 1 dB compression 8.94 dBm, gate balance at compression 0.08 dB and 1.4 deg (each
gate against the board's ground), PAE 11.6% at compression, wake-up 182.8 ns from EN, DC power
60.5 mW; over the five corners oP1dB 7.33 to 9.25 dBm and S21 14.4 to 19.9 dB. Every hv device is
at the kit's rated length; at the rated maximum input of 0 dBm some devices still take more than
3.6 V (the three stress rows in signoff/pending).

## Block diagram

```
                   VDD                                  VDDPA (primary centre tap)
                    |                                    |
                 rppd R_s                       DP -- L_p --+-- L_p -- DN      L_s (Q 10, k 0.75)
                    |                            |   coil_xfmr         |   RFOUT --+-- 50 ohm
               [PMOS_d] gate <--------+        [CAS]                 [CAS]         |
                    |                 |          |                     |         RFGND
                    A --||-- GP ------+-------> [CS]                 [CS] <----- GN
                    |                 |          |                     |          |
          coil_tank || C_t, R_A       |        VSSPA                 VSSPA        |
                    |                 |      gates biased from VBP through rppd,  |
                    B --||-- GN ------+---   clamped to VSSPA until OUT_EN -------+
                    |
  RFIN --||--+--> [NMOS_d]        driver: active balun, PMOS gate fed from the NMOS drain (B)
             |      |
        rppd 50 ohm VSS
          to VBD

  IREF -> perwake_bias -> VREFN, VBD_RAW, VBP_RAW -> perwake_fastcharge (filters, 15x and 32x
          fast-charge copies, power-down pull-downs, CLAMP) -> VBD, VBP; each cascode gate sits at
          VDD through its own rppd (10 kohm) with 0.30 pF to VSSPA, so it follows a fraction of its
          drain
  CLK, EN -> perwake_seq (SystemVerilog, VDDL, clock gated by sg13g2_lgcp_1) -> kit buffers ->
          level shifters -> FC_EN, BIAS_EN, OUT_EN; READY
  perwake_decap: VDDPA-VSSPA at the centre tap, VDD-VSS at the driver (each damped), VDDL-VSS
  grounds: VSS (driver, input, bias, logic; the only substrate tie), VSSPA (power stage), RFGND
  (the secondary's cold end), each its own pin with two bond wires in benches/package.inc
```
| file | block |
|---|---|
| ip/perwake_driver.sp | active-balun driver |
| ip/perwake_ps.sp | differential cascode power stage, gate clamps, gate-bias switch |
| ip/perwake_bias.sp | bias generator (replicas of one driver NMOS finger and one power-stage finger) |
| ip/perwake_fastcharge.sp | level shifters, bias-line filters, fast-charge copies, pull-downs, CLAMP |
| ip/perwake_lvlshift.sp | VDDL to VDD level shifter |
| ip/perwake_decap.sp | on-die decoupling: VDDPA-VSSPA and VDD-VSS banks of MIM, each with an R-C damper in parallel; VDDL-VSS damped in series |
| ip/coils.lib | the tank coil (Q 12) and the output transformer (Q 10, k 0.75, an assumption) as physical pi models computed from their spiral geometry (no EM solver here); their bench benches/coils.sp and test tests/test_coils.py |
| ip/perwake_rf.sp | analog top: the six leaves, the two coils, the wire loads between the cells and to the coils |
| ip/perwake.sp | whole macro: perwake_rf and the sequencer in ngspice's d_cosim (Icarus) |
| ip/perwake_gl.sp | whole macro with the sequencer synthesised to kit cells, for power-down current |
| rtl/perwake_seq.sv | wake-up sequencer: OFF, CHARGE (fast charge and bias), BIAS, ON (output; fast charge on again until READY, second review case 1), READY |
| perwake/ | measurements (product code): tone fits, compression, imbalance, K and Delta, wake time, PAE; the model (perwake/model.py) and its bench; the driver's loop probe (perwake/loop.py) |
| benches/ | package.inc, the package every RF bench holds (bond wires, the board's ground at node 0); ngspice decks sp, pa (eight levels to 0 dBm; its body pa_body.inc), top (the pa deck's body held at 0 dBm alone, a short run), wake, idle, pd and their plans; stress_probes.inc, the probes of every RF-path device's Vds, Vgs and Vgd between its own terminals (and the CLAMP inverter's, across the supply), held by pa, top and wake; the model bench's decks (model_*.sp); driver_cell and ps_cell, each drawn cell alone with its next stage as load; the sequencer's bench (perwake_seq_tb.sv around its reference model perwake_seq_ref.sv), its reset test (perwake_seq_reset_tb.sv) and their script logic.sh |
| flow/ | the sequencer through the kit's stock OpenROAD flow, fill, the kit's KLayout deck and timing at the slow and fast corners (run.sh, the signoff bench flow) |
| scripts/ | the sequencer's synthesis and SPICE generator; s2p.py (Touchstone files); datasheet_plots.py and datasheet_table.py (the datasheet's plots and tables); runs_table.py (the runs table below, from a run's folders) |
| requirements.txt | the pinned Python packages that make and .ci/run install |
| layout/draw_core.py | draws perwake_driver and perwake_ps from the kit's KLayout PCells (`make layout`: build/layout/*.gds, layout/*.png) |
| signoff/perwake.toml | the macro's sign-off configuration: every locked row and the project's own, the drawn core simulated from its C-only extraction, every RF bench in the package |
| quick/perwake_quick.toml | `make`'s one wake run at typical (not a sign-off) |
| sweeps/ | the IREF sweep (45 and 55 uA, `make iref`), the winding-capacitance sweep (0.7 and 1.3 of the model, `make coilcap`), the wire sweep (each pin's wires at half and twice their inductance, `make wires`) and the wake stress sweep (0 dBm wake-up and re-wake at every corner and sample, `make wakestress`), outside CI, records docs/iref.md, docs/coilcap.md, docs/wires.md, docs/wakestress.md; macro.toml, the cells, drawn core, simulator settings and RF benches that these, the crossings and quick/ include |
| signoff/perwake_driver.toml, signoff/perwake_ps.toml | each drawn cell's own configuration: DRC, LVS, and one row on the cell alone, extracted (the driver's loaded by the drawn power stage) |
| crossings/perwake_crossings.toml | the crossing corners, run outside CI by `make crossings` (record: docs/crossings.md, of commit 7c702c5, before the 8.2 pF input block, the package, the coils' pi models and the eight-level pa plan; not re-run since) |
| tests/faults/ | planted faults: fc_clamp_polarity.patch (circuit, the gain row), bias_vbp_replica_width.patch (circuit, the model's gain row), ps_cgate_cap_size.patch (circuit and layout together, the top bench's stress row), ps_cgate_via_missing.patch (layout, LVS), seq_settle_count.patch (logic) |
| docs/ | datasheet.md (the datasheet and its plots ds_*.png), failures.md (design failures), review.md (review table), crossings.md, iref.md, coilcap.md, wires.md and wakestress.md (the records of runs outside CI) |

The drawn core (layout/perwake_ps.png, layout/perwake_driver.png; `make layout` of this commit):

![perwake_ps](layout/perwake_ps.png)
![perwake_driver](layout/perwake_driver.png)

## Results

Each figure names its run and its source. "CI 094b9eb" is CI's `make` and `make check` (`.ci/run` on a
clean clone, empty HOME) of commit 094b9eb on 2026-12-24, whose `signoff run signoff/perwake.toml`
wrote this table's figures (build/signoff/perwake/spec/values.csv); the bench is the deck or command
that made the figure. Source "extracted core" means the whole macro with perwake_driver and perwake_ps
simulated from their drawn layouts' C-only extraction (the layout keys of signoff/perwake.toml), and
the bias generator, the fast-charge block, the level shifters, the decoupling cell, the sequencer's
kit cells and the wires between the cells and to the coils as schematics and estimates (signoff's own
table says "on the schematic" for these rows, since the macro's top is not drawn). "In the package":
benches/package.inc, VDD and VDDL each behind a 1 nH, 0.3 ohm bond wire, VDDPA and each of the three
ground pins behind two, the board's ground at node 0 (the pd bench keeps ideal supplies: its figure
is a DC current). Source "model" is perwake/model.py, fitted at that corner by the model bench to
block simulations of the two drawn cells (extracted, in the package). Worst, least and greatest are
over the row's corners (and the eight fixed-seed mismatch samples at each corner). The verdict was
SIGNOFF OPEN for the macro's configuration (every row met but the three stress rows, which stand in
signoff/pending) and SIGNOFF PASS for both drawn cells' configurations; the project's own open items
stand in signoff/pending too (below). Every balance figure here (the imbalance rows and the balance
figures below) reads each power-stage gate, GP and GN, against the board's ground, where the 50 ohm
source and load are referenced; VSSPA and VSS move at the carrier behind their bond wires, so read
gate-source (against VSSPA) the phase error at compression is over 8 deg at tt, slow_hot and
fast_hot, and read against the die's VSS the amplitude imbalance is over 1.0 dB at fast_cold and
fast_hot. The datasheet (docs/datasheet.md) gives the same run's figures corner by corner, with its
plots.

| Row | Figure (bench) | Limit | Worst, where | Least to greatest | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| function_tt | wake.gain_db | at least 12 dB | 16.657 dB, tt | 16.657 to 16.657 dB | met | CI 094b9eb, wake bench | extracted core, in the package |
| function | wake.gain_db | at least 12 dB | 13.764 dB, slow_hot | 13.764 to 18.888 dB | met | CI 094b9eb, wake bench | extracted core, in the package |
| gain | sp.s21_db | at least 12 dB | 14.357 dB, slow_hot | 14.357 to 19.878 dB | met | CI 094b9eb, sp bench | extracted core, in the package |
| op1db | pa.op1db_dbm | at least 6 dBm | 7.3298 dBm, slow_hot | 7.3298 to 9.2465 dBm | met | CI 094b9eb, pa bench | extracted core, in the package |
| imbalance_amp | pa.imb_amp_db | at most 1 dB | 0.3619 dB, fast_cold | 0.071806 to 0.3619 dB | met | CI 094b9eb, pa bench | extracted core, in the package |
| imbalance_phase | pa.imb_phase_deg | at most 8 deg | 4.4821 deg, slow_hot | 0.22497 to 4.4821 deg | met | CI 094b9eb, pa bench | extracted core, in the package |
| imbalance_amp_mismatch | pa.imb_amp_db | at most 1 dB | 0.40639 dB, fast_cold sample 6 | 0.030196 to 0.40639 dB | met | CI 094b9eb, pa bench | extracted core, in the package |
| imbalance_phase_mismatch | pa.imb_phase_deg | at most 8 deg | 4.7454 deg, slow_hot sample 3 | 0.031432 to 4.7454 deg | met | CI 094b9eb, pa bench | extracted core, in the package |
| rollett_k | sp.k_min | at least 1 | 4.0735, slow_cold | 4.0735 to 6.885 | met | CI 094b9eb, sp bench | extracted core, in the package |
| rollett_delta | sp.delta_max | at most 1 | 0.89005, fast_hot | 0.87167 to 0.89005 | met | CI 094b9eb, sp bench | extracted core, in the package |
| quiet | idle.out_dbm | at most -40 dBm | -209.71 dBm, fast_cold | -215.78 to -209.71 dBm | met | CI 094b9eb, idle bench | extracted core, in the package |
| wake_time | wake.t_wake_ns | at most 300 ns | 195.61 ns, slow_hot | 175.42 to 195.61 ns | met | CI 094b9eb, wake bench | extracted core, in the package |
| pd_current | pd.i_pd_ua | at most 2 uA | 1.0457 uA, fast_hot | 1.0457 to 1.0457 uA | met | CI 094b9eb, pd bench | extracted core, sequencer as kit cells |
| dc_power | idle.p_dc_mw | at most 70 mW | 60.456 mW, tt | 60.456 to 60.456 mW | met | CI 094b9eb, idle bench | extracted core, in the package |
| model_agree | model.op1db_err_db | at most 1 dB | 0.32037 dB, slow_cold | 0.080412 to 0.32037 dB | met | CI 094b9eb, model bench | model against the extracted RF chain, in the package |
| logic_bench | logic.failures | at most 0 | 0, no corners | 0 to 0 | met | CI 094b9eb, logic bench | RTL and synthesised netlist (Icarus) |
| logic_reset | logic.reset_unknowns | at most 0 | 0, no corners | 0 to 0 | met | CI 094b9eb, logic bench | RTL and synthesised netlist (Icarus) |
| flow_violations | flow.violations | at most 0 | 0, no corners | 0 to 0 | met | CI 094b9eb, flow bench | stock OpenROAD flow |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 18.623 ns, no corners | 18.623 to 18.623 ns | met | CI 094b9eb, flow bench | stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1168 ns, no corners | 0.1168 to 0.1168 ns | met | CI 094b9eb, flow bench | stock OpenROAD flow |
| s11 (stretch) | sp.s11_max_db | at most -10 dB | -7.7168 dB, fast_cold | -9.2948 to -7.7168 dB | missed (stretch) | CI 094b9eb, sp bench | extracted core, in the package |
| pae (stretch) | pa.pae_pct | at least 8 % | 9.0339 %, slow_hot | 9.0339 to 14.315 % | met (stretch) | CI 094b9eb, pa bench | extracted core, in the package |
| wake_shifters_vdd_high | wake.t_wake_ns | at most 300 ns | 184.4 ns, slow_cold vdd=3.6 | 184.4 to 184.4 ns | met | CI 094b9eb, wake bench | extracted core, in the package |
| vbp_after_out_en | wake.t_vbp_ns | at most 190 ns | 176.04 ns, fast_hot | 163.76 to 176.04 ns | met | CI 094b9eb, wake bench | extracted core, in the package |
| rewake | wake.t_wake_ns | at most 300 ns | 182.81 ns, tt wake_rewake=1 | 182.81 to 182.81 ns | met | CI 094b9eb, wake bench | extracted core, in the package |
| model_gain | model.gain_model_db | at least 12 dB | 14.365 dB, slow_hot | 14.365 to 19.872 dB | met | CI 094b9eb, model bench | model, fitted to the extracted cells, in the package |
| model_op1db | model.op1db_model_dbm | at least 6 dBm | 7.543 dBm, slow_hot | 7.543 to 9.7175 dBm | met | CI 094b9eb, model bench | model, fitted to the extracted cells, in the package |
| driver_loop_pm | loop.pm_deg | at least 45 deg | 119.52 deg, fast_hot | 119.52 to 124.83 deg | met | CI 094b9eb, loop bench | extracted driver and core, in the package |
| driver_loop_gm | loop.gm_db | at least 6 dB | 6.6233 dB, fast_cold | 6.6233 to 8.063 dB | met | CI 094b9eb, loop bench | extracted driver and core, in the package |
| rollett_k_ground_doubled | sp.k_min | at least 1 | 2.0045, fast_cold pkg_gscale=2 | 2.0045 to 2.0045 | met | CI 094b9eb, sp bench | extracted core, in the package |
| rollett_k_all_doubled | sp.k_min | at least 1 | 1.4533, fast_cold pkg_gscale=2 pkg_sscale=2 | 1.4533 to 1.4533 | met | CI 094b9eb, sp bench | extracted core, in the package |
| stress_levels | pa.vstress_top_v | at most 3.6 V | 4.1789 V, fast_cold sample 6 | 3.0467 to 4.1789 V | missed, in signoff/pending | CI 094b9eb, pa bench | extracted core, in the package |
| stress_power_down | wake.vstress_pd_v | at most 3.6 V | 3.6735 V, fast_hot | 3.0085 to 3.6735 V | missed, in signoff/pending | CI 094b9eb, wake bench | extracted core, in the package |
| stress_edges | wake.vstress_max_v | at most 3.6 V | 4.4054 V, fast_cold wake_lvl=0 wake_rewake=1 | 4.4054 to 4.4054 V | missed, in signoff/pending | CI 094b9eb, wake bench | extracted core, in the package |
| stress_top_tt | top.vstress_max_v | at most 3.6 V | 3.3493 V, tt | 3.3493 to 3.3493 V | met | CI 094b9eb, top bench | extracted core, in the package |
| gain_iref_low | sp.s21_db | at least 12 dB | 13.646 dB, slow_hot iref_scale=0.9 | 13.646 to 13.646 dB | met | CI 094b9eb, sp bench | extracted core, in the package |
| imbalance_amp_iref | pa.imb_amp_db | at most 1 dB | 0.38254 dB, fast_cold iref_scale=0.9 | 0.38254 to 0.38254 dB | met | CI 094b9eb, pa bench | extracted core, in the package |
| wake_time_iref_low | wake.t_wake_ns | at most 300 ns | 195.83 ns, slow_hot iref_scale=0.9 | 195.83 to 195.83 ns | met | CI 094b9eb, wake bench | extracted core, in the package |

The rows from wake_shifters_vdd_high on are the project's own (design review R11; second review,
case 1; the re-wake; the model's gain and compression against the specification's limits; the
driver's loop, design review R10; K with every ground wire's inductance doubled, design review P3,
and with every wire doubled, supplies included, design review S1; the stress rows: no hv device over
3.6 V between any two of its terminals over the pa bench's levels up to 0 dBm, in power-down, and on
the EN and OUT_EN edges at full drive (one wake run at fast_cold, 0 dBm, with a re-wake; design review
V5), and the top bench's short run at tt that the planted swing-sharing fault is aimed at; gain,
amplitude imbalance and wake time at the worst end of IREF's 50 uA +-10%, design review P5, at the
corners where the recorded sweep "Perwake IREF sweep" found each worst). The three stress rows not
met stand in signoff/pending with their best figures and three recorded attempts each (Perwake design
failures, notes 34, 41, 43, 47); the wake stress sweep (docs/wakestress.md) reads the edges and
power-down at 0 dBm at every corner and sample.

The planted faults were caught in the same run (signoff's faults check, 4 of 4):
- circuit, tests/faults/fc_clamp_polarity.patch (the CLAMP inverter fed from the wrong side of its
  level shifter): by the gain row, S21 -37.2 to -36.9 dB over the five corners;
- circuit, tests/faults/bias_vbp_replica_width.patch (the VBP replica written ten times too wide):
  by the model's gain row, model_gain 3.13 to 9.78 dB over the five corners;
- circuit and layout together, tests/faults/ps_cgate_cap_size.patch (the cascode gate caps four times
  too large, in the schematic and the layout script, so LVS matches): by stress_top_tt, 4.125 V
  against 3.349 V clean;
- logic, tests/faults/seq_settle_count.patch (ON's counter loaded one too high, READY a clock late):
  by logic_bench, 2465 failed checks.

The drawn cells' own configurations, same run (CI 094b9eb), each cell extracted (C only) with its
next stage as load (the driver's is the drawn power stage, extracted); ideal supplies (a cell bench
judges the cell; the macro's rows judge it in its package); both SIGNOFF PASS (KLayout DRC 0 errors,
LVS match):

| Configuration | Row | Limit | Worst, where | Least to greatest | Status |
|---|---|---|---|---|---|
| perwake_driver | driver_phase (driver_cell bench, loaded by the drawn power stage): phase error at GP, GN | at most 8 deg | 7.589 deg, fast_cold | 1.177 to 7.589 deg | met |
| perwake_ps | ps_gain (ps_cell bench): gate-to-RFOUT voltage gain | at least 3 dB | 3.238 dB, slow_hot | 3.238 to 6.910 dB | met |

The planted layout fault (tests/faults/ps_cgate_via_missing.patch: the via stack from a cascode gate
bar to its cap and resistor left out of layout/draw_core.py) was caught by lvs in the same run (the
gate nets cgp and cgn unmatched).

Budget figures of the plan, printed by the benches and held by no row (CI 094b9eb, extracted core in
the package; the corners' figures, with the mismatch samples' worst where they are worse):

| Figure (bench) | Budget | Least to greatest, where | State |
|---|---|---|---|
| S21 at tt (sp.s21_db) | 18 dB typical (the plan) | 17.22 dB | under the plan's typical figure; the gain row met |
| S21 at slow_hot (sp.s21_db) | at least 14.3 dB (W4) | 14.36 dB | met |
| least S21 across 2.40 to 2.48 GHz (sp.s21_min_band_db) | (W4, printed) | 13.60 dB (slow_hot) to 19.15 dB (fast_cold); S21 peaks at 2.31 to 2.36 GHz, below the band | printed |
| function at slow_hot (wake.gain_db) | at least 13.5 dB (W4) | 13.76 dB | met |
| oP1dB at slow_hot (pa.op1db_dbm) | at least 7.5 dBm (W4) | 7.33 dBm; samples down to 7.13 dBm | not met, in signoff/pending (note 44) |
| K and \|Delta\| in the package (sp.k_min, sp.delta_max) | K at least 1.2, \|Delta\| at most 0.9 | K 4.07 (slow_cold) to 6.89; \|Delta\| 0.872 to 0.890 (fast_hot) | met |
| K with the ground wires doubled, and with every wire doubled (sp.k_min) | at least 1 | 2.00 and 1.45 (fast_cold; K's least at 2.32 GHz at 1x) | met (rows rollett_k_ground_doubled, rollett_k_all_doubled); every pin's wires at half and twice in docs/wires.md |
| model agreement on oP1dB (model.op1db_err_db) | 0.5 dB (the plan) | 0.08 (fast_cold) to 0.32 dB (slow_cold) | met |
| worst amplitude imbalance over the levels up to compression (pa.imb_amp_worst_db) | 0.8 dB worst sample (the plan) | 0.10 (slow_cold) to 0.41 dB (fast_cold); samples up to 0.46 dB | met |
| balance over every level up to 0 dBm (pa.imb_amp_all_db, pa.imb_phase_all_deg) | 1.0 dB, 8 deg (the next issue's) | 0.16 to 0.53 dB (fast_cold), samples up to 0.64 dB; 4.08 to 6.66 deg (slow_hot), samples up to 6.91 deg | met on this run |
| driver PMOS gate-drain margin at compression (pa.pmos_vdg_margin_v) | positive (R6, W1) | -0.47 V (fast_hot) to -0.01 V (slow_cold); samples down to -0.50 V; over every level down to -1.24 V | not met, in signoff/pending |
| greatest hv device voltage up to 0 dBm (pa.vstress_top_v) | at most 3.6 V (own row stress_levels) | 3.05 V (slow_hot) to 4.18 V (fast_cold sample 6) | not met, in signoff/pending |
| cascode gate's mean settled (wake.t_vcas_ns) | by the wake budget | 187.7 to 206.9 ns (the gate sits at VDD in every state; its period mean moves when the drive starts, and is within 1% of its final level by these times) | printed |
| READY after EN (wake.t_ready_ns) | 230 ns (the plan) | 198.5 ns at every corner | met |
| DC power, no input (idle.p_dc_mw) | 41 mW typical (the plan; 70 mW the limit at tt) | 60.5 mW at tt; 50.6 (slow_cold) to 69.5 mW (fast_hot) | over the plan's budget; the limit met; in signoff/pending |

Each pa run and the wake runs also print the greatest Vds, Vgs and Vgd of each device group (driver
NMOS and PMOS, the common-source pair, the cascodes, the gate clamps, the CLAMP inverter across the
supply), read between the device's own terminals (the power stage's sources at VSSPA); the datasheet
gives them with the kit's ratings. The pa plan's 45 ns steps read oP1dB about 0.1 dB below longer
steps at tt (the bias lines' tail; benches/pa_plan.inc, Perwake design failures, note 26).

Every operating point of the run converged in ngspice's DC analysis with rshunt in the options (no
run fell back to the transient operating point; of the 70 deck runs 63 needed gmin stepping and one,
pd at fast_hot, source stepping after gmin stepping failed; of the model bench's 20 runs, 4 gmin
stepping); the rshunt aid is itself open in signoff/pending (Perwake design failures, note 18).

## Commands

    make          # installs the pinned Python packages, builds the sequencer (Icarus, yosys, its SPICE),
                  # draws the core, then one wake-up of the whole macro at typical in its package
    make check    # the same packages, builds everything, runs the tests, signs off signoff/*.toml,
                  # prints signoff/pending
    make layout   # draws the core's two cells (KLayout, the kit's PCells)
    make s2p      # Touchstone files of the extracted core in the package, one a corner, into build/s2p/
    make datasheet RUN="CI 1a2b3c4"   # the datasheet's plots and table from the last make check
    make iref     # IREF at 45 and 55 uA, sp, pa and wake at the five corners, outside CI (20 minutes on 8 cores)
    make coilcap  # the coils' winding capacitance at 0.7 and 1.3 of the model, pa, outside CI (6.5 minutes)
    make wires    # each pin's bond wires at half and twice their inductance, sp, outside CI (a minute)
    make wakestress  # wake-up and re-wake at 0 dBm, every corner and sample, outside CI (about an hour on 8 cores)
    make crossings  # the crossing corners, outside CI (about 13 minutes on 8 cores)

CI runs `make` and then `make check` (`.ci/run`, which installs what it uses first).

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice 45, Icarus Verilog,
Yosys, KLayout, OpenROAD with the kit's stock flow under `$FLOW_HOME`, Python 3 with the packages
pinned in requirements.txt (numpy, scipy, pytest, matplotlib; `make deps` installs them), and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. While a row of signoff's own stands in signoff/pending the verdict is
`SIGNOFF OPEN`. In CI 094b9eb the macro's configuration gave SIGNOFF OPEN (the three stress rows
stand in signoff/pending) and both drawn cells' SIGNOFF PASS; signoff/pending also holds the
project's own open items (budgets of the plan, CI's minutes, the stretch S11 and the operating
point's convergence aid), which signoff does not judge and which `make check` prints.

## Runs and minutes

Minutes per run measured in the same CI run (CI 094b9eb), from each run folder's file times by
scripts/runs_table.py (a command bench's folder with everything under it; symbolic links not
followed); runs side by side on 8 cores, one ngspice thread each, so a run's minutes include its
share of the machine. The whole CI run (`.ci/run` from the package installs to signoff/pending) took
46.0 minutes (2761 s) of wall time: `make`'s one wake run 5.2 minutes, then `signoff run
signoff/perwake.toml` 2091 s for the rows and 317 s for the four planted faults, with the two drawn
cells' configurations beside it (make runs the three side by side). The run folders sum to 252.6
minutes of simulation. That is over the plan's budget of 35 minutes on 8 cores and 180 core-minutes
(design review S5; on 2 cores about 130 minutes, an estimate not run, over CI's 120): the rated-length
power stage is drawn as one instance a finger (159 hv NMOS), which made each pa run about 3.3 minutes
(2.4 before) and each wake run 5 to 9 minutes; the new rows ride on existing runs but for one wake run
at 0 dBm with a re-wake (9.3 minutes) and the top bench's short run (0.8 minutes). It stands in
signoff/pending (budget:ci_minutes); fewer, wider fingers are the fix not yet made.

| configuration | bench | corner | runs | minutes per run (longest) | core-minutes |
|---|---|---|---|---|---|
| perwake | flow | tt | 1 | 1.65 | 1.6 |
| perwake | idle | fast_cold | 1 | 2.28 | 2.3 |
| perwake | idle | fast_hot | 1 | 2.21 | 2.2 |
| perwake | idle | slow_cold | 1 | 2.35 | 2.3 |
| perwake | idle | slow_hot | 1 | 2.10 | 2.1 |
| perwake | idle | tt | 1 | 2.30 | 2.3 |
| perwake | logic | tt | 1 | 0.02 | 0.0 |
| perwake | loop | fast_cold | 1 | 0.09 | 0.1 |
| perwake | loop | fast_hot | 1 | 0.07 | 0.1 |
| perwake | loop | slow_cold | 1 | 0.06 | 0.1 |
| perwake | loop | slow_hot | 1 | 0.04 | 0.0 |
| perwake | loop | tt | 1 | 0.06 | 0.1 |
| perwake | model | fast_cold | 1 | 1.68 | 1.7 |
| perwake | model | fast_hot | 1 | 1.60 | 1.6 |
| perwake | model | slow_cold | 1 | 1.82 | 1.8 |
| perwake | model | slow_hot | 1 | 1.76 | 1.8 |
| perwake | model | tt | 1 | 1.69 | 1.7 |
| perwake | pa | fast_cold | 1 | 3.34 | 3.3 |
| perwake | pa | fast_cold (mismatch samples) | 8 | 3.19 | 24.8 |
| perwake | pa | fast_cold_iref_scale_0.9 | 1 | 3.18 | 3.2 |
| perwake | pa | fast_hot | 1 | 3.31 | 3.3 |
| perwake | pa | fast_hot (mismatch samples) | 8 | 3.27 | 24.9 |
| perwake | pa | slow_cold | 1 | 3.33 | 3.3 |
| perwake | pa | slow_cold (mismatch samples) | 8 | 3.79 | 29.2 |
| perwake | pa | slow_hot | 1 | 3.11 | 3.1 |
| perwake | pa | slow_hot (mismatch samples) | 8 | 3.54 | 25.9 |
| perwake | pa | tt | 1 | 3.26 | 3.3 |
| perwake | pa | tt (mismatch samples) | 8 | 3.83 | 29.4 |
| perwake | pd | fast_hot | 1 | 4.11 | 4.1 |
| perwake | sp | fast_cold | 1 | 0.09 | 0.1 |
| perwake | sp | fast_cold_pkg_gscale_2 | 1 | 0.07 | 0.1 |
| perwake | sp | fast_cold_pkg_gscale_2_pkg_sscale_2 | 1 | 0.06 | 0.1 |
| perwake | sp | fast_hot | 1 | 0.07 | 0.1 |
| perwake | sp | slow_cold | 1 | 0.10 | 0.1 |
| perwake | sp | slow_hot | 1 | 0.11 | 0.1 |
| perwake | sp | slow_hot_iref_scale_0.9 | 1 | 0.03 | 0.0 |
| perwake | sp | tt | 1 | 0.10 | 0.1 |
| perwake | top | tt | 1 | 0.79 | 0.8 |
| perwake | wake | fast_cold | 1 | 6.79 | 6.8 |
| perwake | wake | fast_cold_wake_lvl_0_wake_rewake_1 | 1 | 9.30 | 9.3 |
| perwake | wake | fast_hot | 1 | 5.15 | 5.1 |
| perwake | wake | slow_cold | 1 | 5.92 | 5.9 |
| perwake | wake | slow_cold_vdd_3.6 | 1 | 5.91 | 5.9 |
| perwake | wake | slow_hot | 1 | 5.13 | 5.1 |
| perwake | wake | slow_hot_iref_scale_0.9 | 1 | 5.66 | 5.7 |
| perwake | wake | tt | 1 | 5.70 | 5.7 |
| perwake | wake | tt_wake_rewake_1 | 1 | 6.18 | 6.2 |
| perwake fault cgate_cap_size | top | tt | 1 | 0.97 | 1.0 |
| perwake fault clamp_polarity | sp | fast_cold | 1 | 0.08 | 0.1 |
| perwake fault clamp_polarity | sp | fast_hot | 1 | 0.05 | 0.1 |
| perwake fault clamp_polarity | sp | slow_cold | 1 | 0.07 | 0.1 |
| perwake fault clamp_polarity | sp | slow_hot | 1 | 0.06 | 0.1 |
| perwake fault clamp_polarity | sp | tt | 1 | 0.05 | 0.0 |
| perwake fault seq_settle_count | logic | tt | 1 | 0.04 | 0.0 |
| perwake fault vbp_replica_width | model | fast_cold | 1 | 1.76 | 1.8 |
| perwake fault vbp_replica_width | model | fast_hot | 1 | 1.64 | 1.6 |
| perwake fault vbp_replica_width | model | slow_cold | 1 | 1.86 | 1.9 |
| perwake fault vbp_replica_width | model | slow_hot | 1 | 1.71 | 1.7 |
| perwake fault vbp_replica_width | model | tt | 1 | 1.89 | 1.9 |
| perwake_driver | driver_cell | fast_cold | 1 | 0.06 | 0.1 |
| perwake_driver | driver_cell | fast_hot | 1 | 0.06 | 0.1 |
| perwake_driver | driver_cell | slow_cold | 1 | 0.06 | 0.1 |
| perwake_driver | driver_cell | slow_hot | 1 | 0.03 | 0.0 |
| perwake_driver | driver_cell | tt | 1 | 0.06 | 0.1 |
| perwake_ps | ps_cell | fast_cold | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | fast_hot | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | slow_cold | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | slow_hot | 1 | 0.02 | 0.0 |
| perwake_ps | ps_cell | tt | 1 | 0.02 | 0.0 |
| quick (make) | wake | tt | 1 | 5.23 | 5.2 |
| all | | | 105 | | 252.6 |

## Assumptions and limits of the models
- The coils are the project's own physical pi models (the kit has no inductor model, and no EM solver
  is on this machine): each winding's L from the current-sheet expression of a spiral that the kit's
  PCell would draw, its winding, oxide and substrate capacitances from plate areas (no fringing), and
  a series R sized so that Q at 2.44 GHz is the specification's 12 and 10. By the file's own estimate
  the drawn metal would give Q of about 9 (tank) and 8.7 (primary). The transformer is a stacked
  pair the project would draw itself; its coupling of 0.75 is the specification's assumption. The
  winding capacitance's uncertainty is swept at 0.7 and 1.3 (docs/coilcap.md).
- The package is a model of the project's (benches/package.inc): 1 nH and 0.3 ohm a bond wire, no
  mutual inductance between wires, no wire on the RF or logic pins.
- The driver and the power stage are drawn and simulated from their C-only extraction (no wire
  resistance); the wires between the cells and to the coils are estimates (the kit's cparasitic in
  ip/perwake_rf.sp). The bias generator, the fast-charge block, the level shifters, the decoupling
  cell and the sequencer are schematics.
- The operating points need a simulator aid: rshunt (1 Tohm from every node to ground) in the
  sign-off configuration; without it some cold mismatch samples of the pa bench settle on a false
  operating point (Perwake design failures, note 18). Listed in signoff/pending. With it, the kit's
  rppd model still prints "voltage is greater than specified by vmax" debug warnings during the
  operating-point iterations of 27 of CI 094b9eb's 70 deck runs (the kit's rppd resistors);
  every one of those runs then converged in DC.
- ngspice's devices are silent in transient: the idle bench kicks the input with a real edge to show a
  slowly growing oscillation instead of waiting for noise.

# Perwake review table

Each finding of the design review (Perwake design review: the plan, R1 to R12; the corners and layout
plan, L1 to L5; the first landing, W1 to W5, M1 and M2; the extracted core, P1 to P5 and D1 to D4;
the plan beyond the specification, Q1 to Q5; the macro in its package, S1 to S5; the plan's
revision for step 5, V1 to V5) and each case of the second review (cases 1 and 2), with
the test or run that answers it now, or the part of later work that will. Unless a row says
otherwise, figures are from the CI run that the README's results name (CI 094b9eb: `.ci/run` on a
clean clone of commit 094b9eb), with the driver and the power stage simulated as extracted layouts,
the other blocks as schematics, and every RF bench in the package (benches/package.inc).

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | The balun's balance is a tuning condition set by node A alone; the MIM corner detunes it | Driver sized for low loaded Q with rppd shunts (ip/perwake_driver.sp header); pa rows imbalance_amp, imbalance_phase at every corner (cap wcs at slow_*, bcs at fast_*) | met at every corner without mismatch: worst 0.36 dB (fast_cold), 4.48 deg (slow_hot) |
| R2 | rppd degeneration alone trades temperature drift for the res corner | gm_p set by rppd source degeneration R_s, node shunts R_A (node A) and R_B (node B) of the same rppd width; imbalance rows at both temperature ends and both res corners, and the mismatch rows | both mismatch rows met: amplitude worst 0.41 dB (fast_cold sample 6), phase worst 4.75 deg (slow_hot sample 3) |
| R3 | VCAS was never fast-charged; the output was gated at a slow node | The cascode gates sit at VDD through their own 10 kohm in every state, so no VCAS line is left to charge (issue 16; before it VCAS had its fast-charge copy in CHARGE); OUT_EN releases the gate clamp in ip/perwake_ps.sp; READY after N_SETTLE clocks; wake bench prints t_wake_ns, t_ready_ns, t_vbd_ns, t_vbp_ns, t_vcas_ns | wake_time met at every corner, worst 195.6 ns (slow_hot); the cascode gate's mean within 1% of its final level 187.7 to 206.9 ns after EN (wake.t_vcas_ns, printed) |
| R4 | Fast charge had no current to charge with | During FC_EN a replica copy at the same current density drives each line; the charge budget is written in ip/perwake_fastcharge.sp (VBD's re-derived for the 8.2 pF input block: 0.97 mA needed, 1.5 mA given); gate clamps absorb the driver's turn-on step; wake bench at slow_cold | wake at slow_cold: wakes in 188.9 ns, function 18.0 dB; the charge budgets are written for slow_cold, VBP's with 2x margin (V1) |
| R5 | The synchroniser needs 60 ns, not 40 ns | EN rises 2 ns after a clock edge in the wake bench (benches/wake_plan.inc); CHARGE appeared 58.6 ns after EN in a scratch run of ip/perwake.sp with a stub analog top | answered by the wake bench |
| R6 | The diode-connected PMOS leaves saturation at compression | pa prints pmos_vdg_margin_v at the compression level | open: -0.01 to -0.47 V over the corners, down to -0.50 V in the samples (Perwake design failures, notes 3 and 12); listed in signoff/pending |
| R7 | The oP1dB budget left out the transformer loss | coil_xfmr models Q 10 and k 0.75 on both windings; pa op1db_dbm is read at RFOUT into 50 ohm | op1db met at every corner, worst 7.33 dBm (slow_hot) |
| R8 | The worst-corner gain derating was optimistic | sp gain row and wake function rows at every corner | gain met at every corner, worst 14.36 dB (slow_hot); function worst 13.76 dB (slow_hot) |
| R9 | The power-down figure hid the clocked sequencer | Clock gated by sg13g2_lgcp_1 (rtl/perwake_seq.sv); pd bench simulates the synthesised sequencer as kit cells at transistor level (ip/perwake_gl.sp) at fast_hot | pd_current met: 1.05 uA at fast_hot; 0.74 uA of it is the sequencer's clock gate in the run of Perwake design failures, note 7 |
| R10 | Stability benches could not see a slowly growing oscillation | The driver's own loop shown directly: the loop bench (perwake/loop.py) breaks it at the PMOS gate of the extracted driver (all 20 fingers' gates moved to a probe), Middlebrook's double injection, checked against an ngspice loop of known gain (tests/test_loop.py); own rows driver_loop_pm and driver_loop_gm at every corner, fast_cold with res bcs among them. The idle bench feeds VDD through a 1 nH, 0.3 ohm bond wire and kicks the terminated input with a 100 ps edge (quiet row); K and \|Delta\| rows | met at every corner in the package (CI 094b9eb, loop bench): phase margin 119.5 to 124.8 deg (unity crossing 0.10 to 0.16 GHz), gain margin 6.62 (fast_cold) to 8.06 dB (slow_hot); quiet at most -209.7 dBm; K at least 4.07, \|Delta\| at most 0.890 |
| R11 | The level shifter was never tested at its hardest pairing | Own row wake_shifters_vdd_high: wake bench at slow_cold with vdd 3.6 V (VDDL 1.08 V) | met: 184.4 ns |
| R12 | The CI budget was not added up | Runs x minutes table in the README from CI's run folders; planted faults aimed at short runs (gain: sp; model_gain: under two minutes a corner; logic_bench: seconds; stress_top_tt: the top bench's 85 ns run at tt); the pa plan at six levels (Perwake design failures, note 22); the three configurations side by side | README runs table: 105 runs, 252.6 minutes of simulation, 46.0 minutes of wall time on 8 cores, over the plan's budget (S5, Q5 below) |
| case 1 | The clamped gates drain VBP, and no fast charge is left to restore it | Fixed in the circuit and the logic: ip/perwake_ps.sp opens the gate-bias resistors from VBP while CLAMP (switch Msw and a local inverter); rtl/perwake_seq.sv keeps fc_en high in ON until READY, so VBP's fast-charge copy recharges the DC blocks. Own row vbp_after_out_en (wake bench, every corner since W3). A block run of the fast-charge block with FC_EN low when OUT_EN rose showed the case: VBP fell from 1.03 V to 0.66 V and took about 550 ns to return within 1% | met at every corner: worst 176.0 ns (fast_hot; limit 190 ns); at 45 and 55 uA of IREF 163.7 to 176.3 ns at every corner (make iref of 4962a51; note 31 closed by note 40) |
| case 2 | Wires between drawn cells and to the coils have no capacitance after layout | Estimated wire loads on GP, GN, LA, LB, DP, DN stand in ip/perwake_rf.sp, outside both cells, so they stay when the cells are extracted; the imbalance rows run with them | the rows now run on the extracted cells with these estimates between them |
| re-wake (issue 8, item 9) | After READY, EN low for 100 ns and high again: the macro must wake within 300 ns | Own row rewake: the wake bench at tt with wake_rewake = 1 (EN falls at 242 ns, 22 ns after READY, rises at 342 ns; the figures are read from EN's last rising edge, perwake/wake.py, with synthetic re-wake cases in tests/test_wake.py) | met (CI 094b9eb, wake bench at tt): 182.8 ns after the second edge (the first wake: 182.8 ns) |
| model (issue 8, items 1 to 4) | The model agrees with the transistors on the compression point at every corner | perwake/model.py and the model bench (row model_agree against the RF chain with the bias held); own rows model_gain and model_op1db; planted fault vbp_replica_width (the VBP replica ten times too wide) | model_agree met: 0.08 (fast_cold) to 0.32 dB (slow_cold) (aim 0.5 dB); the fault caught by model_gain (3.13 to 9.78 dB); the power-stage fixture's top level raised after CI of 5d3703e lost the fast_cold figures (Perwake design failures, note 45) |
| logic and flow (issue 8, items 5 to 8) | The sequencer's bench, its reset test and its flow | benches/logic.sh (29871 checks around a reference model, four parameter sets; reset test on the synthesised netlist with the kit's cell models); flow/run.sh (the kit's stock OpenROAD flow, fill, the kit's KLayout deck with its density rules, timing at slow and fast with a 5% derate); planted fault seq_settle_count | logic_bench 0 failures, logic_reset 0 unknowns; flow: 0 violations, setup slack 18.62 ns, hold slack 0.117 ns; the fault caught (2465 failed checks) |
| L1 | Extraction detunes node A; the estimates sat on the wrong nodes | Estimates moved to the bottom-plate nets (Perwake design failures, note 10); the tank re-fitted on the extracted core (R_A, coil; Perwake design failures, note 17); every locked row runs on the extracted core (layout keys in signoff/perwake.toml) | imbalance rows on the extracted core: imbalance_amp met, worst 0.36 dB (fast_cold); imbalance_phase met, worst 4.48 deg (slow_hot); the tank re-fitted to the rated-length extraction (note 38) |
| L2 | The drawn cells had no locked limits | signoff/perwake_driver.toml and perwake_ps.toml include the locked copies; `signoff lock` in the project | both configurations SIGNOFF PASS in CI 094b9eb; driver_phase worst 7.59 deg (fast_cold; the driver loaded by the drawn power stage; limit 8), ps_gain worst 3.24 dB (slow_hot; limit 3) |
| L3 | The 9.6 pF decoupling cannot be one MIM | XCvbd split into two 56.6u MIMs; every device drawn from its PCell | drc of perwake_driver: 0 errors |
| L4 | The crossings never measured the balance | make crossings (crossings/perwake_crossings.toml): pa at nominal, sp and wake at four crossing corners | recorded in Perwake crossings |
| L5 | Re-trimming resistors only re-centres the balance | Driver re-built for tracking: shunt on node A alone (AC-coupled R_A, sensitivity factor about 1.1 against 1.7), R_s and R_A rppd of one width with 1.9 to 2.6 squares; a grid of 18 cuts and heavier degeneration tried (Perwake design failures, note 11) | imbalance_amp_mismatch: met at every corner and sample, worst 0.41 dB (fast_cold sample 6); phase with mismatch worst 4.75 deg (slow_hot sample 3) |
| W1 | The driver PMOS leaves saturation before compression | pa prints pmos_vdg_margin_v; three recorded attempts (Perwake design failures, note 12) | open, in signoff/pending: -0.47 V (fast_hot) to -0.01 V (slow_cold), samples down to -0.50 V |
| W2 | Balance checked at the compression level only | pa prints imb_amp_worst_db and imb_phase_worst_deg, the worst over every level up to compression (perwake/pa.py, tests) | worst over the levels up to compression: amplitude 0.41 dB over the corners (fast_cold), 0.46 dB over the samples, within the plan's 0.8 dB; every level up to 0 dBm: P1 below |
| W3 | VBP recovers slowly after OUT_EN, only tt checked | VBP's fast-charge copy 20x with line-switch dummies, every floating node given a level (ip/perwake_fastcharge.sp); the own row vbp_after_out_en runs at every corner | vbp_after_out_en met at every corner: 163.8 to 176.0 ns (worst fast_hot; limit 190 ns) |
| W4 | Little margin for extraction and the band | Budgets on the schematic first (scratch runs: S21 15.4 dB, function 14.8 dB, oP1dB 8.8 dBm at slow_hot), then on the extracted core; sp prints s21_min_band_db and s21_peak_ghz | on the extracted core in the package at slow_hot: S21 14.36 dB (budget 14.3), function 13.76 dB (13.5), oP1dB 7.33 dBm (7.5: not met, in signoff/pending, note 44); least S21 across 2.40 to 2.48 GHz 13.60 dB (slow_hot; S21 peaks at 2.31 to 2.36 GHz) |
| W5 | Cascode stress | pa prints stress per device group; VCAS raised (Rb 32u); three recorded attempts (Perwake design failures, note 13) | replaced by the stress rows (P2, S2 below): the plan's stress budgets left signoff/pending for the own rows stress_levels, stress_power_down, stress_edges, stress_top_tt |
| M1 | The wake measurement accepted a drifting envelope | Drift across the settled window bounded at a quarter of the tolerance (perwake/wake.py); test with the review's synthetic case, which failed before the fix | tests pass in CI 094b9eb (512 tests) |
| M2 | NaN handling | perwake.tone.check_finite in every path that reads samples; tests for NaN in time, samples and window means | tests pass in CI 094b9eb (512 tests) |
| item 6 | The operating point needed rshunt | Every node that floated between fast-charge pulses given a DC level (PF keeper, trickle copies, pull-downs; ip/perwake_fastcharge.sp); CI of a53300e without rshunt; the KLU solver and pivtol tried (Perwake design failures, note 18) | open, in signoff/pending: rshunt stays; with rshunt, every run of CI 094b9eb converged in DC (no transient fallback; 63 of 70 deck runs needed gmin stepping, one source stepping) |
| P1 | The balance holds only at the compression level; it drifts with level as the PMOS leaves saturation | The eight-level pa plan to 0 dBm (D3) prints imb_amp_all_db, imb_phase_all_deg and pmos_vdg_margin_all_v over every level (perwake/pa.py, tests); the fix is the next issue's ("At full drive") | within the next issue's budgets on this run: 0.16 to 0.53 dB (fast_cold) over every level, samples up to 0.64 dB; 6.91 deg at most; the driver PMOS still leaves saturation (W1); the next issue's work |
| P2 | The cascodes are over-stressed, their gate-drain above the kit's rating | The swing shared (ip/perwake_ps.sp): each cascode gate at VDD through 10 kohm with its own 0.30 pF to VSSPA, so it follows a fraction of its drain; cascodes 400u/0.6u; a study of the gate's level (VDD - 0.7, - 0.3, - 0.1 V, VDD; Perwake design failures, note 33); the pa bench's stress over every level at every corner and sample (own row stress_levels), the top bench at tt (own row stress_top_tt, with the planted fault cgate_cap_size) | open, in signoff/pending: stress_levels 4.18 V (fast_cold sample 6; the cascodes' drain-source; 16 of 40 runs over), three recorded attempts (Perwake design failures, notes 33, 34); stress_top_tt met (3.35 V), its fault caught (4.13 V); the common-source pair's gate-drain 3.40 V at fast_cold, over the kit's 3.3 V gate rating (the datasheet) |
| P3 | One VSS for everything, no decoupling, VSS at the ideal node 0 | Grounds split into VSS, VSSPA, RFGND (ip/perwake_ps.sp redrawn: only VSS taps the substrate; ip/perwake_rf.sp, perwake.sp, perwake_gl.sp); benches/package.inc in every RF bench (sp, pa, wake, idle, the model's fixtures and chain, the loop probe); perwake_decap: VDDPA-VSSPA (VDD-VSSPA before the power stage's own pin, S1) and VDD-VSS, each with an R-C damper (Perwake design failures, note 27), VDDL damped (note 32); own row rollett_k_ground_doubled | K 4.07 to 6.89 and \|Delta\| at most 0.890 in the package; K 2.00 with every ground wire doubled and 1.45 with every wire doubled (fast_cold); quiet at most -209.7 dBm; loop margins 119.5 deg, 6.62 dB at worst |
| P4 | The balance is tuned with a coil that has no capacitance | ip/coils.lib: physical pi models from the kit's PCell spiral geometry (current-sheet L, plate capacitances, oxide and substrate branches, Q 12 and 10 at the carrier), benches/coils.sp and tests/test_coils.py; the tank re-fitted to them (5 rings, 328 um at 4 um space, R_A 8.3u, the transformer's tuning caps; note 29); `make coilcap` at 0.7 and 1.3 of the winding capacitance (docs/coilcap.md) | locked balance rows met (above); the sweep on 4962a51 at the five corners: at most 0.69 dB (fast_cold, 0.7 x) and 5.1 deg (slow_hot, 0.7 x), every row met |
| P5 | The bias follows an IREF that nothing specified | IREF specified as 50 uA +-10% (the datasheet); `make iref` at 45 and 55 uA over the corners (docs/iref.md); own rows at the worst corner and end: gain_iref_low, imbalance_amp_iref, wake_time_iref_low | own rows met: 13.65 dB (slow_hot, 45 uA), 0.38 dB (fast_cold, 45 uA), 195.8 ns (slow_hot, 45 uA); VBP within 176.3 ns at both ends of IREF (make iref of 4962a51) |
| D1 | `make` failed on a fresh clone | `make` builds the layout before its wake run (one run: quick/perwake_quick.toml); .ci/run runs `make` before `make check`; the README's quick start | CI 094b9eb ran `make` on a clean clone with an empty HOME: the wake run at tt printed 16.66 dB, 182.8 ns, in 5.2 minutes |
| D2 | A tone off the plan's carrier was measured without complaint | perwake.tone.tone_phasor checks the carrier: the phase drift between the window's halves (1 deg) and the closure of the halves with the whole window (tests of both signs in tests/test_tone.py and tests/test_pa.py: +-2 and +-10 MHz refused, the carrier passed) | tests pass in CI 094b9eb (512 tests); `perwake.post pa` with pa_f0 2.45 GHz on a 2.44 GHz run exits 1 |
| D3 | The pa plan left the specification's method | benches/pa_plan.inc: eight levels, -20 and -12 to 0 dBm in 2 dB steps, 45 ns each; its comments give what the runs showed: brackets, the margin to the top level, the bias lines' tail within the window (0.11 dB of oP1dB at tt against 150 ns steps; note 26) | every corner brackets its compression between levels 2 dB apart (input P1dB -9.5 to -5.6 dBm), the top level 5.6 to 9.5 dB past it |
| D4 | A hard macro in name only | The whole macro drawn with its views: plan step 6, not this issue's | open (later work) |
| Q1 | Output steps and the stress rule's states | Stress read between each device's own terminals in every state: benches/stress_probes.inc in pa (every level to 0 dBm), top and wake (power-down, EN and OUT_EN edges at 0 dBm, a re-wake); own rows stress_levels, stress_power_down, stress_edges, stress_top_tt; no VCAS line any more (the cascode gates at VDD in every state: Vgd 0 in power-down); the CLAMP inverter, across the supply in every state, among the probed devices; the datasheet states the 3.3 V rating and the exposure; output steps are plan step 7's (not built) | stress_power_down and stress_edges open, in signoff/pending: 3.67 V (fast_hot, -10 dBm; note 43), 4.41 V (fast_cold, 0 dBm, re-wake; notes 34, 41, 47); the wake stress sweep: 29 and 16 of 40 samples over (docs/wakestress.md); output steps not built (plan step 7) |
| Q2 | Following cascode gates load the driver with a level-dependent Miller capacitance | Cross-coupled neutralisation tried and dropped: with the follow it is positive feedback (K with every wire doubled 2.22 -> 1.36 -> 0.87, S21 up 3 to 5 dB, oP1dB down 1.4 dB; Perwake design failures, note 35); the drift with level is read by the pa bench (imb_amp_all_db, the next issue's) | answered by the trial (note 35); the balance over every level within 0.64 dB on this run (P1) |
| Q3 | A larger C_t breaks the MIM detuning rule | C_t kept at 18 fF (3.5u square); the tank's trim from the coil's geometry (turns, diameter, space; note 29); the winding capacitance swept (P4) | phase at compression 0.2 to 4.5 deg over the corners (MIM corners wcs and bcs included), 5.1 deg at most in the winding-capacitance sweep |
| Q4 | The transformer cannot be drawn from the kit's PCells | ip/coils.lib models it as the project's own stacked pair (primary on TopMetal2, secondary on TopMetal1, 360 fF between them), k the specification's 0.75; drawing it is plan step 6 | modelled, not drawn (later work) |
| Q5 | Eight levels and the sweeps do not fit CI's budget | Eight 45 ns levels in the old run length (first step at 5 ns); sweeps as recorded make targets (iref, coilcap, wires, wakestress) with own rows at their worst corners; `make` one wake run; wake runs end at 600 ns; VDDL decoupled (note 32); runs table in the README | CI 094b9eb: 46.0 minutes on 8 cores, 252.6 core-minutes, over the budget (S5) |
| S1 | The driver and the power stage share the VDD pin | VDDPA, the power stage's own pin (the primary's centre tap and its bank) on two wires (benches/package.inc, every bench, the model's fixtures); own row rollett_k_all_doubled (every wire doubled, fast_cold); `make wires`, each pin's wires at half and twice (docs/wires.md); the neutralisation dropped (Q2) | rollett_k_all_doubled met: 1.45 (fast_cold; K 4.07 at least at 1x, the plan's 1.2 met); the wire sweep of 8904908 met at every corner (least 2.35 with RFGND's wires doubled, 1.45 with every wire doubled; docs/wires.md); S11 not improved (stretch row, -7.72 dB) |
| S2 | The devices are shorter than the kit's rated length | Every hv device at NMOS 0.6 um, PMOS 0.5 um or more (driver, power stage, bias, fast-charge, level shifters; the only thin-oxide devices are the level shifter's VDDL inverter); the core redrawn (layout/draw_core.py), LVS and DRC clean; the common-source pair and the driver NMOS widened by 0.6/0.45 (the NMOS 1.6 times more for R_B, note 38) | every hv device at its rated length (DRC, LVS clean; the drawn cells' rows met); the datasheet states the ratings and what the devices take |
| S3 | Comments no longer match the devices | Every sized device's comment in the re-sized cells re-read against its instance line (perwake_ps, perwake_driver; the bias blocks by the helper that re-sized them); two figures corrected in the driver (the NMOS's current density, R_s's drop at 4.64 mA) | done in this issue for the cells above; coils.lib's comments recomputed with the tank's new geometry (tests/test_coils.py checks 8.44 nH) |
| S4 | The own IREF rows sit at an earlier design's worst corners | `make iref`, `make coilcap` and `make wires` re-run on the rated-length core (8904908; docs/iref.md, coilcap.md, wires.md); gain_iref_low moved to slow_hot, imbalance_amp_iref to fast_cold; the winding-capacitance sweep widened to all five corners | make iref of 4962a51: every row met, worst gain 13.65 dB (slow_hot, 45 uA); make coilcap of 4962a51: every row met; the own rows at the new worst corners met in CI 094b9eb |
| S5 | CI has less than three minutes of headroom | The new rows ride on existing runs where they can (stress_levels on the pa runs, stress_power_down on the wake run at fast_cold); one wake run at fast_cold with 0 dBm and a re-wake (V5), one short top run at tt (85 ns), one sp run; the planted faults aimed at short runs (model at five corners, top at tt) | open, in signoff/pending: CI 094b9eb took 46.0 minutes and 252.6 core-minutes on 8 cores (the rated-length power stage's 159 fingers slow each run); fewer, wider fingers not yet drawn |
| V1 | The longer gates and the dummies add gate charge that failed VBP's row once | VBP's charge budget rewritten (ip/perwake_fastcharge.sp: 8.3 pC of gates, 2x margin), VBP's copy 32x, its filter 16 pF, FCL from the shifter's fast edge and PF's compensation (Perwake design failures, note 40); no dummies (Q2) | vbp_after_out_en met at every corner (176.0 ns worst, fast_hot) and at both ends of IREF (176.3 ns) |
| V2 | The follow fraction's two ends are checked at different corners | The gate's level and C_c chosen from pa runs at all five corners and every level to 0 dBm (note 33); the stress rows run at every corner and sample | the greatest device voltage over every level: 3.05 V (slow_hot) to 4.18 V (fast_cold sample 6); at fast_cold the cascode takes 4.09 V and the common-source device 3.56 V, the two within 0.6 V; the common-source trough is not printed by the benches; two devices cannot share the fast_cold swing within 3.6 V each (note 34) |
| V3 | Paying for the rated length out of the gain margin moves the cost to the driver PMOS | The common-source pair and the driver NMOS widened (320u, 272u), DC blocks 2.6 pF (0.76 of node A's swing), the tank re-fitted (coil 333 um, R_A 13.2u), C_t 18 fF kept (R1's MIM share) | gain row met (worst 14.36 dB, slow_hot); driver PMOS margin still negative (W1) |
| V4 | Neutralisation cannot restore K with every wire doubled | VDDPA on two wires; K printed with every wire doubled (own row rollett_k_all_doubled), with the follow in and the neutralisation out (Q2) | met: 1.45 at fast_cold with every wire doubled (row rollett_k_all_doubled), 2.00 with the ground wires doubled |
| V5 | Stress rows on every edge, corner and sample do not fit CI | One wake run in CI at fast_cold, 3.6 V, 0 dBm with a re-wake (own row stress_edges); the five corners and their samples in `make wakestress` (docs/wakestress.md) | stress_edges open in CI (4.41 V); `make wakestress` recorded in docs/wakestress.md (40 samples, 29 over) |
| balance reference (issue 22) | Which node the gate balance is read against | README, datasheet: board's ground (node 0); gate-source fails the phase row, die VSS the amplitude row; pa.py docstring names node 0 | stated; balance rows met against node 0 |

The second review asked for its held cases in a review file of their own; the project keeps one
review table, this one, and enters both cases here.

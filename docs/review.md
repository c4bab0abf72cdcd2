# Perwake review table

Each finding of the design review (Perwake design review: the plan, R1 to R12; the corners and layout
plan, L1 to L5; the first landing, W1 to W5, M1 and M2) and each case of the second review (cases 1
and 2), with the test or run that answers it now, or the part of later work that will. Unless a row
says otherwise, figures are from the CI run that the README's results name (CI 4cce48f: `.ci/run` on
a clean clone of commit 4cce48f), with the driver and the power stage simulated as extracted layouts
and the other blocks as schematics.

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | The balun's balance is a tuning condition set by node A alone; the MIM corner detunes it | Driver sized for low loaded Q with rppd shunts (ip/perwake_driver.sp header); pa rows imbalance_amp, imbalance_phase at every corner (cap wcs at slow_*, bcs at fast_*) | met at every corner without mismatch: worst 0.52 dB (fast_hot), 1.65 deg (slow_hot) |
| R2 | rppd degeneration alone trades temperature drift for the res corner | gm_p set by rppd source degeneration R_s, node shunts R_A (node A) and R_B (node B) of the same rppd width; imbalance rows at both temperature ends and both res corners, and the mismatch rows | both mismatch rows met: amplitude worst 0.60 dB (fast_hot sample 3), phase worst 2.10 deg (fast_cold sample 6) |
| R3 | VCAS was never fast-charged; the output was gated at a slow node | VCAS has its fast-charge copy in CHARGE (ip/perwake_fastcharge.sp); OUT_EN releases the gate clamp in ip/perwake_ps.sp; READY after N_SETTLE clocks; wake bench prints t_wake_ns, t_ready_ns, t_vbd_ns, t_vbp_ns, t_vcas_ns | wake_time met at every corner, worst 188.9 ns (slow_hot); t_vcas_ns 80.2 to 163.5 ns (fast_hot) |
| R4 | Fast charge had no current to charge with | During FC_EN a replica copy at the same current density drives each line; the charge budget is written in ip/perwake_fastcharge.sp (VBD's re-derived for the 8.2 pF input block: 0.97 mA needed, 1.5 mA given); gate clamps absorb the driver's turn-on step; wake bench at slow_cold | wake at slow_cold: wakes in 185.0 ns, function 18.5 dB; the charge budget is written for slow_cold only |
| R5 | The synchroniser needs 60 ns, not 40 ns | EN rises 2 ns after a clock edge in the wake bench (benches/wake_plan.inc); CHARGE appeared 58.6 ns after EN in a scratch run of ip/perwake.sp with a stub analog top | answered by the wake bench |
| R6 | The diode-connected PMOS leaves saturation at compression | pa prints pmos_vdg_margin_v at the compression level | open: -0.31 to -0.59 V over the corners, down to -0.64 V in the samples (Perwake design failures, notes 3 and 12); listed in signoff/pending |
| R7 | The oP1dB budget left out the transformer loss | coil_xfmr models Q 10 and k 0.75 on both windings; pa op1db_dbm is read at RFOUT into 50 ohm | op1db met at every corner, worst 9.11 dBm (slow_hot) |
| R8 | The worst-corner gain derating was optimistic | sp gain row and wake function rows at every corner | gain met at every corner, worst 16.06 dB (slow_hot); function worst 15.56 dB (slow_hot) |
| R9 | The power-down figure hid the clocked sequencer | Clock gated by sg13g2_lgcp_1 (rtl/perwake_seq.sv); pd bench simulates the synthesised sequencer as kit cells at transistor level (ip/perwake_gl.sp) at fast_hot | pd_current met: 1.05 uA at fast_hot; 0.74 uA of it is the sequencer's clock gate in the run of Perwake design failures, note 7 |
| R10 | Stability benches could not see a slowly growing oscillation | The driver's own loop shown directly: the loop bench (perwake/loop.py) breaks it at the PMOS gate of the extracted driver (all 20 fingers' gates moved to a probe), Middlebrook's double injection, checked against an ngspice loop of known gain (tests/test_loop.py); own rows driver_loop_pm and driver_loop_gm at every corner, fast_cold with res bcs among them. The idle bench feeds VDD through a 1 nH, 0.3 ohm bond wire and kicks the terminated input with a 100 ps edge (quiet row); K and \|Delta\| rows | met at every corner (CI 4cce48f, loop bench): phase margin 119.6 to 123.6 deg (unity crossing 0.13 to 0.19 GHz), gain margin 7.6 (slow_cold) to 8.2 dB (fast_hot), 7.9 dB at fast_cold and slow_hot; quiet at most -208.5 dBm with the bond wire, so no decoupling was added; K at least 140.5, \|Delta\| at most 0.891 |
| R11 | The level shifter was never tested at its hardest pairing | Own row wake_shifters_vdd_high: wake bench at slow_cold with vdd 3.6 V (VDDL 1.08 V) | met: 180.5 ns |
| R12 | The CI budget was not added up | Runs x minutes table in the README from CI's run folders; planted faults aimed at short runs (gain: sp; model_gain: about a minute a corner; logic_bench: seconds); the pa plan at six levels (Perwake design failures, note 22); the three configurations side by side | README runs table: 96 runs, 165.4 minutes of simulation, 25.8 minutes of wall time on 8 cores |
| case 1 | The clamped gates drain VBP, and no fast charge is left to restore it | Fixed in the circuit and the logic: ip/perwake_ps.sp opens the gate-bias resistors from VBP while CLAMP (switch Msw and a local inverter); rtl/perwake_seq.sv keeps fc_en high in ON until READY, so VBP's fast-charge copy recharges the DC blocks. Own row vbp_after_out_en (wake bench, every corner since W3). A block run of the fast-charge block with FC_EN low when OUT_EN rose showed the case: VBP fell from 1.03 V to 0.66 V and took about 550 ns to return within 1% | met at every corner: worst 180.3 ns (slow_hot; limit 190 ns) |
| case 2 | Wires between drawn cells and to the coils have no capacitance after layout | Estimated wire loads on GP, GN, LA, LB, DP, DN stand in ip/perwake_rf.sp, outside both cells, so they stay when the cells are extracted; the imbalance rows run with them | the rows now run on the extracted cells with these estimates between them |
| re-wake (issue 8, item 9) | After READY, EN low for 100 ns and high again: the macro must wake within 300 ns | Own row rewake: the wake bench at tt with wake_rewake = 1 (EN falls at 242 ns, 22 ns after READY, rises at 342 ns; the figures are read from EN's last rising edge, perwake/wake.py, with synthetic re-wake cases in tests/test_wake.py) | met (CI 4cce48f, wake bench at tt): 178.9 ns after the second edge (the first wake: 179.0 ns); READY again 198.5 ns after it |
| model (issue 8, items 1 to 4) | The model agrees with the transistors on the compression point at every corner | perwake/model.py and the model bench (row model_agree against the RF chain with the bias held); own rows model_gain and model_op1db; planted fault bias_vcas_tap | model_agree met: 0.04 to 0.17 dB (aim 0.5 dB); the fault caught by model_gain |
| logic and flow (issue 8, items 5 to 8) | The sequencer's bench, its reset test and its flow | benches/logic.sh (29871 checks around a reference model, four parameter sets; reset test on the synthesised netlist with the kit's cell models); flow/run.sh (the kit's stock OpenROAD flow, fill, the kit's KLayout deck with its density rules, timing at slow and fast with a 5% derate); planted fault seq_settle_count | logic_bench 0 failures, logic_reset 0 unknowns; flow: 0 violations, setup slack 18.62 ns, hold slack 0.117 ns; the fault caught (2465 failed checks) |

| L1 | Extraction detunes node A; the estimates sat on the wrong nodes | Estimates moved to the bottom-plate nets (Perwake design failures, note 10); the tank re-fitted on the extracted core (R_A, coil; Perwake design failures, note 17); every locked row runs on the extracted core (layout keys in signoff/perwake.toml) | imbalance rows on the extracted core: imbalance_amp met, worst 0.52 dB (fast_hot); imbalance_phase met, worst 1.65 deg (slow_hot) |
| L2 | The drawn cells had no locked limits | signoff/perwake_driver.toml and perwake_ps.toml include the locked copies; `signoff lock` in the project | both configurations SIGNOFF PASS in CI 4cce48f; driver_phase worst 1.65 deg (slow_hot; the driver loaded by the drawn power stage), ps_gain worst 4.03 dB (slow_hot) |
| L3 | The 9.6 pF decoupling cannot be one MIM | XCvbd split into two 56.6u MIMs; every device drawn from its PCell | drc of perwake_driver: 0 errors |
| L4 | The crossings never measured the balance | make crossings (crossings/perwake_crossings.toml): pa at nominal, sp and wake at four crossing corners | recorded in Perwake crossings |
| L5 | Re-trimming resistors only re-centres the balance | Driver re-built for tracking: shunt on node A alone (AC-coupled R_A, sensitivity factor about 1.1 against 1.7), R_s and R_A rppd of one width with 1.9 to 2.6 squares; a grid of 18 cuts and heavier degeneration tried (Perwake design failures, note 11) | imbalance_amp_mismatch: met at every corner and sample, worst 0.60 dB (fast_hot sample 3); phase with mismatch worst 2.10 deg (fast_cold sample 6) |
| W1 | The driver PMOS leaves saturation before compression | pa prints pmos_vdg_margin_v; three recorded attempts (Perwake design failures, note 12) | open, in signoff/pending: -0.59 V (fast_hot) to -0.31 V (slow_hot), samples down to -0.64 V |
| W2 | Balance checked at the compression level only | pa prints imb_amp_worst_db and imb_phase_worst_deg, the worst over every level up to compression (perwake/pa.py, tests) | worst over the levels: amplitude 0.52 dB over the corners, 0.60 dB over the samples (fast_hot sample 3); phase 1.85 deg over the corners (fast_cold), 2.34 deg over the samples (fast_cold sample 6); within the plan's 0.8 dB and 6.5 deg |
| W3 | VBP recovers slowly after OUT_EN, only tt checked | VBP's fast-charge copy 20x with line-switch dummies, every floating node given a level (ip/perwake_fastcharge.sp); the own row vbp_after_out_en runs at every corner | vbp_after_out_en met at every corner: 165.0 to 180.3 ns (worst slow_hot; limit 190 ns) |
| W4 | Little margin for extraction and the band | Budgets on the schematic first (scratch runs: S21 15.4 dB, function 14.8 dB, oP1dB 8.8 dBm at slow_hot), then on the extracted core; sp prints s21_min_band_db and s21_peak_ghz | on the extracted core at slow_hot: S21 16.06 dB (budget 14.3), function 15.56 dB (13.5), oP1dB 9.11 dBm (7.5); least S21 across 2.40 to 2.48 GHz 15.71 dB (slow_hot) |
| W5 | Cascode stress | pa prints stress per device group; VCAS raised (Rb 32u); three recorded attempts (Perwake design failures, note 13) | open, in signoff/pending: 3.31 V (slow_hot) to 4.22 V (fast_cold), samples up to 4.27 V |
| M1 | The wake measurement accepted a drifting envelope | Drift across the settled window bounded at a quarter of the tolerance (perwake/wake.py); test with the review's synthetic case, which failed before the fix | tests pass in CI 4cce48f (424 tests) |
| M2 | NaN handling | perwake.tone.check_finite in every path that reads samples; tests for NaN in time, samples and window means | tests pass in CI 4cce48f (424 tests) |
| item 6 | The operating point needed rshunt | Every node that floated between fast-charge pulses given a DC level (PF keeper, trickle copies, pull-downs; ip/perwake_fastcharge.sp); CI of a53300e without rshunt; the KLU solver and pivtol tried (Perwake design failures, note 18) | open, in signoff/pending: rshunt stays; with rshunt, every run of CI 4cce48f converged in DC (no transient fallback; 37 of 63 deck runs needed gmin stepping, 2 source stepping) |

The second review asked for its held cases in a review file of their own; the project keeps one
review table, this one, and enters both cases here.

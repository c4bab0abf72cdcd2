# Perwake review table

Each finding of the design review (Perwake design review: the plan, R1 to R12; the corners and layout
plan, L1 to L5; the first landing, W1 to W5, M1 and M2; the extracted core, P1 to P5 and D1 to D4;
the plan beyond the specification, Q1 to Q5) and each case of the second review (cases 1 and 2), with
the test or run that answers it now, or the part of later work that will. Unless a row says
otherwise, figures are from the CI run that the README's results name (CI 3169d70: `.ci/run` on a
clean clone of commit 3169d70), with the driver and the power stage simulated as extracted layouts,
the other blocks as schematics, and every RF bench in the package (benches/package.inc).

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | The balun's balance is a tuning condition set by node A alone; the MIM corner detunes it | Driver sized for low loaded Q with rppd shunts (ip/perwake_driver.sp header); pa rows imbalance_amp, imbalance_phase at every corner (cap wcs at slow_*, bcs at fast_*) | met at every corner without mismatch: worst 0.41 dB (slow_hot), 4.32 deg (slow_cold) |
| R2 | rppd degeneration alone trades temperature drift for the res corner | gm_p set by rppd source degeneration R_s, node shunts R_A (node A) and R_B (node B) of the same rppd width; imbalance rows at both temperature ends and both res corners, and the mismatch rows | both mismatch rows met: amplitude worst 0.64 dB (fast_cold sample 6), phase worst 4.99 deg (slow_cold sample 6) |
| R3 | VCAS was never fast-charged; the output was gated at a slow node | VCAS has its fast-charge copy in CHARGE (ip/perwake_fastcharge.sp); OUT_EN releases the gate clamp in ip/perwake_ps.sp; READY after N_SETTLE clocks; wake bench prints t_wake_ns, t_ready_ns, t_vbd_ns, t_vbp_ns, t_vcas_ns | wake_time met at every corner, worst 188.8 ns (slow_hot); t_vcas_ns 79.6 to 94.5 ns |
| R4 | Fast charge had no current to charge with | During FC_EN a replica copy at the same current density drives each line; the charge budget is written in ip/perwake_fastcharge.sp (VBD's re-derived for the 8.2 pF input block: 0.97 mA needed, 1.5 mA given); gate clamps absorb the driver's turn-on step; wake bench at slow_cold | wake at slow_cold: wakes in 185.0 ns, function 18.5 dB; the charge budget is written for slow_cold only |
| R5 | The synchroniser needs 60 ns, not 40 ns | EN rises 2 ns after a clock edge in the wake bench (benches/wake_plan.inc); CHARGE appeared 58.6 ns after EN in a scratch run of ip/perwake.sp with a stub analog top | answered by the wake bench |
| R6 | The diode-connected PMOS leaves saturation at compression | pa prints pmos_vdg_margin_v at the compression level | open: -0.06 to -0.48 V over the corners, down to -0.62 V in the samples (Perwake design failures, notes 3 and 12); listed in signoff/pending |
| R7 | The oP1dB budget left out the transformer loss | coil_xfmr models Q 10 and k 0.75 on both windings; pa op1db_dbm is read at RFOUT into 50 ohm | op1db met at every corner, worst 9.60 dBm (slow_hot) |
| R8 | The worst-corner gain derating was optimistic | sp gain row and wake function rows at every corner | gain met at every corner, worst 16.24 dB (fast_hot); function worst 16.06 dB (fast_hot) |
| R9 | The power-down figure hid the clocked sequencer | Clock gated by sg13g2_lgcp_1 (rtl/perwake_seq.sv); pd bench simulates the synthesised sequencer as kit cells at transistor level (ip/perwake_gl.sp) at fast_hot | pd_current met: 1.05 uA at fast_hot; 0.74 uA of it is the sequencer's clock gate in the run of Perwake design failures, note 7 |
| R10 | Stability benches could not see a slowly growing oscillation | The driver's own loop shown directly: the loop bench (perwake/loop.py) breaks it at the PMOS gate of the extracted driver (all 20 fingers' gates moved to a probe), Middlebrook's double injection, checked against an ngspice loop of known gain (tests/test_loop.py); own rows driver_loop_pm and driver_loop_gm at every corner, fast_cold with res bcs among them. The idle bench feeds VDD through a 1 nH, 0.3 ohm bond wire and kicks the terminated input with a 100 ps edge (quiet row); K and \|Delta\| rows | met at every corner in the package (CI 3169d70, loop bench): phase margin 117.1 to 121.4 deg (unity crossing 0.12 to 0.17 GHz), gain margin 7.2 (slow_cold) to 8.0 dB (fast_hot); quiet at most -207.7 dBm; K at least 2.43, \|Delta\| at most 0.889 |
| R11 | The level shifter was never tested at its hardest pairing | Own row wake_shifters_vdd_high: wake bench at slow_cold with vdd 3.6 V (VDDL 1.08 V) | met: 180.4 ns |
| R12 | The CI budget was not added up | Runs x minutes table in the README from CI's run folders; planted faults aimed at short runs (gain: sp; model_gain: about a minute a corner; logic_bench: seconds); the pa plan at six levels (Perwake design failures, note 22); the three configurations side by side | README runs table: 101 runs, 169.2 minutes of simulation, 29.8 minutes of wall time on 8 cores (Q5 below) |
| case 1 | The clamped gates drain VBP, and no fast charge is left to restore it | Fixed in the circuit and the logic: ip/perwake_ps.sp opens the gate-bias resistors from VBP while CLAMP (switch Msw and a local inverter); rtl/perwake_seq.sv keeps fc_en high in ON until READY, so VBP's fast-charge copy recharges the DC blocks. Own row vbp_after_out_en (wake bench, every corner since W3). A block run of the fast-charge block with FC_EN low when OUT_EN rose showed the case: VBP fell from 1.03 V to 0.66 V and took about 550 ns to return within 1% | met at every corner: worst 179.6 ns (slow_hot; limit 190 ns); at 55 uA of IREF 237.9 ns at slow_hot (make iref; in signoff/pending, Perwake design failures, note 31) |
| case 2 | Wires between drawn cells and to the coils have no capacitance after layout | Estimated wire loads on GP, GN, LA, LB, DP, DN stand in ip/perwake_rf.sp, outside both cells, so they stay when the cells are extracted; the imbalance rows run with them | the rows now run on the extracted cells with these estimates between them |
| re-wake (issue 8, item 9) | After READY, EN low for 100 ns and high again: the macro must wake within 300 ns | Own row rewake: the wake bench at tt with wake_rewake = 1 (EN falls at 242 ns, 22 ns after READY, rises at 342 ns; the figures are read from EN's last rising edge, perwake/wake.py, with synthetic re-wake cases in tests/test_wake.py) | met (CI 3169d70, wake bench at tt): 178.8 ns after the second edge (the first wake: 178.9 ns) |
| model (issue 8, items 1 to 4) | The model agrees with the transistors on the compression point at every corner | perwake/model.py and the model bench (row model_agree against the RF chain with the bias held); own rows model_gain and model_op1db; planted fault bias_vcas_tap | model_agree met: 0.004 to 0.073 dB (aim 0.5 dB); the fault caught by model_gain (-5.6 to 9.6 dB) |
| logic and flow (issue 8, items 5 to 8) | The sequencer's bench, its reset test and its flow | benches/logic.sh (29871 checks around a reference model, four parameter sets; reset test on the synthesised netlist with the kit's cell models); flow/run.sh (the kit's stock OpenROAD flow, fill, the kit's KLayout deck with its density rules, timing at slow and fast with a 5% derate); planted fault seq_settle_count | logic_bench 0 failures, logic_reset 0 unknowns; flow: 0 violations, setup slack 18.62 ns, hold slack 0.117 ns; the fault caught (2465 failed checks) |
| L1 | Extraction detunes node A; the estimates sat on the wrong nodes | Estimates moved to the bottom-plate nets (Perwake design failures, note 10); the tank re-fitted on the extracted core (R_A, coil; Perwake design failures, note 17); every locked row runs on the extracted core (layout keys in signoff/perwake.toml) | imbalance rows on the extracted core: imbalance_amp met, worst 0.41 dB (slow_hot); imbalance_phase met, worst 4.32 deg (slow_cold); the tank re-fitted again to the coils' pi models (P4 below) |
| L2 | The drawn cells had no locked limits | signoff/perwake_driver.toml and perwake_ps.toml include the locked copies; `signoff lock` in the project | both configurations SIGNOFF PASS in CI 3169d70; driver_phase worst 3.39 deg (fast_cold; the driver loaded by the drawn power stage), ps_gain worst 4.44 dB (slow_hot) |
| L3 | The 9.6 pF decoupling cannot be one MIM | XCvbd split into two 56.6u MIMs; every device drawn from its PCell | drc of perwake_driver: 0 errors |
| L4 | The crossings never measured the balance | make crossings (crossings/perwake_crossings.toml): pa at nominal, sp and wake at four crossing corners | recorded in Perwake crossings |
| L5 | Re-trimming resistors only re-centres the balance | Driver re-built for tracking: shunt on node A alone (AC-coupled R_A, sensitivity factor about 1.1 against 1.7), R_s and R_A rppd of one width with 1.9 to 2.6 squares; a grid of 18 cuts and heavier degeneration tried (Perwake design failures, note 11) | imbalance_amp_mismatch: met at every corner and sample, worst 0.64 dB (fast_cold sample 6); phase with mismatch worst 4.99 deg (slow_cold sample 6) |
| W1 | The driver PMOS leaves saturation before compression | pa prints pmos_vdg_margin_v; three recorded attempts (Perwake design failures, note 12) | open, in signoff/pending: -0.48 V (fast_hot) to -0.06 V (slow_cold), samples down to -0.62 V |
| W2 | Balance checked at the compression level only | pa prints imb_amp_worst_db and imb_phase_worst_deg, the worst over every level up to compression (perwake/pa.py, tests) | worst over the levels up to compression: amplitude 0.92 dB over the corners (fast_cold), 1.17 dB over the samples (fast_cold sample 6), over the plan's 0.8 dB (in signoff/pending); phase 4.93 deg (slow_cold), 5.57 deg in a sample, within 6.5 deg; every level up to 0 dBm: P1 below |
| W3 | VBP recovers slowly after OUT_EN, only tt checked | VBP's fast-charge copy 20x with line-switch dummies, every floating node given a level (ip/perwake_fastcharge.sp); the own row vbp_after_out_en runs at every corner | vbp_after_out_en met at every corner: 165.0 to 179.6 ns (worst slow_hot; limit 190 ns) |
| W4 | Little margin for extraction and the band | Budgets on the schematic first (scratch runs: S21 15.4 dB, function 14.8 dB, oP1dB 8.8 dBm at slow_hot), then on the extracted core; sp prints s21_min_band_db and s21_peak_ghz | on the extracted core in the package at slow_hot: S21 16.77 dB (budget 14.3), function 16.34 dB (13.5), oP1dB 9.60 dBm (7.5); least S21 across 2.40 to 2.48 GHz 15.9 dB (fast_hot) |
| W5 | Cascode stress | pa prints stress per device group; VCAS raised (Rb 32u); three recorded attempts (Perwake design failures, note 13) | open, in signoff/pending: at compression 3.36 V (slow_hot) to 4.04 V (fast_cold), samples up to 4.15 V; up to 0 dBm 4.74 V, samples 4.83 V (P2 below) |
| M1 | The wake measurement accepted a drifting envelope | Drift across the settled window bounded at a quarter of the tolerance (perwake/wake.py); test with the review's synthetic case, which failed before the fix | tests pass in CI 3169d70 (488 tests) |
| M2 | NaN handling | perwake.tone.check_finite in every path that reads samples; tests for NaN in time, samples and window means | tests pass in CI 3169d70 (488 tests) |
| item 6 | The operating point needed rshunt | Every node that floated between fast-charge pulses given a DC level (PF keeper, trickle copies, pull-downs; ip/perwake_fastcharge.sp); CI of a53300e without rshunt; the KLU solver and pivtol tried (Perwake design failures, note 18) | open, in signoff/pending: rshunt stays; with rshunt, every run of CI 3169d70 converged in DC (no transient fallback; 49 of 67 deck runs needed gmin stepping, none source stepping) |
| P1 | The balance holds only at the compression level; it drifts with level as the PMOS leaves saturation | The eight-level pa plan to 0 dBm (D3) prints imb_amp_all_db, imb_phase_all_deg and pmos_vdg_margin_all_v over every level (perwake/pa.py, tests); the fix is the next issue's ("At full drive") | open, in signoff/pending: 0.99 to 1.38 dB (fast_hot) over every level, samples up to 1.42 dB; 4.93 deg at most |
| P2 | The cascodes are over-stressed, their gate-drain above the kit's rating | The pa bench reads Vds, Vgs and Vgd of every device group between its own terminals at every level up to 0 dBm (benches/pa.sp; the sources at VSSPA); the datasheet's absolute maximum ratings give them; the fix is the next issue's | open, in signoff/pending: cascode Vds 4.74 V at 0 dBm (fast_cold), 4.83 V in a sample; Vgd 3.94 V, 4.03 V in a sample |
| P3 | One VSS for everything, no decoupling, VSS at the ideal node 0 | Grounds split into VSS, VSSPA, RFGND (ip/perwake_ps.sp redrawn: only VSS taps the substrate; ip/perwake_rf.sp, perwake.sp, perwake_gl.sp); benches/package.inc in every RF bench (sp, pa, wake, idle, the model's fixtures and chain, the loop probe); perwake_decap: VDD-VSSPA and VDD-VSS, each with an R-C damper (Perwake design failures, note 27), VDDL damped (note 32); own row rollett_k_ground_doubled | K 2.43 to 3.61 and \|Delta\| at most 0.889 in the package; K 1.04 with every ground wire doubled (fast_cold); quiet at most -207.7 dBm; loop margins 117.1 deg, 7.2 dB at worst |
| P4 | The balance is tuned with a coil that has no capacitance | ip/coils.lib: physical pi models from the kit's PCell spiral geometry (current-sheet L, plate capacitances, oxide and substrate branches, Q 12 and 10 at the carrier), benches/coils.sp and tests/test_coils.py; the tank re-fitted to them (5 rings, 328 um at 4 um space, R_A 8.3u, the transformer's tuning caps; note 29); `make coilcap` at 0.7 and 1.3 of the winding capacitance (docs/coilcap.md) | locked balance rows met (above); the sweep: at most 0.70 dB (fast_hot, 1.3 x) and 6.3 deg (slow_cold, 1.3 x), every row met |
| P5 | The bias follows an IREF that nothing specified | IREF specified as 50 uA +-10% (the datasheet); `make iref` at 45 and 55 uA over the corners (docs/iref.md); own rows at the worst corner and end: gain_iref_low, imbalance_amp_iref, wake_time_iref_low | own rows met: 15.27 dB (fast_hot, 45 uA), 0.59 dB (fast_hot, 45 uA), 188.5 ns (slow_hot, 45 uA); the sweep found VBP late after OUT_EN at slow_hot with 55 uA (237.9 ns; signoff/pending, note 31) |
| D1 | `make` failed on a fresh clone | `make` builds the layout before its wake run (one run: quick/perwake_quick.toml); .ci/run runs `make` before `make check`; the README's quick start | CI 3169d70 ran `make` on a clean clone with an empty HOME: the wake run at tt printed 18.20 dB, 178.9 ns, in 3.8 minutes |
| D2 | A tone off the plan's carrier was measured without complaint | perwake.tone.tone_phasor checks the carrier: the phase drift between the window's halves (1 deg) and the closure of the halves with the whole window (tests of both signs in tests/test_tone.py and tests/test_pa.py: +-2 and +-10 MHz refused, the carrier passed) | tests pass in CI 3169d70 (488 tests); `perwake.post pa` with pa_f0 2.45 GHz on a 2.44 GHz run now exits 1 |
| D3 | The pa plan left the specification's method | benches/pa_plan.inc: eight levels, -20 and -12 to 0 dBm in 2 dB steps, 45 ns each; its comments give what the runs showed: brackets, the margin to the top level, the bias lines' tail within the window (0.11 dB of oP1dB at tt against 150 ns steps; note 26) | every corner brackets its compression between levels 2 dB apart (input P1dB -8.5 to -4.3 dBm), the top level 4.3 to 8.5 dB past it |
| D4 | A hard macro in name only | The whole macro drawn with its views: plan step 6, not this issue's | open (later work) |
| Q1 | Output steps and the stress rule's states | The stress rule's every state and the output steps are the next issues' (plan steps 5 and 7); the pa bench reads stress between device terminals at every level now | open (later work) |
| Q2 | Following cascode gates load the driver with a level-dependent Miller capacitance | The next issue's (plan step 5) | open (later work) |
| Q3 | A larger C_t breaks the MIM detuning rule | C_t kept at 18 fF (3.5u square); the tank's trim from the coil's geometry (turns, diameter, space; note 29); the winding capacitance swept (P4) | phase at compression 0.9 to 4.3 deg over the corners (MIM corners wcs and bcs included), 6.3 deg at most in the winding-capacitance sweep |
| Q4 | The transformer cannot be drawn from the kit's PCells | ip/coils.lib models it as the project's own stacked pair (primary on TopMetal2, secondary on TopMetal1, 360 fF between them), k the specification's 0.75; drawing it is plan step 6 | modelled, not drawn (later work) |
| Q5 | Eight levels and the sweeps do not fit CI's budget | Eight 45 ns levels in the old run length (first step at 5 ns); sweeps as recorded make targets (iref, coilcap) with own rows at their worst corners; `make` one wake run; wake runs end at 600 ns; VDDL decoupled (note 32); runs table in the README | CI 3169d70: 29.8 minutes on 8 cores, 169.2 core-minutes (a first CI of b2f93ac took 42.0 minutes: note 32) |

The second review asked for its held cases in a review file of their own; the project keeps one
review table, this one, and enters both cases here.

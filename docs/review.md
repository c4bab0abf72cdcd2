# Perwake review table

Each finding of the design review of the plan (Perwake design review, findings R1 to R12) and each case
of the second review (cases 1 and 2), with the test or run that answers it now, or the part of later
work that will. "Run" names a bench of `signoff run signoff/perwake.toml` (or `signoff sim` of that
bench) and the corner it ran at; figures are from the schematic (no block is drawn yet).

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | The balun's balance is a tuning condition set by node A alone; the MIM corner detunes it | Driver sized for low loaded Q with rppd shunts (ip/perwake_driver.sp header); pa rows imbalance_amp, imbalance_phase at every corner (cap wcs at slow_*, bcs at fast_*) | runs at tt now; the corner rows are pending until corners close |
| R2 | rppd degeneration alone trades temperature drift for the res corner | gm_p set by rppd source degeneration R_s, node shunts R_t and R_A of the same rppd width; imbalance rows at both temperature ends and both res corners, and the mismatch rows | corner and mismatch rows pending |
| R3 | VCAS was never fast-charged; the output was gated at a slow node | VCAS has its fast-charge copy in CHARGE (ip/perwake_fastcharge.sp); OUT_EN releases the gate clamp in ip/perwake_ps.sp; READY after N_SETTLE clocks; wake bench prints t_wake_ns, t_ready_ns, t_vbd_ns, t_vbp_ns, t_vcas_ns | met at tt (README results) |
| R4 | Fast charge had no current to charge with | During FC_EN a replica copy at the same current density drives each line; the charge budget is written in ip/perwake_fastcharge.sp; gate clamps absorb the driver's turn-on step; wake bench at slow_cold | tt run; slow_cold pending with the corners |
| R5 | The synchroniser needs 60 ns, not 40 ns | EN rises 2 ns after a clock edge in the wake bench (benches/wake_plan.inc); CHARGE appears 58.6 ns after EN in the d_cosim run | answered by the wake bench |
| R6 | The diode-connected PMOS leaves saturation at compression | pa prints pmos_vdg_margin_v at the compression level | open: negative at tt (docs/failures.md); listed in signoff/pending |
| R7 | The oP1dB budget left out the transformer loss | coil_xfmr models Q 10 and k 0.75 on both windings; pa op1db_dbm is read at RFOUT into 50 ohm | tt run; slow_hot pending with the corners |
| R8 | The worst-corner gain derating was optimistic | sp gain row and wake function rows at every corner | tt met; other corners pending |
| R9 | The power-down figure hid the clocked sequencer | Clock gated by sg13g2_lgcp_1 (rtl/perwake_seq.sv); pd bench simulates the synthesised sequencer as kit cells at transistor level (ip/perwake_gl.sp) at fast_hot | pd run at fast_hot (README results) |
| R10 | Stability benches could not see a slowly growing oscillation | idle bench kicks the terminated input with a 100 ps edge and reads 0.1 to 10 GHz 300 ns later (quiet row); K and |Delta| rows | quiet runs at every corner; fast_cold with res bcs is a corner of the row |
| R11 | The level shifter was never tested at its hardest pairing | Own row wake_shifters_vdd_high: wake bench at slow_cold with vdd 3.6 V (VDDL 1.08 V) | see signoff/pending for its state |
| R12 | The CI budget was not added up | Runs x minutes table in the README from a timed typical run; the planted fault aims at function_tt (one corner) | README table |
| case 1 | The clamped gates drain VBP, and no fast charge is left to restore it | Fixed in the circuit and the logic: ip/perwake_ps.sp opens the gate-bias resistors from VBP while CLAMP (switch Msw and a local inverter); rtl/perwake_seq.sv keeps fc_en high in ON until READY, so VBP's fast-charge copy recharges the DC blocks. Own row vbp_after_out_en (wake bench, tt) | see signoff/pending for its state |
| case 2 | Wires between drawn cells and to the coils have no capacitance after layout | Estimated wire loads on GP, GN, LA, LB, DP, DN stand in ip/perwake_rf.sp, outside both cells, so they stay when the cells are extracted; the imbalance rows run with them | fixed in the schematic; to be kept through layout |

The second review asked for its held cases in a file doc/design_review.rst; the project keeps one
review table, this one, and enters both cases here.

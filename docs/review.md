# Perwake review table

Each finding of the design review of the plan (Perwake design review, findings R1 to R12) and each case
of the second review (cases 1 and 2), with the test or run that answers it now, or the part of later
work that will. Figures are from CI's `signoff run signoff/perwake.toml` of 2026-12-22 (the run the
README's results name), from the schematic; no block is drawn yet.

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | The balun's balance is a tuning condition set by node A alone; the MIM corner detunes it | Driver sized for low loaded Q with rppd shunts (ip/perwake_driver.sp header); pa rows imbalance_amp, imbalance_phase at every corner (cap wcs at slow_*, bcs at fast_*) | met at every corner without mismatch: worst 0.86 dB (fast_cold), 5.0 deg (slow_cold) |
| R2 | rppd degeneration alone trades temperature drift for the res corner | gm_p set by rppd source degeneration R_s, node shunts R_t and R_A of the same rppd width; imbalance rows at both temperature ends and both res corners, and the mismatch rows | phase with mismatch met (worst 6.0 deg); amplitude with mismatch missed at fast_cold (1.13 dB), pending |
| R3 | VCAS was never fast-charged; the output was gated at a slow node | VCAS has its fast-charge copy in CHARGE (ip/perwake_fastcharge.sp); OUT_EN releases the gate clamp in ip/perwake_ps.sp; READY after N_SETTLE clocks; wake bench prints t_wake_ns, t_ready_ns, t_vbd_ns, t_vbp_ns, t_vcas_ns | wake_time met at every corner, worst 189.4 ns (slow_hot); t_vcas_ns 75 to 90 ns |
| R4 | Fast charge had no current to charge with | During FC_EN a replica copy at the same current density drives each line; the charge budget is written in ip/perwake_fastcharge.sp; gate clamps absorb the driver's turn-on step; wake bench at slow_cold | wake at slow_cold: wakes in 187.0 ns, function 15.7 dB; charge budget not yet re-derived for every corner |
| R5 | The synchroniser needs 60 ns, not 40 ns | EN rises 2 ns after a clock edge in the wake bench (benches/wake_plan.inc); CHARGE appeared 58.6 ns after EN in a scratch run of ip/perwake.sp with a stub analog top | answered by the wake bench |
| R6 | The diode-connected PMOS leaves saturation at compression | pa prints pmos_vdg_margin_v at the compression level | open: -0.09 to -0.40 V over the corners (failure note 3); listed in signoff/pending |
| R7 | The oP1dB budget left out the transformer loss | coil_xfmr models Q 10 and k 0.75 on both windings; pa op1db_dbm is read at RFOUT into 50 ohm | op1db met at every corner, worst 8.04 dBm (slow_hot) |
| R8 | The worst-corner gain derating was optimistic | sp gain row and wake function rows at every corner | gain met at every corner, worst 13.2 dB (slow_hot); function worst 12.7 dB (slow_hot): little margin |
| R9 | The power-down figure hid the clocked sequencer | Clock gated by sg13g2_lgcp_1 (rtl/perwake_seq.sv); pd bench simulates the synthesised sequencer as kit cells at transistor level (ip/perwake_gl.sp) at fast_hot | pd_current met: 1.04 uA at fast_hot, 0.74 uA of the sequencer's in the clock gate (failure note 7) |
| R10 | Stability benches could not see a slowly growing oscillation | idle bench kicks the terminated input with a 100 ps edge and reads 0.1 to 10 GHz 300 ns later (quiet row); K and \|Delta\| rows | quiet met at every corner (below -229 dBm); K at least 110, \|Delta\| at most 0.915; the driver's own loop margin at fast_cold is not shown separately yet |
| R11 | The level shifter was never tested at its hardest pairing | Own row wake_shifters_vdd_high: wake bench at slow_cold with vdd 3.6 V (VDDL 1.08 V) | met: 185.5 ns |
| R12 | The CI budget was not added up | Runs x minutes table in the README from a timed typical run; the planted fault aims at function_tt (one corner) | README runs table: 62 runs, 13.6 minutes of wall time on 8 cores |
| case 1 | The clamped gates drain VBP, and no fast charge is left to restore it | Fixed in the circuit and the logic: ip/perwake_ps.sp opens the gate-bias resistors from VBP while CLAMP (switch Msw and a local inverter); rtl/perwake_seq.sv keeps fc_en high in ON until READY, so VBP's fast-charge copy recharges the DC blocks. Own row vbp_after_out_en (wake bench, tt). A block run of the fast-charge block with FC_EN low when OUT_EN rose showed the case: VBP fell from 1.03 V to 0.66 V and took about 550 ns to return within 1% | met: 185.7 ns (limit 190 ns) |
| case 2 | Wires between drawn cells and to the coils have no capacitance after layout | Estimated wire loads on GP, GN, LA, LB, DP, DN stand in ip/perwake_rf.sp, outside both cells, so they stay when the cells are extracted; the imbalance rows run with them | fixed in the schematic; not yet shown against a layout (none drawn) |

The second review asked for its held cases in a file doc/design_review.rst; the project keeps one
review table, this one, and enters both cases here.

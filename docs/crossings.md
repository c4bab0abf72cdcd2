# Perwake crossings

The crossings (design review L4; issue "Corners and mismatch closed", item 9) are corners that cross
the locked ones: slow devices cold at the lowest supply, fast devices hot at the lowest supply, and
passives against transistors. They are run once, outside CI, by `make crossings`, from the
configuration crossings/perwake_crossings.toml (its rows hold the specification's limits). The drawn
core (perwake_driver, perwake_ps) is simulated from its C-only extraction, the bias generator, the
fast-charge block, the level shifters and the sequencer's output buffers as schematics (signoff sim's
footer: "Schematic of perwake_bias, perwake_fastcharge"); no mismatch samples.

Run: `make crossings` of commit 7c702c5 (the same circuits as the README's CI run; simulator options
itl1=500 rshunt=1e12, as in the sign-off configuration) on 2026-12-22, 12.5 minutes of wall time on 8
cores. Every row met; no run fell back to the transient operating point. A second run with ngspice's
KLU solver and no rshunt (commit de5f53a, 16.8 minutes) gave figures within 0.01% of these, but for
t_vcas_ns at x_slow_cold (0.37% later)
(Perwake design failures, note 18). The benches: sp, pa at nominal, and wake (the whole macro with its sequencer, the shortest bench
of the blocks that have no bench of their own).

| corner | process | temp | VDD | res, cap, hbt |
|---|---|---|---|---|
| x_slow_cold | ss | -40 C | 3.0 V | typical |
| x_fast_hot_3v0 | ff | 85 C | 3.0 V | typical |
| x_ss_passives_bcs | ss | 27 C | 3.0 V | bcs |
| x_ff_passives_wcs | ff | 27 C | 3.6 V | wcs |

## Rows (limits of the specification)

| row | figure | limit | x_slow_cold | x_fast_hot_3v0 | x_ss_passives_bcs | x_ff_passives_wcs | state |
|---|---|---|---|---|---|---|---|
| x_gain | sp.s21_db | at least 12 dB | 17.66 | 16.01 | 14.72 | 19.53 | met |
| x_rollett_k | sp.k_min | at least 1 | 169.4 | 190.4 | 239.9 | 127.7 | met |
| x_rollett_delta | sp.delta_max | at most 1 | 0.914 | 0.914 | 0.915 | 0.913 | met |
| x_op1db | pa.op1db_dbm | at least 6 dBm | 10.26 | 9.58 | 10.20 | 11.04 | met |
| x_imbalance_amp | pa.imb_amp_db | at most 1 dB | 0.153 | 0.516 | 0.377 | 0.203 | met |
| x_imbalance_phase | pa.imb_phase_deg | at most 8 deg | 1.03 | 0.85 | 2.90 | 2.94 | met |
| x_function | wake.gain_db | at least 12 dB | 17.26 | 15.63 | 14.60 | 18.87 | met |
| x_wake_time | wake.t_wake_ns | at most 300 ns | 182.0 | 179.9 | 181.4 | 178.7 | met |

## Figures printed and held by no row

| figure | budget | x_slow_cold | x_fast_hot_3v0 | x_ss_passives_bcs | x_ff_passives_wcs |
|---|---|---|---|---|---|
| sp.s21_min_band_db (2.40 to 2.48 GHz) | 14.3 dB (slow_hot, plan) | 17.54 | 15.82 | 14.40 | 19.11 |
| sp.s21_peak_ghz | - | 2.442 | 2.422 | 2.495 | 2.389 |
| sp.s11_max_db | -10 dB (stretch) | -6.47 | -6.48 | -5.81 | -7.01 |
| pa.imb_amp_worst_db (every level) | 0.8 dB (plan) | 0.153 | 0.516 | 0.377 | 0.203 |
| pa.imb_phase_worst_deg (every level) | 6.5 deg (plan) | 1.03 | 0.91 | 2.90 | 3.28 |
| pa.pae_pct | 8 % (stretch) | 21.3 | 16.1 | 19.1 | 18.1 |
| pa.am_pm_deg | - | -4.60 | -5.44 | -6.23 | -3.81 |
| pa.vstress_max_v | 3.6 V | 3.57 | 3.32 | 3.46 | **4.20** (cascodes, VDD 3.6 V) |
| pa.pmos_vdg_margin_v | positive | **-0.19** | **-0.37** | **-0.28** | **-0.51** |
| wake.t_vbp_ns | 190 ns (own row) | 171.8 | 171.9 | 174.3 | 166.5 |
| wake.t_ready_ns | - | 198.5 | 198.5 | 198.5 | 198.5 |

## What the crossings found

- No block stops working and no row of the specification is missed at the crossings, so no crossing
  was added to the sign-off configuration as a row of its own.
- The passives against the transistors move the tank: the carrier sits on the low side of the peak
  with low-side passives (peak 2.495 GHz, band minimum 14.40 dB at x_ss_passives_bcs) and on its high
  side with high-side ones (peak 2.389 GHz). The balance holds (0.38 dB, 2.9 deg) at both.
- The two budget figures that miss at the locked corners miss here too, worst where VDD is 3.6 V: the
  cascodes' drain-source voltage reaches 4.20 V at x_ff_passives_wcs (budget 3.6 V), and the driver
  PMOS's gate-drain margin is negative at every crossing (-0.19 to -0.51 V). Both stand in
  signoff/pending with their three recorded attempts (Perwake design failures, notes 12 and 13).

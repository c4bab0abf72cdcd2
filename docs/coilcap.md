# Perwake winding-capacitance sweep

The coils are physical pi models computed from their spiral geometry (ip/coils.lib), and no EM
solver is on this machine, so their winding capacitances are estimates: parallel plates, no
fringing. The sweep (design review P4, Q3) runs every coil's winding capacitance at 0.7 and 1.3 of
its model (coil_cw_scale, which both coils read; the series R is solved again, so Q stays at the
specification's 12 and 10), on the pa bench at the typical corner and at the corners where the gate
balance is worst (fast_hot in amplitude, slow_cold in phase, in the scratch pa runs of the tank's
re-fit). It runs outside CI, `make coilcap`, from sweeps/perwake_coilcap.toml, whose rows hold the
specification's limits.

Run: `make coilcap` of commit c6f16fb on 2026-12-23, 3.4 minutes of wall time on 8 cores (beside
four scratch wake runs). The README's CI run (commit 3169d70) differs from it in the model bench's
fit band, VDDL's decoupling (2 pF, damped in series), the wake runs' length and the pa plan's first
step at 5 ns instead of 20 ns; the sweep was not run again on it. The drawn core from its C-only extraction, the other
blocks as schematics ("met on the schematic" is signoff sim's wording); in the package; nominal, no
mismatch samples. Every row met.

| row (figure) | limit | winding C | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| c_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 0.7 x | 0.265 | 0.391 | 0.225 |
| c_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 1.3 x | 0.305 | 0.272 | 0.699 |
| c_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 0.7 x | 0.98 | 0.65 | 3.13 |
| c_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 1.3 x | 4.92 | 6.29 | 3.11 |
| c_op1db (pa.op1db_dbm) | at least 6 dBm | 0.7 x | 11.11 | 10.58 | 11.06 |
| c_op1db (pa.op1db_dbm) | at least 6 dBm | 1.3 x | 10.79 | 10.36 | 10.82 |

The worst are 0.70 dB (fast_hot, 1.3 x) and 6.3 deg (slow_cold, 1.3 x), against the specification's
1.0 dB and 8 deg at the compression level; the plan's budget for corners and mismatch together is
0.8 dB and 6.5 deg, which the phase at slow_cold and 1.3 x uses almost whole, before mismatch.
A larger winding capacitance lowers the tank's resonance: the phase error grows by about 3 to 4 deg
at 1.3 x. The tank coil's 4 um space (the PCell's default is 2.1 um) already halves that: with 6 rings
at 2.1 um the small-signal phase moved +-4.8 deg at 0.7 and 1.3 x, with 5 rings at 4 um +-2.8 deg
(scratch .ac runs at tt; Perwake design failures, note 29).

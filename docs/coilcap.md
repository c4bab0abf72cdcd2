# Perwake winding-capacitance sweep

The coils are physical pi models computed from their spiral geometry (ip/coils.lib), and no EM
solver is on this machine, so their winding capacitances are estimates: parallel plates, no
fringing. The sweep (design review P4, Q3) runs every coil's winding capacitance at 0.7 and 1.3 of
its model (coil_cw_scale, which both coils read; the series R is solved again, so Q stays at the
specification's 12 and 10), on the pa bench at the five corners of the sign-off (design review S4:
the worst corners moved with the rated-length core, so the sweep no longer picks three). It runs
outside CI, `make coilcap`, from sweeps/perwake_coilcap.toml, whose rows hold the specification's
limits.

Run: `make coilcap` of commit 4962a51 on 2026-12-24, 6.4 minutes of wall time on 8 cores: the
rated-length core (every hv device at the length the kit rates), the power stage on VDDPA, the
cascode gates at VDD with their own caps. The drawn core from its C-only extraction, the other
blocks as schematics ("met on the schematic" is signoff sim's wording); in the package; nominal, no
mismatch samples. Every row met.

| row (figure) | limit | winding C | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| c_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 0.7 x | 0.395 | 0.226 | 0.141 | 0.687 | 0.522 |
| c_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 1.3 x | 0.223 | 0.367 | 0.454 | 0.038 | 0.117 |
| c_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 0.7 x | 1.97 | 0.28 | 5.07 | 1.79 | 4.34 |
| c_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 1.3 x | 0.79 | 0.72 | 3.89 | 3.00 | 2.96 |
| c_op1db (pa.op1db_dbm) | at least 6 dBm | 0.7 x | 8.87 | 9.12 | 7.32 | 9.18 | 8.55 |
| c_op1db (pa.op1db_dbm) | at least 6 dBm | 1.3 x | 9.03 | 9.36 | 7.27 | 9.33 | 8.65 |

Printed by the same runs, held by no row of the sweep: the greatest device voltage up to 0 dBm
(pa.vstress_top_v) 3.05 V (slow_hot) to 4.17 V (fast_cold, 0.7 x); the winding capacitance moves it
by at most 0.17 V (the stress rows stand in signoff/pending; Perwake design failures, note 34).

The worst are 0.69 dB (fast_cold, 0.7 x) and 5.1 deg (slow_hot, 0.7 x), against the specification's
1.0 dB and 8 deg at the compression level; the plan's budget for corners and mismatch together is
0.8 dB and 6.5 deg. The compression point's worst, 7.27 dBm at slow_hot (1.3 x), is under the plan's
7.5 dBm (design review W4; signoff/pending), the specification's 6 dBm met. In amplitude the smaller
winding capacitance is the worse end at tt and the fast corners, the larger at the slow corners (not
analysed further). The tank coil's 4 um space (the PCell's default is 2.1 um) halves the phase's
sensitivity: with 6 rings at 2.1 um the small-signal phase moved +-4.8 deg at 0.7 and 1.3 x, with 5
rings at 4 um +-2.8 deg (scratch .ac runs at tt, an earlier core; Perwake design failures, note 29).

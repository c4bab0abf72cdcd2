# Perwake IREF sweep

IREF is specified as 50 uA +-10% (design review P5; the datasheet's operating conditions). The sweep
holds the gain, the compression point, the gate balance and the wake-up at both ends of that range,
45 and 55 uA (iref_scale 0.9 and 1.1 of the bench's PMOS mirror's reference), at the five corners of
the sign-off. It runs outside CI, `make iref`, from the configuration sweeps/perwake_iref.toml, whose
rows hold the specification's limits; CI holds one own row per figure at the corner and end where
this sweep finds it worst (signoff/perwake.toml: gain_iref_low, imbalance_amp_iref,
wake_time_iref_low).

Run: `make iref` of commit bdccfe0 on 2026-12-23, 17.9 minutes of wall time on 8 cores. The
README's CI run (commit 3169d70) differs from it in the model bench's fit band, the coils'
winding-capacitance scale (1) passed explicitly at the analog top, VDDL's decoupling (2 pF, damped
in series; Perwake design failures, note 32), wake runs ending at 600 ns instead of 800 ns, and the
pa plan's first step at 5 ns instead of 20 ns; the sweep was not run again on it. Its own rows in CI
3169d70 at the worst corners below: gain_iref_low 15.27 dB (fast_hot, 45 uA), imbalance_amp_iref
0.59 dB (fast_hot, 45 uA), wake_time_iref_low 188.5 ns (slow_hot, 45 uA), all met. The
drawn core (perwake_driver, perwake_ps) from its C-only extraction, the other blocks as schematics
(signoff sim's footer says "Schematic of perwake_bias, perwake_fastcharge, perwake_decap"; its table
says "met on the schematic" for every row, as a `signoff sim` run does); every bench in the package
(benches/package.inc); the pa bench at nominal, no mismatch samples. Every row met.

| row (figure) | limit | IREF | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| i_gain (sp.s21_db) | at least 12 dB | 45 uA | 17.53 | 18.85 | 15.81 | 18.57 | 15.22 |
| i_gain (sp.s21_db) | at least 12 dB | 55 uA | 19.38 | 20.83 | 17.55 | 20.5 | 17.05 |
| i_op1db (pa.op1db_dbm) | at least 6 dBm | 45 uA | 10.74 | 10.21 | 9.298 | 11.7 | 10.54 |
| i_op1db (pa.op1db_dbm) | at least 6 dBm | 55 uA | 11.06 | 10.55 | 9.625 | 12.03 | 11.12 |
| i_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 45 uA | 0.1936 | 0.09257 | 0.5589 | 0.07933 | 0.6603 |
| i_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 55 uA | 0.1568 | 0.2135 | 0.2594 | 0.4838 | 0.2575 |
| i_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 45 uA | 0.5536 | 1.988 | 0.8101 | 1.588 | 1.408 |
| i_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 55 uA | 3.147 | 4.715 | 1.655 | 4.454 | 1.193 |
| i_function (wake.gain_db) | at least 12 dB | 45 uA | 17.23 | 18.37 | 15.47 | 18.26 | 15.09 |
| i_function (wake.gain_db) | at least 12 dB | 55 uA | 18.98 | 20.09 | 17.12 | 20.09 | 16.83 |
| i_wake_time (wake.t_wake_ns) | at most 300 ns | 45 uA | 179.2 | 184.6 | 188.7 | 174.1 | 176.1 |
| i_wake_time (wake.t_wake_ns) | at most 300 ns | 55 uA | 178.7 | 185.3 | 189.6 | 173.7 | 175.5 |

Where each is worst, and the own rows that CI holds:
- gain: fast_hot at 45 uA, 15.22 dB (a 10% lower reference takes about 1.8 dB of gain at every
  corner: the stack currents follow IREF): row gain_iref_low;
- amplitude imbalance: fast_hot at 45 uA, 0.66 dB: row imbalance_amp_iref;
- wake time at 45 uA (the issue's end for it): slow_hot, 188.7 ns: row wake_time_iref_low (at 55 uA
  slow_hot is 0.9 ns longer, 189.6 ns);
- phase error: slow_cold at 55 uA, 4.7 deg; compression point: slow_hot at 45 uA, 9.30 dBm (no own
  rows: the issue asks for gain, amplitude imbalance and wake time).

A miss that no row of this sweep holds. The wake runs also print VBP's settling after OUT_EN
(wake.t_vbp_ns, the own row vbp_after_out_en, 190 ns, at the nominal reference): at slow_hot with
55 uA it is 237.9 ns (45 uA: 182.8 ns; the other corners 164.9 to 173.7 ns). When FC_EN falls at
READY the fast-charge block's PF collapses and dips the reference (VREFN), the replicas' lines dip
about 1.5% and recover in about 40 ns, and VBP behind its 10 kohm filter stays more than 1% low until
then (Perwake design failures, note 31). It stands in signoff/pending.

# Perwake IREF sweep

IREF is specified as 50 uA +-10% (design review P5; the datasheet's operating conditions). The sweep
holds the gain, the compression point, the gate balance and the wake-up at both ends of that range,
45 and 55 uA (iref_scale 0.9 and 1.1 of the bench's PMOS mirror's reference), at the five corners of
the sign-off. It runs outside CI, `make iref`, from the configuration sweeps/perwake_iref.toml, whose
rows hold the specification's limits; CI holds one own row per figure at the corner and end where
this sweep finds it worst (signoff/perwake.toml: gain_iref_low, imbalance_amp_iref,
wake_time_iref_low).

Run: `make iref` of commit 4962a51 on 2026-12-24, 19.2 minutes of wall time on 8 cores (a first run
of 8904908 on 2026-12-23 printed the same figures to the digits below: no circuit, bench or plan that
the sweep reads changed between them): the
rated-length core (every hv device at the length the kit rates), the power stage on VDDPA, the
cascode gates at VDD with their own caps, the bias blocks re-sized. The drawn core (perwake_driver,
perwake_ps) from its C-only extraction, the other blocks as schematics (signoff sim's footer says
"Schematic of perwake_bias, perwake_fastcharge, perwake_decap"; its table says "met on the
schematic" for every row, as a `signoff sim` run does); every bench in the package
(benches/package.inc); the pa bench at nominal, no mismatch samples. Every row met.

| row (figure) | limit | IREF | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| i_gain (sp.s21_db) | at least 12 dB | 45 uA | 16.34 | 17.85 | 13.65 | 18.93 | 14.37 |
| i_gain (sp.s21_db) | at least 12 dB | 55 uA | 17.98 | 19.44 | 14.87 | 20.71 | 16.09 |
| i_op1db (pa.op1db_dbm) | at least 6 dBm | 45 uA | 8.852 | 9.208 | 7.319 | 9.138 | 8.397 |
| i_op1db (pa.op1db_dbm) | at least 6 dBm | 55 uA | 9.083 | 9.208 | 7.057 | 9.374 | 8.764 |
| i_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 45 uA | 0.122 | 0.009427 | 0.1081 | 0.3825 | 0.2159 |
| i_imbalance_amp (pa.imb_amp_db) | at most 1 dB | 55 uA | 0.05513 | 0.1165 | 0.1987 | 0.3421 | 0.1896 |
| i_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 45 uA | 2.572 | 0.9034 | 5.495 | 1.077 | 4.97 |
| i_imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 55 uA | 0.3468 | 1.15 | 3.686 | 3.568 | 2.474 |
| i_function (wake.gain_db) | at least 12 dB | 45 uA | 15.9 | 17.27 | 13.16 | 18.15 | 14.04 |
| i_function (wake.gain_db) | at least 12 dB | 55 uA | 17.3 | 18.52 | 14.15 | 19.52 | 15.58 |
| i_wake_time (wake.t_wake_ns) | at most 300 ns | 45 uA | 183.3 | 189.4 | 195.8 | 175.8 | 179 |
| i_wake_time (wake.t_wake_ns) | at most 300 ns | 55 uA | 182.4 | 188.5 | 195.8 | 175.1 | 178.2 |

Where each is worst, and the own rows that CI holds (moved with this run where the worst moved;
design review S4):
- gain: slow_hot at 45 uA, 13.65 dB (45 uA gives 1.2 to 1.8 dB less than 55 uA at every corner:
  the stack currents follow IREF): row gain_iref_low, moved from fast_hot (bdccfe0's worst);
- amplitude imbalance: fast_cold at 45 uA, 0.38 dB: row imbalance_amp_iref, moved from fast_hot;
- wake time at 45 uA (the issue's end for it): slow_hot, 195.8 ns: row wake_time_iref_low (55 uA
  gives the same 195.8 ns there);
- phase error: slow_hot at 45 uA, 5.5 deg; compression point: slow_hot at 55 uA, 7.06 dBm (no own
  rows: the issue asks for gain, amplitude imbalance and wake time). The compression point at
  slow_hot is under the plan's 7.5 dBm budget (design review W4) at both ends of IREF; it stands in
  signoff/pending with the nominal figure.

VBP's settling after OUT_EN (wake.t_vbp_ns, the own row vbp_after_out_en, 190 ns, at the nominal
reference), which bdccfe0's sweep found at 237.9 ns at slow_hot with 55 uA (Perwake design
failures, note 31): 163.7 to 176.3 ns at both ends of IREF and every corner (slow_hot 170.7 ns at
45 uA, 171.3 ns at 55 uA), after VBP's copy, FCL's edge, PF's compensation and VBP's 16 pF filter
(note 40). Its row in signoff/pending is removed.

| figure | IREF | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| wake.t_vbp_ns (own row vbp_after_out_en, at most 190 ns at 50 uA) | 45 uA | 170.9 | 163.7 | 170.7 | 175.2 | 176.3 |
| wake.t_vbp_ns | 55 uA | 171.5 | 163.8 | 171.3 | 174.6 | 175.8 |

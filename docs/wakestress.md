# Perwake wake stress sweep

The stress rows hold every hv device of the RF path to 3.6 V between any two of its terminals, read
between the device's own terminals (benches/stress_probes.inc), in every state. CI reads the power-down
state at every corner (row stress_power_down, -10 dBm at the input) and the EN and OUT_EN edges at
full drive in one wake run: fast_cold, 3.6 V, with the rated maximum input of 0 dBm throughout and a
re-wake (row stress_edges; design review V5). This sweep runs that wake-up, EN low and re-wake at 0 dBm
at the five corners of the sign-off and their eight fixed-seed mismatch samples, outside CI: `make
wakestress`, from sweeps/perwake_wakestress.toml, whose two rows hold the 3.6 V limit (stress_edges
over the whole run, stress_power_down before EN's first rise).

Runs, on 2026-12-24: the typical corner's eight samples from `make wakestress` of commit 4962a51 (the
sweep's rows then named no corners, so it ran the typical corner alone: Perwake design failures,
note 46), its eight runs side by side in about 11 minutes; the other four corners' 32 samples from `signoff sim
sweeps/perwake_wakestress.toml wake --corner slow_cold,slow_hot,fast_cold,fast_hot` on the same tree
with the rows' corners listed (committed as 094b9eb), 37 minutes of wall time on 8 cores, about 10.5
minutes a run. The nominal runs (no mismatch) are not part of the sweep; CI's stress_edges run is
fast_cold's. The drawn core from its C-only extraction, the other blocks as schematics; in the
package. signoff sim's verdicts: both rows missed.

| corner | greatest device voltage over the run (V), least to greatest sample | the device and terminals | power-down at 0 dBm (V) | wake time, re-wake (ns) |
|---|---|---|---|---|
| tt | 3.614 to 3.618 | gate clamp, gate-drain | 3.485 to 3.486 | 180.9 to 181.2 |
| slow_cold | 3.593 to 3.634 | cascode, drain-source | 3.027 | 184.4 to 184.8 |
| slow_hot | 3.288 to 3.290 | driver NMOS, gate-drain | 3.287 to 3.289 | 192.5 to 193.1 |
| fast_cold | 4.391 to 4.426 | cascode, drain-source | 3.644 to 3.646 | 173.5 to 173.8 |
| fast_hot | 3.886 to 3.889 | gate clamp, gate-drain | 3.875 to 3.876 | 177.2 to 177.6 |

Rows: stress_edges missed in 29 of the 40 runs (worst 4.426 V, fast_cold sample 2), stress_power_down
in 16 (worst 3.876 V, fast_hot sample 4; every fast_cold and fast_hot sample). The wake time at 0 dBm
stays under 300 ns everywhere (no row of this sweep).

What the runs show (the typical corner's sample 1 read across the run's states; the others by their
greatest figure only):
- full drive at fast_cold: the cascodes' drain-source at 0 dBm, as on the pa bench (Perwake design
  failures, note 34);
- the OUT_EN edge: at tt the gate clamp's gate-drain peaks 3.618 V at 501 ns, as the clamp is released
  while the driver already drives the gate below VSSPA (CLAMP still at VDD); at fast_hot 3.889 V, the
  same device;
- power-down at 0 dBm: the driver NMOS, off, with its drain at VDD and the tone on its gate (note 43),
  3.876 V at fast_hot; 3.646 V at fast_cold; at tt 3.486 V, under the limit;
- EN low after full drive: the cascodes' drain-source peaks at 3.58 V at tt as the stage stops (245 ns).

These stand in signoff/pending under the two rows that CI runs (stress_edges, stress_power_down).

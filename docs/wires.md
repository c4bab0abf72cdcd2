# Perwake wire sweep

The bond wires are the package model's estimates (benches/package.inc: 1 nH and 0.3 ohm a wire, a
pair on VDDPA and on each ground pin), and K's least moves with each wire (design review S1): one
doubled point is no worst case. The sweep runs each pin's wires at half and at twice their
inductance, one pin at a time (pkg_l_<pin>), and every wire doubled at once (pkg_gscale and
pkg_sscale 2), on the sp bench at the five corners of the sign-off. It runs outside CI, `make wires`,
from sweeps/perwake_wires.toml, whose rows hold the specification's limits (K at least 1, |Delta| at
most 1); CI holds one own row of it, rollett_k_all_doubled (every wire doubled at fast_cold).

Run: `make wires` of commit 8904908 on 2026-12-23, about a minute of wall time on 8 cores. The drawn
core from its C-only extraction, the other blocks as schematics ("met on the schematic" is signoff
sim's wording); in the package; nominal, no mismatch samples. Every row met.

K's least over 0.1 to 10 GHz, and the frequency where it falls:

| wires | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| VDD 0.5x | 5.29 (10.00 GHz) | 4.10 (10.00 GHz) | 6.21 (10.00 GHz) | 5.07 (4.93 GHz) | 7.56 (10.00 GHz) |
| VDD 2x | 5.17 (10.00 GHz) | 4.09 (10.00 GHz) | 6.19 (10.00 GHz) | 3.70 (2.31 GHz) | 6.55 (5.53 GHz) |
| VDDPA 0.5x | 5.83 (10.00 GHz) | 4.81 (10.00 GHz) | 6.83 (9.74 GHz) | 4.54 (2.30 GHz) | 6.62 (5.59 GHz) |
| VDDPA 2x | 3.71 (10.00 GHz) | 3.01 (10.00 GHz) | 3.53 (10.00 GHz) | 3.93 (10.00 GHz) | 5.00 (10.00 GHz) |
| VDDL 0.5x | 5.96 (10.00 GHz) | 4.65 (10.00 GHz) | 6.84 (10.00 GHz) | 4.43 (2.32 GHz) | 6.86 (5.44 GHz) |
| VDDL 2x | 4.88 (10.00 GHz) | 3.89 (10.00 GHz) | 5.83 (10.00 GHz) | 4.39 (4.79 GHz) | 6.48 (5.12 GHz) |
| VSS 0.5x | 5.39 (10.00 GHz) | 4.14 (10.00 GHz) | 6.26 (10.00 GHz) | 4.91 (4.89 GHz) | 7.51 (5.04 GHz) |
| VSS 2x | 5.22 (10.00 GHz) | 4.14 (10.00 GHz) | 6.25 (10.00 GHz) | 3.06 (2.31 GHz) | 6.22 (5.90 GHz) |
| VSSPA 0.5x | 6.02 (10.00 GHz) | 4.92 (10.00 GHz) | 7.16 (9.82 GHz) | 4.79 (2.30 GHz) | 6.92 (5.71 GHz) |
| VSSPA 2x | 3.77 (10.00 GHz) | 3.04 (10.00 GHz) | 3.62 (10.00 GHz) | 3.95 (10.00 GHz) | 5.09 (10.00 GHz) |
| RFGND 0.5x | 7.42 (2.32 GHz) | 5.82 (2.29 GHz) | 11.82 (2.32 GHz) | 4.45 (2.32 GHz) | 9.68 (2.34 GHz) |
| RFGND 2x | 2.90 (10.00 GHz) | 2.63 (10.00 GHz) | 3.66 (8.71 GHz) | 2.35 (10.00 GHz) | 3.21 (10.00 GHz) |
| every wire 2x | 1.50 (10.00 GHz) | 1.45 (10.00 GHz) | 1.48 (10.00 GHz) | 1.45 (10.00 GHz) | 1.56 (10.00 GHz) |

|Delta| stays between 0.871 and 0.890 in every case (0.889 at fast_hot with every wire doubled).
With one pin's wires changed, K's least is 2.35 (RFGND doubled, fast_cold); with every wire doubled
1.45 (slow_cold and fast_cold). Where K's least sits at 10 GHz it still falls at the top of the
specification's range; the sweep reads no frequency above it.

S21 at 2.44 GHz moves by at most 0.3 dB with one pin's wires (14.16 dB at slow_hot with VDD's wire
halved, the least; 20.02 dB at fast_cold with RFGND's doubled, the greatest). S11's worst across the
band moves more: -6.91 dB at fast_cold with VDD's wire halved, -10.06 dB there with every wire
doubled. A stiffer VDD or VSS lowers the impedance that the input match had used (Perwake design
failures, note 27): the stretch S11 of -10 dB is met at every corner only with every wire doubled.

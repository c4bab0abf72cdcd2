# Perwake

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller on IHP SG13G2, at
transistor level on the open kit. It takes a single-ended 50 ohm input and delivers at least 6 dBm
output 1 dB compression into 50 ohm. Its driver is an active balun: an sg13_hv PMOS, a tank coil with
its parallel MIM cap, and an sg13_hv NMOS are stacked across the supply, and the PMOS gate is fed from
the NMOS drain, so the stage turns the single-ended input into a differential drive with no input
transformer. A differential cascode power stage drives a lumped output transformer into 50 ohm. A bias
generator mirrored from a bench reference current, a fast-charge path with power-down switches, and a
SystemVerilog sequencer give it a defined wake-up from power-down.

## Block diagram

```
                   VDD                                  VDD (primary centre tap)
                    |                                    |
                 rppd R_s                       DP -- L_p --+-- L_p -- DN      L_s (Q 10, k 0.75)
                    |                            |   coil_xfmr         |   RFOUT --+-- 50 ohm
               [PMOS_d] gate <--------+        [CAS]                 [CAS]         |
                    |                 |          |                     |          VSS
                    A --||-- GP ------+-------> [CS]                 [CS] <----- GN
                    |                 |          |                     |          |
          coil_tank || C_t || R_t     |         VSS                   VSS         |
                    |                 |      gates biased from VBP through rppd,  |
                    B --||-- GN ------+---   clamped to VSS until OUT_EN ---------+
                    |
  RFIN --||--+--> [NMOS_d]        driver: active balun, PMOS gate fed from the NMOS drain (B)
             |      |
        rppd 50 ohm VSS
          to VBD

  IREF -> perwake_bias -> VREFN, VBD_RAW, VBP_RAW, VCAS_RAW -> perwake_fastcharge (filters, 10-20x
          fast-charge copies, power-down pull-downs, CLAMP) -> VBD, VBP, VCAS
  CLK, EN -> perwake_seq (SystemVerilog, VDDL, clock gated by sg13g2_lgcp_1) -> kit buffers ->
          level shifters -> FC_EN, BIAS_EN, OUT_EN; READY
```

| file | block |
|---|---|
| ip/perwake_driver.sp | active-balun driver |
| ip/perwake_ps.sp | differential cascode power stage, gate clamps, gate-bias switch |
| ip/perwake_bias.sp | bias generator (replicas of the driver and power-stage devices, cascode voltage) |
| ip/perwake_fastcharge.sp | level shifters, bias-line filters, fast-charge copies, pull-downs, CLAMP |
| ip/perwake_lvlshift.sp | VDDL to VDD level shifter |
| ip/coils.lib | lumped tank coil (Q 12) and output transformer (Q 10, k 0.75, an assumption) |
| ip/perwake_rf.sp | analog top with the wire loads between the cells and to the coils |
| ip/perwake.sp | whole macro: perwake_rf and the sequencer in ngspice's d_cosim (Icarus) |
| ip/perwake_gl.sp | whole macro with the sequencer synthesised to kit cells, for power-down current |
| rtl/perwake_seq.sv | wake-up sequencer: OFF, CHARGE, BIAS, ON, READY |
| perwake/ | measurements (product code): tone fits, compression, imbalance, K and Delta, wake time, PAE |
| benches/ | ngspice decks sp, pa, wake, idle, pd and their plans |

## Results

RESULTS_TABLE

## Commands

    make          # builds the sequencer (Icarus, yosys, its SPICE), then the whole macro's wake-up at typical
    make check    # builds everything, runs the measurement tests, signs off signoff/*.toml, prints signoff/pending

`make check` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice 45, Icarus Verilog,
Yosys, Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in
signoff/pending the verdict is `SIGNOFF OPEN`: the macro is not signed off.

## Runs and minutes

RUNS_TABLE

## Assumptions and limits of the models
- The coils are lumped models of the project's own (the kit has no inductor model): a series resistor
  sets Q at 2.44 GHz, and the transformer's coupling of 0.75 is an assumption.
- All figures so far are from the schematic, with estimated wire loads (the kit's cparasitic) and
  estimated MIM bottom-plate capacitance; no block is drawn yet.
- ngspice's devices are silent in transient: the idle bench kicks the input with a real edge to show a
  slowly growing oscillation instead of waiting for noise.

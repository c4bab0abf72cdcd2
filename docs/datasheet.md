# Perwake datasheet

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller, on IHP SG13G2 (the
open kit, sg13_hv devices at 3.3 V). It takes a single-ended 50 ohm input and drives 50 ohm through a
lumped output transformer, with at least 6 dBm output 1 dB compression. An active balun (PMOS gate fed
from the NMOS drain, no input transformer) drives a differential cascode power stage; a bias generator
with a fast-charge path and a SystemVerilog sequencer give a defined wake-up from power-down.

State of this sheet: the macro is not signed off (the verdict of its sign-off is SIGNOFF OPEN; the
rows and parts still open are in "Open items" below and in signoff/pending). Only the driver and the
power stage are drawn; the bias generator, the fast-charge block, the level shifters and the wires
between the cells are schematics and estimates, and the coils are lumped models (the kit has no
inductor model; the transformer's k = 0.75 and Q = 10 are assumptions, not measurements).

RESULTS-RUN

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RFIN | in | RF | single-ended input, 50 ohm termination to the NMOS bias, AC-coupled inside (8.2 pF) |
| RFOUT | out | RF | single-ended output into 50 ohm: the transformer's secondary, other end at VSS (DC at 0 V) |
| VDD, VSS | supply | 3.0 to 3.6 V | driver, power stage (through the primary's centre tap), bias |
| VDDL | supply | 1.08 to 1.32 V | sequencer and the level shifters' inputs; any VDDL with any VDD |
| IREF | in | VDD | 50 uA reference current sunk from the system; opened in power-down |
| CLK | in | VDDL | 50 MHz; gated off inside while EN is low |
| EN | in | VDDL | 0: power-down, asynchronous and immediate; rising: wake-up |
| READY | out | VDDL | 1 once the output has settled (N_SETTLE clocks after the output is enabled) |

## Operating conditions

| quantity | range | corners of the sign-off |
|---|---|---|
| VDD | 3.0 to 3.6 V | 3.0 V at slow_cold and slow_hot, 3.3 V at tt, 3.6 V at fast_cold and fast_hot |
| VDDL | 1.08 to 1.32 V | 1.08, 1.2, 1.32 V with the same corners; VDDL 1.08 V with VDD 3.6 V in an own row |
| temperature | -40 to 85 C | -40 C (cold), 27 C (tt), 85 C (hot) |
| process | ss, tt, ff with the resistor, MIM and HBT corners | wcs with ss, bcs with ff |
| carrier | 2.40 to 2.48 GHz, 2.44 GHz centre | |
| source, load | 50 ohm, 50 ohm | |
| VDD feed | through a bond wire of 1 nH and 0.3 ohm in the idle bench (the quiet row) | |

Wake-up: EN rises (asynchronous to CLK); two clocks release the reset synchroniser, then CHARGE
(fast charge and bias, N_FC = 3 clocks), BIAS (N_BIAS = 2), ON (output enabled, N_SETTLE = 2), READY.
With EN 2 ns after a clock edge, READY comes 198.5 ns after EN at tt (CI run below); EN low powers
down at once, and a new EN edge after 100 ns wakes the macro as from cold (the rewake row).

RESULTS-TABLE

## Plots

PLOTS

## Model

MODEL

## Open items

OPEN

## Files for an integrator

`make s2p` writes build/s2p/perwake_<corner>.s2p (Touchstone 1.1, GHz, RI, 50 ohm; port 1 RFIN,
port 2 RFOUT), one for each corner, from the sp bench of the extracted core with the controls on.

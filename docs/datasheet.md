# Perwake datasheet

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller, on IHP SG13G2 (the
open kit, sg13_hv devices at 3.3 V). It takes a single-ended 50 ohm input and drives 50 ohm through a
lumped output transformer, with at least 6 dBm output 1 dB compression. An active balun (PMOS gate fed
from the NMOS drain, no input transformer) drives a differential cascode power stage; a bias generator
with a fast-charge path and a SystemVerilog sequencer give a defined wake-up from power-down.

State of this sheet: `signoff run` gave SIGNOFF PASS for the macro's configuration and for both drawn
cells' in the CI run named below: every row of the specification and every row of the project's own
is met at every corner, in the package, and the four planted faults were caught. The project's own
open items (the plan's budgets for device stress, the balance over every level and the driver PMOS's
saturation, a finding of the IREF sweep, the stretch S11 and the operating point's convergence aid)
stand in signoff/pending and under "Open items" below. Only the driver and the power stage are drawn;
the bias generator, the fast-charge block, the level shifters, the decoupling and the wires between
the cells are schematics and estimates. The coils are the project's physical pi models computed from
spiral geometry (the kit has no inductor model and no EM solver is on this machine); Q (12, 10) and
the transformer's k = 0.75 are the specification's assumptions, not measurements.

All figures on this sheet come from one run, unless a line names another: "CI 3169d70", `.ci/run` on
a clean clone of commit 3169d70 with an empty HOME (`make`, then `make check`), on 2026-12-23: 29.8
minutes of wall time on 8 cores. Each figure names its source: "extracted core" is the whole macro
with the drawn driver and power stage from their C-only extraction and the other blocks as
schematics, in the package below; "model" is perwake/model.py fitted at that corner; the logic's
rows come from Icarus and the kit's stock OpenROAD flow.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RFIN | in | RF | single-ended input, 50 ohm termination to the NMOS bias, AC-coupled inside (8.2 pF) |
| RFOUT | out | RF | single-ended output into 50 ohm: the transformer's secondary, other end at RFGND (DC at 0 V) |
| VDD | supply | 3.0 to 3.6 V | driver, bias, fast-charge, level shifters, the cascode gates' feeds |
| VDDPA | supply | VDD's supply | the power stage: the primary's centre tap and its VDDPA-VSSPA bank; bond it on two wires of its own, tied to VDD's supply on the board |
| VSS | ground | 0 V | driver, input termination, bias, fast-charge, level shifters, sequencer; the only substrate tie |
| VSSPA | ground | 0 V | the power stage's sources, gate clamps and cascode gate caps; does not tap the substrate |
| RFGND | ground | 0 V | the secondary's cold end and its tuning cap; return it at the RFOUT pad |
| VDDL | supply | 1.08 to 1.32 V | sequencer and the level shifters' inputs; any VDDL with any VDD |
| IREF | in | VDD | 50 uA +-10% reference current sunk from the system; opened in power-down |
| CLK | in | VDDL | 50 MHz; gated off inside while EN is low |
| EN | in | VDDL | 0: power-down, asynchronous and immediate; rising: wake-up |
| READY | out | VDDL | 1 once the output has settled (N_SETTLE clocks after the output is enabled) |

## Operating conditions

| quantity | range | corners of the sign-off |
|---|---|---|
| VDD | 3.0 to 3.6 V | 3.0 V at slow_cold and slow_hot, 3.3 V at tt, 3.6 V at fast_cold and fast_hot |
| VDDL | 1.08 to 1.32 V | 1.08, 1.2, 1.32 V with the same corners; VDDL 1.08 V with VDD 3.6 V in an own row |
| IREF | 50 uA +-10% | 50 uA in every row but three own rows at 45 uA (gain, balance, wake); 45 and 55 uA at every corner in the IREF sweep (docs/iref.md) |
| temperature | -40 to 85 C | -40 C (cold), 27 C (tt), 85 C (hot) |
| process | ss, tt, ff with the resistor, MIM and HBT corners | wcs with ss, bcs with ff |
| carrier | 2.40 to 2.48 GHz, 2.44 GHz centre | |
| input level | up to 0 dBm available (the rated maximum) | the pa bench's eight levels, -20 to 0 dBm |
| source, load | 50 ohm, 50 ohm | |
| package | VDD and VDDL each through a 1 nH, 0.3 ohm bond wire; VDDPA and each ground pin (VSS, VSSPA, RFGND) through two in parallel (0.5 nH, 0.15 ohm) | every RF bench (benches/package.inc); K also with the ground wires, and with every wire, at twice their inductance; each pin's wires at half and twice in the wire sweep (docs/wires.md) |

On-die decoupling (ip/perwake_decap.sp): VDDPA-VSSPA 14.7 pF and VDD-VSS 7.4 pF, each with an R-C
damper in parallel (7.4 pF, 11.6 ohm), and VDDL-VSS 2 pF damped in series. An integrator keeps the
three grounds on separate pads and wires as far as the board's ground plane: one wire shared by the
three gave K below 1 (design review P3). VDDPA is a supply pin of its own for the same reason: with
the power stage's carrier current on VDD's wire, past the driver PMOS's source, K fell to 1.04 at
2.58 GHz with the ground wires doubled (design review S1); the board ties VDDPA to VDD's supply, on
two wires of its own.

Wake-up: EN rises (asynchronous to CLK); two clocks release the reset synchroniser, then CHARGE
(fast charge and bias, N_FC = 3 clocks), BIAS (N_BIAS = 2), ON (output enabled, N_SETTLE = 2), READY.
With EN 2 ns after a clock edge, READY comes 198.5 ns after EN at every corner (CI 3169d70, wake
bench); EN low powers down at once, and a new EN edge after 100 ns low wakes the macro in 178.8 ns at
tt, as from cold (178.9 ns; the rewake row).

## Absolute maximum ratings

| quantity | rating |
|---|---|
| RF input | 0 dBm available from 50 ohm (the rated maximum input; the pa bench's top level) |
| VDD | 3.6 V (the highest supply of the sign-off) |
| VDDL | 1.32 V |
| hv MOS gate (the kit's process specification, HV MOS) | Vgs at most 3.3 V, at 27 C, NMOS L of at least 0.6 um, PMOS L of at least 0.5 um; BVDSS at least 5.3 V |

What the macro puts on its hv devices at full drive, up to 0 dBm available (pa bench, every level
up to the top one; the greatest magnitude between each device's own terminals, the power stage's
sources at VSSPA; the corners' figures and, in brackets, the worst of the eight mismatch samples):

| device, voltage between its own terminals (V) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| driver NMOS, Vds | 2.52 (2.53 s) | 2.19 (2.21 s) | 2.09 (2.11 s) | 2.94 (2.95 s) | 2.84 (2.85 s) |
| driver NMOS, Vgs | 1.31 (1.33 s) | 1.36 (1.38 s) | 1.41 (1.43 s) | 1.22 (1.23 s) | 1.26 (1.28 s) |
| driver NMOS, Vgd | 1.74 (1.77 s) | 1.40 (1.43 s) | 1.22 (1.25 s) | 2.26 (2.28 s) | 2.08 (2.11 s) |
| driver PMOS, Vsd | 2.33 (2.42 s) | 2.46 (2.55 s) | 2.28 (2.34 s) | 2.30 (2.41 s) | 2.12 (2.20 s) |
| driver PMOS, Vsg | 1.82 (1.88 s) | 1.90 (1.95 s) | 1.82 (1.85 s) | 1.79 (1.86 s) | 1.70 (1.76 s) |
| driver PMOS, Vdg | 1.52 (1.59 s) | 1.62 (1.69 s) | 1.38 (1.42 s) | 1.59 (1.69 s) | 1.34 (1.41 s) |
| common-source pair, Vds | 1.67 (1.69 s) | 1.54 (1.55 s) | 1.49 (1.50 s) | 1.84 (1.85 s) | 1.80 (1.81 s) |
| common-source pair, Vgs | 1.52 (1.54 s) | 1.61 (1.63 s) | 1.61 (1.63 s) | 1.40 (1.43 s) | 1.41 (1.43 s) |
| common-source pair, Vgd | 1.23 (1.26 s) | 1.35 (1.39 s) | 1.16 (1.20 s) | 1.52 (1.56 s) | 1.30 (1.33 s) |
| cascodes, Vds | 4.25 (4.32 s) | 4.11 (4.17 s) | 3.79 (3.82 s) | 4.74 (4.83 s) | 4.30 (4.36 s) |
| cascodes, Vgs | 2.17 (2.20 s) | 2.19 (2.21 s) | 1.97 (1.99 s) | 2.35 (2.37 s) | 2.05 (2.09 s) |
| cascodes, Vgd | 3.39 (3.46 s) | 3.22 (3.28 s) | 2.89 (2.93 s) | 3.94 (4.03 s) | 3.46 (3.53 s) |
| gate clamps, Vds | 1.52 (1.54 s) | 1.61 (1.63 s) | 1.61 (1.63 s) | 1.40 (1.43 s) | 1.41 (1.43 s) |
| gate clamps, Vgs | 0.08 (0.08 s) | 0.07 (0.07 s) | 0.07 (0.07 s) | 0.09 (0.09 s) | 0.08 (0.08 s) |
| gate clamps, Vgd | 1.60 (1.62 s) | 1.67 (1.70 s) | 1.68 (1.69 s) | 1.48 (1.52 s) | 1.49 (1.51 s) |

The cascodes take more than the plan's 3.6 V between drain and source at every corner from the
compression level up (4.74 V at fast_cold at 0 dBm, 4.83 V in a sample), and their gate-drain voltage
exceeds the kit's 3.3 V gate rating at tt and the fast corners at 0 dBm (3.94 V at fast_cold, 4.03 V
in a sample). Sharing the swing between the cascodes and the common-source pair is the next work; it
stands in signoff/pending. Power-down and the wake edges are not yet read.

## Results per corner

Generated by scripts/datasheet_table.py from CI 3169d70's values (build/signoff/perwake/spec/
values.csv); (s) marks the worst of the eight fixed-seed mismatch samples at that corner; "-" is a
corner the row does not run at. Rows after pae are the project's own.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source (CI 3169d70) |
|---|---|---|---|---|---|---|---|
| function_tt (wake.gain_db) | at least 12 dB | 18.2 | - | - | - | - | extracted core |
| function (wake.gain_db) | at least 12 dB | 18.2 | 19.34 | 16.34 | 19.29 | 16.06 | extracted core |
| gain (sp.s21_db) | at least 12 dB | 18.56 | 19.95 | 16.77 | 19.65 | 16.24 | extracted core |
| op1db (pa.op1db_dbm) | at least 6 dBm | 10.89 | 10.42 | 9.602 | 11.79 | 10.94 | extracted core |
| imbalance_amp (pa.imb_amp_db) | at most 1 dB | 0.01847 | 0.06104 | 0.4062 | 0.3802 | 0.3815 | extracted core |
| imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 2.838 | 4.321 | 1.198 | 4.11 | 0.8781 | extracted core |
| imbalance_amp_mismatch (pa.imb_amp_db) | at most 1 dB | 0.2102 (s) | 0.2586 (s) | 0.4833 (s) | 0.6369 (s) | 0.4887 (s) | extracted core |
| imbalance_phase_mismatch (pa.imb_phase_deg) | at most 8 deg | 3.437 (s) | 4.994 (s) | 1.744 (s) | 4.862 (s) | 1.498 (s) | extracted core |
| rollett_k (sp.k_min) | at least 1 | 3.198 | 2.621 | 2.878 | 2.434 | 3.606 | extracted core |
| rollett_delta (sp.delta_max) | at most 1 | 0.8805 | 0.8704 | 0.8704 | 0.8891 | 0.8892 | extracted core |
| quiet (idle.out_dbm) | at most -40 dBm | -209 | -210.6 | -212.7 | -207.7 | -207.9 | extracted core |
| wake_time (wake.t_wake_ns) | at most 300 ns | 178.9 | 184.8 | 188.8 | 173.9 | 175.8 | extracted core |
| pd_current (pd.i_pd_ua) | at most 2 uA | - | - | - | - | 1.046 | extracted core (sequencer as kit cells) |
| dc_power (idle.p_dc_mw) | at most 70 mW | 51.88 | - | - | - | - | extracted core |
| model_agree (model.op1db_err_db) | at most 1 dB | 0.01399 | 0.003697 | 0.0648 | 0.07322 | 0.05024 | model against the extracted RF chain |
| logic_bench (logic.failures) | at most 0 | 0 | - | - | - | - | RTL, synthesised netlist (Icarus) |
| logic_reset (logic.reset_unknowns) | at most 0 | 0 | - | - | - | - | RTL, synthesised netlist (Icarus) |
| flow_violations (flow.violations) | at most 0 | 0 | - | - | - | - | sequencer, stock OpenROAD flow |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 18.62 | - | - | - | - | sequencer, stock OpenROAD flow |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.1168 | - | - | - | - | sequencer, stock OpenROAD flow |
| s11 (sp.s11_max_db) | at most -10 dB (stretch) | -9.845 | -9.9 | -10.37 | -9.277 | -9.764 | extracted core |
| pae (pa.pae_pct) | at least 8 % (stretch) | 20.07 | 22.35 | 16.81 | 22.35 | 16.96 | extracted core |
| wake_shifters_vdd_high (wake.t_wake_ns) | at most 300 ns | - | 180.4 (vdd=3.6) | - | - | - | extracted core |
| vbp_after_out_en (wake.t_vbp_ns) | at most 190 ns | 168.8 | 172.1 | 179.6 | 165 | 168.6 | extracted core |
| rewake (wake.t_wake_ns) | at most 300 ns | 178.8 (wake_rewake=1) | - | - | - | - | extracted core |
| model_gain (model.gain_model_db) | at least 12 dB | 18.75 | 20.12 | 16.98 | 19.81 | 16.44 | model, fitted to the extracted cells |
| model_op1db (model.op1db_model_dbm) | at least 6 dBm | 11 | 10.49 | 9.746 | 11.81 | 11.18 | model, fitted to the extracted cells |
| driver_loop_pm (loop.pm_deg) | at least 45 deg | 119.4 | 121.4 | 121.2 | 117.1 | 117.1 | extracted driver and core |
| driver_loop_gm (loop.gm_db) | at least 6 dB | 7.596 | 7.243 | 7.47 | 7.863 | 8.039 | extracted driver and core |
| rollett_k_ground_doubled (sp.k_min) | at least 1 | - | - | - | 1.041 (pkg_gscale=2) | - | extracted core |
| gain_iref_low (sp.s21_db) | at least 12 dB | - | - | - | - | 15.26 (iref_scale=0.9) | extracted core |
| imbalance_amp_iref (pa.imb_amp_db) | at most 1 dB | - | - | - | - | 0.5864 (iref_scale=0.9) | extracted core |
| wake_time_iref_low (wake.t_wake_ns) | at most 300 ns | - | - | 188.5 (iref_scale=0.9) | - | - | extracted core |

Figures printed by the benches and held by no row (CI 3169d70, extracted core in the package; (s) the
worst mismatch sample where given):

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21, least across 2.40 to 2.48 GHz (dB) | 18.31 | 19.74 | 16.55 | 19.28 | 15.89 |
| S21 peak (GHz) | 2.460 | 2.431 | 2.429 | 2.492 | 2.487 |
| oP1dB of the RF chain with the bias held (model bench, dBm) | 10.99 | 10.49 | 9.68 | 11.89 | 11.13 |
| AM-PM at compression, pa bench (deg) | -7.84 | -5.63 | -4.83 | -11.07 | -8.46 |
| output power at 0 dBm available input (pa, dBm) | 13.46 | 13.42 | 12.25 | 14.29 | 13.10 |
| PAE at 0 dBm available input (pa, %) | 29.7 | 32.9 | 26.8 | 30.9 | 24.9 |
| worst amplitude imbalance, levels up to 0 dBm (pa, dB; next issue 1.0 dB) | 1.16 (1.20 s) | 0.99 (1.03 s) | 1.27 (1.31 s) | 1.14 (1.18 s) | 1.38 (1.42 s) |
| worst phase error, levels up to 0 dBm (pa, deg) | 2.90 (3.56 s) | 4.93 (5.57 s) | 1.63 (2.15 s) | 4.40 (5.19 s) | 1.27 (1.89 s) |
| driver PMOS gate-drain margin at compression (pa, V; plan positive) | -0.29 (-0.33 s) | -0.06 (-0.19 s) | -0.22 (-0.38 s) | -0.34 (-0.40 s) | -0.48 (-0.62 s) |
| READY after EN (wake, ns) | 198.5 | 198.5 | 198.5 | 198.5 | 198.5 |
| DC power, no input (idle, mW) | 51.9 | 40.6 | 47.1 | 53.1 | 62.0 |

## Plots

Made by scripts/datasheet_plots.py from CI 3169d70's run folders (`make datasheet`).

![S21 and S11](ds_sparams.png)
![output power, gain, PAE and DC power](ds_power.png)
![AM-PM and gate imbalance](ds_ampm.png)
![wake-up and re-wake](ds_wake.png)
![driver loop gain](ds_loop.png)
![the model](ds_model.png)

The layout of the drawn cells (`make layout`): layout/perwake_ps.png, layout/perwake_driver.png.

## Model

The model (perwake/model.py) composes the chain from its equations: the input network; the
driver's node equations at A (PMOS drain) and B (NMOS drain, PMOS gate), whose balance is
v_A / v_B = -(gm_p - Y_t) / (Y_A + Y_t), with the input's reach into node A through the package's
shared wires (gm_x); the DC blocks into the power-stage gates; and the power stage with its
transformer as a small-signal gain against frequency and an AM-AM and AM-PM characteristic against
the differential gate amplitude, with the driver's own compression per side. Its parameters are
fitted at each corner by the model bench from block simulations of the drawn driver and power stage
(extracted, in the package): AC runs and current injections for the node equations, and stepped
transients for the large-signal curves, with the bias lines held at the corner's operating point.
The bench compares the model's output compression point with the transistors' on the RF chain (the
same cells, coils, decoupling, package and wire loads, the bias held) at the pa bench's levels: row
model_agree.

Figures of the model are marked "model" below; the model's records (model_band.csv, model_chain.csv
in each corner's run folder) give gain and oP1dB across 2.40 to 2.48 GHz, AM-AM, AM-PM and the gate
imbalance against level. The model holds the bias lines ideal: the pa bench's bias lines still settle
within each 45 ns level (about 0.1 dB of oP1dB at tt, benches/pa_plan.inc), so its compression point
lies 0.07 to 0.19 dB below the RF chain's (fast_hot the most).

## Open items

- Device stress: the cascodes' drain-source voltage reaches 4.04 V at the compression level and
  4.74 V at 0 dBm (fast_cold), above the plan's 3.6 V, and their gate-drain voltage up to 3.94 V,
  above the kit's 3.3 V gate rating (absolute maximum ratings above).
- The gate balance drifts with level: 1.38 dB at fast_hot over the levels up to 0 dBm (1.0 dB at every
  level is the next work); the driver PMOS leaves saturation before compression (gate-drain margin
  down to -0.48 V at fast_hot, -0.62 V in a sample).
- With IREF at 55 uA, VBP settles 237.9 ns after EN at slow_hot (the own row's 190 ns holds at 50 uA)
  (docs/iref.md).
- The stretch S11 is -9.28 dB at fast_cold (-10 dB the stretch limit).
- The operating point needs rshunt = 1e12 in the simulator options.
- The DC power at tt, 51.9 mW, is over the plan's 41 mW budget (the specification's 70 mW met).
- The transformer's coupling and the coils' Q are assumptions; the coils have no layout.
- All of these stand in signoff/pending, with their reasons (Perwake design failures, notes 12, 13,
  18, 26, 27, 31).

## Files for an integrator

`make s2p` writes build/s2p/perwake_<corner>.s2p (Touchstone 1.1, GHz, RI, 50 ohm; port 1 RFIN,
port 2 RFOUT), one for each corner, from the sp bench of the extracted core with the controls on,
in the package.

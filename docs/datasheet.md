# Perwake datasheet

Perwake is a 2.44 GHz transmit driver hard macro for a wireless microcontroller, on IHP SG13G2 (the
open kit, sg13_hv devices at 3.3 V). It takes a single-ended 50 ohm input and drives 50 ohm through a
lumped output transformer, with at least 6 dBm output 1 dB compression. An active balun (PMOS gate fed
from the NMOS drain, no input transformer) drives a differential cascode power stage; a bias generator
with a fast-charge path and a SystemVerilog sequencer give a defined wake-up from power-down.

State of this sheet: in the CI run named below, `signoff run` gave SIGNOFF OPEN for the macro's
configuration and SIGNOFF PASS for both drawn cells': every row of the specification is met at every
corner, in the package, on the extracted core, and so is every row of the project's own but three: the
stress rows, which hold every hv device to 3.6 V between any two of its terminals at the rated maximum
input, in power-down and on the wake edges. They stand in signoff/pending with their best figures and
under "Absolute maximum ratings" and "Open items" below; the five planted faults were caught. Every hv
device is drawn at the length at which the kit rates its gate. Only the driver and the power stage are
drawn; the bias generator, the fast-charge block, the level shifters, the decoupling and the wires
between the cells are schematics and estimates. The coils are the project's physical pi models
computed from spiral geometry (the kit has no inductor model and no EM solver is on this machine); Q
(12, 10) and the transformer's k = 0.75 are the specification's assumptions, not measurements.

All figures on this sheet come from one run, unless a line names another: "CI 094b9eb", `.ci/run` on
a clean clone of commit 094b9eb with an empty HOME (`make`, then `make check`), on 2026-12-24: 46.0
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
With EN 2 ns after a clock edge, READY comes 198.5 ns after EN at every corner (CI 094b9eb, wake
bench); EN low powers down at once, and a new EN edge after 100 ns low wakes the macro in 182.8 ns at
tt, as from cold (182.8 ns; the rewake row). The cascode gates sit at VDD through their own 10 kohm in
every state (no bias line to charge; gate-drain 0 V in power-down, with VDDPA at VDD).

## Absolute maximum ratings

| quantity | rating |
|---|---|
| RF input | 0 dBm available from 50 ohm (the rated maximum input; the pa bench's top level) |
| VDD, VDDPA | 3.6 V (the highest supply of the sign-off) |
| VDDL | 1.32 V |
| hv MOS gate (the kit's process specification, HV-NMOS and HV-PMOS sections) | Vgs at most 3.3 V, at 27 C, for NMOS of L at least 0.6 um and PMOS of L at least 0.5 um; BVDSS at least 5.3 V |

Every hv device of the macro is drawn at or above those lengths (NMOS 0.6 um, PMOS 0.5 um or more: the
driver, the power stage, its clamps and local inverter, the bias replicas and the copies they set, the
fast-charge block, the level shifters); the only thin-oxide devices are the level shifters' input
inverters (sg13_lv, on VDDL). No device is left shorter.

What the macro puts on its hv devices: the greatest magnitude between each device's own terminals
(the power stage's sources at VSSPA), over the pa bench's levels up to 0 dBm at each corner (in
brackets the worst of the eight mismatch samples), and over the wake bench's run at fast_cold with
0 dBm throughout and a re-wake (power-down, the EN and OUT_EN edges, full drive):

| device, voltage between its own terminals (V) | tt | slow_cold | slow_hot | fast_cold | fast_hot | wake, fast_cold, 0 dBm, re-wake | Source (CI 094b9eb) |
|---|---|---|---|---|---|---|---|
| driver NMOS, Vds | 1.92 (1.94 s) | 1.58 (1.60 s) | 1.41 (1.44 s) | 2.46 (2.47 s) | 2.25 (2.27 s) | 3.41 | extracted core |
| driver NMOS, Vgs | 1.31 (1.32 s) | 1.36 (1.37 s) | 1.40 (1.41 s) | 1.22 (1.23 s) | 1.25 (1.26 s) | 1.34 | extracted core |
| driver NMOS, Vgd | 1.09 (1.12 s) | 1.16 (1.19 s) | 1.08 (1.11 s) | 1.68 (1.71 s) | 1.46 (1.49 s) | 3.64 | extracted core |
| driver PMOS, Vds | 2.79 (2.83 s) | 2.77 (2.79 s) | 2.56 (2.57 s) | 2.92 (3.00 s) | 2.61 (2.67 s) | 3.38 | extracted core |
| driver PMOS, Vgs | 2.21 (2.23 s) | 2.16 (2.16 s) | 2.12 (2.13 s) | 2.25 (2.30 s) | 2.12 (2.16 s) | 2.45 | extracted core |
| driver PMOS, Vgd | 1.58 (1.59 s) | 1.48 (1.49 s) | 1.20 (1.22 s) | 1.85 (1.90 s) | 1.47 (1.51 s) | 2.23 | extracted core |
| common-source pair, Vds | 3.01 (3.03 s) | 2.65 (2.65 s) | 2.41 (2.42 s) | 3.56 (3.60 s) | 3.29 (3.32 s) | 3.62 | extracted core |
| common-source pair, Vgs | 1.58 (1.59 s) | 1.63 (1.64 s) | 1.59 (1.60 s) | 1.55 (1.57 s) | 1.48 (1.49 s) | 1.60 | extracted core |
| common-source pair, Vgd | 2.47 (2.48 s) | 2.00 (2.01 s) | 1.60 (1.61 s) | 3.40 (3.46 s) | 2.74 (2.78 s) | 3.50 | extracted core |
| cascodes, Vds | 3.30 (3.34 s) | 3.40 (3.41 s) | 2.63 (2.65 s) | 4.09 (4.18 s) | 2.98 (3.04 s) | 4.41 | extracted core |
| cascodes, Vgs | 1.75 (1.76 s) | 1.75 (1.75 s) | 1.67 (1.67 s) | 1.82 (1.83 s) | 1.70 (1.71 s) | 1.85 | extracted core |
| cascodes, Vgd | 2.01 (2.05 s) | 2.11 (2.13 s) | 1.37 (1.39 s) | 2.78 (2.87 s) | 1.71 (1.76 s) | 3.11 | extracted core |
| gate clamps, Vds | 1.58 (1.59 s) | 1.63 (1.64 s) | 1.59 (1.60 s) | 1.55 (1.57 s) | 1.48 (1.49 s) | 1.60 | extracted core |
| gate clamps, Vgs | 0.14 (0.15 s) | 0.11 (0.11 s) | 0.09 (0.09 s) | 0.29 (0.29 s) | 0.16 (0.16 s) | 3.69 | extracted core |
| gate clamps, Vgd | 1.66 (1.67 s) | 1.67 (1.68 s) | 1.62 (1.62 s) | 1.69 (1.70 s) | 1.57 (1.59 s) | 3.92 | extracted core |
| CLAMP inverter (across the supply), Vds | 3.35 (3.35 s) | 3.04 (3.05 s) | 3.05 (3.05 s) | 3.66 (3.66 s) | 3.66 (3.66 s) | 3.73 | extracted core |
| CLAMP inverter (across the supply), Vgs | 3.33 (3.33 s) | 3.02 (3.02 s) | 3.02 (3.02 s) | 3.63 (3.64 s) | 3.63 (3.63 s) | 3.72 | extracted core |
| CLAMP inverter (across the supply), Vgd | 3.33 (3.33 s) | 3.02 (3.02 s) | 3.02 (3.03 s) | 3.65 (3.65 s) | 3.64 (3.64 s) | 3.73 | extracted core |

Against the kit's ratings and the project's own 3.6 V rows:
- At full drive the cascodes' drain-source reaches 4.09 V at fast_cold at 0 dBm (4.18 V in a sample,
  4.41 V in the wake run): the drain swings about 7.5 V above VSSPA there, more than two stacked
  devices can share at 3.6 V each (Perwake design failures, note 34). The swing is shared by each
  cascode gate following its drain (10 kohm to VDD, 0.30 pF to VSSPA).
- Gate voltages over the kit's 3.3 V rating (stated at 27 C): the common-source pair's gate-drain at
  fast_cold, 3.40 V (3.46 V in a sample, 3.50 V in the wake run); in the wake run at fast_cold the
  driver NMOS's gate-drain (3.64 V, power-down), the gate clamps' gate-source (3.69 V, the supply
  ringing as the re-wake's fast charge starts, note 41) and gate-drain (3.92 V, at the OUT_EN edge,
  note 47); the CLAMP inverter spans the supply and sees its ripple,
  3.63 to 3.73 V at the fast corners (notes 41 and 43). At tt, slow_cold and slow_hot every gate
  voltage of the pa bench is under 3.3 V except the CLAMP inverter's at tt (3.33 V, the supply).
- In power-down with a tone at the input, the off driver NMOS takes VDD plus the tone between gate
  and drain: 3.674 V at fast_hot with -10 dBm (row stress_power_down), 3.876 V with 0 dBm (the wake
  stress sweep, docs/wakestress.md). An integrator who keeps the input quiet while EN is low removes
  that part; the rail's own ripple stays (3.61 V at fast_cold, note 43).

## Results per corner

Generated by scripts/datasheet_table.py from CI 094b9eb's values (build/signoff/perwake/spec/
values.csv); (s) marks the worst of the eight fixed-seed mismatch samples at that corner; "-" is a
corner the row does not run at. Rows after pae are the project's own; stress_levels,
stress_power_down and stress_edges are not met (signoff/pending).

Every balance figure on this sheet reads each power-stage gate (GP, GN) against the board's ground
(node 0), where the 50 ohm source and load are referenced. VSSPA and VSS move at the carrier behind
their bond wires: read gate-source (against VSSPA), the phase error at compression is over 8 deg at
tt, slow_hot and fast_hot, and in every mismatch sample at slow_hot and fast_hot; read against the
die's VSS, the amplitude imbalance is over 1.0 dB at fast_cold and fast_hot, and in every mismatch
sample there.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source (CI 094b9eb) |
|---|---|---|---|---|---|---|---|
| function_tt (wake.gain_db) | at least 12 dB | 16.66 | - | - | - | - | extracted core |
| function (wake.gain_db) | at least 12 dB | 16.66 | 17.97 | 13.76 | 18.89 | 14.87 | extracted core |
| gain (sp.s21_db) | at least 12 dB | 17.22 | 18.71 | 14.36 | 19.88 | 15.29 | extracted core |
| op1db (pa.op1db_dbm) | at least 6 dBm | 8.938 | 9.246 | 7.33 | 9.245 | 8.601 | extracted core |
| imbalance_amp (pa.imb_amp_db) | at most 1 dB | 0.08485 | 0.07181 | 0.1575 | 0.3619 | 0.2016 | extracted core |
| imbalance_phase (pa.imb_phase_deg) | at most 8 deg | 1.371 | 0.225 | 4.482 | 2.41 | 3.635 | extracted core |
| imbalance_amp_mismatch (pa.imb_amp_db) | at most 1 dB | 0.1197 (s) | 0.112 (s) | 0.1828 (s) | 0.4064 (s) | 0.2432 (s) | extracted core |
| imbalance_phase_mismatch (pa.imb_phase_deg) | at most 8 deg | 1.771 (s) | 0.7787 (s) | 4.745 (s) | 3.194 (s) | 4.063 (s) | extracted core |
| rollett_k (sp.k_min) | at least 1 | 5.18 | 4.073 | 6.163 | 4.43 | 6.885 | extracted core |
| rollett_delta (sp.delta_max) | at most 1 | 0.8816 | 0.8717 | 0.8717 | 0.8898 | 0.89 | extracted core |
| quiet (idle.out_dbm) | at most -40 dBm | -212.2 | -214.1 | -215.8 | -209.7 | -212 | extracted core |
| wake_time (wake.t_wake_ns) | at most 300 ns | 182.8 | 188.9 | 195.6 | 175.4 | 178.6 | extracted core |
| pd_current (pd.i_pd_ua) | at most 2 uA | - | - | - | - | 1.046 | extracted core (sequencer as kit cells) |
| dc_power (idle.p_dc_mw) | at most 70 mW | 60.46 | - | - | - | - | extracted core |
| model_agree (model.op1db_err_db) | at most 1 dB | 0.1865 | 0.3204 | 0.1573 | 0.08041 | 0.1211 | model against the extracted RF chain |
| logic_bench (logic.failures) | at most 0 | 0 | - | - | - | - | RTL, synthesised netlist (Icarus) |
| logic_reset (logic.reset_unknowns) | at most 0 | 0 | - | - | - | - | RTL, synthesised netlist (Icarus) |
| flow_violations (flow.violations) | at most 0 | 0 | - | - | - | - | sequencer, stock OpenROAD flow |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 18.62 | - | - | - | - | sequencer, stock OpenROAD flow |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.1168 | - | - | - | - | sequencer, stock OpenROAD flow |
| s11 (sp.s11_max_db) | at most -10 dB (stretch) | -8.717 | -9.044 | -9.295 | -7.717 | -8.369 | extracted core |
| pae (pa.pae_pct) | at least 8 % (stretch) | 11.6 | 14.31 | 9.034 | 11.23 | 9.345 | extracted core |
| wake_shifters_vdd_high (wake.t_wake_ns) | at most 300 ns | - | 184.4 (vdd=3.6) | - | - | - | extracted core |
| vbp_after_out_en (wake.t_vbp_ns) | at most 190 ns | 171.2 | 163.8 | 170.9 | 174.9 | 176 | extracted core |
| rewake (wake.t_wake_ns) | at most 300 ns | 182.8 (wake_rewake=1) | - | - | - | - | extracted core |
| model_gain (model.gain_model_db) | at least 12 dB | 17.23 | 18.72 | 14.37 | 19.87 | 15.28 | model, fitted to the extracted cells |
| model_op1db (model.op1db_model_dbm) | at least 6 dBm | 9.269 | 9.717 | 7.543 | 9.464 | 8.886 | model, fitted to the extracted cells |
| driver_loop_pm (loop.pm_deg) | at least 45 deg | 122.2 | 124.8 | 124.3 | 120.8 | 119.5 | extracted driver and core |
| driver_loop_gm (loop.gm_db) | at least 6 dB | 7.342 | 7.294 | 8.063 | 6.623 | 7.413 | extracted driver and core |
| rollett_k_ground_doubled (sp.k_min) | at least 1 | - | - | - | 2.004 (pkg_gscale=2) | - | extracted core |
| rollett_k_all_doubled (sp.k_min) | at least 1 | - | - | - | 1.453 (pkg_gscale=2 pkg_sscale=2) | - | extracted core |
| stress_levels (pa.vstress_top_v) | at most 3.6 V | 3.349 (s) | 3.412 (s) | 3.049 (s) | 4.179 (s) | 3.658 (s) | extracted core |
| stress_power_down (wake.vstress_pd_v) | at most 3.6 V | 3.31 | 3.008 | 3.069 | 3.612 | 3.674 | extracted core |
| stress_edges (wake.vstress_max_v) | at most 3.6 V | - | - | - | 4.405 (wake_lvl=0 wake_rewake=1) | - | extracted core |
| stress_top_tt (top.vstress_max_v) | at most 3.6 V | 3.349 | - | - | - | - | top |
| gain_iref_low (sp.s21_db) | at least 12 dB | - | - | 13.65 (iref_scale=0.9) | - | - | extracted core |
| imbalance_amp_iref (pa.imb_amp_db) | at most 1 dB | - | - | - | 0.3825 (iref_scale=0.9) | - | extracted core |
| wake_time_iref_low (wake.t_wake_ns) | at most 300 ns | - | - | 195.8 (iref_scale=0.9) | - | - | extracted core |

Figures printed by the benches and held by no row (scripts/datasheet_table.py, CI 094b9eb, extracted
core in the package; (s) the worst mismatch sample where given). S21 peaks at 2.31 to 2.36 GHz, below
the band, so the gain falls across 2.40 to 2.48 GHz (least 13.60 dB at slow_hot); the DC power at
fast_hot, 69.5 mW, lies near the 70 mW that the specification sets at tt.

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source (CI 094b9eb) |
|---|---|---|---|---|---|---|
| S21, least across 2.40 to 2.48 GHz (dB) | 16.49 | 17.85 | 13.60 | 19.15 | 14.71 | extracted core |
| S21 peak (GHz) | 2.336 | 2.311 | 2.327 | 2.345 | 2.361 | extracted core |
| frequency of K's least (GHz) | 10.00 | 10.00 | 10.00 | 2.32 | 5.28 | extracted core |
| oP1dB of the RF chain with the bias held (model bench, dBm) | 9.08 | 9.40 | 7.39 | 9.38 | 8.76 | model bench, the extracted RF chain |
| AM-PM at compression (pa, deg) | -2.23 | -1.67 | -1.34 | -2.79 | -3.13 | extracted core |
| output power at 0 dBm available input (pa, dBm) | 13.12 (13.01 s) | 13.33 (13.26 s) | 10.65 (10.56 s) | 14.94 (14.81 s) | 12.14 (12.00 s) | extracted core |
| PAE at 0 dBm available input (pa, %) | 22.7 (22.5 s) | 26.8 (26.6 s) | 16.6 (16.5 s) | 26.1 (25.8 s) | 17.2 (17.0 s) | extracted core |
| worst amplitude imbalance, levels up to compression (pa, dB; plan 0.8 dB) | 0.11 (0.15 s) | 0.10 (0.14 s) | 0.16 (0.18 s) | 0.41 (0.46 s) | 0.29 (0.34 s) | extracted core |
| worst amplitude imbalance, levels up to 0 dBm (pa, dB; next issue 1.0 dB) | 0.19 (0.29 s) | 0.16 (0.28 s) | 0.22 (0.25 s) | 0.53 (0.64 s) | 0.29 (0.34 s) | extracted core |
| worst phase error, levels up to 0 dBm (pa, deg) | 5.51 (5.93 s) | 4.08 (4.53 s) | 6.66 (6.87 s) | 4.70 (5.17 s) | 6.56 (6.91 s) | extracted core |
| driver PMOS gate-drain margin at compression (pa, V; plan positive) | -0.25 (-0.27 s) | -0.01 (-0.17 s) | -0.26 (-0.27 s) | -0.18 (-0.22 s) | -0.47 (-0.50 s) | extracted core |
| driver PMOS gate-drain margin, levels up to 0 dBm (pa, V) | -0.94 (-0.95 s) | -0.71 (-0.72 s) | -0.57 (-0.58 s) | -1.20 (-1.24 s) | -0.96 (-0.99 s) | extracted core |
| READY after EN (wake, ns) | 198.5 | 198.5 | 198.5 | 198.5 | 198.5 | extracted core |
| greatest device voltage in power-down, -10 dBm input (wake, V) | 3.310 | 3.008 | 3.069 | 3.612 | 3.674 | extracted core |
| DC power, no input (idle, mW) | 60.5 | 50.6 | 52.2 | 66.7 | 69.5 | extracted core |

## Plots

Made by scripts/datasheet_plots.py from CI 094b9eb's run folders (`make datasheet`).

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
lies 0.06 to 0.16 dB below the RF chain's (fast_hot the most).

## Open items

- Device stress at the rated maximum input, in power-down and on the OUT_EN edge: over 3.6 V as listed
  under "Absolute maximum ratings" (rows stress_levels, stress_power_down, stress_edges).
- The driver PMOS leaves saturation before compression (gate-drain margin down to -0.47 V at
  fast_hot, -0.50 V in a sample; -1.24 V over every level); the balance over every level up to 0 dBm
  is within 1.0 dB and 8 deg on this run (0.64 dB, 6.91 deg at worst).
- oP1dB at slow_hot, 7.33 dBm (7.13 dBm in a sample), is under the plan's 7.5 dBm budget; the
  specification's 6 dBm is met.
- The stretch S11 is -7.72 dB at fast_cold (-10 dB the stretch limit).
- The operating point needs rshunt = 1e12 in the simulator options.
- The DC power at tt, 60.5 mW, is over the plan's 41 mW budget (the specification's 70 mW met).
- CI takes 46 minutes and 253 core-minutes on 8 cores, over the plan's 35 and 180.
- The transformer's coupling and the coils' Q are assumptions; the coils have no layout.
- All of these stand in signoff/pending, with their reasons (Perwake design failures, notes 12, 18,
  27, 34, 41, 43, 44, 47).

## Files for an integrator

`make s2p` writes build/s2p/perwake_<corner>.s2p (Touchstone 1.1, GHz, RI, 50 ohm; port 1 RFIN,
port 2 RFOUT), one for each corner, from the sp bench of the extracted core with the controls on,
in the package.

* perwake_ps: differential cascode power stage of sg13_hv NMOS, into the output transformer.
*
* Ports: GP GN DP DN RFOUT VBP VCAS CLAMP VDD VSS VSSPA RFGND
*   GP GN   gates, AC-coupled from the driver (its DC blocks), biased from VBP through rppd
*   DP DN   cascode drains, to the transformer primary (centre tap at VDD, outside the drawn core)
*   RFOUT   transformer secondary: the secondary tuning cap sits here
*   VBP     gate bias (from the fast-charge block's filter); VCAS cascode gate bias
*   CLAMP   VDD-level, high while OUT_EN is low: gates clamped to VSSPA, bias resistors opened from VBP
*   VSS     the substrate: guard rings, every device's body, the dummies, the local inverter
*   VSSPA   the stage's own return: the common-source sources, the clamps, the VCAS decoupling
*   RFGND   the secondary's cold end: the secondary tuning cap's bottom plate
* Grounds split so that no RF return shares a bond wire with the input (Perwake architecture, "In
* its package"); only VSS taps the substrate, since extraction joins every net that taps it.
*
* Size for the output after the transformer (Perwake architecture, Key equations, Power stage):
* about 440 ohm at the drains (|v_out / v_diff| = 0.28: 8.9 dBm at RFOUT for 1.56 V peak per side);
* about 6.2 mA a side at rest (S21 at the carrier, not the output power, sets the current).
* Second review, case 1: while CLAMP is high the gate-bias resistors are disconnected from VBP (Msw),
* so the clamps do not drain VBP during CHARGE and BIAS; when OUT_EN releases the clamp, the gates
* charge through 2.5 kohm (tau = 2.5k x 2.1 pF = 5 ns) while VBP's fast-charge copy is still on.
.subckt perwake_ps GP GN DP DN RFOUT VBP VCAS CLAMP VDD VSS VSSPA RFGND

* Common-source pair: 240u/0.45u each, 6.2 mA at VBP 1.03 V from its replica (26 uA/um, gm about
* 33 mS); ng 24 (10 um fingers, as the replica's density assumes).
XM1 SP GP VSSPA VSS sg13_hv_nmos w=240u l=0.45u ng=24
XM2 SN GN VSSPA VSS sg13_hv_nmos w=240u l=0.45u ng=24
* Cascodes: same size, gates on one shared VCAS (2.51 V at tt, 3.3 V; 2.36 to 2.66 V over 3.0 to
* 3.6 V), which puts the common-source drains about 1.4 V above VSSPA at rest. The drains swing
* above VDD, and the cascodes' drain-source voltage passes the plan's 3.6 V at the compression level
* at the fast corners (the pa bench's vds_m34_max_v and vstress_max_v; listed in signoff/pending).
XM3 DP VCAS SP VSS sg13_hv_nmos w=240u l=0.45u ng=24
XM4 DN VCAS SN VSS sg13_hv_nmos w=240u l=0.45u ng=24

* Gate bias: 2.5 kohm rppd (2u x 19u) from the switched bias node VBS to each gate; at 2.44 GHz it
* loads each driver node with 0.4 mS, a small part of its 6 mS.
XRbp VBS GP VSS rppd w=2u l=19u
XRbn VBS GN VSS rppd w=2u l=19u
* Series switch VBP - VBS, on while CLAMP is low (gate from a local inverter, VDD-level).
* 10u/0.45u: about 200 ohm at Vgs 2.3 V, small against the 2.5 kohm it feeds.
XMsw VBS CLAMPB VBP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMip CLAMPB CLAMP VDD VDD sg13_hv_pmos w=4u l=0.45u
XMin CLAMPB CLAMP VSS VSS sg13_hv_nmos w=2u l=0.45u
* Clamps: 20u/0.45u hold each gate at VSSPA while CLAMP (about 30 ohm; they also absorb the driver's
* turn-on step through the DC blocks, design review R4).
XMcp GP CLAMP VSSPA VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMcn GN CLAMP VSSPA VSS sg13_hv_nmos w=20u l=0.45u ng=2

* VCAS decoupling: 5 pF (58 um square), about 13 ohm at 2.44 GHz, returns the cascodes' gate current
* to the stage's own sources (VSSPA).
XCcas VCAS VSSPA cap_cmim w=58u l=58u
* Primary tuning cap DP-DN, 156 fF (with the cascodes' drain capacitance it resonates the primary),
* as two 7.2u squares (78 fF each) in opposite orientation, so that DP and DN carry one bottom plate each.
XC1a DP DN cap_cmim w=6u l=6u
XC1b DN DP cap_cmim w=6u l=6u
* Secondary tuning cap RFOUT to RFGND (the secondary's cold end), 1.48 pF.
XC2 RFOUT RFGND cap_cmim w=26u l=26u

.ends perwake_ps

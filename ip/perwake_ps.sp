* perwake_ps: differential cascode power stage of sg13_hv NMOS, into the output transformer.
*
* Ports: GP GN DP DN RFOUT VBP CLAMP VDD VSS VSSPA RFGND
*   GP GN   gates, AC-coupled from the driver (its DC blocks), biased from VBP through rppd
*   DP DN   cascode drains, to the transformer primary (centre tap at VDDPA, outside the drawn core)
*   RFOUT   transformer secondary: the secondary tuning cap sits here
*   VBP     gate bias (from the fast-charge block's filter)
*   CLAMP   VDD-level, high while OUT_EN is low: gates clamped to VSSPA, bias resistors opened from VBP
*   VDD     the cascode gates' DC level (through rppd) and the local inverter's supply
*   VSS     the substrate: guard rings, every device's body, the dummies, the local inverter
*   VSSPA   the stage's own return: the common-source sources, the clamps, the cascode gate caps
*   RFGND   the secondary's cold end: the secondary tuning cap's bottom plate
* Grounds split so that no RF return shares a bond wire with the input (Perwake architecture, "In
* its package"); only VSS taps the substrate, since extraction joins every net that taps it.
*
* Every device at the length the kit rates for its 3.3 V gate (hv NMOS 0.6 um, hv PMOS 0.5 um).
* Size for the output after the transformer (Perwake architecture, Key equations, Power stage):
* about 440 ohm at the drains, 6.2 mA a side at rest.
*
* Swing shared between cascode and common-source device (Perwake architecture, "Full drive"). At the
* rated maximum input the drain swings about VDD +- (VDD - 0.5 V); the two devices must split it.
* Each cascode gate sits at VDD through 10 kohm and has its own cap C_c to VSSPA; the top arm of
* the divider is the cascode's own gate-drain and gate-source capacitance, so the gate follows a
* fraction f of its own drain and the source (SP, SN) about fs = 0.4 of it (scratch pa runs, tt).
* Cascode gate at VDD, not VDD - 0.7 V: the cascode's source sits 1.2 to 1.3 V below its gate (the
* body, at VSS, lifts its threshold), and at VDD the split at the drain's peak is nearest to even
* (scratch pa runs, the five corners, gate at VDD - 0.3, - 0.1 and VDD: the greatest device voltage
* 3.54, 3.37 and 3.27 V at tt, 3.67, 3.54 and 3.45 V at slow_cold; Perwake design failures, note 33).
* The same gate level in every state: in power-down (CLAMP high, pair off, drains at VDDPA) each
* cascode has Vgd = 0 and Vgs about Vt while its source floats up; no filter resistor carries current
* in any state, and nothing has to charge the cascode gates at wake-up.
.subckt perwake_ps GP GN DP DN RFOUT VBP CLAMP VDD VSS VSSPA RFGND

* Common-source pair: 320u/0.6u each (240u/0.45u widened by 0.6/0.45, so W/L and with it gm and the
* compression gate swing stay), 6.2 mA a side at VBP from its replica (19.4 uA/um); ng 32 (10 um
* fingers, as the replica's density assumes).
XM1 SP GP VSSPA VSS sg13_hv_nmos w=320u l=0.6u ng=32
XM2 SN GN VSSPA VSS sg13_hv_nmos w=320u l=0.6u ng=32
* Cascodes: 400u/0.6u, 15.5 uA/um: lower overdrive leaves the common-source device more of the
* trough (320u and 480u moved the greatest device voltage by +0.1 and -0.05 V in scratch pa runs).
XM3 DP CGP SP VSS sg13_hv_nmos w=400u l=0.6u ng=40
XM4 DN CGN SN VSS sg13_hv_nmos w=400u l=0.6u ng=40
* Cascode gate caps C_c, 0.30 pF each (14.1u square; 1.5 fF/um2 x 200 um2): with the cascode's
* own capacitances (about 0.5 pF across its gate) they set fs about 0.4; 0.22 pF moved the
* cold corners' stress onto the common-source device, 0.6 pF left the cascode over 4 V at tt.
XCcp CGP VSSPA cap_cmim w=14.1u l=14.1u
XCcn CGN VSSPA cap_cmim w=14.1u l=14.1u
* Cascode gate feeds: 10 kohm rppd (1u x 38u) from VDD: tau 10 kohm x about 0.8 pF = 8 ns; at
* 2.44 GHz 10 kohm beside C_c's 217 ohm takes 0.1 mW at the top level's gate swing.
XRcp VDD CGP VSS rppd w=1u l=38u
XRcn VDD CGN VSS rppd w=1u l=38u

* Gate bias: 2.5 kohm rppd (2u x 19u) from the switched bias node VBS to each gate; at 2.44 GHz it
* loads each driver node with about 0.4 mS.
XRbp VBS GP VSS rppd w=2u l=19u
XRbn VBS GN VSS rppd w=2u l=19u
* Series switch VBP - VBS, on while CLAMP is low (gate from a local inverter, VDD-level).
* 14u/0.6u: about 200 ohm at Vgs 2.3 V, small against the 2.5 kohm it feeds.
XMsw VBS CLAMPB VBP VSS sg13_hv_nmos w=14u l=0.6u ng=2
XMip CLAMPB CLAMP VDD VDD sg13_hv_pmos w=4u l=0.5u
XMin CLAMPB CLAMP VSS VSS sg13_hv_nmos w=2u l=0.6u
* Clamps: 27u/0.6u hold each gate at VSSPA while CLAMP (about 30 ohm; they also absorb the driver's
* turn-on step through the DC blocks, design review R4).
XMcp GP CLAMP VSSPA VSS sg13_hv_nmos w=27u l=0.6u ng=2
XMcn GN CLAMP VSSPA VSS sg13_hv_nmos w=27u l=0.6u ng=2

* Primary tuning cap DP-DN, two 5.5u squares (about 46 fF each) in opposite orientation, so that DP
* and DN carry one bottom plate each. Fitted on the extracted core: 6u squares put the gate-to-RFOUT
* gain at slow_hot under the cell's own 3 dB (2.95 dB), 4.5u raised the cascode's stress at the top
* level by 0.3 V at slow_cold (scratch pa runs; Perwake design failures, note 38).
XC1a DP DN cap_cmim w=5.5u l=5.5u
XC1b DN DP cap_cmim w=5.5u l=5.5u
* Secondary tuning cap RFOUT to RFGND (the secondary's cold end), 26u square (about 1.0 pF).
XC2 RFOUT RFGND cap_cmim w=26u l=26u

.ends perwake_ps

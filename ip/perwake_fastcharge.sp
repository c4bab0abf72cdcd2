* perwake_fastcharge: level shifters, bias-line filters, fast-charge copies, power-down pull-downs, CLAMP.
*
* Ports: FC_EN BIAS_EN OUT_EN VREFN VBD_RAW VBP_RAW VBD VBP CLAMP BIAS_ENH BIAS_ENB VDD VDDL VSS
*   FC_EN BIAS_EN OUT_EN  VDDL-level controls from the sequencer (through kit sg13g2_buf_1 on VDDL)
*   VREFN                 reference diode gate from perwake_bias (copied here for the fast charge)
*   VBD_RAW VBP_RAW       unfiltered replica outputs of perwake_bias
*   VBD VBP               filtered bias lines to the driver (VBD) and the power stage (VBP)
*   CLAMP                 VDD-level, high while OUT_EN is low (clamps the power-stage gates)
*   BIAS_ENH BIAS_ENB     level-shifted BIAS_EN and its complement, to perwake_bias
*   VDD VDDL VSS          3.0-3.6 V, 1.08-1.32 V, ground
* The three perwake_lvlshift instances are resolved by the tool, which supplies the leaf cells
* together; this file includes nothing. The cascode gates have no line: each sits at VDD through
* its own rppd in perwake_ps, in every state.
*
* Every hv device at the length the kit rates for its 3.3 V gate (NMOS 0.6 um or more, PMOS 0.5 um
* or more); switches and logic that were 0.45 um long are wider by 0.6/0.45 (NMOS) and 0.5/0.45
* (PMOS), so that their on-resistance stays; where a load grew, the driver grew with it (named).
*
* Fast charge (design review R4). While FC_EN is high, a copy of each replica of perwake_bias (the
* same finger, the same current density, more fingers) drives its line after the filter resistor:
* a PMOS mirror of VREFN's reference (16 NMOS units into the PMOS diode PF, 200 uA) sources 120 or
* 256 PMOS units (1.5 or 3.2 mA) into a diode-connected copy of the replica NMOS (15 or 32 fingers)
* on a node joined to the line by one switch: the line takes the current until it reaches the
* replica's voltage, then the copy's diode takes it. FC_EN is high in CHARGE (60 ns) and again in ON
* until READY (40 ns after OUT_EN), so the VBP copy also recharges the power-stage gates.
*
* CHARGE BUDGET (slow_cold: ss, -40 C, VDD 3.0 V, cap wcs: MIM +10%; 2x margin). Line voltages at
* slow_cold (simulated, op): VBD 1.11 V, VBP 1.13 V. Gate charge from VSS to 1.1 V (simulated, tran,
* ss, -40 C, drain at its DC level): driver NMOS 0.26 pC for 170u x 0.6u (0.42 pC scaled to the
* 272u it is now); one power-stage gate 320u x 0.6u 0.49 pC (counted below as 0.8 pF, the stage's small-signal figure, 0.90 pC).
*   VBD, in CHARGE (60 ns, of which the first 13 ns go to VREFN and PF: 47 ns):
*     MIM 1.1 x (8.2 input block + 9.6 decoupling + 1.0 own filter) = 20.7 pF;
*     Q = 20.7 pF x 1.11 V + 0.42 pC = 23.4 pC; 2x = 47 pC; / 47 ns = 1.0 mA: copy 15x, 1.5 mA.
*   VBP, after OUT_EN (design review V1): each gate charges from VSSPA to VBP through 2.5 kohm
*     (2.75 kohm at res wcs), through its 2.6 pF DC block plus its 0.8 pF gate:
*     2 x (1.1 x 2.6 + 0.8) pF x 1.13 V = 2 x 3.66 pF x 1.13 V = 8.3 pC (4.4 pC for the 0.45 um
*     stage: 1.5 pF blocks, 0.7 pF gates); 2x = 16.5 pC within the 40 ns that FC_EN stays high in
*     ON: 0.41 mA. The draw peaks at 2 x 1.13 V / 2.75 kohm = 0.82 mA and falls with
*     2.75 kohm x 3.66 pF = 10 ns. Copy 32x, 3.2 mA: 20x (the 0.45 um stage's) x 7 / 4.4 pC at
*     1.05 V = 31.8; it is 4x the peak draw, and its 1/gm (about 40 ohm) holds VBP's dip to about
*     0.82 mA x 40 ohm = 33 mV while the gates charge.
*   VBP, in CHARGE: own filter 1.1 x 16 pF = 17.6 pF (the gate resistors are cut from VBP while
*     CLAMP is high); Q = 17.6 pF x 1.13 V = 19.9 pC; 2x = 40 pC; / 47 ns = 0.85 mA < 3.2 mA.
*   VBP's filter cap, 16 pF, holds the line when FC_EN falls at READY, 40 ns after OUT_EN, with
*     the gates still short of VBP: at slow_hot they are 30 mV (2.6%) short there (simulated, wake
*     bench), 2 x 3.66 pF x 30 mV = 0.22 pC, which leaves VBP 0.22 pC / (17.6 + 7.3) pF = 8.8 mV
*     (0.8%) low at most against the row's 1% (simulated: 0.7%; with 8 pF, 0.22 pC / 16.1 pF =
*     1.2%, simulated 1.16%, and the row missed).
*
* Filters (rppd from RAW to the line, cap_cmim on the line): VBD 10 kohm, 1 pF own + 9.6 pF in the
* driver (1.5 MHz; the 9.6 pF makes VBD the RF ground of the input termination); VBP 10 kohm, 16 pF
* (1.0 MHz; 4 ohm at 2.44 GHz against the 2.5 kohm gate resistors). The filters hold the lines;
* the copies charge them.
*
* Static current (FC_EN low, biased; simulated, op, tt, 3.3 V): the copies are off (sources and
* line switches open, the PF mirror's foot open); the PF keeper draws 12.5 uA and the trickle
* copies about 0.5 uA; the shifters and the logic draw leakage only. While FC_EN is high: about
* 5 mA from VDD (the two copies, 4.7 mA, and PF's 212.5 uA).
.subckt perwake_fastcharge FC_EN BIAS_EN OUT_EN VREFN VBD_RAW VBP_RAW VBD VBP CLAMP
+ BIAS_ENH BIAS_ENB VDD VDDL VSS

* --- level shifters (VDDL -> VDD) ---
Xls1 FC_EN FCH FCHB VDD VDDL VSS perwake_lvlshift
Xls2 BIAS_EN BIAS_ENH BIAS_ENB VDD VDDL VSS perwake_lvlshift
Xls3 OUT_EN OEN OENB VDD VDDL VSS perwake_lvlshift

* --- CLAMP: inverter of the OUT_EN shifter's OUT, high while OUT_EN is low ---
* Load: two 27u/0.6u clamp gates and the power stage's local inverter, about 0.45 pF (1.8x the
* 0.45 um stage's); 10u/6u: edges of about 1 ns into it.
XPcl CLAMP OEN VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XNcl CLAMP OEN VSS VSS sg13_hv_nmos w=6u l=0.6u ng=2

* --- switch sequencing: the copies' sources start before the line switches close, and the line
* switches open before the sources stop ---
* Each copy (PMOS source and NMOS diode) sits on its own node XBD/XBP, joined to its line by one
* NMOS switch on SG. PSWB (active low) turns on the PMOS sources; PEN = not PSWB.
*   PSWB = NOR(FCL, SG) (buffered), SG = AND(FCL, PEN):
*   FC_EN rises:  FCL up, PSWB down (sources on), PEN up, SG up (line switches close);
*   FC_EN falls:  FCL down, SG down (line switches open), PSWB up (sources off), PEN down.
* So at each edge the copy meets its line only while its own current is there, and the line sees
* only the switch's own charge. At equilibrium the line switch carries no current (the copy's diode
* takes all of its PMOS current at the line's voltage): its resistance does not enter the final value.
* FCL = FCH buffered (two inverters, 2.2u/1.35u then 4.4u/2.7u): the shifter's OUT rises within
* about 1 ns of FC_EN and falls about 2.5 ns after it (its weak cross-coupled PMOS), so the copies
* meet their lines at the start of a pulse as soon as the shifter allows; FCHI = not FCL.
XPfi FCHI FCH VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XNfi FCHI FCH VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1
XPfl FCL FCHI VDD VDD sg13_hv_pmos w=4.4u l=0.5u ng=1
XNfl FCL FCHI VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
* NOR(FCL, SG) -> N1; inverter -> N1I (drives PSWB's inverter, 90u of gate).
XPn1a N1A FCL VDD VDD sg13_hv_pmos w=8.9u l=0.5u ng=2
XPn1b N1 SG N1A VDD sg13_hv_pmos w=8.9u l=0.5u ng=2
XNn1a N1 FCL VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1
XNn1b N1 SG VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1
XPi1 N1I N1 VDD VDD sg13_hv_pmos w=17.8u l=0.5u ng=4
XNi1 N1I N1 VSS VSS sg13_hv_nmos w=10.7u l=0.6u ng=2
* inverter -> PSWB, 56u/34u: drives 662u x 0.5u of PMOS switch gate (XSpf, XSdc, XSpbd, XSpbp),
* 1.6x the 0.45 um stage's gate area, so 1.6x its 32u/16u scaled by length.
XPi2 PSWB N1I VDD VDD sg13_hv_pmos w=56u l=0.5u ng=14
XNi2 PSWB N1I VSS VSS sg13_hv_nmos w=34u l=0.6u ng=8
* PEN = not PSWB, sensed at the switches' own gate node; 6.7u/4u drives the 53.3u/0.6u foot switch.
XPpe PEN PSWB VDD VDD sg13_hv_pmos w=6.7u l=0.5u ng=2
XNpe PEN PSWB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* NAND(FCL, PEN) -> N2; inverter -> SG.
XPn2a N2 FCL VDD VDD sg13_hv_pmos w=4.4u l=0.5u ng=1
XPn2b N2 PEN VDD VDD sg13_hv_pmos w=4.4u l=0.5u ng=1
XNn2a N2 FCL N2X VSS sg13_hv_nmos w=5.3u l=0.6u ng=1
XNn2b N2X PEN VSS VSS sg13_hv_nmos w=5.3u l=0.6u ng=1
* SG inverter 17.8u/10.7u: drives 63u x 0.6u of line-switch gate and SGB's inverter (2.3x the
* 0.45 um stage's gate area; 2x its 8u/4u scaled by length).
XPsg SG N2 VDD VDD sg13_hv_pmos w=17.8u l=0.5u ng=4
XNsg SG N2 VSS VSS sg13_hv_nmos w=10.7u l=0.6u ng=2

* --- fast-charge PMOS reference: NMOS mirror of VREFN (16 units) into the PMOS diode PF ---
* The mirror's gate stays on VREFN (through 5 kohm, rppd 1u x 19u) and the mirror is switched at
* the foot of its degeneration resistor (gate PEN), so VREFN sees only the change of the device's
* own channel charge, spread by the 5 kohm.
XRgf VREFN VRF VSS rppd w=1u l=19u
* 16 NMOS units as in perwake_bias (2u/2u each over 16 kohm): 32u/2u ng=16 over 1 kohm (16u x 61u).
XMnf PD VRF SNF VSS sg13_hv_nmos w=32u l=2u ng=16
* 58u instead of the unit's 61u: makes up for the foot switch and the copies' PMOS switch drops, and
* trims the copies' voltage onto the replicas' (simulated, op, FC_EN high: VBD and VBP within 0.09%
* of VBD_RAW and VBP_RAW at every corner).
XRnf SNF SNF2 VSS rppd w=16u l=58u
* Foot switch 53.3u/0.6u (source at VSS, full gate drive: about 15 ohm).
XSsf SNF2 PEN VSS VSS sg13_hv_nmos w=53.3u l=0.6u ng=8
* PMOS diode: 16 units (32u/1u ng=16) at 200 uA, 1:7.5 and 1:16 to the copies; 200 uA (not 12.5 uA
* as in the bias block) so that PF falls from VDD to within 0.1 V of its level about 25 ns into the
* first pulse (simulated, slow_hot; the compensation below takes the first 1 V at PSWB's edge).
* Source switch 26.7u/0.5u: the copies' current per um of switch (7.5 uA/um), so the diode and the
* copies see the same drop and keep their ratio.
XSpf SPF PSWB VDD VDD sg13_hv_pmos w=26.7u l=0.5u ng=4
XMpf PD PF SPF VDD sg13_hv_pmos w=32u l=1u ng=16
* Diode connection PD-PF, 8.9u/0.5u (gate PSWB): open between pulses, when the keeper holds PF.
XSdc PD PSWB PF VDD sg13_hv_pmos w=8.9u l=0.5u ng=2
* Power-down pull-up 2.2u/0.5u: PF to VDD while BIAS_EN is low (every copy off, PF reset for the
* next wake).
XMpuf PF BIAS_ENH VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
* PF's compensation, 1.0 pF (25.8u square) from PSWB, which swings VDD the other way from the
* copies' sources: closing the source switches lifts SBD and SBP by about 1.2 V and, through the
* copies' gate-source capacitance (752 um2 of gate, about 2.5 pF), PF with them; opening them lets
* the copies pull SBD and SBP down and PF with them. PSWB's step through 1 pF against PF's 4 pF or
* so outweighs it (simulated, wake bench, slow_hot: PF 1.55 to 2.55 V at a pulse's end, copies off
* at once, and 2.29 to 1.44 V within 2 ns of the next start, against 1.55 to 0.78 V and 1.22 to
* 1.91 V without it), so the copies deliver their current from the first ns of a pulse. At wake it
* also takes PF two thirds of the way from VDD to its level at PSWB's first edge. Bottom plate on
* PSWB.
XCpc PF PSWB cap_cmim w=25.8u l=25.8u
* --- DC levels between FC_EN pulses (FC_EN low, BIAS_EN high) ---
* Every node below has a DC path, so that the operating point does not rest on open switches'
* leakage (Perwake design failures, notes 8 and 18). Checked (op, slow_cold, FC_EN low, biased): no
* node moves by more than 0.2 mV between a 1e10-ohm shunt on every node and none.
* PF keeper: one more unit of the PF leg, always on while biased: an NMOS unit from VRF (2u/2u over
* 1u x 58u with a 3.3u/0.6u foot: the 16-unit leg's 53.3u and 16u x 58u per unit) into one PMOS unit
* 2u/1u with a 1.67u/0.5u source switch (26.7u/16). Same current density as the 16-unit diode, so
* between pulses PF sits at the diode's own value, and during a pulse the keeper is a 17th diode
* unit in parallel (copies 120/17 x 212.5 uA = 1.5 mA, ratio unchanged). 12.5 uA while biased.
* XRpk (2 squares) only separates the layout of the keeper from PF.
XMnk PK VRF SNK VSS sg13_hv_nmos w=2u l=2u ng=1
XRnk SNK SNK2 VSS rppd w=1u l=58u
XSnk SNK2 BIAS_ENH VSS VSS sg13_hv_nmos w=3.3u l=0.6u ng=1
XSpk SPK BIAS_ENB VDD VDD sg13_hv_pmos w=1.67u l=0.5u ng=1
XMpk PK PK SPK VDD sg13_hv_pmos w=2u l=1u ng=1
XRpk PK PF VSS rppd w=1u l=2u
* PD to VSS between pulses (1u/2u, weak), gated by PENB = not PEN, so it closes only after the
* foot switch has opened and opens after it at the next pulse; SNF and SNF2 follow PD through the
* mirror (on, Vds 0). PENB inverter 4.4u/2.7u.
XPpb PENB PEN VDD VDD sg13_hv_pmos w=4.4u l=0.5u ng=1
XNpb PENB PEN VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XMpdd PD PENB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* Trickle copies: 0.5u/20u PMOS on PF (1/80 of a 2u/1u unit: about 0.18 uA) into each switched
* source node, so SPF, SBD, SBP and, through the copies, XBD and XBP (their NMOS diodes at 0.18 uA)
* sit at defined levels; 0.5 uA in all.
XMtsf SPF PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMtbd SBD PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMtbp SBP PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
* N2X (the NAND's stack node, both inputs low between pulses) to VSS while FCHI is high, i.e.
* while FCL is low, so it never meets a conducting upper device. 1.35u/0.6u.
XMn2x N2X FCHI VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1

* --- VBD copy: 120 PMOS units (1.5 mA, 15x the replica's 100 uA) ---
* Source switch 200u/0.5u (7.5 uA/um, as XSpf).
XSpbd SBD PSWB VDD VDD sg13_hv_pmos w=200u l=0.5u ng=40
XMcbd XBD PF SBD VDD sg13_hv_pmos w=240u l=1u ng=120
* 15 fingers of the VBD replica's 5.67u/0.6u, diode-connected: the driver NMOS's density, 15x.
XMnbd XBD XBD VSS VSS sg13_hv_nmos w=85.05u l=0.6u ng=15
* Line switch 20u/0.6u (gate SG): about 80 ohm while charging; no current at equilibrium.
XSbd XBD SG VBD VSS sg13_hv_nmos w=20u l=0.6u ng=4

* --- VBP copy: 256 PMOS units (3.2 mA, 32x the replica's 100 uA; the budget above) ---
* Source switch 427u/0.5u (7.5 uA/um, as XSpf).
XSpbp SBP PSWB VDD VDD sg13_hv_pmos w=427u l=0.5u ng=80
XMcbp XBP PF SBP VDD sg13_hv_pmos w=512u l=1u ng=256
* 32 fingers of the VBP replica's 5.03u/0.6u, diode-connected: the power stage's density, 32x.
XMnbp XBP XBP VSS VSS sg13_hv_nmos w=160.96u l=0.6u ng=32
* Line switch 42.7u/0.6u: the VBD switch's 80 ohm scaled to 2.1x the current (about 40 ohm).
XSbp XBP SG VBP VSS sg13_hv_nmos w=42.7u l=0.6u ng=8
* Dummies of half the line switches' width on the line side (source and drain on the line, gate
* SGB = not SG): the channel charge that a switch leaves on its line when it opens is taken back by
* the dummy's channel as it forms. SGB inverter 4.4u/2.7u.
XPsb SGB SG VDD VDD sg13_hv_pmos w=4.4u l=0.5u ng=1
XNsb SGB SG VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XDbp VBP SGB VBP VSS sg13_hv_nmos w=21.35u l=0.6u ng=4
XDbd VBD SGB VBD VSS sg13_hv_nmos w=10u l=0.6u ng=2

* --- filters: rppd from RAW to the line, cap_cmim line to VSS ---
* VBD: 10 kohm (1u x 38u), 1 pF (25.8u square); the driver's 9.6 pF decoupling is the main C.
XRfbd VBD_RAW VBD VSS rppd w=1u l=38u
XCfbd VBD VSS cap_cmim w=25.8u l=25.8u
* VBP: 10 kohm (1u x 38u), 16 pF as two 73u squares (8.0 pF, 5329 um2 each: MIM.g allows 5625 um2).
XRfbp VBP_RAW VBP VSS rppd w=1u l=38u
XCfbp1 VBP VSS cap_cmim w=73u l=73u
XCfbp2 VBP VSS cap_cmim w=73u l=73u

* --- power-down pull-downs: hold VBD, VBP at VSS while BIAS_EN is low ---
* 2.7u/0.6u: discharge the largest lines (VBD, about 19 pF; VBP, 16 pF) within about 50 ns of
* power-down (simulated, re-wake at tt: both under 10 mV 60 ns after EN falls).
XMpdbd VBD BIAS_ENB VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XMpdbp VBP BIAS_ENB VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1

* Estimated wire loads (the MIM caps' bottom plates sit on VSS, so their parasitic is VSS to VSS).
XwBD VBD VSS cparasitic c=20f
XwBP VBP VSS cparasitic c=20f
XwPF PF VSS cparasitic c=20f
XwXD XBD VSS cparasitic c=10f
XwXP XBP VSS cparasitic c=10f
XwCL CLAMP VSS cparasitic c=20f
XwEH BIAS_ENH VSS cparasitic c=10f
XwEB BIAS_ENB VSS cparasitic c=10f
XwFL FCL VSS cparasitic c=10f
XwSG SG VSS cparasitic c=20f
XwPS PSWB VSS cparasitic c=20f
XwN2 N2 VSS cparasitic c=10f
XwN1 N1I VSS cparasitic c=10f
XwRF VRF VSS cparasitic c=10f
.ends perwake_fastcharge

* perwake_fastcharge: level shifters, bias-line filters, fast-charge copies, power-down pull-downs, CLAMP.
*
* Ports: FC_EN BIAS_EN OUT_EN VREFN VBD_RAW VBP_RAW VCAS_RAW VBD VBP VCAS CLAMP BIAS_ENH BIAS_ENB
*        VDD VDDL VSS
*   FC_EN BIAS_EN OUT_EN  VDDL-level controls from the sequencer (through kit sg13g2_buf_1 on VDDL)
*   VREFN                 reference diode gate from perwake_bias (copied here for the fast charge)
*   VBD_RAW VBP_RAW VCAS_RAW  unfiltered replica outputs of perwake_bias
*   VBD VBP VCAS          filtered bias lines to the driver (VBD) and the power stage (VBP, VCAS)
*   CLAMP                 VDD-level, high while OUT_EN is low (clamps the power-stage gates)
*   BIAS_ENH BIAS_ENB     level-shifted BIAS_EN and its complement, to perwake_bias
*   VDD VDDL VSS          3.0-3.6 V, 1.08-1.32 V, ground
* The three perwake_lvlshift instances are resolved by the tool, which supplies the leaf cells
* together; this file includes nothing.
*
* Fast charge (design review R4). While FC_EN is high, a copy of each replica leg at the same
* current density, 15x (VBD), 10x (VBP) or 20x (VCAS) stronger, drives its line directly (after the
* filter resistor). VBD and VBP: a PMOS mirror of VREFN's reference (NMOS units as in perwake_bias,
* 16 units = 200 uA into a PMOS diode PF, then 120 and 80 PMOS units = 1.5 and 1.0 mA) sources a
* current into a diode-connected 15x/10x copy of the replica NMOS, on a node joined to the line by
* one switch: the line takes the current until it reaches the replica's voltage, then the copy's
* diode takes it. VCAS: a 20x copy of the divider leg (resistors 1/20 by width, devices 20x).
* Each copy settles on the replica's own voltage (simulated within 0.1% at tt and slow_cold), so
* nothing is left for the filter when FC_EN falls.
*
* CHARGE BUDGET (slow_cold: ss, -40 C, VDD 3.0 V, cap_wcs +10%; 2x margin; CHARGE lasts 60 ns).
* Line voltages at slow_cold (simulated): VBD 1.075 V, VBP 1.078 V, VCAS 2.42 V. The first
* about 13 ns go to VREFN (IREF into its gates) and PF (from VDD); the copies charge after that.
*   VBD  loads: driver NMOS gate 125u x 0.45u 0.5 pF; input DC block 8.2 pF (charged through the
*        50 ohm termination); driver decoupling 9.6 pF (two 56.6u square MIMs); own filter cap 1 pF.
*        C = 0.5 + 1.1 x (8.2 + 9.6 + 1) = 21.2 pF; Q = 21.2 pF x 1.075 V = 22.8 pC; 2x = 46 pC.
*        In the 47 ns left: 0.97 mA. Copy 15x: 1.5 mA (IREF-ratioed, about the same at every
*        corner); then the copy's diode (1/gm about 100 ohm) settles the rest in a few ns.
*        Simulated with a 2 pF block (14.4 pF in all, slow_cold): within 1% 36 ns after BIAS_EN/FC_EN
*        rise; with every load doubled (28.8 pF, more than the 21.2 pF here), 53 ns.
*   VBP  loads during CHARGE and BIAS: own filter cap 5 pF plus the power stage's open switch
*        (its resistors are disconnected from VBP while CLAMP is high, second review issue 4);
*        C = 1.1 x 5 + 0.1 = 5.6 pF; Q = 6.0 pC; 2x = 12 pC: 0.26 mA. After OUT_EN: the two
*        2.5 kohm gate resistors with 1.5 pF DC block + 0.7 pF gate each (240u x 0.45u), 4.4 pC at
*        1.0 V (4.8 pC at 1.08 V); 2x = 9 pC within the about 40 ns that FC_EN stays high after OUT_EN: 0.23 mA.
*        The 40 ns are not the limit: the own row wants VBP within 1% of final 190 ns after EN,
*        about 30 ns after OUT_EN (ON starts at 180 ns), at every corner. Draw: at most 2 x 1.1 V /
*        2.75 kohm (res wcs) = 0.8 mA, falling with the gates' tau 2.75 kohm x 2.35 pF = 6.5 ns
*        (8.6 ns with the redesign's gates of up to 1 pF: 2.75 pF, 6 pC). Copy 20x: 2.0 mA, 1/gm of
*        about 60 ohm: it holds VBP while the gates charge; the remaining dip follows the gates.
*        Simulated, 10x (first cut) against 20x, wake bench, slow_hot: dip at OUT_EN 21% either way
*        (the copy and the clamp release start together), VBP at 210 ns -2.2% / -0.7%, t_vbp_ns
*        258.6 (signoff) / 181.9 (scratch run); with 0.33 pF added on each gate (1.5x gate width)
*        the 20x copy gives 243.6 ns: not met (see failure note). Without the pulse in ON VBP falls to 0.66 V and needs about 400 ns through the
*        10 kohm filter: the second review's issue 4, case 1 ("The clamped gates drain VBP, and no
*        fast charge is left to restore it"). FC_EN must act on this copy through the first clocks
*        of ON.
*   VCAS loads: two cascode gates 240u x 0.45u (about 0.6 pF each with overlap), 5 pF decoupling
*        in the power stage, own filter cap 1 pF. C = 1.2 + 1.1 x 6 = 7.8 pF; Q = 7.8 pF x 2.42 V
*        = 18.9 pC; 2x = 38 pC. The copy is a Thevenin source (2.42 V behind about 700 ohm, 1/20 of
*        the leg's 14 kohm) that starts at about 3.5 mA. Simulated (wake bench, slow_cold, VCAS leg
*        with Rb 32u): VCAS within 1% 93 ns after the EN edge, about 33 ns into CHARGE.
*
* Filters (rppd from RAW to the line, cap_cmim on the line): VBD 10 kohm, 1 pF own + 12 pF in the
* driver (corner 1.2 MHz; the 9.6 pF in the driver makes VBD the RF ground of the termination);
* VBP 10 kohm, 5 pF (3.2 MHz; 21 ohm at 2.44 GHz against the 2.5 kohm gate resistors); VCAS
* 20 kohm, 1 pF + 6 pF in the power stage (1.1 MHz; VCAS_RAW follows a third of VDD by design, this
* removes the faster supply noise). The filters only hold the lines; the copies charge them.
*
* Static current (FC_EN low, biased): the copies are off (sources and line switches open, the
* PF mirror's foot open); the PF keeper draws 12.5 uA and the trickle copies about 0.5 uA; the
* shifters and the logic draw leakage only. Current during FC_EN: about 4.5 mA from VDD (the VBP
* copy is 2 mA since W3; not re-measured), a peak of 10-18 mA in the first ns while the copies' source
* nodes and the lines start to charge.
.subckt perwake_fastcharge FC_EN BIAS_EN OUT_EN VREFN VBD_RAW VBP_RAW VCAS_RAW VBD VBP VCAS CLAMP
+ BIAS_ENH BIAS_ENB VDD VDDL VSS

* --- level shifters (VDDL -> VDD) ---
Xls1 FC_EN FCH FCHB VDD VDDL VSS perwake_lvlshift
Xls2 BIAS_EN BIAS_ENH BIAS_ENB VDD VDDL VSS perwake_lvlshift
Xls3 OUT_EN OEN OENB VDD VDDL VSS perwake_lvlshift

* --- CLAMP: inverter of the OUT_EN shifter's OUT, high while OUT_EN is low ---
* Load: two 20u/0.45u clamp gates and the power stage's local inverter, about 0.25 pF; 6u/3u
* gives edges under 1 ns into it (the shifter's output inverter drives the 9u of gate).
XPcl CLAMP OEN VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2
XNcl CLAMP OEN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* --- switch sequencing: the copies' sources start before the line switches close, and the line
* switches open before the sources stop ---
* Each 10x/15x copy (PMOS source and NMOS diode) sits on its own node XBD/XBP, joined to its line
* by one NMOS switch on SG. PSWB (active low) turns on the PMOS sources; PEN = not PSWB.
*   PSWB = buf(NOR(FCL, SG)), SG = buf(NAND(FCL, PEN)):
*   FC_EN rises:  FCL up, PSWB down (sources on), PEN up, SG up (line switches close);
*   FC_EN falls:  FCL down, SG down (line switches open), PSWB up (sources off), PEN down.
* So at each edge the copy meets its line only while its own current is there, and the line sees
* only the switch's own charge (about 50 fC). At equilibrium the line switch carries no current (the
* copy's diode takes all of its PMOS current at the line's voltage): its resistance does not enter
* the final value. Between pulses PF does NOT keep its voltage: when the source switches open, the
* copies (gate PF floating) discharge their own source nodes as source followers and take PF with
* them through Cgs (simulated, slow_hot: PF 1.55 V to 0.78 V within 3 ns at each FC_EN fall, 0.63 V
* in the first cut, which had no keeper and stayed there). The keeper below brings PF back to its
* value in about 150 ns; a second pulse 40 ns later finds PF about 0.25 V low (copies briefly
* stronger), and the collapse also dips VREFN (1.46 to 1.37 V) and the RAW lines (about 2%).
* Earlier cuts, simulated and dropped: (1) PMOS source switches on FCHB, NMOS drain switches on
* FCH: the shifter's OUT falls in 2.3 ns and its OUTB rises in 0.7 ns, and the NMOS copies sank
* 1 mA for 1.5 ns after their PMOS current stopped (50 mV dip on VBD); (2) both as NMOS switches on
* one signal: the NMOS-side switch, whose source can fall, conducted 0.25 ns longer (22 mV dip on
* VBD, 57 mV on VBP); (3) PF pulled to VDD between pulses: at the second FC_EN pulse the 15x NMOS
* diode met the charged line 15 ns before its PMOS current (VBD pulled from 1.03 V to 0.78 V).
* FCL = not FCHB (4u/2u).
XPfl FCL FCHB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNfl FCL FCHB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* NOR(FCL, SG) -> N1; inverter -> N1I (16u/8u: also drives the VCAS copy's 80u bottom switch);
* inverter -> PSWB (32u/16u: drives 420u of PMOS switch gate, 1 pF).
XPn1a N1A FCL VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XPn1b N1 SG N1A VDD sg13_hv_pmos w=8u l=0.45u ng=2
XNn1a N1 FCL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNn1b N1 SG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPi1 N1I N1 VDD VDD sg13_hv_pmos w=16u l=0.45u ng=4
XNi1 N1I N1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XPi2 PSWB N1I VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8
XNi2 PSWB N1I VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
* TOPB: PSWB's twin (16u/8u) for the VCAS copy's top switch alone (see the VCAS copy).
XPi3 TOPB N1I VDD VDD sg13_hv_pmos w=16u l=0.45u ng=4
XNi3 TOPB N1I VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* PEN = not PSWB, sensed at the switches' own gate node (4u/2u: drives the 40u foot switch).
XPpe PEN PSWB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNpe PEN PSWB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* NAND(FCL, PEN) -> N2; inverter -> SG (8u/4u: drives 25u of NMOS line-switch gate).
XPn2a N2 FCL VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XPn2b N2 PEN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNn2a N2 FCL N2X VSS sg13_hv_nmos w=4u l=0.45u ng=1
XNn2b N2X PEN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPsg SG N2 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XNsg SG N2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* --- fast-charge PMOS reference: NMOS mirror of VREFN (16 units) into the PMOS diode PF ---
* The mirror's gate stays on VREFN (through 5 kohm, rppd 1u x 19u) and the mirror is switched at
* the foot of its degeneration resistor (gate PEN). Simulated and dropped: a drain switch (at
* FC_EN's fall the 32u/2u device fell into triode and took its extra gate charge from VREFN: 0.2 V
* dip on VREFN, 30 mV on every RAW node) and a gate switch with a pull-down (at FC_EN's second
* rise the empty 0.3 pF gate shared its charge with VREFN: 1.36 V fell to 0.63 V). With the foot
* switch the gate sees only the change of the device's own channel charge, spread by the 5 kohm.
XRgf VREFN VRF VSS rppd w=1u l=19u
* 16 NMOS units as in perwake_bias (2u/2u each over 16 kohm): 32u/2u ng=16 over 1 kohm (16u x 61u).
XMnf PD VRF SNF VSS sg13_hv_nmos w=32u l=2u ng=16
XRnf SNF SNF2 VSS rppd w=16u l=58u
* Foot switch 40u/0.45u (source at VSS, full gate drive: about 15 ohm). The resistor is 58u long
* instead of the unit's 61u: that makes up for the switch and for the copies' PMOS switch drops and
* trims the copies' voltage onto the replicas' (simulated: within 0.1% at tt and at slow_cold;
* with 61u the copies sat 0.35% low).
XSsf SNF2 PEN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
* PMOS diode: 16 PMOS units (32u/1u ng=16) at 200 uA, 1:7.5 and 1:5 to the copies; 200 uA (not
* 12.5 uA as in the bias block) so that PF falls from VDD to about 1.3 V below it in about 15 ns
* at the first FC_EN pulse. Its source switch (24u) has the copies' current density per um of
* switch (8.3 uA/um, about 45 mV), so the diode and the copies see the same drop and keep their ratio.
XSpf SPF PSWB VDD VDD sg13_hv_pmos w=24u l=0.45u ng=4
XMpf PD PF SPF VDD sg13_hv_pmos w=32u l=1u ng=16
* Diode connection PD-PF (8u PMOS, gate PSWB): opened between pulses, when the keeper below holds
* PF (a 2u switch slowed PF's first fall).
XSdc PD PSWB PF VDD sg13_hv_pmos w=8u l=0.45u ng=2
* Power-down pull-up: PF to VDD while BIAS_EN is low (every copy off, PF reset for the next wake).
XMpuf PF BIAS_ENH VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
* --- DC levels between FC_EN pulses (FC_EN low, BIAS_EN high) ---
* Without these, PF had no DC path at all (gates and open switches only), and the islands
* {SPF PD SNF SNF2}, {SBD XBD}, {SBP XBP}, {CX2C CBOTC} and N2X were held only by the leakage of
* open switches (below 1 pA at -40 C): the pa bench's operating point needed rshunt (failure note 8).
* Checked: with every element below, no node moves by more than 0.4 mV between a 1e10-ohm shunt on
* every node and none (op, slow_cold).
* PF keeper: one more unit of the PF leg, always on while biased: an NMOS unit from VRF (2u/2u over
* 1u x 58u with a 2.5u foot at full gate drive: the 16-unit leg's 32u/16u x 58u/40u per unit) into
* one PMOS unit 2u/1u with a 1.5u source switch (24u/16: the same 45 mV). Same current density as
* the 16-unit diode, so between pulses PF sits at the diode's own value (tt 1.95 V, slow_cold
* 1.58 V, fast 2.32-2.35 V, op), and during a pulse the keeper is a 17th diode unit in parallel
* (copies 120/17 x 212.5 uA = 1.5 mA, ratio unchanged). 12.5 uA static while biased. XRpk (2 sq)
* only separates the layout of the keeper from PF.
XMnk PK VRF SNK VSS sg13_hv_nmos w=2u l=2u ng=1
XRnk SNK SNK2 VSS rppd w=1u l=58u
XSnk SNK2 BIAS_ENH VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
XSpk SPK BIAS_ENB VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1
XMpk PK PK SPK VDD sg13_hv_pmos w=2u l=1u ng=1
XRpk PK PF VSS rppd w=1u l=2u
* PD to VSS between pulses (1u/2u, weak), gated by PENB = not PEN, so it closes only after the
* foot switch has opened and opens after it at the next pulse; SNF and SNF2 follow PD through the
* mirror (on, Vds 0). PENB inverter 4u/2u.
XPpb PENB PEN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNpb PENB PEN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMpdd PD PENB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* Trickle copies: 0.5u/20u PMOS on PF (1/80 of a 2u/1u unit: about 0.18 uA at tt, op) into each
* switched source node, so SPF, SBD, SBP and, through the copies, XBD and XBP (their NMOS diodes
* at 0.18 uA) sit at defined levels; 0.5 uA static in all.
XMtsf SPF PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMtbd SBD PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMtbp SBP PF VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
* N2X (the NAND's stack node, both inputs low between pulses) to VSS while FCHB is high, i.e.
* while FCL is low, so it never meets a conducting upper device.
XMn2x N2X FCHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* VCAS copy's bottom: a 0.3u/60u NMOS from the driver replica's gate voltage (about 1/1600 of the
* replica's 100 uA: 35 nA at tt, op) holds the two 20x diodes in weak inversion (CX2C, CBOTC
* defined) and takes 35 nA from VCAS through its 20 kohm filter: 0.7 mV, 0.03%.
XMtcb CBOTC VBD_RAW VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1

* --- VBD copy: 120 PMOS units (1.5 mA, 15x the replica) into a 15x copy of the replica NMOS ---
XSpbd SBD PSWB VDD VDD sg13_hv_pmos w=180u l=0.45u ng=36
XMcbd XBD PF SBD VDD sg13_hv_pmos w=240u l=1u ng=120
* Copy of the replica: 15 fingers of 3.65u/0.45u (the replica's finger), diode-connected on XBD.
XMnbd XBD XBD VSS VSS sg13_hv_nmos w=54.75u l=0.45u ng=15
* Line switch 15u/0.45u (gate SG): about 80 ohm while charging; no current at equilibrium.
XSbd XBD SG VBD VSS sg13_hv_nmos w=15u l=0.45u ng=3

* --- VBP copy: 160 PMOS units (2.0 mA, 20x) into 20 fingers of the VBP replica's 3.55u ---
* 20x (was 10x, W3): after OUT_EN the copy must hold VBP against the gates' draw through 2.5 kohm
* (up to 2 x 1.1 V / 2.75 kohm = 0.8 mA at res wcs); at 10x its 1 mA and 1/gm of about 125 ohm left
* VBP 2.2% low 28 ns after OUT_EN at slow_hot, at 20x 0.7% (scratch wake runs, slow_hot).
* (Second review, issue 4, case 1: "The clamped gates drain VBP, and no fast charge is left to
* restore it." The power stage opens its gate-bias resistors from VBP while CLAMP is high, and
* FC_EN stays high through the first clocks of ON, so this copy recharges the gates through their
* 2.5 kohm resistors after OUT_EN; see the budget above.)
XSpbp SBP PSWB VDD VDD sg13_hv_pmos w=240u l=0.45u ng=48
XMcbp XBP PF SBP VDD sg13_hv_pmos w=320u l=1u ng=160
XMnbp XBP XBP VSS VSS sg13_hv_nmos w=71u l=0.45u ng=20
XSbp XBP SG VBP VSS sg13_hv_nmos w=20u l=0.45u ng=4
* Half-size dummies on the line side of the VBP and VBD line switches (source and drain on the
* line, gate SGB = not SG, one inverter 4u/2u after SG): the channel charge that the switch leaves
* on the line when it opens is taken back by the dummy's channel as it forms. Simulated, slow_hot:
* the step on VBP at the end of CHARGE went from -0.7% to -0.2%.
XPsb SGB SG VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNsb SGB SG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDbp VBP SGB VBP VSS sg13_hv_nmos w=10u l=0.45u ng=2
XDbd VBD SGB VBD VSS sg13_hv_nmos w=7.5u l=0.45u ng=3

* --- VCAS copy: the divider leg of perwake_bias scaled 20x (resistors 1/20 by width, devices 20x) ---
* Its midpoint is the line itself; its two ends are switched: bottom NMOS on N1I, top PMOS on TOPB
* (an inverter of N1I with only this switch to drive). The bottom opens late in N1I's fall, the
* top late in TOPB's fast rise: together within about 0.1 ns (simulated: a 10 mV step on VCAS at
* FC_EN's fall; with the top on PSWB it was +30 mV, with the bottom on PEN -25 mV). A
* transmission gate between a free-running copy and the line was tried: its resistance at ss/-40
* (the NMOS half has under 1 V of gate drive at 2.2 V) slowed the charge to 1.6% short at the
* end of CHARGE with doubled loads, and a larger one injects more channel charge at turn-off.
XScat CTOPC TOPB VDD VDD sg13_hv_pmos w=80u l=0.45u ng=20
XRac CTOPC VCAS VSS rppd w=10u l=58u
XRbc VCAS CX1C VSS rppd w=10u l=32u
XMc1c CX1C CX1C CX2C VSS sg13_hv_nmos w=100u l=1u ng=20
XMc2c CX2C CX2C CBOTC VSS sg13_hv_nmos w=100u l=1u ng=20
XScab CBOTC N1I VSS VSS sg13_hv_nmos w=80u l=0.45u ng=20

* --- filters: rppd from RAW to the line, cap_cmim line to VSS ---
* VBD: 10 kohm (1u x 38u), 1 pF (25.8u square); the driver's 9.6 pF decoupling is the main C.
XRfbd VBD_RAW VBD VSS rppd w=1u l=38u
XCfbd VBD VSS cap_cmim w=25.8u l=25.8u
* VBP: 10 kohm (1u x 38u), 5 pF (57.7u square).
XRfbp VBP_RAW VBP VSS rppd w=1u l=38u
XCfbp VBP VSS cap_cmim w=57.7u l=57.7u
* VCAS: 20 kohm (1u x 77u), 1 pF (25.8u square); the power stage's 5 pF decoupling is the main C.
XRfca VCAS_RAW VCAS VSS rppd w=1u l=77u
XCfca VCAS VSS cap_cmim w=25.8u l=25.8u

* --- power-down pull-downs: hold VBD, VBP, VCAS at VSS while BIAS_EN is low ---
* 2u/0.45u: discharge the largest line (VBD, about 14 pF) in tens of ns after power-down.
XMpdbd VBD BIAS_ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMpdbp VBP BIAS_ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMpdca VCAS BIAS_ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Estimated wire loads (the MIM caps' bottom plates sit on VSS, so their parasitic is VSS to VSS).
XwBD VBD VSS cparasitic c=20f
XwBP VBP VSS cparasitic c=20f
XwCA VCAS VSS cparasitic c=20f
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
XwTB TOPB VSS cparasitic c=10f
XwRF VRF VSS cparasitic c=10f
.ends perwake_fastcharge

* perwake_driver: the active-balun driver (the technique of the reference paper "A CMOS Power Amplifier
* Using a Balun Embedded Driver Stage for IEEE 802.11n WLAN Applications", Section 3).
*
* Ports: RFIN LA LB GP GN VBD VDD VSS
*   RFIN  single-ended input, AC-coupled here and terminated in 50 ohm to VBD
*   LA    PMOS drain (node A), one end of the tank coil (coil_tank, outside the drawn core)
*   LB    NMOS drain (node B) and PMOS gate, the other end of the tank coil
*   GP GN outputs to the power-stage gates, through DC blocks from LA and LB
*   VBD   driver NMOS gate bias (from the fast-charge block's filter); RF ground of the termination
*
* Stack: VDD - rppd R_s - PMOS - A - (coil || C_t) - B - NMOS - VSS. The PMOS gate is B, so through
* the coil the PMOS is diode-connected at DC and A sits one |Vgs| below VDD.
* Node equations (Perwake architecture, Key equations): v_A/v_B = -(gm_p - Y_t)/(Y_A + Y_t); balance
* needs gm_eff = G_A + 2 G_t and the coil resonant with C_t + C_A/2 at the carrier.
* A gm_eff error e moves |v_A/v_B| by about e (G_A + 2 G_t)/(G_A + G_t). The shunt R_A sits on node A
* alone, AC-coupled to VDD, so that G_t is the coil's loss only (Perwake design failures, note 11).
* Balance terms are rppd of one width (4u) and 10u to 13.2u long (2.5 to 3.3 squares; the contacts,
* 2 x 35 ohm um / w, are 2 to 3% of each), so R_s and R_A follow the res corner and each other
* (design review L5).
* Every device at the length the kit rates for its 3.3 V gate (hv NMOS 0.6 um, hv PMOS 0.5 um).
* The driver's own loop (B -> PMOS gate -> A -> tank -> B) peaks at the tank's resonance, where its
* phase passes 180 deg: node B's shunt R_B holds its gain margin (own row, at least 6 dB), and the
* NMOS is wide enough to give back the gain that R_B takes (Perwake design failures, note 38).
.subckt perwake_driver RFIN LA LB GP GN VBD VDD VSS

* Input: 8.2 pF block, 74u square (5476 um2, under MIM.g's 5625 um2 per device): |Z| = 8 ohm at
* 2.44 GHz. Behind it the 50 ohm rppd termination to VBD (the RF ground of the termination through
* Cvbd) and the NMOS gate leave about 42 - j14 ohm at tt, so the input is 42 - j22 ohm: S11 near
* -11 dB (a 2 pF block, -j33 ohm, gave -6.5 dB: the stretch row's first cut). Top plate (TopMetal1,
* first pin) on G, bottom plate (Metal5) on the 50 ohm RFIN side, where its capacitance to substrate
* (about 7 aF/um2 x 5476 + 53 aF/um x 296 = 54 fF, -j1.2 kohm) matters least.
XCin  G RFIN cap_cmim w=74u l=74u
XRterm G VBD VSS rppd w=10u l=1.6u
* VBD decoupling 9.6 pF as two 56.6u squares (3204 um2 each; the kit allows 5625 um2 per MIM, MIM.g).
XCvbd1 VBD VSS cap_cmim w=56.6u l=56.6u
XCvbd2 VBD VSS cap_cmim w=56.6u l=56.6u

* NMOS: 272u/0.6u ng=16 (17 um fingers, the replica's), 4.64 mA at VBD from its replica (17.1 uA/um).
* 1.6 times 125u/0.45u widened by 0.6/0.45: the gain per side,
* gm_n / (G_B + 2 G_t), pays for R_B (scratch runs of the extracted core: the loop's gain margin at
* fast_cold 3.6 dB with neither, 6.5 dB with both; S21 at slow_hot 15.5 and 14.5 dB).
XMn LB G VSS VSS sg13_hv_nmos w=272u l=0.6u ng=16

* PMOS: 200u/0.5u ng=20 (23 uA/um at 4.6 mA). Its gate is node B, so its gate area (100 um2, about
* 0.26 pF) is node B's largest load after the power-stage gate; the balance needs gm_eff, not W.
* R_s: nine rppd 4u x 10u in parallel, 9 x (650 + 17.5) ohm -> 74 ohm (0.34 V at 4.64 mA). gm_eff =
* 1/(R_s + 1/gm_p). R_s stays light: at 2.44 GHz the PMOS's Cgs bypasses a heavier one (about
* 250 ohm, gm_p R_s near 3), which only widens the corner spread (Perwake design failures, note 11).
XMp LA LB S VDD sg13_hv_pmos w=200u l=0.5u ng=20
XRs0 VDD S VSS rppd w=4u l=10u
XRs1 VDD S VSS rppd w=4u l=10u
XRs2 VDD S VSS rppd w=4u l=10u
XRs3 VDD S VSS rppd w=4u l=10u
XRs4 VDD S VSS rppd w=4u l=10u
XRs5 VDD S VSS rppd w=4u l=10u
XRs6 VDD S VSS rppd w=4u l=10u
XRs7 VDD S VSS rppd w=4u l=10u
XRs8 VDD S VSS rppd w=4u l=10u

* Tank: coil 8.44 nH (coil_tank: 4 rings, 333 um) resonates at 2.44 GHz with 0.504 pF = C_t + C_w +
* (C_A + C_end)/2, with the coil's own winding capacitance C_w = 24 fF and its end branch C_end,
* about 30 fF at the carrier (ip/coils.lib), so C_A = 2 x (0.504 - 0.018 - 0.024) - 0.030 = 0.89 pF:
* the power-stage gate through its DC block (about 0.8 pF in series with 2.6 pF: 0.61 pF), the PMOS
* drain and Cgd, and wires (42 fF extracted on LA, 30 fF estimated outside the cell). The coil's
* geometry and R_A are the trims, fitted on the extracted core (Perwake design failures, note 38);
* C_t stays small (design review Q3).
* C_t: 3.5u square, 18 fF; at the cap corners +-1.8 fF.
XCt  LA LB cap_cmim w=3.5u l=3.5u
* Node A's shunt R_A: two rppd 4u x 13.2u in parallel, 2 x (858 + 17.5) ohm -> 438 ohm (2.28 mS;
* 3.3 squares each), AC-coupled to VDD by 2.4 pF (40u square, 27 ohm at the carrier; top plate on
* RAX, bottom on VDD). R_A is the balance's trim: gm_eff = G_A + 2 G_t; its length was fitted on the
* extracted core (scratch .ac runs in the package: 13.7u centred the small-signal phase at tt, 13.2u
* takes 1 deg off the fast_cold end, where the driver's own row, on ideal supplies, read 8.2 deg).
XRa0 LA RAX VSS rppd w=4u l=13.2u
XRa1 LA RAX VSS rppd w=4u l=13.2u
XCa  RAX VDD cap_cmim w=40u l=40u
* Node B's shunt R_B, the mirror of R_A's construction: two rppd 4u x 10u (333 ohm) AC-coupled to VDD
* by 2.4 pF. Node B does not enter the balance; G_B lowers the driver loop's peak and the gain per side.
XRb0 LB RBX VSS rppd w=4u l=10u
XRb1 LB RBX VSS rppd w=4u l=10u
XCb  RBX VDD cap_cmim w=40u l=40u

* Output DC blocks: 2.6 pF each (41.6u square) into the power-stage gates (320u/0.6u, about 0.8 pF
* each): 2.6 / (2.6 + 0.8) = 0.76 of node A's swing reaches the gate (design review V3: at least 0.75).
XCgp LA GP cap_cmim w=41.6u l=41.6u
XCgn LB GN cap_cmim w=41.6u l=41.6u

.ends perwake_driver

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
* alone, AC-coupled to VDD, so that G_t is the coil's loss only: the factor is about 1.1 (G_t, 0.44 mS,
* is about a tenth of G_A; a shunt across the tank would make it about 1.7, Perwake design failures,
* note 11), and the part of the node conductance that follows no rppd corner is the coil's 0.88 mS
* (2 G_t).
* Balance terms are rppd of one width (4u) and 8.3u to 10.5u long (2.1 to 2.6 squares; the contacts,
* 2 x 35 ohm um / w, are 2.6 to 3.1% of each), so R_s and R_A follow the res corner and each other
* (design review L5).
* Fitted on the extracted core in the package with the coils' pi models (scratch .ac and pa runs of
* perwake_rf with its bias blocks; Perwake design failures, note 29): the gate balance at -20 dBm sits
* at -0.09 to +0.92 dB and -4.9 to -0.6 deg over the five corners (CI 3169d70, pa bench), centred
* +0.45 dB at tt because the PMOS's compression at high level pulls GP down, so that the balance at
* the compression level, which the pa bench reads, lies near zero (0.02 dB at tt).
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

* NMOS: 125u/0.45u, 2.9 mA at VBD 1.03 V from its replica (23 uA/um, gm_n about 14 mS).
* L 0.45u: hv minimum region with enough output resistance at 1.9 V Vds.
XMn LB G VSS VSS sg13_hv_nmos w=125u l=0.45u ng=10

* PMOS: 280u/0.4u ng=20 (10 uA/um at 2.9 mA; gm_p 10.5 to 13.2 mS intrinsic over the corners).
* R_s: nine rppd 4u x 10u in parallel, 9 x (650 + 17.5) ohm -> 74 ohm (0.21 V). gm_eff =
* 1/(R_s + 1/gm_p) = 5.9 to 6.7 mS. R_s stays light: at 2.44 GHz the PMOS's Cgs bypasses a heavier
* one (about 250 ohm, gm_p R_s near 3), which only widens the corner spread (Perwake design failures,
* note 11).
XMp LA LB S VDD sg13_hv_pmos w=280u l=0.4u ng=20
XRs0 VDD S VSS rppd w=4u l=10u
XRs1 VDD S VSS rppd w=4u l=10u
XRs2 VDD S VSS rppd w=4u l=10u
XRs3 VDD S VSS rppd w=4u l=10u
XRs4 VDD S VSS rppd w=4u l=10u
XRs5 VDD S VSS rppd w=4u l=10u
XRs6 VDD S VSS rppd w=4u l=10u
XRs7 VDD S VSS rppd w=4u l=10u
XRs8 VDD S VSS rppd w=4u l=10u

* Tank: coil 11.05 nH (coil_tank) resonates at 2.44 GHz with 0.385 pF = C_t + C_w + (C_A + C_end)/2,
* with the coil's own winding capacitance C_w = 30 fF and its end branch C_end, about 29 fF at the
* carrier (ip/coils.lib), so C_A = 2 x (0.385 - 0.018 - 0.030) - 0.029 = 0.65 pF: the power-stage
* gate through its DC block (0.51 pF of drawn fingers in series with 1.5 pF: 0.38 pF), the PMOS drain
* and Cgd (about 0.2 pF), wires (47 fF extracted in the cell, 30 fF estimated outside it). The coil's
* geometry is the trim (design review Q3), C_t stays small.
* C_t: 3.5u square, 18 fF; at the cap corners +-1.8 fF (C_A's MIM share moves +-10 fF).
XCt  LA LB cap_cmim w=3.5u l=3.5u
* Node A's shunt R_A: two rppd 4u x 8.3u in parallel, 2 x (539 + 17.5) ohm -> 278 ohm (3.60 mS;
* 2.1 squares each, contacts 3.1%), AC-coupled to VDD by 2.4 pF (40u square, 27 ohm at the carrier;
* top plate on RAX, bottom on VDD). R_A is the balance's trim: its length was fitted on the extracted
* core in the package (scratch pa runs at the five corners) for the balance at compression.
XRa0 LA RAX VSS rppd w=4u l=8.3u
XRa1 LA RAX VSS rppd w=4u l=8.3u
XCa  RAX VDD cap_cmim w=40u l=40u
* Node B's shunt R_B, the mirror of R_A's construction: two rppd 4u x 10.5u (350 ohm) AC-coupled to
* VDD by 2.4 pF. Node B does not enter the balance; G_B sets the gain per side, gm_n/(G_B + 2 G_t):
* without it the extracted driver gave 16 dB from RFIN to LA (the extracted devices, finger by finger,
* load the nodes far less than the schematic's), with it 7 dB at tt.
XRb0 LB RBX VSS rppd w=4u l=10.5u
XRb1 LB RBX VSS rppd w=4u l=10.5u
XCb  RBX VDD cap_cmim w=40u l=40u

* Output DC blocks: 1.5 pF each (31.6u square) into the power-stage gates (about 0.55 pF each).
XCgp LA GP cap_cmim w=31.6u l=31.6u
XCgn LB GN cap_cmim w=31.6u l=31.6u

.ends perwake_driver

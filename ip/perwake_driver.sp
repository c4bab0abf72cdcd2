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
* Stack: VDD - rppd R_s - PMOS - A - (coil || C_t || R_t) - B - NMOS - VSS. The PMOS gate is B, so
* through the coil the PMOS is diode-connected at DC and A sits one |Vgs| below VDD.
* Node equations (Perwake architecture, Key equations): v_A/v_B = -(gm_p - Y_t)/(Y_A + Y_t), so
* balance needs gm_p = G_A + 2 G_t and the tank resonant with C_t + C_A/2; gain per side is
* gm_n/(G_B + 2 G_t), held at 3 to 6 dB so that the PMOS stays saturated at compression
* (design review R6). Low loaded Q (design review R1): G_A + 2 G_t >= 6 mS against 2 w (0.1 C_t).
* The balance terms are rppd-ratioed (design review R2): gm_p is set by the source degeneration R_s
* (gm_eff = 1/(R_s + 1/gm_p)), and R_t and R_A are rppd of the same width and orientation as R_s.
.subckt perwake_driver RFIN LA LB GP GN VBD VDD VSS

* Input: 2 pF block (|Z| = 33 ohm at 2.44 GHz, in series with the gate's 0.3 pF it changes S11 little);
* 50 ohm rppd termination to VBD, which is the RF ground here through Cvbd.
* Top plate (TopMetal1, first pin) on G, bottom plate (Metal5) on the 50 ohm RFIN side, where its
* capacitance to substrate matters least: 36u square, 7 aF/um2 x 1296 um2 + 53 aF/um x 144 um = 17 fF.
XCin  G RFIN cap_cmim w=36u l=36u
XRterm G VBD VSS rppd w=10u l=1.6u
* VBD decoupling 9.6 pF as two 56.6u squares (3204 um2 each; the kit allows 5625 um2 per MIM, MIM.g).
XCvbd1 VBD VSS cap_cmim w=56.6u l=56.6u
XCvbd2 VBD VSS cap_cmim w=56.6u l=56.6u

* NMOS: 125u/0.45u, 2.9 mA at VBD 1.03 V from its replica (23 uA/um, gm/Id about 4.9: gm_n 14 mS).
* L 0.45u: hv minimum region with enough output resistance at 2 V Vds.
XMn LB G VSS VSS sg13_hv_nmos w=125u l=0.45u ng=10

* PMOS: 280u/0.4u (10 uA/um at 2.9 mA, gm/Id about 4: gm_p 12 mS intrinsic). Source degeneration
* R_s = two 3.1u x 1.5u rppd in parallel (73 ohm) sets gm_eff about 1/(73 + 85) = 6.3 mS, matched to
* G_A + 2 G_t (R_t 1.16 kohm, R_A 3.15 kohm, the coil's loss, the power-stage gate bias and the PMOS's
* own output conductance).
XMp LA LB S VDD sg13_hv_pmos w=280u l=0.4u ng=20
XRs1 VDD S VSS rppd w=3.1u l=1.5u
XRs2 VDD S VSS rppd w=3.1u l=1.5u

* Tank: C_t across A-B (61 fF MIM, 6.4 um square) and the shunt R_t (rppd 4u x 17.7u, 1.16 kohm): 2 G_t.
* With C_A about 0.5 pF (PMOS drain, the power-stage gate through its DC block, wires) the coil of
* 9.6 nH resonates at 2.44 GHz. Sizes from a schematic optimisation at tt for S21 with balance held.
XCt  LA LB cap_cmim w=6.4u l=6.4u
XRt  LA LB VSS rppd w=4u l=17.7u
* Node A's own shunt to AC ground (VDD): R_A, rppd 4u x 48.5u (3.15 kohm).
XRa  LA VDD VSS rppd w=4u l=48.5u

* Output DC blocks: 1.5 pF each (30 um square) into the power-stage gates (about 0.5 pF each).
XCgp LA GP cap_cmim w=31.6u l=31.6u
XCgn LB GN cap_cmim w=31.6u l=31.6u

.ends perwake_driver

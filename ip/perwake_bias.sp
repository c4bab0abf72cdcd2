* perwake_bias: bias generator mirrored from the bench reference current, gated off in power-down.
*
* Ports: IREF BIAS_ENH BIAS_ENB VREFN VBD_RAW VBP_RAW VCAS_RAW VDD VSS
*   IREF      50 uA flowing into the pin from the bench (a PMOS mirror on the bench supply)
*   BIAS_ENH  VDD-level, high while biased (level-shifted BIAS_EN); BIAS_ENB its complement
*   VREFN     gate of the reference NMOS diode (copied by the fast-charge block's mirror)
*   VBD_RAW   driver NMOS gate bias, unfiltered (replica of the 125u/0.45u ng=10 driver NMOS at 3.0 mA)
*   VBP_RAW   power-stage gate bias, unfiltered (replica of a 10 um finger of the 240u/0.45u ng=24 CS device at 25 uA/um)
*   VCAS_RAW  cascode gate bias, unfiltered (2.51 V at 3.3 V, tt)
*   VDD VSS   3.0-3.6 V supply, ground
*
* Chain: IREF -> series switch -> NMOS diode with rppd degeneration (VREFN) -> NMOS mirror 4:1 ->
* PMOS diode (PB) -> PMOS mirror 1:8 into each diode-connected replica. The mirrors use unit
* devices so that every ratio is a count: NMOS unit 2u/2u over 16 kohm rppd (1u x 61u) at 12.5 uA
* (0.2 V of degeneration, which sets the ratio by rppd matching more than by Vt matching); PMOS unit
* 2u/1u at 12.5 uA (about 0.35 V overdrive). The fast-charge block copies VREFN with the same units.
*
* Replicas (100 uA each). A single-finger replica at the same current per um as a device with wider
* fingers sits at a lower Vgs (narrow-width effect of the hv NMOS model: at 24 uA/um, a 4u finger
* is about 20 mV below a 12.5u finger at tt). So each replica's width is set by simulation for equal
* Vgs at tt, 27 C, 3.3 V, with the PMOS mirror's own channel-length modulation included: 3.65u for
* the driver (125u ng=10 at 3.0 mA: 1.028 V) and 3.55u for the power stage (10u fingers at 25 uA/um:
* 1.034 V; the stage is 240u ng=24, 6.2 mA a side in the sp bench's operating point); about 1/30
* and 1/60 of their currents. The offset follows temperature (simulated, VDD
* 3.3 V): -22 mV at -40 C (real devices about 12% under their design current, ss and ff alike),
* +16 mV at 85 C (about 7% over); the direction helps the gain at 85 C. Full-finger replicas
* (12.5u at 300 uA, 10u at 250 uA) would remove it but do not fit the 0.3 mA budget.
*
* Static current (simulated, tt, 3.3 V): 250 uA from VDD (PMOS diode 12.5 uA, replicas 2 x 102 uA,
* VCAS leg 32 uA) plus the bench's 50 uA into IREF; 237-266 uA from VDD over the five corners.
* Power-down (BIAS_ENH low): IREF switch open, VREFN and every RAW node pulled to VSS, PB pulled to
* VDD (all PMOS mirror devices off), VCAS leg open at both ends: leakage only.
.subckt perwake_bias IREF BIAS_ENH BIAS_ENB VREFN VBD_RAW VBP_RAW VCAS_RAW VDD VSS

* --- reference ---
* Series switch: 4u/0.45u hv NMOS, gate at VDD while biased: about 0.5 V below VDD even at the
* IREF pin's 1.3 V, so its drop is a few mV; open in power-down (the pin then floats to the bench).
XSref IREF BIAS_ENH VREFN VSS sg13_hv_nmos w=4u l=0.45u ng=1
* Reference diode: 4 NMOS units (8u/2u, ng=4) over 4 kohm (rppd 4u x 61u, four 16 kohm units wide).
XMref VREFN VREFN SREF VSS sg13_hv_nmos w=8u l=2u ng=4
XRref SREF VSS VSS rppd w=4u l=61u
* Power-down pull-down on VREFN (small; off while biased).
XMpdr VREFN BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* --- PMOS reference leg: one NMOS unit sinks 12.5 uA from the PMOS diode PB ---
XMn1 PB VREFN SN1 VSS sg13_hv_nmos w=2u l=2u ng=1
XRn1 SN1 VSS VSS rppd w=1u l=61u
* PMOS diode: one PMOS unit 2u/1u at 12.5 uA.
XMpd PB PB VDD VDD sg13_hv_pmos w=2u l=1u ng=1
* Power-down pull-up: PB to VDD while BIAS_ENH is low (every PMOS mirror device then off).
XMpu PB BIAS_ENH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* --- VBD replica: 8 PMOS units (100 uA) into a diode-connected 3.65u/0.45u hv NMOS ---
* Driver NMOS 3.0 mA / 125u = 24 uA/um; here about 28 uA/um, the narrow-width correction above.
XMpbd VBD_RAW PB VDD VDD sg13_hv_pmos w=16u l=1u ng=8
* Diode-connected like its 15x copy in the fast-charge block.
XMrbd VBD_RAW VBD_RAW VSS VSS sg13_hv_nmos w=3.65u l=0.45u ng=1
XMpdbd VBD_RAW BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* --- VBP replica: 8 PMOS units (100 uA) into a diode-connected 3.55u/0.45u hv NMOS ---
* The power-stage device: 240u/0.45u ng=24 (10u fingers) at 25 uA/um; here about 29 uA/um (narrow-width
* correction above). Diode-connected, so the replica sits at Vds = Vgs, about 1.0 V, where the real
* device sits near 1.3 V under its cascode: channel-length modulation makes the real device run
* a few % above 25 uA/um (6.2 mA a side, not corrected here).
XMpbp VBP_RAW PB VDD VDD sg13_hv_pmos w=16u l=1u ng=8
XMrbp VBP_RAW VBP_RAW VSS VSS sg13_hv_nmos w=3.55u l=0.45u ng=1
XMpdbp VBP_RAW BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* --- VCAS leg: VDD - PMOS switch - Ra - VCAS_RAW - Rb - two NMOS diodes - NMOS switch - VSS ---
* Why a divider into diodes: a current-fed stack does not follow VDD at all and carries the full
* +-10% rppd corner; a divider alone follows VDD one for one. With two diodes (about 2.2 V) under a
* divider, VCAS follows VDD by about 0.5 V per V and the diodes' process and temperature moves enter
* with a weight of about a half. The level is set by the cascodes' drain-source stress at the
* compression level (design review W5): the drains swing up to 1.9 V above VDD, and the cascode's
* source follows VCAS. Rb 7u gave VCAS 2.30 V at tt and 4.05 V of cascode stress at fast_cold;
* Rb 32u raises VCAS by about 0.2 to 0.3 V (Perwake design failures, note 13). Simulated (op, whole perwake_rf):
* tt 2.36, 2.51, 2.66 V at 3.0, 3.3, 3.6 V; slow_cold 2.42 V, slow_hot 2.38 V (3.0 V); fast_cold 2.62 V,
* fast_hot 2.61 V (3.6 V). The lowest, 2.36 V at 3.0 V, still leaves the cascode in saturation at the
* bottom of the slow_hot swing (oP1dB rose 0.4 dB there). The divider also makes the copy in the
* fast-charge block exact by ratio (resistors and devices scaled 20x).
* Leg current 32 uA at 3.3 V (it sets the copy's strength: 20x of it charges VCAS within CHARGE
* with doubled loads at slow_cold); Thevenin resistance about 10 kohm.
* PMOS switch 4u/0.45u (gate BIAS_ENB, low while biased): about 1.3 kohm in series with Ra; the copy
* uses 20x of it, so it is part of the ratio.
XSca VDD BIAS_ENB CTOP VDD sg13_hv_pmos w=4u l=0.45u ng=1
* Ra: rppd 0.5u x 58u, about 30 kohm.
XRa CTOP VCAS_RAW VSS rppd w=0.5u l=58u
* Rb: rppd 0.5u x 32u, about 16.7 kohm (sets VCAS 2.51 V at tt, 3.3 V).
XRb VCAS_RAW CX1 VSS rppd w=0.5u l=32u
* Diodes: 5u/1u hv NMOS each, 0.97 V and 1.20 V (body effect, bulk at VSS) at 32 uA.
XMc1 CX1 CX1 CX2 VSS sg13_hv_nmos w=5u l=1u ng=1
XMc2 CX2 CX2 CBOT VSS sg13_hv_nmos w=5u l=1u ng=1
* NMOS switch 4u/0.45u (gate BIAS_ENH): a few mV at 32 uA; the copy uses 20x of it.
XScb CBOT BIAS_ENH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMpdca VCAS_RAW BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Estimated wire loads.
XwPB PB VSS cparasitic c=5f
XwVR VREFN VSS cparasitic c=10f
XwBD VBD_RAW VSS cparasitic c=5f
XwBP VBP_RAW VSS cparasitic c=5f
XwCA VCAS_RAW VSS cparasitic c=5f
.ends perwake_bias

* perwake_bias: bias generator mirrored from the bench reference current, gated off in power-down.
*
* Ports: IREF BIAS_ENH BIAS_ENB VREFN VBD_RAW VBP_RAW VDD VSS
*   IREF      50 uA flowing into the pin from the bench (a PMOS mirror on the bench supply)
*   BIAS_ENH  VDD-level, high while biased (level-shifted BIAS_EN); BIAS_ENB its complement
*   VREFN     gate of the reference NMOS diode (copied by the fast-charge block's mirror)
*   VBD_RAW   driver NMOS gate bias, unfiltered (replica of one 17u/0.6u finger of the 272u ng=16
*             driver NMOS at 4.64 mA, 17.1 uA/um)
*   VBP_RAW   power-stage gate bias, unfiltered (replica of one 10u/0.6u finger of the 320u ng=32
*             common-source device at 6.2 mA a side, 19.4 uA/um)
*   VDD VSS   3.0-3.6 V supply, ground
* The cascode gates need no line from here: they sit at VDD through their own rppd (perwake_ps).
*
* Every hv device at the length the kit rates for its 3.3 V gate (NMOS 0.6 um or more, PMOS 0.5 um
* or more); switches and pull-downs that were 0.45 um long are wider by 0.6/0.45 (NMOS) and
* 0.5/0.45 (PMOS), so that their on-resistance stays.
*
* Chain: IREF -> series switch -> NMOS diode with rppd degeneration (VREFN) -> NMOS mirror 4:1 ->
* PMOS diode (PB) -> PMOS mirror 1:8 into each diode-connected replica. Unit devices, so every
* ratio is a count: NMOS unit 2u/2u over 16 kohm rppd (1u x 61u) at 12.5 uA (0.2 V of
* degeneration: the ratio follows the rppd match more than the Vt match); PMOS unit 2u/1u at
* 12.5 uA (about 0.35 V overdrive). The fast-charge block copies VREFN with the same units.
*
* Replicas, 100 uA each (8 PMOS units; 102 uA with the mirror's channel-length modulation). A
* narrow single finger at a wide finger's current per um sits at a lower Vgs (the hv NMOS model's
* narrow-width effect), so each replica's width is set by simulation for equal Vgs at tt, 27 C,
* 3.3 V, the mirror's channel-length modulation included (op, perwake_bias with the bench's 50 uA
* mirror): the devices diode-connected at their design current densities sit at 1.0567 V (driver
* NMOS, 17u fingers at 17.1 uA/um) and 1.0800 V (power stage, 320u ng=32 at 6.2 mA); the replicas at 1.0569 V
* (5.67u, 18.0 uA/um) and 1.0800 V (5.03u, 20.3 uA/um). In the macro (op, perwake_rf biased, no
* RF) the devices run above their design currents, since their drains sit higher than the replicas'
* (node B 1.67 V, the cascode source 1.90 V at tt): driver NMOS 3.05 mA (2.81 to 3.23 mA over the
* five corners), power stage 6.60 mA a side (6.16 to 6.93 mA).
*
* Static current (simulated, op, IREF 50 uA from the bench mirror, tt, 3.3 V): 217 uA from VDD (PMOS
* diode 12.5 uA, replicas 2 x 102 uA) plus the bench's 50 uA into IREF; with the fast-charge block's
* keeper and trickle copies and the shifters, 230 uA (228 to 233 uA over the five corners).
* Power-down (BIAS_ENH low): IREF switch open, VREFN and both RAW nodes pulled to VSS, PB pulled to
* VDD (every PMOS mirror device off): leakage only.
.subckt perwake_bias IREF BIAS_ENH BIAS_ENB VREFN VBD_RAW VBP_RAW VDD VSS

* --- reference ---
* Series switch 5.4u/0.6u (4u/0.45u scaled), gate at VDD while biased: its source at VREFN (1.36 V
* at tt) leaves it about 1.2 V of overdrive, so its drop is a few mV; open in power-down (the pin
* then floats to the bench).
XSref IREF BIAS_ENH VREFN VSS sg13_hv_nmos w=5.4u l=0.6u ng=1
* Reference diode: 4 NMOS units (8u/2u, ng=4) over 4 kohm (rppd 4u x 61u, four 16 kohm units wide).
XMref VREFN VREFN SREF VSS sg13_hv_nmos w=8u l=2u ng=4
XRref SREF VSS VSS rppd w=4u l=61u
* Power-down pull-down on VREFN, 1.35u/0.6u (small; off while biased).
XMpdr VREFN BIAS_ENB VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1

* --- PMOS reference leg: one NMOS unit sinks 12.5 uA from the PMOS diode PB ---
XMn1 PB VREFN SN1 VSS sg13_hv_nmos w=2u l=2u ng=1
XRn1 SN1 VSS VSS rppd w=1u l=61u
* PMOS diode: one PMOS unit 2u/1u at 12.5 uA.
XMpd PB PB VDD VDD sg13_hv_pmos w=2u l=1u ng=1
* Power-down pull-up 1.1u/0.5u: PB to VDD while BIAS_ENH is low (every PMOS mirror device off).
XMpu PB BIAS_ENH VDD VDD sg13_hv_pmos w=1.1u l=0.5u ng=1

* --- VBD replica: 8 PMOS units (100 uA) into a diode-connected 5.67u/0.6u hv NMOS ---
* One 17u/0.6u finger of the driver NMOS at its 17.1 uA/um, narrow-width corrected (above).
XMpbd VBD_RAW PB VDD VDD sg13_hv_pmos w=16u l=1u ng=8
XMrbd VBD_RAW VBD_RAW VSS VSS sg13_hv_nmos w=5.67u l=0.6u ng=1
* Power-down pull-down 1.35u/0.6u (1u/0.45u scaled).
XMpdbd VBD_RAW BIAS_ENB VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1

* --- VBP replica: 8 PMOS units (100 uA) into a diode-connected 5.03u/0.6u hv NMOS ---
* One 10u/0.6u finger of the common-source pair at its 19.4 uA/um, narrow-width corrected (above).
XMpbp VBP_RAW PB VDD VDD sg13_hv_pmos w=16u l=1u ng=8
XMrbp VBP_RAW VBP_RAW VSS VSS sg13_hv_nmos w=5.03u l=0.6u ng=1
* Power-down pull-down 1.35u/0.6u.
XMpdbp VBP_RAW BIAS_ENB VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1

* Estimated wire loads.
XwPB PB VSS cparasitic c=5f
XwVR VREFN VSS cparasitic c=10f
XwBD VBD_RAW VSS cparasitic c=5f
XwBP VBP_RAW VSS cparasitic c=5f
.ends perwake_bias

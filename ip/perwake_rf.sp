* perwake_rf: Perwake's analog top: the five leaf blocks and the two lumped coils.
*
* Ports: RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF FC_EN BIAS_EN OUT_EN
*   VDDPA is the power stage's supply: the primary's centre tap and its bank; VDD all the rest.
*   FC_EN, BIAS_EN, OUT_EN are VDDL-level controls from the sequencer (through kit sg13g2 buffers);
*   IREF takes the 50 uA bench reference. Not a listed cell: the leaves and coils are supplied by
*   the sign-off tool's cell netlist and spice.include.
*
* Estimated wire loads between the drawn cells and to the coils (second review, case 2): the GP and GN
* routes from the driver to the power stage, the LA and LB leads to the tank coil, and the DP and DN
* leads to the transformer are in neither cell's extraction, so their estimates stay here after layout.
* About 150 um of Metal5 beside the core at about 0.17 fF/um: 25 fF (GP, GN), 30 fF with the coil's pad
* (LA, LB, DP, DN). LA and GP are drawn as mirrors of LB and GN, so the estimates are equal.
* The coils take their winding capacitances' scale from coil_cw_scale (ip/coils.lib: 1; the
* recorded sweep make coilcap runs 0.7 and 1.3).
.subckt perwake_rf RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF FC_EN BIAS_EN OUT_EN
Xbias IREF BIAS_ENH BIAS_ENB VREFN VBD_RAW VBP_RAW VDD VSS perwake_bias
Xfc FC_EN BIAS_EN OUT_EN VREFN VBD_RAW VBP_RAW VBD VBP CLAMP BIAS_ENH BIAS_ENB VDD VDDL VSS
+ perwake_fastcharge
Xdrv RFIN LA LB GP GN VBD VDD VSS perwake_driver
Xtank LA LB VSS coil_tank cw_scale={coil_cw_scale}
Xps GP GN DP DN RFOUT VBP CLAMP VDD VSS VSSPA RFGND perwake_ps
Xxfmr DP DN VDDPA RFOUT RFGND VSS coil_xfmr cw_scale={coil_cw_scale}
Xdec VDD VDDPA VDDL VSS VSSPA perwake_decap
XwLA LA VSS cparasitic c=30f
XwLB LB VSS cparasitic c=30f
XwGP GP VSS cparasitic c=25f
XwGN GN VSS cparasitic c=25f
XwDP DP VSS cparasitic c=30f
XwDN DN VSS cparasitic c=30f
.ends perwake_rf

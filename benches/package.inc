* Perwake in its package: bond wires between the board and the die (a bench file, not IP).
*
* The board is node 0: the bench's sources, the RF ports' 50 ohm references and the bench reference
* mirror sit there. The die's pins are the nodes that a bench connects to the macro:
*   vdd, vddl           supply pins, each through one bond wire of 1 nH and 0.3 ohm
*   vddpa               the power stage's supply pin (the primary's centre tap and its bank), through
*                       two wires in parallel (0.5 nH, 0.15 ohm) from the board's VDD supply
*   vss, vsspa, rfgnd   ground pins (die ground, power-stage return, the secondary's cold end), each
*                       through two wires in parallel (0.5 nH, 0.15 ohm)
* pkg_gscale scales the inductance of every ground wire, pkg_sscale that of every supply wire (VDD,
* VDDPA, VDDL); own rows double them. pkg_l_<pin> scales one pin's wires alone (the recorded sweep of
* the wires, make wires).
* The RF pins RFIN and RFOUT and the logic pins carry no wire model here: their wires belong to the
* board's match and are outside the macro's rows. The bench supplies are read at the board, so DC
* power counts the wires' loss (about 0.1 mW at 17 mA).
* iref_scale scales the bench's 50 uA reference (IREF is specified as 50 uA +-10%): 1 unless an own
* row of the sign-off or the recorded sweep (make iref) sets it.
.param pkg_gscale=1 pkg_sscale=1 iref_scale=1
.param pkg_l_vdd=1 pkg_l_vddpa=1 pkg_l_vddl=1 pkg_l_vss=1 pkg_l_vsspa=1 pkg_l_rfgnd=1

Vdd vdd_b 0 {vdd}
Lw_vdd vdd_b vdd_w {pkg_sscale*pkg_l_vdd*1n}
Rw_vdd vdd_w vdd 0.3
Lw_vddpa1 vdd_b vddpa_w1 {pkg_sscale*pkg_l_vddpa*1n}
Rw_vddpa1 vddpa_w1 vddpa 0.3
Lw_vddpa2 vdd_b vddpa_w2 {pkg_sscale*pkg_l_vddpa*1n}
Rw_vddpa2 vddpa_w2 vddpa 0.3
Vddl vddl_b 0 {vddl}
Lw_vddl vddl_b vddl_w {pkg_sscale*pkg_l_vddl*1n}
Rw_vddl vddl_w vddl 0.3

Lw_vss1 0 vss_w1 {pkg_gscale*pkg_l_vss*1n}
Rw_vss1 vss_w1 vss 0.3
Lw_vss2 0 vss_w2 {pkg_gscale*pkg_l_vss*1n}
Rw_vss2 vss_w2 vss 0.3
Lw_vsspa1 0 vsspa_w1 {pkg_gscale*pkg_l_vsspa*1n}
Rw_vsspa1 vsspa_w1 vsspa 0.3
Lw_vsspa2 0 vsspa_w2 {pkg_gscale*pkg_l_vsspa*1n}
Rw_vsspa2 vsspa_w2 vsspa 0.3
Lw_rfgnd1 0 rfgnd_w1 {pkg_gscale*pkg_l_rfgnd*1n}
Rw_rfgnd1 rfgnd_w1 rfgnd 0.3
Lw_rfgnd2 0 rfgnd_w2 {pkg_gscale*pkg_l_rfgnd*1n}
Rw_rfgnd2 rfgnd_w2 rfgnd 0.3

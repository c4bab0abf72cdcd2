* perwake_driver cell bench: small-signal balance of GP and GN at 2.44 GHz
*
* The driver alone with its next stage: coil_tank across LA-LB, and at GP and GN the power stage built
* from kit devices and coil_xfmr (below), each gate biased from VBP through a 2.5 kohm rppd (2u x 19u)
* as in the power stage. VBP and VBD come from diode-connected
* replicas of the bias generator's sizes (3.55u/0.45u and 3.65u/0.45u) at 100 uA, each through 1 kohm.
* A 50 ohm source at RFIN.
* Figures: imb_phase_deg = |180 - |arg(v(GP) / v(GN))|| in degrees (the row), imb_amp_db =
* |20 log10 |v(GP) / v(GN)||, gain_db = 20 log10 |v(GP) / v(RFIN)|, idd_ma the driver's DC current from VDD.

Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ibd vdd2 nbd 100u
XMrbd nbd nbd 0 0 sg13_hv_nmos w=3.65u l=0.45u ng=1
Rbd nbd vbd 1k
Ibp vdd2 nbp 100u
XMrbp nbp nbp 0 0 sg13_hv_nmos w=3.55u l=0.45u ng=1
Rbp nbp vbp 1k

Vin src 0 dc 0 ac 1
Rsrc src rfin 50

Xdut rfin la lb gp gn vbd vdd 0 perwake_driver
Xtank la lb coil_tank
XRbp vbp gp 0 rppd w=2u l=19u
XRbn vbp gn 0 rppd w=2u l=19u
* The wire loads between the cells and to the coil, as perwake_rf keeps them after layout.
XwLA la 0 cparasitic c=30f
XwLB lb 0 cparasitic c=30f
XwGP gp 0 cparasitic c=25f
XwGN gn 0 cparasitic c=25f
* The power stage as kit devices, sizes as in ip/perwake_ps.sp (keep them equal), written finger by
* finger (10u fingers, m = their count) as its extraction gives them, since the model's gate
* resistance for one ng=24 device loads the driver about three times more than 24 fingers do
* (Perwake design failures, note 16): clamps off, CS pair under its cascodes, VCAS 2.51 V (0.5 V/V of VDD)
* through 1 kohm with its 5 pF, primary cap C1 as two halves, secondary cap C2, coil_xfmr (centre tap
* at VDD) into 50 ohm. Its cascode and transformer
* change the gates' admittance (the first cut's schematic at tt: drains held at VDD gave 3.4 dB and
* 13.6 deg, this stage 2.1 dB and 5.6 deg, perwake_ps itself 2.0 dB and 5.7 deg).
XMcp gp 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XMcn gn 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XM1 sp gp 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=24
XM2 sn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=24
XM3 dp vcas sp 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=24
XM4 dn vcas sn 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=24
Vcas ncas 0 {2.51 + 0.5 * (vdd - 3.3)}
Rcas ncas vcas 1k
XCcas vcas 0 cap_cmim w=58u l=58u
XC1a dp dn cap_cmim w=7.2u l=7.2u
XC1b dn dp cap_cmim w=7.2u l=7.2u
XC2 rfout 0 cap_cmim w=31.4u l=31.4u
Xxfmr dp dn vdd2 rfout 0 coil_xfmr
Rload rfout 0 50

.control
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"
ac lin 1 2.44e9 2.44e9
let r = v(gp) / v(gn)
let imb_amp_db = abs(db(r))
let imb_phase_deg = abs(180 - abs(180 / pi * ph(r)))
let gain_db = db(v(gp) / v(rfin))
echo "imb_amp_db = $&imb_amp_db"
echo "imb_phase_deg = $&imb_phase_deg"
echo "gain_db = $&gain_db"
.endc
.end

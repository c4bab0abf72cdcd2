* perwake_driver cell bench: small-signal balance of GP and GN at 2.44 GHz
*
* The driver alone with its next stage: coil_tank across LA-LB, and at GP and GN the power stage
* perwake_ps itself (simulated from its drawn layout's extraction, as this configuration lists it) with
* coil_xfmr and 50 ohm: its gates biased from VBP through its own rppd, CLAMP low (output enabled), its
* cascode gates at VDD through their own rppd. VBP and VBD come from diode-connected copies of one
* finger of each device at the finger's own current (10u/0.6u at 194 uA: 6.2 mA over 32 fingers;
* 17u/0.6u at 290 uA: 2.9 mA over 10), each through 1 kohm. A 50 ohm source at RFIN. The power stage's three grounds
* (VSS, VSSPA, RFGND), the secondary's cold end and the coils' substrate terminals are all tied to 0:
* a cell bench judges the drawn cell with ideal supplies; the macro's rows judge it in its package.
* Figures: imb_phase_deg = |180 - |arg(v(GP) / v(GN))|| in degrees (the row), imb_amp_db =
* |20 log10 |v(GP) / v(GN)||, gain_db = 20 log10 |v(GP) / v(RFIN)|, idd_ma the driver's DC current from VDD.

Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ibd vdd2 nbd 290u
XMrbd nbd nbd 0 0 sg13_hv_nmos w=17u l=0.6u ng=1
Rbd nbd vbd 1k
Ibp vdd2 nbp 194u
XMrbp nbp nbp 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
Rbp nbp vbp 1k

Vin src 0 dc 0 ac 1
Rsrc src rfin 50

Xdut rfin la lb gp gn vbd vdd 0 perwake_driver
Xtank la lb 0 coil_tank
* The wire loads between the cells and to the coil, as perwake_rf keeps them after layout.
XwLA la 0 cparasitic c=30f
XwLB lb 0 cparasitic c=30f
XwGP gp 0 cparasitic c=25f
XwGN gn 0 cparasitic c=25f
Xps gp gn dp dn rfout vbp 0 vdd 0 0 0 perwake_ps
Xxfmr dp dn vdd2 rfout 0 0 coil_xfmr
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

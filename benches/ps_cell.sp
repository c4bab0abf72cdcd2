* perwake_ps cell bench: small-signal gain from a differential gate drive to RFOUT at 2.44 GHz
*
* The power stage alone, loaded as in the macro: coil_xfmr (centre tap at VDD) and 50 ohm at RFOUT.
* Its three grounds (VSS, VSSPA, RFGND) and the secondary's cold end are all tied to 0 here: a cell
* bench judges the drawn cell with ideal supplies; the macro's rows judge it in its package.
* Its gates are driven antiphase from two sources through 200 ohm each (about the driver's output
* resistance) and 2.6 pF MIM DC blocks of the driver's size (XCgp, XCgn), so that VBP sets their bias.
* VBP comes from a diode-connected copy of one common-source finger (10u/0.6u) at its own current
* (194 uA: 6.2 mA over 32 fingers), through 1 kohm; the cascode gates sit at VDD through the cell's own
* rppd; CLAMP low through 1 kohm (output enabled).
* Figures: gain_db = 20 log10 |v(RFOUT) / (v_srcp - v_srcn)| at 2.44 GHz (the row), gate_gain_db the
* same from the gates themselves (v(GP) - v(GN)), idd_ma the stage's DC current from VDD.

Vdd vdd 0 {vdd}
Ibp vdd nbp 194u
XMrbp nbp nbp 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
Rbp nbp vbp 1k
Rclamp clamp 0 1k

Vsp sp 0 dc 0 ac 0.5 0
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp ap 200
Rsn sn an 200
XCbp ap gp cap_cmim w=41.6u l=41.6u
XCbn an gn cap_cmim w=41.6u l=41.6u

Xdut gp gn dp dn rfout vbp clamp vdd 0 0 0 perwake_ps
Xxfmr dp dn vdd rfout 0 0 coil_xfmr
Rload rfout 0 50

.control
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rfout))
let gate_gain_db = db(v(rfout) / (v(gp) - v(gn)))
echo "gain_db = $&gain_db"
echo "gate_gain_db = $&gate_gain_db"
.endc
.end

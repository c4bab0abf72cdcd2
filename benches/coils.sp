* Perwake coils bench: each winding of ip/coils.lib alone, L and Q at 2.44 GHz and its self-resonance
*
* Coils only, no transistor models: `ngspice -b benches/coils.sp` from any folder (the .include is
* relative to this file), e.g.
*   mkdir -p build/coils && cd build/coils && ngspice -b ../../benches/coils.sp
* Writes nothing; prints `name = value` lines (SI units) after its analyses (besides ngspice's own
* padded lines for each meas):
*   l_<w>      L = Im Z / w at 10 MHz (the series inductance, within 0.2%: the capacitances and R)
*   l_<w>_f0   L = Im Z / w at 2.44 GHz (with the capacitances)
*   q_<w>_f0   Q = Im Z / Re Z at 2.44 GHz
*   srf_<w>    the lowest frequency where Im Z falls through zero (0.5 to 30 GHz, 400 points a decade)
* for <w> = tank (LA-LB differential, VSS at 0), tank_cw07 and tank_cw13 (the same at 0.7 and 1.3 of
* the winding capacitance), pri (the transformer's primary DP-DN, centre tap and secondary floating)
* and sec (RFOUT, with RFGND on VSS and the primary floating). Each port is a 1 A AC current into its
* first node, so that the port voltage is Z. rshunt gives the floating windings their DC path
* (1 Tohm a node).
.include ../ip/coils.lib
.option rshunt=1e12

Xt ta tb 0 coil_tank
It tb ta dc 0 ac 1
Xt07 ua ub 0 coil_tank cw_scale=0.7
It07 ub ua dc 0 ac 1
Xt13 va vb 0 coil_tank cw_scale=1.3
It13 vb va dc 0 ac 1
Xp pdp pdn pct pro prg 0 coil_xfmr
Ip pdn pdp dc 0 ac 1
Xs sdp sdn sct sro 0 0 coil_xfmr
Is 0 sro dc 0 ac 1

.control
set num_threads=1
* impedances at 10 MHz, at f0, and swept for the self-resonances
ac lin 1 10e6 10e6
let w = 2*3.14159265358979*10e6
let l_tank = imag(v(ta) - v(tb))/w
let l_tank_cw07 = imag(v(ua) - v(ub))/w
let l_tank_cw13 = imag(v(va) - v(vb))/w
let l_pri = imag(v(pdp) - v(pdn))/w
let l_sec = imag(v(sro))/w
echo "l_tank = $&l_tank"
echo "l_tank_cw07 = $&l_tank_cw07"
echo "l_tank_cw13 = $&l_tank_cw13"
echo "l_pri = $&l_pri"
echo "l_sec = $&l_sec"
ac lin 1 2.44e9 2.44e9
let w = 2*3.14159265358979*2.44e9
let zt = v(ta) - v(tb)
let zt07 = v(ua) - v(ub)
let zt13 = v(va) - v(vb)
let zp = v(pdp) - v(pdn)
let zs = v(sro)
let l_tank_f0 = imag(zt)/w
let q_tank_f0 = imag(zt)/real(zt)
let l_tank_cw07_f0 = imag(zt07)/w
let q_tank_cw07_f0 = imag(zt07)/real(zt07)
let l_tank_cw13_f0 = imag(zt13)/w
let q_tank_cw13_f0 = imag(zt13)/real(zt13)
let l_pri_f0 = imag(zp)/w
let q_pri_f0 = imag(zp)/real(zp)
let l_sec_f0 = imag(zs)/w
let q_sec_f0 = imag(zs)/real(zs)
echo "l_tank_f0 = $&l_tank_f0"
echo "q_tank_f0 = $&q_tank_f0"
echo "l_tank_cw07_f0 = $&l_tank_cw07_f0"
echo "q_tank_cw07_f0 = $&q_tank_cw07_f0"
echo "l_tank_cw13_f0 = $&l_tank_cw13_f0"
echo "q_tank_cw13_f0 = $&q_tank_cw13_f0"
echo "l_pri_f0 = $&l_pri_f0"
echo "q_pri_f0 = $&q_pri_f0"
echo "l_sec_f0 = $&l_sec_f0"
echo "q_sec_f0 = $&q_sec_f0"
ac dec 400 0.5e9 30e9
let zit = imag(v(ta) - v(tb))
let zit07 = imag(v(ua) - v(ub))
let zit13 = imag(v(va) - v(vb))
let zip = imag(v(pdp) - v(pdn))
let zis = imag(v(sro))
meas ac srf_tank when zit=0 fall=1
meas ac srf_tank_cw07 when zit07=0 fall=1
meas ac srf_tank_cw13 when zit13=0 fall=1
meas ac srf_pri when zip=0 fall=1
meas ac srf_sec when zis=0 fall=1
echo "srf_tank = $&srf_tank"
echo "srf_tank_cw07 = $&srf_tank_cw07"
echo "srf_tank_cw13 = $&srf_tank_cw13"
echo "srf_pri = $&srf_pri"
echo "srf_sec = $&srf_sec"
.endc
.end

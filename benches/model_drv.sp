* Perwake model bench, run (b): the driver loaded by the power stage
*
* The drawn driver (extracted) with its tank coil and the wire loads of ip/perwake_rf.sp, loaded at
* GP and GN by the drawn power stage (extracted) on its transformer into 50 ohm, with the decoupling
* cell, in the package (benches/package.inc) as in the pa bench; VBD and VBP are held by ideal
* sources against the die's VSS at run (a)'s operating point (model_vbd, model_vbp, written
* by python3 -m perwake.model with the corner's header and cells before this body).
* Four AC runs give the node equations' parameters (perwake/model.py):
*   drv_ac_in.raw  the 50 ohm source drives RFIN (EMF 1 V): v_A, v_B, v_GP, v_GN
*   drv_ac_a.raw   1 A injected into LA, the source's EMF at 0: column 1 of Z = Y^-1
*   drv_ac_b.raw   1 A injected into LB: column 2
*   drv_ac_g.raw   the source drives RFIN with LB held at AC ground (Rsh to 1 mohm, Csh 1 uF):
*                  the gate voltage v_g of the NMOS's Norton form, without the gate-drain
*                  capacitance's feedback from B (that feedback is in Y, measured with the input
*                  network in place), so that gm_n and the gate's admittance are G + j w C
* A stepped-level transient (drv_tran.raw) gives the driver's own compression per side at GP, GN.
* Each run also writes the die's VSS pin, against which the model reads the driver's node voltages
* (the source and RFIN are on the board, at node 0).
.include $ROOT/benches/model_plan.inc
.include $ROOT/benches/package.inc

* VBD behind 10 kohm (as the line's filter resistor in the fast-charge block): at RF the line is held
* by the driver's own 9.6 pF decoupling, through which the 50 ohm input termination returns. A
* source directly on VBD shorted it and read the gates 0.17 dB (GP) and 0.14 dB (GN) above an AC run
* of the whole perwake_rf (tt, scratch runs of the cut with a 2 pF input block); no DC flows into
* VBD, so its level is the operating point's.
Vbd vbdx vss {model_vbd}
Rbd vbdx vbd 10k
Vbp vbp vss {model_vbp}

* Stepped tone: EMF amplitude of level k is sqrt(8 rs P_k); each step rises by a raised cosine
* (the pa deck's source). Vac carries the AC runs' excitation in series with it.
.func rc(x) = {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func emf(p) = {sqrt(8*model_rs*1e-3*pow(10, p/10))}
.func stp(k) = {rc((time - model_drv_t0 - (k-1)*model_drv_tstep)/model_drv_tramp)}
Bs vs1 0 v = (emf(model_drv_lvl1)*stp(1) + (emf(model_drv_lvl2)-emf(model_drv_lvl1))*stp(2)
+ + (emf(model_drv_lvl3)-emf(model_drv_lvl2))*stp(3) + (emf(model_drv_lvl4)-emf(model_drv_lvl3))*stp(4)
+ + (emf(model_drv_lvl5)-emf(model_drv_lvl4))*stp(5) + (emf(model_drv_lvl6)-emf(model_drv_lvl5))*stp(6)
+ + (emf(model_drv_lvl7)-emf(model_drv_lvl6))*stp(7) + (emf(model_drv_lvl8)-emf(model_drv_lvl7))*stp(8))
+ * sin(2*pi*model_f0*time)
Vac vs vs1 dc 0 ac 1
Rs vs rfin {model_rs}
* Current injection for the admittance matrix, against the die's VSS (zero but in its own AC run).
Ia vss la dc 0 ac 0
Ib vss lb dc 0 ac 0
* LB to AC ground in the last AC run only (1 Tohm before it; open at DC).
Rsh lb nsh 1e12
Csh nsh vss 1u

Xdrv rfin la lb gp gn vbd vdd vss perwake_driver
Xtank la lb vss coil_tank
XwLA la vss cparasitic c=30f
XwLB lb vss cparasitic c=30f
XwGP gp vss cparasitic c=25f
XwGN gn vss cparasitic c=25f
* The power stage as the driver's load, on its transformer into 50 ohm as in the chain, CLAMP low
* (OUT_EN on). Its drains swing, so its gates load the driver as they do in use: with the drains
* held at VDD instead, the gates loaded the driver less near compression and the model's oP1dB read
* 0.37 to 0.57 dB above the RF chain's; loaded so, 0.04 to 0.17 dB (model bench at the five corners,
* scratch runs of the tree with the 8.2 pF input block; Perwake design failures, note 25).
Xps gp gn dp dn rfout vbp vss vdd vss vsspa rfgnd perwake_ps
Xxfmr dp dn vddpa rfout rfgnd vss coil_xfmr
Xdec vdd vddpa vddl vss vsspa perwake_decap
XwDP dp vss cparasitic c=30f
XwDN dn vss cparasitic c=30f
Rload rfout 0 50

.csparam model_drv_tstop = {model_drv_t0 + 8*model_drv_tstep}
.csparam model_ac_n = {model_ac_n}
.csparam model_ac_f1 = {model_ac_f1}
.csparam model_ac_f2 = {model_ac_f2}
.csparam model_dt = {model_dt}
.control
set num_threads=1
save v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
op
ac lin $&model_ac_n $&model_ac_f1 $&model_ac_f2
write drv_ac_in.raw v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
alter @vac[acmag] = 0
alter @ia[acmag] = 1
ac lin $&model_ac_n $&model_ac_f1 $&model_ac_f2
write drv_ac_a.raw v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
alter @ia[acmag] = 0
alter @ib[acmag] = 1
ac lin $&model_ac_n $&model_ac_f1 $&model_ac_f2
write drv_ac_b.raw v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
alter @ib[acmag] = 0
alter @vac[acmag] = 1
alter rsh = 1e-3
ac lin $&model_ac_n $&model_ac_f1 $&model_ac_f2
write drv_ac_g.raw v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
alter rsh = 1e12
tran $&model_dt $&model_drv_tstop 0 $&model_dt
write drv_tran.raw v(vs) v(rfin) v(xdrv.g) v(la) v(lb) v(gp) v(gn) v(vss)
.endc
.end

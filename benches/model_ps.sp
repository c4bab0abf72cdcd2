* Perwake model bench, run (c): the power stage into its transformer
*
* A characterisation fixture for the model only: the drawn power stage (extracted) with coil_xfmr,
* the wire loads of ip/perwake_rf.sp, the decoupling cell and 50 ohm at RFOUT, in the package
* (benches/package.inc); its gates driven by two antiphase sources
* at VBP through the driver's output resistance of each side (model_rout_p, model_rout_n: the inverse
* of node A's and node B's conductance, 1/Re(Y_A + Y_t) and 1/Re(Y_B + Y_t), at the carrier from run
* (b)); VBP held at run (a)'s operating point. python3 -m perwake.model writes those
* parameters with the corner's header and cells before this body.
*   ps_ac.raw    AC, 0.5 V on each source in antiphase: small-signal gain v_RFOUT / (v_GP - v_GN)
*   ps_tran.raw  stepped EMF amplitudes: AM-AM and AM-PM against the differential gate amplitude
.include $ROOT/benches/model_plan.inc
.include $ROOT/benches/package.inc

Vbp vbp vss {model_vbp}

.func rc(x) = {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func stp(k) = {rc((time - model_ps_t0 - (k-1)*model_ps_tstep)/model_ps_tramp)}
Be ve vss v = (model_ps_v1*stp(1) + (model_ps_v2-model_ps_v1)*stp(2)
+ + (model_ps_v3-model_ps_v2)*stp(3) + (model_ps_v4-model_ps_v3)*stp(4)
+ + (model_ps_v5-model_ps_v4)*stp(5) + (model_ps_v6-model_ps_v5)*stp(6)
+ + (model_ps_v7-model_ps_v6)*stp(7) + (model_ps_v8-model_ps_v7)*stp(8)
+ + (model_ps_v9-model_ps_v8)*stp(9) + (model_ps_v10-model_ps_v9)*stp(10))
+ * sin(2*pi*model_f0*time)
* Gate sources at the gates' own DC level VBP (against the die's VSS), so that no DC flows in the
* output resistances.
Bp sp1 vss v = {model_vbp} + v(ve, vss)
Bn sn1 vss v = {model_vbp} - v(ve, vss)
Vacp sp sp1 dc 0 ac 0.5
Vacn sn sn1 dc 0 ac 0.5 180
Rop sp gp {model_rout_p}
Ron sn gn {model_rout_n}

Xps gp gn dp dn rfout vbp vss vdd vss vsspa rfgnd perwake_ps
Xxfmr dp dn vddpa rfout rfgnd vss coil_xfmr
Xdec vdd vddpa vddl vss vsspa perwake_decap
XwGP gp vss cparasitic c=25f
XwGN gn vss cparasitic c=25f
XwDP dp vss cparasitic c=30f
XwDN dn vss cparasitic c=30f
Rload rfout 0 50

.csparam model_ps_tstop = {model_ps_t0 + 10*model_ps_tstep}
.csparam model_ac_n = {model_ac_n}
.csparam model_ac_f1 = {model_ac_f1}
.csparam model_ac_f2 = {model_ac_f2}
.csparam model_dt = {model_dt}
.control
set num_threads=1
save v(ve) v(vss) v(gp) v(gn) v(rfout)
op
ac lin $&model_ac_n $&model_ac_f1 $&model_ac_f2
write ps_ac.raw v(gp) v(gn) v(rfout)
tran $&model_dt $&model_ps_tstop 0 $&model_dt
write ps_tran.raw v(ve) v(gp) v(gn) v(rfout)
.endc
.end

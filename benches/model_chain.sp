* Perwake model bench, run (d): the transistors' compression on the RF chain
*
* The RF chain of ip/perwake_rf.sp without its bias blocks, in the package (benches/package.inc):
* the drawn driver and power stage (extracted), the tank coil, the output transformer into 50 ohm,
* the decoupling cell and the wire loads. VBD (behind 10 kohm, as in run (b)) and VBP are held
* against the die's VSS at run (a)'s operating point (model_vbd, model_vbp, written by
* python3 -m perwake.model before this body), CLAMP low (OUT_EN on). The 50 ohm
* source steps through the pa bench's own levels (benches/pa_plan.inc) with the pa deck's
* raised-cosine source, each held model_chain_tstep: with the bias lines held, the slowest settling
* is the DC blocks into the power-stage gates recharging through their 2.5 kohm bias resistors,
* within 0.01 dB 12 ns after a step in the driver fixture (benches/model_plan.inc). The pa bench's
* 45 ns steps are for its filtered bias lines, which this run holds.
.include $ROOT/benches/model_plan.inc
.include $ROOT/benches/pa_plan.inc
.include $ROOT/benches/package.inc

Vbd vbdx vss {model_vbd}
Rbd vbdx vbd 10k
Vbp vbp vss {model_vbp}

.func rc(x) = {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func emf(p) = {sqrt(8*model_rs*1e-3*pow(10, p/10))}
.func stp(k) = {rc((time - model_chain_t0 - (k-1)*model_chain_tstep)/model_chain_tramp)}
Bs vs 0 v = (emf(pa_lvl1)*stp(1) + (emf(pa_lvl2)-emf(pa_lvl1))*stp(2)
+ + (emf(pa_lvl3)-emf(pa_lvl2))*stp(3) + (emf(pa_lvl4)-emf(pa_lvl3))*stp(4)
+ + (emf(pa_lvl5)-emf(pa_lvl4))*stp(5) + (emf(pa_lvl6)-emf(pa_lvl5))*stp(6)
+ + (emf(pa_lvl7)-emf(pa_lvl6))*stp(7) + (emf(pa_lvl8)-emf(pa_lvl7))*stp(8)) * sin(2*pi*model_f0*time)
Rs vs rfin {model_rs}

Xdrv rfin la lb gp gn vbd vdd vss perwake_driver
Xtank la lb vss coil_tank
Xps gp gn dp dn rfout vbp vss vdd vss vsspa rfgnd perwake_ps
Xxfmr dp dn vddpa rfout rfgnd vss coil_xfmr
Xdec vdd vddpa vddl vss vsspa perwake_decap
XwLA la vss cparasitic c=30f
XwLB lb vss cparasitic c=30f
XwGP gp vss cparasitic c=25f
XwGN gn vss cparasitic c=25f
XwDP dp vss cparasitic c=30f
XwDN dn vss cparasitic c=30f
Rload rfout 0 50

.csparam model_chain_tstop = {model_chain_t0 + pa_n*model_chain_tstep}
.csparam model_dt = {model_dt}
.control
set num_threads=1
save v(vs) v(rfout) v(gp) v(gn)
tran $&model_dt $&model_chain_tstop 0 $&model_dt
write chain_tran.raw v(vs) v(rfout) v(gp) v(gn)
.endc
.end

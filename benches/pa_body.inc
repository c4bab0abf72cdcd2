* Perwake pa deck's body (benches/pa.sp and benches/top.sp include it after their plan): perwake_rf
* in its package with its controls tied on, the stepped 50 ohm tone of the plan's levels, the 50 ohm
* load, the PMOS threshold copy and the stress probes; writes pa.raw.
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/benches/stress_probes.inc

* Bench reference: 50 uA (iref_scale) mirrored by hv PMOS on the bench's own supply, so that the
* macro opening IREF collapses it as a real source would.
Vbench vbench 0 {vdd}
Iref0 nref 0 {50u*iref_scale}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 irefm nref vbench vbench sg13_hv_pmos w=20u l=2u
Viref irefm iref 0
* Controls tied on, through 1 kohm (a real driver's output resistance).
Rben bias_en vddl 1k
Roen out_en vddl 1k
Rfc fc_en vss 1k

Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref fc_en bias_en out_en perwake_rf

* Stepped tone: EMF amplitude of level k is sqrt(8 rs P_k); each step rises by a raised cosine.
.func rc(x) = {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func emf(p) = {sqrt(8*pa_rs*1e-3*pow(10, p/10))}
.func stp(k) = {rc((time - pa_t0 - (k-1)*pa_tstep)/pa_tramp)}
Bs vs 0 v = (emf(pa_lvl1)*stp(1) + (emf(pa_lvl2)-emf(pa_lvl1))*stp(2)
+ + (emf(pa_lvl3)-emf(pa_lvl2))*stp(3) + (emf(pa_lvl4)-emf(pa_lvl3))*stp(4)
+ + (emf(pa_lvl5)-emf(pa_lvl4))*stp(5) + (emf(pa_lvl6)-emf(pa_lvl5))*stp(6)
+ + (emf(pa_lvl7)-emf(pa_lvl6))*stp(7) + (emf(pa_lvl8)-emf(pa_lvl7))*stp(8)) * sin(2*pi*pa_f0*time)
Rs vs rfin {pa_rs}
Rload rfout 0 50

* PMOS threshold for the gate-drain margin: a bench copy of one driver PMOS finger (10u/0.5u) at the
* constant-current threshold, 100 nA x W/L, on the die's VDD; vtp = its source-gate voltage.
Ith nth vss 2u
Xmth nth nth vdd vdd sg13_hv_pmos w=10u l=0.5u

* Device voltages between each device's own terminals (benches/stress_probes.inc).
Xst vss vsspa xdut.xdrv.g xdut.lb xdut.la xdut.xdrv.s xdut.gp xdut.gn xdut.xps.sp xdut.xps.sn xdut.dp
+ xdut.dn xdut.xps.cgp xdut.xps.cgn xdut.clamp vdd xdut.xfc.oen
+ st_mn_ds st_mn_gs st_mn_gd st_mp_ds st_mp_gs st_mp_gd st_m1_ds st_m2_ds st_m1_gs st_m2_gs st_m1_gd
+ st_m2_gd st_m3_ds st_m4_ds st_m3_gs st_m4_gs st_m3_gd st_m4_gd st_mcp_ds st_mcn_ds st_mcp_gs st_mcn_gs
+ st_mcp_gd st_mcn_gd st_ncl_ds st_pcl_ds st_ncl_gs st_pcl_gs st_ncl_gd st_pcl_gd stress_probes

.csparam pa_tstop = {pa_t0 + pa_n*pa_tstep}
.control
save v(vs) v(rfin) v(rfout) v(xdut.gp) v(xdut.gn) v(xdut.la) v(xdut.lb) v(nth) v(vdd) v(vdd_b) v(vss)
+ i(vdd) i(vddl) i(viref) v(vddl_b) v(iref)
+ v(st_mn_ds) v(st_mn_gs) v(st_mn_gd) v(st_mp_ds) v(st_mp_gs) v(st_mp_gd) v(st_m1_ds) v(st_m2_ds)
+ v(st_m1_gs) v(st_m2_gs) v(st_m1_gd) v(st_m2_gd) v(st_m3_ds) v(st_m4_ds) v(st_m3_gs) v(st_m4_gs)
+ v(st_m3_gd) v(st_m4_gd) v(st_mcp_ds) v(st_mcn_ds) v(st_mcp_gs) v(st_mcn_gs) v(st_mcp_gd) v(st_mcn_gd)
+ v(st_ncl_ds) v(st_pcl_ds) v(st_ncl_gs) v(st_pcl_gs) v(st_ncl_gd) v(st_pcl_gd)
tran 10p $&pa_tstop 0 10p
let vs = v(vs)
let vin = v(rfin)
let vout = v(rfout)
let vgp = v(xdut.gp)
let vgn = v(xdut.gn)
let va = v(xdut.la)
let vb = v(xdut.lb)
let vtp = v(vdd) - v(nth)
* DC power from the board's sources (the bond wires' loss included).
let pdc = -v(vdd_b)*i(vdd) - v(vddl_b)*i(vddl) + v(iref)*i(viref)
write pa.raw vs vin vout vgp vgn va vb vtp pdc v(st_mn_ds) v(st_mn_gs) v(st_mn_gd) v(st_mp_ds)
+ v(st_mp_gs) v(st_mp_gd) v(st_m1_ds) v(st_m2_ds) v(st_m1_gs) v(st_m2_gs) v(st_m1_gd) v(st_m2_gd)
+ v(st_m3_ds) v(st_m4_ds) v(st_m3_gs) v(st_m4_gs) v(st_m3_gd) v(st_m4_gd) v(st_mcp_ds) v(st_mcn_ds)
+ v(st_mcp_gs) v(st_mcn_gs) v(st_mcp_gd) v(st_mcn_gd) v(st_ncl_ds) v(st_pcl_ds) v(st_ncl_gs)
+ v(st_pcl_gs) v(st_ncl_gd) v(st_pcl_gd)
.endc
.end

* Perwake wake bench: the whole macro with its sequencer wakes from power-down and amplifies a tone
*
* perwake (perwake_rf and the sequencer in d_cosim) in its package (benches/package.inc). 50 MHz clock
* and EN at VDDL level with 100 ps edges, from the board; EN rises 2 ns after a clock edge (and, for the
* re-wake row, falls after READY and rises again). A -10 dBm tone from a 50 ohm source throughout,
* 50 ohm load, both on the board. python3 -m perwake.post wake reads
* wake.raw: settled gain, wake time from the envelope, READY and each bias line's settling time, all
* from EN's last rising edge, and every RF-path device's voltages over the whole run (power-down,
* the EN and OUT_EN edges, the settled amplifier, and EN's fall and second rise in a re-wake run).
.include $ROOT/benches/wake_plan.inc
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/ip/perwake.sp
.include $ROOT/benches/stress_probes.inc

* Bench reference: 50 uA (iref_scale) mirrored by hv PMOS on the bench's own supply, so that the macro opening
* IREF in power-down collapses it as a real source would.
Vbench vbench 0 {vdd}
Iref0 nref 0 {50u*iref_scale}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 iref nref vbench vbench sg13_hv_pmos w=20u l=2u
* Clock 50 MHz and EN, VDDL level, 100 ps edges. With wake_rewake = 1, EN falls at wake_tdrop and rises
* again wake_tlow later; otherwise those two edges lie at 1 s, after the run's end.
Vclk clk 0 pulse(0 {vddl} 0 100p 100p 9.9n 20n)
.param wake_tfall = {wake_rewake > 0.5 ? wake_tdrop : 1}
.param wake_tlast = {wake_rewake > 0.5 ? wake_tdrop + wake_tlow : 1 + wake_tlow}
Ven en 0 pwl(0 0 {wake_ten} 0 {wake_ten + 100p} {vddl} {wake_tfall} {vddl} {wake_tfall + 100p} 0
+ {wake_tlast} 0 {wake_tlast + 100p} {vddl})
* Tone: EMF sqrt(8 rs P) for P available.
Vs vs 0 sin(0 {sqrt(8*wake_rs*1e-3*pow(10, wake_lvl/10))} {wake_f0})
Rs vs rfin {wake_rs}
Rload rfout 0 50

Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref clk en ready perwake

* Device voltages between each device's own terminals, in every state (benches/stress_probes.inc).
Xst vss vsspa xdut.xrf.xdrv.g xdut.xrf.lb xdut.xrf.la xdut.xrf.xdrv.s xdut.xrf.gp xdut.xrf.gn
+ xdut.xrf.xps.sp xdut.xrf.xps.sn xdut.xrf.dp xdut.xrf.dn xdut.xrf.xps.cgp xdut.xrf.xps.cgn xdut.xrf.clamp vdd xdut.xrf.xfc.oen
+ st_mn_ds st_mn_gs st_mn_gd st_mp_ds st_mp_gs st_mp_gd st_m1_ds st_m2_ds st_m1_gs st_m2_gs st_m1_gd
+ st_m2_gd st_m3_ds st_m4_ds st_m3_gs st_m4_gs st_m3_gd st_m4_gd st_mcp_ds st_mcn_ds st_mcp_gs st_mcn_gs
+ st_mcp_gd st_mcn_gd st_ncl_ds st_pcl_ds st_ncl_gs st_pcl_gs st_ncl_gd st_pcl_gd stress_probes

.csparam wake_tstop = {wake_rewake > 0.5 ? wake_tlast + wake_trewake : wake_tstop}
.csparam wake_tstep = {wake_tstep}
.control
save v(en) v(rfout) v(vs) v(ready) v(xdut.xrf.vbd) v(xdut.xrf.vbp) v(xdut.xrf.xps.cgp) v(vss) v(vddl_b)
+ v(st_mn_ds) v(st_mn_gs) v(st_mn_gd) v(st_mp_ds) v(st_mp_gs) v(st_mp_gd) v(st_m1_ds) v(st_m2_ds)
+ v(st_m1_gs) v(st_m2_gs) v(st_m1_gd) v(st_m2_gd) v(st_m3_ds) v(st_m4_ds) v(st_m3_gs) v(st_m4_gs)
+ v(st_m3_gd) v(st_m4_gd) v(st_mcp_ds) v(st_mcn_ds) v(st_mcp_gs) v(st_mcn_gs) v(st_mcp_gd) v(st_mcn_gd)
+ v(st_ncl_ds) v(st_pcl_ds) v(st_ncl_gs) v(st_pcl_gs) v(st_ncl_gd) v(st_pcl_gd)
tran $&wake_tstep $&wake_tstop 0 $&wake_tstep
let ven = v(en)
let vout = v(rfout)
let vs = v(vs)
let vready = v(ready)
* the bias lines against the die's VSS pin
let vbd = v(xdut.xrf.vbd) - v(vss)
let vbp = v(xdut.xrf.vbp) - v(vss)
* the cascode gate line (the P side's cascode gate, at VDD through its 10 kohm in every state)
let vcas = v(xdut.xrf.xps.cgp) - v(vss)
* the logic level of the board (READY is read against it)
let vddl = v(vddl_b)
write wake.raw ven vout vs vready vbd vbp vcas vddl v(st_mn_ds) v(st_mn_gs) v(st_mn_gd) v(st_mp_ds)
+ v(st_mp_gs) v(st_mp_gd) v(st_m1_ds) v(st_m2_ds) v(st_m1_gs) v(st_m2_gs) v(st_m1_gd) v(st_m2_gd)
+ v(st_m3_ds) v(st_m4_ds) v(st_m3_gs) v(st_m4_gs) v(st_m3_gd) v(st_m4_gd) v(st_mcp_ds) v(st_mcn_ds)
+ v(st_mcp_gs) v(st_mcn_gs) v(st_mcp_gd) v(st_mcn_gd) v(st_ncl_ds) v(st_pcl_ds) v(st_ncl_gs)
+ v(st_pcl_gs) v(st_ncl_gd) v(st_pcl_gd)
.endc
.end

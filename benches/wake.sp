* Perwake wake bench: the whole macro with its sequencer wakes from power-down and amplifies a tone
*
* perwake (perwake_rf and the sequencer in d_cosim) in its package (benches/package.inc). 50 MHz clock
* and EN at VDDL level with 100 ps edges, from the board; EN rises 2 ns after a clock edge (and, for the
* re-wake row, falls after READY and rises again). A -10 dBm tone from a 50 ohm source throughout,
* 50 ohm load, both on the board. python3 -m perwake.post wake reads
* wake.raw: settled gain, wake time from the envelope, READY and each bias line's settling time, all
* from EN's last rising edge.
.include $ROOT/benches/wake_plan.inc
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/ip/perwake.sp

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

.csparam wake_tstop = {wake_rewake > 0.5 ? wake_tlast + wake_trewake : wake_tstop}
.csparam wake_tstep = {wake_tstep}
.control
save v(en) v(rfout) v(vs) v(ready) v(xdut.xrf.vbd) v(xdut.xrf.vbp) v(xdut.xrf.xps.cgp) v(vss) v(vddl_b)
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
write wake.raw ven vout vs vready vbd vbp vcas vddl
.endc
.end

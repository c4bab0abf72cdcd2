* Perwake idle bench: active DC power with no input, and a quiet output after a kick
*
* perwake (perwake_rf and the sequencer in d_cosim) in its package (benches/package.inc) wakes with
* its input terminated in the 50 ohm source; at idle_tkick the source steps with a real 100 ps edge.
* python3 -m perwake.post idle reads idle.raw: DC power before the kick (READY must have risen first)
* and the late output power.
.include $ROOT/benches/idle_plan.inc
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/ip/perwake.sp

* Bench reference: 50 uA (iref_scale) mirrored by hv PMOS on the bench's own supply.
Vbench vbench 0 {vdd}
Iref0 nref 0 {50u*iref_scale}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 irefm nref vbench vbench sg13_hv_pmos w=20u l=2u
Viref irefm iref 0
* Clock 50 MHz and EN, VDDL level, 100 ps edges.
Vclk clk 0 pulse(0 {vddl} 0 100p 100p 9.9n 20n)
Ven en 0 pwl(0 0 {idle_ten} 0 {idle_ten + 100p} {vddl})
* Terminated input; the kick is a 100 ps step of the source.
Vs vs 0 pwl(0 0 {idle_tkick} 0 {idle_tkick + 100p} {idle_vkick})
Rs vs rfin 50
Rload rfout 0 50

Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref clk en ready perwake

.csparam idle_tstop = {idle_tlate_b}
.csparam idle_tstep = {idle_tstep}
.control
save v(rfout) v(ready) v(vdd_b) v(vddl_b) i(vdd) i(vddl) i(viref) v(iref)
tran $&idle_tstep $&idle_tstop 0 $&idle_tstep
let vout = v(rfout)
let vready = v(ready)
* the logic level of the board (READY is read against it)
let vddl = v(vddl_b)
* DC power from the board's sources (the bond wires' loss included).
let pdc = -v(vdd_b)*i(vdd) - v(vddl_b)*i(vddl) + v(iref)*i(viref)
write idle.raw vout pdc vready vddl
.endc
.end

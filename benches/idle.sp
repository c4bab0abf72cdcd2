* Perwake idle bench: active DC power with no input, and a quiet output after a kick
*
* perwake (perwake_rf and the sequencer in d_cosim) wakes with its input terminated in the 50 ohm
* source and VDD fed through a bond wire; at idle_tkick the source steps with a real 100 ps edge. python3 -m perwake.post idle reads
* idle.raw: DC power before the kick (READY must have risen first) and the late output power.
.include $ROOT/benches/idle_plan.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/ip/perwake.sp

* VDD through a bond wire (1 nH, 0.3 ohm, design review R10): the macro's own decoupling must keep its
* supply quiet. DC power is taken at the macro's pin, after the wire.
Vdd vdds 0 {vdd}
Lbw vdds vddw 1n
Rbw vddw vdd 0.3
Vddl vddl 0 {vddl}
* Bench reference: 50 uA mirrored by hv PMOS on the bench's own supply.
Vbench vbench 0 {vdd}
Iref0 nref 0 50u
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

Xdut rfin rfout vdd vddl 0 iref clk en ready perwake

.csparam idle_tstop = {idle_tlate_b}
.csparam idle_tstep = {idle_tstep}
.control
save v(rfout) v(ready) v(vdd) v(vddl) i(vdd) i(vddl) i(viref) v(iref)
tran $&idle_tstep $&idle_tstop 0 $&idle_tstep
let vout = v(rfout)
let vready = v(ready)
let vddl = v(vddl)
let pdc = -v(vdd)*i(vdd) - v(vddl)*i(vddl) + v(iref)*i(viref)
write idle.raw vout pdc vready vddl
.endc
.end

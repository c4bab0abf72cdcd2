* Perwake pd bench: power-down supply current, sequencer as kit cells at transistor level
*
* perwake_gl (perwake_rf and the synthesised sequencer, design review R9) with EN low and the 50 MHz
* clock running (100 ps edges); the input terminated, the output loaded. The operating point must
* converge (python3 -m perwake.post pd fails on ngspice's 'Transient op'); then 500 ns, and the current
* into VDD, IREF and VDDL is averaged over the last 100 ns. Ideal supplies, and the three grounds
* (VSS, VSSPA, RFGND) at node 0: the figure is a DC current, which the package's wires do not change.
* VDDPA, the power stage's supply pin, sits on the VDD source with VDD, so that its current counts.
.include $ROOT/benches/pd_plan.inc
.include $ROOT/ip/perwake_rf.sp
.include $ROOT/ip/perwake_gl.sp

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* Bench reference: 50 uA mirrored by hv PMOS on the bench's own supply; the macro opens IREF.
Vbench vbench 0 {vdd}
Iref0 nref 0 50u
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 irefm nref vbench vbench sg13_hv_pmos w=20u l=2u
Viref irefm iref 0
Vclk clk 0 pulse(0 {vddl} 0 100p 100p 9.9n 20n)
Ven en 0 0
Rs rfin 0 50
Rload rfout 0 50

Xdut rfin rfout vdd vdd vddl 0 0 0 iref clk en ready perwake_gl

.csparam pd_tb = {pd_tb}
.csparam pd_tstep = {pd_tstep}
.control
save i(vdd) i(vddl) i(viref)
tran $&pd_tstep $&pd_tb 0 $&pd_tstep
let ivdd = -i(vdd)
let ivddl = -i(vddl)
let iiref = i(viref)
write pd.raw ivdd iiref ivddl
.endc
.end

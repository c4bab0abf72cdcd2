* Perwake model bench, run (a): the bias point
*
* perwake_rf in its package (benches/package.inc) with its controls tied on and the bench reference,
* as the pa deck (benches/pa.sp) ties them, with the 50 ohm source and load at rest. The operating point gives VBD and VBP, which
* the driver and power-stage fixtures then hold with ideal sources. python3 -m perwake.model
* prepends the corner's header and cells and reads op.raw.
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp

* Bench reference: 50 uA (iref_scale) mirrored by hv PMOS on the bench's own supply (as in benches/pa.sp).
Vbench vbench 0 {vdd}
Iref0 nref 0 {50u*iref_scale}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 irefm nref vbench vbench sg13_hv_pmos w=20u l=2u
Viref irefm iref 0
* Controls tied on, through 1 kohm (as in benches/pa.sp).
Rben bias_en vddl 1k
Roen out_en vddl 1k
Rfc fc_en vss 1k
Rs rfin 0 50
Rload rfout 0 50

Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref fc_en bias_en out_en perwake_rf

.control
set num_threads=1
op
write op.raw v(xdut.vbd) v(xdut.vbp) v(vss)
.endc
.end

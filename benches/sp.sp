* Perwake sp bench: S21 at 2.44 GHz, Rollett K and |Delta| from 0.1 to 10 GHz, input S11
*
* perwake_rf in its package (benches/package.inc) with its controls tied on; 50 ohm ports at RFIN
* (AC-coupled inside) and RFOUT (DC-returned to RFGND by the transformer secondary), referred to the
* board's ground, so no bias tee is needed. python3 -m perwake.post sp reads sp.raw.
.include $ROOT/benches/sp_plan.inc
.include $ROOT/benches/package.inc
.include $ROOT/ip/perwake_rf.sp

* Bench reference: 50 uA (iref_scale) mirrored by hv PMOS on the bench's own supply.
Vbench vbench 0 {vdd}
Iref0 nref 0 {50u*iref_scale}
Xmr1 nref nref vbench vbench sg13_hv_pmos w=20u l=2u
Xmr2 iref nref vbench vbench sg13_hv_pmos w=20u l=2u
* Controls tied on, through 1 kohm.
Rben bias_en vddl 1k
Roen out_en vddl 1k
Rfc fc_en vss 1k

Xdut rfin rfout vdd vddpa vddl vss vsspa rfgnd iref fc_en bias_en out_en perwake_rf
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.csparam sp_fmin = {sp_fmin}
.csparam sp_fmax = {sp_fmax}
.csparam sp_npts = {sp_npts}
.control
sp lin $&sp_npts $&sp_fmin $&sp_fmax
write sp.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end

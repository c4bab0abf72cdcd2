* perwake_lvlshift: VDDL (1.08-1.32 V) to VDD (3.0-3.6 V) level shifter, zero static current.
*
* Ports: IN OUT OUTB VDD VDDL VSS
*   IN    VDDL-level logic input (driven by a kit sg13g2_buf_1 on VDDL)
*   OUT   VDD-level, follows IN; OUTB its complement; both full VDD swing
*   VDD   3.0-3.6 V; VDDL 1.08-1.32 V; VSS ground
*
* Topology: cross-coupled hv PMOS loads (XP1/XP2), hv NMOS pull-downs driven by IN and by a local
* inverted IN (INB), then one hv inverter on each internal node so that OUT and OUTB are driven by
* a real output stage and the latch nodes see only one small gate each.
* Sizing case (design review R11): VDDL 1.08 V against VDD 3.6 V at mos_ss, -40 C. There a pull-down
* NMOS has only about 0.3 V of overdrive (hv Vt about 0.75 V cold and slow) while the PMOS it must
* overpower has its full 3.6 V gate drive. The PMOS are therefore long and narrow (0.5u/2u) and the
* NMOS wide (8u/0.6u): at that corner the NMOS sinks several times the PMOS's saturation current,
* so the latch node falls well below the other PMOS's threshold and the latch flips.
* Every hv device at the length the kit rates for its 3.3 V gate (NMOS 0.6 um, PMOS 0.5 um or more);
* the pull-downs and output inverters, once 0.45 um long, are wider by 0.6/0.45 and 0.5/0.45.
* Input inverter: sg13_lv devices on VDDL (a plain 1.2 V inverter, same devices as the kit's
* sg13g2_inv_1). An hv inverter on 1.08 V would run at a few tens of mV of overdrive at ss/-40 and
* give INB a slow, weak edge; the lv inverter gives INB a full VDDL swing within about 100 ps, so
* both pull-downs get the same 1.08 V gate drive. Its drain sees only VDDL, within lv ratings.
* Simulated (kit sg13g2_buf_1 on VDDL driving IN from a 100 ps edge, 100 fF on each output; delay
* from IN to OUT at half swing): ss/-40, VDD 3.6 V, VDDL 1.08 V: rise 1.04 ns, fall 2.63 ns (it still
* flips at VDDL 0.9 V there, not at 0.85 V); tt: 0.74 / 2.79 ns; ss/85, 3.0 V: 1.19 / 4.16 ns. The
* slow edge is the weak PMOS pulling its latch node up. Static current: leakage only (0.09 nA from
* VDD and 7.3 nA from VDDL at ff, 85 C, 3.6 V / 1.32 V, the mean over 5 ns with IN low).
.subckt perwake_lvlshift IN OUT OUTB VDD VDDL VSS

* Local inverter on VDDL (lv, 1.2 V devices): 0.74u/0.13u NMOS, 1.12u/0.13u PMOS as sg13g2_inv_1.
XNi INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPi INB IN VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1

* Pull-downs: hv NMOS 8u/0.6u (Vds up to 3.6 V). N1 pulls X1 low when IN is high, N2 pulls X2 low
* when IN is low.
XN1 X1 IN VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
XN2 X2 INB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2

* Cross-coupled loads: hv PMOS 0.5u/2u, weak on purpose (see the sizing case above).
XP1 X1 X2 VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XP2 X2 X1 VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1

* Output inverters (hv, VDD): OUT = not X1 (high when IN is high), OUTB = not X2.
* 2.2u/0.5u PMOS, 1.35u/0.6u NMOS: drive a few hundred fF in well under 1 ns; the latch node sees
* about 3 fF more.
XPo1 OUT X1 VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XNo1 OUT X1 VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1
XPo2 OUTB X2 VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XNo2 OUTB X2 VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1

* Estimated wire loads (short local routes).
XwX1 X1 VSS cparasitic c=2f
XwX2 X2 VSS cparasitic c=2f
XwIB INB VSS cparasitic c=1f
.ends perwake_lvlshift

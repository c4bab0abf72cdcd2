* Perwake lumped coils (the kit has no inductor model).
*
* These are the project's models of the two coils that sit outside the drawn core. Each winding is an
* inductor with a series resistor that gives its quality factor at the carrier, f0 = 2.44 GHz:
* R = 2 pi f0 L / Q. A series R makes Q rise with frequency (Q = w L / R), which a real coil's skin and
* substrate losses would not; at the carrier and in the 2.40-2.48 GHz band it is what the plan asks for.
* Coupling k = 0.75 between primary and secondary is an assumption, and the datasheet states it.
* Inter-winding and to-substrate capacitances are not modelled; the tuning caps of the driver and power
* stage absorb a coil's own capacitance at the carrier.

* coil_tank LA LB VSS: the driver's tank coil between the PMOS drain (LA) and the NMOS drain (LB), Q 12.
*   lt = 12.4 nH resonates with C_t plus half of node A's capacitance (0.343 pF in all) at 2.44 GHz
*   (Perwake architecture, Key equations: 2 B_t = -w C_A); its loss, Q w L = 2.28 kohm across the
*   tank (0.44 mS), is the part of the driver's node conductance that follows no rppd corner.
.subckt coil_tank LA LB VSS
.param lt=12.4n qt=12
L1 LA 1 {lt}
R1 1 LB {2*3.14159265*2.44e9*lt/qt}
.ends coil_tank

* coil_xfmr DP DN CT RFOUT RFGND VSS: the output transformer, Q 10 on each winding, k = 0.75.
*   Primary DP-DN with its centre tap CT (to VDD), made of two halves lh each, coupled kh to each other,
*   so Lp = 2 lh (1 + kh). Each half couples to the secondary with ks = k sqrt((1 + kh) / 2), which
*   gives the whole primary k to the secondary. Secondary RFOUT-RFGND, ls.
*   lh = 4.1 nH (Lp = 12.3 nH) and ls = 1.38 nH, with the power stage's tuning caps, present about
*   440 ohm to the drains from the 50 ohm load (Perwake architecture, Key equations, Power stage);
*   sizes from a schematic optimisation at tt.
.subckt coil_xfmr DP DN CT RFOUT RFGND VSS
.param lh=4.1n kh=0.5 ls=1.38n k=0.75 q=10
.param w0={2*3.14159265*2.44e9}
.param ks={k*sqrt((1+kh)/2)}
L1 DP 1 {lh}
R1 1 CT {w0*2*lh*(1+kh)/2/q}
L2 CT 2 {lh}
R2 2 DN {w0*2*lh*(1+kh)/2/q}
L3 RFOUT 3 {ls}
R3 3 RFGND {w0*ls/q}
K12 L1 L2 {kh}
K13 L1 L3 {ks}
K23 L2 L3 {ks}
.ends coil_xfmr

* perwake_decap: on-die supply decoupling, each bank with its damper.
*
* Ports: VDD VDDPA VDDL VSS VSSPA
*   VDD    the supply pin of the driver, bias and logic (1 nH, 0.3 ohm of bond wire in the package)
*   VDDPA  the power stage's supply pin, the primary's centre tap (two wires, 0.5 nH together)
*   VDDL   the logic supply pin (1 nH, 0.3 ohm): the sequencer, its buffers and the shifters' inputs
*   VSSPA  the power stage's return (its two ground wires, 0.5 nH together): the bank at the
*          primary's centre tap returns the stage's even-order and common-mode current there
*   VSS    the die's ground (driver, input termination, bias): the bank at the driver
* A listed cell of its own (schematic); the MIMs' bottom plates (Metal5, MINUS) sit on the ground
* side, so their capacitance to the substrate (about 7 aF/um2: 35 fF a 70u plate) lands on VSSPA or
* VSS, where it is harmless.
*
* Why damped. 14.7 pF (VDD-VSSPA) and 7.4 pF (VDD-VSS) resonate with the wires: the whole bank with
* the VDD wire and a ground pair, 1.5 nH and 22 pF, at 0.88 GHz (Z0 = sqrt(L/C) = 8.3 ohm), inside the
* K sweep and near the driver loop's crossover; and the two banks in series through the two ground
* pairs (1 nH, 7.4 pF in series with 14.7 pF = 4.9 pF) at 2.27 GHz, next to the carrier. Undamped,
* scratch .ac runs of this cell in benches/package.inc (typical) gave 148 ohm between VDD and VSSPA at
* 0.95 GHz and 245 ohm between VDD and VSS at 2.29 GHz. A resistor in series with the bank itself
* would raise its impedance at the carrier several-fold; instead each bank has a separate R-C in
* parallel: C_d equal to the bank's MIM unit (7.4 pF, so that the damper's R acts from well below the
* resonances), R_d about 1.4 Z0 (the optimum for C_d near the bank's size): rsil 5u x 7u, 9.8 ohm of
* body and 1.8 ohm of contacts, 11.6 ohm. Damped, the same runs give at most 31 ohm (VDD-VSSPA) and
* 26 ohm (VDD-VSS), both at 0.76 GHz, and 5.5 ohm VDD-VSSPA at 2.44 GHz (2.2 ohm at 4.88 GHz, the
* centre tap's second harmonic). Scratch sp runs of the extracted core in the package at fast_cold
* (with the coils' earlier series-R models): least K 72 with the dampers, 40 without, 25 with no
* decoupling at all (Perwake design failures, note 27).
* Each MIM 70u square: 4900 um2 (MIM.g allows 5625 um2 a device), about 7.4 pF at 1.5 fF/um2.
.subckt perwake_decap VDD VDDPA VDDL VSS VSSPA
* VDDPA-VSSPA at the primary's centre tap: two 7.4 pF MIMs, 14.7 pF (4.4 ohm at
* the carrier, 2.2 ohm at its second harmonic), and their damper.
XCpa1 VDDPA VSSPA cap_cmim w=70u l=70u
XCpa2 VDDPA VSSPA cap_cmim w=70u l=70u
XCpad VDDPA DPA cap_cmim w=70u l=70u
XRpad DPA VSSPA VSS rsil w=5u l=7u
* VDD-VSS at the driver: one 7.4 pF MIM (8.8 ohm at the carrier) and its damper.
XCd1 VDD VSS cap_cmim w=70u l=70u
XCdd VDD DD cap_cmim w=70u l=70u
XRdd DD VSS VSS rsil w=5u l=7u
* VDDL-VSS: 2 pF (36.5u square) in series with rsil 1u x 3u (21 ohm of body, 9 ohm of contacts):
* VDDL carries logic edges only, no carrier, so its bank may be damped in series. Its bond wire
* (1 nH) and the die's few hundred fF of logic rang undamped at each clock edge: the die's VDDL moved
* by 13 mV, and a 300 ns wake run took 21% more time points (Perwake design failures, note 32).
* Z0 = sqrt(1 nH / 2 pF) = 22 ohm, so 30 ohm damps the wire's resonance (3.6 GHz) in about a period.
XCl VDDL DL cap_cmim w=36.5u l=36.5u
XRl DL VSS VSS rsil w=1u l=3u
* Estimated wire loads: the dampers' middle nodes, short local routes.
XwPA DPA VSS cparasitic c=5f
XwDD DD VSS cparasitic c=5f
XwDL DL VSS cparasitic c=5f
.ends perwake_decap

# Perwake design failures

One short note per failure met while designing: what failed, its cause, its fix, and the run that
showed it. Figures are from the schematic.

## 1. First-cut chain gain 9.8 dB at the carrier, peak at 2.28 GHz
Run: sp-style scratch run of the driver, power stage and coils with ideal bench bias, tt.
Cause: node A's capacitance was larger than planned. Each power-stage gate (200u x 0.45u, about 0.5 pF)
loads its driver node through the 1.5 pF DC block, so the tank (11.5 nH) resonated low and the balance
was off by 24 degrees; the power stage at 4.5 mA a side gave only 8 dB.
Fix: coil 9.6 nH, C_t 61 fF; power stage 240u at about 7 mA a side; transformer Lp 12.3 nH,
Ls 1.38 nH with its tuning caps re-fitted (schematic optimisation at tt, balance held within 0.2 dB and
2.4 degrees). sp at tt: S21 15.9 dB with the real bias blocks. Still short of the plan's 18 dB typical
budget, so the slow_hot derating (3.7 dB) would leave about 12 dB: the corners are next.

## 2. Cascode drain-source voltage above 3.6 V at compression
Run: pa at tt (signoff sim, schematic): vstress_max_v 3.86 V (the power-stage cascodes), over the
plan's 3.6 V device-stress budget; 4.3 V at the highest level in a scratch run.
Cause: the drain swings 1.5 V above VDD while the cascode's source sits near VCAS - Vgs = 1.1 V.
Fix: open; to be taken with the corners (VCAS, the drain swing and R_diff are traded there).

## 3. Driver PMOS leaves saturation at compression (design review R6)
Run: pa at tt: pmos_vdg_margin_v -0.36 V (v_A - v_B exceeds the PMOS threshold at compression).
Cause: the driver gives 4.8 dB per side and the power stage compresses late, so at the compression
input level each driver node swings about 0.6 V.
Fix: open; more power-stage gain and less driver gain, with the corners.

## 4. A bias line carrying RF ripple read as never settled
Run: wake at tt (signoff sim): the measurement refused the run: "vbd strays outside +-0.01 of its
final value inside the final window".
Cause: VBD is the RF ground of the 50 ohm input termination and carries about 13 mV of carrier ripple;
the measurement read the line sample by sample.
Fix (measurement): each bias line is read by its means over the envelope's windows of whole carrier
periods (perwake.tone.period_means); tests cover ripple at the carrier (ignored) and a slow wobble
(still refused).

## 5. The sequencer in d_cosim lost EN's power-up edge
Run: helper scratch runs of ip/perwake.sp with a stub analog top.
Cause: ngspice's Icarus shim sets every input to 0 before any Verilog process waits, so the
asynchronous clear never fired and the flops stayed unknown until the first gated clock edge
(CHARGE came 20 ns early).
Fix: the d_cosim build (make seq defines PERWAKE_COSIM) starts the flops at their reset values; the
synthesised netlist and a reset test do not see this block.

## 6. d_cosim allows one analysis per ngspice process
Run: helper scratch runs: an `op` before `tran` left the sequencer dead ("mismatched XSPICE/co-simulator
input counts"), with no error.
Fix: the wake and idle decks run a single `tran`; the idle measurement requires READY to rise before
its DC window, so a sequencer that failed to load cannot pass as an active macro.

## 7. The kit clock gate draws most of the power-down current
Run: helper scratch runs of ip/perwake_gl.sp: at ff, 85 C, the sequencer and its buffers draw 1.02 uA
with the clock running and EN low, 0.74 uA of it in sg13g2_lgcp_1, whose internal clock inverters
switch even with GATE low.
Fix: none needed yet: the whole macro draws 1.04 uA at fast_hot in the pd bench (limit 2 uA). An AND
gate in its place drew 0.015 uA in a scratch run but can pass a shortened first pulse; kept as an
option.

## 8. The pa bench's operating point fell back to ngspice's transient operating point
Run: CI's first whole `signoff run` (schematic): 6 of 45 pa runs (fast_cold nominal; tt sample 6,
slow_cold samples 7 and 8, fast_cold samples 3 and 7) found their operating point only by the
transient fallback, with gmin and source stepping failed; signoff noted it. The figures of those runs
agreed with their neighbours, and sp, wake, idle and pd were not affected.
Cause: not fully found. Small changes to the bench (a 1 pF cap on its threshold node, a resistor for
its threshold current) moved which runs failed without curing it. A suspect is the fast-charge block's
PMOS mirror gate (PF), which is held by leakage alone between FC_EN pulses.
Fix: the sign-off configuration sets rshunt=1e12 (1 Tohm from every node to ground), with which all six
converged directly in re-runs of their decks; it raised the pd figure at fast_hot by 2.5 nA (1.0421 to
1.0446 uA, first and second CI runs). This is an aid in the simulator, not a fix in the circuit: the
floating node is to be given a defined DC level in the fast-charge block, and rshunt removed, with the
corners.

## 9. Amplitude imbalance over mismatch misses at fast_cold
Run: CI's first whole `signoff run` (schematic): imbalance_amp_mismatch 1.126 dB at fast_cold, sample 6
(limit 1.0 dB); nominal 0.864 dB there, worst sample at tt 0.42 dB.
Cause: at fast_cold (ff, -40 C, res and cap bcs) the PMOS's gm_p is high against the rppd-set node
conductances and the MIM cap is low, so the nominal balance already uses most of the limit.
Fix: open, in signoff/pending; the balance over corners and mismatch is the next issue's work.

## 10. Bottom-plate estimates on the wrong nets unbalanced the driver (design review L1)
Run: scratch .ac runs of perwake_rf at the five corners (schematic, bias blocks included), before and
after the estimates moved.
Cause: cap_cmim's first pin is its top plate; the 75 fF "bottom-plate" estimates sat on LA and LB, while
the Metal5 bottom plates of the DC blocks (about 14 fF each) land on GP and GN. Moved to their nets and
size, the first cut's small-signal gate imbalance became 1.44 to 2.54 dB over the corners (2.03 dB at tt).
Fix: the driver was re-balanced and re-centred on the honest estimates (note 11).

## 11. The driver's balance did not track the corners (design review L5, W2)
Run: scratch .ac runs at the five corners; a grid of 18 driver cuts (PMOS 140u, 280u, 420u; R_s 75,
150, 250 ohm; coil 9.6 or 12 nH), each centred at tt by R_A and C_t, then read at every corner.
Cause: the first cut's shunt R_t sat across the tank, where a gm_eff error e moves |v_A/v_B| by about
1.7 e, and the coil's own loss, which follows no corner, was a large part of the node conductance.
Heavier degeneration (R_s 250 ohm, gm_p R_s near 3) did not cure it: the PMOS's Cgs bypasses R_s at
2.44 GHz, and those cuts spread 0.9 to 1.7 dB over the corners.
Fix: the shunt moved onto node A alone (R_A, AC-coupled to VDD), no tank shunt, R_s and R_A of 4u x 10u
rppd (contacts 2.6%), coil 11.6 nH (less loss than 9.6 nH). Small-signal imbalance -0.25 to +0.48 dB
over the corners; at the compression level (scratch pa runs, nominal) 0.03 to 0.49 dB, and over the
eight fixed-seed samples at fast_cold and slow_hot at most 0.59 dB.

## 12. The driver PMOS still leaves saturation before compression (design review R6, W1): open
Runs: scratch pa runs (the project's deck and post, schematic).
Cause: the power stage compresses at a gate swing near its own overdrive (about 0.31 V at tt), and node
A swings that divided by the DC block's ratio (1.5 pF against about 0.55 pF of gate: 0.75), so
v_A - v_B reaches 2 x 0.41 V against |Vtp| of 0.63 V at the compression level, whatever the split of
gain between driver and power stage.
Attempts, each recorded: (1) the first cut: margin -0.36 V at tt, -0.40 V at fast_hot; (2) the
re-balanced driver (note 11): -0.38 V at tt, -0.20 to -0.40 V over the corners; (3) power-stage CS
devices widened to 400u at the same current (lower overdrive, VBP replica re-scaled), driver
re-centred: -0.22 V at tt, -0.28 V at slow_hot, with oP1dB up 1.2 dB but the imbalance at slow_hot
0.74 dB; not adopted. Best figure in signoff/pending.

## 13. Cascode drain-source voltage above 3.6 V at compression (design review W5): open
Runs: scratch pa runs at slow_cold, slow_hot and fast_cold (schematic).
Cause: the drains swing 1.5 to 1.9 V above VDD at the compression level, while the cascode's source
cannot rise far within a carrier period; the worst corner moved to slow_cold, where compression comes
late.
Attempts: (1) the first cut: 4.05 V at fast_cold; (2) VCAS raised (the bias generator's Rb 7u to 32u,
VCAS up about 0.3 V): 3.89 V at slow_cold, 3.52 V at fast_cold, oP1dB at slow_hot up 0.4 dB; adopted;
(3) the cascode gates split and fed through 20 kohm with 0.94 pF each to VSS, so that they follow their
drains in part: 3.71 V at slow_cold, but S21 fell 1.2 dB and the imbalance at slow_hot rose to 0.82 dB;
not adopted. Best figure in signoff/pending.

## 14. The wake measurement took a still-drifting envelope as settled (design review M1)
Run: a synthetic envelope rising 1.73 dB across the final window (3.27 dB short of its end value) was
reported settled with a wake time of 247 ns.
Fix: the envelope's drift across the settled window (least-squares slope in dB on whole-period windows)
is bounded by a quarter of the tolerance, 0.25 dB; a run at tt drifts 0.005 dB. Test in tests/test_wake.py.

## 15. NaN went through the measurements (design review M2)
Cause: NaN compares false, so a NaN time point passed the monotonic-time test and was dropped with the
sample before it; a NaN sample reached scipy's spline (its own ValueError) or made a window mean NaN.
Fix: perwake.tone.check_finite in clean_grid, window_samples and the wake helpers raises
MeasurementError naming the point; tests for each case.

## 16. The schematic's one-instance transistors loaded the driver three times more than the drawn fingers
Run: scratch .ac runs of perwake_ps alone (gates driven antiphase at 2.44 GHz), schematic against the
extraction of the drawn cell; then the sp bench at tt (signoff sim) with the drawn power stage.
Cause: the kit's hv NMOS written as one instance of w=240u ng=24 shows 2.18 mS of input conductance per
gate at the carrier, 24 fingers of 10u (as extraction gives them, or as m=24) 0.69 to 1.0 mS. The
driver, sized on the schematic, gained 4.4 dB with the drawn power stage (S21 18.4 to 22.8 dB at tt),
and 8 dB with both cells drawn (S21 26.2 dB, 16 dB from RFIN to node A), with its balance 2.0 to 2.6 dB
off.
Fix: the driver was re-fitted on the extracted core (note 17). The driver cell's bench first wrote its
power-stage load again as kit devices, finger by finger; it now loads the driver with the drawn
perwake_ps itself, extracted (its configuration lists the cell). With that load the cell's phase error
fell from 1.1 to 4.4 deg to 0.2 to 1.7 deg over the five corners (CI e258a9b), near the whole macro's
pa figures (0.03 to 1.65 deg, same run).
Which of the drawn stage's extracted capacitances the copy lacked was not separated.

## 17. Driver re-fitted on the extraction (design review L1; issue item 13)
Run: scratch .ac runs of perwake_rf at the five corners with both extracted cells, the extracted
driver's R_A, C_t and the coil edited.
Cause: notes 16 and the extracted node capacitances (LA 47 fF, LB 61 fF, LA-LB 9 fF of wiring).
Fix: node B gets its own shunt R_B, the mirror of R_A (two rppd 4u x 10.5u, AC-coupled to VDD), which
sets the gain without entering the balance (7 dB from RFIN to A at tt); R_A shortened to 7.5u and the
coil to 12.4 nH re-centre the balance: small-signal -0.13 to +0.34 dB and -1.6 to +1.6 deg over the
corners, S21 15.3 to 18.7 dB.

## 18. Without rshunt, pa runs found a false operating point (issue item 6): open
Run: CI of a53300e on a clean clone, the sign-off configuration without rshunt (the fast-charge
block's floating nodes given DC levels by a keeper on PF, trickle copies and pull-downs): 4 of 45 pa
runs stopped with "Timestep too small" at the initial time point, trouble at the bench's reference
node nref (slow_cold samples 3, 6 and 8; fast_cold sample 3), so the mismatch rows had no value; sp at
slow_cold found its operating point only by ngspice's transient fallback. rshunt=1e12 went back in
(commit 329bb57).
Cause: the operating point itself. In a re-run of slow_cold sample 6 (signoff sim, extracted core,
no rshunt) the operating point "converged" with IREF at 32 V, VREFN at 356 V and SREF at 147 V, and the
reference resistor's model warned of voltages beyond its range 382 times: Newton had settled on a
solution far outside the models' range, which the first time step cannot follow. The extraction also
leaves each rppd body as a net held only by 1 Pohm (the extractor's own tie), which the solver's
pivoting meets as near-singular.
Attempts: (1) every node that floated between fast-charge pulses given a DC level (a53300e): 4 of 45
pa runs failed; (2) ngspice's KLU solver in place of Sparse: pa at slow_cold (nominal, 8 samples), pa
at fast_cold (nominal, 8 samples), sp at five corners and pd converged with no fallback, but the pa
runs of the crossings took 6.9 to 7.3 minutes against 5.8 with Sparse and rshunt, and the whole
crossings run 16.8 minutes against 12.5 (figures within 0.01%, one wake time within 0.4%); scaled to CI's 45 pa runs, that
puts CI above its 30 minutes (an estimate, not run); (3) Sparse with pivtol 1e-17: slow_cold sample 6 fell on the false operating point
above. rshunt stays; listed in signoff/pending.

## 19. Layout: the drawn cells' first checks (issue items 11 and 14)
Runs: `make layout` and the two cells' own `signoff run` (KLayout DRC, LVS) while drawing, as the
layout helpers' commits report them; the failing drawings were not kept.
(1) The power stage is drawn as four units per side joined by Metal3 rails SP and SN, not as one array
    per side, so that it fits between its rails.
(2) Overlapping via arrays broke the via spacing rules (V1.a, V3.a); the vias were redrawn once per
    crossing.
(3) Metal2 source fingers beside the driver PMOS's drain fingers put 42 fF between LA and S, most of it
    side-wall, against a node-A budget of tens of fF; the sources were moved onto a Metal1 bar under the
    device, which halved it to 21 fF in the extraction.

## 20. CI over its 30 minutes (design review R12)
Run: CI of dd94a45 on a clean clone: green, but 30.3 minutes of wall time (1816 s), over the plan's 30.
Cause: the planted circuit fault aimed at function_tt, one wake run at tt of 3.5 minutes, which the
sign-off runs after the rows, alone on one core, while the rows' 62 runs already fill 26 minutes.
Fix: the fault aims at the gain row instead. The sp bench holds OUT_EN high, so the CLAMP inverter of
the wrong polarity grounds the power-stage gates in its operating point, and the fault's five sp runs
take seconds (a signoff sim of the patched copy at tt: S21 -44.1 dB). CI of 25d51a9: 26.7 minutes,
the fault caught by the gain row in 7 s (S21 -45.6 to -43.5 dB).

## 21. Input match: the stretch row S11 missed by 3 to 4 dB (issue 8, item 13)
Runs: CI e258a9b (sp bench, extracted core): S11 -7.17 to -5.70 dB across 2.40 to 2.48 GHz against
the stretch limit of -10 dB; scratch sp runs of a copy of the tree with the input block redrawn.
Cause: the 2 pF series block (36u square MIM) is -j33 ohm at the carrier, in series with what the
50 ohm termination and the NMOS gate leave at node G (about 42 - j14 ohm at tt): 42 - j48 ohm in all.
Fix: the block at 74u square, 8.2 pF (5476 um2, under MIM.g's 5625 um2 for one device): -j8 ohm.
Scratch sp runs of the extracted core at the five corners: S11 -11.9 to -10.5 dB (worst fast_cold),
S21 up by 0.6 to 0.8 dB (tt 18.29 dB, which meets the plan's 18 dB typical), |Delta| at most 0.891
(was 0.915). The larger block adds 6.2 pF to VBD's charge: the charge budget in
ip/perwake_fastcharge.sp was re-derived (0.97 mA needed in CHARGE, the copy gives 1.5 mA), and a
scratch wake run at slow_cold woke in 185.0 ns (VBD within 1% 179.8 ns after EN, VBP after OUT_EN
172.0 ns). The driver's own configuration passed DRC, LVS and its row with the new block. CI 4cce48f
(extracted core): S11 -11.95 to -10.53 dB, S21 16.06 to 19.60 dB, wake_time worst 188.9 ns; the
larger input drive at compression moved the two open budgets by 0.07 V (cascode stress, 4.22 V at
fast_cold) and 0.08 V (PMOS margin, -0.59 V at fast_hot).

## 22. CI time with the model, logic, flow, loop and re-wake benches (design review R12)
Runs: scratch pa runs at tt, one at a time on a loaded machine (wall times: 193 s for the eight-level
plan; 166 s for six levels).
Cause: issue 8 adds five command benches, a re-wake run of about five minutes and a second planted
fault, to a CI of 27.9 minutes whose 45 pa runs were 160 of its 195 core-minutes.
Fix: the pa plan steps through six levels, not eight: the two above -1 dBm came after every corner's
compression point (at tt the gain at -1 dBm is already 3.2 dB down), and at tt every pa figure was the
same to the last printed digit. Two other cuts were tried at tt and dropped: a 20 ps time-step limit
(1.8x faster) moved the phase imbalance by 0.83 deg and the amplitude imbalance by 0.09 dB; 40 ns
steps (1.5x faster) moved oP1dB by 0.07 dB, not yet settled. CI e6f7e01 then took 29.6 minutes up to
the macro's sign-off alone (and failed on the model's fault, note 25): the re-wake run, dispatched
among the last, ran 5.3 minutes on its own at the end. Its run now ends 500 ns after the second EN
edge (3.7 minutes), and make runs the two drawn cells' configurations beside the macro's: CI 4cce48f
took 25.8 minutes.

## 23. Flow: the platform's power grid stops on a small core
Runs: the flow bench (flow/run.sh) while it was written.
Cause: the ihp-sg13g2 platform's power grid places TopMetal1 and TopMetal2 straps 13.6 um in from the
core's edge, as a pair 40 um across, so rows under 53.6 um in either direction stop it (PDN-0185).
The floorplan also moves the core's corner to a whole row height from the die's origin: a core of
exactly 15 rows starting at y = 17.22 um got 14.
Fix: a core of 112 sites by 15 rows (53.76 x 56.70 um, 25% used by the 40 cells), its corner at a
multiple of 3.78 um in y and of 0.48 um in x (flow/config.mk). The script's first cut also ended
silently: under pipefail a grep that found no marker (a clean DRC) failed the count; fixed with
`{ grep ... || true; } | wc -l`.

## 24. Flow: the density rules were first left out of the count
Runs: the flow bench while it was written.
Cause: the unfilled block gave nine minimum-density markers (M1.j to M5.j, TM1.c, TM2.c, AFil.g,
GFil.g). The stock fill step fills the core only (37% of the die); the platform's fill rules fit no
Metal1 fill between rails 3.78 um apart and left Metal1 to Metal4 at 27 to 33% even over the whole
die; the kit's Activ fill cannot go into the rows, and with filler cells alone Activ reached 32.7%.
Fix: metal fill over the whole die (flow/fill_die.tcl) with the project's fill rules (flow/fill.json:
an added 2 x 2 um shape and tighter spacing, inside the kit's filler rules), decap cells placed before
detailed routing (flow/fillers.tcl), and the kit's Activ and GatPoly filler run on the final GDS
(flow/fill_feol.py). The deck's density rules are counted: 0 markers (Activ 38.0%, GatPoly 25.9%,
Metal1 to Metal5 43.6 to 50.3%). The KLayout deck had also run on all eight cores; it runs on one.

## 25. Model agreement above its 0.5 dB aim (issue 8, item 2)
Result of record: CI 4cce48f, model bench, 0.04 (fast_cold) to 0.17 dB (slow_hot).
Runs: the model bench (`signoff sim signoff/perwake.toml model`) at the five corners while it was
written, on scratch copies of the tree with the 8.2 pF input block.
(1) The first cut compared the model with the pa deck itself, run inside the model bench: 0.60 to
    0.75 dB (tt, slow_hot, fast_cold), and 3.4 minutes a corner, with the planted fault's rerun as
    much again. The reference is now the RF chain with the bias lines held at the operating point
    (benches/model_chain.sp, 16 ns steps; 40 ns steps gave the same oP1dB to 0.01 dB at tt): about a
    minute a corner for the whole bench. Its oP1dB lies 0.14 dB above the pa bench's at tt, which
    is what the pa bench's filtered VBP costs under the gates' rectified current.
(2) With the power stage's drains held at VDD in the driver fixture (the plan's fixture), the gates
    loaded the driver less near compression than in the chain: the model read 0.37 to 0.57 dB high
    (worst fast_cold). With the power stage on its transformer into 50 ohm, as in use: 0.04 to
    0.17 dB.
(3) An ideal source on VBD shorted the driver's own 9.6 pF decoupling, through which the input
    termination returns: the gates read 0.17 dB high. VBD is held behind 10 kohm.
(4) 6 ns steps in the driver fixture read the top levels 0.05 to 0.1 dB high (the DC blocks into the
    gates recharge through 2.5 kohm); the steps are 16 ns.
(5) Between the pa plan's levels 2 to 3 dB apart the gain's chord lies below its curve: the 1 dB
    point read on the plan's levels falls 0.26 dB (tt) short of the model's fine grid. The model is
    compared at the plan's own levels, as the transistors are read; the fine grid's figure is printed
    beside it (op1db_model_fine_dbm).
No honest circuit fault moved model_agree at every corner: the model follows a bias fault through
its own operating point (VCAS tapped below its diodes: 0.11 to 0.49 dB). The planted fault is caught
by the model's own gain row, model_gain (-6.5 to 9.1 dB over the five corners in CI 4cce48f). Aimed
first at the model's compression row, it was not caught in CI e6f7e01: at slow_hot the faulty chain
does not compress within the pa bench's levels, the bench printed no figure at all, and a row with
no value at one corner does not count as a caught fault. The bench now prints the two gains where a
chain does not compress (its compression rows then have no value there, which fails them), and the
fault aims at model_gain, which has a value at every corner.

## 26. The pa plan's steps did not settle, and a stiff VBP broke VBP's recovery after OUT_EN (issue 12, item 9)
Runs: scratch pa runs at tt (schematic, then the extracted core in the package), the eight-level plan
at 45 ns a level against 150 ns a level; scratch wake runs at slow_hot with the bias nodes saved.
Cause: each step of the input moves the driver's DC level (node A falls 73 mV from -20 to 0 dBm at
tt), and the DC blocks pass it to the power-stage gates: their bias recovers through the 2.5 kohm gate
resistors and, in common mode, through VBP, whose 10 kohm filter and 5 pF left VBP 10 mV low at the
top level and still recovering (about 90 ns). On the schematic the 45 ns plan read oP1dB 0.40 dB
below the 150 ns plan at tt.
Attempts, each recorded: (1) VBP a stiff line, 250 ohm and 2 pF, the replica's 1/gm setting it: on
the extracted core at tt the 45 ns plan read oP1dB 0.05 dB below 150 ns steps (the gates' own
common-mode tail, about 15 ns, remained); but in the wake bench at slow_hot VBP then followed the
reference's dip when FC_EN fell at READY (VREFN 1.46 to 1.37 V as PF collapses; VBP_RAW 1.5% low,
recovering in about 40 ns): t_vbp_ns 230.5 ns against the own row's 190 ns; (2) the replica at 300 uA
with 250 ohm and 2 pF (schematic, tt): the gate tail unchanged, 0.2 mA over the plan's bias budget;
(3) 10 kohm with 14.7 pF: the pa error 0.05 dB, t_vbp_ns 187.5 ns at slow_hot (VBP 0.5 to 0.7% low
for 100 ns after FC_EN falls). The filter stays at 10 kohm and 5 pF (the design of record): on the
extracted core at tt the 45 ns plan reads oP1dB 0.11 dB low against 150 ns steps, the balance at
compression 0.02 dB and 0.1 deg low, PAE 0.3 points low. The pa plan's comments state that error;
a longer plan does not fit CI's 180 core-minutes (design review Q5).

## 27. On-die decoupling: an antiresonance at the carrier, and the input match (issue 12, item 3)
Runs: scratch .ac runs of the decoupling cell in benches/package.inc (typical); scratch sp runs of
the extracted core in the package at tt and fast_cold with the coils' earlier series-R models.
Cause: the two banks (VDD-VSSPA, VDD-VSS) in series through the two ground pairs resonate at
2.27 GHz: undamped, 245 ohm between VDD and VSS at 2.29 GHz, and 148 ohm VDD-VSSPA at 0.95 GHz. The
VDD-VSS bank also lowers VSS's impedance to the board at the carrier (about j3 ohm instead of the
ground pair's j7.7 ohm), which the input match had used: S11 -21 dB without the bank, -10 dB with it.
Fix: an R-C damper in parallel with each bank (7.4 pF and 11.6 ohm of rsil): at most 31 ohm, at
0.76 GHz; least K at fast_cold 72 with the dampers, 40 without, 25 with no decoupling. The input
match is the stretch row's, left as it is (see signoff/pending where it misses).

## 28. The model's input check failed in the package, then its composed driver (issue 12, item 1)
Run: the model bench at tt (signoff sim, extracted core in the package).
Cause: (1) the model assumed that the input reaches the driver's node pair only as the NMOS's
current at B; in the package the input's return current crosses the ground and supply wires that
node A's shunt and the PMOS source share: the first row's residual (the input check) read 0.056,
0.040 with the nodes read against the die's VSS, over its 0.03 bound. (2) With the coils' pi models
the fits' errors added up to 0.034 on the composed v_A (its bound 0.03), mostly node A's conductance,
which moves across the band (the AC-coupled shunt and the coil's substrate branch).
Fix: the node equations carry the input's reach into node A as a fitted transconductance gm_x
(3.6% of gm_n at tt), the driver's nodes are read against the die's VSS pin, and a shunt's
conductance may move linearly across the band (G + G1 x). model_agree at tt: 0.020 dB.

## 29. The coils' own capacitance detuned the tank and the transformer (issue 12, items 5 and 6)
Runs: scratch sp runs (extracted core in the package, tt) with the coils' pi models, then the re-fit
on scratch .ac, sp and pa runs at the five corners.
Cause: the tank coil of 12.4 nH as a PCell spiral (6 rings, 290 um) brings 59 fF across its winding
and 60 fF of oxide at each end; the stacked transformer 360 fF between its windings. With the tank,
C_t and the tuning caps unchanged: S21 15.0 dB at tt with its peak at 2.22 GHz, the small-signal
gate balance -2.5 dB and -22 deg, and the least K 1.7, at 10 GHz, where the output reaches the input
through the secondary's substrate branch and the die's VSS (S12 -10 dB).
Fix: the trim from the coil's geometry, C_t kept at 18 fF (design review Q3): 5 rings, 328 um, 8 um
wide at 4 um space (11.05 nH, 30 fF across the winding); R_A 8.3u; the primary's tuning cap 2 x 6u
squares (2 x 54 fF), the secondary's 26u square (1.0 pF). The wider space halves the detuning that
the winding capacitance's uncertainty brings: +-2.8 deg at 0.7 and 1.3 of the model against +-4.8
deg for 6 rings at 2.1 um (scratch .ac runs, tt). CI 3169d70 (extracted core in the package): gate imbalance at
compression 0.02 to 0.41 dB and 0.9 to 4.3 deg over the five corners, 0.64 dB and 5.0 deg over the
mismatch samples; oP1dB 9.60 to 11.79 dBm; S21 16.24 to 19.95 dB; least K 2.43.

## 30. The wake and idle measurements refused the package's VDDL (issue 12, item 1)
Run: the wake bench at slow_hot in the package (signoff sim).
Cause: the measurement reads READY against VDDL and requires VDDL constant; behind its bond wire the
die's VDDL moved by 13 mV as the sequencer and the shifters switched.
Fix: READY is read against the board's VDDL (the logic level the board sees), and the bias lines
against the die's VSS pin.

## 31. VBP settles late after OUT_EN at slow_hot with IREF 10% high: open
Run: make iref of bdccfe0 (docs: "Perwake IREF sweep"): wake.t_vbp_ns 237.9 ns at slow_hot with
55 uA, against the own row vbp_after_out_en's 190 ns (a row at the nominal 50 uA, where slow_hot
gives 181.0 ns in a scratch run of the same tree).
Cause: when FC_EN falls at READY, the fast-charge block's PF collapses (1.54 to 0.71 V) and dips the
reference: VREFN 1.46 to 1.37 V, VBP_RAW 1.5% low, recovering in about 40 ns, with PF's keeper
bringing PF back over about 150 ns. VBP, behind its 10 kohm and 5 pF, sat 0.5% below its final value
before OUT_EN (the copy's voltage against the replica's at slow_hot) and then goes 1.2% low.
Attempts, each recorded (scratch wake runs at slow_hot, 55 uA): (1) VBP's filter cap 14.7 pF:
188.2 ns, but 187.5 ns at the nominal reference (181.0 ns with 5 pF), and more MIM; (2) the
16-unit mirror's gate resistor from VREFN 5 to 20 kohm: 186.8 ns, but VBD's settling went from 175
to 203 ns; (3) 2 pF on VREFN: the reference itself slowed, wake time 344.7 ns. None adopted; it
stands in signoff/pending. The cure belongs in the fast-charge block: PF's collapse at FC_EN's fall,
and the copy's offset against the replica at slow_hot.

## 32. CI over its budget in the package (design review Q5)
Run: CI of b2f93ac on a clean clone with an empty HOME: green (SIGNOFF PASS for all three
configurations) but 42.0 minutes of wall time, against the plan's 35.
Cause: (1) `make`, which CI now runs first, simulated the wake bench at tt through the macro's
configuration, which runs every own row's variant at that corner: four wake runs, 9 minutes;
(2) in the package a wake run took 5 to 10 minutes (3.7 to 4.3 before): the time step falls to about
13 ps on average against the bench's 40 ps limit (80603 points for 800 ns at tt), and the die's
VDDL, behind 1 nH with no decoupling, rang at each clock edge (a scratch 300 ns run: 23180 points,
19164 with 2 pF and 30 ohm on VDDL, 17% less time).
Fix: `make` runs one wake at tt (quick/perwake_quick.toml); the wake runs end at 600 ns (their
settled window 280 ns after READY) and the re-wake 400 ns after its second edge; VDDL decoupled
(perwake_decap); the pa plan's first step starts at 5 ns instead of 20 ns. CI 3169d70: 29.8
minutes, 169.3 core-minutes of simulation (the README's runs table).

## 33. The cascodes over-stressed at full drive; the swing shared by a following cascode gate (issue 16, items 3 and 4)
Runs: scratch pa runs of the RF chain (the new driver and power stage as schematics written with the
extraction's device form: one instance a finger, the kit's pre-layout overlaps off, the extraction's
wire estimates added; the bias lines from ideal replicas; the package and the decoupling cell as in
the benches; the project's pa deck and post) at the five corners, then the same cut checked against
the drawn core's extraction (note 38).
Cause: at the rated maximum input the drain swings about VDD +- (VDD - 0.5 V). With the cascode gate
held (the old shared VCAS, at VDD - 0.5 V in the study) the cascode took 5.7 V at fast_cold and 4.5 V
at tt, the common-source device under 2.1 V. The cascode's source sits 1.2 to 1.3 V below its gate,
because its body is at VSS (the body effect at about 1.6 V source-bulk).
Fix: each cascode gate follows a fraction of its own drain: per side a cap C_c to VSSPA, the top arm
of the divider being the cascode's own gate-drain and gate-source capacitance, fed from the gate's
DC level through 10 kohm. C_c 1.2, 0.6, 0.4, 0.3 and 0.22 pF gave the source a fraction 0.26, 0.36,
0.41, 0.44 and 0.49 of the drain's swing (fast_cold). The gate's DC level: VDD - 0.7 V (the plan's)
left the common-source device with little of the peak; VDD - 0.3, - 0.1 and VDD itself gave the
greatest device voltage 3.54, 3.37 and 3.27 V at tt, 3.67, 3.54 and 3.45 V at slow_cold, 4.20, 4.00
and 3.89 V at fast_cold (C_c 0.3 pF, 480u cascodes), with oP1dB at slow_hot 7.77, 7.81 and 7.64 dBm
in those runs. The gate sits at VDD: no VCAS line, no bias leg, nothing to charge at wake-up, and
Vgd = 0 in power-down. An added cap from drain to gate (0.2 pF with 0.5 pF to VSSPA) loaded the
drain and cost 2.5 dB of oP1dB at slow_hot; a cap from drain to source (0.3 to 0.45 pF, to feed the
source node's capacitance from the drain) moved the stress onto the common-source device and cost
1.5 to 3 dB of oP1dB there. Cascodes of 320u, 400u and 480u moved the greatest device voltage by
+0.1, 0 and -0.05 V: 400u/0.6u.

## 34. The stress at the rated maximum input at fast_cold is out of reach for two stacked devices: open
Runs: the scratch pa runs of note 33 and the runs named in signoff/pending.
Cause: at fast_cold (3.6 V) the 0 dBm input drives the stage about 9 dB past its compression point,
and the drain swings until both devices enter triode at the trough: the drain peaks at about 7.5 V
above VSSPA (VDD + 3.3 V, and 0.3 V of second harmonic, which the centre tap does not short). Two
devices can share at most 2 x 3.6 V = 7.2 V.
Attempts, each recorded (scratch pa runs, fast_cold, greatest device voltage): (1) the cascode gate at
VDD - 0.5 V with C_c from 1.2 to 0.25 pF: 4.45 to 4.26 V, the cascode always the worse; (2) the gate
at VDD - 0.3, - 0.1 V and VDD with C_c 0.3 pF: 4.20, 4.00, 3.89 V, the two devices then within
0.15 V of each other (3.89 and 3.76 V); (3) C_c 0.22 pF at VDD: 3.89 V, now the common-source
device the worse (3.67 V on the cascode). A lower load resistance would cut the swing only with the
compression point (a current-limited stage at slow_hot loses P1dB in proportion). The rows
stress_levels and stress_edges stand in signoff/pending with their best figures. The gate
voltages are not all under the kit's 3.3 V gate rating: at fast_cold the common-source devices'
gate-drain reaches about 3.4 V (the datasheet's device-voltage table gives CI's figures).

## 35. Cross-coupled neutralisation with following cascode gates: positive feedback (issue 16, item 5)
Runs: scratch sp runs at fast_cold in the package, the ground and supply wires at 1x and 2x, and
scratch pa runs at the five corners; dummy hv NMOS 60u, 80u, 120u and 160u/0.6u (gate GP, drain and
source on SN; gate GN on SP), C_c 0.3 pF.
Cause: with the cascode gates following, the common-source drain SN swings in phase with GP and
larger than it (about 2x at tt), so GP-SN capacitance feeds GP back from an amplified copy of
itself. Without it S12 at 2.44 GHz was -45.4 dB, with 80u, 120u, 160u -47.4, -49.4, -53.3 dB, but
S21 rose from 19.7 to 21.8, 23.0 and 24.4 dB, S22 from -14.3 to -7.6 dB, and K with every wire
doubled fell from 2.22 to 1.74, 1.36 and 0.87 (at 2.42 GHz). oP1dB at slow_hot fell from 7.25 to
6.52 (60u) and 5.86 dBm (120u), PAE there from 9.5% to 7.0%; the balance over every level moved
by at most 0.25 dB either way.
Fix: the neutralising pair is left out. The reverse path it was to cut (design review S1) runs
through the shared supply pin, which VDDPA cut instead (sp at fast_cold, signoff sim, the extracted
core of 74b5f41 with only VDDPA split off: K 4.02, 3.37 with the ground wires doubled, 2.44 with
every wire doubled).

## 36. The driver lost its balance when VDDPA was split off (issue 16, item 1)
Run: pa at tt (signoff sim, extracted core of 74b5f41 in the package), before and after the primary's
centre tap and its bank moved to VDDPA, nothing else changed.
Cause: not separated. The driver's VDD, which its PMOS source and its node shunt R_A return to,
lost the VDD-VSSPA bank (14.7 pF) that had tied it and VSSPA together at the carrier; the gate
balance at compression moved from 0.02 dB, 2.8 deg to 0.61 dB, 5.0 deg and oP1dB from 10.89 to
10.18 dBm.
Fix: the driver was re-fitted with the rated-length devices (note 37) in the split package.

## 37. The model's driver fixture resonated after the split (issue 16, item 1)
Run: the model bench at tt (signoff sim) after the VDDPA split: "y_t: no inductive part over the band".
Cause: the fixture held VCAS with an ideal source against the die's VSS, and the power stage's 5 pF
VCAS-VSSPA cap then tied VSSPA to VSS through it; with the ground wires (1 nH of loop) that is a
series resonance near 2.3 GHz, which the node-pair admittances of the driver saw through the
power-stage gates. Before the split the VDD-VSS and VDD-VSSPA banks shunted it.
Fix: the VCAS line is gone (note 33); the fixtures hold VBD and VBP only.

## 38. The driver re-fitted on the rated-length extraction: its own loop's gain margin (issue 16, item 8)
Runs: scratch .ac, sp and pa runs of the RF chain with the drawn driver and power stage extracted
(ideal bias lines, the package), the loop bench and the sp bench (signoff sim, five corners), and
the drawn cells' own configurations.
Cause: (1) the first cut was fitted on estimates: on the extraction its small-signal gate phase
sat 12 deg off at tt and S21 was 14.5 dB; the tank coil (331 um) and R_A (15.2u) re-centred it (S21
18.6 dB at tt), and the primary tuning cap 5.5u instead of 6u squares kept the power stage's own
gate-to-RFOUT row at slow_hot (2.95 dB with 6u, 3.24 dB with 5.5u, limit 3 dB). (2) Without the node
B shunt R_B the driver's own loop (B -> PMOS gate -> A -> tank -> B) peaks at the tank's resonance
where its phase passes 180 deg: gain margin 3.6 dB at fast_cold, 4.6 dB at tt (own row 6 dB). R_B
back at 350 ohm gave 6.6 to 8.0 dB but S21 12.1 dB at slow_hot; a larger R_s with a larger R_A
(a smaller gm_p at balance) ran out of R_A at R_s 14u (the balance needs gm_p = G_A + 2 G_t).
Fix: R_B back (2 x 4u x 10u, AC-coupled to VDD) and the driver NMOS 1.6 times as wide at the same
current density (272u/0.6u, 16 fingers of the replica's 17 um; the stack at 4.6 mA): gain margin
6.6 (fast_cold) to 8.1 dB (slow_hot), S21 14.4 dB at slow_hot (loop and sp benches, signoff sim of
2c71662); R_A 13.2u and the coil 333 um re-centre the balance. The driver's own phase row (ideal
supplies) read 8.2 deg at fast_cold with R_A 13.7u, 7.6 deg with 13.2u (limit 8 deg).
(3) The scratch studies read the rated-length chain 4 to 6 dB low twice: the kit's schematic devices
default to pre-layout overlaps (pre_layout=1), which the extraction switches off, and a long rppd
bar used to "remove" R_B kept its substrate capacitance on node B. Every figure kept from them
was re-read on the extraction.

## 39. The model's fits missed the rated-length driver (issue 16, item 8)
Run: the model bench at tt (signoff sim of 2c71662).
Cause: "composed driver model misses the AC run: gp_composed 0.18": each fit stayed within its 3%,
but the node pair's admittances bend across the band (the nodes see, through the power-stage
gates and the package's ground loop, a common-mode resonance near 3.5 GHz), and the composed node
equations amplify the fits' errors; the tank's fit (0.8%) was most of it.
Fix: a shunt's capacitance, like its conductance, may move linearly across the band (G + G1 x +
j w (C + C1 x)), and the tank's parallel conductance too (G + G1 x): composed 1.1% and 0.6%,
model_agree 0.19 dB at tt. The power-stage fixture's top EMF went from 2.0 to 2.8 V: the
rated-length driver drives the gates beyond 1.9 V at 0 dBm, and the bench gave no compression figure.

## 40. VBP settled at 383 ns at slow_hot with the rated-length gates (issue 16, item 3; design review V1)
Runs: the wake bench at the five corners (signoff sim, the drawn cells as schematics), the helper's
scratch wake runs at slow_hot.
Cause: the gates now hold 2 x 3.4 pF behind 2.5 kohm (8.3 pC at VBP, against 4.4 pC before): after
the 40 ns of fast charge in ON they were still 8% short, and when FC_EN fell at READY VBP sagged 3%
and recovered through its 10 kohm filter with about 150 ns. The fast-charge copies were late and
weak at the start of ON: FCL followed the level shifter's slow output edge (2.5 ns), and closing
and opening the copies' source switches kicked their gate node PF from 1.22 to 1.91 V and from 1.55
to 0.78 V, so that VBP dipped 19%.
Fix, in steps (t_vbp_ns at slow_hot): the VBP copy 32 times the replica (3.2 mA), FCL from the
shifter's fast edge (349.9 ns), a 1 pF cap from the switches' gate PSWB to PF that cancels their
kick (246.6 ns), VBP's filter cap 8 -> 16 pF (169.7 ns; 12 pF gave 169.0 ns). Dropped: the foot
switch opened before the sources stop (VREFN jumped 10%), PD held at VDD by a dummy (320 ns), a
separate 12.5 uA reference leg for the fast charge (VBD 256.6 ns, VBP 302.7 ns), 20 kohm and 1 pF on
the mirror gate (the wake did not settle). With IREF 10% high VBP now settles in 170.2 ns at
slow_hot (note 31's 237.9 ns).

## 41. The die's supply rings above 3.6 V when the fast charge starts (issue 16, item 7): open
Run: a scratch wake run at fast_cold with the die's supply nodes saved (the helper's).
Cause: the fast-charge copies draw about 30 mA at the CHARGE edge through VDD's 1 nH bond wire: the
die's VDD - VSS rings to 3.74 V for a few ns; the earlier bias blocks on the same core rang to
3.73 V. Every device across the rail (the bias, fast-charge and level-shifter blocks) sees it; the
stress probes read it on the CLAMP inverter (benches/stress_probes.inc), and in the pa bench the
same inverter reads the rail's ripple under full drive (3.63 V at fast_cold).
Fix: open. More, or better damped, VDD - VSS decoupling, or a slower turn-on of the copies, which
costs VBP's settling (note 40). In signoff/pending.

## 42. Layout: the rated-length cells' first checks (issue 16, item 8)
Runs: `make layout` and the two cells' own `signoff run` while drawing (the helper's and the lead's).
(1) M4.b: matching DN's via stack to DP's left a 0.2 um notch against DN's bar under XC1a; DP's was
    moved to DN's shape instead.
(2) Cnt.b, pSD.b on the guard ring: abutted ptap side bars put end contacts under 0.18 um apart; the
    side bars stop 0.6 um short, Metal1 joining the four.
(3) R_A's length as the trim: at 22 um its bars ran into R_s's row (Sal.a, Rppd.a, Gat.b); the DC
    blocks now rise with a long R_A.
(4) Symmetry: separate cascode gate rails first left CGN beside DP (CGN-DP 2.98 fF against CGP-DN
    1.35 fF); equal risers and VSS shields made them 1.25 and 1.20 fF. A shield over DN cost gain and
    was removed.
(5) A VSS tie between the pair's and the cascodes' rows: the taller stack put the cascodes more
    than 20 um from a tie (LU.b).

## 43. Power-down stress: the input's tone on devices that span the supply (issue 16, item 7): open
Runs: the wake bench at fast_cold (signoff sim of 8904908: stress_power_down 3.612 V against 3.6 V;
at tt with vdd 3.6 V, 3.610 V); CI of 5d3703e (3.6735 V at fast_hot, 3.61 V at fast_cold); the wake
bench at fast_hot on 88e447c (signoff sim: 3.6735 V), and scratch copies of that run cut to its 22
ns of power-down (the extracted core, the package; fast_hot and fast_cold).
Cause: the wake bench drives RFIN at -10 dBm from the start, in power-down too. Two mechanisms: (a)
at fast_hot the driver NMOS is off with its drain LB pulled to 3.58 V (the diode-connected PMOS
against the NMOS's leakage), while its gate carries the tone, 0.09 V about VSS: gate-drain 3.67 V
(3.87 V at 0 dBm). (b) The input's current returns to the board through VSS's two wires (0.5 nH, 7.7
ohm at 2.44 GHz), so the die's VSS moves +-12 mV at the carrier; the die's VDD follows it through
the VDD-VSS bank, whose wire carries the difference: VDD - VSS reaches 3.604 V (fast_hot) to 3.609 V
(fast_cold), VDD - VSSPA 3.61 V. Every device across the rail sees it: the gate clamps (CLAMP at
VDD, sources at VSSPA), the CLAMP inverter. The rail's average is the board's 3.6 V (no DC current
flows in power-down), so any ripple takes its peak past a limit equal to the highest supply.
Attempts, each recorded (scratch power-down runs, greatest device voltage at fast_cold / fast_hot,
-10 dBm; the unchanged core 3.611 / 3.673 V): (1) the VDD-VSS bank doubled: 3.610 / 3.672 V; (2) the
driver's gate shorted to VSS in power-down by a 20u/0.6u NMOS driven by CLAMP: the tone at the gate
falls (gate-drain 3.657 V at fast_hot), but the input's current now returns through VSS at once and
the rail's ripple grows (3.619 V at fast_cold); (3) the clamps' sources on VSS, the ground VDD
follows: their gate-source is then the rail, 3.605 / 3.669 V; all three together 3.609 / 3.652 V
(3.627 / 3.805 V at 0 dBm; with the clamps moved, their probes read against VSS). No arrangement of
the cells alone keeps a device that spans the rail under the rail's own peak; a cut would need the
driver's supply switched off in power-down (its drain then falls) and the input's current kept off
the supplies' ground, both a redraw of the driver and of the package's pins.
Fix: open. The row stress_power_down stands in signoff/pending with CI's figure.

## 44. oP1dB at slow_hot under the plan's budget on the rated-length core (issue 16): open
Runs: `make iref` of 8904908 (the pa bench at slow_hot with 45 and 55 uA); the drawn power stage's own
row (ps_cell bench, signoff run of perwake_ps while drawing).
Figures: oP1dB at slow_hot 7.32 dBm with 45 uA and 7.06 dBm with 55 uA, against the plan's 7.5 dBm
(design review W4) and 9.60 dBm on the 0.45 um core (CI 3169d70); the specification's 6 dBm is met.
In the 45 uA run's levels (pa_levels.csv) the gates' swing grows in proportion to the input up to
0 dBm, while the gain from gate to RFOUT falls steadily from the first level (2.77 V/V at -20 dBm,
2.25 V/V at 0 dBm): the power stage compresses, not the driver. The stage's small-signal gain from
gate to RFOUT at slow_hot fell with the re-fit (ps_cell 4.44 dB in CI 3169d70, 3.24 dB now, the
primary tuning cap 5.5u; note 38), so the gates swing further for the same output. The scratch
runs of note 33 had already read 7.64 to 7.81 dBm at slow_hot with the cascode gates following, at
each of the gate levels tried (VDD - 0.3 V to VDD): the swing's sharing costs the stage headroom at
3.0 V. Neither reading is isolated by a controlled run.
Fix: open. In signoff/pending with CI's nominal figure.

## 45. The model lost its compression rows at fast_cold: the power-stage fixture's top level (issue 16)
Run: CI of 5d3703e (the model bench at fast_cold printed the gains only: "level 0.000 dBm drives the
gates beyond the power-stage fixture's levels"); reproduced by `signoff sim` of the model bench at
fast_cold on the same tree.
Cause: the power-stage fixture's top EMF, 2.8 V, gave 1.23 V of differential gate amplitude at
fast_cold (the gates load the sources through the driver's output resistance), while the chain
reaches 1.29 V at the pa plan's top level, 0 dBm. The model reads its compression at the pa bench's
own levels, every one of which must lie inside the fixture's levels, so it gave no figure (never an
extrapolation), and the rows model_agree and model_op1db failed as not measured.
Fix: the fixture's top step at 3.6 V of EMF (benches/model_plan.inc). The model bench at the five
corners (signoff sim on the fixed tree): op1db_err_db 0.08 (fast_cold) to 0.32 dB (slow_cold), the
model's oP1dB 7.54 (slow_hot) to 9.72 dBm.

## 46. The wake stress sweep ran the typical corner alone (issue 16, item 7)
Runs: `make wakestress` and `signoff sim sweeps/perwake_wakestress.toml wake --samples 0` of 4962a51.
Cause: the sweep's two rows hold mismatch samples and named no corners, and signoff sim runs such a
row at the typical corner only (the sign-off's sample rows list their corners); with --samples 0
it leaves sample rows out altogether, so that run gave five wake runs at the bench's defaults
(-10 dBm, no re-wake) and judged no row.
Fix: both rows list the five corners (sweeps/perwake_wakestress.toml); the first run's typical
corner and a run of the other four make the record (Perwake wake stress sweep).

## 47. The gate clamps over 3.6 V at the OUT_EN edge at 0 dBm (issue 16, item 7): open
Runs: the wake stress sweep (Perwake wake stress sweep; the typical corner's samples from `make
wakestress` of 4962a51, the other corners' from signoff sim on 094b9eb).
Cause: in ON the driver already drives the power-stage gates through the DC blocks while CLAMP still
holds them; when OUT_EN releases the clamps, CLAMP is at VDD and the gate it held swings below
VSSPA: the clamp's gate-drain reaches 3.618 V at tt (501 ns into the run, the re-wake's OUT_EN) and
3.889 V at fast_hot, at 0 dBm. The cascodes' drain-source at full drive is the worse at fast_cold
and slow_cold (note 34).
Fix: open. Candidates: CLAMP's high level taken from a lower rail than VDD, or the driver's
output held until the clamps release; neither run. Under the row stress_edges in signoff/pending.

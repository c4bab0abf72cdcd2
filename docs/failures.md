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

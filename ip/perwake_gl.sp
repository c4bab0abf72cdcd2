* perwake_gl: the whole Perwake macro with its sequencer at transistor level, for the
* power-down bench (design review R9): the sequencer's clock and leakage current count there.
*
* Ports: as perwake (ip/perwake.sp): RFIN, RFOUT, VDD and VDDPA (3.0-3.6 V), VDDL (1.08-1.32 V),
* VSS, VSSPA, RFGND, IREF, CLK (VDDL level), EN (VDDL level; 0 = power-down), READY (VDDL level).
*
* Content: the analog top perwake_rf (ip/perwake_rf.sp) and perwake_seq_cells, the sequencer
* rtl/perwake_seq.sv synthesised to the kit's standard cells (yosys, typical Liberty) and written
* as SPICE by scripts/seq_cells.py; `make seq` builds it as build/seq/perwake_seq_cells.sp
* (ports clk en fc_en bias_en out_en ready VDDL VSS; every cell's VDD on VDDL). CLK enters the
* sg13g2_lgcp_1 clock gate and EN its GATE and the reset synchroniser's RESET_B pins directly,
* at VDDL level, as in silicon. The outputs are sg13g2_dfrbpq_1 Q pins; the same sg13g2_buf_1
* cells as in perwake drive FC_EN, BIAS_EN, OUT_EN and READY. Decks supply perwake_rf, the kit's
* sg13g2_stdcell.spice and cornerMOSlv (this file includes neither). The sign-off tool replaces
* $ROOT by the project root.
.include $ROOT/build/seq/perwake_seq_cells.sp

.subckt perwake_gl RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF CLK EN READY
Xrf RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF FC_EN BIAS_EN OUT_EN perwake_rf
Xseq CLK EN fc_q bias_q out_q ready_q VDDL VSS perwake_seq_cells

* Kit output buffers on VDDL (pins X A VDD VSS), as in perwake.
Xb_fc    FC_EN   fc_q    VDDL VSS sg13g2_buf_1
Xb_bias  BIAS_EN bias_q  VDDL VSS sg13g2_buf_1
Xb_out   OUT_EN  out_q   VDDL VSS sg13g2_buf_1
Xb_ready READY   ready_q VDDL VSS sg13g2_buf_1
.ends perwake_gl

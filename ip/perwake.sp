* perwake: the whole Perwake macro, a 2.44 GHz transmit driver with its wake-up sequencer.
*
* Ports: RFIN (50 ohm in), RFOUT (50 ohm out), VDD (3.0-3.6 V), VDDPA (the power stage's supply,
* the same 3.0-3.6 V from the board on a pin pair of its own), VDDL (1.08-1.32 V, the sequencer's
* supply), VSS (die ground), VSSPA (the power stage's return), RFGND (the secondary's cold end),
* IREF (50 uA sunk from the bench), CLK (50 MHz, VDDL level), EN (VDDL level; 0 = power-down),
* READY (VDDL level).
*
* Content: the analog top perwake_rf (ip/perwake_rf.sp) and the sequencer rtl/perwake_seq.sv
* in an XSPICE d_cosim instance running Icarus (ivlng), compiled by `make seq` to
* build/seq/perwake_seq.vvp. The sign-off tool replaces $ROOT by the project root; decks that
* include this file supply perwake_rf, the kit's sg13g2_stdcell.spice and cornerMOSlv
* (this file includes neither), and define .param vddl (the VDDL value).
*
* Bridges:
* - adc_bridge on CLK and EN: one threshold at vddl/2 (in_low = in_high), so the digital side
*   never sees X between 0 and 1; an X on the clock would be a second posedge in Verilog
*   (0->x->1) and clock the sequencer twice. Delays 10 ps, set explicitly (XSPICE default 1 ns).
* - d_cosim: ONE input vector [clk en] and ONE output vector [fc_en bias_en out_en ready], in the
*   RTL's port order. Output delay 350 ps: with it the buffered outputs switch within 35 ps of
*   those of ip/perwake_gl.sp (kit cells at transistor level: gated clock, sg13g2_dfrbpq_1) on
*   clock edges, and the clear on EN low comes 120 ps earlier (scratch runs at typical,
*   VDDL 1.2 V, with a stub analog top). make seq compiles the RTL with PERWAKE_COSIM, which
*   gives the flops their reset values at t = 0: the Icarus shim sets the inputs to 0 before
*   any Verilog process waits on them, so EN's first falling edge would be lost.
* - dac_bridge: 0 / vddl, 100 ps edges (t_rise = t_fall, set explicitly).
* Each bridge output is an ideal level referred to node 0, as XSPICE bridges are; VSS is node 0
* in the project's benches. Kit sg13g2_buf_1 cells on VDDL then drive FC_EN, BIAS_EN, OUT_EN
* into the level shifters and READY to its port, so the loads see a real kit cell's edges and
* output resistance rather than the bridge's ideal source.
.subckt perwake RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF CLK EN READY
Xrf RFIN RFOUT VDD VDDPA VDDL VSS VSSPA RFGND IREF FC_EN BIAS_EN OUT_EN perwake_rf

Ain [CLK EN] [d_clk d_en] perwake_seq_adc
.model perwake_seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p

Aseq [d_clk d_en] [d_fc d_bias d_out d_ready] perwake_seq_cosim
.model perwake_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/perwake_seq.vvp"]
+ delay=350p

Aout [d_fc d_bias d_out d_ready] [fc_a bias_a out_a ready_a] perwake_seq_dac
.model perwake_seq_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=100p t_fall=100p

* Kit output buffers on VDDL (pins X A VDD VSS).
Xb_fc    FC_EN   fc_a    VDDL VSS sg13g2_buf_1
Xb_bias  BIAS_EN bias_a  VDDL VSS sg13g2_buf_1
Xb_out   OUT_EN  out_a   VDDL VSS sg13g2_buf_1
Xb_ready READY   ready_a VDDL VSS sg13g2_buf_1
.ends perwake

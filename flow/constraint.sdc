# Constraints of the wake-up sequencer (rtl/perwake_seq.sv) for the kit's stock OpenROAD flow
# (flow/config.mk) and for the corner timing of flow/sta.tcl. Units: ns, pF (the kit's Liberty).
current_design perwake_seq

# CLK: 50 MHz. CLK and EN come at VDDL level with 100 ps edges, as the benches' sources give them
# (benches/wake.sp).
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports clk]
set_input_transition 0.1 [all_inputs]

# 5% on-chip variation: late paths 5% slower, early paths 5% faster. flow/sta.tcl applies the same
# derate when it judges each corner alone; here it makes the flow's own repair see it too.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN is asynchronous to CLK by the specification, so no path from it has a timing that a constraint
# could promise. Each of its endpoints is made safe by the circuit, not by timing:
# - the clock gate's latch (sg13g2_lgcp_1 GATE) is transparent only while CLK is low, so an EN edge
#   at any time cannot shorten a GCLK pulse that has already started;
# - EN low clears the synchroniser's two flops asynchronously (assertion needs no timing), and the
#   release of that clear is what the two flops resynchronise: the first flop's D is a constant 1
#   and the second resamples it a clock later.
# Only the synchroniser's output (rst_n) clears the state flops, and its release stays timed, as
# the recovery and removal checks of an ordinary path clocked by CLK.
set_false_path -from [get_ports en]

# Outputs: FC_EN, BIAS_EN and OUT_EN each drive one VDDL-to-VDD level shifter in the macro
# (ip/perwake_lvlshift.sp), READY the macro's port buffer. No register captures them: each must
# settle within the period after the edge that launched it (output delay 0, setup only; hold has
# nothing to protect). Load: the level shifter's IN took 18 fF over a full 1.2 V swing (ngspice, tt,
# VDD 3.3 V, the shifter alone); 25 fF leaves room for its wire.
set_output_delay -max 0.0 -clock CLK [all_outputs]
set_load 0.025 [all_outputs]

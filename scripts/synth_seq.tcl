# Synthesis of the wake-up sequencer (rtl/perwake_seq.sv, default parameters) to the kit's
# standard cells, for the power-down bench's transistor-level netlist.
# Run from the project root: yosys -c scripts/synth_seq.tcl
# Writes build/seq/perwake_seq_syn.v, or the path in the environment variable PERWAKE_SEQ_SYN_V when set
# (benches/logic.sh's reset test writes its netlist into its own run folder).
yosys -import

set out build/seq/perwake_seq_syn.v
if {[info exists ::env(PERWAKE_SEQ_SYN_V)]} { set out $::env(PERWAKE_SEQ_SYN_V) }

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The kit's cells as black boxes, so that the sg13g2_lgcp_1 instance in the RTL is kept as is.
read_liberty -lib $lib
read_slang --top perwake_seq rtl/perwake_seq.sv

# Flat netlist; the state code is the output word (fsm_encoding none), so no re-encoding.
synth -top perwake_seq -flatten
# Flops with asynchronous reset map to the kit's sg13g2_dfrbp cells.
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# Constants from the kit's tie cells, never from a wire to a rail.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format __
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out

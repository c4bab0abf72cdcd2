#!/usr/bin/env bash
# Perwake logic bench (signoff bench "logic", rows logic_bench and logic_reset): the sequencer's
# self-checking bench and its reset test, in Icarus.
#   bash benches/logic.sh          from the project's root, with SIGNOFF_DIR set (signoff sets it)
# 1. benches/perwake_seq_tb.sv: rtl/perwake_seq.sv against its reference model benches/perwake_seq_ref.sv,
#    with the kit's sg13g2_lgcp_1 model; prints "failures = N" and "checks = M".
# 2. benches/perwake_seq_reset_tb.sv: the RTL found in the tree at run time, synthesised by
#    scripts/synth_seq.tcl into $SIGNOFF_DIR, simulated with the kit's cell models; prints
#    "reset_unknowns = N".
# Everything it writes goes to $SIGNOFF_DIR. It exits non-zero when a tool or file is missing, a compile,
# synthesis or simulation fails, or a figure line is missing; it prints only figures it read from a
# simulation that ran to its end.
set -euo pipefail

die() { echo "logic.sh: $*" >&2; exit 1; }

[ -n "${SIGNOFF_DIR:-}" ] || die "SIGNOFF_DIR is not set"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
for t in iverilog vvp yosys awk; do command -v "$t" >/dev/null || die "$t not found"; done
STDCELL_V=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
UDP_V=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
for f in "$STDCELL_V" "$UDP_V" rtl/perwake_seq.sv scripts/synth_seq.tcl benches/perwake_seq_tb.sv \
         benches/perwake_seq_ref.sv benches/perwake_seq_reset_tb.sv; do
    [ -f "$f" ] || die "missing $f"
done
D=$SIGNOFF_DIR
mkdir -p "$D"

# figure LOG NAME: the value on the single line "NAME = integer" of LOG; fails if there is not exactly one.
figure() {
    local n
    n=$(grep -c -E "^$2 = [0-9]+\$" "$1" || true)
    [ "$n" = 1 ] || die "$2: $n lines \"$2 = integer\" in $1, expected one"
    sed -n -E "s/^$2 = ([0-9]+)\$/\\1/p" "$1"
}

# --- 1. self-checking bench on the RTL ---
# The kit's sg13g2_lgcp_1 alone (as the Makefile reads it): the whole file makes the parser print notices.
awk '/^`timescale/ {ts = $0} /^module sg13g2_lgcp_1 / {p = 1; print ts} p {print} p && /^endmodule/ {exit}' \
    "$STDCELL_V" > "$D/sg13g2_lgcp_1.v"
grep -q '^module sg13g2_lgcp_1 ' "$D/sg13g2_lgcp_1.v" && grep -q '^endmodule' "$D/sg13g2_lgcp_1.v" \
    || die "sg13g2_lgcp_1 not found in $STDCELL_V"

rm -f "$D/seq_tb.vvp" "$D/seq_tb.log"
iverilog -g2012 -Wall -s perwake_seq_tb -o "$D/seq_tb.vvp" \
    benches/perwake_seq_tb.sv benches/perwake_seq_ref.sv rtl/perwake_seq.sv "$D/sg13g2_lgcp_1.v" \
    -l "$UDP_V" > "$D/seq_tb_compile.log" 2>&1 \
    || { cat "$D/seq_tb_compile.log" >&2; die "iverilog failed on the bench"; }
vvp -n "$D/seq_tb.vvp" > "$D/seq_tb.log" 2>&1 || { tail -20 "$D/seq_tb.log" >&2; die "vvp failed on the bench"; }
failures=$(figure "$D/seq_tb.log" failures)
checks=$(figure "$D/seq_tb.log" checks)
[ "$checks" -gt 0 ] || die "the bench made no checks"
# Its FAIL lines and the harness summaries; the figures are printed below, once.
grep -v -E '^(failures|checks) = |\$finish called' "$D/seq_tb.log" || true
echo "failures = $failures"
echo "checks = $checks"

# --- 2. reset test on the synthesised netlist ---
rm -f "$D/perwake_seq_syn.v" "$D/reset_tb.vvp" "$D/reset_tb.log"
PERWAKE_SEQ_SYN_V="$D/perwake_seq_syn.v" yosys -q -l "$D/synth_seq.log" -c scripts/synth_seq.tcl \
    > "$D/synth_seq.out" 2>&1 || { tail -20 "$D/synth_seq.log" >&2; die "yosys failed"; }
[ -s "$D/perwake_seq_syn.v" ] || die "yosys wrote no netlist"
# The whole cell library: the parser's notices on other cells (specify paths it can't model) are kept
# in the compile log; an error stops here.
iverilog -g2012 -s perwake_seq_reset_tb -o "$D/reset_tb.vvp" \
    benches/perwake_seq_reset_tb.sv "$D/perwake_seq_syn.v" "$STDCELL_V" "$UDP_V" \
    > "$D/reset_tb_compile.log" 2>&1 \
    || { grep -v 'sorry: ifnone' "$D/reset_tb_compile.log" >&2; die "iverilog failed on the netlist"; }
vvp -n "$D/reset_tb.vvp" > "$D/reset_tb.log" 2>&1 || { tail -20 "$D/reset_tb.log" >&2; die "vvp failed on the netlist"; }
reset_unknowns=$(figure "$D/reset_tb.log" reset_unknowns)
grep -v -E '^reset_unknowns = |\$finish called' "$D/reset_tb.log" || true
echo "reset_unknowns = $reset_unknowns"

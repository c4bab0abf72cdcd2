#!/usr/bin/env bash
# The wake-up sequencer (rtl/perwake_seq.sv) through the kit's stock OpenROAD flow ($FLOW_HOME,
# platform ihp-sg13g2, flow/config.mk): synthesis, floorplan, placement, clock tree, routing and
# finishing with metal fill over the die; then the kit's Activ and GatPoly fill (flow/fill_feol.py)
# on the final GDS, the kit's KLayout DRC deck on the filled GDS, and flow/sta.tcl at the slow and
# the fast corner. Run from the project root with SIGNOFF_DIR set (signoff's bench "flow");
# everything it writes goes under $SIGNOFF_DIR/orfs (the filled GDS: orfs/perwake_seq_filled.gds).
# Prints:
#   violations = route_drc_violations (the detailed router's markers at its end)
#              + antenna_violations (nets that OpenROAD's check_antennas finds after routing)
#              + klayout_drc_violations (markers of the kit's deck, run_drc.py on one thread: main
#                and extra rules, its antenna rules and its density rules; the density deck's own
#                share is printed too, as klayout_density_violations, with each layer's global
#                density that its log gives, density_<layer>_pct).
#     No density rule is left out of the count, but the deck's local ones (AFil.g2, AFil.g3,
#     M1Fil.h to M5Fil.h, M1Fil.k to M5Fil.k: coverage in any 800 x 800 um window, stepped by
#     400 um) can't mark this 88.32 x 94.5 um block: the deck keeps only windows that lie inside
#     the layout's extent (unfilled, Metal2 at 1.91% gave no M2Fil.h marker). They stand or fall
#     with the chip around the block. Over the block's own area, the global rules that it does
#     judge (AFil.g/g1 35 to 55%, Mn.j/k 35 to 60%) lie inside those windows' limits (25 to 65% and
#     25 to 75%).
#   setup_slack_ns, hold_slack_ns: the worst of the two corners; each corner's own slack, and its
#   count of max slew, capacitance and fanout violations, too. The extracted parasitics
#   (6_final.spef, OpenRCX) leave the floating fill out.
# Any failed step, or a figure missing from its report, ends it with a non-zero exit.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?flow/run.sh writes only under SIGNOFF_DIR; set it}"
: "${FLOW_HOME:?FLOW_HOME (the stock OpenROAD flow) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
# OpenROAD's image writer and KLayout keep state in these: keep it in the run's folder.
export XDG_RUNTIME_DIR=$work/runtime HOME=$work

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# 1. The stock flow, 2 threads.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed ($work/flow.log)"; }
res=$work/results/ihp-sg13g2/perwake_seq/base
logs=$work/logs/ihp-sg13g2/perwake_seq/base
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$res/$f" ] || fail "the flow left no $res/$f"
done

# 2. Routing: the detailed router's last count, and check_antennas after it (both in its log).
drt=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') ||
  fail "no violation count in $logs/5_2_route.log"
ant=$(grep -o 'ANT-0002\] Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]* net' | grep -o '[0-9]*') ||
  fail "no antenna count in $logs/5_2_route.log"

# 3. The kit's Activ and GatPoly fill on the final GDS (the flow fills only the metals).
filled=$work/perwake_seq_filled.gds
(cd "$work" && klayout -zz -r "$root/flow/fill_feol.py" -rd out_gds="$filled" "$res/6_final.gds") \
  > "$work/fill_feol.log" 2>&1 || { tail -n 20 "$work/fill_feol.log" >&2; fail "the Activ and GatPoly fill failed ($work/fill_feol.log)"; }
[ -s "$filled" ] || fail "the Activ and GatPoly fill wrote no $filled"

# 4. The kit's KLayout deck on the filled GDS, density rules included, one thread (run_drc.py's
# --density_thr sets the thread count of every deck it runs; its default is all the machine's cores).
drcdir=$work/klayout_drc
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$filled" \
  --run_dir="$drcdir" --mp=1 --density_thr=1 --antenna > "$work/klayout_drc.log" 2>&1 || true
grep -q 'Total DRC Run time' "$work/klayout_drc.log" || fail "the KLayout deck did not finish ($work/klayout_drc.log)"
shopt -s nullglob
dlogs=("$drcdir"/*_density.log)
[ ${#dlogs[@]} -eq 1 ] && grep -q 'DRC run for density table completed' "${dlogs[0]}" ||
  fail "the KLayout deck's density rules did not run ($drcdir)"
dbs=("$drcdir"/*.lyrdb)
[ ${#dbs[@]} -eq 1 ] || fail "expected one KLayout report in $drcdir, found ${#dbs[@]}"
# Markers by rule; the density deck's rules are the categories that its log names ("Executing rule").
counts=$(python3 - "${dbs[0]}" "${dlogs[0]}" <<'PY'
import re, sys, xml.etree.ElementTree as ET
items = ET.parse(sys.argv[1]).getroot().find("items")
cats = [i.findtext("category", "").strip("'") for i in (items if items is not None else [])]
log = open(sys.argv[2]).read()
dens = set(re.findall(r"Executing rule (\S+)", log))
pct = re.findall(r": (\w+) +Density % = +([0-9.]+)%", log)
if not dens or len(pct) < 9:
    sys.exit("no density rules or densities in " + sys.argv[2])
print(len(cats), sum(c in dens for c in cats))
for layer, v in pct:
    print(f"density_{layer.lower()}_pct = {v}")
PY
) || fail "could not read ${dbs[0]} and ${dlogs[0]}"
read -r klay kdens <<< "$(head -n 1 <<< "$counts")"

# 5. Timing, each corner alone.
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) l=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) l=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$l STA_ODB=$res/6_final.odb STA_SPEF=$res/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    STA_CORNER=$corner openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
    { tail -n 20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed ($work/sta_$corner.log)"; }
done
fig() { grep -o "^$1 = [-0-9.]*\$" "$work/sta_$2.log" | tail -n 1 | sed 's/.* = //'; }
declare -A f
for corner in slow fast; do
  for k in setup hold; do
    v=$(fig "${k}_slack_${corner}_ns" "$corner")
    [ -n "$v" ] || fail "no ${k}_slack_${corner}_ns in $work/sta_$corner.log"
    f[${k}_$corner]=$v
  done
  v=$(fig "drv_$corner" "$corner")
  [ -n "$v" ] || fail "no drv_$corner in $work/sta_$corner.log"
  f[drv_$corner]=$v
done

echo "route_drc_violations = $drt"
echo "antenna_violations = $ant"
echo "klayout_drc_violations = $klay"
echo "klayout_density_violations = $kdens"
tail -n +2 <<< "$counts"
echo "violations = $((drt + ant + klay))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${f[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${f[hold_$corner]}"
  echo "max_slew_cap_fanout_violations_${corner} = ${f[drv_$corner]}"
done
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "${f[setup_slow]}" "${f[setup_fast]}")"
echo "hold_slack_ns = $(min "${f[hold_slow]}" "${f[hold_fast]}")"

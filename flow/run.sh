#!/usr/bin/env bash
# The wake-up sequencer (rtl/perwake_seq.sv) through the kit's stock OpenROAD flow ($FLOW_HOME,
# platform ihp-sg13g2, flow/config.mk): synthesis, floorplan, placement, clock tree, routing and
# finishing; then the kit's KLayout DRC deck on the final GDS, and flow/sta.tcl at the slow and the
# fast corner. Run from the project root with SIGNOFF_DIR set (signoff's bench "flow"); everything
# it writes goes under $SIGNOFF_DIR/orfs. Prints:
#   violations = route_drc_violations (the detailed router's markers at its end)
#              + antenna_violations (nets that OpenROAD's check_antennas finds after routing)
#              + klayout_drc_violations (markers of the kit's deck, run_drc.py: main and extra rules
#                and its antenna rules). Its density rules are left out: they judge a filled chip,
#                and on this unfilled block they gave only the nine minimum-density markers
#                (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g).
#   setup_slack_ns, hold_slack_ns: the worst of the two corners; each corner's own slack, and its
#   count of max slew, capacitance and fanout violations, too.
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

# 3. The kit's KLayout deck on the final GDS, one thread.
drcdir=$work/klayout_drc
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$res/6_final.gds" \
  --run_dir="$drcdir" --mp=1 --no_density --antenna > "$work/klayout_drc.log" 2>&1 || true
grep -q 'Total DRC Run time' "$work/klayout_drc.log" || fail "the KLayout deck did not finish ($work/klayout_drc.log)"
shopt -s nullglob
dbs=("$drcdir"/*.lyrdb)
[ ${#dbs[@]} -eq 1 ] || fail "expected one KLayout report in $drcdir, found ${#dbs[@]}"
klay=$( { grep -o '<item>' "${dbs[0]}" || true; } | wc -l)

# 4. Timing, each corner alone.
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
echo "violations = $((drt + ant + klay))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${f[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${f[hold_$corner]}"
  echo "max_slew_cap_fanout_violations_${corner} = ${f[drv_$corner]}"
done
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "${f[setup_slow]}" "${f[setup_fast]}")"
echo "hold_slack_ns = $(min "${f[hold_slow]}" "${f[hold_fast]}")"

#!/usr/bin/env bash
# nyq_seq through the stock OpenROAD flow (sky130hd), then judged corner by corner; prints name = value
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow at $flow_home"
for cmd in make openroad yosys python3; do
  command -v "$cmd" >/dev/null || fail "$cmd not found"
done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Yosys's mapping (make seq), the netlist the SPICE decks simulate: the kept cells are checked against it
yosys_v=build/nyq_seq.v
[ -f "$yosys_v" ] && [ "$yosys_v" -nt rtl/nyq_seq.sv ] || fail "$yosys_v is missing or older than the RTL (scripts/seq_netlist.sh writes it)"

# The flow's netlist is for the block's layout and timing only; the decks keep Yosys's mapping.
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NYQ_ROOT="$root" finish \
  > "$work/flow.log" 2>&1 || fail "the flow failed ($work/flow.log)"
res=$work/orfs/results/sky130hd/nyq_seq/base
rep=$work/orfs/reports/sky130hd/nyq_seq/base
log=$work/orfs/logs/sky130hd/nyq_seq/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.v" "$rep/5_route_drc.rpt" "$log/5_2_route.log"; do
  [ -f "$f" ] || fail "the flow wrote no $f"
done

# DRC of the final detailed route, and the antenna check after it (its last lines in the route log)
drc=$(grep -c '^violation type' "$rep/5_route_drc.rpt" || true)
ant_net=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$log/5_2_route.log" | tail -n 1 | grep -Eo '[0-9]+ net' | grep -Eo '[0-9]+') \
  || fail "no antenna check in $log/5_2_route.log"
ant_pin=$(grep -E 'ANT-0001\] Found [0-9]+ pin violations' "$log/5_2_route.log" | tail -n 1 | grep -Eo '[0-9]+ pin' | grep -Eo '[0-9]+') \
  || fail "no antenna check in $log/5_2_route.log"

python3 flow/kept.py "$yosys_v" "$res/6_final.v" || fail "the flow changed the kept cells"

# OpenSTA on the routed block, one corner loaded at a time
for corner in slow fast; do
  [ "$corner" = slow ] && l=$slow_lib || l=$fast_lib
  NYQ_LIB=$l NYQ_ODB=$res/6_final.odb NYQ_SPEF=$res/6_final.spef NYQ_SDC=$root/flow/nyq_seq.sdc NYQ_CORNER=$corner \
    openroad -exit -no_init -threads 1 flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner ($work/sta_$corner.log)"
done
fig() {
  grep -E "^$1 = -?[0-9.]+$" "$work/sta_$2.log" | awk '{print $3}' | grep . || fail "no $1 in $work/sta_$2.log"
}
# one assignment a line: set -e sees only the last substitution of a line
ss=$(fig slack_setup_slow_ns slow)
hs=$(fig slack_hold_slow_ns slow)
sf=$(fig slack_setup_fast_ns fast)
hf=$(fig slack_hold_fast_ns fast)

echo "flow_violations = $((drc + ant_net + ant_pin))"
echo "slack_setup_slow_ns = $ss"
echo "slack_hold_slow_ns = $hs"
echo "slack_setup_fast_ns = $sf"
echo "slack_hold_fast_ns = $hf"
awk -v a="$ss" -v b="$hs" 'BEGIN {printf "worst_slack_slow_ns = %.3f\n", (a < b ? a : b)}'
awk -v a="$sf" -v b="$hf" 'BEGIN {printf "worst_slack_fast_ns = %.3f\n", (a < b ? a : b)}'

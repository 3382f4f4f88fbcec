#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
config=$root/flow/sequencer/config.mk
orfs=$work/orfs
out=$work/timing
design=$orfs/results/ihp-sg13g2/sequencer/base
reports=$orfs/reports/ihp-sg13g2/sequencer/base

# Figures are printed only once every step and report has been read.
# Old results are removed first, because make would take them as up to date after a change of configuration.
rm -rf "$orfs" "$out"
mkdir -p "$orfs" "$out"
export TMPDIR=/tmp

# FLOW
# make lvs fails as installed, so the flow stops at the final database.
make -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$orfs" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { echo "flow failed, see $work/flow.log" >&2; exit 1; }

for file in "$design/6_final.odb" "$design/6_final.gds" "$reports/synth_stat.txt"; do
  [[ -s $file ]] || { echo "missing $file" >&2; exit 1; }
done
[[ -f $reports/5_route_drc.rpt ]] || { echo "missing $reports/5_route_drc.rpt" >&2; exit 1; }

# TIMING, ONE CORNER AT A TIME
declare -A figures
for corner in slow fast; do
  case $corner in
    slow) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQUENCER_CORNER=$corner SEQUENCER_LIB=$lib SEQUENCER_ODB=$design/6_final.odb \
    SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc SEQUENCER_OUT=$out \
    openroad -no_init -exit "$root/flow/sequencer/report.tcl" > "$out/$corner.log" 2>&1 \
    || { echo "timing at $corner failed, see $out/$corner.log" >&2; exit 1; }
  if grep -q '^\[ERROR' "$out/$corner.log"; then
    echo "timing at $corner reported an error, see $out/$corner.log" >&2
    exit 1
  fi
  for name in setup_slack_ns hold_slack_ns electrical_violations timed_endpoints; do
    value=$(sed -n "s/^${name}_$corner = \([-0-9.eE+]*\)$/\1/p" "$out/$corner.log")
    [[ -n $value ]] || { echo "no $name in $out/$corner.log" >&2; exit 1; }
    figures[${name}_$corner]=$value
  done
done

# ROUTING AND DRC
# Each violation in a DRC report opens with a "violation type" line. The route log and its report
# count the same markers, so the larger of the two is taken.
[[ -f $out/final_drc.rpt ]] || { echo "no DRC report of the final database" >&2; exit 1; }
route_drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
final_drc=$(grep -c 'violation type' "$out/final_drc.rpt" || true)
route_log=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$orfs/logs/ihp-sg13g2/sequencer/base/5_2_route.log" | tail -1)
[[ -n $route_log ]] || { echo "no violation count in the detailed route log" >&2; exit 1; }
routed=$(( route_log > route_drc ? route_log : route_drc ))

# CELLS
area=$(sed -n 's/^ *Chip area for module .*: *\([0-9.]*\)$/\1/p' "$reports/synth_stat.txt" | tail -1)
cells=$(sed -n 's/^ *\([0-9]*\) *[0-9.]* cells$/\1/p' "$reports/synth_stat.txt" | tail -1)
[[ -n $area && -n $cells ]] || { echo "no cell count in $reports/synth_stat.txt" >&2; exit 1; }

# FIGURES
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "${figures[setup_slack_ns_slow]}" "${figures[setup_slack_ns_fast]}")"
echo "hold_slack_ns = $(min "${figures[hold_slack_ns_slow]}" "${figures[hold_slack_ns_fast]}")"
echo "route_violations = $((routed + final_drc))"
for corner in slow fast; do
  for name in setup_slack_ns hold_slack_ns electrical_violations timed_endpoints; do
    echo "${name}_$corner = ${figures[${name}_$corner]}"
  done
done
echo "route_drc_violations = $route_drc"
echo "final_drc_violations = $final_drc"
echo "synth_cells = $cells"
echo "synth_area_um2 = $area"

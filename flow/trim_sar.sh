#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/trim_sar/flow
results=$work/results/sky130hd/trim_sar/base
config=$root/flow/trim_sar/config.mk
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FLOW
# A fresh work folder every run, so that make never takes an earlier run's results as up to date.
rm -rf "$work"
mkdir -p "$work"
for target in finish generate_abstract; do
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1 "$target" \
      > "$work/$target.log" 2>&1; then
    tail -n 30 "$work/$target.log" >&2
    echo "trim_sar flow: make $target failed, see $work/$target.log" >&2
    exit 1
  fi
done
for view in 6_final.gds 6_final.v 6_final.odb 6_final.spef trim_sar.lef; do
  [ -s "$results/$view" ] || { echo "trim_sar flow: missing $results/$view" >&2; exit 1; }
done

# FIGURES
for corner in slow fast layout; do
  TRIM_SAR_RESULTS=$results TRIM_SAR_CORNER=$corner TRIM_SAR_SDC=$root/flow/trim_sar/constraint.sdc \
    openroad -no_splash -exit "$root/flow/trim_sar/figures.tcl" > "$work/figures_$corner.log" 2>&1 || {
      cat "$work/figures_$corner.log" >&2
      exit 1
    }
  grep -E '^[a-z0-9_]+ = ' "$work/figures_$corner.log"
done

# ROUTED NETLIST
python3 benches/logic.py --netlist "$results/6_final.v" --label routed

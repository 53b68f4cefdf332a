#!/usr/bin/env bash
# Sequencer flow on ihp-sg13g2
set -euo pipefail

root=$(pwd)
if [[ ! -f $root/rtl/seq.sv || ! -f $root/flow/config.mk ]]; then
  echo "flow: run this from the repository root" >&2
  exit 1
fi
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start from nothing, so no figure comes from an earlier run
rm -rf "$work/orfs" "$work/report"
mkdir -p "$work/orfs" "$work/report"

# Give the tools a home of their own when none is usable
if [[ -z ${HOME:-} || ! -w ${HOME:-/nonexistent} ]]; then
  export HOME=$work/home
  mkdir -p "$HOME"
fi

# Keep to two threads on the shared machine
cores=${NUM_CORES:-2}
if [[ ! $cores =~ ^[12]$ ]]; then
  cores=2
fi

# Run the flow's make on its own jobs. A parallel make above this script passes its jobserver down,
# and the flow's floorplan step then races the rule that writes its SDC.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs"
  SEQ_ROOT="$root" SEQ_REPORT_DIR="$work/report" NUM_CORES="$cores")

# Run each stage
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  log=$work/report/make_$stage.log
  if ! (cd "$work/orfs" && "${orfs[@]}" "$stage") > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: $stage failed, see $log" >&2
    exit 1
  fi
done
echo "flow: routed in $((SECONDS - start)) s" >&2

# Report the routed design
echo "flow: timing and rules of the routed design" >&2
log=$work/report/make_report.log
if ! (cd "$work/orfs" && "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report) > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow: report failed, see $log" >&2
  exit 1
fi

# Stop on any timer warning, because a constraint that names nothing is only a warning to it
if grep '\[WARNING STA-' "$log" >&2; then
  echo "flow: the timer warned about the constraints, see $log" >&2
  exit 1
fi

# Print the figures last
base=ihp-sg13g2/seq/base
python3 "$root/flow/figures.py" --routed "$work/report/routed.rpt" \
  --route-log "$work/orfs/logs/$base/5_2_route.log" --drc "$work/orfs/reports/$base/5_route_drc.rpt"

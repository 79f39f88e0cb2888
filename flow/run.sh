#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$(realpath -m "$SIGNOFF_DIR/flow")
else
  work=$root/build/flow
fi
results=$work/results/sky130hd/dolquietref_seq/base
reports=$work/reports/sky130hd/dolquietref_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# step NAME SECONDS COMMAND..., logged to NAME.log
step() {
  local name=$1 limit=$2
  shift 2
  echo "$name" >&2
  if ! timeout "$limit" "$@" > "$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log" >&2
    echo "$name failed, see $work/$name.log" >&2
    exit 1
  fi
}

rm -rf "$work"
mkdir -p "$work"

# The stock flow's make starts afresh, so that goals, variables and a job server of an enclosing make don't reach it.
step flow 1800 env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=1 finish

# routing violations
step routing 300 env RESULTS_DIR="$results" openroad -no_init -exit -threads 1 "$flow/routing.tcl"

# corners, one for each session
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  step "sta_${corner%%:*}" 300 env RESULTS_DIR="$results" DOLQUIETREF_SDC="$flow/constraint.sdc" \
    CORNER_LIB="$lib/sky130_fd_sc_hd__${corner#*:}.lib" \
    openroad -no_init -exit -threads 1 "$flow/corner.tcl"
done

# figures
timeout 60 python3 "$flow/figures.py" --drc "$reports/5_route_drc.rpt" --routing "$work/routing.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"

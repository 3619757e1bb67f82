#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
work=${FLOW_WORK:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
cd "$work"
results=$work/results/sky130hd/jelra_logic/base

# stock flow to the routed block
export FLOW_HOME
export OMP_WAIT_POLICY=${OMP_WAIT_POLICY:-PASSIVE}
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     FLOW_VARIANT=base NUM_CORES="$(nproc)" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed; see $work/flow.log" >&2
  exit 1
fi

# timing at the slow and fast corners, with the Liberty that config.mk names
setting() { printf 'include %s\nprint:\n\t@echo $(%s)\n' "$root/flow/config.mk" "$1" | make -s -f - print; }
if ! JELRA_SDC="$root/flow/jelra_logic.sdc" RESULTS_DIR="$results" \
     SLOW_LIB="$(setting SLOW_LIB_FILES)" FAST_LIB="$(setting FAST_LIB_FILES)" \
     openroad -exit -no_init -no_splash "$root/flow/sta.tcl" >"$work/timing.rpt" 2>&1; then
  tail -n 30 "$work/timing.rpt" >&2
  echo "flow: timing failed; see $work/timing.rpt" >&2
  exit 1
fi
echo "flow: routed block in $results, timing in $work/timing.rpt"

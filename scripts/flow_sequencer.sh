#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
OUT="$ROOT/build/flow"
RESULTS="$OUT/results/sky130hd/sequencer/base"
export TMPDIR=/tmp
export SEQUENCER_ROOT="$ROOT"
export SEQUENCER_SDC="$ROOT/flow/sequencer.sdc"
export SLOW_LIB_FILES="$LIBERTY/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FAST_LIB_FILES="$LIBERTY/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# STOCK FLOW
rm -rf "$OUT"
mkdir -p "$OUT/timing"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" NUM_CORES=2 finish \
    > "$OUT/flow.log" 2>&1; then
  tail -n 40 "$OUT/flow.log" >&2
  echo "error: the flow failed, see $OUT/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

# TIMING
for corner in slow fast; do
  library="${corner^^}_LIB_FILES"
  if ! FLOW_RESULTS="$RESULTS" FLOW_LIBERTY="${!library}" \
      openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/timing.tcl" > "$OUT/timing/$corner.rpt" 2>&1; then
    tail -n 20 "$OUT/timing/$corner.rpt" >&2
    echo "error: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# FIGURES
"${PYTHON:-/usr/bin/python3}" "$ROOT/scripts/flow_figures.py" \
  --drc "$OUT/reports/sky130hd/sequencer/base/5_route_drc.rpt" \
  --route-log "$OUT/logs/sky130hd/sequencer/base/5_2_route.log" \
  "$OUT/timing/slow.rpt" "$OUT/timing/fast.rpt"

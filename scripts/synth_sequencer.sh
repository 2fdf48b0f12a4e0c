#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS_SPICE="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUILD="$ROOT/build"
export TMPDIR=/tmp

for file in "$LIBERTY" "$CELLS_SPICE" "$ROOT/rtl/sequencer.sv"; do
  [[ -f "$file" ]] || { echo "error: missing $file" >&2; exit 1; }
done
mkdir -p "$BUILD"
WORK="$(mktemp -d)"
trap 'rm -rf "$WORK"' EXIT

# MAPPING
yosys -q -l "$BUILD/sequencer_synth.log" -p "
  read_verilog -sv $ROOT/rtl/sequencer.sv
  synth -top sequencer -flatten
  dfflibmap -liberty $LIBERTY -dont_use sky130_fd_sc_hd__lpflow_*
  abc -liberty $LIBERTY -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
  opt_clean -purge
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  opt_clean -purge
  read_liberty -lib $LIBERTY
  check -assert
  write_json $WORK/mapped.json
"

# OUTPUT BUFFERS
"${PYTHON:-/usr/bin/python3}" "$ROOT/scripts/sequencer_netlist.py" buffer "$WORK/mapped.json" "$WORK/buffered.json"

yosys -q -l "$BUILD/sequencer_write.log" -p "
  read_json $WORK/buffered.json
  hierarchy -check -top sequencer
  check -assert
  tee -o $BUILD/sequencer_stat.txt stat -liberty $LIBERTY
  write_verilog -noattr $BUILD/sequencer.v
  write_json $WORK/final.json
"

# SPICE
"${PYTHON:-/usr/bin/python3}" "$ROOT/scripts/sequencer_netlist.py" spice "$WORK/final.json" "$CELLS_SPICE" "$BUILD/sequencer.sp"
echo "wrote $BUILD/sequencer.v and $BUILD/sequencer.sp"

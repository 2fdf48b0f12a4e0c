#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="$(mktemp -d)"
trap 'rm -rf "$WORK"' EXIT

# A bench that finds failures still exits 0 here with its count printed, so the row judges it.
# Only a bench that cannot build, or prints no count, fails the command.
run_bench() {
  local bench="$1" figure="$2"
  iverilog -g2012 -o "$WORK/$bench.vvp" "$ROOT/rtl/sequencer.sv" "$ROOT/tb/$bench.sv"
  vvp -n "$WORK/$bench.vvp" > "$WORK/$bench.log" || true
  if ! grep -m1 "^$figure = [0-9]*$" "$WORK/$bench.log"; then
    cat "$WORK/$bench.log" >&2
    echo "error: $bench printed no $figure count" >&2
    return 1
  fi
}

# SELF-CHECKING BENCH
run_bench sequencer_tb failures

# RESET TEST
run_bench sequencer_reset_tb unknowns

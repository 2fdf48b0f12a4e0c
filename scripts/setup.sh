#!/usr/bin/env bash
set -euo pipefail

# DEBIAN PACKAGES
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make python3 python3-pytest python3-matplotlib >/dev/null

# TOOLS THAT COME WITH THE MACHINE
for tool in ngspice yosys iverilog magic netgen klayout openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "missing tool: $tool" >&2
        exit 1
    fi
done
if [[ ! -d "${PDK_ROOT:-}/sky130A" ]]; then
    echo "missing PDK: \$PDK_ROOT/sky130A" >&2
    exit 1
fi
if [[ ! -f "${FLOW_HOME:-}/Makefile" ]]; then
    echo "missing OpenROAD-flow-scripts: \$FLOW_HOME" >&2
    exit 1
fi

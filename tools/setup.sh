#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch rsync time python3 python3-venv >/dev/null

# gdstk and the plotting packages come from the Python registry, and a system
# python3 refuses pip installs, so every Python tool runs from this environment
[ -x .venv/bin/python ] || python3 -m venv .venv
.venv/bin/python -m pip install -q --disable-pip-version-check pytest numpy gdstk matplotlib

missing=0
for tool in signoff ngspice openvaf iverilog vvp verilator yosys openroad sta magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "missing SKY130 under PDK_ROOT" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "missing OpenROAD-flow-scripts under FLOW_HOME" >&2; missing=1; }
exit $missing

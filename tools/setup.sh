#!/usr/bin/env bash
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch rsync >/dev/null
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest numpy

missing=0
for tool in signoff ngspice iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "missing SKY130 under PDK_ROOT" >&2; missing=1; }
exit $missing

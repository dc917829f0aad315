#!/usr/bin/env bash
# Install what the scripts and tests import
set -euo pipefail

echo "setup: checking the tools"
for tool in ngspice signoff iverilog vvp yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: the SKY130 kit is not under PDK_ROOT" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: the OpenROAD flow scripts are not under FLOW_HOME" >&2; exit 1; }

echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

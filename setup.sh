#!/usr/bin/env bash
# Rose Band: installs what the project uses on a fresh machine of its kind (Debian, as root), and
# checks that the machine's own tools are there: ngspice, signoff, tclsh, magic, Icarus, OpenROAD's flow and
# the sky130A kit.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make tcl tcllib gnuplot-nox >/dev/null
: "${PDK_ROOT:=/opt/pdk}"
for tool in ngspice signoff tclsh make magic iverilog vvp yosys openroad gnuplot; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: no sky130A kit under $PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
echo "setup: ready"

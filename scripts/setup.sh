#!/usr/bin/env bash
# system packages and the Python environment that the flow uses
set -euo pipefail

# cocotb loads the shared runtime of the Python that the environment is made from
runtime="libpython$(/usr/bin/python3 -c 'import sys; print("%d.%d" % sys.version_info[:2])')"
packages=(make python3-venv python3-pip patch "$runtime")
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ "${#missing[@]}" -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing packages ${missing[*]}, and not root to install them" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice iverilog vvp yosys openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ] ||
    { echo "setup: the ihp-sg13g2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

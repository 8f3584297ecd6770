#!/usr/bin/env bash
# Machine set-up
set -euo pipefail

# Install the Debian packages that the build uses
packages=(make tcl8.6 tcllib patch)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# Check the tools that come with the machine image
for tool in magic netgen klayout ngspice signoff sta openroad yosys iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
python="${PYTHON_EXE:-python3}"
"$python" -c 'import klayout.db' 2>/dev/null || { echo "setup: $python has no klayout module"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2"
    exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with the ihp-sg13g2 platform"
    exit 1
fi
echo "setup: tools and packages present"

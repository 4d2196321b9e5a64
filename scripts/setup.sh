#!/usr/bin/env bash
# Install the packages that the project uses
set -euo pipefail

echo "installing packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq tcl tcllib make patch python3 gnuplot-nox librsvg2-bin pngquant fonts-dejavu-core >/dev/null

# Check the tools that do not come from packages
for tool in ngspice xschem signoff iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || { echo "missing tool: klayout module of $PYTHON_EXE"; exit 1; }
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
test -d "$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: $PDK_ROOT/ihp-sg13g2"; exit 1; }
echo "tools found"

#!/usr/bin/env bash
# Install the packages that the project uses
set -euo pipefail

echo "installing packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq tcl make patch python3 >/dev/null

# Check the tools that do not come from packages
for tool in ngspice xschem signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
test -d "$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: $PDK_ROOT/ihp-sg13g2"; exit 1; }
echo "tools found"

#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

# system packages
if command -v apt-get > /dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make > /dev/null
fi

# the EDA tools come with the machine, and none can be installed from here
for tool in ngspice iverilog vvp yosys openroad signoff; do
    command -v "$tool" > /dev/null || { echo "install.sh: $tool is missing" >&2; exit 1; }
done
[[ -f /usr/local/lib/ngspice/ivlng.so ]] || { echo "install.sh: ngspice has no ivlng.so" >&2; exit 1; }

# Python packages in a project venv
python3 -m venv build/venv
build/venv/bin/python -m pip install -q --no-cache-dir -r requirements.txt

#!/usr/bin/env bash
# Installs what the project uses: Debian packages, then a Python environment.
set -euo pipefail
venv=${1:-build/venv}
base=${2:-python3}

missing=()
for tool in make patch g++; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if ! "$base" -c 'import venv, ensurepip' >/dev/null 2>&1; then
    missing+=(python3-venv)
    base=/usr/bin/python3
fi
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice signoff verilator iverilog; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; this machine lacks a tool the project needs" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice" ]; then
    echo "setup: the ASAP7 models are not under ${PDK_ROOT:-/opt/pdk}/asap7" >&2
    exit 1
fi

"$base" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet --no-cache-dir pip==26.3.1
"$venv/bin/python" -m pip install --quiet --no-cache-dir -r requirements.txt

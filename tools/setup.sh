#!/usr/bin/env bash
# Tools and packages that the build and the tests use
set -euo pipefail

missing=()
for tool in ngspice iverilog vvp signoff magic openroad yosys; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: not on PATH: ${missing[*]}" >&2
    exit 1
fi

# the controller's flow runs the stock OpenROAD flow scripts
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

if ! python3 -c "import numpy, pytest" 2>/dev/null; then
    python3 -m pip install --quiet --disable-pip-version-check numpy pytest
fi

if ! python3 -c "import gdstk, matplotlib" 2>/dev/null; then
    python3 -m pip install --quiet --disable-pip-version-check gdstk matplotlib
fi

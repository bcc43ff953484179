#!/usr/bin/env bash
# Tools and packages that the build and the tests use
set -euo pipefail

missing=()
for tool in ngspice iverilog signoff magic; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: not on PATH: ${missing[*]}" >&2
    exit 1
fi

if ! python3 -c "import numpy, pytest" 2>/dev/null; then
    python3 -m pip install --quiet --disable-pip-version-check numpy pytest
fi

if ! python3 -c "import gdstk, matplotlib" 2>/dev/null; then
    python3 -m pip install --quiet --disable-pip-version-check gdstk matplotlib
fi

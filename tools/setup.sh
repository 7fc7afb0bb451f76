#!/bin/sh
# packages for a fresh machine of the chip kind; the EDA tools and the kit come with it
set -eu

if ! command -v make >/dev/null 2>&1; then
    apt-get update
    apt-get install -y --no-install-recommends make
fi

for tool in ngspice xschem iverilog yosys magic netgen klayout signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }

python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

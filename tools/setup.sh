#!/usr/bin/env bash
# Installs what the build and the tests need, and stops on a tool that no package provides.
set -euo pipefail

packages=()
command -v make >/dev/null || packages+=(make)
command -v cc >/dev/null || packages+=(gcc libc6-dev)
command -v git >/dev/null || packages+=(git)
command -v python3 >/dev/null || packages+=(python3)
command -v taskset >/dev/null || packages+=(util-linux)
command -v iverilog >/dev/null || packages+=(iverilog)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# the planted faults and the report database test read layouts through KLayout's Python module
python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install --quiet klayout

missing=()
for tool in cargo rustup signoff magic netgen klayout ngspice sta yosys; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: not on PATH: ${missing[*]} (these come with the chip machine, not from a package)" >&2
    exit 1
fi

if [ -z "${PDK_ROOT:-}" ]; then
    echo "setup: PDK_ROOT is not set; it must name the folder that holds sky130A" >&2
    exit 1
fi
if [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT is $PDK_ROOT, which holds no sky130A" >&2
    exit 1
fi

# the Makefile finds the toolchain where HOME holds none
make --no-print-directory -C "$(dirname "$0")/.." toolchain >/dev/null

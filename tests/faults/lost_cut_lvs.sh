#!/usr/bin/env bash
# usage: tests/faults/lost_cut_lvs.sh COUNT
# Removes COUNT of the two gate cuts of aon33__inv_1 in a copy of the project and runs the layout-to-schematic
# match of signoff extract on it.
set -euo pipefail
cd "$(dirname "$0")/../.."

count=${1:?usage: lost_cut_lvs.sh COUNT}
[ -f build/gds/aon33__inv_1.gds ] || { echo "lost_cut_lvs: build/gds/aon33__inv_1.gds is not built" >&2; exit 2; }
copy=$(mktemp -d -t lost_cut.XXXXXX)
trap 'rm -rf "$copy"' EXIT
mkdir -p "$copy/build"
cp -r signoff cells lef verilog benches tech "$copy/"
cp -r build/gds "$copy/build/"
python3 tests/faults/lost_cut.py "$copy/build/gds/aon33__inv_1.gds" "$count"
cd "$copy"
signoff extract signoff/aon33.toml aon33__inv_1

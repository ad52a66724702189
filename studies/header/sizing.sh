#!/usr/bin/env bash
# usage: studies/header/sizing.sh FINGERS...
# Draws aon33__header_single with each finger count in a scratch copy of the committed project, extracts it with
# signoff and prints its drop at 0.25 mA at ss, 3.00 V, 100 C beside that of the switch devices alone.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
[ $# -ge 1 ] || { echo "usage: sizing.sh FINGERS..." >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d -t sizing.XXXXXX)
fail() {
    echo "sizing.sh: $*, files in $scratch" >&2
    exit 1
}

# committed tree, built in a target folder of its own
git -C "$root" archive HEAD | tar -x -C "$scratch"
export CARGO_TARGET_DIR=$root/target/sizing
generator=crates/geometry/src/generators/mod.rs
grep -q 'header(technology, &values, "aon33__header_single", [0-9]*)' "$scratch/$generator" || fail "no header call in $generator"

for fingers in "$@"; do
    [[ $fingers =~ ^[1-9][0-9]*$ ]] || fail "finger count $fingers is not a whole number"
    (
        cd "$scratch"
        sed -i "s/header(technology, &values, \"aon33__header_single\", [0-9]*)/header(technology, \&values, \"aon33__header_single\", $fingers)/" $generator
        sed -i "s/ m=[0-9]*$/ m=$fingers/" cells/aon33__header_single.spice
        cargo run --release --quiet --bin aon33-generate -- tech build
        signoff extract signoff/aon33.toml aon33__header_single > extract.log
    ) || fail "the header with $fingers fingers was not drawn and extracted"

    # one operating point of the extracted cell and of the devices alone
    run=$scratch/run_$fingers
    mkdir "$run"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n' > "$run/.spiceinit"
    cat > "$run/deck.sp" <<DECK
header drop at 0.25 mA, $fingers fingers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $scratch/build/extracted/aon33__header_single.spice
.temp 100
.options gmin=1e-15
vpwr vpwr 0 3.0
xextracted 0 0 0 vpwr vpwr extracted aon33__header_single
iextracted extracted 0 0.25m
xdevices devices 0 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=$fingers
idevices devices 0 0.25m
.control
op
let extracted = 1000*(v(vpwr)-v(extracted))
let devices = 1000*(v(vpwr)-v(devices))
echo result fingers $fingers extracted_mV \$&extracted devices_mV \$&devices
.endc
.end
DECK
    (cd "$run" && ngspice -b deck.sp > run.log 2>&1) || fail "ngspice exited with status $?"
    if grep -n -i -E '^(error|warning)|error:' "$run/run.log" >&2; then
        fail "ngspice reported the lines above"
    fi
    grep -E '^result fingers [0-9]+ extracted_mV [-0-9.e+]+ devices_mV [-0-9.e+]+$' "$run/run.log" || fail "no result row for $fingers fingers"
done
rm -rf "$scratch"

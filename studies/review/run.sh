#!/bin/sh
# usage: run.sh DECK CORNER
set -eu

: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2

# own run folder, models linked
run=$(mktemp -d "${TMPDIR:-/tmp}/review.$(basename "$deck" .sp).$corner.XXXXXX")
ln -s "$PDK_ROOT/sky130A/libs.tech/combined" "$run/models"
printf '.lib models/sky130.lib.spice %s\n' "$corner" > "$run/corner.spi"
# hsa as in the kit's own spinit, because without it an nf instance of
# the thick-oxide pfet reads several mV away from the same fingers drawn apart
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n' > "$run/.spiceinit"
cp "$deck" "$run/deck.sp"

cd "$run"
ngspice -b deck.sp > run.log 2>&1 || { cat run.log >&2; exit 1; }
grep '^result' run.log | sed "s/^result/$corner/"
echo "log in $run/run.log" >&2

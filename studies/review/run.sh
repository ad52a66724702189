#!/usr/bin/env bash
# usage: run.sh DECK CORNER
# Runs one ngspice session of DECK on the kit's combined models at CORNER and prints its result rows with the
# corner in front. A deck echoes each row as `result LABEL... NAME VALUE...`, where every figure name carries
# its unit after an underscore (drop_mV) and no label word has one.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
[ $# -eq 2 ] || { echo "usage: run.sh DECK CORNER" >&2; exit 2; }
[ -r "$1" ] || { echo "run.sh: cannot read $1" >&2; exit 1; }
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2

# own run folder, models linked
run=$(mktemp -d -t "review.$(basename "$deck" .sp).$corner.XXXXXX")
fail() {
    echo "run.sh: $*, log in $run/run.log" >&2
    exit 1
}
ln -s "$PDK_ROOT/sky130A/libs.tech/combined" "$run/models"
printf '.lib models/sky130.lib.spice %s\n' "$corner" > "$run/corner.spi"
# hsa as in the kit's own spinit, because without it an nf instance of
# the thick-oxide pfet reads several mV away from the same fingers drawn apart
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n' > "$run/.spiceinit"
cp "$deck" "$run/deck.sp"

cd "$run"
ngspice -b deck.sp > run.log 2>&1 || { cat run.log >&2; fail "ngspice exited with status $?"; }

# ngspice reports a bad vector or measure and goes on, so its log is read for errors and warnings
if grep -n -i -E '^(error|warning)|error:' run.log >&2; then
    fail "ngspice reported the lines above"
fi

rows=$(grep '^result ' run.log) || fail "no result row"
awk -v corner="$corner" '
{
    figures = 0
    for (field = 2; field <= NF; field++) {
        if ($field !~ /_/) continue
        value = $(field + 1)
        if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
            printf "run.sh: figure %s has no value in: %s\n", $field, $0 > "/dev/stderr"; bad = 1
        }
        figures++
        field++
    }
    if (figures == 0) { printf "run.sh: no figure in: %s\n", $0 > "/dev/stderr"; bad = 1 }
    sub(/^result/, corner)
    out = out $0 "\n"
}
END {
    if (bad) exit 1
    printf "%s", out
}
' <<<"$rows" || fail "a result row is incomplete"
echo "log in $run/run.log" >&2

#!/usr/bin/env bash
# usage: session_trials.sh [CORNER], tt_025C_3v30 by default
set -euo pipefail

session=build/characterise/aon33__buf_2/${1:-tt_025C_3v30}
[ -r "$session/session.sp" ] || { echo "session_trials: no $session/session.sp, run make library first" >&2; exit 1; }
run=$(mktemp -d -t session_trials.XXXXXX)
cp "$session/.spiceinit" "$run/.spiceinit"
grep -q '^set num_threads=1$' "$run/.spiceinit" || { echo "session_trials: $session/.spiceinit sets no single thread" >&2; exit 1; }

# variants
cp "$session/session.sp" "$run/step5.sp"
sed 's/0\.000000000005$/0.00000000001/' "$session/session.sp" > "$run/step10.sp"
sed -e 's/0\.000000000005$/0.00000000005/' -e 's/^\.options gmin=1e-15$/& method=gear trtol=0.15/' \
    "$session/session.sp" > "$run/gear.sp"
sed 's/^xdut a 0 0 vpwr vpwr x aon33__buf_2$/xdut1 a 0 0 vpwr vpwr n1 aon33__buf_2\
xdut2 n1 0 0 vpwr vpwr n2 aon33__buf_2\
xdut3 n2 0 0 vpwr vpwr n3 aon33__buf_2\
xdut4 n3 0 0 vpwr vpwr x aon33__buf_2/' "$session/session.sp" > "$run/chain4.sp"

# the edits must all have landed, because sed passes a deck it does not match
[ "$(grep -c 'step [>=] 0\.00000000001$' "$run/step10.sp")" -eq 2 ] &&
    [ "$(grep -c 'step [>=] 0\.00000000005$' "$run/gear.sp")" -eq 2 ] &&
    grep -q 'method=gear trtol=0.15' "$run/gear.sp" &&
    grep -q '^xdut4 ' "$run/chain4.sp" ||
    { echo "session_trials: $session/session.sp is not the deck these edits expect" >&2; exit 1; }

cd "$run"
for trial in step5 step10 gear chain4; do
    start=$(date +%s.%N)
    ngspice -b "$trial.sp" > "$trial.log" 2>&1 || { echo "session_trials: ngspice failed on $trial, logs in $run" >&2; exit 1; }
    end=$(date +%s.%N)
    if grep -i -E '^(error|warning)|error:' "$trial.log" >&2 || ! grep -q '^session end' "$trial.log"; then
        echo "session_trials: $trial did not run cleanly, logs in $run" >&2
        exit 1
    fi
    awk -v trial="$trial" -v points="$(grep -c '^point ' "$trial.log")" -v start="$start" -v end="$end" \
        'BEGIN { printf "%s transients %d wall_s %.1f\n", trial, points, end - start }'
done

# transitions against the 5 ps step
for trial in step10 gear; do
    paste <(grep '^point ' step5.log) <(grep '^point ' "$trial.log") | awk -v trial="$trial" '
    NF != 38 { print "session_trials: unreadable point row in " trial > "/dev/stderr"; bad = 1; exit 1 }
    {
        for (field = 8; field <= 13; field += 5) {
            difference = $(field + 19) - $field
            if (difference < 0) difference = -difference
            if (difference > largest) largest = difference
        }
    }
    END {
        if (bad) exit 1
        printf "%s largest_transition_difference_ps %.2f\n", trial, largest * 1e12
    }'
done
echo "logs in $run" >&2

#!/usr/bin/env bash
# usage: count_tests.sh LOG
# Adds up the cargo test results and the script test line of a `make test` log into one closing line.
set -euo pipefail

log=${1:?usage: count_tests.sh LOG}
[ -r "$log" ] || { echo "count_tests: cannot read $log" >&2; exit 1; }

awk '
/^test result:/ {
    if (!match($0, /^test result: (ok|FAILED)\. [0-9]+ passed; [0-9]+ failed; [0-9]+ ignored;/)) {
        printf "count_tests: %s:%d: unreadable test result: %s\n", FILENAME, FNR, $0 > "/dev/stderr"; bad = 1; next
    }
    passed += $4; failed += $6; ignored += $8; lines++; next
}
/^scripts:/ {
    if ($0 !~ /^scripts: [0-9]+ passed, [0-9]+ failed$/) {
        printf "count_tests: %s:%d: unreadable script count: %s\n", FILENAME, FNR, $0 > "/dev/stderr"; bad = 1; next
    }
    passed += $2; failed += $4; lines++
}
END {
    if (bad) exit 1
    if (lines == 0) { print "count_tests: no test result in the log" > "/dev/stderr"; exit 1 }
    if (passed == 0) { print "count_tests: no test ran" > "/dev/stderr"; exit 1 }
    if (ignored > 0) { printf "count_tests: %d tests ignored\n", ignored > "/dev/stderr"; exit 1 }
    printf "tests: %d passed, %d failed\n", passed, failed
    if (failed > 0) exit 1
}
' "$log"

#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
# absolute, because the deck runs with its own working folder
out=$(realpath -m "${OUT:-build/qa/time}")
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
top=wrapper

# the audit's report folder is checked only for the default command, since another command may write elsewhere
if [ -z "${AUDIT+set}" ]; then
    AUDIT="target/release/perimetercheck audit tech/libraries/hd.toml --out $out/audit --report-only"
    AUDIT_REPORT=${AUDIT_REPORT:-$out/audit}
fi
AUDIT_REPORT=${AUDIT_REPORT:-}
read -r -a audit_command <<<"$AUDIT"
[ ${#audit_command[@]} -gt 0 ] || { echo "audit_time: AUDIT is empty" >&2; exit 2; }

fail() {
    echo "audit_time: $*" >&2
    exit 1
}

mkdir -p "$out"
rm -f "$out/audit_time.txt" "$out/deck.lyrdb"
touch "$out/start"

# wrapper
"$PYTHON_EXE" studies/qa/hd_wrapper.py "$library" "$out/hd_wrapper.gds" --top "$top" ||
    fail "the wrapper of $library was not written"

# audit
tool=$(basename "${audit_command[0]}")
echo "audit_time: ${audit_command[*]}" >&2
/usr/bin/time -f '%e %U %S %M' -o "$out/audit.time" taskset -c 0,1 "${audit_command[@]}" > "$out/audit.log" 2>&1 ||
    fail "$tool failed, log in $out/audit.log"
if [ -n "$AUDIT_REPORT" ] && [ -z "$(find "$AUDIT_REPORT" -type f -newer "$out/start" 2>/dev/null | head -1)" ]; then
    fail "$tool wrote no report in $AUDIT_REPORT, log in $out/audit.log"
fi
read -r audit_wall audit_user audit_system audit_memory < <(tail -1 "$out/audit.time")
audit_findings=-
if [ -n "$AUDIT_REPORT" ]; then
    audit_findings=$("$PYTHON_EXE" -c 'import glob, json, sys; print(sum(len(json.load(open(path))["findings"]) for path in glob.glob(sys.argv[1] + "/*.json")))' "$AUDIT_REPORT") ||
        fail "cannot read the findings in $AUDIT_REPORT"
fi

# deck
# feol, beol and offgrid are switched on because the deck runs none of its rules without them;
# seal and floating_met keep the deck's default, off
deck_command=(klayout -b
    -rd "input=$out/hd_wrapper.gds" -rd "report=$out/deck.lyrdb" -rd "top_cell=$top"
    -rd thr=2 -rd feol=1 -rd beol=1 -rd offgrid=1
    -r "$deck")
echo "audit_time: ${deck_command[*]}" >&2
/usr/bin/time -f '%e %U %S %M' -o "$out/deck.time" taskset -c 0,1 "${deck_command[@]}" > "$out/deck.log" 2>&1 ||
    fail "the deck failed, log in $out/deck.log"
[ -s "$out/deck.lyrdb" ] || fail "the deck wrote no report, log in $out/deck.log"
read -r deck_wall deck_user deck_system deck_memory < <(tail -1 "$out/deck.time")

# violations by rule
"$PYTHON_EXE" - "$out/deck.lyrdb" "$out/deck_rules.txt" <<'EOF' || fail "cannot read $out/deck.lyrdb"
import collections
import sys
import xml.etree.ElementTree as tree

root = tree.parse(sys.argv[1]).getroot()
if root.tag != "report-database":
    raise SystemExit(f"{sys.argv[1]} is not a report database")
counts = collections.Counter(item.findtext("category").strip("'") for item in root.findall("items/item"))
with open(sys.argv[2], "w") as file:
    for rule, count in counts.most_common():
        file.write(f"{rule} {count}\n")
EOF
deck_violations=$(awk '{ total += $2 } END { print total + 0 }' "$out/deck_rules.txt")

# the deck sets its switch constants twice, so ruby warns about them on every run; those lines are left out
warnings=$(grep -i warn "$out/deck.log" | grep -v -c -E 'already initialized constant|previous definition of') || true
if [ "$warnings" -gt 0 ]; then
    echo "audit_time: the deck warned, see $warnings lines in $out/deck.log" >&2
fi

{
    echo "# tool wall_s user_s system_s peak_KiB findings"
    echo "$tool $audit_wall $audit_user $audit_system $audit_memory $audit_findings"
    echo "sky130A_mr.drc $deck_wall $deck_user $deck_system $deck_memory $deck_violations"
} > "$out/audit_time.tmp"
mv "$out/audit_time.tmp" "$out/audit_time.txt"
cat "$out/audit_time.txt"

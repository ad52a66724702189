#!/usr/bin/env bash
# usage: tests/scripts.sh
# Each case runs a script on a planted input from tests/cases/scripts, or a script's own unit tests, and
# checks its exit status and the words of its message.
set -uo pipefail
cd "$(dirname "$0")/.."

cases=tests/cases/scripts
work=$(mktemp -d -t scripts.XXXXXX)
trap 'rm -rf "$work"' EXIT
export TMPDIR=$work
passed=0
failed=0

# check NAME pass|fail PATTERN COMMAND...
check() {
    local name=$1 expected=$2 pattern=$3
    shift 3
    local output status
    output=$("$@" 2>&1)
    status=$?
    if { [ "$expected" = pass ] && [ $status -ne 0 ]; } || { [ "$expected" = fail ] && [ $status -eq 0 ]; }; then
        echo "FAIL $name: exit status $status"
    elif ! grep -q -E -e "$pattern" <<<"$output"; then
        echo "FAIL $name: no line matches '$pattern'"
    else
        echo "ok   $name"
        passed=$((passed + 1))
        return
    fi
    sed 's/^/     /' <<<"$output"
    failed=$((failed + 1))
}

# set-up script: a missing or wrong kit root is named
check setup_pdk_root_unset fail '^setup: PDK_ROOT is not set' env -u PDK_ROOT bash tools/setup.sh
mkdir -p "$work/nokit"
check setup_pdk_root_without_sky130a fail "^setup: PDK_ROOT is $work/nokit, which holds no sky130A" env PDK_ROOT="$work/nokit" bash tools/setup.sh

# CI test count
count=$cases/count
check count_sums_every_result pass '^tests: 23 passed, 0 failed$' bash tools/count_tests.sh $count/passing.txt
check count_empty_log fail 'no test result in the log' bash tools/count_tests.sh $count/empty.txt
check count_no_test_ran fail 'no test ran' bash tools/count_tests.sh $count/none_ran.txt
check count_garbled_result fail 'garbled.txt:2: unreadable test result' bash tools/count_tests.sh $count/garbled.txt
check count_garbled_script_line fail 'garbled_scripts.txt:3: unreadable script count' bash tools/count_tests.sh $count/garbled_scripts.txt
check count_ignored_test fail '1 tests ignored' bash tools/count_tests.sh $count/ignored.txt
check count_failed_test fail '^tests: 22 passed, 1 failed$' bash tools/count_tests.sh $count/failed.txt
check count_missing_log fail 'cannot read' bash tools/count_tests.sh $count/absent.txt

# mapping with Yosys and ABC: inverters and ties map, a two-input function has no cell
liberty=lib/aon33__tt_025C_3v30.lib
tie="hilomap -hicell aon33__conb_1 HI -locell aon33__conb_1 LO"
map_tied=(yosys -p "read_verilog tests/cases/mapping/tied_inverter.v; synth -top tied_inverter; abc -liberty $liberty; $tie; stat")
check mapping_inverter pass '^ +1 +aon33__inv_1$' "${map_tied[@]}"
check mapping_ties pass '^ +2 +aon33__conb_1$' "${map_tied[@]}"
check mapping_two_input_function fail 'ERROR: ABC failed with status' yosys -p "read_verilog tests/cases/mapping/nand.v; synth -top nand_gate; abc -liberty $liberty"

# review study runner, on decks that load no models
study=studies/review/run.sh
check study_divider pass '^tt divider 1k/2k vb_V 2\.2 i_mA 1\.1$' bash $study $cases/divider.sp tt
check study_misspelt_result fail 'no result row' bash $study $cases/misspelt_result.sp tt
check study_invalid_vector fail 'Error: RHS "-1000\*i\(vq\)" invalid' bash $study $cases/invalid_vector.sp tt
check study_missing_figure fail 'figure i_mA has no value' bash $study $cases/missing_figure.sp tt
check study_missing_deck fail '^run.sh: cannot read tests/cases/scripts/absent.sp' bash $study $cases/absent.sp tt

# header sizing study, refused before it draws anything
check sizing_without_a_finger_count fail '^usage: sizing.sh FINGERS' bash studies/header/sizing.sh
check sizing_garbled_finger_count fail '^sizing.sh: finger count 2x is not a whole number' bash studies/header/sizing.sh 2x

# wake bench at the skewed sections, judged on planted logs
wake=tests/cases/wake
skewed=(python3 studies/header/wake_skewed.py)

# plant_from GOOD PLANTED NAME RUN [LOG]: the good logs of every run, with RUN's log replaced by LOG or taken away
plant_from() {
    local good=$1 planted=$2
    shift 2
    rm -rf "$work/$1"
    cp -r "$good" "$work/$1"
    if [ $# -eq 3 ]; then cp "$planted/$3" "$work/$1/$2/run.log"; else rm "$work/$1/$2/run.log"; fi
}
plant() { plant_from $wake/skewed $wake/planted "$@"; }

check wake_skewed_good pass '^wake_skewed: 4 points, 0 misses, 0 problems$' "${skewed[@]}" $wake/skewed --judge
plant wake_drop_past sf_100C_3v00 drop_past.log
check wake_drop_just_past_limit fail '^miss: sf_100C_3v00: drop_pct = 3\.01 % of VDD, at most 3 \(header_drop\)$' "${skewed[@]}" "$work/wake_drop_past" --judge
plant wake_drop_inside sf_100C_3v00 drop_inside.log
check wake_drop_just_inside_limit pass '^\| drop_pct \| % of VDD \| at most 3 \| 2\.99 \|' "${skewed[@]}" "$work/wake_drop_inside" --judge
plant wake_drop_at_limit sf_100C_3v00 drop_at_limit.log
check wake_drop_at_limit pass '^wake_skewed: 4 points, 0 misses, 0 problems$' "${skewed[@]}" "$work/wake_drop_at_limit" --judge
plant wake_reached_first_past sf_n40C_3v60 reached_first_past.log
check wake_reached_first_just_past_limit fail '^miss: sf_n40C_3v60: reached_first_pct = 94\.99 % of VDD, at least 95 \(header_reached_first\)$' "${skewed[@]}" "$work/wake_reached_first_past" --judge
plant wake_reached_first_inside sf_n40C_3v60 reached_first_inside.log
check wake_reached_first_just_inside_limit pass '^\| reached_first_pct \| % of VDD \| at least 95 \| [0-9.]+ \| 95\.01 \|' "${skewed[@]}" "$work/wake_reached_first_inside" --judge
plant wake_reached_first_at_limit sf_n40C_3v60 reached_first_at_limit.log
check wake_reached_first_at_limit pass '^wake_skewed: 4 points, 0 misses, 0 problems$' "${skewed[@]}" "$work/wake_reached_first_at_limit" --judge
plant wake_reached_second_past fs_100C_3v00 reached_second_past.log
check wake_reached_second_just_past_limit fail '^miss: fs_100C_3v00: reached_second_pct = 94\.99 % of VDD, at least 95 \(header_reached_second\)$' "${skewed[@]}" "$work/wake_reached_second_past" --judge
plant wake_reached_second_inside fs_100C_3v00 reached_second_inside.log
check wake_reached_second_just_inside_limit pass '^\| reached_second_pct \| % of VDD \| at least 95 \| [0-9.]+ \| [0-9.]+ \| 95\.01 \|' "${skewed[@]}" "$work/wake_reached_second_inside" --judge

# the worse of the two wakes, whichever it is
plant wake_second_worse sf_100C_3v00 second_wake_worse.log
check wake_worst_time_in_second_wake pass '^\| wake_worst_ns \| ns \|  \| 2\.5 \|' "${skewed[@]}" "$work/wake_second_worse" --judge
check wake_worst_peak_in_second_wake pass '^\| peak_worst_mA \| mA \|  \| 6\.5 \|' "${skewed[@]}" "$work/wake_second_worse" --judge
plant wake_first_worse sf_100C_3v00 first_wake_worse.log
check wake_worst_time_in_first_wake pass '^\| wake_worst_ns \| ns \|  \| 2\.5 \|' "${skewed[@]}" "$work/wake_first_worse" --judge
check wake_worst_peak_in_first_wake pass '^\| peak_worst_mA \| mA \|  \| 6\.5 \|' "${skewed[@]}" "$work/wake_first_worse" --judge

# logs that can't be judged
plant wake_garbled fs_100C_3v00 garbled_value.log
check wake_garbled_value fail '^wake_skewed: fs_100C_3v00: .*/fs_100C_3v00/run\.log:266: unreadable figure line: drop_pct += +2\.56l93e\+00$' "${skewed[@]}" "$work/wake_garbled" --judge
plant wake_empty fs_100C_3v00 empty_value.log
check wake_empty_value fail '^wake_skewed: fs_100C_3v00: .*run\.log:266: unreadable figure line: drop_pct +=$' "${skewed[@]}" "$work/wake_empty" --judge
plant wake_missing_figure fs_n40C_3v60 missing_figure.log
check wake_missing_figure fail '^wake_skewed: fs_n40C_3v60: no figure gate_charge_first_pc$' "${skewed[@]}" "$work/wake_missing_figure" --judge
plant wake_printed_twice fs_n40C_3v60 printed_twice.log
check wake_figure_printed_twice fail '^wake_skewed: fs_n40C_3v60: .*run\.log:267: drop_pct is printed a second time$' "${skewed[@]}" "$work/wake_printed_twice" --judge
plant wake_error sf_n40C_3v60 error_line.log
check wake_ngspice_error fail '^wake_skewed: sf_n40C_3v60: .*run\.log:272: ngspice reported: Error: measure  charged_second  when\(WHEN\) : out of interval$' "${skewed[@]}" "$work/wake_error" --judge
plant wake_warning sf_n40C_3v60 warning_line.log
check wake_ngspice_warning fail '^wake_skewed: sf_n40C_3v60: .*ngspice reported: Warning: vsleep: no DC value' "${skewed[@]}" "$work/wake_warning" --judge
plant wake_measure_failed sf_n40C_3v60 measure_failed.log
check wake_ngspice_failed_measure fail '^wake_skewed: sf_n40C_3v60: .*run\.log:272: ngspice reported: meas tran charged_second .* failed!$' "${skewed[@]}" "$work/wake_measure_failed" --judge
plant wake_interrupted fs_100C_3v00 interrupted.log
check wake_ngspice_interrupted fail '^wake_skewed: fs_100C_3v00: .*run\.log:14: ngspice reported: doAnalyses: TRAN:  Timestep too small' "${skewed[@]}" "$work/wake_interrupted" --judge
plant wake_infinite fs_100C_3v00 infinite_value.log
check wake_infinite_value fail '^wake_skewed: fs_100C_3v00: .*run\.log:263: unreadable figure line: reached_second_pct  =  1e999$' "${skewed[@]}" "$work/wake_infinite" --judge
plant wake_missing_log fs_n40C_3v60
check wake_missing_log fail '^wake_skewed: fs_n40C_3v60: cannot read .*/fs_n40C_3v60/run\.log' "${skewed[@]}" "$work/wake_missing_log" --judge

# configurations, kits, tools and netlists that stop the study before it runs
check wake_row_with_conditions fail '^wake_skewed: row header_drop has at, which the study does not apply$' "${skewed[@]}" $wake/skewed --judge --config $wake/config_with_at.toml
check wake_no_binding_row fail '^wake_skewed: the configuration has no binding row of bench wake$' "${skewed[@]}" $wake/skewed --judge --config $wake/config_without_rows.toml
check wake_stretch_row_not_judged pass '^wake_skewed: 4 points, 0 misses, 0 problems$' "${skewed[@]}" $wake/skewed --judge --config $wake/config_stretch_limit.toml
check wake_row_of_the_including_file fail '^miss: fs_100C_3v00: reached_first_pct = 97\.7285 % of VDD, at least 98 \(header_reached_first\)$' "${skewed[@]}" $wake/skewed --judge --config $wake/config_included.toml
check wake_row_of_the_included_file fail '^miss: sf_100C_3v00: drop_pct = 2\.82568 % of VDD, at most 2\.6 \(header_drop\)$' "${skewed[@]}" $wake/skewed --judge --config $wake/config_included.toml
check wake_spice_include_not_carried fail '^wake_skewed: \[spice\] include is not carried into the study.s runs$' "${skewed[@]}" "$work/wake_run" --config $wake/config_with_spice_include.toml
check wake_pdk_root_unset fail '^wake_skewed: PDK_ROOT is not set$' env -u PDK_ROOT "${skewed[@]}" "$work/wake_run"
check wake_kit_without_file fail "^wake_skewed: cannot read $work/nokit/sky130A/libs\.tech/combined/sky130\.lib\.spice" env PDK_ROOT="$work/nokit" "${skewed[@]}" "$work/wake_run"
check wake_kit_without_section fail "^wake_skewed: $wake/nokit/sky130A/libs\.tech/combined/sky130\.lib\.spice has no section fs$" env PDK_ROOT=$wake/nokit "${skewed[@]}" "$work/wake_run"
check wake_missing_netlist fail "^wake_skewed: no extracted netlist $work/absent\.spice$" "${skewed[@]}" "$work/wake_run" --netlist "$work/absent.spice"
check wake_without_ngspice fail '^wake_skewed: ngspice is not on PATH$' env PATH="$work/no_tools" "$PYTHON_EXE" studies/header/wake_skewed.py "$work/wake_run" --netlist cells/aon33__header_single.spice
check wake_ngspice_exit_status fail '^wake_skewed: sf_100C_3v00: ngspice exited with status 1' env PATH="$PWD/$wake/ngspice_fails:$PATH" "${skewed[@]}" "$work/wake_exit_status" --netlist cells/aon33__header_single.spice
check wake_netlist_ngspice_refuses fail '^wake_skewed: sf_100C_3v00: ngspice exited with status 1' "${skewed[@]}" "$work/wake_broken" --netlist $wake/broken.spice

# hand cross-checks on planted logs, and their arithmetic
cross=(python3 studies/header/cross_check.py)

cross_plant() { plant_from $wake/cross $wake/cross_planted "$@"; }

check cross_check_good pass '^cross_check: 3 checks, 0 misses$' "${cross[@]}" $wake/cross --judge
for planted in charge_halved:bench_ss:charge charge_doubled:bench_ss:charge resistance_halved:resistance_ss:drop \
    resistance_doubled:resistance_ss:drop current_halved:finger_ff:peak current_doubled:finger_ff:peak; do
    IFS=: read -r name run figure <<<"$planted"
    cross_plant "cross_$name" $run $name.log
    check cross_check_$name fail "^miss: $figure at [a-z]+_[0-9n]+C_3v[0-9]+: bench .* outside " "${cross[@]}" "$work/cross_$name" --judge
done
cross_plant cross_missing_figure bench_ss missing_figure.log
check cross_check_missing_figure fail '^cross_check: bench_ss: no figure resistor_charge_first_pC$' "${cross[@]}" "$work/cross_missing_figure" --judge
cross_plant cross_missing_log finger_ff
check cross_check_missing_log fail '^cross_check: finger_ff: cannot read .*/finger_ff/run\.log' "${cross[@]}" "$work/cross_missing_log" --judge
check cross_check_ngspice_exit_status fail '^cross_check: bench_ss: ngspice exited with status 1' env PATH="$PWD/$wake/ngspice_fails:$PATH" "${cross[@]}" "$work/cross_exit_status" --netlist cells/aon33__header_single.spice
check cross_check_without_corners fail '^cross_check: the configuration has no corner ff_n40C_3v60, ss_100C_3v00$' "${cross[@]}" $wake/cross --judge --config $wake/config_with_at.toml
check cross_check_unit_tests pass '^OK$' python3 -m unittest discover -s studies/header -p 'test_*.py'

# QA audit report and timing
qa=$cases/qa
check qa_report_missing_audit fail "audit_report: $qa/absent/aon33.json" python3 studies/qa/audit_report.py --build $qa/absent --out "$work/qa_audit.md"
check qa_report_garbled_audit fail "audit_report: $qa/garbled/sky130_fd_sc_hd.json: no findings" python3 studies/qa/audit_report.py --build $qa/garbled --out "$work/qa_audit.md"
check qa_report_garbled_timing fail "audit_report: $qa/garbled_timing/time/audit_time.txt:3: unreadable timing row" python3 studies/qa/audit_report.py --build $qa/garbled_timing --out "$work/qa_audit.md"
check qa_report_timing_without_system_time fail "audit_report: $qa/timing_without_system/time/audit_time.txt:2: unreadable timing row" python3 studies/qa/audit_report.py --build $qa/timing_without_system --out "$work/qa_audit.md"
run_time=(python3 -c 'import sys; sys.path.insert(0, "studies/qa"); import audit_report; from pathlib import Path
try:
    print("\n".join(audit_report.run_time(audit_report.timing(Path(sys.argv[1])))))
except audit_report.ReportError as error:
    sys.exit(f"audit_report: {error}")')
check qa_report_time_rows_in_mib pass '^\| perimetercheck \| 3\.00 \| 5\.10 \| 0\.30 \| 5\.40 \| 237 \| 14013 \|$' "${run_time[@]}" $qa/timing/audit_time.txt
check qa_report_deck_time_row_in_mib pass '^\| sky130A_mr\.drc \| 21\.00 \| 21\.20 \| 0\.40 \| 21\.60 \| 413 \| 2 \|$' "${run_time[@]}" $qa/timing/audit_time.txt
check qa_report_wall_and_cpu_ratios pass "^The deck's wall time over the audit's is 7\.0, and its CPU time over the audit's is 4\.0\. The deck kept 1\.0 cores busy on average and the audit 1\.8, each given two cores and the deck two threads\. " "${run_time[@]}" $qa/timing/audit_time.txt
check qa_report_garbled_timing_value fail "^audit_report: $qa/timing/garbled_value\.txt:2: unreadable timing row" "${run_time[@]}" $qa/timing/garbled_value.txt
check qa_report_no_cpu_time fail '^audit_report: CPU times 21\.60 and 0\.00 give no ratio$' "${run_time[@]}" $qa/timing/no_cpu_time.txt
check qa_report_abutment_without_rule fail "audit_report: sky130_fd_sc_hd: abutment finding without a rule: poly ends too close" python3 studies/qa/audit_report.py --build $qa/abutment_without_rule --out "$work/qa_audit.md"
check qa_report_minimum_edges_without_count fail "audit_report: sky130_fd_sc_hd: minimum_edges row without a count: li\.3 at the kit minimum" python3 studies/qa/audit_report.py --build $qa/minimum_edges_without_count --out "$work/qa_audit.md"
check qa_clearance_crosscheck pass '^430 cells, 0 cell edges differ' bash -c "cargo run --release --quiet --bin perimetercheck -- audit tech/libraries/hd.toml --out $work/crosscheck --checks abutment --report-only > /dev/null && \"\$PYTHON_EXE\" studies/qa/clearance_crosscheck.py $work/crosscheck/sky130_fd_sc_hd.json"
check qa_clearance_crosscheck_wrong_row fail ' [1-9][0-9]* cell edges differ' "$PYTHON_EXE" studies/qa/clearance_crosscheck.py $qa/clearance_wrong.json
check qa_clearance_crosscheck_unreadable_row fail '^clearance_crosscheck: unreadable row' "$PYTHON_EXE" studies/qa/clearance_crosscheck.py $qa/clearance_unreadable.json
check qa_clearance_crosscheck_no_rows fail '^clearance_crosscheck: no cells measured or no poly rows' "$PYTHON_EXE" studies/qa/clearance_crosscheck.py $qa/abutment_without_rule/aon33.json
check qa_clearance_crosscheck_garbled fail "^clearance_crosscheck: $qa/garbled/sky130_fd_sc_hd.json: no findings" "$PYTHON_EXE" studies/qa/clearance_crosscheck.py $qa/garbled/sky130_fd_sc_hd.json
minimum=("$PYTHON_EXE" studies/qa/minimum_crosscheck.py)
minimum_planted="\"\$PYTHON_EXE\" $qa/minimum_planted.py $work/minimum_planted && \"\$PYTHON_EXE\" studies/qa/minimum_crosscheck.py --gds $work/minimum_planted/planted__minimum.gds --lef $work/minimum_planted/planted__minimum.lef"
check qa_minimum_crosscheck pass '^437 cells, li\.3 at 15950 pairs, li\.3 below 0 pairs, poly\.2 at 1976 pairs, poly\.2 below 0 pairs, 0 cells differ$' bash -c "cargo run --release --quiet --bin perimetercheck -- audit tech/libraries/hd.toml --out $work/minimum --checks minimum_edges --report-only > /dev/null && \"\$PYTHON_EXE\" studies/qa/minimum_crosscheck.py $work/minimum/sky130_fd_sc_hd.json"
check qa_minimum_crosscheck_planted pass '^1 cells, li\.3 at 2 pairs, li\.3 below 3 pairs, poly\.2 at 1 pairs, poly\.2 below 1 pairs, 0 cells differ$' bash -c "$minimum_planted $qa/minimum_planted.json"
check qa_minimum_crosscheck_count_above_klayout fail '^differ: planted__minimum li\.3 at: KLayout 2, audit 3 pairs$' bash -c "$minimum_planted $qa/minimum_wrong.json"
check qa_minimum_crosscheck_count_below_klayout fail '^differ: planted__minimum li\.3 below: KLayout 3, audit 2 pairs$' bash -c "$minimum_planted $qa/minimum_wrong.json"
check qa_minimum_crosscheck_unreadable_row fail "^minimum_crosscheck: $qa/minimum_unreadable\.json: unreadable row of planted__minimum" "${minimum[@]}" $qa/minimum_unreadable.json
check qa_minimum_crosscheck_no_rows fail "^minimum_crosscheck: $qa/minimum_no_rows\.json: no minimum_edges rows of li\.3 or poly\.2$" "${minimum[@]}" $qa/minimum_no_rows.json
check qa_minimum_crosscheck_garbled fail "^minimum_crosscheck: $qa/minimum_garbled\.json: no findings" "${minimum[@]}" $qa/minimum_garbled.json
check qa_minimum_crosscheck_missing fail "^minimum_crosscheck: $qa/absent/sky130_fd_sc_hd\.json: no findings" "${minimum[@]}" $qa/absent/sky130_fd_sc_hd.json
check lost_cut_keeps_lvs_clean pass '^wrote build/extracted/aon33__inv_1\.spice' bash tests/faults/lost_cut_lvs.sh 1
check lost_gate_contact_fails_lvs fail 'port A lacks 1 nfet_g5v0d10v5 gate' bash tests/faults/lost_cut_lvs.sh 2
check qa_time_failing_audit fail '^audit_time: false failed' env OUT="$work/time" AUDIT=false bash studies/qa/audit_time.sh
check qa_time_absolute_out pass '^sky130A_mr\.drc [0-9.]+ [0-9.]+ [0-9.]+ [0-9]+ 0$' env OUT="$work/time_absolute" AUDIT=true PATH="$PWD/$qa/deck_stub:$PATH" bash studies/qa/audit_time.sh

# QA agreement with the decks
agreement=tests/cases/agreement
agree=("$PYTHON_EXE" studies/qa/agreement.py)
planted=(--planted-only --work "$work/agreement_planted")
fault=(--planted-only --work "$work/agreement_fault")
deck_report=$work/agreement_planted/deck/report.lyrdb
magic_log=$work/agreement_planted/magic/magic.log
check qa_agreement pass '^agreement: [0-9]+ cells, .* 0 faults$' bash -c "cargo build --release --quiet --bin perimetercheck && \"\$PYTHON_EXE\" studies/qa/agreement.py --work $work/agreement"
check qa_agreement_planted pass '^agreement: 42 cells, 0 disagreements, 0 listed, 0 faults$' "${agree[@]}" "${planted[@]}" --audit $agreement/audit --pending /dev/null
check qa_agreement_unlisted_disagreement fail '^agreement: unlisted disagreement: miss:agreement:li\.3:planted__li_3_past ' "${agree[@]}" "${fault[@]}" --deck-report "$deck_report" --magic-log "$magic_log" --audit $agreement/unlisted --pending /dev/null
check qa_agreement_listed_disagreement pass '^agreement: 42 cells, 1 disagreement, 1 listed, 0 faults$' "${agree[@]}" "${fault[@]}" --deck-report "$deck_report" --magic-log "$magic_log" --audit $agreement/unlisted --pending $agreement/pending_listed
check qa_agreement_row_where_the_tools_agree fail 'pending_stale:1: the tools agree on m1\.2 in planted__m1_2_past' "${agree[@]}" "${fault[@]}" --deck-report "$deck_report" --magic-log "$magic_log" --audit $agreement/audit --pending $agreement/pending_stale
check qa_agreement_garbled_audit fail "^agreement: $agreement/garbled/agreement_planted\.json: no findings" "${agree[@]}" "${fault[@]}" --audit $agreement/garbled --pending /dev/null
check qa_agreement_cell_missing_from_audit fail 'the audit read 41 cells, the LEF holds 42$' "${agree[@]}" "${fault[@]}" --audit $agreement/missing_cell --pending /dev/null
check qa_agreement_deck_writes_no_report fail '^agreement: the deck wrote no report' env PATH="$PWD/$agreement/no_report:$PATH" "${agree[@]}" "${fault[@]}" --audit $agreement/audit --pending /dev/null
check qa_agreement_unmapped_category fail 'category li\.99 cannot be mapped' "${agree[@]}" "${fault[@]}" --deck-report $agreement/unknown_category.lyrdb --audit $agreement/audit --pending /dev/null
check qa_agreement_failing_magic fail '^agreement: Magic failed with status 1' env PATH="$PWD/$agreement/magic_fails:$PATH" "${agree[@]}" "${fault[@]}" --deck-report "$deck_report" --audit $agreement/audit --pending /dev/null
check qa_agreement_unparsed_magic_message fail 'unparsed Magic message: mcon\.width < 0\.17um$' "${agree[@]}" "${fault[@]}" --deck-report "$deck_report" --magic-log $agreement/unparsed_magic.txt --audit $agreement/audit --pending /dev/null
check qa_agreement_rule_without_case fail '^agreement: rule li\.3 has no planted case' bash -c "sed -f $agreement/no_li3_case.sed studies/qa/agreement.py > $work/agreement_bug.py && \"\$PYTHON_EXE\" $work/agreement_bug.py ${fault[*]} --audit $agreement/audit --pending /dev/null"

# Verilog models: the specify delay of inv_1 read back in a 1 ns and a 1 ps testbench
model=verilog/aon33__inv_1.v
delay=$(sed -n 's/.*(A -=> Y) = (\([0-9.]*\), \([0-9.]*\));.*/delay rise \1 fall \2/p' $model)
delay=${delay:-no specify delay in $model}
for scale in ns ps; do
    check verilog_delay_in_1${scale}_testbench pass "^${delay//./\\.}\$" \
        bash -c "iverilog -gspecify -I $cases/verilog -o $work/inv_1_$scale $cases/verilog/inv_1_$scale.v $model && vvp -n $work/inv_1_$scale"
done

# SDF from OpenSTA annotated in Icarus: the chain's delays against OpenSTA's
sdf_delay=(python3 tests/sdf_delay.py)
sdf=$work/sdf/chain.sdf
check sdf_chain_delay pass '^sdf_delay: rise and fall within 2 ps of OpenSTA$' "${sdf_delay[@]}" "$work/sdf"

# sdf_edit NAME pass|fail PATTERN SED_SCRIPT: the comparison on a copy of the SDF edited by SED_SCRIPT
sdf_edit() {
    local name=$1 expected=$2 pattern=$3 script=$4
    sed "$script" "$sdf" > "$work/$name.sdf"
    check "$name" "$expected" "$pattern" "${sdf_delay[@]}" "$work/sdf_run" --sdf "$work/$name.sdf"
}

# deliberate test bugs: each edit below changes a copy of the SDF that OpenSTA wrote
sdf_edit sdf_rise_just_inside_limit pass '^Icarus with SDF +rise +436\.0 fall +447\.0 ps$' '/(INSTANCE u3)/,/IOPATH/s/(0\.1263::0\.1263)/(0.1280::0.1280)/'
sdf_edit sdf_rise_just_past_limit fail '^rise: Icarus 437\.0 ps, OpenSTA 434\.2 ps, 2\.8 ps apart$' '/(INSTANCE u3)/,/IOPATH/s/(0\.1263::0\.1263)/(0.1290::0.1290)/'
sdf_edit sdf_fall_at_limit pass '^Icarus with SDF +rise +434\.0 fall +445\.0 ps$' '/(INSTANCE u3)/,/IOPATH/s/(0\.1130::0\.1130)/(0.1110::0.1110)/'
sdf_edit sdf_fall_faster_than_opensta fail '^fall: Icarus 444\.0 ps, OpenSTA 447\.0 ps, 3\.0 ps apart$' '/(INSTANCE u2)/,/IOPATH/s/(0\.1788::0\.1788)/(0.1760::0.1760)/'
sdf_edit sdf_empty_max_keeps_specify_delay fail '^fall: Icarus 500\.0 ps, OpenSTA 447\.0 ps' '/(INSTANCE u1)/,/IOPATH/s/(0\.1552::0\.1552)/(0.1552::)/'
sdf_edit sdf_unknown_instance fail '^SDF ERROR: .*: Unable to find u9 in scope chain_bench\.dut\.$' 's/(INSTANCE u2)/(INSTANCE u9)/'
sdf_edit sdf_conditional_path fail '^SDF WARNING: .*: COND not supported\.$' '/(INSTANCE u2)/,/IOPATH/s/(IOPATH A X \(.*\)$/(COND A (IOPATH A X \1)/'
sdf_edit sdf_time_unit_ps fail '^sdf_delay: the SDF time unit is 1ps, the unit of verilog/aon33__inv_1\.v is 1ns$' 's/(TIMESCALE 1ns)/(TIMESCALE 1ps)/'
sdf_edit sdf_unreadable_time_unit fail '^sdf_delay: .*sdf_unreadable_time_unit\.sdf: unreadable time unit ns$' 's/(TIMESCALE 1ns)/(TIMESCALE ns)/'
check sdf_cut_short fail '^sdf_delay: Icarus did not annotate .*sdf_cut\.sdf cleanly' bash -c \
    "head -n 30 $sdf > $work/sdf_cut.sdf && ${sdf_delay[*]} $work/sdf_run --sdf $work/sdf_cut.sdf"

# missing inputs and tools
check sdf_missing fail "^sdf_delay: cannot read SDF $work/absent\.sdf\$" "${sdf_delay[@]}" "$work/sdf_run" --sdf "$work/absent.sdf"
check sdf_without_opensta fail '^sdf_delay: sta is not on PATH$' env PATH="$work/no_tools" "$PYTHON_EXE" tests/sdf_delay.py "$work/sdf_run"

# deliberate test bug: a copy of the inverter model without its timescale, in a copy of the tree
tree=$work/sdf_tree
check sdf_model_without_timescale fail '^sdf_delay: verilog/aon33__inv_1\.v: no `timescale$' bash -c \
    "mkdir -p $tree/tests/cases $tree/lib && cp -r verilog $tree/ && cp -r tests/cases/sdf $tree/tests/cases/ && cp lib/aon33__tt_025C_3v30.lib $tree/lib/ && sed -i '/^.timescale/d' $tree/verilog/aon33__inv_1.v && cd $tree && python3 $PWD/tests/sdf_delay.py $work/sdf_run"

# deliberate test bugs: copies of the script whose reports have no path, or a second path of one edge
check sdf_report_without_paths fail '^sdf_delay: the OpenSTA report has no rise path to y' bash -c \
    "sed 's/ -unconstrained//' tests/sdf_delay.py > $work/sdf_delay_bug.py && python3 $work/sdf_delay_bug.py $work/sdf_run"
check sdf_report_two_rise_paths fail '^sdf_delay: the OpenSTA report has two rise paths to y$' bash -c \
    "sed 's/-fall_to y/-rise_to y/' tests/sdf_delay.py > $work/sdf_delay_rise_twice.py && python3 $work/sdf_delay_rise_twice.py $work/sdf_run"

# kit comparison, whose unit tests build their Liberty text inside the test
check compare_kit_unit_tests pass '^OK$' python3 -m unittest discover -s studies/characterise -p 'test_*.py'

echo "scripts: $passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]

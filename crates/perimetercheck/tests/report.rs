mod common;

use common::{cell, Case};
use perimetercheck::report::Finding;
use std::process::Command;

fn damaged() -> (Case, perimetercheck::report::Audit) {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "RECT 0.575 1.115 0.865 2.955", "RECT 0.675 1.115 0.965 2.955");
    let audit = case.audit(&["grid", "lef", "abutment"]).unwrap();
    (case, audit)
}

#[test]
fn json_holds_a_row_for_each_finding() {
    let (case, audit) = damaged();
    audit.write(&case.path("report")).unwrap();
    let text = std::fs::read_to_string(case.path("report/aon33.json")).unwrap();
    let json: serde_json::Value = serde_json::from_str(&text).unwrap();
    let rows = json["findings"].as_array().unwrap();
    assert_eq!(rows.len(), 3);
    let off_track = rows.iter().find(|row| row["check"] == "grid").unwrap();
    assert_eq!(off_track["cell"], "aon33__inv_1");
    assert_eq!(off_track["layer"], "met1");
    assert_eq!(off_track["location"], serde_json::json!([0.675, 1.115, 0.965, 2.955]));
}

fn table(summary: &str) -> Vec<&str> {
    summary.lines().skip_while(|line| !line.starts_with("check ")).take_while(|line| !line.starts_with("note: ") && *line != "CLEAN" && *line != "FINDINGS").collect()
}

#[test]
fn summary_counts_each_check() {
    let (_, audit) = damaged();
    let summary = audit.summary();
    let rows: Vec<Vec<&str>> = table(&summary).iter().map(|row| row.split_whitespace().collect()).collect();
    assert_eq!(rows, [["check", "findings", "cells"], ["grid", "1", "1"], ["lef", "2", "1"], ["abutment", "0", "0"]], "{summary}");
    assert!(summary.ends_with("FINDINGS\n"), "{summary}");
}

fn spans(row: &str) -> Vec<(usize, usize)> {
    let mut spans = Vec::new();
    let mut start = None;
    for (index, character) in row.char_indices().chain([(row.len(), ' ')]) {
        match (character == ' ', start) {
            (false, None) => start = Some(index),
            (true, Some(from)) => {
                spans.push((from, index));
                start = None;
            }
            _ => {}
        }
    }
    spans
}

#[test]
fn summary_columns_line_up_for_any_check_name() {
    let (_, mut audit) = damaged();
    let finding = audit.findings[0].clone();
    for count in [1, 12, 12345] {
        audit.findings.extend((0..count).map(|index| Finding { check: "a_check_with_a_long_name".into(), cell: format!("cell_{index}"), ..finding.clone() }));
        for checks in [vec!["grid", "minimum_edges", "lef"], vec!["minimum_edges", "grid", "a_check_with_a_long_name"], vec!["a_check_with_a_long_name", "lef"]] {
            audit.checks = checks.iter().map(|check| check.to_string()).collect();
            let summary = audit.summary();
            let rows = table(&summary);
            assert_eq!(rows.len(), checks.len() + 1, "{summary}");

            // names start at the left edge, and each count ends under the end of its heading
            let header = spans(rows[0]);
            for row in &rows {
                let fields = spans(row);
                assert_eq!(fields.len(), 3, "{summary}");
                assert_eq!(fields[0].0, 0, "{row:?} in\n{summary}");
                assert_eq!((fields[1].1, fields[2].1), (header[1].1, header[2].1), "{row:?} in\n{summary}");
            }
        }
    }
}

/// KLayout reads the report database and finds an item for each finding, in the cell that it names.
#[test]
fn klayout_reads_the_report_database() {
    let (case, audit) = damaged();
    audit.write(&case.path("report")).unwrap();
    let script = "import sys\nimport klayout.db\nimport klayout.rdb as rdb\ndatabase = rdb.ReportDatabase('')\ndatabase.load(sys.argv[1])\n\
                  cells = [database.cell_by_id(item.cell_id()).name() for item in database.each_item()]\n\
                  boxes = [str(value.box()) for item in database.each_item() for value in item.each_value() if value.is_box()]\n\
                  print(database.num_items(), ' '.join(sorted(set(cells))), boxes[0] if boxes else '')\n";
    let output = Command::new("python3").arg("-c").arg(script).arg(case.path("report/aon33.lyrdb")).output().expect("python3 runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(printed.starts_with("3 aon33__inv_1 (0.675,1.115;0.965,2.955)"), "{printed}");
}

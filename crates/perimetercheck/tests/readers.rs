mod common;

use common::{aon33, audit, cases, root, Case};
use perimetercheck::abstracts;

/// The planted description `name` with its GDS and LEF patterns pointed at a freshly drawn aon33.
fn planted(name: &str) -> Result<perimetercheck::report::Audit, String> {
    let case = Case::new(&aon33());
    let text = std::fs::read_to_string(cases().join(format!("{name}.toml"))).unwrap();
    let text = text
        .replace("build/gds/aon33__*.gds", &case.path("cells.gds").display().to_string())
        .replace("build/lef/aon33__*.lef", &case.path("cells.lef").display().to_string());
    std::fs::write(case.path(&format!("{name}.toml")), text).unwrap();
    audit(&case.path(&format!("{name}.toml")), case.directory.path(), &["grid", "lef", "abutment"])
}

fn error(result: Result<perimetercheck::report::Audit, String>) -> String {
    match result {
        Ok(audit) => panic!("the audit ran, with {} findings", audit.findings.len()),
        Err(message) => message,
    }
}

#[test]
fn statements_that_lef21_rejects_are_stripped_and_reported() {
    let scratch = tempfile::tempdir().unwrap();
    let read = abstracts::read(&[cases().join("properties.lef")], scratch.path()).unwrap();
    let stripped: Vec<String> = read.stripped.iter().map(|entry| format!("{} {}", entry.line, entry.statement)).collect();
    assert_eq!(stripped, ["5 PROPERTYDEFINITIONS", "9 MANUFACTURINGGRID 0.005 ;", "10 LAYER met1", "31 PROPERTY maskLayoutSubType \"abstract\"", "32 PROPERTY prCellType"]);
    let planted = &read.macros["planted_property"];
    assert_eq!(planted.size, Some((960, 4070)));
    assert_eq!(planted.pins[0].shapes[0].bounds(), perimetercheck::polygon::Box::new(95, 1115, 385, 2955));
}

#[test]
fn statement_neither_parsed_nor_stripped_fails_with_its_line() {
    let scratch = tempfile::tempdir().unwrap();
    let message = abstracts::read(&[cases().join("unparsed.lef")], scratch.path()).unwrap_err();
    assert!(message.contains("unparsed.lef:8: lef21 cannot parse the statement at \"EEQ\""), "{message}");
}

#[test]
fn property_outside_a_macro_is_not_stripped() {
    let scratch = tempfile::tempdir().unwrap();
    let message = abstracts::read(&[cases().join("library_property.lef")], scratch.path()).unwrap_err();
    assert!(message.contains("library_property.lef:4: lef21 cannot parse the statement at \"PROPERTY\""), "{message}");
}

#[test]
fn hdll_statements_are_stripped() {
    let Ok(pdk) = std::env::var("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
    let scratch = tempfile::tempdir().unwrap();
    let read = abstracts::read(&[std::path::PathBuf::from(pdk).join("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef")], scratch.path()).unwrap();
    assert_eq!(read.stripped.iter().filter(|entry| entry.statement.starts_with("PROPERTYDEFINITIONS")).count(), 1);
    assert_eq!(read.stripped.iter().filter(|entry| entry.statement.starts_with("PROPERTY ")).count(), 3 * read.macros.len());
}

#[test]
fn missing_description_fails() {
    let scratch = tempfile::tempdir().unwrap();
    let message = error(audit(&cases().join("absent.toml"), scratch.path(), &["grid"]));
    assert!(message.contains("absent.toml: cannot read"), "{message}");
}

#[test]
fn garbled_description_fails_with_its_line() {
    let scratch = tempfile::tempdir().unwrap();
    let message = error(audit(&cases().join("garbled.toml"), scratch.path(), &["grid"]));
    assert!(message.contains("garbled.toml:2:") || message.contains("garbled.toml:3:"), "{message}");
}

#[test]
fn description_with_an_unknown_key_fails() {
    assert!(error(planted("unknown_key")).contains("unknown field `row_height`"));
}

#[test]
fn description_naming_an_unknown_rule_fails() {
    assert!(error(planted("unknown_rule")).contains("has no rule nwell.99 on nwell"));
}

#[test]
fn description_naming_a_width_rule_as_spacing_fails() {
    assert!(error(planted("wrong_kind")).contains("rule nwell.1 is a Width rule, not a Spacing rule"));
}

#[test]
fn missing_gds_fails() {
    assert!(error(planted("missing_gds")).contains("GDS tests/cases/perimetercheck/absent/*.gds matches no file"));
}

#[test]
fn missing_lef_fails() {
    assert!(error(planted("missing_lef")).contains("LEF tests/cases/perimetercheck/absent.lef matches no file"));
}

#[test]
fn garbled_gds_fails() {
    assert!(error(planted("garbled_gds")).contains("garbled.gds: cannot read GDS"));
}

#[test]
fn cut_gds_fails() {
    let case = Case::new(&aon33());
    let bytes = std::fs::read(case.path("cells.gds")).unwrap();
    std::fs::write(case.path("cells.gds"), &bytes[..bytes.len() / 2]).unwrap();
    let message = error(case.audit(&["grid"]));
    assert!(message.contains("cells.gds: cannot read GDS"), "{message}");
}

#[test]
fn garbled_lef_fails() {
    let case = Case::new(&[common::cell("aon33__inv_1")]);
    case.edit("cells.lef", "    SYMMETRY X Y ;\n    SITE aon33_site ;\n    PIN A ", "    SYMMETRY X Y ;\n    SITE aon33_site ;\n    PIN A B C ");
    let message = error(case.audit(&["grid"]));
    assert!(message.contains("cells.lef:") && message.contains("lef21 cannot parse"), "{message}");
}

#[test]
fn lef_layer_missing_from_the_description_fails() {
    let message = error(planted("unknown_lef_layer"));
    assert!(message.contains("LEF layer pwell is not in"), "{message}");
}

#[test]
fn unknown_check_fails() {
    let case = Case::new(&aon33());
    assert!(error(case.audit(&["density"])).contains("no check density"));
}

#[test]
fn kit_libraries_are_read_where_they_lie() {
    for name in ["hd", "hdll"] {
        let text = std::fs::read_to_string(root().join(format!("tech/libraries/{name}.toml"))).unwrap();
        assert!(text.contains("gds = [\"$PDK_ROOT/") && text.contains("lef = [\"$PDK_ROOT/"), "{name} is read from the kit");
    }
}

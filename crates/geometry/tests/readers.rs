mod common;

use geometry::{Rules, Template};
use std::path::Path;

fn rules_text() -> String {
    std::fs::read_to_string(common::root().join("tech/rules.toml")).unwrap()
}

fn template_text() -> String {
    std::fs::read_to_string(common::root().join("tech/template.toml")).unwrap()
}

/// Replaces the first `old` after the row or section that starts with `anchor`, and gives the line of the change.
fn edit(text: &str, anchor: &str, old: &str, new: &str) -> (String, usize) {
    let start = text.find(anchor).unwrap_or_else(|| panic!("no {anchor}"));
    let offset = start + text[start..].find(old).unwrap_or_else(|| panic!("no {old} after {anchor}"));
    let mut edited = text.to_string();
    edited.replace_range(offset..offset + old.len(), new);
    (edited, text[..offset].matches('\n').count() + 1)
}

fn rules_error(anchor: &str, old: &str, new: &str) -> (String, usize) {
    let (text, line) = edit(&rules_text(), anchor, old, new);
    (Rules::parse(Path::new("rules.toml"), &text).unwrap_err(), line)
}

fn template_error(anchor: &str, old: &str, new: &str) -> String {
    let (text, _) = edit(&template_text(), anchor, old, new);
    match Template::parse(Path::new("template.toml"), &text) {
        Err(error) => error,
        Ok(template) => template.check_budget(&common::technology().rules).unwrap_err(),
    }
}

#[test]
fn project_files_load() {
    let technology = common::technology();
    assert_eq!(technology.rule("li.3"), 205);
    assert_eq!(technology.rule("hvntm.3"), 225);
    assert_eq!(technology.rule("difftap.3"), 325);
    assert_eq!(technology.template.row_height, 4070);
}

#[test]
fn relaxed_value_one_step_off_fails_in_both_directions() {
    let anchor = "name = \"li.3\"";
    let text = rules_text();
    let row = text[..text.find(anchor).unwrap()].rfind("[[rule]]").unwrap();
    let row_line = text[..row].matches('\n').count() + 1;
    for wrong in ["relaxed = 0.21", "relaxed = 0.2"] {
        let (error, _) = rules_error(anchor, "relaxed = 0.205", wrong);
        assert!(error.starts_with(&format!("rules.toml:{row_line}:")), "{error}");
        assert!(error.contains("li.3"), "{error}");
    }
    let (text, _) = edit(&rules_text(), anchor, "relaxed = 0.205", "relaxed = 0.205");
    assert!(Rules::parse(Path::new("rules.toml"), &text).is_ok());
}

#[test]
fn exact_size_must_not_be_relaxed() {
    let (error, _) = rules_error("name = \"licon.1\"", "relaxed = 0.17", "relaxed = 0.175");
    assert!(error.contains("licon.1"), "{error}");
}

#[test]
fn malformed_rows_fail() {
    let anchor = "name = \"m1.2\"";
    for (old, new, says) in [
        ("kind = \"spacing\"", "kind = \"gap\"", "unknown kind"),
        ("layers = [\"met1\"]", "layers = [\"metal1\"]", "unknown layer"),
        ("deck = \"klayout\"", "deck = \"calibre\"", "unknown deck"),
        ("minimum = 0.14", "minimum = 0.0", "not a positive"),
        ("minimum = 0.14", "minimum = 0.1405", "not a positive whole nm"),
        ("layers = [\"met1\"]", "layers = [\"met1\", \"met2\", \"li1\"]", "3 layers"),
    ] {
        let (error, _) = rules_error(anchor, old, new);
        assert!(error.contains(says), "{new}: {error}");
        assert!(error.starts_with("rules.toml:"), "{error}");
    }
    let (error, _) = rules_error(anchor, "deck = \"klayout\"", "deck = \"klayout\"\nwidth = 1");
    assert!(error.contains("unknown field"), "{error}");
}

#[test]
fn duplicate_rule_of_one_deck_fails() {
    let text = rules_text() + "\n[[rule]]\nname = \"m1.2\"\nkind = \"spacing\"\nlayers = [\"met1\"]\nminimum = 0.14\nrelaxed = 0.17\ndeck = \"klayout\"\nsource = \"copy\"\n";
    let error = Rules::parse(Path::new("rules.toml"), &text).unwrap_err();
    assert!(error.contains("already"), "{error}");
}

#[test]
fn unknown_rule_name_fails() {
    assert!(common::technology().rules.drawing("nokit.1").unwrap_err().contains("no rule named nokit.1"));
}

#[test]
fn missing_and_garbled_files_fail_with_their_name_and_line() {
    let missing = Rules::load(Path::new("tests/cases/readers/absent.toml")).unwrap_err();
    assert!(missing.contains("absent.toml"), "{missing}");
    let missing = Template::load(Path::new("tests/cases/readers/absent.toml")).unwrap_err();
    assert!(missing.contains("absent.toml"), "{missing}");
    let garbled = common::root().join("tests/cases/readers/garbled.toml");
    let error = Rules::load(&garbled).unwrap_err();
    assert!(error.contains("garbled.toml:5:") || error.contains("garbled.toml:4:"), "{error}");
    let error = Template::load(&garbled).unwrap_err();
    assert!(error.contains("garbled.toml:"), "{error}");
}

#[test]
fn template_limits_one_step_past_fail() {
    let cases = [
        ("row_height", "row_height = 4.07", "row_height = 4.072", "off the"),
        ("[site]", "height = 4.07", "height = 4.075", "differs from the row height"),
        ("[tracks.met1]", "count = 11", "count = 12", "do not fit"),
        ("[tracks.met1]", "signal = [1, 9]", "signal = [1, 11]", "outside"),
        ("[tracks.met2]", "direction = \"vertical\"", "direction = \"horizontal\"", "must be vertical"),
        ("[bands.hvntm]", "overhang = 0.265", "overhang = 0.26", "overhang the cell sides equally"),
        ("[bands.nsdm]", "top = 1.85", "top = 1.855", "meet at the nwell edge"),
        ("[devices]", "nmos_top = 1.44", "nmos_top = 1.445", "hvntm.3"),
        ("[devices]", "pmos_bottom = 2.25", "pmos_bottom = 2.245", "difftap.17"),
        ("[devices]", "nmos_top = 1.44", "nmos_top = 1.85", "between VGND and the nwell"),
    ];
    for (anchor, old, new, says) in cases {
        let error = template_error(anchor, old, new);
        assert!(error.contains(says), "{new}: {error}");
        assert!(error.starts_with("template.toml:"), "{error}");
    }
}

#[test]
fn template_budget_at_the_limit_passes() {
    let (text, _) = edit(&template_text(), "[devices]", "nmos_top = 1.44", "nmos_top = 1.44");
    let template = Template::parse(Path::new("template.toml"), &text).unwrap();
    template.check_budget(&common::technology().rules).unwrap();
}

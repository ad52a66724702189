mod common;

use geometry::rules::relaxed_value;
use geometry::{Rules, Template};
use std::path::Path;

fn rules_text() -> String {
    std::fs::read_to_string(common::root().join("tech/rules.toml")).unwrap()
}

fn template_text() -> String {
    std::fs::read_to_string(common::root().join("tech/template.toml")).unwrap()
}

fn ceil_div(value: i64, divisor: i64) -> i64 {
    (value + divisor - 1) / divisor
}

fn um(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

fn line_starting(text: &str, from: usize, prefix: &str) -> usize {
    text.lines().enumerate().skip(from - 1).find(|(_, line)| line.trim_start().starts_with(prefix)).unwrap_or_else(|| panic!("no line {prefix}")).0 + 1
}

/// Sets `key` in `[section]` (the top level where `section` is empty) and gives the text with the line of the key.
fn set(text: &str, section: &str, key: &str, value: &str) -> (String, usize) {
    let start = if section.is_empty() { 1 } else { line_starting(text, 1, &format!("[{section}]")) };
    let line = line_starting(text, start, &format!("{key} ="));
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[line - 1] = format!("{key} = {value}");
    (lines.join("\n") + "\n", line)
}

/// Value of `key` in `[section]` of the committed template, in nm.
fn get(section: &str, key: &str) -> i64 {
    let text = template_text();
    let start = if section.is_empty() { 1 } else { line_starting(&text, 1, &format!("[{section}]")) };
    let line = text.lines().nth(line_starting(&text, start, &format!("{key} =")) - 1).unwrap();
    let value: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
    (value * 1000.0).round() as i64
}

/// The template error of a text, whether the reader or the budget against the project's rules gives it.
fn template_result(text: &str) -> Result<(), String> {
    let template = Template::parse(Path::new("template.toml"), text)?;
    template.check_budget(&common::technology().rules)
}

/// The edits, applied together to the committed template, must fail on the line of the last one with the given words.
fn assert_fails(edits: &[(&str, &str, &str)], says: &str) {
    let mut text = template_text();
    let mut line = 0;
    for (section, key, value) in edits {
        (text, line) = set(&text, section, key, value);
    }
    let error = template_result(&text).expect_err(&format!("{edits:?} passed"));
    assert!(error.starts_with(&format!("template.toml:{line}: ")), "{edits:?}: {error}");
    assert!(error.contains(says), "{edits:?}: {error}");
}

fn assert_passes(edits: &[(&str, &str, &str)]) {
    let mut text = template_text();
    for (section, key, value) in edits {
        (text, _) = set(&text, section, key, value);
    }
    if let Err(error) = template_result(&text) {
        panic!("{edits:?}: {error}");
    }
}

fn rule_line(text: &str, name: &str) -> usize {
    let anchor = text.find(&format!("name = \"{name}\"")).unwrap();
    text[..text[..anchor].rfind("[[rule]]").unwrap()].matches('\n').count() + 1
}

fn rules_error(text: &str) -> String {
    Rules::parse(Path::new("rules.toml"), text).unwrap_err()
}

#[test]
fn project_files_load() {
    let technology = common::technology();
    technology.template.check_budget(&technology.rules).unwrap();
    geometry::generators::library(&technology).unwrap();
}

#[test]
fn relaxed_value_matches_hand_rounding() {
    // 0.17 x 1.2 = 0.204 and 0.185 x 1.2 = 0.222 round up to the grid; 0.25 x 1.2 = 0.30 and 0.84 x 1.2 = 1.008
    for (minimum, relaxed) in [(170, 205), (185, 225), (250, 300), (840, 1010), (5, 10)] {
        assert_eq!(relaxed_value(minimum), relaxed, "minimum {minimum}");
    }
}

#[test]
fn relaxed_value_one_step_off_fails_in_both_directions() {
    let text = rules_text();
    let row = rule_line(&text, "li.3");
    let minimum_line = line_starting(&text, row, "minimum =");
    let minimum: f64 = text.lines().nth(minimum_line - 1).unwrap().split('=').nth(1).unwrap().trim().parse().unwrap();
    let minimum = (minimum * 1000.0).round() as i64;
    let relaxed = ceil_div(minimum * 12, 50) * 5;
    let relaxed_line = line_starting(&text, row, "relaxed =");
    let with = |value: i64| {
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[relaxed_line - 1] = format!("relaxed = {}", um(value));
        lines.join("\n")
    };
    for wrong in [relaxed + 5, relaxed - 5] {
        let error = rules_error(&with(wrong));
        assert!(error.starts_with(&format!("rules.toml:{row}: rule li.3:")), "{error}");
    }
    Rules::parse(Path::new("rules.toml"), &with(relaxed)).unwrap();
}

#[test]
fn exact_size_must_not_be_relaxed() {
    let text = rules_text();
    let row = rule_line(&text, "licon.1");
    let line = line_starting(&text, row, "relaxed =");
    let minimum = common::technology().rules.rows.iter().find(|rule| rule.name == "licon.1").unwrap().minimum;
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[line - 1] = format!("relaxed = {}", um(minimum + 5));
    let error = rules_error(&lines.join("\n"));
    assert!(error.starts_with(&format!("rules.toml:{row}: rule licon.1:")), "{error}");
}

#[test]
fn malformed_rows_fail() {
    let text = rules_text();
    let row = rule_line(&text, "m1.2");
    for (key, value, says) in [
        ("kind", "\"gap\"", "unknown kind"),
        ("layers", "[\"metal1\"]", "unknown layer"),
        ("deck", "\"nodeck\"", "unknown deck"),
        ("minimum", "0.0", "not a positive"),
        ("minimum", "0.1405", "not a positive whole nm"),
        ("layers", "[\"met1\", \"met2\", \"li1\"]", "3 layers"),
    ] {
        let line = line_starting(&text, row, &format!("{key} ="));
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[line - 1] = format!("{key} = {value}");
        let error = rules_error(&lines.join("\n"));
        assert!(error.starts_with(&format!("rules.toml:{row}: ")), "{value}: {error}");
        assert!(error.contains(says), "{value}: {error}");
    }
    let line = line_starting(&text, row, "deck =");
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines.insert(line, "width = 1".into());
    let error = rules_error(&lines.join("\n"));
    assert!(error.starts_with(&format!("rules.toml:{}: ", line + 1)), "{error}");
    assert!(error.contains("unknown field"), "{error}");
}

#[test]
fn duplicate_rule_of_one_deck_fails() {
    let text = rules_text();
    let first = rule_line(&text, "m1.2");
    let duplicate = text.lines().count() + 2;
    let text = text + "\n[[rule]]\nname = \"m1.2\"\nkind = \"spacing\"\nlayers = [\"met1\"]\nminimum = 0.14\nrelaxed = 0.17\ndeck = \"klayout\"\nsource = \"copy\"\n";
    let error = rules_error(&text);
    assert!(error.starts_with(&format!("rules.toml:{duplicate}: ")), "{error}");
    assert!(error.contains(&format!("already has it at line {first}")), "{error}");
}

#[test]
fn drawing_value_is_the_larger_of_two_decks_in_either_order() {
    let magic = "[[rule]]\nname = \"difftap.3\"\nkind = \"spacing\"\nlayers = [\"diff\"]\nminimum = 0.3\nrelaxed = 0.36\ndeck = \"magic\"\nsource = \"a\"\n";
    let klayout = "[[rule]]\nname = \"difftap.3\"\nkind = \"spacing\"\nlayers = [\"diff\"]\nminimum = 0.27\nrelaxed = 0.325\ndeck = \"klayout\"\nsource = \"b\"\n";
    for (text, magic_line) in [(format!("{magic}\n{klayout}"), 1), (format!("{klayout}\n{magic}"), 10)] {
        let rules = Rules::parse(Path::new("rules.toml"), &text).unwrap();
        assert_eq!(rules.drawing("difftap.3").unwrap(), 360);
        assert_eq!(rules.drawing_rule("difftap.3").unwrap().line, magic_line);
    }
}

#[test]
fn unknown_rule_name_fails() {
    let error = common::technology().rules.drawing("nokit.1").unwrap_err();
    assert!(error.ends_with("tech/rules.toml: no rule named nokit.1"), "{error}");
}

#[test]
fn missing_and_garbled_files_fail_with_their_name_and_line() {
    let missing = Rules::load(Path::new("tests/cases/readers/absent.toml")).unwrap_err();
    assert!(missing.starts_with("tests/cases/readers/absent.toml: cannot read"), "{missing}");
    let missing = Template::load(Path::new("tests/cases/readers/absent.toml")).unwrap_err();
    assert!(missing.starts_with("tests/cases/readers/absent.toml: cannot read"), "{missing}");

    // the array opened on line 4 is not closed, which the parser sees at the key on line 5
    let garbled = common::root().join("tests/cases/readers/garbled.toml");
    let error = Rules::load(&garbled).unwrap_err();
    assert!(error.starts_with(&format!("{}:5: ", garbled.display())), "{error}");
    let error = Template::load(&garbled).unwrap_err();
    assert!(error.starts_with(&format!("{}:5: ", garbled.display())), "{error}");
}

fn reader_error(name: &str, text: &str) -> String {
    match name {
        "rules.toml" => rules_error(text),
        _ => Template::parse(Path::new(name), text).map(|_| ()).unwrap_err(),
    }
}

#[test]
fn files_cut_short_fail_with_a_sentence() {
    for (name, text) in [("rules.toml", rules_text()), ("template.toml", template_text())] {
        let text = text.trim_end();
        let last = text.lines().count();
        let head = &text[..text.rfind('\n').unwrap() + 1];
        let key = text.lines().last().unwrap().split('=').next().unwrap();
        for (tail, says) in [
            ("=", "the file ends where a value should follow `=`, so it was cut short"),
            ("= ", "the file ends where a value should follow `=`, so it was cut short"),
            ("=\n\n# end\n", "the file ends inside a table, key or value (invalid string, expected `\"`, `'`), so it was cut short"),
            ("= [1,", "the file ends inside a table, key or value (invalid array, expected `]`), so it was cut short"),
        ] {
            let error = reader_error(name, &format!("{head}{key}{tail}"));
            assert_eq!(error, format!("{name}:{last}: {says}"), "{name} cut to {key}{tail:?}");
        }
    }
}

#[test]
fn empty_files_fail_with_a_sentence() {
    for name in ["rules.toml", "template.toml"] {
        for (text, says) in [("", "the file is empty"), (" \n\n", "the file is empty"), ("# rules\n\n  # of sky130\n", "the file holds only comments")] {
            assert_eq!(reader_error(name, text), format!("{name}: {says}"), "{text:?}");
        }
    }
}

#[test]
fn missing_template_key_names_its_section() {
    let text = template_text();
    let section = line_starting(&text, 1, "[tracks.met1]");
    let count = line_starting(&text, section, "count =");
    let mut lines: Vec<&str> = text.lines().collect();
    lines.remove(count - 1);
    let error = Template::parse(Path::new("template.toml"), &lines.join("\n")).unwrap_err();
    assert!(error.starts_with(&format!("template.toml:{section}: ")), "{error}");
    assert!(error.contains("count"), "{error}");
}

#[test]
fn values_fixed_by_the_specification_one_step_off_fail() {
    // row 4.07, site 0.48 and met1 pitch 0.37, one grid step either side
    for value in ["4.065", "4.075"] {
        assert_fails(&[("", "row_height", value)], "specification fixes");
    }
    for value in ["0.475", "0.485"] {
        assert_fails(&[("site", "width", value)], "specification fixes");
    }
    for value in ["0.365", "0.375"] {
        assert_fails(&[("tracks.met1", "pitch", value)], "specification fixes");
    }
}

#[test]
fn tracks_one_step_off_fail() {
    let met1 = get("tracks.met1", "pitch");
    let site = get("site", "width");
    for offset in [met1 / 2 - 5, met1 / 2 + 5] {
        assert_fails(&[("tracks.met1", "offset", &um(offset))], "half a pitch");
    }
    let count = get("", "row_height") / met1;
    for wrong in [count - 1, count + 1] {
        assert_fails(&[("tracks.met1", "count", &wrong.to_string())], "do not fill the row");
    }
    for pitch in [site - 5, site + 5] {
        assert_fails(&[("tracks.met2", "pitch", &um(pitch))], "met2 pitch must equal the site width");
    }
    for offset in [site / 2 - 5, site / 2 + 5] {
        assert_fails(&[("tracks.met2", "offset", &um(offset))], "site centres");
    }
    assert_passes(&[("tracks.met1", "offset", &um(met1 / 2)), ("tracks.met2", "offset", &um(site / 2))]);
}

#[test]
fn pins_must_cover_three_tracks() {
    assert_fails(&[("pins", "minimum_tracks", "2")], "at least 3 met1 tracks");
    assert_passes(&[("pins", "minimum_tracks", "3")]);
}

#[test]
fn nmos_one_step_closer_to_vgnd_fails() {
    // own finding A: the NMOS of mirrored rows stay 1.10 um apart
    assert_fails(&[("devices", "nmos_bottom", "0.545")], "regrown hvntm");
    assert_passes(&[("devices", "nmos_bottom", "0.55")]);
}

#[test]
fn budget_one_step_past_each_relaxed_rule_fails() {
    let rules = common::technology().rules;
    let relaxed = |name: &str| rules.drawing(name).unwrap();
    let grid = get("", "grid");
    let nmos_top = get("devices", "nmos_top");
    let nwell_bottom = get("bands.nwell", "bottom");
    let power = get("rails", "power");

    // hvntm.3 alone: the hvntm band one step low over the NMOS band
    assert_passes(&[("bands.hvntm", "top", &um(nmos_top + relaxed("hvntm.3"))), ("devices", "nmos_top", &um(nmos_top))]);
    assert_fails(&[("bands.hvntm", "top", &um(nmos_top + relaxed("hvntm.3") - grid)), ("devices", "nmos_top", &um(nmos_top))], "hvntm.3");

    // difftap.9 alone: hvntm raised out of the way, the NMOS band one step closer to the nwell
    let limit = nwell_bottom - relaxed("difftap.9");
    let clear = um(limit + grid + relaxed("hvntm.3"));
    assert_passes(&[("bands.hvntm", "top", &clear), ("devices", "nmos_top", &um(limit))]);
    assert_fails(&[("bands.hvntm", "top", &clear), ("devices", "nmos_top", &um(limit + grid))], "difftap.9");

    // difftap.17
    let limit = nwell_bottom + relaxed("difftap.17");
    assert_passes(&[("devices", "pmos_bottom", &um(limit))]);
    assert_fails(&[("devices", "pmos_bottom", &um(limit - grid))], "difftap.17");

    // poly end cap and half the poly spacing between the PMOS band and VPWR
    let half_space = ceil_div(ceil_div(relaxed("poly.2"), 2), grid) * grid;
    let limit = power - relaxed("poly.8") - half_space;
    assert_passes(&[("devices", "pmos_top", &um(limit))]);
    assert_fails(&[("devices", "pmos_top", &um(limit + grid))], "poly end cap");

    // tap cell: the hvntm strip under the p-tap, a p-tap one cut high under the PMOS band, and the n-tap island
    // inside the nwell and under the psdm strip along VPWR
    let lowest = relaxed("hvntm.1") + relaxed("hvntm.3");
    assert_passes(&[("tap", "ptap_bottom", &um(lowest))]);
    assert_fails(&[("tap", "ptap_bottom", &um(lowest - grid))], "hvntm.1");
    let highest = get("devices", "pmos_bottom") - relaxed("difftap.20") - relaxed("licon.1") - 2 * relaxed("licon.5a");
    assert_passes(&[("tap", "ptap_bottom", &um(highest))]);
    assert_fails(&[("tap", "ptap_bottom", &um(highest + grid))], "difftap.20");
    let lowest = nwell_bottom + relaxed("difftap.19") - relaxed("nsd.5b");
    assert_passes(&[("tap", "ntap_island_bottom", &um(lowest))]);
    assert_fails(&[("tap", "ntap_island_bottom", &um(lowest - grid))], "difftap.19");
    let highest = power - relaxed("psdm.2");
    assert_passes(&[("tap", "ntap_island_top", &um(highest))]);
    assert_fails(&[("tap", "ntap_island_top", &um(highest + grid))], "psdm.2");
}

#[test]
fn ntap_island_must_lie_in_the_psdm_band() {
    let bottom = get("tap", "ntap_island_bottom");
    assert_fails(&[("tap", "ntap_island_top", &um(bottom))], "the n-tap island must lie in the psdm band");
    assert_fails(&[("tap", "ntap_island_top", &um(get("bands.psdm", "top")))], "the n-tap island must lie in the psdm band");
}

#[test]
fn budget_error_names_both_files_and_lines() {
    let text = template_text();
    let (text, _) = set(&text, "bands.hvntm", "top", &um(get("devices", "nmos_top") + common::technology().rules.drawing("hvntm.3").unwrap() - get("", "grid")));
    let (text, line) = set(&text, "devices", "nmos_top", &um(get("devices", "nmos_top")));
    let error = template_result(&text).unwrap_err();
    let rules = rules_text();
    assert!(error.starts_with(&format!("template.toml:{line}: hvntm enclosure")), "{error}");
    assert!(error.ends_with(&format!("tech/rules.toml:{})", rule_line(&rules, "hvntm.3"))), "{error}");
}

#[test]
fn template_relations_fail_on_the_changed_line() {
    let row_height = um(get("", "row_height"));
    let nwell_bottom = get("bands.nwell", "bottom");
    let overhang = get("bands.nwell", "overhang");
    let cases: [(&str, &str, String, &str); 8] = [
        ("", "row_height", "4.072".into(), "off the"),
        ("site", "height", um(get("site", "height") + 5), "differs from the row height"),
        ("tracks.met1", "signal", "[1, 11]".into(), "outside"),
        ("tracks.met2", "direction", "\"horizontal\"".into(), "must be vertical"),
        ("bands.hvntm", "overhang", um(overhang - 5), "overhang the cell sides equally"),
        ("bands.nsdm", "top", um(nwell_bottom + 5), "meet psdm at the nwell edge"),
        ("bands.psdm", "bottom", um(nwell_bottom - 5), "meet nsdm at the nwell edge"),
        ("devices", "nmos_top", um(nwell_bottom), "between VGND and the nwell"),
    ];
    for (section, key, value, says) in &cases {
        assert_fails(&[(section, key, value)], says);
    }
    assert_passes(&[("", "row_height", &row_height)]);
}

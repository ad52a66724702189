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

fn lef_error(file: &std::path::Path) -> String {
    let scratch = tempfile::tempdir().unwrap();
    match abstracts::read(&[file.to_path_buf()], scratch.path()) {
        Ok(read) => panic!("{} was read, with {} macros", file.display(), read.macros.len()),
        Err(message) => message,
    }
}

#[test]
fn empty_lef_fails_with_a_sentence() {
    for (name, says) in [("empty.lef", "the LEF file is empty"), ("blank.lef", "the LEF file is empty"), ("comments.lef", "the LEF file holds only comments")] {
        let message = lef_error(&cases().join(name));
        assert!(message.ends_with(&format!("{name}: {says}")), "{message}");
    }
}

#[test]
fn lef_cut_short_fails_with_a_sentence() {
    let text = std::fs::read_to_string(cases().join("properties.lef")).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    for (after, line) in [("VERSION 5.7 ;\n", 1), ("\nMACRO ", 16), ("MACRO maskLayoutSubType", 6), ("    PORT\n", 26), ("END planted_property\n", 34), ("END LIB", 36)] {
        let cut = &text[..text.find(after).unwrap() + after.len()];
        let file = scratch.path().join("cut.lef");
        std::fs::write(&file, cut).unwrap();
        let message = lef_error(&file);
        assert!(message.ends_with(&format!("cut.lef:{line}: the LEF file ends before END LIBRARY, so it was cut short or is incomplete")), "cut after {after:?}: {message}");
    }
}

#[test]
fn lef_without_a_macro_fails() {
    let message = lef_error(&cases().join("no_macro.lef"));
    assert!(message.ends_with("no_macro.lef: no MACRO in the LEF files"), "{message}");
}

#[test]
fn description_cut_short_fails_with_a_sentence() {
    let text = std::fs::read_to_string(root().join("tech/libraries/aon33.toml")).unwrap();
    let last = text.trim_end().lines().count();
    let scratch = tempfile::tempdir().unwrap();
    let cuts = [
        ("spacing =", "the file ends where a value should follow `=`, so it was cut short"),
        ("spacing = ", "the file ends where a value should follow `=`, so it was cut short"),
        ("spacing =\n", "the file ends inside a table, key or value (invalid string, expected `\"`, `'`), so it was cut short"),
        ("spacing = \"m2", "the file ends inside a table, key or value (invalid basic string), so it was cut short"),
    ];
    for (tail, says) in cuts {
        let cut = format!("{}{tail}", &text[..text.rfind("spacing = ").unwrap()]);
        let file = scratch.path().join("aon33.toml");
        std::fs::write(&file, &cut).unwrap();
        let message = error(audit(&file, scratch.path(), &["grid"]));
        assert_eq!(message, format!("{}:{last}: {says}", file.display()), "cut to {tail:?}");
    }
}

#[test]
fn empty_description_fails_with_a_sentence() {
    let scratch = tempfile::tempdir().unwrap();
    for (text, says) in [("", "the file is empty"), ("\n  \n", "the file is empty"), ("# aon33\n\n", "the file holds only comments")] {
        let file = scratch.path().join("aon33.toml");
        std::fs::write(&file, text).unwrap();
        let message = error(audit(&file, scratch.path(), &["grid"]));
        assert_eq!(message, format!("{}: {says}", file.display()), "{text:?}");
    }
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
fn virtual_supply_layer_without_tracks_fails() {
    assert!(error(planted("virtual_supply_without_tracks")).contains("layer met2 carries virtual supplies but has no tracks"));
}

#[test]
fn virtual_supply_layer_with_horizontal_tracks_alone_loads() {
    assert!(planted("virtual_supply_on_horizontal_tracks").is_ok());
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
fn garbled_gds_fails_with_a_sentence() {
    let message = error(planted("garbled_gds"));
    assert!(message.contains("garbled.gds: cannot read GDS: a record claims 18501 bytes, which no GDS record has, so the file is damaged or is not GDS"), "{message}");
}

/// The error of an audit of aon33 whose GDS bytes are replaced by `damage` of them.
fn damaged_gds(damage: &dyn Fn(Vec<u8>) -> Vec<u8>) -> String {
    let case = Case::new(&aon33());
    let bytes = std::fs::read(case.path("cells.gds")).unwrap();
    std::fs::write(case.path("cells.gds"), damage(bytes)).unwrap();
    error(case.audit(&["grid"]))
}

#[test]
fn cut_gds_fails() {
    for (name, cut) in [("halfway", None), ("after its header", Some(6))] {
        let message = damaged_gds(&|bytes| bytes[..cut.unwrap_or(bytes.len() / 2)].to_vec());
        assert!(message.ends_with("cells.gds: cannot read GDS: the file ends before its ENDLIB record, so it was cut short"), "cut {name}: {message}");
    }
}

#[test]
fn gds_with_an_empty_library_record_fails_with_a_sentence() {
    let message = damaged_gds(&|bytes| [&bytes[..6], &[0, 4, 1, 0]].concat());
    assert!(message.ends_with("cells.gds: cannot read GDS: a BGNLIB record of 0 bytes with no data cannot be decoded, so the file is damaged or is not GDS"), "{message}");
}

#[test]
fn gds_in_tenths_of_a_nanometre_fails() {
    let case = Case::new(&aon33());
    let mut library = geometry::gds::library("cells", &aon33());
    library.units = gds21::GdsUnits::new(1e-4, 1e-10);
    library.save(&case.path("cells.gds")).unwrap();
    let message = error(case.audit(&["grid"]));
    assert!(message.contains("cells.gds: the database unit is 1e-10 m, and the readers take 1 nm (1e-9 m) only"), "{message}");
}

#[test]
fn character_that_lef_cannot_lex_fails_with_its_line() {
    let case = Case::new(&[common::cell("aon33__inv_1")]);
    case.edit("cells.lef", "    SYMMETRY X Y ;\n", "    SYMMETRY X Y ; @\n");
    let message = error(case.audit(&["grid"]));
    assert!(message.ends_with("cells.lef:9: the character '@' cannot start a LEF word, number or string"), "{message}");
}

#[test]
fn garbled_lef_fails() {
    let case = Case::new(&[common::cell("aon33__inv_1")]);
    case.edit("cells.lef", "    SYMMETRY X Y ;\n    SITE aon33_site ;\n    PIN A ", "    SYMMETRY X Y ;\n    SITE aon33_site ;\n    PIN A B C ");
    let message = error(case.audit(&["grid"]));
    assert!(message.contains("cells.lef:11: lef21 cannot parse the statement at"), "{message}");
    assert!(!message.contains('{') && !message.contains("()"), "{message}");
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

/// Area and first moments of each GDS purpose of a merged cell, in nm^2 and nm^3.
fn moments(shapes: &[perimetercheck::polygon::Shape]) -> (i128, i128, i128) {
    let mut sums = (0i128, 0i128, 0i128);
    for contour in shapes.iter().flat_map(|shape| shape.contours.iter()) {
        for index in 0..contour.len() {
            let (x0, y0) = (contour[index].0 as i128, contour[index].1 as i128);
            let (x1, y1) = (contour[(index + 1) % contour.len()].0 as i128, contour[(index + 1) % contour.len()].1 as i128);
            let cross = x0 * y1 - x1 * y0;
            sums.0 += cross;
            sums.1 += (x0 + x1) * cross;
            sums.2 += (y0 + y1) * cross;
        }
    }
    sums
}

/// The hd spare cell places its parts mirrored, so its flattened area and moments on every purpose are held
/// to KLayout's flattening of the same structure.
#[test]
fn hierarchy_is_flattened_as_klayout_flattens_it() {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let gds = std::path::PathBuf::from(pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds");
    let name = "sky130_fd_sc_hd__macro_sparecell";
    let cells = perimetercheck::layout::read(std::slice::from_ref(&gds), &|structure| structure == name).unwrap();
    let mut ours = Vec::new();
    for (purpose, polygons) in &cells[name].polygons {
        let (area, x, y) = moments(&perimetercheck::polygon::merge(polygons));
        ours.push(format!("{}/{} {area} {x} {y}", purpose.0, purpose.1));
    }
    ours.sort();

    let script = "import sys\nimport klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\ncell = layout.cell(sys.argv[2])\n\
                  assert sum(1 for _ in cell.each_inst()) > 0\nrows = []\n\
                  for index in layout.layer_indexes():\n    region = db.Region(cell.begin_shapes_rec(index)).merged()\n    if region.is_empty():\n        continue\n\
                  \x20   sums = [0, 0, 0]\n    for polygon in region.each():\n\
                  \x20       contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]\n\
                  \x20       for number, points in enumerate(contours):\n\
                  \x20           area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))\n\
                  \x20           sign = (1 if area > 0 else -1) * (1 if number == 0 else -1)\n\
                  \x20           for a, b in zip(points, points[1:] + points[:1]):\n\
                  \x20               cross = (a.x * b.y - b.x * a.y) * sign\n\
                  \x20               sums[0] += cross\n                sums[1] += (a.x + b.x) * cross\n                sums[2] += (a.y + b.y) * cross\n\
                  \x20   info = layout.get_info(index)\n    rows.append(f'{info.layer}/{info.datatype} {sums[0]} {sums[1]} {sums[2]}')\n\
                  print('\\n'.join(sorted(rows)))\n";
    let output = std::process::Command::new("python3").arg("-c").arg(script).arg(&gds).arg(name).output().expect("python3 runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let theirs: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(String::from).collect();
    assert_eq!(ours, theirs);
}

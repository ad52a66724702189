mod common;

use geometry::{generators, lef, Layer, Rules, Technology, Template, Use};
use std::path::Path;

fn technology_with(rules: &str, template: &str) -> Result<Technology, String> {
    let rules = Rules::parse(Path::new("tech/rules.toml"), rules)?;
    let template = Template::parse(Path::new("tech/template.toml"), template)?;
    template.check_budget(&rules)?;
    Ok(Technology { rules, template })
}

fn read(name: &str) -> String {
    std::fs::read_to_string(common::root().join("tech").join(name)).unwrap()
}

/// The rules text with every row of one rule taken out.
fn without_rule(text: &str, name: &str) -> String {
    text.split("[[rule]]")
        .enumerate()
        .filter(|(index, row)| *index == 0 || !row.contains(&format!("name = \"{name}\"\n")))
        .map(|(_, row)| row)
        .collect::<Vec<_>>()
        .join("[[rule]]")
}

#[test]
fn a_missing_rule_fails_with_its_name_and_file() {
    let rules = read("rules.toml");
    let template = read("template.toml");
    let technology = common::technology();
    let mut names: Vec<&str> = technology.rules.rows.iter().map(|rule| rule.name.as_str()).collect();
    names.dedup();
    let mut refused = 0;
    for name in names {
        let result = technology_with(&without_rule(&rules, name), &template).and_then(|technology| generators::library(&technology));
        if let Err(error) = result {
            assert_eq!(error, format!("tech/rules.toml: no rule named {name}"));
            refused += 1;
        }
    }
    // rules that the generators and the budget read, at the least the gate length
    assert!(refused > 20, "only {refused} rules are needed");
    let error = technology_with(&without_rule(&rules, "poly.13"), &template).and_then(|technology| generators::library(&technology)).unwrap_err();
    assert_eq!(error, "tech/rules.toml: no rule named poly.13");
}

#[test]
fn pins_cover_the_template_minimum_of_tracks() {
    let technology = common::technology();
    let template = &technology.template;
    let cells = generators::library(&technology).unwrap();

    // the fewest tracks on which a via lands inside any signal pin
    let values = generators::Values::new(&technology).unwrap();
    let reach = values.via_reach();
    let mut fewest = i64::MAX;
    for cell in &cells {
        for pin in cell.pins.iter().filter(|pin| pin.use_ == Use::Signal) {
            for (layer, bar) in &pin.shapes {
                assert_eq!(*layer, Layer::Met1);
                let covered = (0..template.horizontal_count).map(|index| template.track_y(index)).filter(|&y| y - reach >= bar.bottom && y + reach <= bar.top).count();
                fewest = fewest.min(covered as i64);
            }
        }
    }
    assert!(fewest >= template.pin_minimum_tracks);

    // a template that asks for one track more than the shortest pin has
    let text = read("template.toml").replace(&format!("minimum_tracks = {}", template.pin_minimum_tracks), &format!("minimum_tracks = {}", fewest + 1));
    let stricter = technology_with(&read("rules.toml"), &text).unwrap();
    let panic = std::panic::catch_unwind(|| generators::library(&stricter)).unwrap_err();
    let message = panic.downcast_ref::<String>().unwrap();
    assert!(message.contains(&format!("covers {fewest} met1 tracks")), "{message}");
}

#[test]
fn inverter_widths_must_split_into_whole_fingers() {
    let technology = common::technology();
    let values = generators::Values::new(&technology).unwrap();
    let cell = generators::inv(&technology, &values, "aon33__inv_4", 3000, 6000, 4);
    assert_eq!(cell.on(Layer::Poly).filter(|poly| poly.height() > 2000).count(), 4);

    for (nmos, pmos) in [(3005, 6000), (3000, 6005)] {
        let panic = std::panic::catch_unwind(|| generators::inv(&technology, &values, "aon33__inv_4", nmos, pmos, 4)).unwrap_err();
        let message = panic.downcast_ref::<String>().unwrap();
        assert!(message.contains("do not split into 4 fingers"), "{message}");
    }
}

/// SHAPE ABUTMENT marks a rail: a power or ground pin whose every rectangle is centred on a row edge.
#[test]
fn only_rails_abut_in_lef() {
    let technology = common::technology();
    let header = generators::library(&technology).unwrap().into_iter().find(|cell| cell.name == "aon33__header_single").unwrap();
    let mut odd = header.clone();
    odd.add_pin("EDGE", geometry::Direction::Input, Use::Signal, Layer::Met1, geometry::Rect::new(960, -240, 1440, 240));
    let text = lef::library(&[odd], &technology.template).to_string().unwrap();
    let pin = |name: &str| {
        let start = text.find(&format!("PIN {name} ")).unwrap();
        text[start..start + text[start..].find(&format!("END {name} ")).unwrap()].to_string()
    };
    assert!(pin("VPWR").contains("SHAPE ABUTMENT"));
    assert!(pin("VGND").contains("SHAPE ABUTMENT"));
    assert!(!pin("VVPWR").contains("SHAPE ABUTMENT"));
    assert!(!pin("EDGE").contains("SHAPE ABUTMENT"));
}

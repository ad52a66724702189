mod common;

use common::{aon33, cases, cell, listed_miss, messages, redrawn, spacer, Case};
use geometry::{Cell, Layer, Rect};
use perimetercheck::report::Finding;
use std::path::Path;

fn contacts(cells: &[Cell]) -> Vec<Finding> {
    Case::new(cells).audit(&["contacts"]).unwrap().findings
}

fn drawn(name: &str, shapes: &[(Layer, (i64, i64, i64, i64))]) -> Cell {
    let mut cell = spacer(3);
    cell.name = name.to_string();
    for &(layer, (left, bottom, right, top)) in shapes {
        cell.add(layer, Rect::new(left, bottom, right, top));
    }
    cell
}

/// One mcon on a 0.29 um met1 bar `height` tall over a wide li1: the bar holds a second cut at ct.2 relaxed
/// (0.23 um) with m1.5 relaxed (0.075 um) above and below once it is 0.72 um tall.
fn met1_bar(height: i64) -> Cell {
    drawn("aon33__met1_bar", &[(Layer::Li1, (400, 1000, 1100, 3000)), (Layer::Met1, (595, 1200, 885, 1200 + height)), (Layer::Mcon, (655, 1275, 825, 1445))])
}

/// One mcon on a 0.17 um li1 bar `height` tall under a wide met1: the bar holds a second cut once it is
/// 0.57 um tall, since li1 needs no enclosure of mcon.
fn li1_bar(height: i64) -> Cell {
    drawn("aon33__li1_bar", &[(Layer::Met1, (400, 1000, 1100, 3000)), (Layer::Li1, (655, 1275, 825, 1275 + height)), (Layer::Mcon, (655, 1275, 825, 1445))])
}

#[test]
fn aon33_cells_have_no_contacts_finding() {
    let findings = contacts(&aon33());
    assert!(findings.is_empty(), "{}", messages(&findings));
}

#[test]
fn met1_bar_with_room_for_a_second_cut_is_found() {
    let findings = contacts(&[met1_bar(720)]);
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert_eq!(findings[0].message, "mcon joins li1 to met1 with one cut and has room for a second at ct.2 relaxed 0.23 um");
    assert_eq!(findings[0].location, [0.655, 1.275, 0.825, 1.445]);
}

#[test]
fn met1_bar_one_step_short_has_no_room() {
    let findings = contacts(&[met1_bar(715)]);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

#[test]
fn li1_bar_with_room_for_a_second_cut_is_found() {
    let findings = contacts(&[li1_bar(570)]);
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("mcon joins li1 to met1 with one cut"), "{}", messages(&findings));
}

#[test]
fn li1_bar_one_step_short_has_no_room() {
    let findings = contacts(&[li1_bar(565)]);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

/// The met1 bar with room, on li1 narrowed to the bar, and with `blocker` an mcon of another connection whose
/// relaxed spacing covers the only place for the second cut.
fn bar_beside(blocker: bool) -> Vec<Finding> {
    let mut bar = redrawn(&met1_bar(720), "aon33__met1_bar", Layer::Li1, &[(595, 1200, 885, 1920)]);
    if blocker {
        for (layer, rect) in [(Layer::Li1, (935, 1600, 1105, 1920)), (Layer::Met1, (935, 1600, 1105, 1920)), (Layer::Mcon, (935, 1675, 1105, 1845))] {
            bar.add(layer, Rect::new(rect.0, rect.1, rect.2, rect.3));
        }
    }
    contacts(&[bar])
}

#[test]
fn cut_of_another_connection_takes_the_room() {
    let alone = bar_beside(false);
    assert_eq!(alone.len(), 1, "{}", messages(&alone));
    let blocked = bar_beside(true);
    assert!(blocked.is_empty(), "{}", messages(&blocked));
}

fn lost(layer: Layer, position: (i64, i64)) -> Vec<Finding> {
    let inverter = cell("aon33__inv_1");
    let kept: Vec<(i64, i64, i64, i64)> = inverter.on(layer).filter(|rect| (rect.left, rect.bottom) != position).map(|rect| (rect.left, rect.bottom, rect.right, rect.top)).collect();
    assert_eq!(kept.len() + 1, inverter.on(layer).count(), "one cut at {position:?}");
    contacts(&[redrawn(&inverter, "aon33__inv_1", layer, &kept)])
}

#[test]
fn lost_gate_cut_is_found() {
    let findings = lost(Layer::Licon1, (820, 1760));
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("licon1 joins poly to li1 with one cut"), "{}", messages(&findings));
    assert_eq!(findings[0].location, [0.445, 1.76, 0.615, 1.93]);
}

#[test]
fn lost_source_cut_is_found() {
    let findings = lost(Layer::Licon1, (305, 1025));
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("licon1 joins diff to li1 with one cut"), "{}", messages(&findings));
}

#[test]
fn lost_input_pin_cut_is_found() {
    let findings = lost(Layer::Mcon, (635, 1860));
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("mcon joins li1 to met1 with one cut"), "{}", messages(&findings));
}

#[test]
fn cut_that_is_not_of_exact_size_is_a_finding() {
    for (cut, size) in [((655, 1275, 825, 1450), "0.17 x 0.175"), ((655, 1275, 830, 1445), "0.175 x 0.17")] {
        let odd = drawn("aon33__odd_cut", &[(Layer::Li1, (400, 1000, 1100, 3000)), (Layer::Met1, (400, 1000, 1100, 3000)), (Layer::Mcon, cut)]);
        let findings = contacts(&[odd]);
        assert_eq!(findings.len(), 1, "{}", messages(&findings));
        assert_eq!(findings[0].message, format!("mcon cut of {size} um is not the exact size of ct.1 (0.17 um)"));
        assert_eq!(findings[0].rule.as_deref(), Some("ct.1"));
    }
}

/// One licon1 on the source left of a gate, under a li1 bar. The source is 0.27 um wide from x = 0.53 um, so
/// with licon.5a (0.05 um) the second cut above the first could only lie 0.05 um from the gate, inside
/// licon.11 (0.07 um). The diffusion must reach out to 0.51 um before the second cut clears the gate.
fn source_beside_gate(diff_left: i64) -> Vec<Finding> {
    let source = drawn(
        "aon33__source_beside_gate",
        &[(Layer::Diff, (diff_left, 600, 1600, 1300)), (Layer::Poly, (800, 440, 1300, 1460)), (Layer::Li1, (400, 500, 790, 1400)), (Layer::Licon1, (580, 675, 750, 845))],
    );
    contacts(&[source])
}

#[test]
fn second_diffusion_cut_within_the_gate_clearance_is_no_room() {
    let findings = source_beside_gate(530);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

#[test]
fn second_diffusion_cut_at_the_gate_clearance_is_found() {
    let findings = source_beside_gate(510);
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("licon1 joins diff to li1 with one cut"), "{}", messages(&findings));
    let short = source_beside_gate(515);
    assert!(short.is_empty(), "{}", messages(&short));
}

#[test]
fn cut_with_nothing_under_it_is_a_finding() {
    let floating = drawn("aon33__floating_cut", &[(Layer::Met1, (400, 1000, 1100, 3000)), (Layer::Mcon, (655, 1275, 825, 1445))]);
    let findings = contacts(&[floating]);
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert_eq!(findings[0].message, "mcon cut has no li1 under it");
}

#[test]
fn rules_table_without_an_enclosure_of_a_cut_fails() {
    let case = Case::new(&[met1_bar(720)]);
    case.rules(|rules| {
        let start = rules.find("name = \"via.4a\"").unwrap();
        let block_start = rules[..start].rfind("[[rule]]").unwrap();
        let block_end = start + rules[start..].find("[[rule]]").unwrap();
        format!("{}{}", &rules[..block_start], &rules[block_end..])
    });
    match case.audit(&["contacts"]) {
        Ok(audit) => panic!("the audit ran, with {} findings", audit.findings.len()),
        Err(message) => assert!(message.contains("no rule named via.4a"), "{message}"),
    }
}

/// A 0.68 um square of met1 whose one mcon sits 0.075 um from two sides. A second cut fits 0.36 um right of it
/// and 0.395 um above it, 0.294 um away across the corners, but no second cut fits straight beside or above it.
#[test]
fn second_cut_that_fits_only_on_a_diagonal() {
    let square = drawn("aon33__met1_square", &[(Layer::Li1, (400, 1000, 1400, 2000)), (Layer::Met1, (500, 1100, 1180, 1780)), (Layer::Mcon, (575, 1175, 745, 1345))]);
    let findings = contacts(&[square]);
    listed_miss("second_cut_that_fits_only_on_a_diagonal", !findings.is_empty());
}

/// One mcon 1 nm above the grid on a met1 bar whose top lies at `top`: the second cut's centre may lie from
/// 1.761 um up to 0.16 um under the top, and only a centre on the 5 nm grid puts its corners on the grid.
fn off_grid_bar(top: i64) -> Cell {
    drawn("aon33__off_grid_bar", &[(Layer::Li1, (400, 1000, 1100, 3000)), (Layer::Met1, (595, 1200, 885, top)), (Layer::Mcon, (655, 1276, 825, 1446))])
}

#[test]
fn room_only_off_the_grid_is_no_room() {
    let off = contacts(&[off_grid_bar(1924)]);
    assert!(off.is_empty(), "{}", messages(&off));
    let on = contacts(&[off_grid_bar(1925)]);
    assert_eq!(on.len(), 1, "{}", messages(&on));
}

#[test]
fn connection_of_two_cuts_is_not_judged() {
    let mut tall = met1_bar(1500);
    tall.add(Layer::Mcon, Rect::new(655, 1675, 825, 1845));
    let findings = contacts(&[tall]);
    assert!(findings.is_empty(), "{}", messages(&findings));
    let alone = contacts(&[met1_bar(1500)]);
    assert_eq!(alone.len(), 1, "{}", messages(&alone));
}

/// The spacer's own shapes on the layers of the case are dropped.
fn kit_case(path: &Path) -> Cell {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let layer = Layer::from_name(words[0]);
        let numbers: Vec<i64> = words[1..].iter().filter_map(|word| word.parse().ok()).collect();
        match (layer, numbers.as_slice()) {
            (Some(layer), &[left, bottom, right, top]) if words.len() == 5 => shapes.push((layer, Rect::new(left, bottom, right, top))),
            _ => panic!("{}:{}: expected a layer and four numbers in nm, found '{line}'", path.display(), number + 1),
        }
    }
    assert!(!shapes.is_empty(), "{} holds no shapes", path.display());

    let mut cell = spacer(4);
    cell.name = "aon33__kit_case".to_string();
    cell.shapes.retain(|(layer, _)| !shapes.iter().any(|(case_layer, _)| case_layer == layer));
    for (layer, rect) in shapes {
        cell.add(layer, rect);
    }
    cell
}

fn dlygate() -> Cell {
    let case = kit_case(&cases().join("dlygate4sd3_1_poly_contact.txt"));
    assert_eq!(case.on(Layer::Licon1).map(|rect| (rect.left, rect.bottom)).collect::<Vec<_>>(), [(975, 1075)]);
    case
}

#[test]
fn hd_dlygate_poly_contact_has_no_room_inside_npc() {
    let findings = contacts(&[dlygate()]);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

/// The dlygate4sd3_1 contact with its npc raised to `top`. The second cut above the first lies at
/// (0.985, 1.450, 1.155, 1.620) um, so it fits inside npc with licon.15 (0.12 um) once the npc reaches 1.74 um.
fn raised_npc(top: i64) -> Vec<Finding> {
    let case = dlygate();
    contacts(&[redrawn(&case, &case.name, Layer::Npc, &[(550, 975, 1530, top)])])
}

#[test]
fn second_poly_cut_inside_npc_is_found() {
    let findings = raised_npc(1740);
    assert_eq!(findings.len(), 1, "{}", messages(&findings));
    assert!(findings[0].message.starts_with("licon1 joins poly to li1 with one cut"), "{}", messages(&findings));
    assert_eq!(findings[0].location, [0.975, 1.075, 1.145, 1.245]);
    let short = raised_npc(1735);
    assert!(short.is_empty(), "{}", messages(&short));
}

#[test]
#[should_panic(expected = "case.txt:2: expected a layer and four numbers in nm, found 'poly 925 105 1425'")]
fn case_line_short_of_a_number_fails() {
    let directory = tempfile::tempdir().unwrap();
    let path = directory.path().join("case.txt");
    std::fs::write(&path, "licon1 975 1075 1145 1245\npoly 925 105 1425\n").unwrap();
    kit_case(&path);
}

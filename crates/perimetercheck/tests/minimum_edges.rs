mod common;

use common::{aon33, listed_miss, messages, neck, notch, redrawn, spacer, Case};
use geometry::{Cell, Layer, Rect};
use perimetercheck::report::Finding;

/// A four-site cell with hvntm, as the logic cells draw it, and the given rectangles in the given order.
fn drawn(shapes: &[(Layer, (i64, i64, i64, i64))]) -> Cell {
    let mut cell = spacer(4);
    cell.name = "aon33__planted".into();
    cell.add(Layer::Hvntm, Rect::new(-265, 0, 1920 + 265, 1665));
    for &(layer, (left, bottom, right, top)) in shapes {
        cell.add(layer, Rect::new(left, bottom, right, top));
    }
    cell
}

fn audit(cells: &[Cell], summarise: bool) -> Vec<Finding> {
    let case = Case::new(cells);
    if summarise {
        case.edit("library.toml", "context = \"located\"", "context = \"summarised\"");
    }
    case.audit(&["minimum_edges"]).unwrap().findings
}

fn of<'a>(findings: &'a [Finding], rule: &str) -> Vec<&'a Finding> {
    findings.iter().filter(|finding| finding.rule.as_deref() == Some(rule)).collect()
}

/// Two shapes drawn in the order given, or reversed.
fn pair(mut shapes: [(Layer, (i64, i64, i64, i64)); 2], reversed: bool) -> Cell {
    if reversed {
        shapes.reverse();
    }
    drawn(&shapes)
}

/// Two li1 rectangles `gap` apart, in either order.
fn li1_pair(gap: i64, reversed: bool) -> Cell {
    pair([(Layer::Li1, (500, 1500, 800, 2000)), (Layer::Li1, (800 + gap, 1500, 1100 + gap, 2000))], reversed)
}

#[test]
fn aon33_cells_have_no_edge_below_the_relaxed_values() {
    let findings = audit(&aon33(), false);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

#[test]
fn li1_spacing_one_step_below_the_relaxed_value_is_found_in_both_orders() {
    for reversed in [false, true] {
        let findings = audit(&[li1_pair(200, reversed)], false);
        assert_eq!(findings.len(), 1, "{}", messages(&findings));
        assert_eq!(findings[0].message, "li.3 spacing of 0.2 um below the relaxed value (0.17 um, relaxed 0.205 um) on li1");
        assert_eq!((findings[0].measured, findings[0].limit, findings[0].minimum), (Some(0.2), Some(0.205), Some(0.17)));
        assert_eq!(findings[0].location, [0.8, 1.5, 1.0, 2.0]);
    }
}

#[test]
fn li1_spacing_at_the_relaxed_value_passes_in_both_orders() {
    for reversed in [false, true] {
        let findings = audit(&[li1_pair(205, reversed)], false);
        assert!(findings.is_empty(), "{}", messages(&findings));
    }
}

#[test]
fn li1_spacing_at_and_below_the_minimum_is_classed() {
    let at = audit(&[li1_pair(170, false)], false);
    assert_eq!(at.len(), 1, "{}", messages(&at));
    assert!(at[0].message.contains("of 0.17 um at the kit minimum"), "{}", messages(&at));
    let below = audit(&[li1_pair(165, true)], false);
    assert_eq!(below.len(), 1, "{}", messages(&below));
    assert!(below[0].message.contains("of 0.165 um below the kit minimum"), "{}", messages(&below));
}

/// Three li1 rectangles: the first pair `first` apart and the second `second` apart.
fn li1_three(first: i64, second: i64) -> Cell {
    drawn(&[(Layer::Li1, (300, 1500, 600, 2000)), (Layer::Li1, (600 + first, 1500, 900 + first, 2000)), (Layer::Li1, (900 + first + second, 1500, 1200 + first + second, 2000))])
}

#[test]
fn summarised_row_counts_the_pairs_of_a_class_and_keeps_the_least() {
    for (first, second) in [(165, 160), (160, 165)] {
        let findings = audit(&[li1_three(first, second)], true);
        assert_eq!(findings.len(), 1, "{}", messages(&findings));
        assert_eq!(findings[0].count, Some(2));
        assert_eq!(findings[0].measured, Some(0.16));
        assert!(findings[0].message.starts_with("li.3 below the kit minimum (0.17 um, relaxed 0.205 um) on li1: 2 pairs, the least 0.16 um"), "{}", messages(&findings));
    }
}

#[test]
fn summarised_library_gives_no_row_between_the_minimum_and_the_relaxed_value() {
    let findings = audit(&[li1_three(175, 200)], true);
    assert!(findings.is_empty(), "{}", messages(&findings));
    let findings = audit(&[li1_three(170, 200)], true);
    assert_eq!((findings.len(), findings[0].count), (1, Some(1)), "{}", messages(&findings));
    assert!(findings[0].message.contains("at the kit minimum"), "{}", messages(&findings));
}

/// An mcon with met1 `left` past its left side and `bottom` below it, and 0.2 um or more elsewhere.
fn met1_around(left: i64, right: i64, bottom: i64) -> Cell {
    drawn(&[(Layer::Met1, (700 - left, 1700 - bottom, 870 + right, 2100)), (Layer::Mcon, (700, 1700, 870, 1870))])
}

#[test]
fn enclosure_below_the_relaxed_value_is_found_and_at_it_passes() {
    let findings = audit(&[met1_around(35, 300, 200)], false);
    let m1_4 = of(&findings, "m1.4");
    assert_eq!(m1_4.len(), 1, "{}", messages(&findings));
    assert_eq!((m1_4[0].measured, m1_4[0].limit), (Some(0.035), Some(0.04)));
    assert!(of(&audit(&[met1_around(40, 300, 200)], false), "m1.4").is_empty());
    assert!(of(&audit(&[met1_around(30, 300, 200)], false), "m1.4")[0].message.contains("at the kit minimum"));
}

#[test]
fn enclosure_of_two_sides_that_meet_is_found_and_of_two_opposite_sides_is_not() {
    let meeting = audit(&[met1_around(70, 300, 70)], false);
    let m1_5 = of(&meeting, "m1.5");
    assert_eq!(m1_5.len(), 1, "{}", messages(&meeting));
    assert_eq!(m1_5[0].measured, Some(0.07));
    assert!(of(&audit(&[met1_around(70, 70, 200)], false), "m1.5").is_empty());
    assert!(of(&audit(&[met1_around(75, 300, 75)], false), "m1.5").is_empty());
}

/// Diffusion with poly `gap` to its right, in either order.
fn poly_beside_diffusion(gap: i64, reversed: bool) -> Cell {
    pair([(Layer::Diff, (300, 600, 1000, 1300)), (Layer::Poly, (1000 + gap, 600, 1200 + gap, 1300))], reversed)
}

#[test]
fn poly_to_diffusion_spacing_is_measured_between_the_two_layers_in_both_orders() {
    for reversed in [false, true] {
        let findings = audit(&[poly_beside_diffusion(85, reversed)], false);
        let poly_4 = of(&findings, "poly.4");
        assert_eq!(poly_4.len(), 1, "{}", messages(&findings));
        assert_eq!((poly_4[0].measured, poly_4[0].limit, poly_4[0].minimum), (Some(0.085), Some(0.09), Some(0.075)));
        assert!(of(&audit(&[poly_beside_diffusion(90, reversed)], false), "poly.4").is_empty());
        assert!(of(&audit(&[poly_beside_diffusion(70, reversed)], false), "poly.4")[0].message.contains("below the kit minimum"));
    }
}

/// A gate whose poly ends `endcap` past the diffusion above and below.
fn gate(endcap: i64) -> Cell {
    drawn(&[(Layer::Diff, (300, 600, 1600, 1300)), (Layer::Poly, (800, 600 - endcap, 1300, 1300 + endcap))])
}

#[test]
fn endcap_one_step_short_is_found() {
    let findings = audit(&[gate(155)], false);
    let poly_8 = of(&findings, "poly.8");
    assert_eq!(poly_8.len(), 2, "{}", messages(&findings));
    assert!(poly_8.iter().all(|finding| finding.measured == Some(0.155) && finding.message.starts_with("poly.8 extension of 0.155 um")));
    let findings = audit(&[gate(160)], false);
    assert!(findings.is_empty(), "{}", messages(&findings));
}

#[test]
fn band_spacing_at_the_minimum_is_measured_across_abutment() {
    let at = audit(&notch(380), false);
    let merged: Vec<&Finding> = of(&at, "psdm.1").into_iter().filter(|finding| finding.message.starts_with("merged ")).collect();
    assert!(!merged.is_empty(), "{}", messages(&at));
    assert!(merged.iter().all(|finding| finding.measured == Some(0.38) && finding.message.contains("at the kit minimum") && finding.message.contains(" abutting ")), "{}", messages(&at));
    let above = audit(&notch(385), false);
    assert!(of(&above, "psdm.1").is_empty(), "{}", messages(&above));
}

#[test]
fn band_width_at_the_minimum_is_measured_across_abutment() {
    let at = audit(&neck(380), false);
    let merged: Vec<&Finding> = of(&at, "nsdm.2").into_iter().filter(|finding| finding.message.starts_with("merged ")).collect();
    assert!(!merged.is_empty(), "{}", messages(&at));
    assert!(merged.iter().all(|finding| finding.measured == Some(0.38) && finding.message.contains("width of 0.38 um at the kit minimum")), "{}", messages(&at));
    let above = audit(&neck(385), false);
    assert!(of(&above, "nsdm.2").is_empty(), "{}", messages(&above));
}

/// The rules table with `from` replaced by `to` in the row of `rule`, and the audit's refusal.
fn refusal(rule: &str, from: &str, to: &str) -> String {
    let case = Case::new(&[li1_pair(200, false)]);
    case.rules(|rules| {
        let start = rules.find(&format!("name = \"{rule}\"")).unwrap();
        let end = start + rules[start..].find("[[rule]]").unwrap();
        format!("{}{}{}", &rules[..start], rules[start..end].replacen(from, to, 1), &rules[end..])
    });
    match case.audit(&["minimum_edges"]) {
        Ok(audit) => panic!("the audit ran, with {} findings", audit.findings.len()),
        Err(message) => message,
    }
}

#[test]
fn expression_naming_no_layer_fails() {
    let message = refusal("licon.11", "over diff over hvi", "over diffusion over hvi");
    assert!(message.contains("rule licon.11: layer expression 'licon1 over diffusion over hvi': diffusion is not a layer"), "{message}");
}

#[test]
fn expression_without_a_layer_after_its_operator_fails() {
    let message = refusal("nwell.8", "nwell over hvi", "nwell over");
    assert!(message.contains("a layer name must stand on each side of every operator"), "{message}");
}

#[test]
fn sides_that_are_neither_opposite_nor_adjacent_fail() {
    let message = refusal("m1.5", "sides = \"adjacent\"", "sides = \"sideways\"");
    assert!(message.contains("sides 'sideways'"), "{message}");
}

/// A diffusion contact whose side touches the gate: licon.11 holds it 0.055 um away, but a pair of shapes that
/// touch is not measured between two layers.
#[test]
fn diffusion_contact_touching_a_gate() {
    let touching = drawn(&[(Layer::Diff, (300, 600, 1600, 1300)), (Layer::Poly, (800, 440, 1300, 1460)), (Layer::Licon1, (630, 800, 800, 970))]);
    let findings = audit(&[touching], false);
    listed_miss("diffusion_contact_touching_a_gate", !of(&findings, "licon.11").is_empty());
}

/// A poly step: two rectangles joined by a bar, whose outer corners lie 0.14 um apart across x and 0.15 um
/// across y, 0.205 um corner to corner, and the same two rectangles without the bar.
fn step(joined: bool) -> Cell {
    let mut shapes = vec![(Layer::Poly, (300, 600, 485, 1400)), (Layer::Poly, (625, 1550, 900, 2400))];
    if joined {
        shapes.push((Layer::Poly, (300, 1400, 900, 1550)));
    }
    drawn(&shapes)
}

#[test]
fn corners_of_a_step_are_not_a_spacing_and_of_apart_shapes_are() {
    let joined = audit(&[step(true)], false);
    assert!(of(&joined, "poly.2").is_empty(), "{}", messages(&joined));
    let apart = audit(&[step(false)], false);
    let poly_2 = of(&apart, "poly.2");
    assert_eq!(poly_2.len(), 1, "{}", messages(&apart));
    assert_eq!(poly_2[0].measured, Some(0.205));
}

/// A diffusion contact 0.05 um from a gate, inside hvi or with hvi taken away.
fn contact_near_a_gate(thick: bool) -> Cell {
    let near = drawn(&[(Layer::Diff, (300, 600, 1600, 1300)), (Layer::Poly, (800, 440, 1300, 1460)), (Layer::Licon1, (580, 800, 750, 970))]);
    if thick {
        near
    } else {
        redrawn(&near, "aon33__planted", Layer::Hvi, &[])
    }
}

#[test]
fn thick_oxide_rows_judge_only_shapes_over_hvi() {
    let thick = audit(&[contact_near_a_gate(true)], false);
    let licon_11 = of(&thick, "licon.11");
    assert_eq!(licon_11.len(), 1, "{}", messages(&thick));
    assert!(licon_11[0].message.contains("0.05 um below the kit minimum"), "{}", messages(&thick));
    let thin = audit(&[contact_near_a_gate(false)], false);
    assert!(of(&thin, "licon.11").is_empty(), "{}", messages(&thin));
}

/// n-type diffusion whose nsdm starts at its left edge, with a p-tap butting that edge or not.
fn implant_edge(butted: bool) -> Cell {
    let mut shapes = vec![(Layer::Diff, (500, 600, 1400, 1300))];
    if butted {
        shapes.push((Layer::Tap, (300, 600, 500, 1300)));
    }
    redrawn(&drawn(&shapes), "aon33__planted", Layer::Nsdm, &[(500, 0, 1920, 1850)])
}

#[test]
fn implant_enclosure_leaves_out_the_edge_that_butts_a_tap() {
    let alone = audit(&[implant_edge(false)], false);
    let nsd = of(&alone, "nsd.5a");
    assert_eq!(nsd.len(), 1, "{}", messages(&alone));
    assert_eq!((nsd[0].measured, nsd[0].location[0], nsd[0].location[2]), (Some(0.0), 0.5, 0.5));
    let butted = audit(&[implant_edge(true)], false);
    assert!(of(&butted, "nsd.5a").is_empty(), "{}", messages(&butted));
}

/// A 0.5 um long gate on diffusion `width` tall.
fn gate_of_width(width: i64) -> Cell {
    drawn(&[(Layer::Diff, (300, 600, 1600, 600 + width)), (Layer::Poly, (800, 440, 1300, 760 + width))])
}

#[test]
fn gate_width_is_measured_across_the_diffusion_and_not_along_it() {
    let narrow = audit(&[gate_of_width(500)], false);
    let width = of(&narrow, "difftap.2");
    assert_eq!(width.len(), 1, "{}", messages(&narrow));
    assert_eq!(width[0].measured, Some(0.5));
    let relaxed = audit(&[gate_of_width(505)], false);
    assert!(of(&relaxed, "difftap.2").is_empty(), "{}", messages(&relaxed));
}

#[test]
fn summarised_band_pairs_across_abutment_have_rows_of_their_own() {
    let findings = audit(&notch(380), true);
    let psdm: Vec<&Finding> = of(&findings, "psdm.1");
    assert!(!psdm.is_empty(), "{}", messages(&findings));
    assert!(psdm.iter().all(|finding| finding.message.starts_with("merged psdm.1 at the kit minimum") && finding.count.is_some_and(|count| count > 0)), "{}", messages(&findings));
}

/// A gate on diffusion 0.5 um tall with an arm 0.1 um tall on the right of its top edge, or on the left when
/// `mirrored`, where the diffusion steps up beside the poly. The arm is 0.3 um across, from the step to the poly
/// edge, which is no diffusion width.
fn stepped_gate(mirrored: bool) -> Cell {
    let arm = if mirrored { (300, 1100, 1100, 1200) } else { (1000, 1100, 1600, 1200) };
    drawn(&[(Layer::Diff, (300, 600, 1600, 1100)), (Layer::Diff, arm), (Layer::Poly, (800, 440, 1300, 1360))])
}

#[test]
fn gate_width_from_a_diffusion_step_to_a_poly_edge_is_not_measured() {
    for mirrored in [false, true] {
        let findings = audit(&[stepped_gate(mirrored)], false);
        let width = of(&findings, "difftap.2");
        assert_eq!(width.iter().map(|finding| finding.measured).collect::<Vec<_>>(), [Some(0.5)], "{}", messages(&findings));
        assert_eq!(width[0].location, [0.8, 0.6, 1.3, 1.1]);
    }
}

/// Two li1 squares 0.3 um wide, `dx` and `dy` apart corner to corner, up or down to the right, in either order.
fn li1_diagonal(dx: i64, dy: i64, down: bool, reversed: bool) -> Cell {
    let far = if down { (800 + dx, 1500 - dy - 300, 1100 + dx, 1500 - dy) } else { (800 + dx, 1800 + dy, 1100 + dx, 2100 + dy) };
    pair([(Layer::Li1, (500, 1500, 800, 1800)), (Layer::Li1, far)], reversed)
}

#[test]
fn li1_squares_corner_to_corner_are_classed_by_the_distance_rounded_down() {
    for (down, reversed) in [(false, false), (false, true), (true, false), (true, true)] {
        // 0.12 by 0.12 um is 0.1697 um, below 0.17
        let below = audit(&[li1_diagonal(120, 120, down, reversed)], false);
        assert_eq!(below.len(), 1, "{}", messages(&below));
        assert!(below[0].message.starts_with("li.3 spacing of 0.169 um below the kit minimum"), "{}", messages(&below));
        let rows = audit(&[li1_diagonal(120, 120, down, reversed)], true);
        assert_eq!(rows.len(), 1, "{}", messages(&rows));
        assert!(rows[0].message.starts_with("li.3 below the kit minimum (0.17 um, relaxed 0.205 um) on li1: 1 pairs, the least 0.169 um"), "{}", messages(&rows));

        // 0.08 by 0.15 um is 0.17 um exactly, and 0.11 by 0.13 um is 0.1703 um
        for (dx, dy) in [(80, 150), (110, 130)] {
            let at = audit(&[li1_diagonal(dx, dy, down, reversed)], false);
            assert_eq!(at.len(), 1, "{}", messages(&at));
            assert!(at[0].message.starts_with("li.3 spacing of 0.17 um at the kit minimum"), "{}", messages(&at));
        }
    }
}

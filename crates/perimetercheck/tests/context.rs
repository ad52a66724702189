mod common;

use common::{cell, listed_miss, messages, redrawn, spacer, Case};
use geometry::{Cell, Layer, Rect};
use perimetercheck::report::Finding;

fn on<'a>(findings: &'a [Finding], layer: &str) -> Vec<&'a Finding> {
    findings.iter().filter(|finding| finding.layer == layer).collect()
}

/// The case judged as the kit libraries are.
fn summarised(case: &Case) -> &Case {
    case.edit("library.toml", "context = \"located\"", "context = \"summarised\"");
    case
}

/// `spacer` under `name` with more shapes.
fn with(name: &str, sites: i64, layer: Layer, rects: &[(i64, i64, i64, i64)]) -> Cell {
    let mut drawn = spacer(sites);
    drawn.name = name.to_string();
    for &(left, bottom, right, top) in rects {
        drawn.add(layer, Rect::new(left, bottom, right, top));
    }
    drawn
}

/// aon33__tap_1 with its n-tap where it was before the repair: 0.15 um inside each side and under the top edge.
fn tap_before_the_repair() -> Cell {
    let tap = cell("aon33__tap_1");
    let ptap = *tap.on(Layer::Tap).find(|rect| rect.top < 2000).expect("the p-tap");
    let ntap = (150, 3520, tap.width - 150, 3920);
    redrawn(&tap, "aon33__tap_before", Layer::Tap, &[(ptap.left, ptap.bottom, ptap.right, ptap.top), ntap])
}

#[test]
fn taps_before_the_repair_are_found_side_by_side_and_in_mirrored_rows() {
    let audit = Case::new(&[tap_before_the_repair()]).audit(&["abutment"]).unwrap();
    let diff = on(&audit.findings, "diff");
    assert!(diff.iter().all(|finding| finding.measured == Some(0.3) && finding.limit == Some(0.325) && finding.message.contains("difftap.3")), "{}", messages(&audit.findings));
    assert!(diff.iter().any(|finding| finding.message.contains(" abutting ")), "{}", messages(&audit.findings));
    assert!(diff.iter().any(|finding| finding.message.contains("in the mirrored row")), "{}", messages(&audit.findings));
    assert_eq!(diff.len(), audit.findings.len(), "{}", messages(&audit.findings));
}

#[test]
fn repaired_tap_is_clean_beside_and_above_itself() {
    let audit = Case::new(&[cell("aon33__tap_1")]).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

/// li1 touching the right edge of one cell, at y 1.5 to 2.0 um, and li1 `clearance` from the left edge of the
/// other at the same height.
fn li1_pair(clearance: i64) -> (Cell, Cell) {
    let touching = with("aon33__touching", 2, Layer::Li1, &[(660, 1500, 960, 2000)]);
    let clear = with("aon33__clear", 2, Layer::Li1, &[(clearance, 1500, clearance + 300, 2000)]);
    (touching, clear)
}

/// The abutment findings of `cells` on `layer`, located or summarised.
fn findings_on(cells: &[Cell], layer: &str, summarise: bool) -> Vec<Finding> {
    let case = Case::new(cells);
    if summarise {
        summarised(&case);
    }
    case.audit(&["abutment"]).unwrap().findings.into_iter().filter(|finding| finding.layer == layer).collect()
}

fn li1_findings(cells: &[Cell], summarise: bool) -> Vec<Finding> {
    findings_on(cells, "li1", summarise)
}

/// The message with which the audit of `case` fails.
fn refusal(case: &Case) -> String {
    match case.audit(&["abutment"]) {
        Ok(audit) => panic!("the audit ran, with {} findings", audit.findings.len()),
        Err(message) => message,
    }
}

#[test]
fn li1_pair_one_step_below_the_relaxed_spacing_is_found_in_both_orders() {
    let (touching, clear) = li1_pair(200);
    for cells in [[touching.clone(), clear.clone()], [clear, touching]] {
        // one finding in the coordinates of each cell
        let found = li1_findings(&cells, false);
        assert_eq!(found.iter().map(|finding| finding.cell.as_str()).collect::<Vec<_>>(), ["aon33__touching", "aon33__clear"], "{}", messages(&found));
        for finding in &found {
            assert_eq!((finding.measured, finding.limit), (Some(0.2), Some(0.205)));
            assert!(finding.message.contains("li.3") && finding.message.contains("aon33__touching at its right edge") && finding.message.contains("aon33__clear at its left edge"), "{}", finding.message);
        }
    }
}

#[test]
fn li1_pair_at_the_relaxed_spacing_passes_in_both_orders() {
    let (touching, clear) = li1_pair(205);
    for cells in [[touching.clone(), clear.clone()], [clear, touching]] {
        let found = li1_findings(&cells, false);
        assert!(found.is_empty(), "{}", messages(&found));
    }
}

#[test]
fn unshadowed_edge_shapes_are_judged_in_a_summarised_library() {
    let (touching, clear) = li1_pair(200);
    for cells in [[touching.clone(), clear.clone()], [clear, touching]] {
        let found = li1_findings(&cells, true);
        assert_eq!(found.len(), 1, "{}", messages(&found));
        assert_eq!((found[0].cell.as_str(), found[0].measured), ("aon33__clear", Some(0.2)));
        assert!(found[0].message.contains("the unshadowed edge shapes of aon33__touching at its right edge come within 0.2 um"), "{}", found[0].message);
    }
    let (touching, clear) = li1_pair(205);
    for cells in [[touching.clone(), clear.clone()], [clear, touching]] {
        let found = li1_findings(&cells, true);
        assert!(found.is_empty(), "{}", messages(&found));
    }
}

/// Poly ends `clearance` above VGND at x 0.15 to 0.30 um of every site, so that the cell as drawn and flipped gives
/// two column profiles.
fn poly_ends(name: &str, clearance: i64) -> Cell {
    let ends: Vec<(i64, i64, i64, i64)> = (0..4).map(|site| (site * 480 + 150, clearance, site * 480 + 300, 1000)).collect();
    with(name, 4, Layer::Poly, &ends)
}

fn poly_rows(cells: &[Cell], summarise: bool) -> Vec<Finding> {
    findings_on(cells, "poly", summarise)
}

#[test]
fn poly_ends_across_a_shared_rail_give_one_summarised_row() {
    let located = poly_rows(&[poly_ends("aon33__ends", 105)], false);
    assert!(located.len() > 1, "{}", messages(&located));
    let rows = poly_rows(&[poly_ends("aon33__ends", 105)], true);
    assert_eq!(rows.len(), 1, "{}", messages(&rows));
    assert_eq!((rows[0].measured, rows[0].limit), (Some(0.21), Some(0.255)));
    assert!(rows[0].message.contains("aon33__ends at its bottom edge clears it by 0.105 um; summed with the clearance of aon33__ends at its bottom edge it is 0.21 um, and the partner edges that sum below number 1"), "{}", rows[0].message);
}

#[test]
fn summed_clearance_one_step_below_the_relaxed_spacing_is_a_row_and_at_it_is_not() {
    assert_eq!(poly_rows(&[poly_ends("aon33__ends", 125)], true).iter().map(|row| row.measured).collect::<Vec<_>>(), [Some(0.25)]);
    let at = poly_rows(&[poly_ends("aon33__ends", 130)], true);
    assert!(at.is_empty(), "{}", messages(&at));
}

#[test]
fn worst_partner_is_the_least_clearance_in_either_order() {
    let (near, far) = (poly_ends("aon33__near", 105), poly_ends("aon33__far", 110));
    for cells in [[near.clone(), far.clone()], [far, near]] {
        let rows = poly_rows(&cells, true);
        assert_eq!(rows.len(), 2, "{}", messages(&rows));
        let row = |cell: &str| rows.iter().find(|row| row.cell == cell).unwrap();
        assert_eq!(row("aon33__near").measured, Some(0.21));
        assert_eq!(row("aon33__far").measured, Some(0.215));
        assert!(row("aon33__far").message.contains("summed with the clearance of aon33__near at its bottom edge it is 0.215 um, and the partner edges that sum below number 2"), "{}", row("aon33__far").message);
    }
}

#[test]
fn bands_are_located_in_a_summarised_library() {
    let inverter = cell("aon33__inv_1");
    let notched = redrawn(&inverter, "aon33__notch", Layer::Psdm, &[(0, 3000, 1920, 4070), (455, 1850, 1920, 3000)]);
    let case = Case::new(&[inverter, notched]);
    let audit = summarised(&case).audit(&["abutment"]).unwrap();
    let psdm = on(&audit.findings, "psdm");
    assert!(!psdm.is_empty() && psdm.iter().all(|finding| finding.measured == Some(0.455) && finding.message.starts_with("merged psdm spacing")), "{}", messages(&audit.findings));
}

#[test]
fn context_that_is_neither_located_nor_summarised_fails() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("library.toml", "context = \"located\"", "context = \"sideways\"");
    let message = refusal(&case);
    assert!(message.contains("context sideways is neither located nor summarised"), "{message}");
    case.edit("library.toml", "context = \"sideways\"\n", "");
    let message = refusal(&case);
    assert!(message.contains("missing field `context`"), "{message}");
}

/// Poly 0.04 um inside the right edge of one cell and diffusion 0.04 um inside the left edge of the other, 0.08 um
/// apart across the junction, below poly.4 relaxed (0.09).
#[test]
fn poly_to_diffusion_across_abutment() {
    let poly = with("aon33__poly_edge", 2, Layer::Poly, &[(660, 1500, 920, 2000)]);
    let diffusion = with("aon33__diff_edge", 2, Layer::Diff, &[(40, 1500, 540, 2000)]);
    let audit = Case::new(&[poly, diffusion]).audit(&["abutment"]).unwrap();
    listed_miss("poly to diffusion across abutment", audit.findings.iter().any(|finding| finding.message.contains("poly.4")));
}

/// li1 touching the right edge of one cell at y 1.5 to 2.0 um, and li1 touching the left edge of the other from
/// `gap` above it, so that the two meet corner to corner along the edge.
fn along(gap: i64) -> [Cell; 2] {
    let touching = with("aon33__touching", 2, Layer::Li1, &[(660, 1500, 960, 2000)]);
    let above = with("aon33__above", 2, Layer::Li1, &[(0, 2000 + gap, 300, 2300 + gap)]);
    [touching, above]
}

#[test]
fn edge_shapes_that_meet_along_the_edge_one_step_below_the_relaxed_spacing_are_found() {
    for summarise in [false, true] {
        let [touching, above] = along(200);
        for cells in [[touching.clone(), above.clone()], [above, touching]] {
            let found = li1_findings(&cells, summarise);
            assert!(!found.is_empty() && found.iter().all(|finding| finding.measured == Some(0.2)), "{}", messages(&found));
        }
        let [touching, above] = along(205);
        for cells in [[touching.clone(), above.clone()], [above, touching]] {
            let found = li1_findings(&cells, summarise);
            assert!(found.is_empty(), "{}", messages(&found));
        }
    }
}

/// Against li1 0.1 um from the left edge of one cell, li1 touching the right edge of another, and li1 that crosses
/// the right edge of a third by 0.05 um, in either order: the row is the worst of the three, from the crossing one.
#[test]
fn summarised_row_keeps_the_worst_of_its_sums_and_reaches() {
    let clear = with("aon33__clear", 2, Layer::Li1, &[(100, 1500, 400, 2000)]);
    let touching = with("aon33__touching", 2, Layer::Li1, &[(660, 1500, 960, 2000)]);
    let crossing = with("aon33__crossing", 2, Layer::Li1, &[(660, 1500, 1010, 2000)]);
    for cells in [[clear.clone(), touching.clone(), crossing.clone()], [crossing.clone(), touching.clone(), clear.clone()]] {
        let found = li1_findings(&cells, true);
        let row = found.iter().find(|finding| finding.cell == "aon33__clear").unwrap_or_else(|| panic!("{}", messages(&found)));
        assert_eq!(row.measured, Some(0.05), "{}", row.message);
        assert!(row.message.contains("summed with the clearance of aon33__clear at its left edge it is 0.2 um"), "{}", row.message);
        assert!(row.message.contains("the unshadowed edge shapes of aon33__crossing at its right edge come within 0.05 um"), "{}", row.message);
    }
}

/// met1 `clearance` from the left edge, so that the cell beside its own flipped copy makes twice that.
#[test]
fn summed_met1_clearance_at_the_relaxed_spacing_is_not_a_row() {
    let met1 = |clearance: i64| findings_on(&[with("aon33__met1", 2, Layer::Met1, &[(clearance, 1500, clearance + 300, 2000)])], "met1", true);
    let at = met1(85);
    assert!(at.is_empty(), "{}", messages(&at));
    assert_eq!(met1(80).iter().map(|row| row.measured).collect::<Vec<_>>(), [Some(0.16)]);
}

#[test]
fn cut_rule_named_as_a_spacing_fails() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("library.toml", "spacing = \"ct.2\"", "spacing = \"ct.1\"");
    let message = refusal(&case);
    assert!(message.contains("rule ct.1 is a Exact rule, not a Spacing rule"), "{message}");
}

#[test]
fn workers_give_their_results_in_the_order_of_the_items() {
    let items: Vec<u64> = (0..2000).collect();
    let doubled = perimetercheck::parallel(&items, |item| {
        // uneven work, so that the workers finish out of order
        std::hint::black_box((0..(item % 7) * 1000).sum::<u64>());
        item * 2
    });
    assert_eq!(doubled, items.iter().map(|item| item * 2).collect::<Vec<_>>());
}

/// li1 0.1 um from the left edge of one cell over y 1.5 to 3.0 um, against a cell with li1 touching its right edge
/// at y 1.5 to 2.0 and li1 crossing it by 0.05 um at y 2.5 to 3.0: the crossing shape sets the row.
#[test]
fn farthest_reaching_edge_shape_of_a_partner_sets_the_row() {
    let clear = with("aon33__clear", 2, Layer::Li1, &[(100, 1500, 400, 3000)]);
    let two = with("aon33__two", 2, Layer::Li1, &[(660, 1500, 960, 2000), (660, 2500, 1010, 3000)]);
    for cells in [[clear.clone(), two.clone()], [two, clear]] {
        let found = li1_findings(&cells, true);
        let row = found.iter().find(|finding| finding.cell == "aon33__clear").unwrap_or_else(|| panic!("{}", messages(&found)));
        assert_eq!(row.measured, Some(0.05), "{}", row.message);
    }
}

/// Poly from the bottom edge and from the top edge at x 0.165 to 0.315 um of every site, the same as drawn and
/// flipped, so that in the mirrored row the partner's poly meets it on the same lines.
#[test]
fn edge_shapes_that_the_partner_shadows_give_no_row() {
    let ends: Vec<(i64, i64, i64, i64)> = (0..4).flat_map(|site| [(site * 480 + 165, 0, site * 480 + 315, 400), (site * 480 + 165, 3670, site * 480 + 315, 4070)]).collect();
    let rows = poly_rows(&[with("aon33__shadowed", 4, Layer::Poly, &ends)], true);
    assert!(rows.is_empty(), "{}", messages(&rows));
}

/// Two poly ends above VGND, 0.105 and 0.15 um, drawn in either order: the nearer sets the clearance.
#[test]
fn least_clearance_is_the_nearest_shape_in_either_order() {
    for ends in [[(150, 105, 300, 1000), (630, 150, 780, 1000)], [(630, 150, 780, 1000), (150, 105, 300, 1000)]] {
        let rows = poly_rows(&[with("aon33__two_ends", 2, Layer::Poly, &ends)], true);
        assert_eq!(rows.iter().map(|row| row.measured).collect::<Vec<_>>(), [Some(0.21)], "{}", messages(&rows));
    }
}

/// A cell whose li1 rail under VPWR stops one grid step short of its right end, beside the full rail of a spacer
/// in the mirrored row: the spacer's rail is left unshadowed along that step, and the two rails meet there.
#[test]
fn rail_one_step_short_leaves_the_partner_rail_unshadowed() {
    let mut short = spacer(2);
    short.name = "aon33__short_rail".into();
    short.shapes.retain(|(layer, rect)| !(*layer == Layer::Li1 && rect.bottom > 2000));
    short.add(Layer::Li1, Rect::new(0, 3830, 955, 4310));
    let rows = li1_findings(&[spacer(2), short], true);
    assert!(rows.iter().any(|row| row.cell == "aon33__short_rail" && row.message.contains("at its top edge") && row.measured == Some(0.0)), "{}", messages(&rows));
}

/// li1 0.1 um from one edge of a cell, against li1 that crosses the facing edge of another by 0.15 um and of a
/// third by 0.05 um. With `right` the clear li1 lies at the right edge.
fn crossing_past(right: bool) -> [Cell; 3] {
    let clear = if right { (560, 1500, 860, 2000) } else { (100, 1500, 400, 2000) };
    let crossing = |by: i64| if right { (-by, 1500, 300, 2000) } else { (660, 1500, 960 + by, 2000) };
    [with("aon33__clear", 2, Layer::Li1, &[clear]), with("aon33__far", 2, Layer::Li1, &[crossing(150)]), with("aon33__near", 2, Layer::Li1, &[crossing(50)])]
}

#[test]
fn partner_crossing_past_the_clearance_gives_a_row_of_zero() {
    for right in [false, true] {
        let [clear, far, near] = crossing_past(right);
        let (edge, partner_edge) = if right { ("right", "left") } else { ("left", "right") };
        for cells in [[clear.clone(), far.clone(), near.clone()], [near.clone(), far.clone(), clear.clone()]] {
            let found = li1_findings(&cells, true);
            assert_eq!(found.len(), 1, "{}", messages(&found));
            assert_eq!((found[0].cell.as_str(), found[0].measured), ("aon33__clear", Some(0.0)), "{}", found[0].message);
            assert!(found[0].message.contains(&format!("aon33__clear at its {edge} edge clears it by 0.1 um")), "{}", found[0].message);
            let reach = format!("the unshadowed edge shapes of aon33__far at its {partner_edge} edge come within 0 um, and the arrangements of partner edge shapes within the limit number 2");
            assert!(found[0].message.contains(&reach), "{}", found[0].message);
        }
    }
}

/// Poly `top` under the top edge of a cell, or `bottom` over its bottom edge, and 0.15 um or more from its sides.
fn poly_clear_of(name: &str, top: i64, bottom: i64) -> Cell {
    with(name, 2, Layer::Poly, &[(150, bottom, 300, 4070 - top)])
}

/// A top edge meets only a top edge, across the shared VPWR rail of mirrored rows, and a bottom edge only a bottom
/// edge: poly 0.15 um under one top and 0.05 um over another cell's bottom sum to 0.2 um but never meet.
#[test]
fn clearances_are_summed_top_with_top_and_bottom_with_bottom() {
    let under_top = poly_clear_of("aon33__under_top", 150, 2000);
    let over_bottom = poly_clear_of("aon33__over_bottom", 2000, 50);
    for cells in [[under_top.clone(), over_bottom.clone()], [over_bottom.clone(), under_top.clone()]] {
        let rows = poly_rows(&cells, true);
        assert_eq!(rows.len(), 1, "{}", messages(&rows));
        assert_eq!((rows[0].cell.as_str(), rows[0].measured), ("aon33__over_bottom", Some(0.1)), "{}", rows[0].message);
        assert!(rows[0].message.contains("summed with the clearance of aon33__over_bottom at its bottom edge it is 0.1 um, and the partner edges that sum below number 1"), "{}", rows[0].message);
    }

    let top_partner = poly_clear_of("aon33__top_partner", 100, 2000);
    for cells in [[under_top.clone(), top_partner.clone()], [top_partner.clone(), under_top.clone()]] {
        let rows = poly_rows(&cells, true);
        let row = |cell: &str| rows.iter().find(|row| row.cell == cell).unwrap_or_else(|| panic!("{}", messages(&rows)));
        assert_eq!(rows.len(), 2, "{}", messages(&rows));
        assert_eq!(row("aon33__under_top").measured, Some(0.25));
        assert!(row("aon33__under_top").message.contains("aon33__under_top at its top edge clears it by 0.15 um; summed with the clearance of aon33__top_partner at its top edge it is 0.25 um, and the partner edges that sum below number 1"), "{}", row("aon33__under_top").message);
        assert_eq!(row("aon33__top_partner").measured, Some(0.2));
    }
}

/// A left edge meets a right edge beside it, and a left edge of a flipped cell: poly 0.13 um from the left of one
/// cell and 0.12 um from the right of another sum to 0.25 um.
#[test]
fn clearances_are_summed_left_with_right() {
    let from_left = with("aon33__from_left", 2, Layer::Poly, &[(130, 1500, 280, 2500)]);
    let from_right = with("aon33__from_right", 2, Layer::Poly, &[(690, 1500, 840, 2500)]);
    for cells in [[from_left.clone(), from_right.clone()], [from_right.clone(), from_left.clone()]] {
        let rows = poly_rows(&cells, true);
        let row = |cell: &str| rows.iter().find(|row| row.cell == cell).unwrap_or_else(|| panic!("{}", messages(&rows)));
        assert_eq!(rows.len(), 2, "{}", messages(&rows));
        assert_eq!(row("aon33__from_left").measured, Some(0.25));
        assert!(row("aon33__from_left").message.contains("aon33__from_left at its left edge clears it by 0.13 um; summed with the clearance of aon33__from_right at its right edge it is 0.25 um, and the partner edges that sum below number 1"), "{}", row("aon33__from_left").message);
        assert_eq!(row("aon33__from_right").measured, Some(0.24));
        assert!(row("aon33__from_right").message.contains("the partner edges that sum below number 2"), "{}", row("aon33__from_right").message);
    }
}

mod common;

use common::{aon33, cell, listed_miss, messages, neck, notch, redrawn, spacer, Case};
use geometry::{Cell, Layer, Rect};
use perimetercheck::report::Finding;

const ALL: [&str; 3] = ["grid", "lef", "abutment"];

fn of<'a>(findings: &'a [Finding], check: &str) -> Vec<&'a Finding> {
    findings.iter().filter(|finding| finding.check == check).collect()
}

fn measured(findings: &[Finding], layer: &str, kind: &str) -> Vec<f64> {
    let mut values: Vec<f64> =
        findings.iter().filter(|finding| finding.layer == layer && finding.message.contains(&format!(" {kind} of "))).filter_map(|finding| finding.measured).collect();
    values.sort_by(f64::total_cmp);
    values.dedup();
    values
}

#[test]
fn aon33_cells_have_no_finding() {
    let cells = aon33();
    let audit = Case::new(&cells).audit(&ALL).unwrap();
    assert_eq!(audit.cells, cells.len());
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

#[test]
fn tap_junction_with_implant_islands_is_legal() {
    let tap = cell("aon33__tap_1");
    let islands = tap.on(Layer::Nsdm).count() + tap.on(Layer::Psdm).count();
    assert_eq!(islands, 4, "the tap draws an nsdm and a psdm island in each band");
    assert_eq!(tap.on(Layer::Hvntm).count(), 1, "the tap draws one hvntm strip along VGND");
    let audit = Case::new(&[cell("aon33__inv_1"), tap]).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

#[test]
fn notch_just_under_relaxed_spacing_is_found() {
    let audit = Case::new(&notch(455)).audit(&["abutment"]).unwrap();
    assert_eq!(measured(&audit.findings, "psdm", "spacing"), vec![0.455], "{}", messages(&audit.findings));
    assert!(audit.findings.iter().all(|finding| finding.limit == Some(0.46) && finding.message.contains("psdm.1")));
}

#[test]
fn notch_at_relaxed_spacing_passes() {
    let audit = Case::new(&notch(460)).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

/// psdm of the second cell starting `step` above the first's, so that they meet in a jog.
fn step(step: i64) -> Vec<Cell> {
    let inverter = cell("aon33__inv_1");
    let stepped = redrawn(&inverter, "aon33__step", Layer::Psdm, &[(0, 1850 + step, 1920, 4070)]);
    vec![inverter, stepped]
}

#[test]
fn jog_just_under_relaxed_spacing_is_found() {
    let audit = Case::new(&step(455)).audit(&["abutment"]).unwrap();
    assert_eq!(measured(&audit.findings, "psdm", "jog"), vec![0.455], "{}", messages(&audit.findings));
}

#[test]
fn jog_at_relaxed_spacing_passes() {
    let audit = Case::new(&step(460)).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

#[test]
fn neck_just_under_relaxed_width_is_found() {
    let audit = Case::new(&neck(455)).audit(&["abutment"]).unwrap();
    assert_eq!(measured(&audit.findings, "nsdm", "width"), vec![0.455], "{}", messages(&audit.findings));
    assert!(audit.findings.iter().all(|finding| finding.message.contains("nsdm.2")));
}

#[test]
fn neck_at_relaxed_width_passes() {
    let audit = Case::new(&neck(460)).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

/// An nsdm island 0.5 um wide at the top left corner. Over the mirrored row it lies 0.46 um from the island of
/// the same cell two sites along, and 0.44 um from the island of the cell flipped.
#[test]
fn islands_across_the_shared_edge_of_mirrored_rows() {
    let island = redrawn(&cell("aon33__inv_1"), "aon33__island", Layer::Nsdm, &[(0, 0, 1920, 1850), (0, 3570, 500, 4070)]);
    let audit = Case::new(&[island]).audit(&["abutment"]).unwrap();
    assert_eq!(measured(&audit.findings, "nsdm", "spacing"), vec![0.44], "{}", messages(&audit.findings));
    assert!(audit.findings.iter().all(|finding| finding.message.contains("mirrored row")));
}

/// A psdm island 0.5 um high under the left half of an inverter's NMOS, touching VGND. Flipped over the mirrored row
/// two sites along, the island of the cell above starts where the one below ends, so the two meet at a corner
/// on the shared edge, where the kit's deck reports psdm.1.
#[test]
fn islands_meeting_at_a_corner_across_the_shared_edge() {
    let inverter = cell("aon33__inv_1");
    let island = redrawn(&inverter, "aon33__corner_island", Layer::Psdm, &[(0, 0, 960, 500), (0, 1850, 1920, 4070)]);
    let island = redrawn(&island, "aon33__corner_island", Layer::Nsdm, &[(960, 0, 1920, 500), (0, 500, 1920, 1850)]);
    let audit = Case::new(&[island]).audit(&["abutment"]).unwrap();
    listed_miss("islands_meeting_at_a_corner_across_the_shared_edge", audit.findings.iter().any(|finding| finding.layer == "psdm" || finding.layer == "nsdm"));
}

/// The tap cell's implants as they were before the header landed: a psdm island over the whole cell width from
/// VGND to 1.02 um, without hvntm. Two such taps in mirrored rows, one cell width apart, meet at a corner on the
/// shared edge.
#[test]
fn taps_meeting_at_a_corner_across_the_shared_edge() {
    let tap = cell("aon33__tap_1");
    let island = redrawn(&tap, "aon33__island_tap", Layer::Psdm, &[(0, 0, 1920, 1020), (0, 1850, 1920, 2665), (0, 3610, 1920, 4070)]);
    let island = redrawn(&island, "aon33__island_tap", Layer::Nsdm, &[(0, 1020, 1920, 1850), (0, 2665, 1920, 3610)]);
    let island = redrawn(&island, "aon33__island_tap", Layer::Hvntm, &[]);
    let audit = Case::new(&[island, cell("aon33__inv_1")]).audit(&["abutment"]).unwrap();
    listed_miss("taps_meeting_at_a_corner_across_the_shared_edge", audit.findings.iter().any(|finding| finding.message.contains("mirrored row") && finding.layer == "psdm"));
}

#[test]
fn pin_moved_by_a_tenth_of_a_micron_is_off_track() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "RECT 0.575 1.115 0.865 2.955", "RECT 0.675 1.115 0.965 2.955");
    let audit = case.audit(&ALL).unwrap();
    let grid = of(&audit.findings, "grid");
    assert_eq!(grid.len(), 1, "{}", messages(&audit.findings));
    assert!(grid[0].message.contains("LEF pin A has no rectangle whose centre line lies on a track"));
    assert!(of(&audit.findings, "lef").iter().any(|finding| finding.message.contains("pin A reaches outside the GDS met1 labelled A")));
}

/// The header's first VVPWR strap, at x 1.055 to 1.345 on the met2 track at 1.2 um, moved in its LEF.
fn header_with_strap(rect: &str) -> Vec<String> {
    let case = Case::new(&[cell("aon33__header_single")]);
    case.edit("cells.lef", "RECT 1.055 2.385 1.345 3.66", rect);
    let audit = case.audit(&["grid"]).unwrap();
    audit.findings.iter().map(|finding| finding.message.clone()).collect()
}

#[test]
fn virtual_supply_strap_off_its_track_is_found() {
    assert_eq!(header_with_strap("RECT 1.06 2.385 1.35 3.66"), ["LEF virtual supply pin VVPWR has a rectangle whose centre line lies on no track of its direction"]);
}

#[test]
fn virtual_supply_strap_a_whole_pitch_along_stays_on_track() {
    assert!(header_with_strap("RECT 1.535 2.385 1.825 3.66").is_empty());
}

#[test]
fn virtual_supply_strap_on_a_rail_is_found() {
    assert_eq!(header_with_strap("RECT 1.055 3.83 1.345 4.31"), ["LEF virtual supply pin VVPWR lies on a rail"]);
}

#[test]
fn pin_moved_by_a_whole_pitch_stays_on_track_and_leaves_its_metal() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "RECT 0.575 1.115 0.865 2.955", "RECT 1.055 1.115 1.345 2.955");
    let audit = case.audit(&ALL).unwrap();
    assert!(of(&audit.findings, "grid").is_empty(), "{}", messages(&audit.findings));
    let lef = messages(&audit.findings);
    assert!(lef.contains("pin A reaches outside the GDS met1 labelled A"), "{lef}");
    assert!(lef.contains("GDS met1 of 0.5336 um2 lies under no pin or OBS"), "{lef}");
}

#[test]
fn off_grid_vertex_is_found_in_gds_and_lef() {
    let mut inverter = cell("aon33__inv_1");
    inverter.add(Layer::Li1, Rect::new(1500, 1700, 1702, 1900));
    let audit = Case::new(&[inverter]).audit(&["grid"]).unwrap();
    let found = messages(&audit.findings);
    assert!(found.contains("GDS vertex (1.702, 1.7) is off the 0.005 um grid"), "{found}");
    assert!(found.contains("LEF vertex (1.702, 1.7) is off the 0.005 um grid"), "{found}");
    assert_eq!(audit.findings.len(), 2, "{found}");
}

#[test]
fn lef_size_one_grid_step_off() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "SIZE 1.92 BY 4.07", "SIZE 1.925 BY 4.07");
    let audit = case.audit(&ALL).unwrap();
    let found = messages(&audit.findings);
    assert!(found.contains("grid aon33__inv_1 : LEF SIZE width 1.925 is not a whole number of aon33_site sites"), "{found}");
    assert!(found.contains("lef aon33__inv_1 boundary: SIZE 1.925 x 4.07 differs from the boundary (0, 0) to (1.92, 4.07)"), "{found}");
    assert_eq!(audit.findings.len(), 2, "{found}");
}

#[test]
fn lef_size_one_row_too_tall() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "SIZE 1.92 BY 4.07", "SIZE 1.92 BY 4.075");
    let found = messages(&case.audit(&["grid"]).unwrap().findings);
    assert!(found.contains("LEF SIZE height 4.075 is not the row height of aon33_site"), "{found}");
}

/// inv_1 with a copy of its macro named aon33__ghost, which has no GDS structure.
fn ghost() -> Case {
    let case = Case::new(&[cell("aon33__inv_1")]);
    let text = std::fs::read_to_string(case.path("cells.lef")).unwrap();
    let start = text.find("MACRO aon33__inv_1").unwrap();
    let end = start + text[start..].find("END LIBRARY").unwrap();
    let copy = text[start..end].replace("aon33__inv_1", "aon33__ghost");
    std::fs::write(case.path("cells.lef"), format!("{}{copy}{}", &text[..end], &text[end..])).unwrap();
    case
}

#[test]
fn macro_without_layout_is_a_finding() {
    let audit = ghost().audit(&ALL).unwrap();
    assert_eq!(messages(&audit.findings), "lef aon33__ghost : macro aon33__ghost has no GDS structure");
}

/// Between two logic cells a two-site cell without hvntm leaves a 0.43 um hvntm gap, under the 0.84 um of
/// hvntm.2, which only three cells in a row show.
#[test]
fn hvntm_gap_over_a_narrow_cell_is_found() {
    let audit = Case::new(&[cell("aon33__inv_1"), spacer(2)]).audit(&ALL).unwrap();
    assert_eq!(measured(&audit.findings, "hvntm", "spacing"), vec![0.43], "{}", messages(&audit.findings));
    assert!(audit.findings.iter().all(|finding| finding.cell == "aon33__spacer_2" && finding.message.contains("abutting aon33__spacer_2")), "{}", messages(&audit.findings));
}

/// The same gap over two one-site cells side by side needs four cells in a row, and the kit looks at three.
#[test]
fn hvntm_gap_over_two_narrow_cells() {
    let audit = Case::new(&[cell("aon33__inv_1"), spacer(1)]).audit(&["abutment"]).unwrap();
    listed_miss("hvntm gap over two one-site cells side by side", audit.findings.iter().any(|finding| finding.layer == "hvntm"));
}

/// Over the mirrored row, the nwell end of a one-site cell lies 0.92 um from the nwell end of the cell below. A
/// neighbour in each row covers both ends, so the pair alone must give no finding.
#[test]
fn cell_ends_over_the_mirrored_row_give_no_finding() {
    let inverter = redrawn(&cell("aon33__inv_1"), "aon33__short_overhang", Layer::Nwell, &[(-190, 1850, 2110, 4260)]);
    let mut one_site = redrawn(&spacer(1), "aon33__one_site", Layer::Nwell, &[(-190, 1850, 670, 4260)]);
    one_site.add(Layer::Hvntm, Rect::new(-265, 0, 745, 1850));
    let audit = Case::new(&[inverter, one_site]).audit(&["abutment"]).unwrap();
    assert!(audit.findings.is_empty(), "{}", messages(&audit.findings));
}

#[test]
fn pin_without_labelled_metal_is_a_finding_of_lef() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "    PIN A \n", "    PIN B \n");
    case.edit("cells.lef", "    END A \n", "    END B \n");
    let audit = case.audit(&["lef"]).unwrap();
    assert_eq!(messages(&audit.findings), "lef aon33__inv_1 met1: pin B has no GDS met1 that carries its label");
}

/// nwell of buf_2 held back 1.765 um from its left edge, so that the 0.265 overhang of a left neighbour leaves a
/// 1.5 um gap. The gap lies between the relaxed nwell width (1.01) and spacing (2.4), so only a halo taken from the
/// larger of the two reaches it.
#[test]
fn nwell_gap_between_the_width_and_spacing_values_is_found() {
    let buffer = cell("aon33__buf_2");
    let held_back = redrawn(&buffer, "aon33__held_back", Layer::Nwell, &[(1765, 1850, 4320 + 265, 4260)]);
    let audit = Case::new(&[cell("aon33__inv_1"), held_back]).audit(&["abutment"]).unwrap();
    let sides: Vec<&Finding> = audit.findings.iter().filter(|finding| finding.message.contains(" abutting ")).collect();
    assert!(!sides.is_empty(), "{}", messages(&audit.findings));
    assert!(sides.iter().all(|finding| finding.layer == "nwell" && finding.measured == Some(1.5) && finding.limit == Some(2.4)), "{}", messages(&audit.findings));
}

#[test]
fn lef_value_that_is_not_a_whole_nanometre_is_found() {
    let case = Case::new(&[cell("aon33__inv_1")]);
    case.edit("cells.lef", "RECT 0.575 1.115 0.865 2.955", "RECT 0.5755 1.115 0.865 2.955");
    let found = messages(&case.audit(&["grid"]).unwrap().findings);
    assert!(found.contains("grid aon33__inv_1 : LEF value 0.5755 is not a whole number of nanometres"), "{found}");
}

#[test]
fn macro_without_size_is_named_by_abutment() {
    let case = Case::new(&[cell("aon33__inv_1"), cell("aon33__buf_2")]);
    case.edit("cells.lef", "    SIZE 1.92 BY 4.07 ;\n", "");
    let audit = case.audit(&["abutment"]).unwrap();
    assert!(audit.notes.iter().any(|note| note.contains("1 cells without SIZE are left out: aon33__inv_1")), "{:?}", audit.notes);
    let audit = case.audit(&ALL).unwrap();
    assert!(messages(&audit.findings).contains("lef aon33__inv_1 : the macro has no SIZE"), "{}", messages(&audit.findings));
}

#[test]
fn macro_without_layout_is_named_when_lef_does_not_run() {
    let case = ghost();
    let alone = case.audit(&["grid"]).unwrap();
    assert_eq!(alone.notes, ["1 LEF macros have no GDS structure and were not checked, because lef did not run: aon33__ghost"]);
    let with_lef = case.audit(&["grid", "lef"]).unwrap();
    assert_eq!(with_lef.notes, ["1 LEF macros have no GDS structure, and each is a finding of lef"]);
}

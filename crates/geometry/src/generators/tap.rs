use super::*;

/// Well tap: an n-tap to VPWR in the nwell and a p-tap to VGND, each in its own implant island.
/// The cell draws no hvntm. Its p-tap sits in the gap that the neighbours' hvntm overhangs leave, which is
/// wider than the relaxed hvntm spacing, whereas a band cut around the tap would leave pieces under the
/// relaxed hvntm width.
pub fn tap(technology: &Technology, values: &Values, name: &str) -> Cell {
    let template = &technology.template;
    let margin = values.side_margin();
    let clearance = template.ptap_bottom;
    let inset = (template.hvntm.overhang + clearance).max(values.ndiff_to_ptap - margin);
    let ptap_width = (values.cut + 2 * values.tap_enclosure_opposite).max(values.tap_width);
    let sites = (2 * inset + ptap_width + template.site_width - 1) / template.site_width;
    let mut cell = frame(technology, values, name, sites, Class::WellTap);
    let width = cell.width;

    // p-tap with two cuts in height
    let ptap_height = 2 * values.cut + values.cut_space + 2 * values.diff_enclosure;
    let ptap = Rect::new(inset, template.ptap_bottom, width - inset, template.ptap_bottom + ptap_height);
    cell.add(Layer::Tap, ptap);
    let island_top = ptap.top + values.implant_enclosure;
    cell.add(Layer::Psdm, Rect::new(0, template.nsdm.bottom, width, island_top));
    cell.add(Layer::Nsdm, Rect::new(0, island_top, width, template.nsdm.top));
    let cuts = cut_array(values, ptap.grow(-values.tap_enclosure_opposite, -values.diff_enclosure), values.cut, values.cut_space);
    let span = cuts.iter().skip(1).fold(cuts[0], |span, cut| span.union(cut));
    cell.add_all(Layer::Licon1, cuts);
    cell.add(Layer::Li1, Rect::new(span.left - values.li_enclosure_opposite, template.ground, span.right + values.li_enclosure_opposite, span.top));

    // n-tap in an nsdm island under VPWR, half the tap spacing from the sides and the top edge, so that the
    // n-taps of tap cells side by side and in the mirrored row keep difftap.3 between them
    let half_tap_space = snap_up((values.diff_to_tap + 1) / 2, values.grid);
    let side = values.implant_enclosure.max(values.diff_to_tap - margin).max(values.nwell_tap_enclosure - template.nwell.overhang).max(half_tap_space);
    let ntap = Rect::new(
        side,
        template.ntap_island_bottom + values.implant_enclosure,
        width - side,
        (template.nwell.top - values.nwell_tap_enclosure).min(template.row_height - half_tap_space),
    );
    cell.add(Layer::Tap, ntap);
    cell.add(Layer::Psdm, Rect::new(0, template.psdm.bottom, width, template.ntap_island_bottom));
    cell.add(Layer::Nsdm, Rect::new(0, template.ntap_island_bottom, width, template.psdm.top));
    let cuts = cut_array(values, ntap.grow(-values.tap_enclosure_opposite, -values.diff_enclosure), values.cut, values.cut_space);
    let span = cuts.iter().skip(1).fold(cuts[0], |span, cut| span.union(cut));
    cell.add_all(Layer::Licon1, cuts);
    cell.add(Layer::Li1, Rect::new(span.left, span.bottom - values.li_enclosure_opposite, span.right, template.power));

    let body = cell.body_labels.iter_mut().find(|label| label.name == "VNB").unwrap();
    body.shape = ptap;
    cell
}

use super::*;

/// Well tap: a p-tap to VGND and an n-tap to VPWR, each in an implant island. A strip of hvntm runs along VGND
/// under the p-tap, and a strip of psdm along VPWR over the n-tap island, so that the cell meets the shared row
/// edges with the same layers as every other cell. Over the p-tap the neighbours' hvntm overhangs leave a gap
/// wider than the relaxed hvntm spacing.
pub fn tap(technology: &Technology, values: &Values, name: &str) -> Cell {
    let template = &technology.template;
    let margin = values.side_margin();
    let inset = (template.hvntm.overhang + values.hvntm_enclosure).max(values.ndiff_to_ptap - margin);
    let ptap_width = 2 * values.cut + values.cut_space + 2 * values.tap_enclosure_opposite;
    let sites = (2 * inset + ptap_width + template.site_width - 1) / template.site_width;
    let mut cell = frame(technology, values, name, sites, Class::WellTap);
    let width = cell.width;

    // p-tap one cut high and two wide, over the hvntm strip
    let ptap_height = values.cut + 2 * values.diff_enclosure;
    let ptap = Rect::new(inset, template.ptap_bottom, width - inset, template.ptap_bottom + ptap_height);
    cell.add(Layer::Tap, ptap);
    let band = template.hvntm;
    cell.add(Layer::Hvntm, Rect::new(-band.overhang, band.bottom, width + band.overhang, ptap.bottom - values.hvntm_enclosure));
    let island_bottom = ptap.bottom - values.implant_enclosure;
    cell.add(Layer::Nsdm, Rect::new(0, template.nsdm.bottom, width, island_bottom));
    cell.add(Layer::Psdm, Rect::new(0, island_bottom, width, template.ntap_island_bottom));
    let cuts = cut_array(values, ptap.grow(-values.tap_enclosure_opposite, -values.diff_enclosure), values.cut, values.cut_space);
    assert!(cuts.len() >= 2, "{name}: the p-tap holds {} cuts", cuts.len());
    let span = cuts.iter().skip(1).fold(cuts[0], |span, cut| span.union(cut));
    cell.add_all(Layer::Licon1, cuts);
    cell.add(Layer::Li1, Rect::new(span.left - values.li_enclosure_opposite, template.ground, span.right + values.li_enclosure_opposite, span.top));

    // n-tap in its nsdm island, half the tap spacing from the sides, so that the n-taps of tap cells side by side
    // keep difftap.3 between them
    let half_tap_space = snap_up((values.diff_to_tap + 1) / 2, values.grid);
    let side = values.implant_enclosure.max(values.diff_to_tap - margin).max(values.nwell_tap_enclosure - template.nwell.overhang).max(half_tap_space);
    let ntap = Rect::new(side, template.ntap_island_bottom + values.implant_enclosure, width - side, template.ntap_island_top - values.implant_enclosure);
    cell.add(Layer::Tap, ntap);
    cell.add(Layer::Nsdm, Rect::new(0, template.ntap_island_bottom, width, template.ntap_island_top));
    cell.add(Layer::Psdm, Rect::new(0, template.ntap_island_top, width, template.psdm.top));
    let cuts = cut_array(values, ntap.grow(-values.tap_enclosure_opposite, -values.diff_enclosure), values.cut, values.cut_space);
    let span = cuts.iter().skip(1).fold(cuts[0], |span, cut| span.union(cut));
    cell.add_all(Layer::Licon1, cuts);
    cell.add(Layer::Li1, Rect::new(span.left, span.bottom - values.li_enclosure_opposite, span.right, template.power));

    let body = cell.body_labels.iter_mut().find(|label| label.name == "VNB").unwrap();
    body.shape = ptap;
    cell
}

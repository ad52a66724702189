use super::*;

/// Tie cell: HI = 1 and LO = 0, each driven by a thick-oxide device whose gate is held by a diode-connected
/// device of the other type, so that no gate is tied straight to a rail and neither output holds the other.
/// NMOS, left to right: bias diode of the HI device, VGND, LO driver. PMOS: HI driver, VPWR, bias diode of the
/// LO device. The two sources in the middle are shared.
pub fn conb(technology: &Technology, values: &Values, name: &str, nmos_width: i64, pmos_width: i64) -> Cell {
    let template = &technology.template;
    let margin = values.side_margin();
    let stack_width = Stack::width_for(values, 2);
    let sites = (2 * margin + stack_width + template.site_width - 1) / template.site_width;
    let width = sites * template.site_width;
    let left = snap_down((width - stack_width) / 2, values.grid);
    let mut cell = frame(technology, values, name, sites, Class::Core);

    let nmos = Stack::new(technology, values, Polarity::N, left, nmos_width, 2);
    let pmos = Stack::new(technology, values, Polarity::P, left, pmos_width, 2);
    draw_pair(&mut cell, &nmos, &pmos);

    // gate pads kept inside their own gates, so that the two pads keep the poly spacing; one npc over both
    let span = 2 * values.cut + values.cut_space;
    let (first, second) = (nmos.gates[0], nmos.gates[1]);
    let pad_high = gate_contact(technology, &mut cell, values, first.right - values.poly_enclosure - span, first.right - values.poly_enclosure);
    let pad_low = gate_contact(technology, &mut cell, values, second.left + values.poly_enclosure, second.left + values.poly_enclosure + span);
    let row = GateRow::new(technology, values);
    let npc = Rect::new(pad_high.left - values.npc_enclosure, row.cut_bottom - values.npc_enclosure, pad_low.right + values.npc_enclosure, row.cut_bottom + values.cut + values.npc_enclosure);
    cell.add(Layer::Npc, npc);

    // shared sources to the rails
    source_to_rail(technology, &mut cell, values, &nmos, 1);
    source_to_rail(technology, &mut cell, values, &pmos, 1);

    // diodes: a drain joined to its own gate pad in li1
    let (low, high) = column_bounds(technology, values, &nmos, true);
    let bias_high = contact_column(&mut cell, values, nmos.column_left(values, 0), low, high);
    cell.add(Layer::Li1, Rect::new(bias_high.left, bias_high.bottom, bias_high.right, pad_high.top));
    let (low, high) = column_bounds(technology, values, &pmos, true);
    let bias_low = contact_column(&mut cell, values, pmos.column_left(values, 2), low, high);
    cell.add(Layer::Li1, Rect::new(bias_low.left, pad_low.bottom, bias_low.right, bias_low.top));

    // outputs: drain strips with li1 reaching under the nearest met2 track
    let (first_track, last_track) = (template.signal_tracks[0], template.signal_tracks[1]);
    let (bottom, top) = bar_span(technology, values, first_track, last_track);
    for (pin, stack, index) in [("HI", &pmos, 0), ("LO", &nmos, 2)] {
        let strip = drain_strip(technology, &mut cell, values, stack, index);
        let track = (0..sites).min_by_key(|&track| (template.track_x(track) - strip.centre_x()).abs()).unwrap();
        let x = template.track_x(track);
        let tab = Rect::new(strip.left.min(x - values.mcon / 2), strip.bottom, strip.right.max(x + values.mcon / 2), strip.top);
        cell.add(Layer::Li1, tab);
        pin_bar(technology, &mut cell, values, pin, Direction::Output, track, bottom, top, &[tab]);
    }
    cell
}

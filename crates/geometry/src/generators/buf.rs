use super::*;

/// Buffer of two inverters, the second with two fingers a side: X = A.
/// The stages sit on separate diffusions so that the inner node reaches the second gates on li1 alone.
pub fn buf(technology: &Technology, values: &Values, name: &str, first: (i64, i64), second: (i64, i64)) -> Cell {
    let template = &technology.template;
    let margin = values.side_margin();
    let first_width = Stack::width_for(values, 1);
    let second_width = Stack::width_for(values, 2);
    let second_offset = first_width + values.diff_space;
    let probe = Stack::new(technology, values, Polarity::N, 0, second.0, 2);
    let output_offset = second_offset + probe.column_centre(values, 1);
    let inner_offset = Stack::new(technology, values, Polarity::N, 0, first.0, 1).column_left(values, 1);
    let reach = values.cut + values.cut_space / 2 + values.grid;
    let npc_half = snap_up((values.npc_space + 1) / 2, values.grid);
    let poly_half = snap_up((values.poly_space + 1) / 2, values.grid);

    // output on a track, input pad on an earlier track clear of the inner node
    let mut placement = None;
    for output_track in 0.. {
        let left = template.track_x(output_track) - output_offset;
        if left < margin {
            continue;
        }
        let inner_li = left + inner_offset - values.li_enclosure_opposite;
        let gate = left + values.end_region();
        let fits = |track: i64| {
            let centre = template.track_x(track);
            let cut_left = centre - reach;
            let cut_right = centre + reach;
            cut_right + values.li_space <= inner_li
                && cut_left - values.npc_enclosure >= npc_half
                && cut_left - values.poly_enclosure >= poly_half
                && cut_right > gate
        };
        if let Some(input_track) = (0..output_track).rev().find(|&track| fits(track)) {
            placement = Some((output_track, input_track, left));
            break;
        }
        assert!(output_track < 64, "{name}: no placement");
    }
    let (output_track, input_track, left) = placement.unwrap();
    let sites = (left + second_offset + second_width + margin + template.site_width - 1) / template.site_width;
    let mut cell = frame(technology, values, name, sites, Class::Core);

    let nmos_first = Stack::new(technology, values, Polarity::N, left, first.0, 1);
    let pmos_first = Stack::new(technology, values, Polarity::P, left, first.1, 1);
    let nmos_second = Stack::new(technology, values, Polarity::N, left + second_offset, second.0, 2);
    let pmos_second = Stack::new(technology, values, Polarity::P, left + second_offset, second.1, 2);
    draw_pair(&mut cell, &nmos_first, &pmos_first);
    draw_pair(&mut cell, &nmos_second, &pmos_second);

    // gate contacts
    let centre = template.track_x(input_track);
    let input_pad = gate_contact(technology, &mut cell, values, centre - reach, centre + reach);
    let second_pad = gate_contact(technology, &mut cell, values, nmos_second.gates[0].left, nmos_second.gates[1].right);

    // sources to the rails
    for (stack, index) in [(&nmos_first, 0), (&nmos_second, 0), (&nmos_second, 2), (&pmos_first, 0), (&pmos_second, 0), (&pmos_second, 2)] {
        source_to_rail(technology, &mut cell, values, stack, index);
    }

    // inner node: both first-stage drains and the second-stage gates, all on li1
    let (low, high) = column_bounds(technology, values, &nmos_first, true);
    let nmos_inner = contact_column(&mut cell, values, nmos_first.column_left(values, 1), low, high);
    let (low, high) = column_bounds(technology, values, &pmos_first, true);
    let pmos_inner = contact_column(&mut cell, values, pmos_first.column_left(values, 1), low, high);
    cell.add(Layer::Li1, nmos_inner.union(&pmos_inner));
    cell.add(Layer::Li1, Rect::new(nmos_inner.left, second_pad.bottom, second_pad.right, second_pad.top));

    // output drains
    let nmos_drain = drain_strip(technology, &mut cell, values, &nmos_second, 1);
    let pmos_drain = drain_strip(technology, &mut cell, values, &pmos_second, 1);

    // pins
    let (first_track, last_track) = (template.signal_tracks[0], template.signal_tracks[1]);
    let (bottom, top) = bar_span(technology, values, first_track, last_track);
    pin_bar(technology, &mut cell, values, "X", Direction::Output, output_track, bottom, top, &[nmos_drain, pmos_drain]);
    let middle = (first_track + last_track) / 2;
    let (bottom, top) = bar_span(technology, values, middle - 2, middle + 2);
    pin_bar(technology, &mut cell, values, "A", Direction::Input, input_track, bottom, top, &[input_pad]);
    cell
}

use super::*;

/// Inverter of `fingers` fingers a side, folded so that neighbouring fingers share a source: Y = !A.
/// `nmos_width` and `pmos_width` are the widths of all fingers together. The output pin lands on the first
/// drain, and met1 straps join the other drains to it on both bands.
pub fn inv(technology: &Technology, values: &Values, name: &str, nmos_width: i64, pmos_width: i64, fingers: usize) -> Cell {
    let template = &technology.template;
    let count = fingers as i64;
    assert!(nmos_width % count == 0 && pmos_width % count == 0, "{name}: widths do not split into {fingers} fingers");
    let (nmos_finger, pmos_finger) = (nmos_width / count, pmos_width / count);
    let stack_width = Stack::width_for(values, count);
    let probe = Stack::new(technology, values, Polarity::N, 0, nmos_finger, fingers);
    let drain_offset = probe.column_centre(values, 1);

    // output column on a met2 track
    let margin = values.side_margin();
    let output_track = (0..).find(|&k| template.track_x(k) - drain_offset >= margin).unwrap();
    let left = template.track_x(output_track) - drain_offset;
    let sites = (left + stack_width + margin + template.site_width - 1) / template.site_width;
    let mut cell = frame(technology, values, name, sites, Class::Core);

    let nmos = Stack::new(technology, values, Polarity::N, left, nmos_finger, fingers);
    let pmos = Stack::new(technology, values, Polarity::P, left, pmos_finger, fingers);
    draw_pair(&mut cell, &nmos, &pmos);

    // gate contact under the input track, along every gate
    let input_track = output_track - 1;
    let centre = template.track_x(input_track);
    let reach = values.cut + values.cut_space / 2 + values.grid;
    let right = if fingers > 1 { nmos.gates[fingers - 1].right } else { centre + reach };
    let pad = gate_contact(technology, &mut cell, values, centre - reach, right);

    // sources to the rails at the even columns, drains clear of the rails and the gate row at the odd ones
    let mut drains = Vec::new();
    for index in 0..=fingers {
        if index % 2 == 0 {
            source_to_rail(technology, &mut cell, values, &nmos, index);
            source_to_rail(technology, &mut cell, values, &pmos, index);
        } else {
            drains.push((drain_strip(technology, &mut cell, values, &nmos, index), drain_strip(technology, &mut cell, values, &pmos, index)));
        }
    }

    // pins
    let (first, last) = (template.signal_tracks[0], template.signal_tracks[1]);
    let (bottom, top) = bar_span(technology, values, first, last);
    let (nmos_drain, pmos_drain) = drains[0];
    pin_bar(technology, &mut cell, values, "Y", Direction::Output, output_track, bottom, top, &[nmos_drain, pmos_drain]);
    let middle = (first + last) / 2;
    let (bottom, top) = bar_span(technology, values, middle - 2, middle + 2);
    pin_bar(technology, &mut cell, values, "A", Direction::Input, input_track, bottom, top, &[pad]);

    // the other drains join the output bar by met1 straps, two mcons high on each drain
    let bar = cell.pins.iter().find(|pin| pin.name == "Y").unwrap().shapes[0].1;
    let height = 2 * values.mcon + values.mcon_space + 2 * values.met1_enclosure;
    for &(nmos_drain, pmos_drain) in &drains[1..] {
        let nmos_low = nmos_drain.top + values.met1_enclosure - height;
        let pmos_low = pmos_drain.bottom - values.met1_enclosure;
        for (strip, low) in [(nmos_drain, nmos_low), (pmos_drain, pmos_low)] {
            let strap = Rect::new(bar.left, low, strip.centre_x() + values.mcon / 2 + values.met1_enclosure_opposite, low + height);
            cell.add(Layer::Met1, strap);
            let window = strap.grow(-values.met1_enclosure_opposite, -values.met1_enclosure);
            let placed = land_mcons(&mut cell, values, window, &[strip]);
            assert!(placed >= 2, "{name}: a drain strap holds {placed} mcons");
        }
    }
    cell
}

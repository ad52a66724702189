use super::*;

/// Inverter with one finger a side: Y = !A.
pub fn inv(technology: &Technology, values: &Values, name: &str, nmos_width: i64, pmos_width: i64) -> Cell {
    let template = &technology.template;
    let stack_width = Stack::width_for(values, 1);
    let probe = Stack::new(technology, values, Polarity::N, 0, nmos_width, 1);
    let drain_offset = probe.column_centre(values, 1);

    // output column on a met2 track
    let margin = values.side_margin();
    let output_track = (0..).find(|&k| template.track_x(k) - drain_offset >= margin).unwrap();
    let left = template.track_x(output_track) - drain_offset;
    let sites = (left + stack_width + margin + template.site_width - 1) / template.site_width;
    let mut cell = frame(technology, values, name, sites, Class::Core);

    let nmos = Stack::new(technology, values, Polarity::N, left, nmos_width, 1);
    let pmos = Stack::new(technology, values, Polarity::P, left, pmos_width, 1);
    draw_pair(&mut cell, &nmos, &pmos);

    // gate contact under the input track
    let input_track = output_track - 1;
    let centre = template.track_x(input_track);
    let reach = values.cut + values.cut_space / 2 + values.grid;
    let pad = gate_contact(technology, &mut cell, values, centre - reach, centre + reach);

    // sources to the rails, drains clear of the rails and the gate row
    source_to_rail(technology, &mut cell, values, &nmos, 0);
    source_to_rail(technology, &mut cell, values, &pmos, 0);
    let nmos_drain = drain_strip(technology, &mut cell, values, &nmos, 1);
    let pmos_drain = drain_strip(technology, &mut cell, values, &pmos, 1);

    // pins
    let (first, last) = (template.signal_tracks[0], template.signal_tracks[1]);
    let (bottom, top) = bar_span(technology, values, first, last);
    pin_bar(technology, &mut cell, values, "Y", Direction::Output, output_track, bottom, top, &[nmos_drain, pmos_drain]);
    let middle = (first + last) / 2;
    let (bottom, top) = bar_span(technology, values, middle - 2, middle + 2);
    pin_bar(technology, &mut cell, values, "A", Direction::Input, input_track, bottom, top, &[pad]);
    cell
}

use super::*;

/// PMOS power switch from VPWR to VVPWR with its gate on SLEEP: `fingers` fingers filling the PMOS band,
/// folded so that neighbouring fingers share sources and drains. The sources reach the VPWR rail in li1. A
/// met1 bus over the band joins every drain, and VVPWR leaves on met2 straps on the tracks nearest the
/// drains, each joined to the bus by its own vias. The NMOS band holds only the poly bus of the gates.
pub fn header(technology: &Technology, values: &Values, name: &str, fingers: usize) -> Cell {
    let template = &technology.template;
    let finger_width = template.pmos_top - template.pmos_bottom;
    let margin = values.side_margin();
    let stack_width = Stack::width_for(values, fingers as i64);
    let sites = (2 * margin + stack_width + template.site_width - 1) / template.site_width;
    let width = sites * template.site_width;
    let left = snap_down((width - stack_width) / 2, values.grid);
    let mut cell = frame(technology, values, name, sites, Class::Core);

    // diffusion, and gates that reach down to the poly bus in the gate row
    let pmos = Stack::new(technology, values, Polarity::P, left, finger_width, fingers);
    cell.add(Layer::Diff, pmos.diffusion);
    let row = GateRow::new(technology, values);
    let poly_bottom = row.cut_bottom - values.poly_enclosure_opposite;
    for gate in &pmos.gates {
        cell.add(Layer::Poly, Rect::new(gate.left, poly_bottom, gate.right, gate.top));
    }
    let pad = gate_contact(technology, &mut cell, values, pmos.gates[0].left, pmos.gates[fingers - 1].right);

    // sources to the rail at the even columns, drains at the odd ones
    let mut drains = Vec::new();
    for index in 0..=fingers {
        if index % 2 == 0 {
            source_to_rail(technology, &mut cell, values, &pmos, index);
        } else {
            drains.push(drain_strip(technology, &mut cell, values, &pmos, index));
        }
    }

    // SLEEP on the middle track, down from the gate row
    let sleep_track = sites / 2;
    let top_track = (0..template.horizontal_count)
        .find(|&index| template.track_y(index) + values.via_reach() >= row.li_top + values.met1_enclosure_opposite)
        .expect("a met1 track over the gate row");
    let (bottom, top) = bar_span(technology, values, template.signal_tracks[0], top_track);
    pin_bar(technology, &mut cell, values, "SLEEP", Direction::Input, sleep_track, bottom, top, &[pad]);

    // met2 straps on the tracks nearest the drains, clear of the SLEEP track
    let strap_width = values.via + 2 * values.met2_enclosure;
    let mut tracks: Vec<i64> = Vec::new();
    for drain in &drains {
        let track = (0..sites)
            .filter(|&track| track != sleep_track)
            .min_by_key(|&track| (template.track_x(track) - drain.centre_x()).abs())
            .unwrap();
        assert!(!tracks.contains(&track), "{name}: two drains share met2 track {track}");
        tracks.push(track);
    }

    // drain bus between the SLEEP bar and the VPWR rail
    let bus_bottom = top + values.met1_space;
    let bus_top = template.power - template.rail_width / 2 - values.met1_space;
    let mut bus = drains[0].union(&drains[drains.len() - 1]);
    for &track in &tracks {
        let x = template.track_x(track);
        let reach = values.via / 2 + values.via_enclosure;
        bus = bus.union(&Rect::new(x - reach, bus.bottom, x + reach, bus.top));
    }
    let bus = Rect::new(bus.left, bus_bottom, bus.right, bus_top);
    assert!(bus.left >= values.met1_space / 2 && bus.right <= width - values.met1_space / 2, "{name}: the drain bus reaches the cell side");
    cell.add(Layer::Met1, bus);
    let window = bus.grow(-values.met1_enclosure, -values.met1_enclosure_opposite);
    for drain in &drains {
        let placed = land_mcons(&mut cell, values, window, std::slice::from_ref(drain));
        assert!(placed >= 2, "{name}: a drain holds {placed} mcons");
    }

    // each strap on the bus by a column of vias
    for &track in &tracks {
        let x = template.track_x(track);
        let strap = Rect::new(x - strap_width / 2, bus.bottom, x - strap_width / 2 + strap_width, bus.top);
        let low = strap.bottom + values.via_enclosure_opposite.max(values.met2_enclosure_opposite);
        let high = strap.top - values.via_enclosure_opposite.max(values.met2_enclosure_opposite);
        let ys = cut_positions(low, high, values.via, values.via_space, values.grid);
        assert!(ys.len() >= 2, "{name}: a strap holds {} vias", ys.len());
        let via_left = x - values.via / 2;
        cell.add_all(Layer::Via, ys.iter().map(|&y| Rect::new(via_left, y, via_left + values.via, y + values.via)));
        cell.add_pin("VVPWR", Direction::Inout, Use::Power, Layer::Met2, strap);
    }
    cell
}

mod buf;
mod conb;
mod header;
mod inv;
mod tap;

use crate::cell::{BodyLabel, Cell, Class, Direction, Use};
use crate::layer::{Layer, PWELL_LABEL, PWELL_PIN};
use crate::shape::{cut_positions, snap_down, snap_up, Rect};
use crate::Technology;

pub use buf::buf;
pub use conb::conb;
pub use header::header;
pub use inv::inv;
pub use tap::tap;

/// Every cell of the library, by name.
pub fn library(technology: &Technology) -> Result<Vec<Cell>, String> {
    let values = Values::new(technology)?;
    Ok(vec![
        inv(technology, &values, "aon33__inv_1", 750, 1500, 1),
        inv(technology, &values, "aon33__inv_4", 3000, 6000, 4),
        buf(technology, &values, "aon33__buf_2", (750, 1500), (750, 1500)),
        conb(technology, &values, "aon33__conb_1", 750, 1500),
        tap(technology, &values, "aon33__tap_1"),
        header(technology, &values, "aon33__header_single", 21),
    ])
}

/// Drawing values that the generators share, in nm, all taken from the rules table.
pub struct Values {
    pub grid: i64,
    pub gate_length: i64,
    pub diff_space: i64,
    pub diff_extension: i64,
    pub endcap: i64,
    pub poly_space: i64,
    pub npc_space: i64,
    pub cut: i64,
    pub cut_space: i64,
    pub cut_to_gate: i64,
    pub diff_enclosure: i64,
    pub diff_enclosure_opposite: i64,
    pub tap_enclosure_opposite: i64,
    pub poly_enclosure: i64,
    pub poly_enclosure_opposite: i64,
    pub poly_cut_to_diff: i64,
    pub npc_enclosure: i64,
    pub li_width: i64,
    pub li_space: i64,
    pub li_enclosure_opposite: i64,
    pub mcon: i64,
    pub mcon_space: i64,
    pub met1_enclosure: i64,
    pub met1_enclosure_opposite: i64,
    pub met1_space: i64,
    pub via: i64,
    pub via_enclosure: i64,
    pub via_enclosure_opposite: i64,
    pub via_space: i64,
    pub met2_enclosure: i64,
    pub met2_enclosure_opposite: i64,
    pub implant_enclosure: i64,
    pub ndiff_to_ptap: i64,
    pub diff_to_tap: i64,
    pub nwell_tap_enclosure: i64,
    pub hvntm_enclosure: i64,
}

impl Values {
    /// Fails with the file and the rule name where the rules table lacks a rule.
    pub fn new(technology: &Technology) -> Result<Values, String> {
        let rule = |name: &str| technology.rules.drawing(name);
        Ok(Values {
            grid: technology.template.grid,
            gate_length: rule("poly.13")?,
            diff_space: rule("difftap.15a")?,
            diff_extension: rule("poly.7")?,
            endcap: rule("poly.8")?,
            poly_space: rule("poly.2")?,
            npc_space: rule("npc.2")?,
            cut: rule("licon.1")?,
            cut_space: rule("licon.2")?,
            cut_to_gate: rule("licon.11")?,
            diff_enclosure: rule("licon.5a")?,
            diff_enclosure_opposite: rule("licon.5c")?,
            tap_enclosure_opposite: rule("licon.7")?,
            poly_enclosure: rule("licon.8")?,
            poly_enclosure_opposite: rule("licon.8a")?,
            poly_cut_to_diff: rule("licon.14")?.max(rule("licon.9")?),
            npc_enclosure: rule("licon.15")?,
            li_width: rule("li.1")?,
            li_space: rule("li.3")?,
            li_enclosure_opposite: rule("li.5")?,
            mcon: rule("ct.1")?,
            mcon_space: rule("ct.2")?,
            met1_enclosure: rule("m1.4")?,
            met1_enclosure_opposite: rule("m1.5")?,
            met1_space: rule("m1.2")?,
            via: rule("via.1a")?,
            via_enclosure: rule("via.4a")?,
            via_enclosure_opposite: rule("via.5a")?,
            via_space: rule("via.2")?,
            met2_enclosure: rule("m2.4")?,
            met2_enclosure_opposite: rule("m2.5")?,
            implant_enclosure: rule("nsd.5a")?.max(rule("psd.5a")?),
            ndiff_to_ptap: rule("difftap.15b")?,
            diff_to_tap: rule("difftap.3")?,
            nwell_tap_enclosure: rule("difftap.19")?,
            hvntm_enclosure: rule("hvntm.3")?,
        })
    }

    /// Source or drain region at the end of a diffusion, which holds a cut column.
    pub fn end_region(&self) -> i64 {
        self.diff_extension.max(self.cut_to_gate + self.cut + self.diff_enclosure_opposite)
    }

    /// Source or drain region between two gates.
    pub fn inner_region(&self) -> i64 {
        (self.cut_to_gate * 2 + self.cut).max(self.poly_space)
    }

    /// Half the diffusion spacing, kept from each cell side so that any two cells abut.
    pub fn side_margin(&self) -> i64 {
        snap_up((self.diff_space + 1) / 2, self.grid)
    }

    /// Half the met1 that a via landing on a pin bar needs along the bar.
    pub fn via_reach(&self) -> i64 {
        self.via / 2 + self.via_enclosure_opposite
    }

    pub fn pin_width(&self) -> i64 {
        self.via + 2 * self.via_enclosure
    }
}

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Polarity {
    N,
    P,
}

/// One diffusion with its gates side by side, drawn on the template's device bands.
pub struct Stack {
    pub polarity: Polarity,
    pub diffusion: Rect,
    pub gates: Vec<Rect>,
}

impl Stack {
    pub fn new(technology: &Technology, values: &Values, polarity: Polarity, left: i64, width: i64, gate_count: usize) -> Stack {
        let template = &technology.template;
        let (bottom, top) = match polarity {
            Polarity::N => (template.nmos_bottom, template.nmos_bottom + width),
            Polarity::P => (template.pmos_top - width, template.pmos_top),
        };
        assert!(top <= template.nmos_top || polarity == Polarity::P, "NMOS of {width} nm leaves its band");
        assert!(bottom >= template.pmos_bottom || polarity == Polarity::N, "PMOS of {width} nm leaves its band");
        let mut gates = Vec::new();
        let mut x = left + values.end_region();
        for index in 0..gate_count {
            if index > 0 {
                x += values.inner_region();
            }
            gates.push(Rect::new(x, bottom - values.endcap, x + values.gate_length, top + values.endcap));
            x += values.gate_length;
        }
        let diffusion = Rect::new(left, bottom, x + values.end_region(), top);
        Stack { polarity, diffusion, gates }
    }

    pub fn width_for(values: &Values, gate_count: i64) -> i64 {
        2 * values.end_region() + gate_count * values.gate_length + (gate_count - 1) * values.inner_region()
    }

    /// Left edge of the cut column of source or drain region `index` (0 is the left end).
    pub fn column_left(&self, values: &Values, index: usize) -> i64 {
        if index == 0 {
            self.gates[0].left - values.cut_to_gate - values.cut
        } else {
            self.gates[index - 1].right + values.cut_to_gate
        }
    }

    pub fn column_centre(&self, values: &Values, index: usize) -> i64 {
        self.column_left(values, index) + values.cut / 2
    }
}

/// An NMOS and a PMOS stack under common gates: both diffusions, and each gate as one poly line from end cap to end cap.
pub fn draw_pair(cell: &mut Cell, nmos: &Stack, pmos: &Stack) {
    assert_eq!(nmos.gates.len(), pmos.gates.len());
    cell.add(Layer::Diff, nmos.diffusion);
    cell.add(Layer::Diff, pmos.diffusion);
    for (lower, upper) in nmos.gates.iter().zip(&pmos.gates) {
        assert_eq!((lower.left, lower.right), (upper.left, upper.right));
        cell.add(Layer::Poly, lower.union(upper));
    }
}

/// The empty cell: boundary, wells, implants, marker, rails with their mcons, and the supply and body ports.
pub fn frame(technology: &Technology, values: &Values, name: &str, sites: i64, class: Class) -> Cell {
    let template = &technology.template;
    let width = sites * template.site_width;
    let height = template.row_height;
    let mut cell = Cell::new(name, width, height, class);
    cell.add(Layer::PrBoundary, cell.boundary());

    for (layer, band) in [(Layer::Nwell, template.nwell), (Layer::Hvi, template.hvi)] {
        cell.add(layer, Rect::new(-band.overhang, band.bottom, width + band.overhang, band.top));
    }
    if class != Class::WellTap {
        let band = template.hvntm;
        cell.add(Layer::Hvntm, Rect::new(-band.overhang, band.bottom, width + band.overhang, band.top));
        cell.add(Layer::Nsdm, Rect::new(0, template.nsdm.bottom, width, template.nsdm.top));
        cell.add(Layer::Psdm, Rect::new(0, template.psdm.bottom, width, template.psdm.top));
    }

    let half = template.rail_width / 2;
    for (name, centre, use_) in [("VGND", template.ground, Use::Ground), ("VPWR", template.power, Use::Power)] {
        let rail = Rect::new(0, centre - half, width, centre + half);
        cell.add(Layer::Li1, rail);
        cell.add_pin(name, Direction::Inout, use_, Layer::Met1, rail);
        for index in 0..sites {
            let x = template.track_x(index);
            cell.add(Layer::Mcon, Rect::centred(x, centre, values.mcon, values.mcon));
        }
    }

    let nwell = Rect::new(0, template.nwell.bottom, width, template.row_height);
    cell.body_labels.push(BodyLabel {
        name: "VPB".into(),
        label: Layer::Nwell.label().unwrap(),
        pin: Layer::Nwell.pin().unwrap(),
        shape: nwell,
    });
    cell.body_labels.push(BodyLabel {
        name: "VNB".into(),
        label: PWELL_LABEL,
        pin: PWELL_PIN,
        shape: Rect::new(0, 0, width, template.nwell.bottom),
    });
    cell
}

/// Cuts filling `region`, as many as fit at the cut spacing, centred.
pub fn cut_array(values: &Values, region: Rect, size: i64, spacing: i64) -> Vec<Rect> {
    let xs = cut_positions(region.left, region.right, size, spacing, values.grid);
    let ys = cut_positions(region.bottom, region.top, size, spacing, values.grid);
    let mut cuts = Vec::new();
    for &x in &xs {
        for &y in &ys {
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}

/// A licon column over a source or drain region between `low` and `high`, and the li1 strip over it.
/// li1 encloses the cuts on the two sides across the column, so the strip ends flush with the end cuts.
pub fn contact_column(cell: &mut Cell, values: &Values, left: i64, low: i64, high: i64) -> Rect {
    let ys = cut_positions(low, high, values.cut, values.cut_space, values.grid);
    assert!(!ys.is_empty(), "{}: no room for a cut between {low} and {high}", cell.name);
    for &y in &ys {
        cell.add(Layer::Licon1, Rect::new(left, y, left + values.cut, y + values.cut));
    }
    Rect::new(
        left - values.li_enclosure_opposite,
        ys[0],
        left + values.cut + values.li_enclosure_opposite,
        ys[ys.len() - 1] + values.cut,
    )
}

/// The row of gate contacts between the device bands: the y of its licons, and the li1 over them.
/// The li1 is tall enough for two mcons in height, so an input pin lands with two cuts.
pub struct GateRow {
    pub cut_bottom: i64,
    pub li_bottom: i64,
    pub li_top: i64,
}

impl GateRow {
    pub fn new(technology: &Technology, values: &Values) -> GateRow {
        let template = &technology.template;
        let low = template.nmos_top + values.poly_cut_to_diff;
        let high = template.pmos_bottom - values.poly_cut_to_diff;
        let ys = cut_positions(low, high, values.cut, values.cut_space, values.grid);
        assert_eq!(ys.len(), 1, "the gate contact row holds one cut in height");
        let cut_bottom = ys[0];
        let li_top = cut_bottom + values.cut + values.li_enclosure_opposite;
        let li_bottom = (cut_bottom - values.li_enclosure_opposite).min(li_top - 2 * values.mcon - values.mcon_space);
        GateRow { cut_bottom, li_bottom, li_top }
    }

    /// Highest point of NMOS li1 and lowest point of PMOS li1 that keep the li1 spacing to this row.
    pub fn nmos_limit(&self, values: &Values) -> i64 {
        self.li_bottom - values.li_space
    }

    pub fn pmos_limit(&self, values: &Values) -> i64 {
        self.li_top + values.li_space
    }
}

/// Poly pad with a row of licons between `left` and `right`, its npc, and the li1 over the cuts.
/// Returns the li1 rectangle.
pub fn gate_contact(technology: &Technology, cell: &mut Cell, values: &Values, left: i64, right: i64) -> Rect {
    let row = GateRow::new(technology, values);
    let y = row.cut_bottom;
    let xs = cut_positions(left, right, values.cut, values.cut_space, values.grid);
    assert!(xs.len() >= 2, "{}: gate contact between {left} and {right} holds {} cuts", cell.name, xs.len());
    let cuts: Vec<Rect> = xs.iter().map(|&x| Rect::new(x, y, x + values.cut, y + values.cut)).collect();
    let span = cuts[0].union(&cuts[cuts.len() - 1]);
    cell.add_all(Layer::Licon1, cuts);
    cell.add(Layer::Poly, span.grow(values.poly_enclosure, values.poly_enclosure_opposite));
    cell.add(Layer::Npc, span.grow(values.npc_enclosure, values.npc_enclosure));
    let li = Rect::new(span.left, row.li_bottom, span.right, row.li_top);
    cell.add(Layer::Li1, li);
    li
}

/// Bounds of the cut column of a source or drain: inside the diffusion, clear of the gate row and,
/// for a drain, clear of the rail.
pub fn column_bounds(technology: &Technology, values: &Values, stack: &Stack, drain: bool) -> (i64, i64) {
    let template = &technology.template;
    let row = GateRow::new(technology, values);
    let inside = (stack.diffusion.bottom + values.diff_enclosure, stack.diffusion.top - values.diff_enclosure);
    match (stack.polarity, drain) {
        (Polarity::N, false) => (inside.0, inside.1.min(row.nmos_limit(values))),
        (Polarity::N, true) => (inside.0.max(template.ground + template.rail_width / 2 + values.li_space), inside.1.min(row.nmos_limit(values))),
        (Polarity::P, false) => (inside.0.max(row.pmos_limit(values)), inside.1),
        (Polarity::P, true) => (inside.0.max(row.pmos_limit(values)), inside.1.min(template.power - template.rail_width / 2 - values.li_space)),
    }
}

/// A source column tied to its rail by li1.
pub fn source_to_rail(technology: &Technology, cell: &mut Cell, values: &Values, stack: &Stack, index: usize) {
    let template = &technology.template;
    let (low, high) = column_bounds(technology, values, stack, false);
    let column = contact_column(cell, values, stack.column_left(values, index), low, high);
    let strap = match stack.polarity {
        Polarity::N => Rect::new(column.left, template.ground, column.right, column.top),
        Polarity::P => Rect::new(column.left, column.bottom, column.right, template.power),
    };
    cell.add(Layer::Li1, strap);
}

/// A drain column whose li1 reaches as far towards the gate row as spacing allows, for an output pin to land on.
pub fn drain_strip(technology: &Technology, cell: &mut Cell, values: &Values, stack: &Stack, index: usize) -> Rect {
    let row = GateRow::new(technology, values);
    let (low, high) = column_bounds(technology, values, stack, true);
    let column = contact_column(cell, values, stack.column_left(values, index), low, high);
    let strip = match stack.polarity {
        Polarity::N => Rect::new(column.left, column.bottom, column.right, row.nmos_limit(values)),
        Polarity::P => Rect::new(column.left, row.pmos_limit(values), column.right, column.top),
    };
    cell.add(Layer::Li1, strip);
    strip
}

/// A met1 pin bar on met2 track `track`, between two y values, with mcons wherever it crosses the given li1 shapes.
pub fn pin_bar(technology: &Technology, cell: &mut Cell, values: &Values, name: &str, direction: Direction, track: i64, bottom: i64, top: i64, li: &[Rect]) {
    let template = &technology.template;
    let reach = values.via_reach();
    let covered = (0..template.horizontal_count).map(|index| template.track_y(index)).filter(|&y| y - reach >= bottom && y + reach <= top).count();
    assert!(
        covered as i64 >= template.pin_minimum_tracks,
        "{}: pin {name} covers {covered} met1 tracks, fewer than the template's minimum_tracks of {}",
        cell.name,
        template.pin_minimum_tracks
    );

    let x = template.track_x(track);
    let width = values.pin_width();
    let bar = Rect::new(x - width / 2, bottom, x - width / 2 + width, top);
    cell.add_pin(name, direction, Use::Signal, Layer::Met1, bar);
    let window = bar.grow(-values.met1_enclosure, -values.met1_enclosure_opposite);
    let placed = land_mcons(cell, values, window, li);
    assert!(placed > 0, "{}: pin {name} reaches no li1", cell.name);
}

/// mcons wherever the met1 window crosses the given li1 shapes; returns how many.
pub fn land_mcons(cell: &mut Cell, values: &Values, window: Rect, li: &[Rect]) -> usize {
    let mut placed = 0;
    for strip in li {
        if let Some(region) = window.intersection(strip) {
            let cuts = cut_array(values, region, values.mcon, values.mcon_space);
            placed += cuts.len();
            cell.add_all(Layer::Mcon, cuts);
        }
    }
    placed
}

/// y range of a pin bar covering met1 tracks `first` to `last`, with room for a via at each end track.
pub fn bar_span(technology: &Technology, values: &Values, first: i64, last: i64) -> (i64, i64) {
    let reach = values.via_reach();
    let template = &technology.template;
    let low = template.ground + template.rail_width / 2 + values.met1_space;
    let high = template.power - template.rail_width / 2 - values.met1_space;
    ((template.track_y(first) - reach).max(low), (template.track_y(last) + reach).min(high))
}

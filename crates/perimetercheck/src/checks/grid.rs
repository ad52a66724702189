use super::layer_name;
use crate::abstracts::Macro;
use crate::description::{Layer, Site};
use crate::layout::CellLayout;
use crate::polygon::Box;
use crate::report::{um, Finding};
use crate::Library;

/// Centre line on a track of the rectangle's own direction: a vertical bar on a vertical track, a horizontal
/// bar on a horizontal track, and a square on either.
pub fn on_track(layer: &Layer, shape: Box) -> bool {
    let doubled = |tracks: &Option<crate::description::Tracks>, sum: i64| {
        tracks.as_ref().is_some_and(|tracks| (sum - 2 * tracks.offset).rem_euclid(2 * tracks.pitch) == 0)
    };
    let vertical = doubled(&layer.tracks_x, shape.left + shape.right);
    let horizontal = doubled(&layer.tracks_y, shape.bottom + shape.top);
    if shape.height() > shape.width() {
        vertical
    } else if shape.width() > shape.height() {
        horizontal
    } else {
        vertical || horizontal
    }
}

/// A supply pin is centred on the bottom or top edge of the row. Its shape is left open, because a one-site
/// cell has a rail narrower than it is wide and the kit marks GDS pins with small squares.
pub fn on_rail(site: &Site, shape: Box) -> bool {
    let centre = shape.bottom + shape.top;
    centre == 0 || centre == 2 * site.height
}

pub fn run(library: &Library) -> Result<Vec<Finding>, String> {
    let mut findings = Vec::new();
    for (lef, layout) in library.cells() {
        findings.extend(cell(library, lef, layout));
    }
    Ok(findings)
}

fn cell(library: &Library, lef: &Macro, layout: &CellLayout) -> Vec<Finding> {
    let mut findings = vertices(library, lef, layout);
    let Some(site) = site(library, lef, &mut findings) else { return findings };
    findings.extend(size(library, lef, layout, site));
    findings.extend(lef_pins(library, lef, site));
    findings.extend(gds_pins(library, lef, layout, site));
    findings
}

fn vertices(library: &Library, lef: &Macro, layout: &CellLayout) -> Vec<Finding> {
    let description = &library.description;
    let grid = description.grid;
    let mut findings = Vec::new();
    let mut find = |layer: &str, at: Box, message: String| findings.push(library.finding(&lef.name, "grid", layer, at, message));
    for (purpose, polygons) in &layout.polygons {
        for polygon in polygons {
            if let Some(&(x, y)) = polygon.iter().find(|(x, y)| x.rem_euclid(grid) != 0 || y.rem_euclid(grid) != 0) {
                find(&layer_name(description, *purpose), Box::new(x, y, x, y), format!("GDS vertex ({}, {}) is off the {} um grid", um(x), um(y), um(grid)));
            }
        }
    }
    for value in &lef.fractions {
        find("", Box::new(0, 0, 0, 0), format!("LEF value {value} is not a whole number of nanometres"));
    }
    let lef_shapes = lef.pins.iter().flat_map(|pin| pin.shapes.iter()).chain(lef.obstructions.iter());
    for shape in lef_shapes {
        if let Some(&(x, y)) = shape.polygon.iter().find(|(x, y)| x.rem_euclid(grid) != 0 || y.rem_euclid(grid) != 0) {
            find(&shape.layer, Box::new(x, y, x, y), format!("LEF vertex ({}, {}) is off the {} um grid", um(x), um(y), um(grid)));
        }
    }
    findings
}

fn site<'a>(library: &'a Library, lef: &Macro, findings: &mut Vec<Finding>) -> Option<&'a Site> {
    let nowhere = Box::new(0, 0, 0, 0);
    let Some(name) = lef.site.as_deref() else {
        findings.push(library.finding(&lef.name, "grid", "", nowhere, "the macro names no SITE".into()));
        return None;
    };
    let site = library.description.site(name);
    if site.is_none() {
        findings.push(library.finding(&lef.name, "grid", "", nowhere, format!("SITE {name} is not in the library description")));
    }
    site
}

// LEF SIZE and GDS boundary, in whole sites and one row
fn size(library: &Library, lef: &Macro, layout: &CellLayout, site: &Site) -> Vec<Finding> {
    let description = &library.description;
    let grid = description.grid;
    let mut outlines = Vec::new();
    if let Some((width, height)) = lef.size {
        outlines.push(("LEF SIZE", width, height));
    }
    if let Some(polygons) = layout.polygons.get(&description.boundary) {
        for polygon in polygons {
            let bounds = Box::of(polygon);
            outlines.push(("GDS boundary", bounds.width(), bounds.height()));
        }
    }
    let mut findings = Vec::new();
    let mut sized = Vec::new();
    for (what, width, height) in outlines {
        let outline = Box::new(0, 0, width, height);
        if width.rem_euclid(grid) != 0 || height.rem_euclid(grid) != 0 {
            findings.push(library.finding(&lef.name, "grid", "", outline, format!("{what} {} x {} is off the {} um grid", um(width), um(height), um(grid))));
        }
        if width.rem_euclid(site.width) != 0 {
            let finding = library.finding(&lef.name, "grid", "", outline, format!("{what} width {} is not a whole number of {} sites", um(width), site.name));
            sized.push(finding.values(width, site.width));
        }
        if height != site.height {
            let finding = library.finding(&lef.name, "grid", "", outline, format!("{what} height {} is not the row height of {}", um(height), site.name));
            sized.push(finding.values(height, site.height));
        }
    }
    findings.extend(sized);
    findings
}

fn lef_pins(library: &Library, lef: &Macro, site: &Site) -> Vec<Finding> {
    let mut findings = Vec::new();
    for pin in &lef.pins {
        let mut judged = Vec::new();
        for shape in &pin.shapes {
            if let Some(layer) = library.description.layer(&shape.layer).filter(|layer| layer.pin_layer()) {
                judged.push((layer, shape.bounds()));
            }
        }
        findings.extend(pin_findings(library, &lef.name, &pin.name, pin.supply, site, &judged, "LEF"));
    }
    findings
}

// grouped by the labels that they carry
fn gds_pins(library: &Library, lef: &Macro, layout: &CellLayout, site: &Site) -> Vec<Finding> {
    let mut findings = Vec::new();
    for layer in library.description.layers.iter().filter(|layer| layer.pin_layer()) {
        let shapes: Vec<Box> = layout.on(&layer.pin).iter().map(|polygon| Box::of(polygon)).collect();
        let labels: Vec<_> = layout.labels.iter().filter(|label| layer.label.contains(&label.purpose) || layer.pin.contains(&label.purpose)).collect();
        for pin in &lef.pins {
            if !pin.shapes.iter().any(|shape| shape.layer == layer.name) {
                continue;
            }
            let carrying: Vec<(&Layer, Box)> = shapes
                .iter()
                .filter(|shape| labels.iter().any(|label| label.text == pin.name && shape.contains(label.position)))
                .map(|shape| (layer, *shape))
                .collect();
            if carrying.is_empty() {
                let at = pin.shapes.iter().find(|shape| shape.layer == layer.name).map(|shape| shape.bounds()).unwrap_or(Box::new(0, 0, 0, 0));
                findings.push(library.finding(&lef.name, "grid", &layer.name, at, format!("pin {} has no GDS pin shape on {} that carries its label", pin.name, layer.name)));
                continue;
            }
            findings.extend(pin_findings(library, &lef.name, &pin.name, pin.supply, site, &carrying, "GDS"));
        }
    }
    findings
}

fn pin_findings(library: &Library, cell: &str, pin: &str, supply: bool, site: &Site, shapes: &[(&Layer, Box)], view: &str) -> Vec<Finding> {
    let mut findings = Vec::new();
    if supply {
        for (layer, shape) in shapes {
            if layer.virtual_supply && on_rail(site, *shape) {
                findings.push(library.finding(cell, "grid", &layer.name, *shape, format!("{view} virtual supply pin {pin} lies on a rail")));
            } else if layer.virtual_supply && !on_track(layer, *shape) {
                findings.push(library.finding(cell, "grid", &layer.name, *shape, format!("{view} virtual supply pin {pin} has a rectangle whose centre line lies on no track of its direction")));
            } else if !layer.virtual_supply && !on_rail(site, *shape) {
                findings.push(library.finding(cell, "grid", &layer.name, *shape, format!("{view} supply pin {pin} is not centred on the bottom or top edge of the row")));
            }
        }
    } else if shapes.is_empty() {
        findings.push(library.finding(cell, "grid", "", Box::new(0, 0, 0, 0), format!("{view} signal pin {pin} has no shape on a pin layer")));
    } else if !shapes.iter().any(|(layer, shape)| on_track(layer, *shape)) {
        let (layer, shape) = shapes[0];
        findings.push(library.finding(cell, "grid", &layer.name, shape, format!("{view} pin {pin} has no rectangle whose centre line lies on a track of its direction")));
    }
    findings
}

use super::layer_name;
use crate::abstracts::Macro;
use crate::description::Layer;
use crate::layout::CellLayout;
use crate::polygon::{self, Box, Point, Shape};
use crate::report::{um, Finding};
use crate::Library;
use rstar::primitives::GeomWithData;
use rstar::{RTree, AABB};
use std::collections::HashMap;

type Label = GeomWithData<[i64; 2], String>;

pub fn run(library: &Library) -> Result<Vec<Finding>, String> {
    let mut findings = Vec::new();
    for lef in library.abstracts.macros.values() {
        match library.layouts.get(&lef.name) {
            Some(layout) => findings.extend(cell(library, lef, layout)?),
            None => findings.push(library.finding(&lef.name, "lef", "", Box::new(0, 0, 0, 0), format!("macro {} has no GDS structure", lef.name))),
        }
    }
    Ok(findings)
}

struct Conductor {
    shapes: Vec<Shape>,
    labels: RTree<Label>,
}

impl Conductor {
    fn new(layer: &Layer, layout: &CellLayout) -> Conductor {
        let shapes = polygon::merge(&layout.on(&layer.shapes().cloned().collect::<Vec<_>>()));
        let labels = layout
            .labels
            .iter()
            .filter(|label| layer.label.contains(&label.purpose) || layer.pin.contains(&label.purpose))
            .map(|label| GeomWithData::new([label.position.0, label.position.1], label.text.clone()))
            .collect();
        Conductor { shapes, labels: RTree::bulk_load(labels) }
    }

    fn labelled(&self, name: &str) -> Vec<&Shape> {
        self.shapes
            .iter()
            .filter(|shape| {
                let bounds = shape.bounds();
                let envelope = AABB::from_corners([bounds.left, bounds.bottom], [bounds.right, bounds.top]);
                self.labels.locate_in_envelope(&envelope).any(|label| label.data == name && shape.covers((label.geom()[0], label.geom()[1])))
            })
            .collect()
    }
}

fn contours(shapes: &[&Shape]) -> Vec<Vec<Point>> {
    shapes.iter().flat_map(|shape| shape.contours.iter().cloned()).collect()
}

fn cell(library: &Library, lef: &Macro, layout: &CellLayout) -> Result<Vec<Finding>, String> {
    let mut findings = outline(library, lef, layout);
    findings.extend(pins(library, lef, layout)?);
    findings.extend(uncovered(library, lef, layout));
    Ok(findings)
}

fn outline(library: &Library, lef: &Macro, layout: &CellLayout) -> Vec<Finding> {
    let description = &library.description;
    let mut findings = Vec::new();
    let nowhere = Box::new(0, 0, 0, 0);
    if lef.origin != (0, 0) {
        findings.push(library.finding(&lef.name, "lef", "", nowhere, format!("ORIGIN is ({}, {}), not (0, 0)", um(lef.origin.0), um(lef.origin.1))));
    }
    let boundaries = layout.polygons.get(&description.boundary).cloned().unwrap_or_default();
    let boundary_layer = layer_name(description, description.boundary);
    match (lef.size, boundaries.as_slice()) {
        (None, _) => findings.push(library.finding(&lef.name, "lef", "", nowhere, "the macro has no SIZE".into())),
        (Some(_), []) => findings.push(library.finding(&lef.name, "lef", &boundary_layer, nowhere, "the layout has no boundary".into())),
        (Some((width, height)), [outline]) => {
            let bounds = Box::of(outline);
            if outline.len() != 4 || bounds != Box::new(0, 0, width, height) {
                findings.push(library.finding(
                    &lef.name,
                    "lef",
                    &boundary_layer,
                    bounds,
                    format!("SIZE {} x {} differs from the boundary ({}, {}) to ({}, {})", um(width), um(height), um(bounds.left), um(bounds.bottom), um(bounds.right), um(bounds.top)),
                ));
            }
        }
        (Some(_), _) => findings.push(library.finding(&lef.name, "lef", &boundary_layer, nowhere, format!("the layout has {} boundaries", boundaries.len()))),
    }
    findings
}

// pins inside labelled metal
fn pins(library: &Library, lef: &Macro, layout: &CellLayout) -> Result<Vec<Finding>, String> {
    let description = &library.description;
    let mut findings = Vec::new();
    let mut conductors: HashMap<&str, Conductor> = HashMap::new();
    let layer_of = |name: &str| description.layer(name).ok_or_else(|| format!("{}: macro {}: LEF layer {name} is not in {}", lef.file.display(), lef.name, description.path.display()));
    for pin in &lef.pins {
        for shape in &pin.shapes {
            let layer = layer_of(&shape.layer)?;
            let conductor = conductors.entry(layer.name.as_str()).or_insert_with(|| Conductor::new(layer, layout));
            let labelled = conductor.labelled(&pin.name);
            if labelled.is_empty() {
                findings.push(library.finding(&lef.name, "lef", &layer.name, shape.bounds(), format!("pin {} has no GDS {} that carries its label", pin.name, layer.name)));
                continue;
            }
            let outside = polygon::difference(std::slice::from_ref(&shape.polygon), &contours(&labelled));
            for piece in outside {
                findings.push(library.finding(&lef.name, "lef", &layer.name, piece.bounds(), format!("pin {} reaches outside the GDS {} labelled {}", pin.name, layer.name, pin.name)));
            }
        }
    }
    for shape in &lef.obstructions {
        layer_of(&shape.layer)?;
    }
    Ok(findings)
}

// metal under no pin or OBS
fn uncovered(library: &Library, lef: &Macro, layout: &CellLayout) -> Vec<Finding> {
    let mut findings = Vec::new();
    for layer in library.description.layers.iter().filter(|layer| layer.metal) {
        let metal = layout.on(&layer.drawing);
        if metal.is_empty() {
            continue;
        }
        let cover: Vec<Vec<Point>> =
            lef.pins.iter().flat_map(|pin| pin.shapes.iter()).chain(lef.obstructions.iter()).filter(|shape| shape.layer == layer.name).map(|shape| shape.polygon.clone()).collect();
        for piece in polygon::difference(&metal, &cover) {
            let area = piece.area() as f64 / 1e6;
            findings.push(library.finding(&lef.name, "lef", &layer.name, piece.bounds(), format!("GDS {} of {area:.4} um2 lies under no pin or OBS", layer.name)));
        }
    }
    findings
}

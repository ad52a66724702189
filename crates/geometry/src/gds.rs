use crate::cell::Cell;
use crate::shape::Rect;
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let points = [
        (rect.left, rect.bottom),
        (rect.right, rect.bottom),
        (rect.right, rect.top),
        (rect.left, rect.top),
        (rect.left, rect.bottom),
    ];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn text(layer: (i16, i16), string: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

/// One structure for the cell: drawn shapes, then pin shapes and labels on the kit's purposes.
pub fn structure(cell: &Cell) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name.clone());
    let mut shapes = cell.shapes.clone();
    shapes.sort_by_key(|(layer, rect)| (*layer, rect.left, rect.bottom, rect.right, rect.top));
    shapes.dedup();
    for (layer, rect) in &shapes {
        structure.elems.push(boundary(layer.drawing(), rect));
    }
    for pin in &cell.pins {
        for (layer, rect) in &pin.shapes {
            let purpose = layer.pin().unwrap_or_else(|| panic!("{}: pin {} on {} has no pin purpose", cell.name, pin.name, layer.name()));
            structure.elems.push(boundary(purpose, rect));
        }
        let (layer, rect) = pin.shapes[0];
        let label = layer.label().expect("pin layers have a label purpose");
        structure.elems.push(text(label, &pin.name, rect.centre_x(), rect.centre_y()));
    }
    for body in &cell.body_labels {
        structure.elems.push(boundary(body.pin, &body.shape));
        structure.elems.push(text(body.label, &body.name, body.shape.centre_x(), body.shape.centre_y()));
    }
    structure
}

pub fn library(name: &str, cells: &[Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs = cells.iter().map(structure).collect();
    let epoch = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    library.set_all_dates(epoch);
    library
}

pub fn write(path: &Path, cells: &[Cell]) -> Result<(), String> {
    let name = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("aon33");
    library(name, cells).save(path).map_err(|error| format!("{}: {error:?}", path.display()))
}


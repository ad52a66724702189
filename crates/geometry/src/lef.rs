use crate::cell::{Cell, Class, Direction, Use};
use crate::layer::Layer;
use crate::shape::Rect;
use crate::template::Template;
use lef21::*;
use rust_decimal::Decimal;
use std::path::Path;

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.left), um(rect.bottom)), LefPoint::new(um(rect.right), um(rect.top))))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// The site as LEF text. lef21 ends a SITE with `END name ;`, which LEF readers refuse, so this one is written here.
pub fn site(template: &Template) -> String {
    format!(
        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {name}\n  CLASS CORE ;\n  SYMMETRY {symmetry} ;\n  SIZE {width} BY {height} ;\nEND {name}\n\nEND LIBRARY\n",
        name = template.site_name,
        symmetry = template.site_symmetry,
        width = um(template.site_width),
        height = um(template.row_height),
    )
}

/// The abstract of a cell: pins on their routing shapes, the wells as hd writes them, and every other li1 and met1 shape as obstruction.
pub fn macro_of(cell: &Cell, template: &Template) -> LefMacro {
    let mut lef = LefMacro::new(cell.name.clone());
    lef.class = Some(LefMacroClass::Core {
        tp: match cell.class {
            Class::Core => None,
            Class::WellTap => Some(LefCoreClassType::WellTap),
            Class::Spacer => Some(LefCoreClassType::Spacer),
        },
    });
    lef.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: None });
    lef.origin = Some(LefPoint::new(0, 0));
    lef.size = Some((um(cell.width), um(cell.height)));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef.site = Some(template.site_name.clone());

    let mut pin_shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut pins: Vec<&crate::cell::Pin> = cell.pins.iter().collect();
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in pins {
        let mut port_layers: Vec<LefLayerGeometries> = Vec::new();
        for layer in [Layer::Li1, Layer::Met1, Layer::Met2] {
            let rects: Vec<Rect> = pin.shapes.iter().filter(|(shape_layer, _)| *shape_layer == layer).map(|(_, rect)| *rect).collect();
            if !rects.is_empty() {
                port_layers.push(geometries(layer.name(), &rects));
            }
        }
        pin_shapes.extend(pin.shapes.iter().copied());
        let on_edge = |rect: &Rect| rect.bottom + rect.top == 0 || rect.bottom + rect.top == 2 * template.row_height;
        let rail = matches!(pin.use_, Use::Power | Use::Ground) && pin.shapes.iter().all(|(_, rect)| on_edge(rect));
        lef.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort { class: None, layers: port_layers }],
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.use_ {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            shape: rail.then_some(LefPinShape::Abutment),
            ..Default::default()
        });
    }

    for body in &cell.body_labels {
        let (layer, use_) = if body.name == "VPB" { ("nwell", LefPinUse::Power) } else { ("pwell", LefPinUse::Ground) };
        lef.pins.push(LefPin {
            name: body.name.clone(),
            ports: vec![LefPort { class: None, layers: vec![geometries(layer, &[body.shape])] }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }
    lef.pins.sort_by(|a, b| a.name.cmp(&b.name));

    let mut obstructions = Vec::new();
    for layer in [Layer::Li1, Layer::Met1, Layer::Met2] {
        let rects: Vec<Rect> = cell.on(layer).filter(|shape| !pin_shapes.contains(&(layer, **shape))).copied().collect();
        if !rects.is_empty() {
            obstructions.push(geometries(layer.name(), &rects));
        }
    }
    lef.obs = obstructions;
    lef
}

pub fn library(cells: &[Cell], template: &Template) -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros = cells.iter().map(|cell| macro_of(cell, template)).collect();
    library
}

/// lef21 ends the MACRO line with a semicolon, which LEF does not allow and lef21 itself refuses to read, so
/// the line is written as LEF has it.
pub fn write(path: &Path, library: &LefLibrary) -> Result<(), String> {
    let text = library.to_string().map_err(|error| format!("{}: {error:?}", path.display()))?;
    let text: Vec<String> = text
        .lines()
        .map(|line| match line.trim_end().strip_suffix(';').map(str::trim_end) {
            Some(statement) if statement.trim_start().starts_with("MACRO ") => statement.to_string(),
            _ => line.to_string(),
        })
        .collect();
    std::fs::write(path, text.join("\n") + "\n").map_err(|error| format!("{}: {error}", path.display()))
}

use crate::cell::Cell;
use crate::shape::Rect;
use gds21::{GdsBoundary, GdsDataType, GdsDateTime, GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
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
            let label = layer.label().expect("pin layers have a label purpose");
            structure.elems.push(text(label, &pin.name, rect.centre_x(), rect.centre_y()));
        }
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
    library(name, cells).save(path).map_err(|error| format!("{}: cannot write GDS: {}", path.display(), explain(&error)))
}

/// The library in `path`, whose database unit must be 1 nm. A file that gds21 cannot read fails with a sentence
/// that names the file and the fault.
pub fn open(path: &Path) -> Result<GdsLibrary, String> {
    // read whole, since the reader of a file makes a system call for each few bytes
    let bytes = std::fs::read(path).map_err(|error| format!("{}: cannot read GDS: {error}", path.display()))?;
    let library = GdsLibrary::from_bytes(&bytes).map_err(|error| format!("{}: cannot read GDS: {}", path.display(), explain(&error)))?;
    let unit = library.units.db_unit();
    if (unit / 1e-9 - 1.0).abs() > 1e-9 {
        return Err(format!("{}: the database unit is {unit:e} m, and the readers take 1 nm (1e-9 m) only", path.display()));
    }
    Ok(library)
}

/// The first word of a value's debug text, in capitals, as GDS names its records.
fn record_name(value: &dyn std::fmt::Debug) -> String {
    let text = format!("{value:?}");
    text.split(['(', ' ', '{']).next().unwrap_or("").to_uppercase()
}

fn explain(error: &GdsError) -> String {
    let damaged = "so the file is damaged or is not GDS";
    match error {
        GdsError::RecordDecode(record, data, length) => {
            let data = match data {
                GdsDataType::NoData => "no data",
                GdsDataType::BitArray => "a bit array",
                GdsDataType::I16 => "2-byte integers",
                GdsDataType::I32 => "4-byte integers",
                GdsDataType::F32 => "4-byte reals",
                GdsDataType::F64 => "8-byte reals",
                GdsDataType::Str => "a string",
            };
            format!("a {} record of {length} bytes with {data} cannot be decoded, {damaged}", record_name(record))
        }
        GdsError::RecordLen(length) => format!("a record claims {length} bytes, which no GDS record has, {damaged}"),
        GdsError::InvalidDataType(code) => format!("data type 0x{code:02x} is not a GDS data type, {damaged}"),
        GdsError::InvalidRecordType(code) => format!("record type 0x{code:02x} is not a GDS record type, {damaged}"),
        GdsError::Unsupported(record, context) => {
            let record = record.as_ref().map(|record| record_name(record)).unwrap_or_else(|| "a".into());
            let context = context.as_ref().map(|context| format!(" inside a {}", record_name(context))).unwrap_or_default();
            format!("the file holds a {record} record{context}, which gds21 does not read")
        }
        GdsError::Parse { msg, recordnum, bytepos, .. } => format!("record {recordnum} at byte {bytepos} is out of place ({msg}), {damaged}"),
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => "the file ends before its ENDLIB record, so it was cut short".into(),
            _ => inner.to_string(),
        },
        GdsError::Str(text) => text.clone(),
    }
}

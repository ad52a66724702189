//! GDS cells flattened into polygons and labels by GDS purpose, in nanometres.

use crate::description::Purpose;
use crate::polygon::{filled, Point};
use gds21::{GdsElement, GdsPoint, GdsStrans, GdsStruct};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Label {
    pub text: String,
    pub purpose: Purpose,
    pub position: Point,
}

#[derive(Clone, Debug, Default)]
pub struct CellLayout {
    pub polygons: BTreeMap<Purpose, Vec<Vec<Point>>>,
    pub labels: Vec<Label>,
}

impl CellLayout {
    pub fn on(&self, purposes: &[Purpose]) -> Vec<Vec<Point>> {
        purposes.iter().filter_map(|purpose| self.polygons.get(purpose)).flatten().cloned().collect()
    }
}

/// Orientation and offset of a placed structure: a mirror about x first, then a rotation by a multiple of 90
/// degrees, then the offset.
#[derive(Clone, Copy, Debug)]
struct Transform {
    mirror: bool,
    quarter_turns: i32,
    offset: Point,
}

impl Transform {
    const IDENTITY: Transform = Transform { mirror: false, quarter_turns: 0, offset: (0, 0) };

    fn apply(&self, (x, y): Point) -> Point {
        let y = if self.mirror { -y } else { y };
        let (x, y) = match self.quarter_turns.rem_euclid(4) {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.offset.0, y + self.offset.1)
    }

    fn then(&self, outer: &Transform) -> Transform {
        let origin = outer.apply(self.apply((0, 0)));
        let mirror = self.mirror != outer.mirror;
        let turns = if outer.mirror { outer.quarter_turns - self.quarter_turns } else { outer.quarter_turns + self.quarter_turns };
        Transform { mirror, quarter_turns: turns.rem_euclid(4), offset: origin }
    }
}

fn placement(strans: &Option<GdsStrans>, at: &GdsPoint) -> Result<Transform, String> {
    let mut transform = Transform { mirror: false, quarter_turns: 0, offset: (at.x as i64, at.y as i64) };
    if let Some(strans) = strans {
        if strans.abs_mag || strans.abs_angle {
            return Err("an absolute magnification or angle".into());
        }
        if let Some(magnification) = strans.mag {
            if (magnification - 1.0).abs() > 1e-12 {
                return Err(format!("a magnification of {magnification}"));
            }
        }
        let angle = strans.angle.unwrap_or(0.0);
        let turns = angle / 90.0;
        if (turns - turns.round()).abs() > 1e-9 {
            return Err(format!("a rotation of {angle} degrees"));
        }
        transform.mirror = strans.reflected;
        transform.quarter_turns = (turns.round() as i32).rem_euclid(4);
    }
    Ok(transform)
}

/// Outline of a path with flush, half-width or given extensions, as one rectangle a segment.
fn path_outline(points: &[Point], width: i64, path_type: i16, begin: i64, end: i64) -> Result<Vec<Vec<Point>>, String> {
    if width <= 0 || width % 2 != 0 {
        return Err(format!("a path of width {width}, which is not a positive even number of database units"));
    }
    let half = width / 2;
    let (begin, end) = match path_type {
        0 => (0, 0),
        2 => (half, half),
        4 => (begin, end),
        other => return Err(format!("a path of type {other}")),
    };
    let mut outline = Vec::new();
    let last = points.len().saturating_sub(2);
    for (index, pair) in points.windows(2).enumerate() {
        let (mut a, mut b) = (pair[0], pair[1]);
        if a.0 != b.0 && a.1 != b.1 {
            return Err("a path segment that is neither horizontal nor vertical".into());
        }
        let before = if index == 0 { begin } else { half };
        let after = if index == last { end } else { half };
        if a.1 == b.1 {
            let sign = (b.0 - a.0).signum();
            a.0 -= sign * before;
            b.0 += sign * after;
            outline.push(vec![(a.0, a.1 - half), (b.0, a.1 - half), (b.0, a.1 + half), (a.0, a.1 + half)]);
        } else {
            let sign = (b.1 - a.1).signum();
            a.1 -= sign * before;
            b.1 += sign * after;
            outline.push(vec![(a.0 - half, a.1), (a.0 + half, a.1), (a.0 + half, b.1), (a.0 - half, b.1)]);
        }
    }
    Ok(outline)
}

pub struct Reader<'a> {
    file: &'a Path,
    structures: HashMap<&'a str, &'a GdsStruct>,
}

impl<'a> Reader<'a> {
    fn flatten(&self, structure: &GdsStruct, transform: Transform, depth: usize, into: &mut CellLayout) -> Result<(), String> {
        let fail = |message: String| format!("{}: structure {}: {message}", self.file.display(), structure.name);
        if depth > 64 {
            return Err(fail("references nest more than 64 deep".into()));
        }
        let points = |xy: &[GdsPoint]| -> Vec<Point> { xy.iter().map(|point| transform.apply((point.x as i64, point.y as i64))).collect() };
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    let mut polygon = points(&boundary.xy);
                    if polygon.len() > 1 && polygon.first() == polygon.last() {
                        polygon.pop();
                    }
                    if polygon.len() < 3 {
                        return Err(fail(format!("a boundary on {}/{} with fewer than three points", boundary.layer, boundary.datatype)));
                    }
                    into.polygons.entry((boundary.layer, boundary.datatype)).or_default().push(filled(polygon));
                }
                GdsElement::GdsBox(shape) => {
                    let polygon: Vec<Point> = points(&shape.xy[..4]);
                    into.polygons.entry((shape.layer, shape.boxtype)).or_default().push(filled(polygon));
                }
                GdsElement::GdsPath(path) => {
                    let raw: Vec<Point> = path.xy.iter().map(|point| (point.x as i64, point.y as i64)).collect();
                    let width = path.width.unwrap_or(0) as i64;
                    let outline = path_outline(&raw, width.abs(), path.path_type.unwrap_or(0), path.begin_extn.unwrap_or(0) as i64, path.end_extn.unwrap_or(0) as i64)
                        .map_err(|message| fail(format!("{message} on {}/{}", path.layer, path.datatype)))?;
                    for polygon in outline {
                        into.polygons.entry((path.layer, path.datatype)).or_default().push(filled(polygon.into_iter().map(|point| transform.apply(point)).collect()));
                    }
                }
                GdsElement::GdsTextElem(text) => {
                    into.labels.push(Label { text: text.string.clone(), purpose: (text.layer, text.texttype), position: transform.apply((text.xy.x as i64, text.xy.y as i64)) });
                }
                GdsElement::GdsStructRef(reference) => {
                    let child = self.structures.get(reference.name.as_str()).ok_or_else(|| fail(format!("a reference to {}, which the file does not hold", reference.name)))?;
                    let local = placement(&reference.strans, &reference.xy).map_err(|message| fail(format!("a reference to {} with {message}", reference.name)))?;
                    self.flatten(child, local.then(&transform), depth + 1, into)?;
                }
                GdsElement::GdsArrayRef(array) => {
                    let child = self.structures.get(array.name.as_str()).ok_or_else(|| fail(format!("an array of {}, which the file does not hold", array.name)))?;
                    let local = placement(&array.strans, &array.xy[0]).map_err(|message| fail(format!("an array of {} with {message}", array.name)))?;
                    let (origin, column_end, row_end) = ((array.xy[0].x as i64, array.xy[0].y as i64), (array.xy[1].x as i64, array.xy[1].y as i64), (array.xy[2].x as i64, array.xy[2].y as i64));
                    let (columns, rows) = (array.cols.max(1) as i64, array.rows.max(1) as i64);
                    let column_step = ((column_end.0 - origin.0) / columns, (column_end.1 - origin.1) / columns);
                    let row_step = ((row_end.0 - origin.0) / rows, (row_end.1 - origin.1) / rows);
                    for column in 0..columns {
                        for row in 0..rows {
                            let mut instance = local;
                            instance.offset = (origin.0 + column * column_step.0 + row * row_step.0, origin.1 + column * column_step.1 + row * row_step.1);
                            self.flatten(child, instance.then(&transform), depth + 1, into)?;
                        }
                    }
                }
                GdsElement::GdsNode(node) => return Err(fail(format!("a node on layer {}, which the reader does not judge", node.layer))),
            }
        }
        Ok(())
    }
}

/// Every structure of every file, flattened, by structure name. A name in two files fails.
pub fn read(files: &[PathBuf], wanted: &dyn Fn(&str) -> bool) -> Result<BTreeMap<String, CellLayout>, String> {
    let mut cells = BTreeMap::new();
    for file in files {
        let library = geometry::gds::open(file)?;
        let reader = Reader { file, structures: library.structs.iter().map(|structure| (structure.name.as_str(), structure)).collect() };
        for structure in &library.structs {
            if !wanted(&structure.name) {
                continue;
            }
            let mut cell = CellLayout::default();
            reader.flatten(structure, Transform::IDENTITY, 0, &mut cell)?;
            if cells.insert(structure.name.clone(), cell).is_some() {
                return Err(format!("{}: structure {} is also in an earlier GDS file", file.display(), structure.name));
            }
        }
    }
    Ok(cells)
}

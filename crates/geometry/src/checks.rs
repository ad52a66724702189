//! Checks that the project makes on its own layouts, beside the sign-off decks.

use crate::layer::{Layer, ALL, PWELL_LABEL, PWELL_PIN};
use crate::shape::Rect;
use gds21::GdsElement;
use std::path::Path;

/// Drawn rectangles of every structure of a GDS file, by structure name. Pin shapes and labels on the kit's pin and
/// label purposes are passed over. Any other layer or element fails, so that nothing is dropped unread.
pub fn read_gds(path: &Path) -> Result<Vec<(String, Vec<(Layer, Rect)>)>, String> {
    let library = crate::gds::open(path)?;
    let pins: Vec<(i16, i16)> = ALL.iter().filter_map(|layer| layer.pin()).chain([PWELL_PIN]).collect();
    let labels: Vec<(i16, i16)> = ALL.iter().filter_map(|layer| layer.label()).chain([PWELL_LABEL]).collect();
    let mut structures = Vec::new();
    for structure in &library.structs {
        let fail = |message: String| format!("{}: {}: {message}", path.display(), structure.name);
        let mut shapes = Vec::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    let purpose = (boundary.layer, boundary.datatype);
                    if pins.contains(&purpose) {
                        continue;
                    }
                    let layer = ALL
                        .iter()
                        .copied()
                        .find(|layer| layer.drawing() == purpose)
                        .ok_or_else(|| fail(format!("boundary on {}/{}, which is no layer or pin purpose of the kit's that the project draws", purpose.0, purpose.1)))?;
                    let points: Vec<(i64, i64)> = boundary.xy.iter().map(|point| (point.x as i64, point.y as i64)).collect();
                    let rect = rectangle(&points).ok_or_else(|| fail(format!("a {} boundary that is not a rectangle", layer.name())))?;
                    shapes.push((layer, rect));
                }
                GdsElement::GdsTextElem(text) if labels.contains(&(text.layer, text.texttype)) => {}
                GdsElement::GdsTextElem(text) => return Err(fail(format!("label {} on {}/{}, which is no label purpose of the kit's", text.string, text.layer, text.texttype))),
                other => return Err(fail(format!("{}, which the reader does not flatten or judge", element_kind(other)))),
            }
        }
        structures.push((structure.name.clone(), shapes));
    }
    Ok(structures)
}

fn element_kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsBoundary(_) => "a boundary",
        GdsElement::GdsPath(_) => "a path",
        GdsElement::GdsStructRef(_) => "a structure reference",
        GdsElement::GdsArrayRef(_) => "an array reference",
        GdsElement::GdsTextElem(_) => "a text",
        GdsElement::GdsNode(_) => "a node",
        GdsElement::GdsBox(_) => "a box",
    }
}

fn rectangle(points: &[(i64, i64)]) -> Option<Rect> {
    let mut corners = points.to_vec();
    if corners.len() == 5 && corners[0] == corners[4] {
        corners.pop();
    }
    if corners.len() != 4 {
        return None;
    }
    let left = corners.iter().map(|p| p.0).min()?;
    let right = corners.iter().map(|p| p.0).max()?;
    let bottom = corners.iter().map(|p| p.1).min()?;
    let top = corners.iter().map(|p| p.1).max()?;
    let all_corners = corners.iter().all(|&(x, y)| (x == left || x == right) && (y == bottom || y == top));
    (all_corners && left < right && bottom < top).then(|| Rect::new(left, bottom, right, top))
}

/// Parts of `target` that no rectangle of `covers` covers.
pub fn uncovered(target: Rect, covers: &[Rect]) -> Vec<Rect> {
    let mut remaining = vec![target];
    for cover in covers {
        let mut next = Vec::new();
        for piece in remaining {
            match piece.intersection(cover) {
                None => next.push(piece),
                Some(common) => {
                    if piece.bottom < common.bottom {
                        next.push(Rect::new(piece.left, piece.bottom, piece.right, common.bottom));
                    }
                    if common.top < piece.top {
                        next.push(Rect::new(piece.left, common.top, piece.right, piece.top));
                    }
                    if piece.left < common.left {
                        next.push(Rect::new(piece.left, common.bottom, common.left, common.top));
                    }
                    if common.right < piece.right {
                        next.push(Rect::new(common.right, common.bottom, piece.right, common.top));
                    }
                }
            }
        }
        remaining = next;
    }
    remaining
}

#[derive(Debug, PartialEq, Eq)]
pub struct Finding {
    pub layer: Layer,
    pub diffusion: Rect,
    pub uncovered: Rect,
}

/// Every NMOS diffusion, which is every diffusion not wholly inside nwell, must lie inside hvi, the thick-oxide
/// marker, and inside hvntm grown back by `enclosure`. A shape that straddles the nwell edge is judged as NMOS rather
/// than passed over. A cell with NMOS diffusion and no hvntm at all cannot be judged, so it is an error.
pub fn hvntm_enclosure(shapes: &[(Layer, Rect)], enclosure: i64) -> Result<Vec<Finding>, String> {
    let on = |wanted: Layer| shapes.iter().filter(move |(layer, _)| *layer == wanted).map(|(_, rect)| *rect).collect::<Vec<_>>();
    let hvi = on(Layer::Hvi);
    let nwell = on(Layer::Nwell);
    let hvntm = on(Layer::Hvntm);
    let nmos: Vec<Rect> = on(Layer::Diff).into_iter().filter(|diff| !uncovered(*diff, &nwell).is_empty()).collect();
    if !nmos.is_empty() && hvntm.is_empty() {
        return Err("NMOS diffusion but no hvntm layer".into());
    }
    let mut findings = Vec::new();
    for diffusion in nmos {
        for piece in uncovered(diffusion, &hvi) {
            findings.push(Finding { layer: Layer::Hvi, diffusion, uncovered: piece });
        }
        for piece in uncovered(diffusion.grow(enclosure, enclosure), &hvntm) {
            findings.push(Finding { layer: Layer::Hvntm, diffusion, uncovered: piece });
        }
    }
    Ok(findings)
}

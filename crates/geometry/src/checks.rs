//! Checks that the project makes on its own layouts, beside the sign-off decks.

use crate::layer::{Layer, ALL};
use crate::shape::Rect;
use gds21::{GdsElement, GdsLibrary};
use std::path::Path;

/// Drawn rectangles of every structure of a GDS file, by structure name.
pub fn read_gds(path: &Path) -> Result<Vec<(String, Vec<(Layer, Rect)>)>, String> {
    let library = GdsLibrary::open(path).map_err(|error| format!("{}: cannot read GDS: {error:?}", path.display()))?;
    let scale = library.units.db_unit() / 1e-9;
    if (scale - 1.0).abs() > 1e-9 {
        return Err(format!("{}: database unit is not 1 nm", path.display()));
    }
    let mut structures = Vec::new();
    for structure in &library.structs {
        let mut shapes = Vec::new();
        for element in &structure.elems {
            let GdsElement::GdsBoundary(boundary) = element else { continue };
            let Some(layer) = ALL.iter().copied().find(|layer| layer.drawing() == (boundary.layer, boundary.datatype)) else { continue };
            let rect = rectangle(&boundary.xy.iter().map(|point| (point.x as i64, point.y as i64)).collect::<Vec<_>>())
                .ok_or_else(|| format!("{}: {}: a {} boundary that is not a rectangle", path.display(), structure.name, layer.name()))?;
            shapes.push((layer, rect));
        }
        structures.push((structure.name.clone(), shapes));
    }
    Ok(structures)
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
    pub diffusion: Rect,
    pub uncovered: Rect,
}

/// Every thick-oxide NMOS diffusion must lie inside hvntm grown back by `enclosure`. Diffusion that touches hvi and
/// is not wholly inside nwell counts, so that a shape straddling the nwell or hvi edge is judged rather than passed over.
/// A cell with such diffusion and no hvntm at all cannot be judged, so it is an error.
pub fn hvntm_enclosure(shapes: &[(Layer, Rect)], enclosure: i64) -> Result<Vec<Finding>, String> {
    let on = |wanted: Layer| shapes.iter().filter(move |(layer, _)| *layer == wanted).map(|(_, rect)| *rect).collect::<Vec<_>>();
    let hvi = on(Layer::Hvi);
    let nwell = on(Layer::Nwell);
    let hvntm = on(Layer::Hvntm);
    let nmos: Vec<Rect> = on(Layer::Diff)
        .into_iter()
        .filter(|diff| hvi.iter().any(|marker| marker.intersection(diff).is_some()) && !uncovered(*diff, &nwell).is_empty())
        .collect();
    if !nmos.is_empty() && hvntm.is_empty() {
        return Err("thick-oxide NMOS diffusion but no hvntm layer".into());
    }
    let mut findings = Vec::new();
    for diffusion in nmos {
        for piece in uncovered(diffusion.grow(enclosure, enclosure), &hvntm) {
            findings.push(Finding { diffusion, uncovered: piece });
        }
    }
    Ok(findings)
}

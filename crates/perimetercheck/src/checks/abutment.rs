//! Wells and implants across abutment. Each cell gives a profile at its left and right edges, a column profile
//! for every site along its top and bottom edges, and its whole geometry when it is narrow. Equal profiles are
//! grouped, and every pair of groups, and every narrow cell between a pair, is merged and measured. A finding is
//! a measurement of the merged cells that no cell, or pair about a narrow cell, shows alone. Only the part that
//! both cells cover is measured, since a neighbour in the same row would cover the rest.

use crate::description::Abutment;
use crate::polygon::{self, mapped, Box, Kind, Measure, Point, Shape};
use crate::report::{um, Finding};
use crate::Library;
use std::collections::BTreeMap;

/// Far enough to hold any cell and its overhangs.
const FAR: i64 = 1_000_000_000 / 4;

type Profile = Vec<Vec<Point>>;

#[derive(Clone, Debug)]
struct Occurrence {
    cell: String,
    width: i64,
    height: i64,
    /// Edge at which the profile was taken: "left", "right", or the site column of "top" or "bottom".
    edge: &'static str,
    column: i64,
    flipped: bool,
}

fn canonical(shapes: Vec<Shape>) -> Profile {
    let mut contours: Profile = shapes.into_iter().flat_map(|shape| shape.contours).collect();
    for contour in &mut contours {
        let start = (0..contour.len()).min_by_key(|&index| contour[index]).unwrap_or(0);
        contour.rotate_left(start);
    }
    contours.sort();
    contours
}

/// Profiles with the cells that give them. A column profile also holds the extent of its cell in x, from the
/// column's left edge and within its window.
type Groups<K> = BTreeMap<K, Vec<Occurrence>>;

/// Measurements of the union of `parts` in `window` that no union of the parts listed in `alone` shows.
fn new_measures(parts: &[Profile], alone: &[&[usize]], window: Box, rule: &Abutment) -> Result<Vec<Measure>, String> {
    let artificial = |a: Point, b: Point| {
        (a.0 == window.left && b.0 == window.left) || (a.0 == window.right && b.0 == window.right) || (a.1 == window.bottom && b.1 == window.bottom) || (a.1 == window.top && b.1 == window.top)
    };
    let union = |indices: &[usize]| -> Vec<Vec<Point>> { indices.iter().flat_map(|&index| parts[index].iter().cloned()).collect() };
    let every: Vec<usize> = (0..parts.len()).collect();
    let merged = polygon::measure(&polygon::clip(&union(&every), window), rule.width, rule.spacing, &artificial)?;
    if merged.is_empty() {
        return Ok(merged);
    }
    let mut shown = Vec::new();
    for indices in alone {
        shown.extend(polygon::measure(&polygon::clip(&union(indices), window), rule.width, rule.spacing, &artificial)?);
    }
    Ok(merged.into_iter().filter(|measure| !shown.iter().any(|alone| explains(alone, measure))).collect())
}

/// The same kind and value on pieces of the same edges: merging shortens the edges of what a profile shows
/// alone without changing it.
fn explains(alone: &Measure, merged: &Measure) -> bool {
    let overlaps = |(a, b): (Point, Point), (c, d): (Point, Point)| {
        if a.1 == b.1 && c.1 == d.1 && a.1 == c.1 {
            a.0.max(b.0).min(c.0.max(d.0)) > a.0.min(b.0).max(c.0.min(d.0))
        } else if a.0 == b.0 && c.0 == d.0 && a.0 == c.0 {
            a.1.max(b.1).min(c.1.max(d.1)) > a.1.min(b.1).max(c.1.min(d.1))
        } else {
            false
        }
    };
    alone.kind == merged.kind
        && alone.value == merged.value
        && ((overlaps(alone.first, merged.first) && overlaps(alone.second, merged.second)) || (overlaps(alone.first, merged.second) && overlaps(alone.second, merged.first)))
}

pub fn run(library: &Library) -> Result<(Vec<Finding>, String), String> {
    let description = &library.description;
    let row = &description.sites[0];
    let mut findings = Vec::new();
    let mut skipped = Vec::new();
    let mut without_size = Vec::new();
    let mut counts = Vec::new();

    for rule in &description.abutment {
        let halo = rule.width.max(rule.spacing) + description.grid;
        let mut sides: Groups<Profile> = BTreeMap::new();
        let mut tops: Groups<(i64, i64, Profile)> = BTreeMap::new();
        let mut bottoms: Groups<(i64, i64, Profile)> = BTreeMap::new();
        let mut narrow: Groups<(i64, Profile)> = BTreeMap::new();
        for (lef, layout) in library.cells() {
            let Some((width, height)) = lef.size else {
                if !without_size.contains(&lef.name) {
                    without_size.push(lef.name.clone());
                }
                continue;
            };
            if height != row.height || width.rem_euclid(row.width) != 0 {
                if !skipped.contains(&lef.name) {
                    skipped.push(lef.name.clone());
                }
                continue;
            }
            let polygons = layout.on(&rule.purposes);
            let occurrence = |edge: &'static str, column: i64, flipped: bool| Occurrence { cell: lef.name.clone(), width, height, edge, column, flipped };

            // left and right edges, inside towards +x
            let left = polygon::clip(&polygons, Box::new(-FAR, -FAR, halo, FAR));
            sides.entry(canonical(left)).or_default().push(occurrence("left", 0, false));
            let right = polygon::clip(&mapped(&polygons, &|(x, y)| (width - x, y)), Box::new(-FAR, -FAR, halo, FAR));
            sides.entry(canonical(right)).or_default().push(occurrence("right", 0, false));

            // whole cells narrow enough for their two neighbours to meet across them
            if width < 2 * halo {
                for flipped in [false, true] {
                    let oriented = if flipped { mapped(&polygons, &|(x, y)| (width - x, y)) } else { polygons.clone() };
                    narrow.entry((width, canonical(polygon::merge(&oriented)))).or_default().push(occurrence("middle", 0, flipped));
                }
            }

            // site columns along the top and bottom edges, inside towards +y, as drawn and flipped
            for (pool, edge) in [(&mut tops, "top"), (&mut bottoms, "bottom")] {
                let inward: Vec<Vec<Point>> = if edge == "top" { mapped(&polygons, &|(x, y)| (x, height - y)) } else { polygons.clone() };
                for flipped in [false, true] {
                    let oriented = if flipped { mapped(&inward, &|(x, y)| (width - x, y)) } else { inward.clone() };
                    for column in 0..width / row.width {
                        let offset = column * row.width;
                        let window = Box::new(offset - halo, -FAR, offset + row.width + halo, halo);
                        let profile = polygon::clip(&oriented, window);
                        let shifted = mapped(&canonical(profile), &|(x, y)| (x - offset, y));
                        let extent = ((-offset).max(-halo), (width - offset).min(row.width + halo));
                        pool.entry((extent.0, extent.1, canonical(polygon::merge(&shifted)))).or_default().push(occurrence(edge, column, flipped));
                    }
                }
            }
        }
        counts.push(format!("{} {}/{}/{}/{}", rule.layer, sides.len(), narrow.len(), tops.len(), bottoms.len()));

        // left cell mirrored onto the left of x = 0, right cell as it is, within the row
        let side_window = Box::new(-halo, 0, halo, row.height);
        let groups: Vec<(&Profile, &Vec<Occurrence>)> = sides.iter().collect();
        for (left_profile, left_cells) in &groups {
            for (right_profile, right_cells) in &groups {
                let parts = [mapped(left_profile, &|(x, y)| (-x, y)), (*right_profile).clone()];
                for measure in new_measures(&parts, &[&[0], &[1]], side_window, rule)? {
                    findings.push(finding(library, rule, &measure, &left_cells[0], &right_cells[0], left_cells.len() * right_cells.len()));
                }
            }
        }

        // left cell, a narrow cell from x = 0, and right cell, with what each pair shows left out
        for ((middle_width, middle_profile), middle_cells) in &narrow {
            let window = Box::new(-halo, 0, middle_width + halo, row.height);
            for (left_profile, left_cells) in &groups {
                for (right_profile, right_cells) in &groups {
                    let parts = [mapped(left_profile, &|(x, y)| (-x, y)), middle_profile.clone(), mapped(right_profile, &|(x, y)| (x + middle_width, y))];
                    for measure in new_measures(&parts, &[&[0, 1], &[1, 2]], window, rule)? {
                        let pairs = left_cells.len() * middle_cells.len() * right_cells.len();
                        findings.push(between(library, rule, &measure, &middle_cells[0], &left_cells[0], &right_cells[0], pairs));
                    }
                }
            }
        }

        // lower cell mirrored below y = 0, upper cell as it is, in the site column from x = 0 and where both reach
        for pool in [&tops, &bottoms] {
            let groups: Vec<(&(i64, i64, Profile), &Vec<Occurrence>)> = pool.iter().collect();
            for (index, ((lower_start, lower_end, lower_profile), lower_cells)) in groups.iter().enumerate() {
                for ((upper_start, upper_end, upper_profile), upper_cells) in &groups[index..] {
                    let column_window = Box::new(*lower_start.max(upper_start), -halo, *lower_end.min(upper_end), halo);
                    let parts = [mapped(lower_profile, &|(x, y)| (x, -y)), upper_profile.clone()];
                    for measure in new_measures(&parts, &[&[0], &[1]], column_window, rule)? {
                        let bounds = measure.bounds();
                        if bounds.right >= 0 && bounds.left < row.width {
                            findings.push(finding(library, rule, &measure, &lower_cells[0], &upper_cells[0], lower_cells.len() * upper_cells.len()));
                        }
                    }
                }
            }
        }
    }

    let mut note = format!("abutment profile groups, side/narrow/top/bottom: {}", counts.join(", "));
    if !without_size.is_empty() {
        note.push_str(&format!("; {} cells without SIZE are left out: {}", without_size.len(), without_size.join(" ")));
    }
    if !skipped.is_empty() {
        note.push_str(&format!("; {} cells not one row high or not whole sites wide are left out: {}", skipped.len(), skipped.join(" ")));
    }
    Ok((findings, note))
}

/// A finding across a narrow cell, in its coordinates, with the three cells that show it.
fn between(library: &Library, rule: &Abutment, measure: &Measure, middle: &Occurrence, left: &Occurrence, right: &Occurrence, triples: usize) -> Finding {
    let at = measure.bounds();
    let at = if middle.flipped { Box::new(middle.width - at.right, at.bottom, middle.width - at.left, at.top) } else { at };
    let (headline, limit) = headline(rule, measure);
    let side = |occurrence: &Occurrence| format!("{} at its {} edge", occurrence.cell, occurrence.edge);
    let message = format!(
        "{headline}: {} abutting {}{} abutting {}{}",
        side(left),
        middle.cell,
        if middle.flipped { " flipped" } else { "" },
        side(right),
        if triples > 1 { format!(", and {} rows of three with the same profiles", triples - 1) } else { String::new() }
    );
    library.finding(&middle.cell, "abutment", &rule.layer, at, message).values(measure.value, limit)
}

/// The measurement against its rule, and the rule's relaxed value.
fn headline(rule: &Abutment, measure: &Measure) -> (String, i64) {
    let (limit, name) = match measure.kind {
        Kind::Width => (rule.width, &rule.width_rule),
        Kind::Spacing | Kind::Jog => (rule.spacing, &rule.spacing_rule),
    };
    (format!("merged {} {} of {} um below {name} relaxed {} um", rule.layer, measure.kind.name(), um(measure.value), um(limit)), limit)
}

/// A finding in the coordinates of the first cell, with the pair that shows it.
fn finding(library: &Library, rule: &Abutment, measure: &Measure, first: &Occurrence, second: &Occurrence, pairs: usize) -> Finding {
    let at = measure.bounds();
    // back from the junction frame to the first cell
    let corners = [(at.left, at.bottom), (at.right, at.top)].map(|(x, y)| match first.edge {
        "left" => (-x, y),
        "right" => (first.width + x, y),
        edge => {
            let x = x + first.column * library.description.sites[0].width;
            let x = if first.flipped { first.width - x } else { x };
            let y = -y;
            if edge == "top" { (x, first.height - y) } else { (x, y) }
        }
    });
    let at = Box::new(corners[0].0, corners[0].1, corners[1].0, corners[1].1);
    let describe = |occurrence: &Occurrence| match occurrence.edge {
        "left" => format!("{} at its left edge", occurrence.cell),
        "right" => format!("{} at its right edge", occurrence.cell),
        edge => format!("{}{} at site {} of its {edge} edge", occurrence.cell, if occurrence.flipped { " flipped" } else { "" }, occurrence.column),
    };
    let (headline, limit) = headline(rule, measure);
    let joined = if matches!(first.edge, "left" | "right") { "abutting" } else { "in the mirrored row against" };
    let message = format!(
        "{headline}: {} {joined} {}{}",
        describe(first),
        describe(second),
        if pairs > 1 { format!(", and {} pairs with the same profiles", pairs - 1) } else { String::new() }
    );
    library.finding(&first.cell, "abutment", &rule.layer, at, message).values(measure.value, limit)
}

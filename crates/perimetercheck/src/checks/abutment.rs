use crate::description::{Abutment, Context, Site};
use crate::polygon::{self, contours_of, mapped, Box, Kind, Measure, Point, Shape};
use crate::report::{um, Finding};
use crate::{parallel, Library};
use std::collections::BTreeMap;

// past any cell and its overhangs, and inside the i32 range that the overlay works in
const FAR: i64 = 1_000_000_000 / 4;

type Profile = Vec<Vec<Point>>;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::Left => "left",
            Side::Right => "right",
            Side::Top => "top",
            Side::Bottom => "bottom",
        }
    }
}

#[derive(Clone, Debug)]
struct Occurrence {
    cell: String,
    width: i64,
    height: i64,
    // "left", "right", "middle", or "top" or "bottom" at a site column
    edge: &'static str,
    column: i64,
    flipped: bool,
}

// nearest shape clear of an edge
#[derive(Clone, Copy, Debug)]
struct Near {
    value: i64,
    at: Box,
}

// spans along an edge where edge shapes touch or cross it
type Touches = Vec<(i64, i64)>;

// extent from the column's left edge, profile, column, flipped
type Column = ((i64, i64, Profile), i64, bool);

// one cell on one rule layer, each edge turned so that the inside lies towards +x or +y
struct Edges {
    occurrence: Occurrence,
    left: Profile,
    right: Profile,
    // a narrow cell whole, as drawn and flipped
    middle: Option<[Profile; 2]>,
    top: Vec<Column>,
    bottom: Vec<Column>,

    // summarised layers only
    touches: [Touches; 2],
    top_touches: Vec<(i64, i64, Touches)>,
    bottom_touches: Vec<(i64, i64, Touches)>,
    near: [Option<Near>; 4],
}

fn canonical(mut contours: Profile) -> Profile {
    for contour in &mut contours {
        let start = (0..contour.len()).min_by_key(|&index| contour[index]).unwrap_or(0);
        contour.rotate_left(start);
    }
    contours.sort();
    contours
}

fn reaches(bounds: Box, side: Side, width: i64, height: i64) -> bool {
    match side {
        Side::Left => bounds.left <= 0,
        Side::Right => bounds.right >= width,
        Side::Bottom => bounds.bottom <= 0,
        Side::Top => bounds.top >= height,
    }
}

fn clearance(bounds: Box, side: Side, width: i64, height: i64) -> i64 {
    match side {
        Side::Left => bounds.left,
        Side::Right => width - bounds.right,
        Side::Bottom => bounds.bottom,
        Side::Top => height - bounds.top,
    }
}

// along x = 0, or y = 0 for rows
fn touches(profile: &Profile, rows: bool) -> Touches {
    if profile.is_empty() {
        return Vec::new();
    }
    let line = if rows { Box::new(-FAR, -1, FAR, 1) } else { Box::new(-1, -FAR, 1, FAR) };
    let mut found: Touches = polygon::clip(profile, line).iter().map(|piece| piece.bounds()).map(|at| if rows { (at.left, at.right) } else { (at.bottom, at.top) }).collect();
    found.sort();
    found
}

/// A located layer puts every shape into its profiles. A summarised layer puts in only the shapes that reach each
/// edge, and keeps the least clearance of the others.
fn edges(polygons: &[Vec<Point>], occurrence: Occurrence, site: i64, halo: i64, located: bool) -> Edges {
    let (width, height) = (occurrence.width, occurrence.height);
    let shapes = polygon::merge(polygons);
    let part = |side: Side| -> Vec<Shape> { shapes.iter().filter(|shape| located || reaches(shape.bounds(), side, width, height)).cloned().collect() };
    let band = Box::new(-FAR, -FAR, halo, FAR);

    // left and right edges
    let left = canonical(contours_of(&polygon::cut(&part(Side::Left), band)));
    let right = canonical(contours_of(&polygon::cut(&polygon::mapped_shapes(&part(Side::Right), &|(x, y)| (width - x, y)), band)));

    // whole cells narrow enough for their two neighbours to meet across them
    let middle = (located && width < 2 * halo).then(|| {
        let all: Profile = shapes.iter().flat_map(|shape| shape.contours.iter().cloned()).collect();
        [canonical(all.clone()), canonical(contours_of(&polygon::merge(&mapped(&all, &|(x, y)| (width - x, y)))))]
    });

    // top and bottom edges
    let top = columns(part(Side::Top), Side::Top, width, height, site, halo);
    let bottom = columns(part(Side::Bottom), Side::Bottom, width, height, site, halo);

    // where edge shapes touch, and the nearest of the others
    let column_touches = |columns: &[Column]| -> Vec<(i64, i64, Touches)> {
        if located {
            return Vec::new();
        }
        columns.iter().map(|((start, end, profile), _, _)| (*start, *end, touches(profile, true))).collect()
    };
    let (top_touches, bottom_touches) = (column_touches(&top), column_touches(&bottom));
    let touches = if located { [Vec::new(), Vec::new()] } else { [touches(&left, false), touches(&right, false)] };
    let near = |side: Side| -> Option<Near> {
        if located {
            return None;
        }
        shapes
            .iter()
            .map(Shape::bounds)
            .filter(|bounds| !reaches(*bounds, side, width, height))
            .map(|bounds| Near { value: clearance(bounds, side, width, height), at: bounds })
            .min_by_key(|near| (near.value, near.at))
    };
    let near = [near(Side::Left), near(Side::Right), near(Side::Top), near(Side::Bottom)];
    Edges { occurrence, left, right, middle, top, bottom, touches, top_touches, bottom_touches, near }
}

/// Site columns of a top or bottom edge with the inside towards +y, as drawn and then flipped. Column c of the
/// flipped cell is column n - 1 - c as drawn, mirrored within its site.
fn columns(shapes: Vec<Shape>, side: Side, width: i64, height: i64, site: i64, halo: i64) -> Vec<Column> {
    let inward = if side == Side::Top { polygon::mapped_shapes(&shapes, &|(x, y)| (x, height - y)) } else { shapes };
    let inward = polygon::cut(&inward, Box::new(-FAR, -FAR, FAR, halo));
    let count = width / site;
    let extent = |column: i64| ((-column * site).max(-halo), (width - column * site).min(site + halo));
    let drawn: Vec<Profile> = (0..count)
        .map(|column| {
            let offset = column * site;
            let profile = contours_of(&polygon::cut(&inward, Box::new(offset - halo, -FAR, offset + site + halo, halo)));
            canonical(mapped(&profile, &|(x, y)| (x - offset, y)))
        })
        .collect();
    let mut found = Vec::new();
    for (column, profile) in drawn.iter().enumerate() {
        let column = column as i64;
        let (start, end) = extent(column);
        found.push(((start, end, profile.clone()), column, false));
    }
    for column in 0..count {
        let (start, end) = extent(column);
        let mirrored = canonical(mapped(&drawn[(count - 1 - column) as usize], &|(x, y)| (site - x, y)));
        found.push(((start, end, mirrored), column, true));
    }
    found
}

// profiles with the cells that give them
type Groups<K> = BTreeMap<K, Vec<Occurrence>>;

/// Measurements of the union of `parts` that no union of the parts listed in `alone` shows.
fn new_measures(parts: &[Profile], alone: &[&[usize]], window: Box, rule: &Abutment) -> Result<Vec<Measure>, String> {
    let artificial = |a: Point, b: Point| {
        (a.0 == window.left && b.0 == window.left) || (a.0 == window.right && b.0 == window.right) || (a.1 == window.bottom && b.1 == window.bottom) || (a.1 == window.top && b.1 == window.top)
    };
    let union = |indices: &[usize]| -> Vec<Vec<Point>> { indices.iter().flat_map(|&index| parts[index].iter().cloned()).collect() };
    let every: Vec<usize> = (0..parts.len()).collect();
    let merged: Vec<Measure> = polygon::measure(&polygon::clip(&union(&every), window), rule.width, rule.spacing, &artificial)?
        .into_iter()
        .filter(|measure| rule.jogs || measure.kind != Kind::Jog)
        .collect();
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

/// `own` mirrored across the shared edge, less every strip across the edge in which the partner's edge shapes
/// touch it: how far the rest reaches towards the partner, and how near along the edge the pieces that touch it
/// come to the partner's. None when the partner shadows it all.
fn unshadowed(own: &Profile, shadow: &Touches, window: Box, rows: bool) -> Option<(i64, Option<i64>)> {
    if own.is_empty() {
        return None;
    }
    let turn = |(x, y): Point| if rows { (y, x) } else { (x, y) };
    let window = if rows { Box::new(window.bottom, window.left, window.top, window.right) } else { window };
    let own = contours_of(&polygon::clip(&mapped(&mapped(own, &turn), &|(x, y)| (-x, y)), window));
    let strips: Profile = shadow.iter().map(|&(low, high)| Box::new(-FAR, low, FAR, high).contour()).collect();
    let left = polygon::difference(&own, &strips);
    let reach = left.iter().map(|shape| shape.bounds().right).max()?;
    let along = left
        .iter()
        .map(Shape::bounds)
        .filter(|at| at.right >= 0)
        .flat_map(|at| shadow.iter().map(move |&(low, high)| (low - at.top).max(at.bottom - high).max(0)))
        .min();
    Some((reach, along))
}

// value, partner, count and place
type Worst = Option<(i64, String, usize, Box)>;

#[derive(Default)]
struct Row {
    sums: Worst,
    reaches: Worst,
}

fn keep(slot: &mut Worst, value: i64, partner: String, count: usize, at: Box) {
    match slot {
        Some((worst, name, total, place)) => {
            *total += count;
            if value < *worst {
                *worst = value;
                *name = partner;
                *place = at;
            }
        }
        None => *slot = Some((value, partner, count, at)),
    }
}

// cell edge, value, partner, count and place
type Reached = (Occurrence, i64, String, usize, Box);

/// The partners in `shadowed` that the unshadowed part of `own` comes within the spacing of, either through the
/// nearest of their shapes that reach no edge or along the edge to their own edge shapes.
fn reached(own: (&Profile, &[Occurrence]), shadowed: (&Touches, &[Occurrence]), window: Box, rows: bool, spacing: i64, near: &dyn Fn(&Occurrence) -> Option<Near>) -> Vec<Reached> {
    let mut found = Vec::new();
    let Some((reach, along)) = unshadowed(own.0, shadowed.0, window, rows) else { return found };
    for occurrence in shadowed.1 {
        let edge_line = edge_box(occurrence);
        let mut best: Option<(i64, Box)> = along.map(|value| (value, edge_line));
        if let Some(near) = near(occurrence) {
            // a reach past the partner's clearance overlaps its shape, which is a spacing of 0
            let value = (near.value - reach).max(0);
            if best.is_none_or(|(worst, _)| value < worst) {
                best = Some((value, near.at));
            }
        }
        if let Some((value, at)) = best {
            if value < spacing {
                found.push((occurrence.clone(), value, describe(&own.1[0]), own.1.len(), at));
            }
        }
    }
    found
}

fn edge_box(occurrence: &Occurrence) -> Box {
    let (width, height) = (occurrence.width, occurrence.height);
    match occurrence.edge {
        "left" => Box::new(0, 0, 0, height),
        "right" => Box::new(width, 0, width, height),
        "top" => Box::new(0, height, width, height),
        _ => Box::new(0, 0, width, 0),
    }
}

pub fn run(library: &Library) -> Result<(Vec<Finding>, String), String> {
    let description = &library.description;
    let (findings, counts, without_size, skipped) = measured(library, &description.abutment)?;
    let mut note = format!("abutment profile groups, side/narrow/top/bottom: {}", counts.join(", "));
    if description.context == Context::Summarised {
        note.push_str("; layers other than bands are judged from clearance sums and unshadowed edge shapes, one row for each cell edge, layer and rule");
    }
    if !without_size.is_empty() {
        note.push_str(&format!("; {} cells without SIZE are left out: {}", without_size.len(), without_size.join(" ")));
    }
    if !skipped.is_empty() {
        note.push_str(&format!("; {} cells not one row high or not whole sites wide are left out: {}", skipped.len(), skipped.join(" ")));
    }
    Ok((findings, note))
}

pub fn measured(library: &Library, rules: &[Abutment]) -> Result<(Vec<Finding>, Vec<String>, Vec<String>, Vec<String>), String> {
    let description = &library.description;
    let row = &description.sites[0];

    // cells one row high and whole sites wide
    let mut skipped = Vec::new();
    let mut without_size = Vec::new();
    let mut laid = Vec::new();
    for (lef, layout) in library.cells() {
        let Some((width, height)) = lef.size else {
            without_size.push(lef.name.clone());
            continue;
        };
        if height != row.height || width.rem_euclid(row.width) != 0 {
            skipped.push(lef.name.clone());
            continue;
        }
        laid.push((lef.name.clone(), width, height, layout));
    }

    // a worker a cell
    let located = |rule: &Abutment| description.context == Context::Located || rule.bands;
    let per_cell: Vec<Vec<Edges>> = parallel(&laid, |(name, width, height, layout)| {
        rules
            .iter()
            .map(|rule| {
                let occurrence = Occurrence { cell: name.clone(), width: *width, height: *height, edge: "", column: 0, flipped: false };
                edges(&layout.on(&rule.purposes), occurrence, row.width, halo(rule, description.grid), located(rule))
            })
            .collect()
    });

    // a worker a rule, each with its pairs
    let indices: Vec<usize> = (0..rules.len()).collect();
    let judged = parallel(&indices, |&index| {
        let cells: Vec<&Edges> = per_cell.iter().map(|all| &all[index]).collect();
        judge(library, &rules[index], &cells, located(&rules[index]))
    });
    let mut findings = Vec::new();
    let mut counts = Vec::new();
    for result in judged {
        let (found, count) = result?;
        findings.extend(found);
        counts.push(count);
    }

    Ok((findings, counts, without_size, skipped))
}

/// One grid step past the larger limit, so that a spacing or width one step below it is seen whole.
fn halo(rule: &Abutment, grid: i64) -> i64 {
    rule.width.max(rule.spacing) + grid
}

fn judge(library: &Library, rule: &Abutment, cells: &[&Edges], located: bool) -> Result<(Vec<Finding>, String), String> {
    let description = &library.description;
    let junctions = Junctions { library, rule, halo: halo(rule, description.grid), row: &description.sites[0] };
    let pools = Pools::of(cells, located);
    let count = format!("{} {}/{}/{}/{}", rule.layer, pools.sides.len(), pools.narrow.len(), pools.tops.len(), pools.bottoms.len());
    let findings = if located {
        let mut findings = junctions.beside(&pools)?;
        findings.extend(junctions.across_narrow(&pools)?);
        findings.extend(junctions.mirrored_rows(&pools)?);
        findings
    } else {
        junctions.summarised(cells, &pools)?
    };
    Ok((findings, count))
}

// the profiles of every cell of one rule layer, grouped
struct Pools {
    sides: Groups<Profile>,
    narrow: Groups<(i64, Profile)>,
    tops: Groups<(i64, i64, Profile)>,
    bottoms: Groups<(i64, i64, Profile)>,

    // summarised layers only
    side_touches: Groups<Touches>,
    top_touches: Groups<(i64, i64, Touches)>,
    bottom_touches: Groups<(i64, i64, Touches)>,
}

impl Pools {
    fn of(cells: &[&Edges], located: bool) -> Pools {
        let mut pools = Pools {
            sides: BTreeMap::new(),
            narrow: BTreeMap::new(),
            tops: BTreeMap::new(),
            bottoms: BTreeMap::new(),
            side_touches: BTreeMap::new(),
            top_touches: BTreeMap::new(),
            bottom_touches: BTreeMap::new(),
        };
        for edges in cells {
            let at = |edge: &'static str, column: i64, flipped: bool| Occurrence { edge, column, flipped, ..edges.occurrence.clone() };
            pools.sides.entry(edges.left.clone()).or_default().push(at("left", 0, false));
            pools.sides.entry(edges.right.clone()).or_default().push(at("right", 0, false));
            if let Some(middle) = &edges.middle {
                for (flipped, profile) in [false, true].into_iter().zip(middle) {
                    pools.narrow.entry((edges.occurrence.width, profile.clone())).or_default().push(at("middle", 0, flipped));
                }
            }
            for (pool, edge, columns) in [(&mut pools.tops, "top", &edges.top), (&mut pools.bottoms, "bottom", &edges.bottom)] {
                for (key, column, flipped) in columns {
                    pool.entry(key.clone()).or_default().push(at(edge, *column, *flipped));
                }
            }
            if !located {
                pools.side_touches.entry(edges.touches[0].clone()).or_default().push(at("left", 0, false));
                pools.side_touches.entry(edges.touches[1].clone()).or_default().push(at("right", 0, false));
                for (pool, edge, columns, touches) in [(&mut pools.top_touches, "top", &edges.top, &edges.top_touches), (&mut pools.bottom_touches, "bottom", &edges.bottom, &edges.bottom_touches)] {
                    for ((_, column, flipped), key) in columns.iter().zip(touches) {
                        pool.entry(key.clone()).or_default().push(at(edge, *column, *flipped));
                    }
                }
            }
        }
        pools
    }
}

// one rule layer where cells meet
struct Junctions<'a> {
    library: &'a Library,
    rule: &'a Abutment,
    halo: i64,
    row: &'a Site,
}

impl Junctions<'_> {
    fn side_window(&self) -> Box {
        Box::new(-self.halo, 0, self.halo, self.row.height)
    }

    // left cell mirrored onto the left of x = 0, right cell as it is
    fn beside(&self, pools: &Pools) -> Result<Vec<Finding>, String> {
        let groups: Vec<(&Profile, &Vec<Occurrence>)> = pools.sides.iter().collect();
        gathered(parallel(&groups, |(left_profile, left_cells)| -> Result<Vec<Finding>, String> {
            let mut found = Vec::new();
            for (right_profile, right_cells) in &groups {
                let parts = [mapped(left_profile, &|(x, y)| (-x, y)), (*right_profile).clone()];
                for measure in new_measures(&parts, &[&[0], &[1]], self.side_window(), self.rule)? {
                    found.push(finding(self.library, self.rule, &measure, &left_cells[0], &right_cells[0], left_cells.len() * right_cells.len()));
                }
            }
            Ok(found)
        }))
    }

    // left cell, narrow cell from x = 0, right cell, less what each pair shows
    fn across_narrow(&self, pools: &Pools) -> Result<Vec<Finding>, String> {
        let groups: Vec<(&Profile, &Vec<Occurrence>)> = pools.sides.iter().collect();
        let middles: Vec<(&(i64, Profile), &Vec<Occurrence>)> = pools.narrow.iter().collect();
        gathered(parallel(&middles, |((middle_width, middle_profile), middle_cells)| -> Result<Vec<Finding>, String> {
            let mut found = Vec::new();
            let window = Box::new(-self.halo, 0, middle_width + self.halo, self.row.height);
            for (left_profile, left_cells) in &groups {
                for (right_profile, right_cells) in &groups {
                    let parts = [mapped(left_profile, &|(x, y)| (-x, y)), middle_profile.clone(), mapped(right_profile, &|(x, y)| (x + middle_width, y))];
                    for measure in new_measures(&parts, &[&[0, 1], &[1, 2]], window, self.rule)? {
                        let triples = left_cells.len() * middle_cells.len() * right_cells.len();
                        found.push(between(self.library, self.rule, &measure, &middle_cells[0], &left_cells[0], &right_cells[0], triples));
                    }
                }
            }
            Ok(found)
        }))
    }

    // lower cell mirrored below y = 0, upper cell as it is, in a site column from x = 0
    fn mirrored_rows(&self, pools: &Pools) -> Result<Vec<Finding>, String> {
        let mut findings = Vec::new();
        for pool in [&pools.tops, &pools.bottoms] {
            let groups: Vec<(&(i64, i64, Profile), &Vec<Occurrence>)> = pool.iter().collect();
            let indices: Vec<usize> = (0..groups.len()).collect();
            findings.extend(gathered(parallel(&indices, |&index| -> Result<Vec<Finding>, String> {
                let ((lower_start, lower_end, lower_profile), lower_cells) = groups[index];
                let mut found = Vec::new();
                for ((upper_start, upper_end, upper_profile), upper_cells) in &groups[index..] {
                    let column_window = Box::new(*lower_start.max(upper_start), -self.halo, *lower_end.min(upper_end), self.halo);
                    let parts = [mapped(lower_profile, &|(x, y)| (x, -y)), upper_profile.clone()];
                    for measure in new_measures(&parts, &[&[0], &[1]], column_window, self.rule)? {
                        let bounds = measure.bounds();
                        if bounds.right >= 0 && bounds.left < self.row.width {
                            found.push(finding(self.library, self.rule, &measure, &lower_cells[0], &upper_cells[0], lower_cells.len() * upper_cells.len()));
                        }
                    }
                }
                Ok(found)
            }))?);
        }
        Ok(findings)
    }

    // one row for each cell edge
    fn summarised(&self, cells: &[&Edges], pools: &Pools) -> Result<Vec<Finding>, String> {
        let by_name: BTreeMap<&str, &Edges> = cells.iter().map(|edges| (edges.occurrence.cell.as_str(), *edges)).collect();
        let near = |occurrence: &Occurrence| -> Option<Near> { by_name.get(occurrence.cell.as_str()).and_then(|edges| edges.near[side_index(occurrence.edge)]) };
        let mut rows: BTreeMap<(String, &'static str), Row> = BTreeMap::new();
        for (occurrence, value, partner, count, at) in self.unshadowed(pools, &near) {
            keep(&mut rows.entry((occurrence.cell.clone(), occurrence.edge)).or_default().reaches, value, partner, count, at);
        }
        clearance_sums(self.rule, cells, &mut rows);
        Ok(rows
            .into_iter()
            .map(|((cell, side), row)| {
                let clear = by_name.get(cell.as_str()).and_then(|edges| edges.near[side_index(side)]);
                summarised(self.library, self.rule, &cell, side, clear, &row)
            })
            .collect())
    }

    // edge shapes of one cell that the other's do not shadow
    fn unshadowed(&self, pools: &Pools, near: &(dyn Fn(&Occurrence) -> Option<Near> + Sync)) -> Vec<Reached> {
        let spacing = self.rule.spacing;
        let groups: Vec<(&Profile, &Vec<Occurrence>)> = pools.sides.iter().collect();
        let shadows: Vec<(&Touches, &Vec<Occurrence>)> = pools.side_touches.iter().collect();
        let mut candidates: Vec<Reached> = parallel(&groups, |(profile, cells)| {
            shadows.iter().flat_map(|(shadow, partners)| reached((profile, cells), (shadow, partners), self.side_window(), false, spacing, near)).collect::<Vec<_>>()
        })
        .into_iter()
        .flatten()
        .collect();
        for (pool, shadow_pool) in [(&pools.tops, &pools.top_touches), (&pools.bottoms, &pools.bottom_touches)] {
            let groups: Vec<(&(i64, i64, Profile), &Vec<Occurrence>)> = pool.iter().collect();
            let shadows: Vec<(&(i64, i64, Touches), &Vec<Occurrence>)> = shadow_pool.iter().collect();
            candidates.extend(
                parallel(&groups, |((start, end, profile), cells)| {
                    let mut found = Vec::new();
                    for ((shadow_start, shadow_end, shadow), partners) in &shadows {
                        let window = Box::new(*start.max(shadow_start), -self.halo, *end.min(shadow_end), self.halo);
                        found.extend(reached((profile, cells), (shadow, partners), window, true, spacing, near));
                    }
                    found
                })
                .into_iter()
                .flatten(),
            );
        }
        candidates
    }
}

/// Sums the least clearances of the shapes that reach no edge over the cell edges that can meet. Left and right
/// edges are summed together, since either cell can be flipped. A top edge meets only a top edge, across the
/// shared VPWR rail of mirrored rows, and a bottom edge only a bottom edge, so the two are never summed.
fn clearance_sums(rule: &Abutment, cells: &[&Edges], rows: &mut BTreeMap<(String, &'static str), Row>) {
    for sides in [&[Side::Left, Side::Right][..], &[Side::Top], &[Side::Bottom]] {
        let mut edges: Vec<(i64, &str, Side, Box)> = Vec::new();
        for cell in cells {
            for &side in sides {
                if let Some(near) = cell.near[side as usize] {
                    edges.push((near.value, &cell.occurrence.cell, side, near.at));
                }
            }
        }
        edges.sort();
        for &(value, cell, side, at) in &edges {
            let count = edges.partition_point(|(partner, _, _, _)| value + partner < rule.spacing);
            if count > 0 {
                let (partner, partner_cell, partner_side, _) = edges[0];
                let text = format!("{partner_cell} at its {} edge", partner_side.name());
                keep(&mut rows.entry((cell.to_string(), side.name())).or_default().sums, value + partner, text, count, at);
            }
        }
    }
}

fn gathered(results: Vec<Result<Vec<Finding>, String>>) -> Result<Vec<Finding>, String> {
    let mut findings = Vec::new();
    for result in results {
        findings.extend(result?);
    }
    Ok(findings)
}

fn summarised(library: &Library, rule: &Abutment, cell: &str, side: &str, clear: Option<Near>, row: &Row) -> Finding {
    let mut parts = Vec::new();
    let mut worst: Option<(i64, Box)> = None;
    if let Some((value, partner, count, at)) = &row.sums {
        worst = Some((*value, *at));
        parts.push(format!("summed with the clearance of {partner} it is {} um, and the partner edges that sum below number {count}", um(*value)));
    }
    if let Some((value, partner, count, at)) = &row.reaches {
        if worst.is_none_or(|(least, _)| *value < least) {
            worst = Some((*value, *at));
        }
        parts.push(format!("the unshadowed edge shapes of {partner} come within {} um, and the arrangements of partner edge shapes within the limit number {count}", um(*value)));
    }
    let (value, at) = worst.unwrap_or((0, Box::new(0, 0, 0, 0)));
    let clearance = clear.map_or(String::from("has no shape clear of it"), |near| format!("clears it by {} um", um(near.value)));
    let message = format!("summed {} spacing of {} um below {} relaxed {} um: {cell} at its {side} edge {clearance}; {}", rule.layer, um(value), rule.spacing_rule, um(rule.spacing), parts.join("; "));
    library.finding(cell, "abutment", &rule.layer, at, message).values(value, rule.spacing).rule(&rule.spacing_rule)
}

fn side_index(edge: &str) -> usize {
    match edge {
        "left" => Side::Left as usize,
        "right" => Side::Right as usize,
        "top" => Side::Top as usize,
        _ => Side::Bottom as usize,
    }
}

fn describe(occurrence: &Occurrence) -> String {
    match occurrence.edge {
        "left" | "right" => format!("{} at its {} edge", occurrence.cell, occurrence.edge),
        edge => format!("{}{} at site {} of its {edge} edge", occurrence.cell, if occurrence.flipped { " flipped" } else { "" }, occurrence.column),
    }
}

fn between(library: &Library, rule: &Abutment, measure: &Measure, middle: &Occurrence, left: &Occurrence, right: &Occurrence, triples: usize) -> Finding {
    let at = measure.bounds();
    let at = if middle.flipped { Box::new(middle.width - at.right, at.bottom, middle.width - at.left, at.top) } else { at };
    let (headline, limit, name) = headline(rule, measure);
    let message = format!(
        "{headline}: {} abutting {}{} abutting {}{}",
        describe(left),
        middle.cell,
        if middle.flipped { " flipped" } else { "" },
        describe(right),
        if triples > 1 { format!(", and {} rows of three with the same profiles", triples - 1) } else { String::new() }
    );
    library.finding(&middle.cell, "abutment", &rule.layer, at, message).values(measure.value, limit).rule(name)
}

fn headline<'a>(rule: &'a Abutment, measure: &Measure) -> (String, i64, &'a str) {
    let (limit, name) = match measure.kind {
        Kind::Width => (rule.width, &rule.width_rule),
        _ => (rule.spacing, &rule.spacing_rule),
    };
    (format!("merged {} {} of {} um below {name} relaxed {} um", rule.layer, measure.kind.name(), um(measure.value), um(limit)), limit, name)
}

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
    let (headline, limit, name) = headline(rule, measure);
    let joined = if matches!(first.edge, "left" | "right") { "abutting" } else { "in the mirrored row against" };
    let message = format!(
        "{headline}: {} {joined} {}{}",
        describe(first),
        describe(second),
        if pairs > 1 { format!(", and {} pairs with the same profiles", pairs - 1) } else { String::new() }
    );
    library.finding(&first.cell, "abutment", &rule.layer, at, message).values(measure.value, limit).rule(name)
}

use crate::derived;
use crate::layout::CellLayout;
use crate::polygon::{self, apart, contours_of, edge_zones, Box, Point, Shape};
use crate::report::{um, Finding};
use crate::{parallel, Library};
use geometry::layer::Layer;
use geometry::Rules;

struct Conductor {
    name: &'static str,
    shapes: Vec<Shape>,

    // relaxed enclosures of the cut
    around: i64,
    one_way: i64,

    // other layers that must enclose a second cut, and those it must clear
    inside_of: Vec<(Vec<Shape>, i64)>,
    clear_of: Vec<(Vec<Shape>, i64)>,
}

struct Level {
    cut: &'static str,
    size_rule: &'static str,
    spacing_rule: &'static str,
    size: i64,
    spacing: i64,
    shapes: Vec<Shape>,

    // tried in this order
    below: Vec<Conductor>,
    above: Conductor,
}

/// A pin shape conducts as the drawing does, so both purposes are read.
fn metal(layout: &CellLayout, layer: Layer) -> Vec<Shape> {
    let purposes: Vec<(i16, i16)> = std::iter::once(layer.drawing()).chain(layer.pin()).collect();
    polygon::merge(&layout.on(&purposes))
}

fn levels(layout: &CellLayout, rules: &Rules) -> Result<Vec<Level>, String> {
    let rule = |name: &str| rules.drawing(name);
    let drawn = |name: &str| derived::drawn(layout, name);
    let conductor = |name: &'static str, shapes: Vec<Shape>, around: i64, one_way: i64| Conductor { name, shapes, around, one_way, inside_of: Vec::new(), clear_of: Vec::new() };
    let (diff, tap, poly) = (drawn("diff"), drawn("tap"), drawn("poly"));
    let gates = polygon::intersection(&contours_of(&diff), &contours_of(&poly));
    let sources = polygon::difference(&contours_of(&diff), &contours_of(&poly));
    let difftap = drawn("difftap");
    let pdifftap = polygon::intersection(&contours_of(&difftap), &contours_of(&drawn("psdm")));
    let (li1, met1, met2) = (metal(layout, Layer::Li1), metal(layout, Layer::Met1), metal(layout, Layer::Met2));
    Ok(vec![
        Level {
            cut: "licon1",
            size_rule: "licon.1",
            spacing_rule: "licon.2",
            size: rule("licon.1")?,
            spacing: rule("licon.2")?,
            shapes: drawn("licon1"),
            below: vec![
                Conductor { clear_of: vec![(gates, rule("licon.11")?)], ..conductor("diff", sources, rule("licon.5a")?, rule("licon.5c")?) },
                conductor("tap", tap, 0, rule("licon.7")?),
                Conductor {
                    inside_of: vec![(drawn("npc"), rule("licon.15")?)],
                    clear_of: vec![(difftap, rule("licon.14")?), (pdifftap, rule("licon.9")?)],
                    ..conductor("poly", poly, rule("licon.8")?, rule("licon.8a")?)
                },
            ],
            above: conductor("li1", li1.clone(), 0, rule("li.5")?),
        },
        Level {
            cut: "mcon",
            size_rule: "ct.1",
            spacing_rule: "ct.2",
            size: rule("ct.1")?,
            spacing: rule("ct.2")?,
            shapes: drawn("mcon"),
            below: vec![conductor("li1", li1, 0, 0)],
            above: conductor("met1", met1.clone(), rule("m1.4")?, rule("m1.5")?),
        },
        Level {
            cut: "via",
            size_rule: "via.1a",
            spacing_rule: "via.2",
            size: rule("via.1a")?,
            spacing: rule("via.2")?,
            shapes: drawn("via"),
            below: vec![conductor("met1", met1, rule("via.4a")?, rule("via.5a")?)],
            above: conductor("met2", met2, rule("m2.4")?, rule("m2.5")?),
        },
    ])
}

fn doubled(shapes: &[Shape]) -> Vec<Vec<Point>> {
    polygon::mapped(&contours_of(shapes), &|(x, y)| (2 * x, 2 * y))
}

/// Centres are in doubled coordinates, and the region's sides lie on odd ones, so that a centre exactly at an
/// enclosure is kept and the region never shrinks to a line.
fn centres(shapes: &[Shape], half: i64, (around, one_way): (i64, i64)) -> Result<Vec<Vec<Point>>, String> {
    let shapes = polygon::merge(&doubled(shapes));
    let inside = |reach: (i64, i64)| -> Result<Vec<Vec<Point>>, String> {
        let zones = edge_zones(&shapes, (2 * reach.0 - 1, 2 * reach.1 - 1))?;
        Ok(contours_of(&polygon::difference(&contours_of(&shapes), &zones)))
    };
    let (around, one_way) = (half + around, half + one_way.max(around));
    let either = [inside((one_way, around))?, inside((around, one_way))?].concat();
    Ok(contours_of(&polygon::merge(&either)))
}

/// The keep-out is square about each shape, so a second cut that would clear it only on a diagonal is not
/// found.
fn keep_out(shapes: &[Shape], half: i64, distance: i64) -> Result<Vec<Vec<Point>>, String> {
    let twice = polygon::merge(&doubled(shapes));
    let reach = 2 * (half + distance) - 1;
    Ok([contours_of(&twice), edge_zones(&twice, (reach, reach))?].concat())
}

/// A centre that puts the cut's corners on the grid, strictly inside a rectangle in doubled coordinates.
fn on_grid(area: Box, half: i64, grid: i64) -> bool {
    let first = |low: i64, high: i64| {
        let least = low.div_euclid(2) + 1;
        let centre = least + (half - least).rem_euclid(grid);
        2 * centre < high
    };
    first(area.left, area.right) && first(area.bottom, area.top)
}

fn index_of(shapes: &[Shape], point: Point) -> Option<usize> {
    shapes.iter().position(|shape| shape.bounds().contains(point) && shape.covers(point))
}

fn cell(library: &Library, name: &str, layout: &CellLayout) -> Result<(Vec<Finding>, usize, usize), String> {
    let grid = library.description.grid;
    let mut findings = Vec::new();
    let (mut connections, mut single) = (0, 0);
    for level in levels(layout, &library.description.rules)? {
        let half = level.size / 2;

        // cuts of exact size
        let mut cuts = Vec::new();
        for shape in &level.shapes {
            let bounds = shape.bounds();
            let exact = shape.contours.len() == 1 && shape.contours[0].len() == 4 && bounds.width() == level.size && bounds.height() == level.size;
            if !exact {
                let message = format!("{} cut of {} x {} um is not the exact size of {} ({} um)", level.cut, um(bounds.width()), um(bounds.height()), level.size_rule, um(level.size));
                findings.push(library.finding(name, "contacts", level.cut, bounds, message).rule(level.size_rule));
                continue;
            }
            cuts.push(bounds);
        }

        // connections by the conductors below and above
        let mut joined: std::collections::BTreeMap<(usize, usize, usize), Vec<Box>> = std::collections::BTreeMap::new();
        for cut in &cuts {
            let centre = ((cut.left + cut.right) / 2, (cut.bottom + cut.top) / 2);
            let below = level.below.iter().enumerate().find_map(|(kind, conductor)| index_of(&conductor.shapes, centre).map(|index| (kind, index)));
            let above = index_of(&level.above.shapes, centre);
            match (below, above) {
                (Some((kind, lower)), Some(upper)) => joined.entry((kind, lower, upper)).or_default().push(*cut),
                (None, _) => {
                    let names: Vec<&str> = level.below.iter().map(|conductor| conductor.name).collect();
                    findings.push(library.finding(name, "contacts", level.cut, *cut, format!("{} cut has no {} under it", level.cut, names.join(" or "))));
                }
                (_, None) => findings.push(library.finding(name, "contacts", level.cut, *cut, format!("{} cut has no {} over it", level.cut, level.above.name))),
            }
        }
        connections += joined.len();

        // room for a second cut beside each lone one
        let all_cuts: Vec<Shape> = cuts.iter().map(|cut| Shape { contours: vec![cut.contour()] }).collect();
        for ((kind, lower, upper), found) in &joined {
            if found.len() > 1 {
                continue;
            }
            single += 1;
            let below = &level.below[*kind];
            let (lower_shape, upper_shape) = (&below.shapes[*lower], &level.above.shapes[*upper]);

            // two cuts at the spacing need the overlap of the two conductors to span both in x or in y
            let (lower_bounds, upper_bounds) = (lower_shape.bounds(), upper_shape.bounds());
            let common = Box::new(lower_bounds.left.max(upper_bounds.left), lower_bounds.bottom.max(upper_bounds.bottom), lower_bounds.right.min(upper_bounds.right), lower_bounds.top.min(upper_bounds.top));
            let pair = 2 * level.size + level.spacing;
            if common.width() < pair && common.height() < pair {
                continue;
            }

            // the shapes are cut to the overlap far enough out that the cut sides take no centre from it
            let enclosures = [below.around, below.one_way, level.above.around, level.above.one_way].into_iter().chain(below.inside_of.iter().map(|(_, enclosure)| *enclosure));
            let reach = half + enclosures.max().unwrap_or(0) + grid;
            let near = |bounds: Box, distance: i64| Box::new(bounds.left - distance, bounds.bottom - distance, bounds.right + distance, bounds.top + distance);
            let window = near(common, reach);

            // centres inside both conductors and every enclosing layer
            let lower_centres = centres(&polygon::cut(std::slice::from_ref(lower_shape), window), half, (below.around, below.one_way))?;
            let upper_centres = centres(&polygon::cut(std::slice::from_ref(upper_shape), window), half, (level.above.around, level.above.one_way))?;
            let mut room = polygon::intersection(&lower_centres, &upper_centres);
            for (shapes, enclosure) in &below.inside_of {
                room = polygon::intersection(&contours_of(&room), &centres(&polygon::cut(shapes, window), half, (*enclosure, *enclosure))?);
            }
            if room.is_empty() {
                continue;
            }

            // less the other cuts and the shapes to clear
            let neighbours: Vec<Shape> = all_cuts.iter().filter(|cut| !apart(cut.bounds(), common, half + level.spacing)).cloned().collect();
            let mut blocked = keep_out(&neighbours, half, level.spacing)?;
            for (shapes, distance) in &below.clear_of {
                blocked.extend(keep_out(&polygon::cut(shapes, near(common, half + distance + grid)), half, *distance)?);
            }
            room = polygon::difference(&contours_of(&room), &blocked);
            if polygon::rectangles(&room)?.iter().any(|area| on_grid(*area, half, grid)) {
                let message = format!(
                    "{} joins {} to {} with one cut and has room for a second at {} relaxed {} um",
                    level.cut,
                    below.name,
                    level.above.name,
                    level.spacing_rule,
                    um(level.spacing)
                );
                findings.push(library.finding(name, "contacts", level.cut, found[0], message));
            }
        }
    }
    Ok((findings, connections, single))
}

pub fn run(library: &Library) -> Result<(Vec<Finding>, String), String> {
    let cells: Vec<(&str, &CellLayout)> = library.cells().map(|(lef, layout)| (lef.name.as_str(), layout)).collect();
    let mut findings = Vec::new();
    let (mut connections, mut single) = (0, 0);
    for result in parallel(&cells, |(name, layout)| cell(library, name, layout)) {
        let (found, joined, lone) = result?;
        findings.extend(found);
        connections += joined;
        single += lone;
    }
    let note = format!("contacts: {connections} connections through licon1, mcon and via, {single} of them by one cut");
    Ok((findings, note))
}

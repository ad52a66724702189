use i_overlay::core::fill_rule::FillRule;
use i_overlay::core::overlay::Overlay;
use i_overlay::core::overlay_rule::OverlayRule;
use i_overlay::i_float::int::point::IntPoint;

pub type Point = (i64, i64);

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Box {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Box {
    pub fn new(left: i64, bottom: i64, right: i64, top: i64) -> Box {
        Box { left: left.min(right), bottom: bottom.min(top), right: left.max(right), top: bottom.max(top) }
    }

    pub fn of(points: &[Point]) -> Box {
        let mut found = Box { left: i64::MAX, bottom: i64::MAX, right: i64::MIN, top: i64::MIN };
        for &(x, y) in points {
            found.left = found.left.min(x);
            found.bottom = found.bottom.min(y);
            found.right = found.right.max(x);
            found.top = found.top.max(y);
        }
        found
    }

    pub fn width(&self) -> i64 {
        self.right - self.left
    }

    pub fn height(&self) -> i64 {
        self.top - self.bottom
    }

    pub fn contour(&self) -> Vec<Point> {
        vec![(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top), (self.left, self.top)]
    }

    pub fn contains(&self, (x, y): Point) -> bool {
        self.left <= x && x <= self.right && self.bottom <= y && y <= self.top
    }
}

/// One connected region: its outline counter-clockwise, then its holes clockwise, so that the inside lies to
/// the left of every edge.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub contours: Vec<Vec<Point>>,
}

impl Shape {
    pub fn bounds(&self) -> Box {
        Box::of(&self.contours[0])
    }

    /// Inside or on the outline, and not strictly inside a hole.
    pub fn covers(&self, point: Point) -> bool {
        let mut inside = false;
        for (index, contour) in self.contours.iter().enumerate() {
            if on_outline(contour, point) {
                return true;
            }
            let within = winds(contour, point);
            if index == 0 {
                inside = within;
            } else if within {
                return false;
            }
        }
        inside
    }

    pub fn on_edge(&self, point: Point) -> bool {
        self.contours.iter().any(|contour| on_outline(contour, point))
    }

    pub fn area(&self) -> i128 {
        self.contours.iter().map(|contour| signed_area(contour)).sum::<i128>() / 2
    }
}

/// A drawn polygon turned counter-clockwise, so that it is filled in every boolean whatever order its points
/// were given in.
pub fn filled(mut polygon: Vec<Point>) -> Vec<Point> {
    if signed_area(&polygon) < 0 {
        polygon.reverse();
    }
    polygon
}

/// Contours through a map of the plane, reversed where the map is a reflection so that outlines stay
/// counter-clockwise and holes clockwise.
pub fn mapped(contours: &[Vec<Point>], map: &dyn Fn(Point) -> Point) -> Vec<Vec<Point>> {
    let (origin, x, y) = (map((0, 0)), map((1, 0)), map((0, 1)));
    let determinant = (x.0 - origin.0) * (y.1 - origin.1) - (x.1 - origin.1) * (y.0 - origin.0);
    contours
        .iter()
        .map(|contour| {
            let mut points: Vec<Point> = contour.iter().map(|&point| map(point)).collect();
            if determinant < 0 {
                points.reverse();
            }
            points
        })
        .collect()
}

fn to_overlay(contour: &[Point]) -> Vec<IntPoint<i32>> {
    contour.iter().map(|&(x, y)| IntPoint::new(x as i32, y as i32)).collect()
}

fn signed_area(contour: &[Point]) -> i128 {
    let mut sum = 0i128;
    for index in 0..contour.len() {
        let (x0, y0) = contour[index];
        let (x1, y1) = contour[(index + 1) % contour.len()];
        sum += x0 as i128 * y1 as i128 - x1 as i128 * y0 as i128;
    }
    sum
}

fn on_outline(contour: &[Point], (x, y): Point) -> bool {
    (0..contour.len()).any(|index| {
        let (x0, y0) = contour[index];
        let (x1, y1) = contour[(index + 1) % contour.len()];
        let cross = (x1 - x0) as i128 * (y - y0) as i128 - (y1 - y0) as i128 * (x - x0) as i128;
        cross == 0 && x0.min(x1) <= x && x <= x0.max(x1) && y0.min(y1) <= y && y <= y0.max(y1)
    })
}

fn winds(contour: &[Point], (x, y): Point) -> bool {
    let mut inside = false;
    for index in 0..contour.len() {
        let (x0, y0) = contour[index];
        let (x1, y1) = contour[(index + 1) % contour.len()];
        if (y0 > y) != (y1 > y) {
            let crossing = x0 as f64 + (y - y0) as f64 * (x1 - x0) as f64 / (y1 - y0) as f64;
            if (x as f64) < crossing {
                inside = !inside;
            }
        }
    }
    inside
}

fn simplify(contour: Vec<Point>) -> Vec<Point> {
    let mut points = contour;
    loop {
        let count = points.len();
        if count < 3 {
            return points;
        }
        let mut kept = Vec::with_capacity(count);
        for index in 0..count {
            let previous = points[(index + count - 1) % count];
            let current = points[index];
            let next = points[(index + 1) % count];
            let cross = (current.0 - previous.0) as i128 * (next.1 - current.1) as i128 - (current.1 - previous.1) as i128 * (next.0 - current.0) as i128;
            if current != previous && cross != 0 {
                kept.push(current);
            }
        }
        if kept.len() == count {
            return kept;
        }
        points = kept;
    }
}

fn from_overlay(shapes: Vec<Vec<Vec<IntPoint<i32>>>>) -> Vec<Shape> {
    let mut found = Vec::new();
    for shape in shapes {
        let mut contours = Vec::new();
        for (index, contour) in shape.into_iter().enumerate() {
            let mut points = simplify(contour.iter().map(|point| (point.x as i64, point.y as i64)).collect());
            if points.len() < 3 {
                continue;
            }
            let counter_clockwise = signed_area(&points) > 0;
            if counter_clockwise != (index == 0) {
                points.reverse();
            }
            contours.push(points);
        }
        if !contours.is_empty() {
            found.push(Shape { contours });
        }
    }
    found
}

pub fn merge(polygons: &[Vec<Point>]) -> Vec<Shape> {
    if polygons.is_empty() {
        return Vec::new();
    }
    let subject: Vec<Vec<IntPoint<i32>>> = polygons.iter().map(|polygon| to_overlay(polygon)).collect();
    from_overlay(Overlay::from_subj_and_clip(&subject, &Vec::<Vec<IntPoint<i32>>>::new()).overlay(OverlayRule::Subject, FillRule::NonZero))
}

pub fn clip(polygons: &[Vec<Point>], window: Box) -> Vec<Shape> {
    if polygons.is_empty() {
        return Vec::new();
    }
    let subject: Vec<Vec<IntPoint<i32>>> = polygons.iter().map(|polygon| to_overlay(polygon)).collect();
    let window = vec![to_overlay(&window.contour())];
    from_overlay(Overlay::from_subj_and_clip(&subject, &window).overlay(OverlayRule::Intersect, FillRule::NonZero))
}

/// Takes separate shapes, as `merge` gives them, and does not merge them again. Only the shapes that cross the
/// window and are not rectangles go through the boolean.
pub fn cut(shapes: &[Shape], window: Box) -> Vec<Shape> {
    let mut found = Vec::new();
    let mut crossing = Vec::new();
    for shape in shapes {
        let bounds = shape.bounds();
        if bounds.right <= window.left || bounds.left >= window.right || bounds.top <= window.bottom || bounds.bottom >= window.top {
            continue;
        }
        let rectangle = shape.contours.len() == 1 && shape.contours[0].len() == 4 && shape.contours[0].iter().all(|&(x, y)| (x == bounds.left || x == bounds.right) && (y == bounds.bottom || y == bounds.top));
        if window.left <= bounds.left && bounds.right <= window.right && window.bottom <= bounds.bottom && bounds.top <= window.top {
            found.push(shape.clone());
        } else if rectangle {
            let inside = Box::new(bounds.left.max(window.left), bounds.bottom.max(window.bottom), bounds.right.min(window.right), bounds.top.min(window.top));
            found.push(Shape { contours: vec![inside.contour()] });
        } else {
            crossing.extend(shape.contours.iter().cloned());
        }
    }
    if !crossing.is_empty() {
        found.extend(clip(&crossing, window));
    }
    found
}

pub fn mapped_shapes(shapes: &[Shape], map: &dyn Fn(Point) -> Point) -> Vec<Shape> {
    shapes.iter().map(|shape| Shape { contours: mapped(&shape.contours, map) }).collect()
}

pub fn difference(subject: &[Vec<Point>], cover: &[Vec<Point>]) -> Vec<Shape> {
    if subject.is_empty() {
        return Vec::new();
    }
    let subject: Vec<Vec<IntPoint<i32>>> = subject.iter().map(|polygon| to_overlay(polygon)).collect();
    let cover: Vec<Vec<IntPoint<i32>>> = cover.iter().map(|polygon| to_overlay(polygon)).collect();
    from_overlay(Overlay::from_subj_and_clip(&subject, &cover).overlay(OverlayRule::Difference, FillRule::NonZero))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Width,
    Spacing,
    Jog,
    Enclosure,
    Extension,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Width => "width",
            Kind::Spacing => "spacing",
            Kind::Jog => "jog",
            Kind::Enclosure => "enclosure",
            Kind::Extension => "extension",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Measure {
    pub kind: Kind,
    pub first: (Point, Point),
    pub second: (Point, Point),
    // nanometres
    pub value: i64,
}

impl Measure {
    pub fn bounds(&self) -> Box {
        Box::of(&[self.first.0, self.first.1, self.second.0, self.second.1])
    }
}

#[derive(Clone, Copy, Debug)]
struct Edge {
    start: Point,
    end: Point,
    // positive is convex, negative concave
    turn_start: i64,
    turn_end: i64,
}

fn edges(shapes: &[Shape]) -> Result<Vec<Edge>, String> {
    let mut found = Vec::new();
    for shape in shapes {
        for contour in &shape.contours {
            let count = contour.len();
            for index in 0..count {
                let previous = contour[(index + count - 1) % count];
                let start = contour[index];
                let end = contour[(index + 1) % count];
                let next = contour[(index + 2) % count];
                if start.0 != end.0 && start.1 != end.1 {
                    return Err(format!("edge ({}, {}) to ({}, {}) is neither horizontal nor vertical", start.0, start.1, end.0, end.1));
                }
                let turn = |a: Point, b: Point, c: Point| ((b.0 - a.0) * (c.1 - b.1) - (b.1 - a.1) * (c.0 - b.0)).signum();
                found.push(Edge { start, end, turn_start: turn(previous, start, end), turn_end: turn(start, end, next) });
            }
        }
    }
    Ok(found)
}

/// Jogs shorter than `spacing`, and pairs of facing edges closer than `width` across the inside or closer than
/// `spacing` across the outside, measured corner to corner where the edges do not overlap. Edges for which
/// `artificial` holds, such as the sides of a clipping window, take no part. Every edge must be horizontal or
/// vertical.
pub fn measure(shapes: &[Shape], width: i64, spacing: i64, artificial: &dyn Fn(Point, Point) -> bool) -> Result<Vec<Measure>, String> {
    let all = edges(shapes)?;
    let real: Vec<&Edge> = all.iter().filter(|edge| !artificial(edge.start, edge.end)).collect();
    let mut found = Vec::new();

    // jogs
    for edge in &real {
        let length = (edge.end.0 - edge.start.0).abs() + (edge.end.1 - edge.start.1).abs();
        if length < spacing && edge.turn_start * edge.turn_end < 0 && !artificial(edge.start, edge.start) && !artificial(edge.end, edge.end) {
            found.push(Measure { kind: Kind::Jog, first: (edge.start, edge.end), second: (edge.start, edge.end), value: length });
        }
    }

    // facing pairs, and each pair of corners once, since both pairs of edges that meet there see it; only
    // edges of one direction whose lines lie nearer than the larger limit can face within it
    let reach = width.max(spacing);
    let line = |edge: &Edge| if edge.start.1 == edge.end.1 { (0, edge.start.1) } else { (1, edge.start.0) };
    let mut lines: Vec<((i64, i64), usize)> = real.iter().enumerate().map(|(index, edge)| (line(edge), index)).collect();
    lines.sort();
    let mut corners = std::collections::HashSet::new();
    for (index, first) in real.iter().enumerate() {
        let (direction, level) = line(first);
        let low = lines.partition_point(|(key, _)| *key < (direction, level - reach + 1));
        let high = lines.partition_point(|(key, _)| *key < (direction, level + reach));
        let mut near: Vec<usize> = lines[low..high].iter().map(|(_, other)| *other).filter(|other| *other > index).collect();
        near.sort();
        for second in near.into_iter().map(|other| real[other]) {
            if let Some((measure, corner)) = facing(first, second, width, spacing) {
                if corner.is_some_and(|pair| shielded(shapes, pair, measure.kind == Kind::Spacing)) {
                    continue;
                }
                if corner.is_none_or(|pair| corners.insert(pair)) {
                    found.push(measure);
                }
            }
        }
    }
    found.sort();
    Ok(found)
}

/// A corner-to-corner measurement whose line crosses the layer, for a spacing, or leaves it, for a width, as
/// at a step, where the two corners belong to one outline and face nothing. Judged at the middle of the line.
fn shielded(shapes: &[Shape], (a, b): (Point, Point), across_outside: bool) -> bool {
    let (x, y) = ((a.0 + b.0) as f64 / 2.0, (a.1 + b.1) as f64 / 2.0);
    let inside = shapes.iter().any(|shape| {
        let mut within = false;
        for contour in &shape.contours {
            let count = contour.len();
            for index in 0..count {
                let (x0, y0) = (contour[index].0 as f64, contour[index].1 as f64);
                let (x1, y1) = (contour[(index + 1) % count].0 as f64, contour[(index + 1) % count].1 as f64);
                if (y0 > y) != (y1 > y) && x < x0 + (y - y0) * (x1 - x0) / (y1 - y0) {
                    within = !within;
                }
            }
        }
        within
    });
    inside == across_outside
}

/// The inside lies to the left of each edge. Two antiparallel edges face across the inside when each lies on the
/// inner side of the other, and across the outside when each lies on the outer side.
fn facing(first: &Edge, second: &Edge, width: i64, spacing: i64) -> Option<(Measure, Option<(Point, Point)>)> {
    let horizontal = |edge: &Edge| edge.start.1 == edge.end.1;
    if horizontal(first) != horizontal(second) {
        return None;
    }
    // rotate vertical pairs onto horizontal ones
    let flat = |edge: &Edge| -> (i64, i64, i64, i64) {
        if horizontal(edge) {
            (edge.start.0, edge.end.0, edge.start.1, (edge.end.0 - edge.start.0).signum())
        } else {
            (edge.start.1, edge.end.1, -edge.start.0, (edge.end.1 - edge.start.1).signum())
        }
    };
    let (a0, a1, ay, adirection) = flat(first);
    let (b0, b1, by, bdirection) = flat(second);
    if adirection == bdirection || ay == by {
        return None;
    }
    // an edge running in +x has the inside above it
    let (lower_direction, distance) = if ay < by { (adirection, by - ay) } else { (bdirection, ay - by) };
    let across_inside = lower_direction > 0;
    let overlap = a0.max(a1).min(b0.max(b1)) - a0.min(a1).max(b0.min(b1));
    let (kind, limit) = if across_inside { (Kind::Width, width) } else { (Kind::Spacing, spacing) };
    let corner = (overlap <= 0).then(|| {
        let mut nearest = [(first.start, second.start), (first.start, second.end), (first.end, second.start), (first.end, second.end)];
        nearest.sort_by_key(|(a, b)| (a.0 - b.0).pow(2) + (a.1 - b.1).pow(2));
        let (a, b) = nearest[0];
        (a.min(b), a.max(b))
    });
    let value = if overlap > 0 {
        distance
    } else {
        // corner to corner, as at a neck or between islands that meet diagonally
        let euclidean = ((distance as f64).powi(2) + (overlap as f64).powi(2)).sqrt();
        if euclidean >= limit as f64 {
            return None;
        }
        // rounded down, so that a corner 169.7 nm away stays below a 170 nm minimum
        euclidean.floor() as i64
    };
    if value >= limit {
        return None;
    }
    let (first, second) = if (first.start, first.end) <= (second.start, second.end) { (first, second) } else { (second, first) };
    Some((Measure { kind, first: (first.start, first.end), second: (second.start, second.end), value }, corner))
}

pub fn intersection(subject: &[Vec<Point>], cover: &[Vec<Point>]) -> Vec<Shape> {
    if subject.is_empty() || cover.is_empty() {
        return Vec::new();
    }
    let subject: Vec<Vec<IntPoint<i32>>> = subject.iter().map(|polygon| to_overlay(polygon)).collect();
    let cover: Vec<Vec<IntPoint<i32>>> = cover.iter().map(|polygon| to_overlay(polygon)).collect();
    from_overlay(Overlay::from_subj_and_clip(&subject, &cover).overlay(OverlayRule::Intersect, FillRule::NonZero))
}

pub fn contours_of(shapes: &[Shape]) -> Vec<Vec<Point>> {
    shapes.iter().flat_map(|shape| shape.contours.iter().cloned()).collect()
}

pub fn apart(first: Box, second: Box, gap: i64) -> bool {
    first.right + gap < second.left || second.right + gap < first.left || first.top + gap < second.bottom || second.top + gap < first.bottom
}

/// The shapes of `subject` that share area with a shape of `other`.
pub fn overlapping(subject: &[Shape], other: &[Shape]) -> Vec<Shape> {
    subject
        .iter()
        .filter(|shape| {
            other.iter().any(|candidate| {
                !apart(shape.bounds(), candidate.bounds(), -1) && intersection(&shape.contours, &candidate.contours).iter().any(|common| common.area() > 0)
            })
        })
        .cloned()
        .collect()
}

/// Facing pairs across the outside of an edge of `first` and an edge of `second` closer than `limit`, for every
/// pair of shapes that neither overlap nor touch.
pub fn separation(first: &[Shape], second: &[Shape], limit: i64) -> Result<Vec<Measure>, String> {
    let mut found = Vec::new();
    for one in first {
        let one_edges = edges(std::slice::from_ref(one))?;
        for other in second {
            if apart(one.bounds(), other.bounds(), limit) {
                continue;
            }
            if meets(one, other) {
                continue;
            }
            let mut corners = std::collections::HashSet::new();
            for a in &one_edges {
                for b in &edges(std::slice::from_ref(other))? {
                    if let Some((measure, corner)) = facing(a, b, 0, limit) {
                        let pair = [one.clone(), other.clone()];
                        if corner.is_some_and(|corner| shielded(&pair, corner, true)) {
                            continue;
                        }
                        if measure.kind == Kind::Spacing && corner.is_none_or(|pair| corners.insert(pair)) {
                            found.push(measure);
                        }
                    }
                }
            }
        }
    }
    found.sort();
    found.dedup();
    Ok(found)
}

/// Two shapes that share area or touch: a vertex of one inside or on the other, or two edges that cross.
fn meets(one: &Shape, other: &Shape) -> bool {
    if apart(one.bounds(), other.bounds(), 0) {
        return false;
    }
    let inside = |first: &Shape, second: &Shape| first.contours.iter().flatten().any(|&point| second.covers(point));
    if inside(one, other) || inside(other, one) {
        return true;
    }
    let segments = |shape: &Shape| -> Vec<(Point, Point)> {
        shape.contours.iter().flat_map(|contour| (0..contour.len()).map(move |index| (contour[index], contour[(index + 1) % contour.len()]))).collect()
    };
    let theirs = segments(other);
    segments(one).iter().any(|&(a, b)| {
        theirs.iter().any(|&(c, d)| {
            let (horizontal, vertical) = if a.1 == b.1 { ((a, b), (c, d)) } else { ((c, d), (a, b)) };
            let ((x0, y), (x1, _)) = horizontal;
            let ((x, y0), (_, y1)) = vertical;
            horizontal.0 .1 == horizontal.1 .1 && vertical.0 .0 == vertical.1 .0 && x0.min(x1) <= x && x <= x0.max(x1) && y0.min(y1) <= y && y <= y0.max(y1)
        })
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reach {
    /// Every edge, to the edge of `outer`; an edge on or outside `outer` gives 0.
    Enclosure,
    /// The better of the two directions, each the lesser of its two opposite sides, for each inner shape.
    Opposite,
    /// For each inner shape, the least over the corners of `outer` of the larger distance of the two edges that
    /// meet there, as the KLayout deck judges its enclosures of two adjacent edges.
    Adjacent,
    /// Only where `outer` lies just past the edge, to the edge of `outer`.
    Extension,
}

// a piece of an inner edge and what lies past it
struct Past {
    piece: (Point, Point),
    outward: (i64, i64),
    value: i64,
    stop: (Point, Point),
    // whole edge of outer that ends the piece
    edge: Option<(Point, Point)>,
}

// quarter turns that carry outward onto +y, and back
fn turn_to_up(outward: (i64, i64), (x, y): Point) -> Point {
    match outward {
        (0, 1) => (x, y),
        (0, -1) => (-x, -y),
        (1, 0) => (-y, x),
        _ => (y, -x),
    }
}

fn turn_back(outward: (i64, i64), (x, y): Point) -> Point {
    match outward {
        (0, 1) => (x, y),
        (0, -1) => (-x, -y),
        (1, 0) => (y, -x),
        _ => (-y, x),
    }
}

// horizontal after the turn, as (left, right, y)
fn level_edges(all: &[Edge], outward: (i64, i64)) -> Vec<(i64, i64, i64)> {
    all.iter()
        .filter_map(|edge| {
            let (a, b) = (turn_to_up(outward, edge.start), turn_to_up(outward, edge.end));
            (a.1 == b.1).then(|| (a.0.min(b.0), a.0.max(b.0), a.1))
        })
        .collect()
}

/// Pieces of an inner edge that butt `butting` are left out.
fn past(outer: &[Shape], inner: &[Shape], butting: &[Shape], reach: Reach) -> Result<Vec<(usize, Past)>, String> {
    // outer and butting edges turned for each outward direction
    let outer_edges = edges(outer)?;
    let butting_edges = edges(butting)?;
    let directions = [(0, 1), (0, -1), (1, 0), (-1, 0)];
    let turned: Vec<(Vec<(i64, i64, i64)>, Vec<(i64, i64, i64)>)> = directions.iter().map(|&outward| (level_edges(&outer_edges, outward), level_edges(&butting_edges, outward))).collect();

    let mut found = Vec::new();
    for (index, shape) in inner.iter().enumerate() {
        let own = edges(std::slice::from_ref(shape))?;
        for edge in &own {
            // edges above this one once it faces +y
            let direction = ((edge.end.0 - edge.start.0).signum(), (edge.end.1 - edge.start.1).signum());
            let outward = (direction.1, -direction.0);
            let (a, b) = (turn_to_up(outward, edge.start), turn_to_up(outward, edge.end));
            let (low, high, level) = (a.0.min(b.0), a.0.max(b.0), a.1);
            let (outer_level, butting_level) = &turned[directions.iter().position(|&direction| direction == outward).unwrap_or(0)];
            let above = |pool: &[(i64, i64, i64)]| -> Vec<(i64, i64, i64)> { pool.iter().copied().filter(|&(left, right, y)| y > level && right > low && left < high).collect() };
            let outer_above = above(outer_level);
            let outer_on: Vec<(i64, i64, i64)> = outer_level.iter().copied().filter(|&(left, right, y)| y == level && right > low && left < high).collect();
            let butting_above = above(butting_level);

            // pieces between the ends of the edges above
            let mut cuts: Vec<i64> = vec![low, high];
            for &(left, right, _) in outer_above.iter().chain(&butting_above).chain(&outer_on) {
                cuts.extend([left, right].into_iter().filter(|x| *x > low && *x < high));
            }
            cuts.sort();
            cuts.dedup();
            for pair in cuts.windows(2) {
                let middle = (pair[0] + pair[1]) as f64 / 2.0;
                let covering = |pool: &[(i64, i64, i64)]| -> Vec<(i64, i64, i64)> { pool.iter().copied().filter(|&(left, right, _)| (left as f64) < middle && middle < right as f64).collect() };
                let nearest = |pool: &[(i64, i64, i64)]| pool.iter().copied().min_by_key(|&(_, _, y)| y);
                if covering(&butting_above).len() % 2 == 1 {
                    continue;
                }

                // on or outside outer, or up to its nearest edge above
                let over = covering(&outer_above);
                let inside = over.len() % 2 == 1;
                let piece = (turn_back(outward, (pair[0], level)), turn_back(outward, (pair[1], level)));
                if !inside {
                    if reach != Reach::Extension {
                        let edge = covering(&outer_on).first().map(|&(left, right, y)| (turn_back(outward, (left, y)), turn_back(outward, (right, y))));
                        found.push((index, Past { piece, outward, value: 0, stop: piece, edge }));
                    }
                    continue;
                }
                let Some((left, right, y)) = nearest(&over) else { continue };
                let stop = (turn_back(outward, (left.max(pair[0]), y)), turn_back(outward, (right.min(pair[1]), y)));
                let edge = Some((turn_back(outward, (left, y)), turn_back(outward, (right, y))));
                found.push((index, Past { piece, outward, value: y - level, stop, edge }));
            }
        }
    }
    Ok(found)
}

/// One measurement for each run of pieces of an inner edge with the same value and the same far edge, or one for
/// each inner shape when `reach` is Opposite or Adjacent.
pub fn enclosures(outer: &[Shape], inner: &[Shape], butting: &[Shape], limit: i64, reach: Reach) -> Result<Vec<Measure>, String> {
    let kind = if reach == Reach::Extension { Kind::Extension } else { Kind::Enclosure };
    let pieces = past(outer, inner, butting, reach)?;
    let mut found = Vec::new();

    // one for each inner shape
    if matches!(reach, Reach::Opposite | Reach::Adjacent) {
        for (index, shape) in inner.iter().enumerate() {
            let side = |outward: (i64, i64)| pieces.iter().filter(|(owner, piece)| *owner == index && piece.outward == outward).map(|(_, piece)| piece.value).min();
            let best = if reach == Reach::Opposite {
                let (left, right, bottom, top) = (side((-1, 0)), side((1, 0)), side((0, -1)), side((0, 1)));
                left.min(right).max(bottom.min(top))
            } else {
                corner(pieces.iter().filter(|(owner, _)| *owner == index).map(|(_, piece)| piece))
            };
            if let Some(value) = best.filter(|value| *value < limit) {
                let bounds = shape.bounds();
                let diagonal = ((bounds.left, bounds.bottom), (bounds.right, bounds.top));
                found.push(Measure { kind, first: diagonal, second: diagonal, value });
            }
        }
        return Ok(found);
    }

    // runs along each edge
    let mut runs: Vec<Measure> = Vec::new();
    for (_, piece) in pieces.into_iter().filter(|(_, piece)| piece.value < limit) {
        if let Some(last) = runs.last_mut() {
            let joined = last.first.1 == piece.piece.0 && last.value == piece.value && (last.second.1 == piece.stop.0 || last.second == piece.stop);
            if joined {
                last.first.1 = piece.piece.1;
                if last.second != piece.stop {
                    last.second.1 = piece.stop.1;
                }
                continue;
            }
        }
        runs.push(Measure { kind, first: piece.piece, second: piece.stop, value: piece.value });
    }
    found.extend(runs);
    Ok(found)
}

/// The least, over pairs of outer edges that meet at a corner, of the larger of their distances to one inner
/// shape; 0 where the shape leaves `outer`.
fn corner<'a>(pieces: impl Iterator<Item = &'a Past>) -> Option<i64> {
    let mut nearest: Vec<((Point, Point), i64)> = Vec::new();
    for piece in pieces {
        let Some(edge) = piece.edge else { return Some(0) };
        match nearest.iter_mut().find(|(known, _)| *known == edge) {
            Some((_, value)) => *value = (*value).min(piece.value),
            None => nearest.push((edge, piece.value)),
        }
    }
    let meet = |a: (Point, Point), b: (Point, Point)| a.0 == b.0 || a.0 == b.1 || a.1 == b.0 || a.1 == b.1;
    let mut least = None;
    for (index, (first, first_value)) in nearest.iter().enumerate() {
        for (second, second_value) in &nearest[index + 1..] {
            if meet(*first, *second) {
                let value = (*first_value).max(*second_value);
                least = Some(least.map_or(value, |least: i64| least.min(value)));
            }
        }
    }
    least
}

// slab decomposition
pub fn rectangles(shapes: &[Shape]) -> Result<Vec<Box>, String> {
    let mut found = Vec::new();
    for shape in shapes {
        let all = edges(std::slice::from_ref(shape))?;
        let mut levels: Vec<i64> = shape.contours.iter().flatten().map(|point| point.1).collect();
        levels.sort();
        levels.dedup();
        for pair in levels.windows(2) {
            let middle = (pair[0] + pair[1]) as f64 / 2.0;
            let mut crossings: Vec<i64> = all
                .iter()
                .filter(|edge| edge.start.0 == edge.end.0 && (edge.start.1.min(edge.end.1) as f64) < middle && middle < edge.start.1.max(edge.end.1) as f64)
                .map(|edge| edge.start.0)
                .collect();
            crossings.sort();
            for span in crossings.chunks(2) {
                if let [left, right] = span {
                    found.push(Box::new(*left, pair[0], *right, pair[1]));
                }
            }
        }
    }
    Ok(found)
}

pub fn edge_zones(shapes: &[Shape], grow: (i64, i64)) -> Result<Vec<Vec<Point>>, String> {
    Ok(edges(shapes)?
        .iter()
        .map(|edge| Box::new(edge.start.0.min(edge.end.0) - grow.0, edge.start.1.min(edge.end.1) - grow.1, edge.start.0.max(edge.end.0) + grow.0, edge.start.1.max(edge.end.1) + grow.1).contour())
        .collect())
}

use perimetercheck::polygon::{clip, measure, merge, Box, Kind, Measure, Shape};

fn boxes(rects: &[(i64, i64, i64, i64)]) -> Vec<Shape> {
    merge(&rects.iter().map(|&(left, bottom, right, top)| Box::new(left, bottom, right, top).contour()).collect::<Vec<_>>())
}

fn found(rects: &[(i64, i64, i64, i64)], width: i64, spacing: i64) -> Vec<(Kind, i64)> {
    measure(&boxes(rects), width, spacing, &|_, _| false).unwrap().iter().map(|measure: &Measure| (measure.kind, measure.value)).collect()
}

#[test]
fn gap_just_under_and_at_the_spacing() {
    assert_eq!(found(&[(0, 0, 1000, 1000), (1455, 0, 2500, 1000)], 400, 460), [(Kind::Spacing, 455)]);
    assert!(found(&[(0, 0, 1000, 1000), (1460, 0, 2500, 1000)], 400, 460).is_empty());
}

#[test]
fn width_just_under_and_at_the_limit() {
    assert_eq!(found(&[(0, 0, 455, 2000)], 460, 100), [(Kind::Width, 455)]);
    assert!(found(&[(0, 0, 460, 2000)], 460, 100).is_empty());
}

#[test]
fn jog_just_under_and_at_the_spacing() {
    assert_eq!(found(&[(0, 0, 1000, 2000), (1000, 455, 2000, 2000)], 100, 460), [(Kind::Jog, 455)]);
    assert!(found(&[(0, 0, 1000, 2000), (1000, 460, 2000, 2000)], 100, 460).is_empty());
}

#[test]
fn notch_is_a_spacing_inside_one_shape() {
    let shapes = boxes(&[(0, 0, 3000, 1000), (0, 1000, 1000, 2000), (1455, 1000, 3000, 2000)]);
    assert_eq!(shapes.len(), 1);
    let measures = measure(&shapes, 100, 460, &|_, _| false).unwrap();
    assert_eq!(measures.iter().map(|measure| (measure.kind, measure.value)).collect::<Vec<_>>(), [(Kind::Spacing, 455)]);
}

#[test]
fn corners_are_measured_corner_to_corner() {
    // 300 by 400 apart diagonally: 500
    assert_eq!(found(&[(0, 0, 1000, 1000), (1300, 1400, 2000, 2000)], 100, 501), [(Kind::Spacing, 500)]);
    assert!(found(&[(0, 0, 1000, 1000), (1300, 1400, 2000, 2000)], 100, 500).is_empty());
    assert_eq!(found(&[(1300, 1400, 2000, 2000), (0, 0, 1000, 1000)], 100, 501), [(Kind::Spacing, 500)]);
    assert_eq!(found(&[(0, 1400, 700, 2000), (1000, 0, 2000, 1000)], 100, 501), [(Kind::Spacing, 500)]);
    // two rectangles that share 455 of an edge form a neck
    assert_eq!(found(&[(0, 0, 1000, 1000), (1000, 545, 2000, 2000)], 460, 100), [(Kind::Width, 455)]);
}

#[test]
fn edges_of_the_window_take_no_part() {
    let window = Box::new(0, 0, 1000, 1000);
    let shapes = clip(&[Box::new(-500, 200, 2000, 500).contour()], window);
    let artificial = |a: (i64, i64), b: (i64, i64)| (a.0 == 0 && b.0 == 0) || (a.0 == 1000 && b.0 == 1000);
    assert_eq!(measure(&shapes, 400, 100, &artificial).unwrap().iter().map(|measure| (measure.kind, measure.value)).collect::<Vec<_>>(), [(Kind::Width, 300)]);
}

#[test]
fn slanted_edge_fails() {
    let shapes = merge(&[vec![(0, 0), (1000, 0), (500, 800)]]);
    assert!(measure(&shapes, 100, 100, &|_, _| false).unwrap_err().contains("neither horizontal nor vertical"));
}

#[test]
fn either_orientation_fills() {
    let clockwise = vec![(0, 0), (0, 1000), (1000, 1000), (1000, 0)];
    let shapes = merge(&[perimetercheck::polygon::filled(clockwise), Box::new(500, 0, 1500, 1000).contour()]);
    assert_eq!(shapes.len(), 1);
    assert_eq!(shapes[0].area(), 1_500_000);
}

/// A rectangle wholly inside, one outside, one and an L-shape across the window's sides, and a ring with a hole
/// across the left side.
#[test]
fn cut_to_a_window_covers_what_the_boolean_clip_covers() {
    let window = Box::new(0, 0, 1000, 1000);
    let shapes = merge(&[
        Box::new(100, 100, 300, 300).contour(),
        Box::new(2000, 0, 2500, 500).contour(),
        Box::new(-200, 400, 600, 500).contour(),
        vec![(700, -300), (900, -300), (900, 200), (1300, 200), (1300, 400), (700, 400)],
        Box::new(-300, 600, 300, 700).contour(),
        Box::new(-300, 850, 300, 950).contour(),
        Box::new(-300, 600, -200, 950).contour(),
        Box::new(200, 600, 300, 950).contour(),
    ]);
    assert!(shapes.iter().any(|shape| shape.contours.len() == 2), "the ring has a hole");
    let cut = perimetercheck::polygon::cut(&shapes, window);
    let contours: Vec<Vec<(i64, i64)>> = shapes.iter().flat_map(|shape| shape.contours.clone()).collect();
    let clipped = clip(&contours, window);
    let area = |shapes: &[Shape]| shapes.iter().map(Shape::area).sum::<i128>();
    assert_eq!(area(&cut), area(&clipped));
    assert_eq!(area(&cut), 200 * 200 + 600 * 100 + (200 * 200 + 300 * 200) + (300 * 350 - 200 * 150));
    let union = merge(&cut.iter().flat_map(|shape| shape.contours.clone()).collect::<Vec<_>>());
    assert_eq!(area(&union), area(&clipped));
    // a shape that only touches the window gives nothing, not a shape of no area
    assert!(perimetercheck::polygon::cut(&merge(&[Box::new(-500, 0, 0, 500).contour()]), window).is_empty());
    assert!(perimetercheck::polygon::cut(&merge(&[Box::new(0, 1000, 500, 1500).contour()]), window).is_empty());
}

/// A square beside one at the origin, `dx` and `dy` clear of it towards each of the four diagonals, drawn after
/// it and before it.
fn diagonals(dx: i64, dy: i64, spacing: i64) -> Vec<Vec<(Kind, i64)>> {
    let near = (0, 0, 1000, 1000);
    let mut measured = Vec::new();
    for far in [(1000 + dx, 1000 + dy, 2000 + dx, 2000 + dy), (1000 + dx, -1000 - dy, 2000 + dx, -dy), (-1000 - dx, 1000 + dy, -dx, 2000 + dy), (-1000 - dx, -1000 - dy, -dx, -dy)] {
        measured.push(found(&[near, far], 100, spacing));
        measured.push(found(&[far, near], 100, spacing));
    }
    measured
}

#[test]
fn corner_to_corner_distance_is_rounded_down() {
    // 120 by 120 is 169.7: 169, found under a limit of 170 and never 170
    assert!(diagonals(120, 120, 171).iter().all(|measures| measures == &[(Kind::Spacing, 169)]), "{:?}", diagonals(120, 120, 171));
    assert!(diagonals(120, 120, 170).iter().all(|measures| measures == &[(Kind::Spacing, 169)]), "{:?}", diagonals(120, 120, 170));
    // 115 by 125 is 169.85
    assert!(diagonals(115, 125, 170).iter().all(|measures| measures == &[(Kind::Spacing, 169)]), "{:?}", diagonals(115, 125, 170));
    // 80 by 150 is exactly 170, and 110 by 130 is 170.3
    assert!(diagonals(80, 150, 171).iter().all(|measures| measures == &[(Kind::Spacing, 170)]), "{:?}", diagonals(80, 150, 171));
    assert!(diagonals(80, 150, 170).iter().all(Vec::is_empty), "{:?}", diagonals(80, 150, 170));
    assert!(diagonals(110, 130, 171).iter().all(|measures| measures == &[(Kind::Spacing, 170)]), "{:?}", diagonals(110, 130, 171));
    assert!(diagonals(110, 130, 170).iter().all(Vec::is_empty), "{:?}", diagonals(110, 130, 170));
}

use geom::region::Edge;
use geom::{Point, Polygon, Rect, Region};

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(x0, y0, x1, y1)
}

fn region(rects: &[(i64, i64, i64, i64)]) -> Region {
    let rects: Vec<Rect> = rects.iter().map(|&(a, b, c, d)| rect(a, b, c, d)).collect();
    Region::from_rects(&rects)
}

fn polygon(points: &[(i64, i64)]) -> Polygon {
    Polygon::new(points.iter().map(|&(x, y)| Point::new(x, y)).collect())
}

fn edge(from: (i64, i64), to: (i64, i64)) -> Edge {
    Edge {
        from: Point::new(from.0, from.1),
        to: Point::new(to.0, to.1),
    }
}

// Two overlapping squares
fn pair() -> (Region, Region) {
    (region(&[(0, 0, 10, 10)]), region(&[(5, 5, 15, 15)]))
}

#[test]
fn union_is_banded_and_symmetric() {
    let (a, b) = pair();
    let expected = [rect(0, 0, 10, 5), rect(0, 5, 15, 10), rect(5, 10, 15, 15)];
    assert_eq!(a.union(&b).rects(), expected);
    assert_eq!(b.union(&a).rects(), expected);
    assert_eq!(&a | &b, a.union(&b));
    assert_eq!(a.union(&b).area(), 175);
    assert_eq!(a.union(&b).bbox(), Some(rect(0, 0, 15, 15)));
}

#[test]
fn intersection_and_xor_are_symmetric() {
    let (a, b) = pair();
    assert_eq!(a.intersection(&b).rects(), [rect(5, 5, 10, 10)]);
    assert_eq!(b.intersection(&a).rects(), [rect(5, 5, 10, 10)]);
    assert_eq!(&a & &b, a.intersection(&b));

    let expected = [
        rect(0, 0, 10, 5),
        rect(0, 5, 5, 10),
        rect(10, 5, 15, 10),
        rect(5, 10, 15, 15),
    ];
    assert_eq!(a.xor(&b).rects(), expected);
    assert_eq!(b.xor(&a).rects(), expected);
    assert_eq!(&a ^ &b, a.xor(&b));
}

#[test]
fn difference_both_ways() {
    let (a, b) = pair();
    assert_eq!(a.difference(&b).rects(), [rect(0, 0, 10, 5), rect(0, 5, 5, 10)]);
    assert_eq!(b.difference(&a).rects(), [rect(10, 5, 15, 10), rect(5, 10, 15, 15)]);
    assert_eq!(&a - &b, a.difference(&b));
    assert!(a.difference(&a).is_empty());
    assert_eq!(a.difference(&Region::new()), a);
}

#[test]
fn canonical_form_ignores_how_input_is_split() {
    let by_rows = region(&[(0, 0, 10, 5), (0, 5, 5, 10)]);
    let by_columns = region(&[(0, 0, 5, 10), (5, 0, 10, 5)]);
    let overlapping = region(&[(0, 0, 4, 10), (2, 0, 10, 5), (0, 0, 5, 3), (3, 2, 5, 10)]);
    assert_eq!(by_rows, by_columns);
    assert_eq!(by_rows, overlapping);
    assert_eq!(by_rows.rects(), [rect(0, 0, 10, 5), rect(0, 5, 5, 10)]);

    // abutting pieces merge into one rectangle
    assert_eq!(
        region(&[(0, 0, 5, 5), (5, 0, 10, 5), (0, 5, 10, 8)]).rects(),
        [rect(0, 0, 10, 8)]
    );
}

#[test]
fn polygons_become_the_same_region() {
    let counter_clockwise = polygon(&[(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10)]);
    let clockwise = polygon(&[(0, 0), (0, 10), (5, 10), (5, 5), (10, 5), (10, 0)]);
    let expected = region(&[(0, 0, 10, 5), (0, 5, 5, 10)]);
    assert_eq!(
        Region::from_polygons(std::slice::from_ref(&counter_clockwise)),
        expected
    );
    assert_eq!(Region::from_polygons(std::slice::from_ref(&clockwise)), expected);

    // overlapping polygons of opposite orientation are unioned, not cancelled
    let square = Rect::new(0, 0, 10, 10).to_polygon();
    assert_eq!(Region::from_polygons(&[square, clockwise]), region(&[(0, 0, 10, 10)]));

    // the merged outline comes back as one counter-clockwise polygon
    assert_eq!(expected.polygons(), vec![counter_clockwise]);
    assert_eq!(Region::from_polygons(&expected.polygons()), expected);
}

#[test]
fn sloped_edges_become_a_grid_staircase() {
    let triangle = polygon(&[(0, 0), (30, 0), (0, 20)]);
    let stairs = Region::from_polygons(&[triangle]);
    let expected = region(&[(0, 0, 25, 5), (0, 5, 20, 10), (0, 10, 10, 15), (0, 15, 5, 20)]);
    assert_eq!(stairs, expected);
    assert_eq!(stairs.area(), 300);
}

#[test]
fn grow_and_shrink() {
    let square = region(&[(0, 0, 10, 10)]);
    assert_eq!(square.sized(2, 3).rects(), [rect(-2, -3, 12, 13)]);
    assert_eq!(square.sized(-2, -1).rects(), [rect(2, 1, 8, 9)]);
    assert_eq!(square.sized(-5, 0), Region::new());

    let ell = region(&[(0, 0, 10, 5), (0, 5, 5, 10)]);
    assert_eq!(ell.sized(1, 1), region(&[(-1, -1, 11, 6), (-1, 6, 6, 11)]));
    assert_eq!(ell.sized(2, 0), region(&[(-2, 0, 12, 5), (-2, 5, 7, 10)]));
}

#[test]
fn shrink_removes_thin_neck() {
    // two 20 x 20 pads joined by a bar 4 high
    let dumbbell = region(&[(0, 0, 20, 20), (20, 8, 40, 12), (40, 0, 60, 20)]);
    let shrunk = dumbbell.sized(-2, -2);
    assert_eq!(shrunk, region(&[(2, 2, 18, 18), (42, 2, 58, 18)]));
    assert_eq!(shrunk.pieces().len(), 2);

    // a neck just wider than twice the amount survives as a thin bar
    let wider = region(&[(0, 0, 20, 20), (20, 8, 40, 13), (40, 0, 60, 20)]);
    assert_eq!(wider.sized(-2, -2).pieces().len(), 1);
}

#[test]
fn edges_are_merged_with_region_on_left() {
    let square = region(&[(0, 0, 10, 10)]);
    assert_eq!(
        square.edges(),
        vec![
            edge((0, 0), (10, 0)),
            edge((0, 10), (0, 0)),
            edge((10, 0), (10, 10)),
            edge((10, 10), (0, 10)),
        ]
    );

    let ell = region(&[(0, 0, 10, 5), (0, 5, 5, 10)]);
    let edges = ell.edges();
    assert_eq!(edges.len(), 6);
    assert!(edges.contains(&edge((0, 10), (0, 0))));
    assert!(edges.contains(&edge((10, 5), (5, 5))));
    assert!(edges.contains(&edge((5, 5), (5, 10))));
    assert_eq!(edges.iter().map(|e| e.length()).sum::<i64>(), 40);
    assert_eq!(edges.iter().filter(|e| e.is_vertical()).count(), 3);
}

#[test]
fn hole_gives_rectangles() {
    let ring = region(&[(0, 0, 30, 30)]).difference(&region(&[(10, 10, 20, 20)]));
    assert_eq!(ring.edges().len(), 8);
    assert_eq!(ring.pieces().len(), 1);
    let polygons = ring.polygons();
    assert_eq!(polygons.len(), ring.rects().len());
    assert_eq!(Region::from_polygons(&polygons), ring);
}

#[test]
fn pieces_connect_along_edges_only() {
    let corner = region(&[(0, 0, 10, 10), (10, 10, 20, 20)]);
    assert_eq!(
        corner.pieces(),
        vec![region(&[(0, 0, 10, 10)]), region(&[(10, 10, 20, 20)])]
    );
    assert_eq!(corner.polygons().len(), 2);

    let side = region(&[(0, 0, 10, 10), (10, 5, 20, 20)]);
    assert_eq!(side.pieces(), vec![side.clone()]);
}

#[test]
fn containment_and_interaction() {
    let ell = region(&[(0, 0, 10, 5), (0, 5, 5, 10)]);
    assert!(ell.contains_rect(&rect(0, 0, 5, 10)));
    assert!(ell.contains_rect(&rect(1, 1, 9, 4)));
    assert!(!ell.contains_rect(&rect(0, 0, 6, 6)));
    assert!(!ell.contains_rect(&rect(0, -1, 2, 2)));

    let touching = region(&[(10, 0, 12, 2)]);
    let apart = region(&[(11, 0, 12, 2)]);
    let corner = region(&[(5, 10, 6, 11)]);
    assert!(ell.interacts(&touching) && touching.interacts(&ell));
    assert!(ell.interacts(&corner));
    assert!(!ell.interacts(&apart) && !apart.interacts(&ell));
    assert!(!ell.overlaps(&touching));
    assert!(ell.overlaps(&region(&[(4, 4, 6, 6)])));

    assert_eq!(ell.translated(3, -2), region(&[(3, -2, 13, 3), (3, 3, 8, 8)]));
}

use std::collections::HashMap;
use std::ops::{BitAnd, BitOr, BitXor, Sub};

use crate::{Coord, Point, Polygon, Rect, GRID};

/// One straight piece of a region outline, with the region on its left.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Edge {
    pub from: Point,
    pub to: Point,
}

impl Edge {
    pub fn length(&self) -> Coord {
        (self.to.x - self.from.x).abs() + (self.to.y - self.from.y).abs()
    }

    pub fn is_vertical(&self) -> bool {
        self.from.x == self.to.x
    }

    pub fn is_horizontal(&self) -> bool {
        self.from.y == self.to.y
    }
}

/// A Manhattan area.
///
/// The area is stored as horizontal bands: each band is a maximal run of rows
/// with the same x spans, its rectangles sorted left to right and never touching,
/// and the bands sorted bottom to top. This form is unique, so two regions
/// covering the same area compare equal.
#[derive(Clone, Debug, Default, PartialEq, Eq, Hash)]
pub struct Region {
    rects: Vec<Rect>,
}

impl Region {
    pub fn new() -> Self {
        Region::default()
    }

    pub fn from_rect(rect: Rect) -> Self {
        let rects = if rect.is_empty() { Vec::new() } else { vec![rect] };
        Region { rects }
    }

    pub fn from_rects(rects: &[Rect]) -> Self {
        let mut sides = Vec::with_capacity(2 * rects.len());
        for rect in rects {
            push_rect_sides(&mut sides, rect);
        }
        Region { rects: sweep(sides) }
    }

    /// Union of the polygons. Edges that are neither horizontal nor vertical
    /// are replaced by their staircase on the manufacturing grid.
    pub fn from_polygons(polygons: &[Polygon]) -> Self {
        let mut sides = Vec::new();
        for polygon in polygons {
            if let Some(rect) = as_rect(&polygon.points) {
                push_rect_sides(&mut sides, &rect);
                continue;
            }

            // Each polygon is resolved on its own (nonzero winding) so that
            // opposite orientations of overlapping polygons cannot cancel.
            let outline = if polygon.is_manhattan() {
                polygon.points.clone()
            } else {
                staircase(&polygon.points)
            };
            for rect in sweep(polygon_sides(&outline)) {
                push_rect_sides(&mut sides, &rect);
            }
        }
        Region { rects: sweep(sides) }
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i128 {
        self.rects.iter().map(|r| r.area()).sum()
    }

    pub fn bbox(&self) -> Option<Rect> {
        let first = self.rects.first()?;
        let last = self.rects.last()?;
        let x0 = self.rects.iter().map(|r| r.x0).min()?;
        let x1 = self.rects.iter().map(|r| r.x1).max()?;
        Some(Rect {
            x0,
            y0: first.y0,
            x1,
            y1: last.y1,
        })
    }

    pub fn union(&self, other: &Region) -> Region {
        if self.is_empty() {
            return other.clone();
        }
        if other.is_empty() {
            return self.clone();
        }
        self.combine(other, |a, b| a || b)
    }

    pub fn intersection(&self, other: &Region) -> Region {
        if self.is_empty() || other.is_empty() {
            return Region::new();
        }
        self.combine(other, |a, b| a && b)
    }

    pub fn difference(&self, other: &Region) -> Region {
        if self.is_empty() || other.is_empty() {
            return self.clone();
        }
        self.combine(other, |a, b| a && !b)
    }

    pub fn xor(&self, other: &Region) -> Region {
        self.combine(other, |a, b| a != b)
    }

    /// Grows by dx at the left and right and dy at the bottom and top, with square
    /// corners. Negative values shrink, and a shrink removes every part narrower
    /// than twice the amount.
    pub fn sized(&self, dx: Coord, dy: Coord) -> Region {
        if self.is_empty() {
            return Region::new();
        }
        if dx >= 0 && dy >= 0 {
            self.grown(dx, dy)
        } else if dx <= 0 && dy <= 0 {
            self.shrunk(-dx, -dy)
        } else {
            self.sized(dx, 0).sized(0, dy)
        }
    }

    pub fn translated(&self, dx: Coord, dy: Coord) -> Region {
        Region {
            rects: self.rects.iter().map(|r| r.translated(dx, dy)).collect(),
        }
    }

    /// Outline edges, merged where collinear, sorted by start point.
    pub fn edges(&self) -> Vec<Edge> {
        let bands = self.bands();
        let mut edges = Vec::new();
        let mut spans = Vec::new();

        // horizontal edges
        for (index, band) in bands.iter().enumerate() {
            let (y0, y1) = (band[0].y0, band[0].y1);
            let below: &[Rect] = match index.checked_sub(1) {
                Some(previous) if bands[previous][0].y1 == y0 => bands[previous],
                _ => &[],
            };
            let above: &[Rect] = match bands.get(index + 1) {
                Some(next) if next[0].y0 == y1 => next,
                _ => &[],
            };

            spans.clear();
            combine_spans(band, below, |a, b| a && !b, &mut spans);
            for &(x0, x1) in &spans {
                edges.push(Edge {
                    from: Point::new(x0, y0),
                    to: Point::new(x1, y0),
                });
            }

            spans.clear();
            combine_spans(band, above, |a, b| a && !b, &mut spans);
            for &(x0, x1) in &spans {
                edges.push(Edge {
                    from: Point::new(x1, y1),
                    to: Point::new(x0, y1),
                });
            }
        }

        // vertical edges
        let mut lefts: Vec<(Coord, Coord, Coord)> = self.rects.iter().map(|r| (r.x0, r.y0, r.y1)).collect();
        let mut rights: Vec<(Coord, Coord, Coord)> = self.rects.iter().map(|r| (r.x1, r.y0, r.y1)).collect();
        for (sides, downward) in [(&mut lefts, true), (&mut rights, false)] {
            sides.sort_unstable();
            let mut merged: Vec<(Coord, Coord, Coord)> = Vec::new();
            for &(x, y0, y1) in sides.iter() {
                match merged.last_mut() {
                    Some(last) if last.0 == x && last.2 == y0 => last.2 = y1,
                    _ => merged.push((x, y0, y1)),
                }
            }
            for (x, y0, y1) in merged {
                let (from, to) = if downward { (y1, y0) } else { (y0, y1) };
                edges.push(Edge {
                    from: Point::new(x, from),
                    to: Point::new(x, to),
                });
            }
        }

        edges.sort_unstable();
        edges
    }

    /// Outlines of the connected pieces, counter-clockwise. A piece with holes,
    /// or whose outline touches itself at a corner, is given as its rectangles.
    pub fn polygons(&self) -> Vec<Polygon> {
        let mut polygons = Vec::new();
        for piece in self.pieces() {
            if piece.rects.len() == 1 {
                polygons.push(piece.rects[0].to_polygon());
                continue;
            }
            match single_loop(&piece.edges()) {
                Some(points) => polygons.push(Polygon::new(points)),
                None => polygons.extend(piece.rects.iter().map(|r| r.to_polygon())),
            }
        }
        polygons
    }

    /// Connected pieces, bottom-most first. Pieces that only meet at a corner
    /// are separate.
    pub fn pieces(&self) -> Vec<Region> {
        let bands = self.bands();
        let mut parent: Vec<usize> = (0..self.rects.len()).collect();

        let mut start = 0;
        for pair in bands.windows(2) {
            let (lower, upper) = (pair[0], pair[1]);
            let upper_start = start + lower.len();
            if lower[0].y1 == upper[0].y0 {
                let (mut i, mut j) = (0, 0);
                while i < lower.len() && j < upper.len() {
                    let (a, b) = (&lower[i], &upper[j]);
                    if a.x0 < b.x1 && b.x0 < a.x1 {
                        join(&mut parent, start + i, upper_start + j);
                    }
                    if a.x1 <= b.x1 {
                        i += 1;
                    } else {
                        j += 1;
                    }
                }
            }
            start = upper_start;
        }

        let mut groups: Vec<Vec<Rect>> = Vec::new();
        let mut group_of_root: HashMap<usize, usize> = HashMap::new();
        for index in 0..self.rects.len() {
            let root = find(&mut parent, index);
            let group = *group_of_root.entry(root).or_insert_with(|| {
                groups.push(Vec::new());
                groups.len() - 1
            });
            groups[group].push(self.rects[index]);
        }
        groups.iter().map(|rects| Region::from_rects(rects)).collect()
    }

    pub fn contains_rect(&self, rect: &Rect) -> bool {
        if rect.is_empty() {
            return true;
        }
        let first = self.rects.partition_point(|r| r.y1 <= rect.y0);
        let mut covered_to = rect.y0;
        for band in self.rects[first..].chunk_by(|a, b| a.y0 == b.y0) {
            if band[0].y0 > covered_to {
                return false;
            }
            if !band.iter().any(|r| r.x0 <= rect.x0 && rect.x1 <= r.x1) {
                return false;
            }
            covered_to = band[0].y1;
            if covered_to >= rect.y1 {
                return true;
            }
        }
        false
    }

    /// True when the regions overlap or touch, at an edge or a corner.
    pub fn interacts(&self, other: &Region) -> bool {
        self.any_pair(other, |a, b| {
            a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
        })
    }

    /// True when the regions share some area.
    pub fn overlaps(&self, other: &Region) -> bool {
        self.any_pair(other, |a, b| a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1)
    }

    fn any_pair(&self, other: &Region, test: impl Fn(&Rect, &Rect) -> bool) -> bool {
        match (self.bbox(), other.bbox()) {
            (Some(a), Some(b)) if test(&a, &b) => {}
            _ => return false,
        }
        for a in &self.rects {
            let first = other.rects.partition_point(|b| b.y1 < a.y0);
            for b in &other.rects[first..] {
                if b.y0 > a.y1 {
                    break;
                }
                if test(a, b) {
                    return true;
                }
            }
        }
        false
    }

    fn bands(&self) -> Vec<&[Rect]> {
        self.rects.chunk_by(|a, b| a.y0 == b.y0).collect()
    }

    fn combine(&self, other: &Region, keep: impl Fn(bool, bool) -> bool + Copy) -> Region {
        let (bands_a, bands_b) = (self.bands(), other.bands());
        let mut levels: Vec<Coord> = bands_a
            .iter()
            .chain(bands_b.iter())
            .flat_map(|band| [band[0].y0, band[0].y1])
            .collect();
        levels.sort_unstable();
        levels.dedup();

        let mut builder = Builder::default();
        let mut spans = Vec::new();
        let (mut index_a, mut index_b) = (0, 0);
        for pair in levels.windows(2) {
            let (y0, y1) = (pair[0], pair[1]);
            let slice_a = band_at(&bands_a, &mut index_a, y0);
            let slice_b = band_at(&bands_b, &mut index_b, y0);
            spans.clear();
            combine_spans(slice_a, slice_b, keep, &mut spans);
            builder.push(y0, y1, &spans);
        }
        Region { rects: builder.rects }
    }

    fn grown(&self, dx: Coord, dy: Coord) -> Region {
        let rects: Vec<Rect> = self.rects.iter().map(|r| r.sized(dx, dy)).collect();
        Region::from_rects(&rects)
    }

    fn shrunk(&self, dx: Coord, dy: Coord) -> Region {
        let Some(bbox) = self.bbox() else {
            return Region::new();
        };
        let outside = Region::from_rect(bbox.sized(dx + 1, dy + 1)).difference(self);
        self.difference(&outside.grown(dx, dy))
    }
}

impl From<Rect> for Region {
    fn from(rect: Rect) -> Self {
        Region::from_rect(rect)
    }
}

impl BitOr for &Region {
    type Output = Region;
    fn bitor(self, other: &Region) -> Region {
        self.union(other)
    }
}

impl BitAnd for &Region {
    type Output = Region;
    fn bitand(self, other: &Region) -> Region {
        self.intersection(other)
    }
}

impl Sub for &Region {
    type Output = Region;
    fn sub(self, other: &Region) -> Region {
        self.difference(other)
    }
}

impl BitXor for &Region {
    type Output = Region;
    fn bitxor(self, other: &Region) -> Region {
        self.xor(other)
    }
}

// Band assembly

#[derive(Default)]
struct Builder {
    rects: Vec<Rect>,
    band_start: usize,
}

impl Builder {
    fn push(&mut self, y0: Coord, y1: Coord, spans: &[(Coord, Coord)]) {
        if spans.is_empty() || y0 >= y1 {
            return;
        }
        let last = &mut self.rects[self.band_start..];
        let same = !last.is_empty()
            && last[0].y1 == y0
            && last.len() == spans.len()
            && last.iter().zip(spans).all(|(r, &(x0, x1))| r.x0 == x0 && r.x1 == x1);
        if same {
            for rect in last {
                rect.y1 = y1;
            }
            return;
        }
        self.band_start = self.rects.len();
        self.rects.extend(spans.iter().map(|&(x0, x1)| Rect { x0, y0, x1, y1 }));
    }
}

/// Appends a span, merging it into the last one when they touch. Spans must
/// arrive sorted by their left end.
fn push_span(spans: &mut Vec<(Coord, Coord)>, x0: Coord, x1: Coord) {
    match spans.last_mut() {
        Some(last) if last.1 >= x0 => last.1 = last.1.max(x1),
        _ => spans.push((x0, x1)),
    }
}

fn band_at<'a>(bands: &[&'a [Rect]], index: &mut usize, y: Coord) -> &'a [Rect] {
    while *index < bands.len() && bands[*index][0].y1 <= y {
        *index += 1;
    }
    match bands.get(*index) {
        Some(band) if band[0].y0 <= y => band,
        _ => &[],
    }
}

fn combine_spans(a: &[Rect], b: &[Rect], keep: impl Fn(bool, bool) -> bool, spans: &mut Vec<(Coord, Coord)>) {
    let mut xs: Vec<Coord> = a.iter().chain(b).flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();

    let (mut i, mut j) = (0, 0);
    for pair in xs.windows(2) {
        let (x0, x1) = (pair[0], pair[1]);
        while i < a.len() && a[i].x1 <= x0 {
            i += 1;
        }
        while j < b.len() && b[j].x1 <= x0 {
            j += 1;
        }
        let in_a = i < a.len() && a[i].x0 <= x0;
        let in_b = j < b.len() && b[j].x0 <= x0;
        if keep(in_a, in_b) {
            push_span(spans, x0, x1);
        }
    }
}

// Scanline over vertical sides

#[derive(Clone, Copy)]
struct Side {
    x: Coord,
    y0: Coord,
    y1: Coord,
    weight: i32,
}

fn push_rect_sides(sides: &mut Vec<Side>, rect: &Rect) {
    if rect.is_empty() {
        return;
    }
    sides.push(Side {
        x: rect.x0,
        y0: rect.y0,
        y1: rect.y1,
        weight: 1,
    });
    sides.push(Side {
        x: rect.x1,
        y0: rect.y0,
        y1: rect.y1,
        weight: -1,
    });
}

/// Vertical sides of a Manhattan outline. Downward sides of a counter-clockwise
/// outline enter the area, so they count +1.
fn polygon_sides(points: &[Point]) -> Vec<Side> {
    let mut sides = Vec::new();
    for (index, &a) in points.iter().enumerate() {
        let b = points[(index + 1) % points.len()];
        if a.x == b.x && a.y != b.y {
            let weight = if b.y < a.y { 1 } else { -1 };
            sides.push(Side {
                x: a.x,
                y0: a.y.min(b.y),
                y1: a.y.max(b.y),
                weight,
            });
        }
    }
    sides
}

/// Banded rectangles of the area where the winding number is not zero.
fn sweep(mut sides: Vec<Side>) -> Vec<Rect> {
    sides.retain(|s| s.y0 < s.y1);
    sides.sort_unstable_by_key(|s| s.y0);
    let mut levels: Vec<Coord> = sides.iter().flat_map(|s| [s.y0, s.y1]).collect();
    levels.sort_unstable();
    levels.dedup();

    let mut builder = Builder::default();
    let mut active: Vec<Side> = Vec::new();
    let mut spans = Vec::new();
    let mut next = 0;
    for pair in levels.windows(2) {
        let (y0, y1) = (pair[0], pair[1]);
        active.retain(|s| s.y1 > y0);
        while next < sides.len() && sides[next].y0 == y0 {
            active.push(sides[next]);
            next += 1;
        }
        active.sort_by_key(|s| s.x);

        spans.clear();
        let mut winding = 0;
        let mut start = 0;
        for side in &active {
            let before = winding;
            winding += side.weight;
            if before == 0 && winding != 0 {
                start = side.x;
            } else if before != 0 && winding == 0 && side.x > start {
                push_span(&mut spans, start, side.x);
            }
        }
        builder.push(y0, y1, &spans);
    }
    builder.rects
}

/// The rectangle a four-corner outline describes, if it is one.
fn as_rect(points: &[Point]) -> Option<Rect> {
    let points = match points {
        [first, rest @ ..] if rest.len() == 4 && rest[3] == *first => &points[..4],
        _ => points,
    };
    let [a, b, c, d] = points else {
        return None;
    };
    let turns_x_first = a.x == b.x && b.y == c.y && c.x == d.x && d.y == a.y;
    let turns_y_first = a.y == b.y && b.x == c.x && c.y == d.y && d.x == a.x;
    (turns_x_first || turns_y_first).then(|| Rect::new(a.x, a.y, c.x, c.y))
}

/// Replaces sloped edges by grid steps. Each grid row takes the edge's x at the
/// middle of the row, rounded to the grid, which keeps the grid cells whose
/// centres lie inside.
fn staircase(points: &[Point]) -> Vec<Point> {
    let mut out = Vec::with_capacity(points.len());
    for (index, &a) in points.iter().enumerate() {
        out.push(a);
        let b = points[(index + 1) % points.len()];
        if a.x == b.x || a.y == b.y {
            continue;
        }

        let step = if b.y > a.y { GRID } else { -GRID };
        let slope = (b.x - a.x) as f64 / (b.y - a.y) as f64;
        let mut y = a.y;
        while y != b.y {
            let grid_line = if step > 0 {
                (y.div_euclid(GRID) + 1) * GRID
            } else {
                (y + GRID - 1).div_euclid(GRID) * GRID - GRID
            };
            let y_next = if step > 0 {
                grid_line.min(b.y)
            } else {
                grid_line.max(b.y)
            };
            let middle = (y + y_next) as f64 / 2.0;
            let x = a.x as f64 + slope * (middle - a.y as f64);
            let x = (x / GRID as f64).round() as Coord * GRID;
            out.push(Point::new(x, y));
            out.push(Point::new(x, y_next));
            y = y_next;
        }
    }
    out
}

/// Follows the edges as one closed loop; None when they form several loops or
/// a corner is shared.
fn single_loop(edges: &[Edge]) -> Option<Vec<Point>> {
    let mut next_of: HashMap<Point, usize> = HashMap::with_capacity(edges.len());
    for (index, edge) in edges.iter().enumerate() {
        if next_of.insert(edge.from, index).is_some() {
            return None;
        }
    }
    let mut points = Vec::with_capacity(edges.len());
    let mut index = 0;
    loop {
        points.push(edges[index].from);
        index = *next_of.get(&edges[index].to)?;
        if index == 0 {
            break;
        }
        if points.len() > edges.len() {
            return None;
        }
    }
    (points.len() == edges.len()).then_some(points)
}

// Union-find

fn find(parent: &mut [usize], mut index: usize) -> usize {
    while parent[index] != index {
        parent[index] = parent[parent[index]];
        index = parent[index];
    }
    index
}

fn join(parent: &mut [usize], a: usize, b: usize) {
    let (root_a, root_b) = (find(parent, a), find(parent, b));
    if root_a != root_b {
        parent[root_a.max(root_b)] = root_a.min(root_b);
    }
}

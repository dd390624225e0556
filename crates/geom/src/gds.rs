use std::collections::{BTreeMap, HashMap};
use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};
use std::rc::Rc;

use gds21::{GdsBoundary, GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsTextElem};

use crate::{Cell, Coord, Error, Label, Layer, Point, Polygon, Rect, Region, Result};

/// A GDS library read back: every structure as a flat cell, in file order.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
    /// Shapes and texts on layer/datatype pairs missing from the layer table.
    pub skipped: BTreeMap<(i16, i16), usize>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

// Record types and limits of the stream format
const BGNLIB: u8 = 0x01;
const BGNSTR: u8 = 0x05;
const MAX_POINTS: usize = 8190;
const MAX_DEPTH: usize = 256;
const MAX_ARRAY: i64 = 1_000_000;

pub fn write(path: &Path, library: &str, cells: &[Cell]) -> Result<()> {
    let mut gds = GdsLibrary::new(library);
    for cell in cells {
        gds.structs.push(encode_cell(cell)?);
    }

    let mut bytes = Vec::new();
    gds.write(&mut bytes)
        .map_err(|error| Error::Geometry(format!("{}: cannot write GDS: {}", path.display(), describe(&error))))?;

    // gds21 stamps the current time; fixed dates keep reruns byte-identical
    stamp_dates(&mut bytes);

    crate::write_file(path, bytes)
}

pub fn read(path: &Path) -> Result<Library> {
    let mut bytes = std::fs::read(path).map_err(|source| Error::Io {
        path: path.into(),
        source,
    })?;

    // gds21 panics on impossible dates (some writers leave them all zero) and we
    // drop the dates anyway, so overwrite them before parsing.
    stamp_dates(&mut bytes);

    let parsed = panic::catch_unwind(AssertUnwindSafe(move || GdsLibrary::from_bytes(bytes)));
    let gds = match parsed {
        Ok(Ok(gds)) => gds,
        Ok(Err(error)) => return Err(gds_error(path, describe(&error))),
        Err(payload) => {
            let text = payload
                .downcast_ref::<&str>()
                .map(|s| s.to_string())
                .or_else(|| payload.downcast_ref::<String>().cloned())
                .unwrap_or_default();
            return Err(gds_error(path, format!("gds21 panicked: {text}")));
        }
    };
    decode_library(&gds).map_err(|message| gds_error(path, message))
}

fn gds_error(path: &Path, message: String) -> Error {
    Error::Gds {
        path: PathBuf::from(path),
        message,
    }
}

fn describe(error: &GdsError) -> String {
    match error {
        GdsError::Parse {
            msg,
            recordnum,
            bytepos,
            ..
        } => {
            format!("{msg} (record {recordnum}, byte {bytepos})")
        }
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => {
                format!("file ends inside a record ({io})")
            }
            _ => inner.to_string(),
        },
        GdsError::RecordLen(length) => format!("bad record length {length}"),
        GdsError::InvalidRecordType(kind) => format!("unknown record type {kind}"),
        GdsError::InvalidDataType(kind) => format!("unknown data type {kind}"),
        GdsError::Str(text) => text.clone(),
        other => format!("{other:?}"),
    }
}

/// Sets every library and structure date to 2000-01-01 00:00:00.
fn stamp_dates(bytes: &mut [u8]) {
    const STAMP: [i16; 12] = [2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0];
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 {
            break;
        }
        let kind = bytes[at + 2];
        if (kind == BGNLIB || kind == BGNSTR) && length == 28 && at + length <= bytes.len() {
            for (index, value) in STAMP.iter().enumerate() {
                let start = at + 4 + 2 * index;
                bytes[start..start + 2].copy_from_slice(&value.to_be_bytes());
            }
        }
        at += length;
    }
}

// Writing

fn encode_cell(cell: &Cell) -> Result<GdsStruct> {
    if cell.name.is_empty() {
        return Err(Error::Geometry("a cell without a name cannot be written to GDS".into()));
    }
    let mut gds = GdsStruct::new(cell.name.as_str());

    for (layer, polygons) in &cell.shapes {
        check_layer(layer)?;
        for polygon in polygons {
            if polygon.points.len() < 3 {
                return Err(Error::Geometry(format!(
                    "{}: polygon on {} has only {} points",
                    cell.name,
                    layer,
                    polygon.points.len()
                )));
            }
            if polygon.points.len() <= MAX_POINTS {
                gds.elems.push(boundary(&cell.name, layer, &polygon.points)?);
            } else {
                // Too many vertices for one XY record; the rectangles cover the same area.
                for rect in Region::from_polygons(std::slice::from_ref(polygon)).rects() {
                    gds.elems.push(boundary(&cell.name, layer, &rect.to_polygon().points)?);
                }
            }
        }
    }

    for label in &cell.labels {
        check_layer(&label.layer)?;
        if label.text.is_empty() {
            return Err(Error::Geometry(format!(
                "{}: empty label on {}",
                cell.name, label.layer
            )));
        }
        let text = GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds_layer,
            texttype: label.layer.gds_datatype,
            xy: gds_point(&cell.name, label.at)?,
            ..Default::default()
        };
        gds.elems.push(text.into());
    }
    Ok(gds)
}

fn check_layer(layer: &Layer) -> Result<()> {
    if Layer::all().any(|known| known == *layer) {
        Ok(())
    } else {
        Err(Error::UnknownLayer(layer.to_string()))
    }
}

fn boundary(cell: &str, layer: &Layer, points: &[Point]) -> Result<GdsElement> {
    let mut xy = points.iter().map(|&p| gds_point(cell, p)).collect::<Result<Vec<_>>>()?;
    xy.push(xy[0].clone());
    let shape = GdsBoundary {
        layer: layer.gds_layer,
        datatype: layer.gds_datatype,
        xy,
        ..Default::default()
    };
    Ok(shape.into())
}

fn gds_point(cell: &str, point: Point) -> Result<GdsPoint> {
    match (i32::try_from(point.x), i32::try_from(point.y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => Err(Error::Geometry(format!(
            "{cell}: point ({}, {}) is outside the GDS coordinate range",
            point.x, point.y
        ))),
    }
}

// Reading

#[derive(Clone, Default)]
struct Flat {
    shapes: BTreeMap<Layer, Vec<Polygon>>,
    labels: Vec<Label>,
}

struct Placement {
    child: String,
    transforms: Vec<Transform>,
}

struct Decoder {
    scale: f64,
    exact: Option<Coord>,
    skipped: BTreeMap<(i16, i16), usize>,
}

fn decode_library(gds: &GdsLibrary) -> std::result::Result<Library, String> {
    let scale = gds.units.db_unit() / 1e-9;
    if !(scale.is_finite() && scale > 0.0) {
        return Err(format!("bad database unit {} m", gds.units.db_unit()));
    }
    let rounded = scale.round();
    let exact = ((scale - rounded).abs() < 1e-6 && rounded >= 1.0).then_some(rounded as Coord);
    let mut decoder = Decoder {
        scale,
        exact,
        skipped: BTreeMap::new(),
    };

    let mut own = Vec::with_capacity(gds.structs.len());
    let mut placements = Vec::with_capacity(gds.structs.len());
    let mut index_of: HashMap<&str, usize> = HashMap::new();
    for (index, structure) in gds.structs.iter().enumerate() {
        if index_of.insert(structure.name.as_str(), index).is_some() {
            return Err(format!("cell {} is defined twice", structure.name));
        }
        let (flat, refs) = decoder.decode_struct(structure)?;
        own.push(flat);
        placements.push(refs);
    }

    let mut flattener = Flattener {
        names: gds.structs.iter().map(|s| s.name.as_str()).collect(),
        index_of,
        own,
        placements,
        done: vec![None; gds.structs.len()],
        visiting: vec![false; gds.structs.len()],
    };
    for index in 0..gds.structs.len() {
        flattener.flatten(index, 0)?;
    }

    // parents copied what they needed, so each flat cell has one owner left
    let cells = gds
        .structs
        .iter()
        .zip(flattener.done)
        .map(|(structure, flat)| {
            let flat = flat.map(|rc| Rc::try_unwrap(rc).unwrap_or_else(|rc| (*rc).clone()));
            let Flat { shapes, labels } = flat.unwrap_or_default();
            Cell {
                name: structure.name.clone(),
                shapes,
                labels,
            }
        })
        .collect();
    Ok(Library {
        name: gds.name.clone(),
        cells,
        skipped: decoder.skipped,
    })
}

impl Decoder {
    fn coord(&self, value: i32) -> Coord {
        match self.exact {
            Some(factor) => value as Coord * factor,
            None => (value as f64 * self.scale).round() as Coord,
        }
    }

    fn point(&self, point: &GdsPoint) -> Point {
        Point::new(self.coord(point.x), self.coord(point.y))
    }

    fn layer(&mut self, layer: i16, datatype: i16) -> Option<Layer> {
        let found = Layer::from_gds(layer, datatype);
        if found.is_none() {
            *self.skipped.entry((layer, datatype)).or_default() += 1;
        }
        found
    }

    fn decode_struct(&mut self, structure: &GdsStruct) -> std::result::Result<(Flat, Vec<Placement>), String> {
        let mut flat = Flat::default();
        let mut refs = Vec::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(shape) => {
                    if let Some(layer) = self.layer(shape.layer, shape.datatype) {
                        let mut points: Vec<Point> = shape.xy.iter().map(|p| self.point(p)).collect();
                        if points.len() > 1 && points.first() == points.last() {
                            points.pop();
                        }
                        if points.len() >= 3 {
                            flat.shapes.entry(layer).or_default().push(counter_clockwise(points));
                        }
                    }
                }
                GdsElement::GdsBox(shape) => {
                    if let Some(layer) = self.layer(shape.layer, shape.boxtype) {
                        let points: Vec<Point> = shape.xy.iter().map(|p| self.point(p)).collect();
                        let rect = Polygon::new(points).bbox();
                        if !rect.is_empty() {
                            flat.shapes.entry(layer).or_default().push(rect.to_polygon());
                        }
                    }
                }
                GdsElement::GdsPath(path) => {
                    if let Some(layer) = self.layer(path.layer, path.datatype) {
                        let points: Vec<Point> = path.xy.iter().map(|p| self.point(p)).collect();
                        let width = self.coord(path.width.unwrap_or(0)).abs();
                        let half = width / 2;
                        let (begin, end) = match path.path_type.unwrap_or(0) {
                            2 => (half, half),
                            4 => (
                                self.coord(path.begin_extn.unwrap_or(0)),
                                self.coord(path.end_extn.unwrap_or(0)),
                            ),
                            _ => (0, 0),
                        };
                        let round = path.path_type == Some(1);
                        let shapes = flat.shapes.entry(layer).or_default();
                        shapes.extend(path_polygons(&points, width, begin, end, round));
                    }
                }
                GdsElement::GdsTextElem(text) => {
                    if let Some(layer) = self.layer(text.layer, text.texttype) {
                        let at = self.point(&text.xy);
                        flat.labels.push(Label {
                            layer,
                            text: text.string.clone(),
                            at,
                        });
                    }
                }
                GdsElement::GdsStructRef(reference) => {
                    let base = transform(&structure.name, &reference.name, &reference.strans)?;
                    let origin = self.point(&reference.xy);
                    refs.push(Placement {
                        child: reference.name.clone(),
                        transforms: vec![base.moved(origin.x, origin.y)],
                    });
                }
                GdsElement::GdsArrayRef(array) => {
                    let count = array.cols as i64 * array.rows as i64;
                    if array.cols <= 0 || array.rows <= 0 || count > MAX_ARRAY {
                        return Err(format!(
                            "{}: array of {} has {} x {} elements",
                            structure.name, array.name, array.cols, array.rows
                        ));
                    }
                    let base = transform(&structure.name, &array.name, &array.strans)?;
                    let origin = self.point(&array.xy[0]);
                    let column_end = self.point(&array.xy[1]);
                    let row_end = self.point(&array.xy[2]);
                    let (cols, rows) = (array.cols as Coord, array.rows as Coord);
                    let mut transforms = Vec::with_capacity((cols * rows) as usize);
                    for row in 0..rows {
                        for col in 0..cols {
                            let x =
                                origin.x + (column_end.x - origin.x) * col / cols + (row_end.x - origin.x) * row / rows;
                            let y =
                                origin.y + (column_end.y - origin.y) * col / cols + (row_end.y - origin.y) * row / rows;
                            transforms.push(base.moved(x, y));
                        }
                    }
                    refs.push(Placement {
                        child: array.name.clone(),
                        transforms,
                    });
                }
                GdsElement::GdsNode(_) => {}
            }
        }
        Ok((flat, refs))
    }
}

struct Flattener<'a> {
    names: Vec<&'a str>,
    index_of: HashMap<&'a str, usize>,
    own: Vec<Flat>,
    placements: Vec<Vec<Placement>>,
    done: Vec<Option<Rc<Flat>>>,
    visiting: Vec<bool>,
}

impl Flattener<'_> {
    fn flatten(&mut self, index: usize, depth: usize) -> std::result::Result<Rc<Flat>, String> {
        if let Some(flat) = &self.done[index] {
            return Ok(flat.clone());
        }
        if self.visiting[index] {
            return Err(format!("cell {} references itself", self.names[index]));
        }
        if depth > MAX_DEPTH {
            return Err(format!(
                "hierarchy deeper than {MAX_DEPTH} levels at {}",
                self.names[index]
            ));
        }
        self.visiting[index] = true;

        let mut flat = std::mem::take(&mut self.own[index]);
        let placements = std::mem::take(&mut self.placements[index]);
        for placement in &placements {
            let Some(&child) = self.index_of.get(placement.child.as_str()) else {
                return Err(format!(
                    "cell {} references missing cell {}",
                    self.names[index], placement.child
                ));
            };
            let child_flat = self.flatten(child, depth + 1)?;
            for transform in &placement.transforms {
                for (layer, polygons) in &child_flat.shapes {
                    let target = flat.shapes.entry(*layer).or_default();
                    target.extend(polygons.iter().map(|p| transform.polygon(p)));
                }
                flat.labels.extend(child_flat.labels.iter().map(|label| Label {
                    layer: label.layer,
                    text: label.text.clone(),
                    at: transform.point(label.at),
                }));
            }
        }

        self.visiting[index] = false;
        let flat = Rc::new(flat);
        self.done[index] = Some(flat.clone());
        Ok(flat)
    }
}

/// Reflection about x, then rotation by quarter turns, then translation.
#[derive(Clone, Copy)]
struct Transform {
    reflected: bool,
    quarter_turns: u8,
    dx: Coord,
    dy: Coord,
}

impl Transform {
    fn moved(self, dx: Coord, dy: Coord) -> Transform {
        Transform { dx, dy, ..self }
    }

    fn point(&self, point: Point) -> Point {
        let (x, y) = (point.x, if self.reflected { -point.y } else { point.y });
        let (x, y) = match self.quarter_turns {
            1 => (-y, x),
            2 => (-x, -y),
            3 => (y, -x),
            _ => (x, y),
        };
        Point::new(x + self.dx, y + self.dy)
    }

    fn polygon(&self, polygon: &Polygon) -> Polygon {
        let mut points: Vec<Point> = polygon.points.iter().map(|&p| self.point(p)).collect();
        if self.reflected {
            points.reverse();
        }
        Polygon::new(points)
    }
}

fn transform(parent: &str, child: &str, strans: &Option<GdsStrans>) -> std::result::Result<Transform, String> {
    let Some(strans) = strans else {
        return Ok(Transform {
            reflected: false,
            quarter_turns: 0,
            dx: 0,
            dy: 0,
        });
    };
    let magnification = strans.mag.unwrap_or(1.0);
    if (magnification - 1.0).abs() > 1e-9 {
        return Err(format!(
            "{parent}: reference to {child} with magnification {magnification} is not supported"
        ));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let turns = angle / 90.0;
    if (turns - turns.round()).abs() > 1e-9 || !turns.is_finite() {
        return Err(format!(
            "{parent}: reference to {child} rotated by {angle} degrees is not supported"
        ));
    }
    Ok(Transform {
        reflected: strans.reflected,
        quarter_turns: (turns.round() as i64).rem_euclid(4) as u8,
        dx: 0,
        dy: 0,
    })
}

fn counter_clockwise(mut points: Vec<Point>) -> Polygon {
    let n = points.len();
    let twice_area: i128 = (0..n)
        .map(|i| {
            let (a, b) = (points[i], points[(i + 1) % n]);
            a.x as i128 * b.y as i128 - b.x as i128 * a.y as i128
        })
        .sum();
    if twice_area < 0 {
        points.reverse();
    }
    Polygon::new(points)
}

/// Outline of a GDS path as one polygon per segment. Inner joints extend each
/// segment up to the miter point, which for right angles is half the width.
fn path_polygons(points: &[Point], width: Coord, begin: Coord, end: Coord, round: bool) -> Vec<Polygon> {
    let mut points = points.to_vec();
    points.dedup();
    if width <= 0 || points.len() < 2 {
        return Vec::new();
    }
    let (low, high) = (width / 2, width - width / 2);
    let half = width as f64 / 2.0;
    let last = points.len() - 2;

    let direction = |i: usize| {
        let (a, b) = (points[i], points[i + 1]);
        let (dx, dy) = ((b.x - a.x) as f64, (b.y - a.y) as f64);
        let length = dx.hypot(dy);
        (dx / length, dy / length)
    };
    let joint = |i: usize| {
        // turn angle between the segments meeting at point i
        let (a, b) = (direction(i - 1), direction(i));
        let angle = (a.0 * b.0 + a.1 * b.1).clamp(-1.0, 1.0).acos();
        if angle <= std::f64::consts::FRAC_PI_2 + 1e-9 {
            (half * (angle / 2.0).tan()).round() as Coord
        } else {
            low
        }
    };

    let mut polygons = Vec::with_capacity(points.len() + 1);
    for i in 0..=last {
        let (a, b) = (points[i], points[i + 1]);
        let start = if i == 0 { begin } else { joint(i) };
        let stop = if i == last { end } else { joint(i + 1) };

        if a.y == b.y {
            let (x0, x1) = if a.x < b.x {
                (a.x - start, b.x + stop)
            } else {
                (b.x - stop, a.x + start)
            };
            polygons.push(Rect::new(x0, a.y - low, x1, a.y + high).to_polygon());
        } else if a.x == b.x {
            let (y0, y1) = if a.y < b.y {
                (a.y - start, b.y + stop)
            } else {
                (b.y - stop, a.y + start)
            };
            polygons.push(Rect::new(a.x - high, y0, a.x + low, y1).to_polygon());
        } else {
            let (dx, dy) = direction(i);
            let (nx, ny) = (-dy * half, dx * half);
            let corner = |p: Point, along: f64, side: f64| {
                Point::new(
                    (p.x as f64 + dx * along + nx * side).round() as Coord,
                    (p.y as f64 + dy * along + ny * side).round() as Coord,
                )
            };
            polygons.push(Polygon::new(vec![
                corner(a, -(start as f64), -1.0),
                corner(b, stop as f64, -1.0),
                corner(b, stop as f64, 1.0),
                corner(a, -(start as f64), 1.0),
            ]));
        }
    }

    if round {
        for centre in [points[0], points[points.len() - 1]] {
            polygons.push(disc(centre, half));
        }
    }
    polygons
}

fn disc(centre: Point, radius: f64) -> Polygon {
    const SIDES: usize = 32;
    let points = (0..SIDES)
        .map(|k| {
            let angle = std::f64::consts::TAU * k as f64 / SIDES as f64;
            Point::new(
                centre.x + (radius * angle.cos()).round() as Coord,
                centre.y + (radius * angle.sin()).round() as Coord,
            )
        })
        .collect();
    Polygon::new(points)
}

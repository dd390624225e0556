use std::collections::BTreeMap;

use crate::{Coord, Layer, Point, Polygon, Rect, Region};

/// A text on a label or pin layer, as the kit's cells carry them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A flat layout cell: polygons per layer and labels.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Polygon>>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add_rect(&mut self, layer: Layer, rect: Rect) {
        if !rect.is_empty() {
            self.shapes.entry(layer).or_default().push(rect.to_polygon());
        }
    }

    pub fn add_polygon(&mut self, layer: Layer, polygon: Polygon) {
        self.shapes.entry(layer).or_default().push(polygon);
    }

    pub fn add_region(&mut self, layer: Layer, region: &Region) {
        for polygon in region.polygons() {
            self.add_polygon(layer, polygon);
        }
    }

    pub fn add_label(&mut self, layer: Layer, text: &str, x: Coord, y: Coord) {
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            at: Point::new(x, y),
        });
    }

    /// All shapes of one layer merged into a region.
    pub fn region(&self, layer: Layer) -> Region {
        Region::from_polygons(self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[]))
    }

    pub fn layers(&self) -> impl Iterator<Item = &Layer> {
        self.shapes.keys()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .values()
            .flatten()
            .map(|p| p.bbox())
            .reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
    }
}

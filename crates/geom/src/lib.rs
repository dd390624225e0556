//! Layout geometry in integer nanometres on the kit's named layers.

pub mod cell;
pub mod error;
pub mod gds;
pub mod layer;
pub mod lef;
pub mod mag;
pub mod magic;
pub mod region;
pub mod shape;

pub use cell::{Cell, Label};
pub use error::{Error, Result};
pub use layer::{Layer, Purpose};
pub use region::Region;
pub use shape::{Point, Polygon, Rect};

/// Database unit: one nanometre.
pub type Coord = i64;

/// Manufacturing grid of the kit, in nanometres.
pub const GRID: Coord = 5;

/// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn nm(um: f64) -> Coord {
    (um * 1000.0).round() as Coord
}

/// Nanometres to micrometres.
pub fn um(nm: Coord) -> f64 {
    nm as f64 / 1000.0
}

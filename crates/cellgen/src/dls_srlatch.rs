//! dls_srlatch_1: two DLS NAND2 cross-coupled, Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).

use geom::{Cell, Coord, Point, Rect};

use crate::device::{Device, GateSizes, SizeError};
use crate::dls_nand2;
use crate::tech::Tech;
use crate::template::RowCell;

/// Sizes of the SET_B half (output Q) and of the RESET_B half (output Q_N).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LatchSizes {
    pub set: GateSizes,
    pub reset: GateSizes,
}

/// Identical halves resolve from a supply ramp at ss only by the simulator's rounding, so
/// the SET_B half's pull-downs are drawn 20 nm wider, which splits the latch with Q low
/// after a 1 s supply ramp with nominal devices. A faster ramp or mismatch can leave Q high, so
/// its state after power-up is not defined.
pub const DEFAULT_SIZES: LatchSizes = LatchSizes {
    set: GateSizes {
        pull_down: Device::new(440, Device::PULL_DOWN.length),
        ..dls_nand2::DEFAULT_SIZES
    },
    reset: dls_nand2::DEFAULT_SIZES,
};

fn centre(rect: Rect, grid: Coord) -> Point {
    let snap = |a: Coord, b: Coord| (a + b).div_euclid(2 * grid) * grid;
    Point::new(snap(rect.x0, rect.x1), snap(rect.y0, rect.y1))
}

/// Draws the SET_B half on the left and the RESET_B half on the right, each a DLS NAND2
/// with the other's output on B. Q runs on met1 along the track above B and Q_N along the
/// track below it, each from its Y landing column to the middle of the other half's B.
pub fn generate(tech: &Tech, name: &str, sizes: &LatchSizes) -> Result<Cell, SizeError> {
    let (set, set_ports) = dls_nand2::draw(tech, name, &sizes.set)?;
    let (reset, reset_ports) = dls_nand2::draw(tech, name, &sizes.reset)?;
    let dx = set.width;
    let mut row = RowCell::fitting(tech, name, set.width + reset.width);
    row.place(tech, set, 0, &[("A", "SET_B"), ("Y", "Q")]);
    row.place(tech, reset, dx, &[("A", "RESET_B"), ("Y", "Q_N")]);

    // cross-coupling
    let reset_b = centre(reset_ports.b_pin, tech.grid);
    row.met1_link(
        tech,
        Point::new(set_ports.y_column, set_ports.over_b),
        Point::new(reset_b.x + dx, reset_b.y),
    );
    row.met1_link(
        tech,
        Point::new(reset_ports.y_column + dx, reset_ports.under_b),
        centre(set_ports.b_pin, tech.grid),
    );

    Ok(row.finish(tech))
}

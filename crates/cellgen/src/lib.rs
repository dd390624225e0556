//! Row template and generators of the DLS cells.

pub mod device;
pub mod dls_inv;
pub mod dls_nand2;
pub mod dls_nor2;
pub mod dls_srlatch;
pub mod lint;
pub mod template;
pub mod views;

pub use geom::tech;

use geom::lef::{Direction, Macro};
use geom::Cell;

use tech::Tech;

/// One generated cell with its abstract.
pub struct Generated {
    pub cell: Cell,
    pub abstract_: Macro,
}

/// Every cell of the library, as drawn now.
pub fn library(tech: &Tech) -> Result<Vec<Generated>, Box<dyn std::error::Error>> {
    let two_inputs: &[(&str, Direction)] = &[
        ("A", Direction::Input),
        ("B", Direction::Input),
        ("Y", Direction::Output),
    ];
    let cells: [(Cell, &[(&str, Direction)]); 4] = [
        (
            dls_inv::generate(tech, "dls_inv_1", &dls_inv::DEFAULT_SIZES)?,
            &[("A", Direction::Input), ("Y", Direction::Output)],
        ),
        (
            dls_nand2::generate(tech, "dls_nand2_1", &dls_nand2::DEFAULT_SIZES)?,
            two_inputs,
        ),
        (
            dls_nor2::generate(tech, "dls_nor2_1", &dls_nor2::DEFAULT_SIZES)?,
            two_inputs,
        ),
        (
            dls_srlatch::generate(tech, "dls_srlatch_1", &dls_srlatch::DEFAULT_SIZES)?,
            &[
                ("SET_B", Direction::Input),
                ("RESET_B", Direction::Input),
                ("Q", Direction::Output),
                ("Q_N", Direction::Output),
            ],
        ),
    ];
    let mut out = Vec::new();
    for (mut cell, signals) in cells {
        views::mark_pins(&mut cell, signals);
        let abstract_ = views::abstract_of(&cell, tech, signals);
        out.push(Generated { cell, abstract_ });
    }
    Ok(out)
}

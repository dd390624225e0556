//! Technology and outline for the cell tests.

use std::path::Path;

use cellgen::tech::Tech;
use cellgen::template::layer;
use cellgen::{library, Generated};
use geom::{Cell, Coord, Rect, Region};

pub fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sky130hd.toml")).unwrap()
}

pub fn outline(cell: &Cell) -> Rect {
    cell.region(layer("prBoundary")).bbox().unwrap()
}

#[allow(dead_code)]
pub fn generated(tech: &Tech, name: &str) -> Generated {
    library(tech)
        .unwrap()
        .into_iter()
        .find(|g| g.cell.name == name)
        .unwrap_or_else(|| panic!("{name} in the library"))
}

/// The diffusion pieces between gates that have a contact under the pin's li1, each as
/// whether it is p+, its height and its width, sorted.
#[allow(dead_code)]
pub fn drains_under(generated: &Generated, pin: &str) -> Vec<(bool, Coord, Coord)> {
    let cell = &generated.cell;
    let pin = generated.abstract_.pins.iter().find(|p| p.name == pin).unwrap();
    let li1 = Region::from_rects(&pin.shapes.iter().map(|(_, r)| *r).collect::<Vec<_>>());
    let contacts = cell.region(layer("licon1")).intersection(&li1);
    let terminals = cell.region(layer("diff")).difference(&cell.region(layer("poly")));
    let psdm = cell.region(layer("psdm"));
    let mut drains: Vec<(bool, Coord, Coord)> = terminals
        .pieces()
        .iter()
        .filter(|piece| piece.overlaps(&contacts))
        .map(|piece| {
            let bbox = piece.bbox().unwrap();
            (piece.interacts(&psdm), bbox.height(), bbox.width())
        })
        .collect();
    drains.sort();
    drains
}

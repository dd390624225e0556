use geom::lef::{Direction, Macro, Pin, PinUse};
use geom::{Cell, Layer, Rect, Region};

use crate::tech::Tech;
use crate::template::layer;

/// Signal pins of a cell and their directions.
pub type Signals<'a> = &'a [(&'a str, Direction)];

/// The li1 piece under each signal label.
fn signal_pieces(cell: &Cell, signals: Signals) -> Vec<(String, Direction, Region)> {
    let li = cell.region(layer("li1"));
    let pieces = li.pieces();
    let mut found = Vec::new();
    for (name, direction) in signals {
        let label = cell
            .labels
            .iter()
            .find(|l| l.text == *name && l.layer == layer("li1.label"))
            .unwrap_or_else(|| panic!("{}: no li1 label {name}", cell.name));
        let spot = Region::from_rect(Rect::new(
            label.at.x - 1,
            label.at.y - 1,
            label.at.x + 1,
            label.at.y + 1,
        ));
        let piece = pieces
            .iter()
            .find(|p| p.interacts(&spot))
            .unwrap_or_else(|| panic!("{}: label {name} is on no li1", cell.name));
        found.push((name.to_string(), *direction, piece.clone()));
    }
    found
}

/// Draws li1.pin over every labelled signal piece.
pub fn mark_pins(cell: &mut Cell, signals: Signals) {
    for (_, _, piece) in signal_pieces(cell, signals) {
        cell.add_region(layer("li1.pin"), &piece);
    }
}

/// The LEF abstract of a generated row cell.
pub fn abstract_of(cell: &Cell, tech: &Tech, signals: Signals) -> Macro {
    let outline = cell.region(layer("prBoundary")).bbox().expect("cell has no prBoundary");
    let mut pins = Vec::new();
    let mut used = Region::new();
    for (name, direction, piece) in signal_pieces(cell, signals) {
        used = used.union(&piece);
        pins.push(Pin {
            name,
            direction,
            use_: PinUse::Signal,
            shape_abutment: false,
            shapes: piece.rects().iter().map(|r| (layer("li1"), *r)).collect(),
        });
    }

    // supplies
    let half = tech.met1_rail_half;
    let vgnd = Rect::new(outline.x0, -half, outline.x1, half);
    let vpwr = Rect::new(outline.x0, outline.y1 - half, outline.x1, outline.y1 + half);
    let nwell = cell.region(layer("nwell"));
    let pwell_pin = cell.region(layer("pwell.pin"));
    let supply = |name: &str, use_, abutment, shapes: Vec<(Layer, Rect)>| Pin {
        name: name.to_string(),
        direction: Direction::Inout,
        use_,
        shape_abutment: abutment,
        shapes,
    };
    pins.push(supply("VGND", PinUse::Ground, true, vec![(layer("met1"), vgnd)]));
    pins.push(supply(
        "VNB",
        PinUse::Ground,
        false,
        pwell_pin.rects().iter().map(|r| (layer("pwell"), *r)).collect(),
    ));
    pins.push(supply(
        "VPB",
        PinUse::Power,
        false,
        nwell.rects().iter().map(|r| (layer("nwell"), *r)).collect(),
    ));
    pins.push(supply("VPWR", PinUse::Power, true, vec![(layer("met1"), vpwr)]));
    pins.sort_by(|a, b| a.name.cmp(&b.name));

    // everything else on li1 and met1 is obstruction
    let rails = Region::from_rects(&[vgnd, vpwr]);
    let mut obs = Vec::new();
    for (name, taken) in [("li1", &used), ("met1", &rails)] {
        let rest = cell.region(layer(name)).difference(taken);
        obs.extend(rest.rects().iter().map(|r| (layer(name), *r)));
    }

    Macro {
        name: cell.name.clone(),
        class: "CORE".into(),
        size: (outline.width(), outline.height()),
        site: tech.site_name.clone(),
        symmetry: "X Y".into(),
        pins,
        obs,
    }
}

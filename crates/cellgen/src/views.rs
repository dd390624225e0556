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

/// Gate area and diffusion area on the net of an li1 piece, in square nanometres.
///
/// The net is traced from the piece through licon to poly and to diffusion, and through
/// mcon to met1. Diffusion counts without the gates that cross it, so a source or drain
/// belongs to the net whose contact lands on it.
pub fn net_areas(cell: &Cell, start: &Region) -> (i64, i64) {
    let diff = cell.region(layer("diff"));
    let poly = cell.region(layer("poly"));
    let gates = poly.intersection(&diff);
    let licon = cell.region(layer("licon1"));
    let mcon = cell.region(layer("mcon"));

    // conductors, and which pairs of kinds a cut joins
    #[derive(Clone, Copy, PartialEq)]
    enum Kind {
        Li1,
        Met1,
        Poly,
        Terminal,
    }
    let mut nodes: Vec<(Kind, Region)> = Vec::new();
    let kinds = [
        (Kind::Li1, cell.region(layer("li1"))),
        (Kind::Met1, cell.region(layer("met1"))),
        (Kind::Poly, poly.clone()),
        (Kind::Terminal, diff.difference(&poly)),
    ];
    for (kind, region) in kinds {
        nodes.extend(region.pieces().into_iter().map(|piece| (kind, piece)));
    }
    let cut = |a: Kind, b: Kind| match (a, b) {
        (Kind::Li1, Kind::Poly | Kind::Terminal) | (Kind::Poly | Kind::Terminal, Kind::Li1) => Some(&licon),
        (Kind::Li1, Kind::Met1) | (Kind::Met1, Kind::Li1) => Some(&mcon),
        _ => None,
    };

    // flood from the li1 pieces under the start
    let mut reached: Vec<bool> = nodes
        .iter()
        .map(|(kind, piece)| *kind == Kind::Li1 && piece.overlaps(start))
        .collect();
    let mut queue: Vec<usize> = (0..nodes.len()).filter(|&i| reached[i]).collect();
    while let Some(from) = queue.pop() {
        let (from_kind, from_piece) = &nodes[from];
        for to in 0..nodes.len() {
            let (to_kind, to_piece) = &nodes[to];
            if reached[to] {
                continue;
            }
            let Some(cuts) = cut(*from_kind, *to_kind) else {
                continue;
            };
            if cuts.intersection(from_piece).overlaps(to_piece) {
                reached[to] = true;
                queue.push(to);
            }
        }
    }

    let mut gate_area = 0;
    let mut diff_area = 0;
    for ((kind, piece), reached) in nodes.iter().zip(reached) {
        match (kind, reached) {
            (Kind::Poly, true) => gate_area += piece.intersection(&gates).area(),
            (Kind::Terminal, true) => diff_area += piece.area(),
            _ => {}
        }
    }
    let square_nm = |area: i128| i64::try_from(area).expect("cell area fits in i64");
    (square_nm(gate_area), square_nm(diff_area))
}

/// Draws li1.pin over every labelled signal piece, and puts the signal labels first in
/// the order of `signals`, which the .mag writer keeps for the ports.
pub fn mark_pins(cell: &mut Cell, signals: Signals) {
    for (_, _, piece) in signal_pieces(cell, signals) {
        cell.add_region(layer("li1.pin"), &piece);
    }
    let rank = |text: &str| signals.iter().position(|(name, _)| *name == text).unwrap_or(signals.len());
    cell.labels.sort_by_key(|label| rank(&label.text));
}

/// The LEF abstract of a generated row cell.
pub fn abstract_of(cell: &Cell, tech: &Tech, signals: Signals) -> Macro {
    let outline = cell.region(layer("prBoundary")).bbox().expect("cell has no prBoundary");
    let mut pins = Vec::new();
    let mut used = Region::new();
    for (name, direction, piece) in signal_pieces(cell, signals) {
        used = used.union(&piece);

        // antenna areas as the kit gives them: gates on an input, diffusion on an output
        let (gate_area, diff_area) = net_areas(cell, &piece);
        let input = direction == Direction::Input;
        pins.push(Pin {
            name,
            direction,
            use_: PinUse::Signal,
            shape_abutment: false,
            gate_area: input.then_some(gate_area),
            diff_area: (!input).then_some(diff_area),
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
        gate_area: None,
        diff_area: None,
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

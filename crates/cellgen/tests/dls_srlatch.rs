mod checks;
mod common;

use cellgen::dls_srlatch::{self, LatchSizes, DEFAULT_SIZES};
use cellgen::tech::Tech;
use cellgen::template::layer;
use cellgen::{library, views};
use geom::lef::{Direction, PinUse};
use geom::{Cell, Coord, Rect, Region};

use common::{outline, tech};

const SIGNALS: [(&str, Direction); 4] = [
    ("SET_B", Direction::Input),
    ("RESET_B", Direction::Input),
    ("Q", Direction::Output),
    ("Q_N", Direction::Output),
];

fn latch(tech: &Tech, sizes: &LatchSizes) -> Cell {
    let mut cell = dls_srlatch::generate(tech, "dls_srlatch_1", sizes).unwrap();
    views::mark_pins(&mut cell, &SIGNALS);
    cell
}

#[derive(Debug, PartialEq, Eq, PartialOrd, Ord, Clone, Copy)]
enum Kind {
    Header,
    PullUp,
    PullDown,
    Footer,
}

/// Every gate as its kind, its x position and its drawn width and length. No length
/// reaches 0.42 um, the narrowest width, so the shorter side of a gate is its length.
fn devices(cell: &Cell) -> Vec<(Kind, Coord, Coord, Coord)> {
    let gates = cell.region(layer("diff")).intersection(&cell.region(layer("poly")));
    let lvtn = cell.region(layer("lvtn"));
    let hvtp = cell.region(layer("hvtp"));
    let psdm = cell.region(layer("psdm"));
    let mut found = Vec::new();
    for gate in gates.pieces() {
        let kind = match (gate.interacts(&lvtn), gate.interacts(&hvtp), gate.interacts(&psdm)) {
            (true, _, _) => Kind::Header,
            (_, true, _) => Kind::PullUp,
            (_, _, true) => Kind::Footer,
            _ => Kind::PullDown,
        };
        let bbox = gate.bbox().unwrap();
        let (width, length) = (bbox.width().max(bbox.height()), bbox.width().min(bbox.height()));
        found.push((kind, bbox.x0, width, length));
    }
    found.sort();
    found
}

fn sizes_of(cell: &Cell, kind: Kind) -> Vec<(Coord, Coord)> {
    let all = devices(cell).into_iter().filter(|d| d.0 == kind);
    all.map(|(_, _, width, length)| (width, length)).collect()
}

#[test]
fn sixteen_devices_of_two_nand2_halves() {
    let tech = tech();
    let cell = latch(&tech, &DEFAULT_SIZES);
    assert_eq!(devices(&cell).len(), 16);
    assert_eq!(sizes_of(&cell, Kind::Header), vec![(900, 150); 2]);
    assert_eq!(sizes_of(&cell, Kind::PullUp), vec![(550, 150); 4]);
    assert_eq!(sizes_of(&cell, Kind::Footer), vec![(660, 150); 2]);
    let mut pull_downs = sizes_of(&cell, Kind::PullDown);
    pull_downs.sort();
    // two gates in series for each input
    assert_eq!(pull_downs, [vec![(420, 175); 4], vec![(440, 175); 4]].concat());
}

#[test]
fn set_half_pull_downs_are_wider() {
    let tech = tech();
    assert_eq!(DEFAULT_SIZES.set.pull_down.width, 440);
    assert_eq!(DEFAULT_SIZES.reset.pull_down.width, 420);
    assert_eq!(DEFAULT_SIZES.set.header, DEFAULT_SIZES.reset.header);
    assert_eq!(DEFAULT_SIZES.set.pull_up, DEFAULT_SIZES.reset.pull_up);
    assert_eq!(DEFAULT_SIZES.set.footer, DEFAULT_SIZES.reset.footer);

    // the SET_B half is the one under the SET_B label
    let cell = latch(&tech, &DEFAULT_SIZES);
    let middle = outline(&cell).width() / 2;
    let set_b = cell.labels.iter().find(|l| l.text == "SET_B").unwrap();
    assert!(set_b.at.x < middle);
    for (kind, x, width, _) in devices(&cell) {
        if kind == Kind::PullDown {
            assert_eq!(width, if x < middle { 440 } else { 420 }, "pull-down at {x}");
        }
    }

    // the same sizes on both halves draw the RESET_B half twice over
    let even = LatchSizes {
        set: DEFAULT_SIZES.reset,
        ..DEFAULT_SIZES
    };
    let cell = latch(&tech, &even);
    let left = cell
        .region(layer("diff"))
        .intersection(&Region::from_rect(Rect::new(0, 0, middle, 2720)));
    let right = cell
        .region(layer("diff"))
        .intersection(&Region::from_rect(Rect::new(middle, 0, 2 * middle, 2720)));
    assert_eq!(left.translated(middle, 0), right);
}

#[test]
fn twenty_two_sites() {
    let tech = tech();
    let cell = latch(&tech, &DEFAULT_SIZES);
    checks::whole_sites(&tech, &cell);
    assert_eq!(outline(&cell).width() / tech.site_width, 22);
}

#[test]
fn pins_in_the_abstract() {
    let tech = tech();
    let cells = library(&tech).unwrap();
    let generated = cells.iter().find(|g| g.cell.name == "dls_srlatch_1").unwrap();
    let mut signals: Vec<_> = generated
        .abstract_
        .pins
        .iter()
        .filter(|p| p.use_ == PinUse::Signal)
        .map(|p| (p.name.as_str(), p.direction))
        .collect();
    signals.sort_by_key(|(name, _)| *name);
    let mut expected = SIGNALS.to_vec();
    expected.sort_by_key(|(name, _)| *name);
    assert_eq!(signals, expected);
    for pin in &generated.abstract_.pins {
        if pin.use_ == PinUse::Signal {
            assert!(pin.shapes.iter().all(|(l, _)| *l == layer("li1")), "{}", pin.name);
        }
    }
}

#[test]
fn cross_coupling_stays_off_the_side_edges() {
    let tech = tech();
    let cell = latch(&tech, &DEFAULT_SIZES);
    let frame = outline(&cell);
    let half = tech.met1_rail_half;
    let rails = Region::from_rects(&[
        Rect::new(frame.x0, -half, frame.x1, half),
        Rect::new(frame.x0, frame.y1 - half, frame.x1, frame.y1 + half),
    ]);
    let wires = cell.region(layer("met1")).difference(&rails);
    assert_eq!(wires.pieces().len(), 2, "one wire each for Q and Q_N");
    let keep = tech.rule("m1.2") / 2;
    let bbox = wires.bbox().unwrap();
    assert!(bbox.x0 >= frame.x0 + keep && bbox.x1 <= frame.x1 - keep, "{bbox:?}");
}

#[test]
fn pins_have_room_for_landings() {
    let tech = tech();
    let cell = latch(&tech, &DEFAULT_SIZES);
    checks::vertices_on_grid(&tech, &cell);
    checks::header_in_lvtn(&tech, &cell);
    checks::hvtp_profile(&tech, &cell, 4, 2);
    checks::landings_per_pin(&tech, &cell, &[("SET_B", 2), ("RESET_B", 2), ("Q", 2), ("Q_N", 2)]);
}

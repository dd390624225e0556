//! Hand-made row cells and a two-cell stand-in for the kit, in nanometres.
#![allow(dead_code)]

use std::path::Path;

use geom::gds::Library;
use geom::lef::{Direction, Macro, Pin, PinUse};
use geom::tech::Tech;
use geom::{Cell, Coord, Layer, Rect};
use rowqa::profile::{Profiles, LOGIC_REFERENCE, TAP_REFERENCE};
use rowqa::{CellViews, Context, Finding};

pub const HEIGHT: Coord = 2720;
pub const SITE: Coord = 460;

pub fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sky130hd.toml")).unwrap()
}

pub fn layer(name: &str) -> Layer {
    Layer::parse(name).unwrap()
}

pub fn draw(cell: &mut Cell, name: &str, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
    cell.add_rect(layer(name), Rect::new(x0, y0, x1, y1));
}

/// Drops every shape of a layer, to draw it again.
pub fn clear(cell: &mut Cell, name: &str) {
    cell.shapes.remove(&layer(name));
}

/// Outline, rails and wells as the kit's logic cells draw them.
pub fn logic_frame(name: &str, width: Coord) -> Cell {
    let mut cell = Cell::new(name);
    draw(&mut cell, "areaid.sc", 0, 0, width, HEIGHT);
    draw(&mut cell, "nwell", -190, 1305, width + 190, 2910);
    draw(&mut cell, "nsdm", 0, -190, width, 1015);
    draw(&mut cell, "psdm", 0, 1355, width, 2910);
    draw(&mut cell, "hvtp", 0, 1250, width, HEIGHT);
    draw(&mut cell, "li1", 0, -85, width, 85);
    draw(&mut cell, "li1", 0, 2635, width, 2805);
    draw(&mut cell, "met1", 0, -240, width, 240);
    draw(&mut cell, "met1", 0, 2480, width, 2960);
    cell.add_label(layer("met1.label"), "VGND", 230, 0);
    cell.add_label(layer("met1.label"), "VPWR", 230, HEIGHT);
    cell
}

/// The tap's frame: nsdm and psdm the other way round.
pub fn tap_frame(name: &str, width: Coord) -> Cell {
    let mut cell = logic_frame(name, width);
    clear(&mut cell, "nsdm");
    clear(&mut cell, "psdm");
    draw(&mut cell, "nsdm", 0, -190, width, 190);
    draw(&mut cell, "nsdm", 0, 1395, width, 2530);
    draw(&mut cell, "psdm", 0, 190, width, 975);
    draw(&mut cell, "psdm", 0, 2530, width, 2910);
    cell
}

pub fn kit() -> Library {
    Library {
        name: "kit".into(),
        cells: vec![logic_frame(LOGIC_REFERENCE, 3 * SITE), tap_frame(TAP_REFERENCE, SITE)],
        ..Library::default()
    }
}

pub fn context() -> Context {
    Context {
        tech: tech(),
        profiles: Profiles::from_kit(&kit()).unwrap(),
    }
}

/// A logic cell whose inner shapes sit exactly half their spacing rule from both side edges.
pub fn logic_cell(sites: Coord) -> Cell {
    let width = sites * SITE;
    let mut cell = logic_frame("row_cell", width);
    draw(&mut cell, "prBoundary", 0, 0, width, HEIGHT);
    draw(&mut cell, "diff", 135, 400, width - 135, 800);
    draw(&mut cell, "poly", 105, 900, width - 105, 1050);
    draw(&mut cell, "li1", 85, 1100, width - 85, 1280);
    draw(&mut cell, "met1", 70, 1400, width - 70, 1600);
    draw(&mut cell, "lvtn", 190, 300, width - 190, 900);
    cell
}

fn rail_pin(name: &str, use_: PinUse, rect: Rect) -> Pin {
    Pin {
        name: name.into(),
        direction: Direction::Inout,
        use_,
        shape_abutment: true,
        gate_area: None,
        diff_area: None,
        shapes: vec![(layer("met1"), rect)],
    }
}

pub fn abstract_of(cell: &Cell, class: &str) -> Macro {
    let outline = cell.region(layer("areaid.sc")).bbox().unwrap();
    let width = outline.width();
    Macro {
        name: cell.name.clone(),
        class: class.into(),
        size: (width, outline.height()),
        site: "unithd".into(),
        symmetry: "X Y".into(),
        pins: vec![
            Pin {
                name: "A".into(),
                direction: Direction::Input,
                use_: PinUse::Signal,
                shape_abutment: false,
                gate_area: None,
                diff_area: None,
                shapes: vec![(layer("li1"), Rect::new(85, 1100, 255, 1280))],
            },
            rail_pin("VGND", PinUse::Ground, Rect::new(0, -240, width, 240)),
            rail_pin("VPWR", PinUse::Power, Rect::new(0, 2480, width, 2960)),
        ],
        obs: Vec::new(),
    }
}

pub fn views<'a>(cell: Option<&'a Cell>, item: Option<&'a Macro>) -> CellViews<'a> {
    let name = cell.map(|c| c.name.as_str()).or(item.map(|m| m.name.as_str())).unwrap();
    CellViews {
        name,
        layout: cell,
        abstract_: item,
    }
}

pub fn of_rule<'a>(findings: &'a [Finding], rule: &str) -> Vec<&'a Finding> {
    findings.iter().filter(|f| f.rule == rule).collect()
}

pub fn messages(findings: &[Finding]) -> String {
    findings
        .iter()
        .map(|f| format!("{} {}", f.rule, f.message))
        .collect::<Vec<_>>()
        .join("\n")
}

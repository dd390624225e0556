use std::collections::{BTreeMap, BTreeSet};
use std::panic::{self, AssertUnwindSafe};
use std::path::Path;

use geom::lef::Macro;
use geom::tech::Tech;
use geom::{um, Cell, Coord, Layer, Point, Purpose, Rect, Region};
use lef21::{LefDecimal, LefLibrary, LefPoint};

use crate::output::box_text;
use crate::{CellViews, Context, Finding};

const PINS: &str = "lef.pins";
const OBSTRUCTION: &str = "lef.obstruction";
const MACRO: &str = "lef.macro";

const METALS: [&str; 2] = ["li1", "met1"];

/// FOREIGN and ORIGIN of one macro, which geom's reader drops.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Foreign {
    pub name: Option<String>,
    pub offset: Option<(Coord, Coord)>,
    pub origin: Option<(Coord, Coord)>,
}

pub fn check(context: &Context, cell: &CellViews) -> Vec<Finding> {
    // view.missing reports a cell that lacks either view
    let (Some(layout), Some(abstract_)) = (cell.layout, cell.abstract_) else {
        return Vec::new();
    };
    let mut findings = pins(layout, abstract_);
    findings.extend(obstruction(layout, abstract_));
    findings.extend(macro_fields(&context.tech, layout, abstract_));
    findings
}

fn drawing(metal: &str) -> Layer {
    Layer::drawing(metal).expect("li1 and met1 are in the layer map")
}

fn port(shapes: &[(Layer, Rect)], metal: &str) -> Region {
    let rects: Vec<Rect> = shapes
        .iter()
        .filter(|(layer, _)| layer.name == metal)
        .map(|(_, rect)| *rect)
        .collect();
    Region::from_rects(&rects)
}

fn on_piece(piece: &Region, at: Point) -> bool {
    piece.rects().iter().any(|rect| rect.contains_point(at))
}

fn spot(at: Point) -> Rect {
    Rect::new(at.x, at.y, at.x, at.y)
}

/// LEF ports against the labelled metal of the layout, both ways.
pub fn pins(layout: &Cell, abstract_: &Macro) -> Vec<Finding> {
    let cell = abstract_.name.as_str();
    let mut findings = Vec::new();
    for metal in METALS {
        let pieces = layout.region(drawing(metal)).pieces();
        let labels: Vec<_> = layout
            .labels
            .iter()
            .filter(|label| label.layer.name == metal && label.layer.purpose != Purpose::Drawing)
            .collect();
        let labelled = |name: &str| {
            pieces
                .iter()
                .filter(|piece| {
                    labels
                        .iter()
                        .any(|label| label.text == name && on_piece(piece, label.at))
                })
                .fold(Region::new(), |all, piece| all.union(piece))
        };

        // ports onto labelled metal
        for pin in &abstract_.pins {
            let shapes = port(&pin.shapes, metal);
            if shapes.is_empty() {
                continue;
            }
            let named = labels.iter().any(|label| label.text == pin.name);
            for piece in shapes.difference(&labelled(&pin.name)).pieces() {
                let at = piece.bbox().expect("a piece is never empty");
                let name = &pin.name;
                let message = if named {
                    format!("LEF {metal} of pin {name} lies off the {metal} labelled {name}")
                } else {
                    format!("LEF {metal} of pin {name}, but the layout has no {metal} label {name}")
                };
                findings.push(Finding::error(PINS, cell, message).on(metal, at));
            }
        }

        // labels onto ports
        let mut judged = BTreeSet::new();
        for label in &labels {
            if !pieces.iter().any(|piece| on_piece(piece, label.at)) {
                let message = format!(
                    "label {} at ({},{}) lies on no {metal}",
                    label.text,
                    um(label.at.x),
                    um(label.at.y)
                );
                findings.push(Finding::error(PINS, cell, message).on(metal, spot(label.at)));
                continue;
            }
            let ported = abstract_
                .pins
                .iter()
                .any(|pin| pin.name == label.text && !pin.shapes.is_empty());
            if !ported && judged.insert(label.text.as_str()) {
                let message = format!("{metal} label {} names no LEF pin with a port", label.text);
                findings.push(Finding::error(PINS, cell, message).on(metal, spot(label.at)));
            }
        }
    }
    findings
}

/// Layout metal that the abstract neither pins nor blocks.
pub fn obstruction(layout: &Cell, abstract_: &Macro) -> Vec<Finding> {
    let mut findings = Vec::new();
    for metal in METALS {
        let mut covered = port(&abstract_.obs, metal);
        for pin in &abstract_.pins {
            covered = covered.union(&port(&pin.shapes, metal));
        }
        let open = layout.region(drawing(metal)).difference(&covered);
        for piece in open.pieces() {
            let at = piece.bbox().expect("a piece is never empty");
            let message = format!("{metal} that is neither a pin nor an OBS shape in LEF");
            findings.push(Finding::error(OBSTRUCTION, &abstract_.name, message).on(metal, at));
        }
    }
    findings
}

/// The cell's outline: prBoundary where drawn, else areaid.sc as the kit has it.
fn outline(layout: &Cell) -> Option<(&'static str, Rect)> {
    ["prBoundary", "areaid.sc"].into_iter().find_map(|name| {
        let layer = Layer::drawing(name).ok()?;
        layout.region(layer).bbox().map(|rect| (name, rect))
    })
}

/// A tap cell draws tap diffusion; the logic cells of a row rely on one.
fn is_tap(layout: &Cell) -> bool {
    Layer::drawing("tap").is_ok_and(|tap| !layout.region(tap).is_empty())
}

/// SIZE, SITE, CLASS and SYMMETRY against the layout and the row.
pub fn macro_fields(tech: &Tech, layout: &Cell, abstract_: &Macro) -> Vec<Finding> {
    let cell = abstract_.name.as_str();
    let error = |message: String| Finding::error(MACRO, cell, message);
    let mut findings = Vec::new();
    let (width, height) = abstract_.size;

    // size
    if width <= 0 || height <= 0 {
        findings.push(error("LEF has no SIZE".into()));
    } else {
        if height != tech.row_height {
            findings.push(error(format!(
                "SIZE height {} is not the row's {} um",
                um(height),
                um(tech.row_height)
            )));
        }
        if width % tech.site_width != 0 {
            findings.push(error(format!(
                "SIZE width {} is not a whole number of {} um sites",
                um(width),
                um(tech.site_width)
            )));
        }
        match outline(layout) {
            None => findings.push(error(
                "the layout has no prBoundary or areaid.sc, so SIZE cannot be judged".into(),
            )),
            Some((name, rect)) if rect != Rect::new(0, 0, width, height) => {
                let message = format!(
                    "SIZE {} BY {} but the layout's {name} is {}",
                    um(width),
                    um(height),
                    box_text(&rect)
                );
                findings.push(error(message).on(name, rect));
            }
            Some(_) => {}
        }
    }

    // site, class, symmetry
    if abstract_.site != tech.site_name {
        findings.push(error(format!("SITE is '{}', not {}", abstract_.site, tech.site_name)));
    }
    let (class, kind) = if is_tap(layout) {
        ("CORE WELLTAP", "a tap")
    } else {
        ("CORE", "a tapless cell")
    };
    if abstract_.class != class {
        findings.push(error(format!(
            "CLASS is '{}' but the layout is {kind}, so {class}",
            abstract_.class
        )));
    }
    let symmetry: Vec<&str> = abstract_.symmetry.split_whitespace().collect();
    for axis in ["X", "Y"] {
        if !symmetry.contains(&axis) {
            findings.push(error(format!(
                "SYMMETRY '{}' lacks {axis}, so the row cannot flip the cell",
                abstract_.symmetry
            )));
        }
    }
    findings
}

/// FOREIGN and ORIGIN against the layout cell of the same name.
pub fn foreign(cell: &str, found: Option<&Foreign>) -> Vec<Finding> {
    let Some(found) = found else {
        return vec![Finding::error(
            MACRO,
            cell,
            "FOREIGN and ORIGIN were not read, so they cannot be judged",
        )];
    };
    let mut findings = Vec::new();
    match &found.name {
        None => findings.push(Finding::error(MACRO, cell, "LEF has no FOREIGN")),
        Some(name) if name != cell => findings.push(Finding::error(
            MACRO,
            cell,
            format!("FOREIGN names {name}, not the layout {cell}"),
        )),
        Some(_) => {}
    }
    if let Some((x, y)) = found.offset.filter(|&offset| offset != (0, 0)) {
        findings.push(Finding::error(
            MACRO,
            cell,
            format!("FOREIGN places the layout at ({},{}), not at 0,0", um(x), um(y)),
        ));
    }
    if let Some((x, y)) = found.origin.filter(|&origin| origin != (0, 0)) {
        findings.push(Finding::error(
            MACRO,
            cell,
            format!("ORIGIN is ({},{}), not 0,0 as the layout", um(x), um(y)),
        ));
    }
    findings
}

fn nanometres(value: &LefDecimal) -> Result<Coord, String> {
    value
        .checked_mul(LefDecimal::from(1000))
        .and_then(|scaled| i64::try_from(scaled.round()).ok())
        .ok_or_else(|| format!("number {value} is out of range"))
}

fn point(at: &LefPoint) -> Result<(Coord, Coord), String> {
    Ok((nanometres(&at.x)?, nanometres(&at.y)?))
}

/// FOREIGN and ORIGIN of every macro of a LEF file, by macro name.
pub fn read_foreign(path: &Path) -> Result<BTreeMap<String, Foreign>, String> {
    let failed = |message: String| format!("{}: cannot read LEF: {message}", path.display());
    // lef21 panics on some malformed files, as geom's reader knows
    let library = match panic::catch_unwind(AssertUnwindSafe(|| LefLibrary::open(path))) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(failed(format!("{error:?}"))),
        Err(_) => return Err(failed("lef21 panicked".into())),
    };
    let mut found = BTreeMap::new();
    for item in &library.macros {
        let context = |message: String| failed(format!("macro {}: {message}", item.name));
        let foreign = Foreign {
            name: item.foreign.as_ref().map(|foreign| foreign.cell_name.clone()),
            offset: item
                .foreign
                .as_ref()
                .and_then(|foreign| foreign.pt.as_ref())
                .map(point)
                .transpose()
                .map_err(context)?,
            origin: item.origin.as_ref().map(point).transpose().map_err(context)?,
        };
        found.insert(item.name.clone(), foreign);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use geom::lef::{Direction, Pin, PinUse};

    const TECH: &str = include_str!("../../../tech/sky130hd.toml");

    fn layer(name: &str) -> Layer {
        Layer::parse(name).unwrap()
    }

    // inv-like cell, 3 sites, A on li1, rails on met1
    fn layout() -> Cell {
        let mut cell = Cell::new("one");
        cell.add_rect(layer("prBoundary"), Rect::new(0, 0, 1380, 2720));
        cell.add_rect(layer("li1"), Rect::new(320, 1075, 650, 1315));
        cell.add_label(layer("li1.label"), "A", 445, 1190);
        cell.add_rect(layer("li1"), Rect::new(340, 1495, 550, 2635));
        cell.add_rect(layer("met1"), Rect::new(0, -240, 1380, 240));
        cell.add_label(layer("met1.label"), "VGND", 230, 0);
        cell
    }

    fn pin(name: &str, use_: PinUse, shapes: Vec<(Layer, Rect)>) -> Pin {
        Pin {
            name: name.into(),
            direction: Direction::Inout,
            use_,
            shape_abutment: false,
            gate_area: None,
            diff_area: None,
            shapes,
        }
    }

    fn abstract_() -> Macro {
        Macro {
            name: "one".into(),
            class: "CORE".into(),
            size: (1380, 2720),
            site: "unithd".into(),
            symmetry: "X Y".into(),
            pins: vec![
                pin(
                    "A",
                    PinUse::Signal,
                    vec![(layer("li1"), Rect::new(320, 1075, 650, 1315))],
                ),
                pin(
                    "VGND",
                    PinUse::Ground,
                    vec![(layer("met1"), Rect::new(0, -240, 1380, 240))],
                ),
            ],
            obs: vec![(layer("li1"), Rect::new(340, 1495, 550, 2635))],
        }
    }

    fn messages(findings: &[Finding]) -> Vec<String> {
        findings.iter().map(|f| format!("{}: {}", f.rule, f.message)).collect()
    }

    #[test]
    fn matching_views_are_clean() {
        let tech = Tech::parse(TECH).unwrap();
        let (cell, item) = (layout(), abstract_());
        assert!(pins(&cell, &item).is_empty(), "{:?}", messages(&pins(&cell, &item)));
        assert!(obstruction(&cell, &item).is_empty());
        assert!(macro_fields(&tech, &cell, &item).is_empty());
        let clean = Foreign {
            name: Some("one".into()),
            offset: Some((0, 0)),
            origin: None,
        };
        assert!(foreign("one", Some(&clean)).is_empty());
    }

    #[test]
    fn port_past_its_metal_by_5_nm() {
        let mut item = abstract_();
        item.pins[0].shapes[0].1 = Rect::new(320, 1075, 655, 1315);
        let found = pins(&layout(), &item);
        assert_eq!(found.len(), 1, "{:?}", messages(&found));
        assert_eq!(found[0].at, Some(Rect::new(650, 1075, 655, 1315)));
        assert!(found[0].message.contains("lies off the li1 labelled A"));
    }

    #[test]
    fn port_on_metal_labelled_otherwise() {
        let mut cell = layout();
        cell.labels[0].text = "B".into();
        let found = messages(&pins(&cell, &abstract_()));
        assert!(found.iter().any(|m| m.contains("no li1 label A")), "{found:?}");
        assert!(
            found.iter().any(|m| m.contains("li1 label B names no LEF pin")),
            "{found:?}"
        );
    }

    #[test]
    fn label_without_port_or_metal() {
        let mut item = abstract_();
        item.pins[0].shapes.clear();
        let found = messages(&pins(&layout(), &item));
        assert_eq!(found, ["lef.pins: li1 label A names no LEF pin with a port"]);

        let mut cell = layout();
        cell.labels[0].at = Point::new(655, 1190);
        let found = messages(&pins(&cell, &abstract_()));
        assert!(
            found
                .iter()
                .any(|m| m.contains("label A at (0.655,1.19) lies on no li1")),
            "{found:?}"
        );
    }

    #[test]
    fn label_on_the_pin_purpose_counts() {
        let mut cell = layout();
        cell.labels[0].layer = layer("li1.pin");
        assert!(pins(&cell, &abstract_()).is_empty());
        // a text on the drawing purpose is no pin label
        cell.labels[0].layer = layer("li1");
        assert!(!pins(&cell, &abstract_()).is_empty());
    }

    #[test]
    fn metal_outside_pins_and_obs() {
        let mut cell = layout();
        cell.add_rect(layer("li1"), Rect::new(340, 2635, 550, 2640));
        cell.add_rect(layer("met1"), Rect::new(600, 600, 800, 800));
        let found = obstruction(&cell, &abstract_());
        let places: Vec<_> = found
            .iter()
            .map(|f| (f.layer.clone().unwrap(), f.at.unwrap()))
            .collect();
        assert_eq!(
            places,
            [
                ("li1".to_string(), Rect::new(340, 2635, 550, 2640)),
                ("met1".to_string(), Rect::new(600, 600, 800, 800)),
            ]
        );
    }

    #[test]
    fn size_against_layout_and_row() {
        let tech = Tech::parse(TECH).unwrap();
        let cell = layout();
        for (size, words) in [
            ((1385, 2720), "whole number of 0.46 um sites"),
            ((1380, 2725), "not the row's 2.72 um"),
            ((1840, 2720), "layout's prBoundary is (0,0;1.38,2.72)"),
            ((0, 0), "LEF has no SIZE"),
        ] {
            let mut item = abstract_();
            item.size = size;
            let found = messages(&macro_fields(&tech, &cell, &item));
            assert!(found.iter().any(|m| m.contains(words)), "{size:?}: {found:?}");
        }

        let mut bare = layout();
        bare.shapes.remove(&layer("prBoundary"));
        let found = messages(&macro_fields(&tech, &bare, &abstract_()));
        assert!(found.iter().any(|m| m.contains("cannot be judged")), "{found:?}");
        bare.add_rect(layer("areaid.sc"), Rect::new(0, 0, 1380, 2720));
        assert!(macro_fields(&tech, &bare, &abstract_()).is_empty());
    }

    #[test]
    fn site_class_and_symmetry() {
        let tech = Tech::parse(TECH).unwrap();
        let mut item = abstract_();
        item.site = "unithddbl".into();
        item.class = "CORE WELLTAP".into();
        item.symmetry = "X R90".into();
        let found = messages(&macro_fields(&tech, &layout(), &item));
        assert_eq!(found.len(), 3, "{found:?}");
        assert!(found[0].contains("SITE is 'unithddbl'"));
        assert!(found[1].contains("a tapless cell, so CORE"));
        assert!(found[2].contains("lacks Y"));

        // a tap must say so
        let mut tap = layout();
        tap.add_rect(layer("tap"), Rect::new(85, 265, 375, 810));
        let found = messages(&macro_fields(&tech, &tap, &abstract_()));
        assert_eq!(
            found,
            ["lef.macro: CLASS is 'CORE' but the layout is a tap, so CORE WELLTAP"]
        );
        item = abstract_();
        item.class = "CORE WELLTAP".into();
        assert!(macro_fields(&tech, &tap, &item).is_empty());
        item.class = String::new();
        assert_eq!(macro_fields(&tech, &tap, &item).len(), 1);
    }

    #[test]
    fn foreign_and_origin() {
        let shifted = Foreign {
            name: Some("other".into()),
            offset: Some((0, 5)),
            origin: Some((-5, 0)),
        };
        let found = messages(&foreign("one", Some(&shifted)));
        assert_eq!(found.len(), 3, "{found:?}");
        assert!(found[0].contains("FOREIGN names other"));
        assert!(found[1].contains("at (0,0.005)"));
        assert!(found[2].contains("ORIGIN is (-0.005,0)"));

        assert_eq!(
            messages(&foreign("one", Some(&Foreign::default()))),
            ["lef.macro: LEF has no FOREIGN"]
        );
        assert!(foreign("one", None)[0].message.contains("cannot be judged"));
    }
}

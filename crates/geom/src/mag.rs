//! Magic .mag writer for the sky130A technology.

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::{um, Cell, Coord, Error, Label, Layer, Point, Purpose, Rect, Region, Result};

// magscale 1 2 puts one Magic unit at 5 nm
const UNIT: Coord = 5;

// Magic takes a zero timestamp as unset and asks for the cell to be saved again
const TIMESTAMP: u32 = 1;

// Magic's via types are the cut grown by the border of their squares-grid rules
const VIA_BORDER: Coord = 55;
const VIA2_BORDER: Coord = 40;
const VIA3_BORDER: Coord = 60;
const VIA4_BORDER: Coord = 190;

// Drawn layers that become Magic paint or properties. Magic draws npc, the implants, the
// threshold layers and areaid.sc again from its device types, so their own shapes are not written.
const DRAWN: &[&str] = &[
    "nwell",
    "pwell",
    "diff",
    "tap",
    "psdm",
    "nsdm",
    "lvtn",
    "hvtp",
    "poly",
    "licon1",
    "npc",
    "li1",
    "mcon",
    "met1",
    "via",
    "met2",
    "via2",
    "met3",
    "via3",
    "met4",
    "via4",
    "met5",
    "areaid.sc",
    "prBoundary",
];

// Layers that carry labels and pins, with their Magic type
const LABELLED: &[(&str, &str)] = &[
    ("li1", "locali"),
    ("met1", "metal1"),
    ("met2", "metal2"),
    ("met3", "metal3"),
    ("met4", "metal4"),
    ("met5", "metal5"),
    ("poly", "poly"),
    ("nwell", "nwell"),
    ("pwell", "pwell"),
];

const POWER: &[&str] = &["VPWR", "VPB"];
const GROUND: &[&str] = &["VGND", "VNB"];

/// Writes one cell as a flat sky130A .mag file.
pub fn write(path: &Path, cell: &Cell) -> Result<()> {
    let text = render(cell)?;
    crate::write_file(path, text)
}

/// The .mag text of one cell.
pub fn render(cell: &Cell) -> Result<String> {
    let drawn = Drawn::new(cell)?;
    let paint = drawn.paint()?;
    let labels = drawn.labels()?;

    let mut lines = vec![
        "magic".to_string(),
        "tech sky130A".to_string(),
        "magscale 1 2".to_string(),
        format!("timestamp {TIMESTAMP}"),
    ];

    for (name, region) in paint.iter().filter(|(_, region)| !region.is_empty()) {
        lines.push(format!("<< {name} >>"));
        for rect in region.rects() {
            let [x0, y0, x1, y1] = drawn.units(rect)?;
            lines.push(format!("rect {x0} {y0} {x1} {y1}"));
        }
    }

    if !labels.is_empty() {
        lines.push("<< labels >>".to_string());
        lines.extend(labels);
    }

    // Magic draws prBoundary (235/4) from this box
    if let Some(boundary) = drawn.boundary.bbox() {
        let [x0, y0, x1, y1] = drawn.units(&boundary)?;
        lines.push("<< properties >>".to_string());
        lines.push(format!("string FIXED_BBOX {x0} {y0} {x1} {y1}"));
    }

    lines.push("<< end >>".to_string());
    let mut text = lines.join("\n");
    text.push('\n');
    Ok(text)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Direction {
    Input,
    Supply,
    Output,
}

struct Drawn<'a> {
    cell: &'a Cell,
    diff: Region,
    tap: Region,
    poly: Region,
    licon: Region,
    li: Region,
    mcon: Region,
    met1: Region,
    via: Region,
    met2: Region,
    via2: Region,
    met3: Region,
    via3: Region,
    met4: Region,
    via4: Region,
    met5: Region,
    nwell: Region,
    pwell: Region,
    nsdm: Region,
    psdm: Region,
    lvtn: Region,
    hvtp: Region,
    stdcell: Region,
    boundary: Region,
}

impl<'a> Drawn<'a> {
    fn new(cell: &'a Cell) -> Result<Self> {
        for (layer, polygons) in &cell.shapes {
            let known = match layer.purpose {
                Purpose::Drawing => DRAWN.contains(&layer.name),
                Purpose::Pin => LABELLED.iter().any(|(name, _)| *name == layer.name),
                Purpose::Label => false,
            };
            if !known && !polygons.is_empty() {
                return Err(Error::Geometry(format!(
                    "{}: shapes on {layer} have no Magic counterpart",
                    cell.name
                )));
            }
        }

        let drawn = |name: &str| Layer::drawing(name).map(|layer| cell.region(layer));
        Ok(Drawn {
            cell,
            diff: drawn("diff")?,
            tap: drawn("tap")?,
            poly: drawn("poly")?,
            licon: drawn("licon1")?,
            li: drawn("li1")?,
            mcon: drawn("mcon")?,
            met1: drawn("met1")?,
            via: drawn("via")?,
            met2: drawn("met2")?,
            via2: drawn("via2")?,
            met3: drawn("met3")?,
            via3: drawn("via3")?,
            met4: drawn("met4")?,
            via4: drawn("via4")?,
            met5: drawn("met5")?,
            nwell: drawn("nwell")?,
            pwell: drawn("pwell")?,
            nsdm: drawn("nsdm")?,
            psdm: drawn("psdm")?,
            lvtn: drawn("lvtn")?,
            hvtp: drawn("hvtp")?,
            stdcell: drawn("areaid.sc")?,
            boundary: drawn("prBoundary")?,
        })
    }

    fn fault(&self, region: &Region, what: &str) -> Result<()> {
        match region.bbox() {
            None => Ok(()),
            Some(rect) => Err(Error::Geometry(format!(
                "{}: {what} at {}, which the .mag writer cannot express",
                self.cell.name,
                show(&rect)
            ))),
        }
    }

    fn units(&self, rect: &Rect) -> Result<[Coord; 4]> {
        let values = [rect.x0, rect.y0, rect.x1, rect.y1];
        if values.iter().any(|v| v % UNIT != 0) {
            return Err(Error::Geometry(format!(
                "{}: {} is off the {UNIT} nm grid of Magic",
                self.cell.name,
                show(rect)
            )));
        }
        Ok(values.map(|v| v / UNIT))
    }

    /// Magic tile types in the order of the tech file, disjoint on every plane.
    fn paint(&self) -> Result<Vec<(&'static str, Region)>> {
        let active = self.diff.union(&self.tap);

        // shapes without a Magic type
        self.fault(
            &active.difference(&self.nsdm.union(&self.psdm)),
            "diff or tap outside nsdm and psdm",
        )?;
        self.fault(
            &active.intersection(&self.nsdm).intersection(&self.psdm),
            "diff or tap under both nsdm and psdm",
        )?;
        self.fault(&self.diff.intersection(&self.tap), "diff overlapping tap")?;
        self.fault(&self.poly.intersection(&self.tap), "poly over tap")?;
        self.fault(
            &self.licon.difference(&active.union(&self.poly)),
            "licon1 off diff, tap and poly",
        )?;
        self.fault(
            &self.licon.intersection(&self.diff).intersection(&self.poly),
            "licon1 on a gate",
        )?;
        self.fault(
            &self.licon.union(&self.mcon).difference(&self.li),
            "licon1 or mcon outside li1",
        )?;

        // gates by implant and threshold layer
        let gate = self.diff.intersection(&self.poly);
        let ngate = gate.intersection(&self.nsdm);
        let pgate = gate.intersection(&self.psdm);
        self.fault(
            &pgate.intersection(&self.lvtn).intersection(&self.hvtp),
            "pfet gate under both lvtn and hvtp",
        )?;
        let nfet = ngate.difference(&self.lvtn);
        let pfet = pgate.difference(&self.lvtn).difference(&self.hvtp);
        let pfet_hvt = pgate.intersection(&self.hvtp);

        // vias drawn as Magic's contact area
        let via_area = self.via.sized(VIA_BORDER, VIA_BORDER);
        self.fault(
            &self.mcon.union(&via_area).difference(&self.met1),
            "mcon outside met1, or via short of met1 enclosure",
        )?;
        self.fault(&via_area.difference(&self.met2), "via short of met2 enclosure")?;

        // upper vias, each inside both of its metals
        let via2_area = self.via2.sized(VIA2_BORDER, VIA2_BORDER);
        let via3_area = self.via3.sized(VIA3_BORDER, VIA3_BORDER);
        let via4_area = self.via4.sized(VIA4_BORDER, VIA4_BORDER);
        let upper = [
            ("via2", &via2_area, [("met2", &self.met2), ("met3", &self.met3)]),
            ("via3", &via3_area, [("met3", &self.met3), ("met4", &self.met4)]),
            ("via4", &via4_area, [("met4", &self.met4), ("met5", &self.met5)]),
        ];
        for (via, area, metals) in upper {
            for (metal, region) in metals {
                self.fault(&area.difference(region), &format!("{via} short of {metal} enclosure"))?;
            }
        }

        // Contacts are written at the cut itself. Magic's squares-grid rules for licon1 and mcon have no
        // border and a 0.17 um cut, so each contact area gives back exactly the drawn cut.
        let cut = |under: &Region, implant: &Region| self.licon.intersection(under).intersection(implant);
        let bare = |under: &Region, implant: &Region| {
            under
                .intersection(implant)
                .difference(&self.poly)
                .difference(&self.licon)
        };

        // Magic needs pwell paint under a VNB label, as the kit's own .mag files have
        let pwell_pins = self.cell.region(Layer::pin("pwell")?);

        // sc types keep the standard-cell contact-to-gate rule and bring areaid.sc back. Note that Magic
        // extracts sc gates narrower than 0.42 um as the special_ models, as the kit's netlists have them.
        let paint = vec![
            ("nwell", self.nwell.clone()),
            ("pwell", self.pwell.union(&pwell_pins).difference(&self.nwell)),
            ("nmos", nfet.difference(&self.stdcell)),
            ("scnmos", nfet.intersection(&self.stdcell)),
            ("pmos", pfet.difference(&self.stdcell)),
            ("scpmos", pfet.intersection(&self.stdcell)),
            ("scpmoshvt", pfet_hvt.intersection(&self.stdcell)),
            ("pmoslvt", pgate.intersection(&self.lvtn)),
            ("pmoshvt", pfet_hvt.difference(&self.stdcell)),
            ("nmoslvt", ngate.intersection(&self.lvtn)),
            ("ndiff", bare(&self.diff, &self.nsdm)),
            ("pdiff", bare(&self.diff, &self.psdm)),
            ("ndiffc", cut(&self.diff, &self.nsdm)),
            ("pdiffc", cut(&self.diff, &self.psdm)),
            ("psubdiff", bare(&self.tap, &self.psdm)),
            ("nsubdiff", bare(&self.tap, &self.nsdm)),
            ("psubdiffcont", cut(&self.tap, &self.psdm)),
            ("nsubdiffcont", cut(&self.tap, &self.nsdm)),
            ("poly", self.poly.difference(&self.diff).difference(&self.licon)),
            ("polycont", self.licon.intersection(&self.poly)),
            ("locali", self.li.difference(&self.licon).difference(&self.mcon)),
            ("viali", self.mcon.clone()),
            ("metal1", self.met1.difference(&self.mcon).difference(&via_area)),
            ("via1", via_area.clone()),
            ("metal2", self.met2.difference(&via_area).difference(&via2_area)),
            ("via2", via2_area.clone()),
            ("metal3", self.met3.difference(&via2_area).difference(&via3_area)),
            ("via3", via3_area.clone()),
            ("metal4", self.met4.difference(&via3_area).difference(&via4_area)),
            ("via4", via4_area.clone()),
            ("metal5", self.met5.difference(&via4_area)),
        ];
        Ok(paint)
    }

    /// Port labels, numbered inputs first, then supplies, then outputs.
    fn labels(&self) -> Result<Vec<String>> {
        for label in &self.cell.labels {
            if !LABELLED.iter().any(|(name, _)| *name == label.layer.name) {
                return Err(Error::Geometry(format!(
                    "{}: label {} on {}, which has no Magic label type",
                    self.cell.name, label.text, label.layer
                )));
            }
            if label.text.is_empty() || label.text.chars().any(char::is_whitespace) {
                return Err(Error::Geometry(format!(
                    "{}: label '{}' is empty or holds a space",
                    self.cell.name, label.text
                )));
            }
        }

        // one port rectangle per rectangle of each pin piece
        let mut entries: BTreeSet<(&str, &str, Rect)> = BTreeSet::new();
        for &(name, kind) in LABELLED {
            let labels: Vec<&Label> = self.cell.labels.iter().filter(|l| l.layer.name == name).collect();
            let texts_in = |area: &Region| -> BTreeSet<&str> {
                labels
                    .iter()
                    .filter(|l| holds(area, l.at))
                    .map(|l| l.text.as_str())
                    .collect()
            };
            let pins = self.cell.region(Layer::pin(name)?);
            let drawn = self.cell.region(Layer::drawing(name)?);
            for piece in pins.pieces() {
                // a pin piece without text takes the text of the shape it sits on
                let mut texts = texts_in(&piece);
                if texts.is_empty() {
                    texts = texts_in(&pieces_over(&drawn, &piece));
                }
                if texts.is_empty() {
                    let rect = piece.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
                    return Err(Error::Geometry(format!(
                        "{}: {name}.pin shape at {} carries no label",
                        self.cell.name,
                        show(&rect)
                    )));
                }
                for text in texts {
                    entries.extend(piece.rects().iter().map(|rect| (text, kind, *rect)));
                }
            }
            for label in labels.iter().filter(|l| !holds(&pins, l.at)) {
                let at = label.at;
                entries.insert((label.text.as_str(), kind, Rect::new(at.x, at.y, at.x, at.y)));
            }
        }

        let mut directions: BTreeMap<&str, Direction> = BTreeMap::new();
        for label in &self.cell.labels {
            let direction = self.direction(label);
            let known = directions.entry(label.text.as_str()).or_insert(direction);
            *known = (*known).max(direction);
        }
        let power: BTreeSet<&str> = self
            .cell
            .labels
            .iter()
            .filter(|l| self.is_power(l))
            .map(|l| l.text.as_str())
            .collect();
        // signals in the order of their first labels, supplies by name
        let first = |text: &str| self.cell.labels.iter().position(|l| l.text == text).unwrap_or(0);
        let mut order: Vec<(Direction, &str)> = directions.iter().map(|(text, d)| (*d, *text)).collect();
        order.sort_by_key(|&(direction, text)| match direction {
            Direction::Supply => (direction, 0, text),
            _ => (direction, first(text), text),
        });
        let index = |text: &str| order.iter().position(|(_, t)| *t == text).unwrap_or(0) + 1;

        let mut entries: Vec<_> = entries.into_iter().collect();
        entries.sort_by_key(|(text, kind, rect)| (index(text), *kind, *rect));
        let mut lines = Vec::new();
        for (text, kind, rect) in entries {
            let [x0, y0, x1, y1] = self.units(&rect)?;
            lines.push(format!("rlabel {kind} s {x0} {y0} {x1} {y1} 0 {text}"));
            let direction = directions[text];
            let role = match direction {
                Direction::Input => "signal input",
                Direction::Output => "signal output",
                Direction::Supply if power.contains(text) => "power bidirectional",
                Direction::Supply => "ground bidirectional",
            };
            let shape = if direction == Direction::Supply && kind == "metal1" {
                " abutment"
            } else {
                ""
            };
            lines.push(format!("port {} nsew {role}{shape}", index(text)));
        }
        Ok(lines)
    }

    fn is_power(&self, label: &Label) -> bool {
        label.layer.name == "nwell" || POWER.contains(&label.text.as_str())
    }

    fn direction(&self, label: &Label) -> Direction {
        let name = label.layer.name;
        if name == "nwell" || name == "pwell" || self.is_power(label) || GROUND.contains(&label.text.as_str()) {
            Direction::Supply
        } else if self.reaches_diffusion(name, label.at) {
            Direction::Output
        } else {
            Direction::Input
        }
    }

    /// True when the net under a label lands on a diff contact.
    fn reaches_diffusion(&self, name: &str, at: Point) -> bool {
        let metals = [&self.li, &self.met1, &self.met2, &self.met3, &self.met4, &self.met5];
        let cuts = [&self.mcon, &self.via, &self.via2, &self.via3, &self.via4];
        let Some(level) = ["li1", "met1", "met2", "met3", "met4", "met5"]
            .iter()
            .position(|n| *n == name)
        else {
            return false;
        };

        // walk the net up and down the stack until it stops growing
        let mut net = vec![Region::new(); metals.len()];
        net[level] = piece_at(metals[level], at);
        loop {
            let before = net.clone();
            for (lower, cut) in cuts.iter().enumerate() {
                let up = net[lower].intersection(cut);
                let down = net[lower + 1].intersection(cut);
                net[lower + 1] = net[lower + 1].union(&pieces_over(metals[lower + 1], &up));
                net[lower] = net[lower].union(&pieces_over(metals[lower], &down));
            }
            if net == before {
                break;
            }
        }
        net[0].overlaps(&self.licon.intersection(&self.diff))
    }
}

fn holds(region: &Region, at: Point) -> bool {
    region.rects().iter().any(|r| r.contains_point(at))
}

/// The connected pieces of a region that hold a point, edges included.
fn piece_at(region: &Region, at: Point) -> Region {
    let mut found = Region::new();
    for piece in region.pieces() {
        if holds(&piece, at) {
            found = found.union(&piece);
        }
    }
    found
}

/// The connected pieces of a region that share area with another.
fn pieces_over(region: &Region, other: &Region) -> Region {
    let mut found = Region::new();
    for piece in region.pieces() {
        if piece.overlaps(other) {
            found = found.union(&piece);
        }
    }
    found
}

fn show(rect: &Rect) -> String {
    format!(
        "({}, {}) to ({}, {}) um",
        um(rect.x0),
        um(rect.y0),
        um(rect.x1),
        um(rect.y1)
    )
}

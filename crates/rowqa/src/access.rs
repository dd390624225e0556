use geom::lef::{Macro, Pin, PinUse};
use geom::tech::TrackGrid;
use geom::{Cell, Coord, Layer, Rect, Region};

use crate::{CellViews, Context, Finding};

const RULE: &str = "access.pin";
const TOGETHER: &str = "access.together";

/// Landings the search for all pins together may try in one group of pins.
const STEPS: usize = 100_000;

/// Where one signal pin can be landed on: an mcon with its met1 pad on an li1
/// pin, a via from met2 with its met1 pad on a met1 pin.
#[derive(Clone, Debug)]
pub struct PinAccess {
    /// li1 or met1
    pub layer: &'static str,
    pub metal: Region,
    /// landing positions on the grid and on the tracks
    pub points: usize,
    /// most landings that can be placed without their pads overlapping
    pub separate: usize,
    /// met1 pads of every legal landing, both pad shapes at each point
    pub pads: Vec<Rect>,
}

pub fn check(context: &Context, cell: &CellViews) -> Vec<Finding> {
    let Some(abstract_) = cell.abstract_ else {
        return vec![Finding::error(
            RULE,
            cell.name,
            "no LEF macro, so the signal pins and their access are unknown",
        )];
    };
    let found = access(context, cell, abstract_);
    let mut findings: Vec<Finding> = found
        .iter()
        .filter_map(|(pin, access)| judge(cell.name, pin, access.as_ref()))
        .collect();
    findings.extend(together(context, cell.name, &found));
    findings
}

/// Access of every signal pin of a cell; None for a pin with neither li1 nor met1.
pub fn access<'a>(context: &Context, cell: &CellViews, abstract_: &'a Macro) -> Vec<(&'a Pin, Option<PinAccess>)> {
    let metal = Metal::of(context, cell.layout, abstract_);
    let li1_pieces = cell.layout.map(|layout| layout.region(layer("li1")).pieces());
    let met1_pieces = cell.layout.map(|layout| {
        layout
            .region(layer("met1"))
            .union(&layout.region(layer("met1.pin")))
            .pieces()
    });
    abstract_
        .pins
        .iter()
        .filter(|pin| pin.use_ == PinUse::Signal)
        .map(|pin| {
            let li1 = pin_metal(cell.layout, li1_pieces.as_deref(), pin, "li1");
            if !li1.is_empty() {
                let others = metal.others(pin, &li1, &Region::new());
                let (points, separate, pads) = count(context, &li1, &others);
                let found = PinAccess {
                    layer: "li1",
                    metal: li1,
                    points,
                    separate,
                    pads,
                };
                return (pin, Some(found));
            }

            let met1 = pin_metal(cell.layout, met1_pieces.as_deref(), pin, "met1");
            if met1.is_empty() {
                return (pin, None);
            }
            let others = metal.others(pin, &Region::new(), &met1);
            let tech = &context.tech;
            let (points, separate, pads) = vias(context, &met1, &others, tech.tracks("met1"), tech.tracks("met2"));
            let found = PinAccess {
                layer: "met1",
                metal: met1,
                points,
                separate,
                pads,
            };
            (pin, Some(found))
        })
        .collect()
}

fn judge(cell: &str, pin: &Pin, found: Option<&PinAccess>) -> Option<Finding> {
    let Some(found) = found else {
        let port = match pin.shapes.first() {
            Some((layer, _)) => format!("its LEF port is on {layer}"),
            None => "its LEF port has no shapes".to_string(),
        };
        let finding = Finding::error(
            RULE,
            cell,
            format!(
                "pin {}: no li1 or met1 under the pin ({port}), so its access cannot be judged",
                pin.name
            ),
        );
        return Some(match pin.shapes.first() {
            Some((layer, rect)) => finding.on(&layer.to_string(), *rect),
            None => finding,
        });
    };

    let finding = if found.points == 0 {
        let landing = match found.layer {
            "li1" => "no mcon on a met1 track fits its li1 with a legal met1 landing",
            _ => "no via on a met1 and met2 track crossing fits its met1 with a legal met1 landing",
        };
        Finding::error(
            RULE,
            cell,
            format!("pin {}: off track, 0 access points ({landing})", pin.name),
        )
    } else if found.separate < 2 {
        Finding::warning(
            RULE,
            cell,
            format!(
                "pin {}: dense block, {} separate access point ({} positions), where two are wanted",
                pin.name, found.separate, found.points
            ),
        )
    } else {
        return None;
    };
    match found.metal.bbox() {
        Some(shape) => Some(finding.on(found.layer, shape)),
        None => Some(finding),
    }
}

/// The pieces of `name` (li1 or met1) that the layout labels with the pin's
/// name, else the LEF pin's shapes on that layer.
fn pin_metal(layout: Option<&Cell>, pieces: Option<&[Region]>, pin: &Pin, name: &str) -> Region {
    if let (Some(layout), Some(pieces)) = (layout, pieces) {
        let (text, drawn) = (layer(&format!("{name}.label")), layer(&format!("{name}.pin")));
        let labels: Vec<_> = layout
            .labels
            .iter()
            .filter(|label| label.text == pin.name)
            .filter(|label| label.layer == text || label.layer == drawn)
            .collect();
        let mut labelled = Region::new();
        for piece in pieces {
            let under = labels
                .iter()
                .any(|label| piece.rects().iter().any(|rect| rect.contains_point(label.at)));
            if under {
                labelled = labelled.union(piece);
            }
        }
        if !labelled.is_empty() {
            return labelled;
        }
    }

    let rects: Vec<Rect> = pin
        .shapes
        .iter()
        .filter(|(layer, _)| layer.name == name)
        .map(|(_, rect)| *rect)
        .collect();
    Region::from_rects(&rects)
}

/// met1 of the cell by connected piece, its mcons and the row's rails.
struct Metal {
    pieces: Vec<Region>,
    contacts: Vec<Region>,
    rails: [Rect; 2],
}

impl Metal {
    fn of(context: &Context, layout: Option<&Cell>, abstract_: &Macro) -> Metal {
        let tech = &context.tech;
        let mut extent = Rect::new(0, 0, abstract_.size.0, abstract_.size.1);
        let drawn = match layout {
            Some(layout) => {
                if let Some(bbox) = layout.bbox() {
                    extent = Rect::new(
                        extent.x0.min(bbox.x0),
                        extent.y0.min(bbox.y0),
                        extent.x1.max(bbox.x1),
                        extent.y1.max(bbox.y1),
                    );
                }
                layout.region(layer("met1")).union(&layout.region(layer("met1.pin")))
            }
            None => {
                let shapes = abstract_.pins.iter().flat_map(|pin| &pin.shapes).chain(&abstract_.obs);
                let rects: Vec<Rect> = shapes
                    .filter(|(layer, _)| layer.name == "met1")
                    .map(|(_, rect)| *rect)
                    .collect();
                Region::from_rects(&rects)
            }
        };

        // rails run on past both side edges in a row
        let half = tech.met1_rail_half;
        let (left, right) = (extent.x0 - tech.row_height, extent.x1 + tech.row_height);
        Metal {
            pieces: drawn.pieces(),
            contacts: layout
                .map(|layout| layout.region(layer("mcon")).pieces())
                .unwrap_or_default(),
            rails: [
                Rect::new(left, -half, right, half),
                Rect::new(left, tech.row_height - half, right, tech.row_height + half),
            ],
        }
    }

    /// Every rectangle a landing of this pin must keep clear of.
    ///
    /// The pin's own met1 is left out, since a pad may land on it: that is the
    /// met1 of the LEF pin, the labelled met1 of a met1 pin and, in the layout,
    /// met1 over an mcon on the pin's li1.
    fn others(&self, pin: &Pin, li1: &Region, met1: &Region) -> Vec<Rect> {
        let own: Vec<Rect> = pin
            .shapes
            .iter()
            .filter(|(layer, _)| layer.name == "met1")
            .map(|(_, rect)| *rect)
            .collect();
        let mut own = Region::from_rects(&own).union(met1);
        for contact in self.contacts.iter().filter(|contact| contact.overlaps(li1)) {
            own = own.union(contact);
        }

        let mut rects: Vec<Rect> = self
            .pieces
            .iter()
            .filter(|piece| !piece.overlaps(&own))
            .flat_map(|piece| piece.rects().iter().copied())
            .collect();
        rects.extend(self.rails);
        rects
    }
}

/// Access points of one pin's li1, the most of them whose pads do not overlap, and their legal pads.
fn count(context: &Context, li1: &Region, metal: &[Rect]) -> (usize, usize, Vec<Rect>) {
    let tech = &context.tech;
    let size = tech.rule("ct.1");
    let enclosure = tech.rule("m1.4");
    let end = tech.rule("m1.5");
    let space = tech.rule("m1.2");
    let tracks = tech.tracks("met1");
    let grid = tech.grid;
    let half = size / 2;

    let Some(bbox) = li1.bbox() else {
        return (0, 0, Vec::new());
    };
    let first = ceiling(bbox.y0 + half - tracks.y_offset, tracks.y_pitch);
    let last = (bbox.y1 - half - tracks.y_offset).div_euclid(tracks.y_pitch);
    let left = ceiling(bbox.x0 + half, grid) * grid;

    // Pads on neighbouring tracks never overlap, because the tallest pad
    // (ct.1 plus m1.5 on both ends, 0.29 um) is shorter than the 0.34 um track
    // pitch, so each track is counted on its own.
    let mut points = 0;
    let mut separate = 0;
    let mut landings = Vec::new();
    for track in first..=last {
        let y = tracks.y_offset + track * tracks.y_pitch;
        let mut spans = Vec::new();
        let mut x = left;
        while x + half <= bbox.x1 {
            let mcon = Rect::centred(x, y, size, size);
            if li1.contains_rect(&mcon) {
                let pads = [mcon.sized(end, enclosure), mcon.sized(enclosure, end)];
                let legal: Vec<Rect> = pads.into_iter().filter(|pad| clear(pad, metal, space)).collect();
                if !legal.is_empty() {
                    points += 1;
                }
                spans.extend(legal.iter().map(|pad| (pad.x0, pad.x1)));
                landings.extend(legal);
            }
            x += grid;
        }
        separate += most_apart(spans);
    }
    (points, separate, landings)
}

/// Via positions of one met1 pin, the most of them whose pads do not overlap, and their legal pads.
///
/// The via is centred on a crossing of a met1 track (`rows`) and a met2 track
/// (`columns`) and must sit inside the pin's met1. Its met1 pad may run past the
/// pin, as a router adds that metal, but must keep m1.2 from other metal: the
/// kit's met1 pins are 0.23 um tall pads joined by a 0.14 um strap, which no
/// 0.26 um pad fits.
fn vias(
    context: &Context,
    met1: &Region,
    metal: &[Rect],
    rows: TrackGrid,
    columns: TrackGrid,
) -> (usize, usize, Vec<Rect>) {
    let tech = &context.tech;
    let size = tech.rule("via.1a");
    let enclosure = tech.rule("via.4a");
    let end = tech.rule("via.5a");
    let space = tech.rule("m1.2");
    let grid = tech.grid;
    let half = size / 2;

    let Some(bbox) = met1.bbox() else {
        return (0, 0, Vec::new());
    };
    let first = ceiling(bbox.y0 + half - rows.y_offset, rows.y_pitch);
    let last = (bbox.y1 - half - rows.y_offset).div_euclid(rows.y_pitch);
    let left = ceiling(bbox.x0 + half - columns.x_offset, columns.x_pitch);
    let right = (bbox.x1 - half - columns.x_offset).div_euclid(columns.x_pitch);

    // The tallest pad (via.1a plus via.5a on both ends, 0.32 um) is shorter than
    // the 0.34 um met1 pitch, so each met1 track is counted on its own.
    let mut points = 0;
    let mut separate = 0;
    let mut landings = Vec::new();
    for track in first..=last {
        let y = rows.y_offset + track * rows.y_pitch;
        let mut spans = Vec::new();
        for column in left..=right {
            let x = columns.x_offset + column * columns.x_pitch;
            let via = Rect::centred(x, y, size, size);
            if x % grid != 0 || y % grid != 0 || !met1.contains_rect(&via) {
                continue;
            }
            let pads = [via.sized(end, enclosure), via.sized(enclosure, end)];
            let legal: Vec<Rect> = pads.into_iter().filter(|pad| clear(pad, metal, space)).collect();
            if !legal.is_empty() {
                points += 1;
            }
            spans.extend(legal.iter().map(|pad| (pad.x0, pad.x1)));
            landings.extend(legal);
        }
        separate += most_apart(spans);
    }
    (points, separate, landings)
}

/// True when the pad keeps `space` from every rectangle.
fn clear(pad: &Rect, metal: &[Rect], space: Coord) -> bool {
    metal.iter().all(|rect| apart(pad, rect, space))
}

/// True when two rectangles are `space` apart, corners measured straight.
fn apart(first: &Rect, second: &Rect, space: Coord) -> bool {
    let dx = (second.x0 - first.x1).max(first.x0 - second.x1).max(0);
    let dy = (second.y0 - first.y1).max(first.y0 - second.y1).max(0);
    dx * dx + dy * dy >= space * space
}

/// An error for each group of pins that cannot all land at once, each pin
/// on one of its own landings with every pair of pads m1.2 apart.
pub fn together(context: &Context, cell: &str, found: &[(&Pin, Option<PinAccess>)]) -> Vec<Finding> {
    together_within(context, cell, found, STEPS)
}

fn together_within(context: &Context, cell: &str, found: &[(&Pin, Option<PinAccess>)], bound: usize) -> Vec<Finding> {
    // pins without a landing are access.pin errors already
    let pins: Vec<(&Pin, &PinAccess)> = found
        .iter()
        .filter_map(|(pin, access)| Some((*pin, access.as_ref()?)))
        .filter(|(_, access)| !access.pads.is_empty())
        .collect();
    let space = context.tech.rule("m1.2");
    let landings = Landings::of(&pins, space, context.tech.grid);

    let mut search = Search {
        landings: &landings,
        blocked: vec![0; landings.pads.len()],
        steps: 0,
        bound,
    };
    let mut findings = Vec::new();
    for mut group in landings.groups() {
        search.steps = 0;
        let outcome = search.place(&mut group);
        let problem = match outcome {
            Outcome::Placed => continue,
            Outcome::Blocked => format!(
                "no choice of one landing per pin keeps m1.2 ({} um) among all of them",
                microns(space)
            ),
            Outcome::Undecided => format!(
                "undecided, the search for one landing per pin stopped after {bound} steps without a legal choice"
            ),
        };
        let names: Vec<&str> = group.iter().map(|&pin| pins[pin].0.name.as_str()).collect();
        let finding = Finding::error(TOGETHER, cell, format!("pins {}: {problem}", names.join(", ")));
        let metal = group
            .iter()
            .fold(Region::new(), |all, &pin| all.union(&pins[pin].1.metal));
        let layers: Vec<&str> = group.iter().map(|&pin| pins[pin].1.layer).collect();
        let name = if layers.iter().all(|&name| name == "met1") {
            "met1"
        } else {
            "li1"
        };
        findings.push(match metal.bbox() {
            Some(shape) => finding.on(name, shape),
            None => finding,
        });
    }
    findings
}

/// Every pin's landings with the landings of other pins that each one rules out.
struct Landings {
    pads: Vec<Rect>,
    owner: Vec<usize>,
    conflicts: Vec<Vec<usize>>,
    /// landings left to each pin after thinning, none for a free pin
    choices: Vec<Vec<usize>>,
}

impl Landings {
    fn of(pins: &[(&Pin, &PinAccess)], space: Coord, grid: Coord) -> Landings {
        let mut pads: Vec<Rect> = Vec::new();
        let mut owner = Vec::new();
        for (pin, (_, access)) in pins.iter().enumerate() {
            pads.extend(&access.pads);
            owner.extend(std::iter::repeat_n(pin, access.pads.len()));
        }

        // A pin with a landing that rules out no landing of another pin takes it
        // and leaves the search, so its other landings no longer rule out any.
        // This is judged on runs of pads, because the kit's wide pins give
        // thousands of 5 nm positions.
        let runs = runs(&pads, &owner, grid);
        let mut free = vec![false; pins.len()];
        loop {
            let mut freed = Vec::new();
            for run in runs.iter().filter(|run| !free[run.pin]) {
                let mut blocked: Vec<(Coord, Coord)> = runs
                    .iter()
                    .filter(|other| other.pin != run.pin && !free[other.pin])
                    .filter_map(|other| run.ruled_out(other, space))
                    .collect();
                if run.open(&mut blocked, grid) {
                    freed.push(run.pin);
                }
            }
            if freed.is_empty() {
                break;
            }
            for pin in freed {
                free[pin] = true;
            }
        }
        let (pads, owner): (Vec<Rect>, Vec<usize>) = pads.into_iter().zip(owner).filter(|&(_, pin)| !free[pin]).unzip();

        let mut conflicts = vec![Vec::new(); pads.len()];
        near(&pads, space, |first, second| {
            if owner[first] != owner[second] {
                conflicts[first].push(second);
                conflicts[second].push(first);
            }
        });
        for list in &mut conflicts {
            list.sort_unstable();
        }

        // A landing is dropped when another landing of the same pin rules out
        // no more than it does, so a wide pin keeps only the few positions that
        // differ toward its neighbours.
        let mut choices = vec![Vec::new(); pins.len()];
        let mut landings: Vec<usize> = (0..pads.len()).collect();
        landings.sort_by_key(|&landing| conflicts[landing].len());
        for landing in landings {
            let kept: &mut Vec<usize> = &mut choices[owner[landing]];
            if !kept.iter().any(|&other| within(&conflicts[other], &conflicts[landing])) {
                kept.push(landing);
            }
        }

        Landings {
            pads,
            owner,
            conflicts,
            choices,
        }
    }

    /// Pins joined by conflicts between their kept landings, each group in pin order.
    fn groups(&self) -> Vec<Vec<usize>> {
        fn find(root: &mut [usize], mut pin: usize) -> usize {
            while root[pin] != pin {
                root[pin] = root[root[pin]];
                pin = root[pin];
            }
            pin
        }

        let mut root: Vec<usize> = (0..self.choices.len()).collect();
        let mut kept = vec![false; self.pads.len()];
        for &landing in self.choices.iter().flatten() {
            kept[landing] = true;
        }
        for &landing in self.choices.iter().flatten() {
            for &other in self.conflicts[landing].iter().filter(|&&other| kept[other]) {
                let (first, second) = (find(&mut root, self.owner[landing]), find(&mut root, self.owner[other]));
                root[first.max(second)] = first.min(second);
            }
        }

        let mut groups: Vec<Vec<usize>> = vec![Vec::new(); self.choices.len()];
        for pin in (0..self.choices.len()).filter(|&pin| !self.choices[pin].is_empty()) {
            let top = find(&mut root, pin);
            groups[top].push(pin);
        }
        groups.retain(|group| !group.is_empty());
        groups
    }
}

/// One pin's pads of one shape on one track, at consecutive grid positions.
struct Run {
    pin: usize,
    /// the pad at the first position
    pad: Rect,
    /// left edge of the pad at the last position
    last: Coord,
}

impl Run {
    /// Left edges of this run's pads that some pad of `other` comes nearer than
    /// `space` to, as an open interval. Pads at neighbouring positions overlap,
    /// so the nearest pad of `other` is as near as the whole run of it.
    fn ruled_out(&self, other: &Run, space: Coord) -> Option<(Coord, Coord)> {
        let dy = (other.pad.y0 - self.pad.y1).max(self.pad.y0 - other.pad.y1).max(0);
        if dy >= space {
            return None;
        }
        let mut reach = 0;
        while reach * reach + dy * dy < space * space {
            reach += 1;
        }
        let end = other.last + other.pad.width();
        Some((other.pad.x0 - self.pad.width() - reach, end + reach))
    }

    /// True when some position of the run lies outside every interval.
    fn open(&self, blocked: &mut [(Coord, Coord)], grid: Coord) -> bool {
        blocked.sort_unstable();
        let mut at = self.pad.x0;
        for &(low, high) in blocked.iter() {
            if low >= at || at > self.last {
                break;
            }
            if high > at {
                at = self.pad.x0 + ceiling(high - self.pad.x0, grid) * grid;
            }
        }
        at <= self.last
    }
}

fn runs(pads: &[Rect], owner: &[usize], grid: Coord) -> Vec<Run> {
    let mut order: Vec<usize> = (0..pads.len()).collect();
    order.sort_by_key(|&landing| {
        let pad = pads[landing];
        (owner[landing], pad.y0, pad.y1, pad.width(), pad.x0)
    });
    let mut runs: Vec<Run> = Vec::new();
    for landing in order {
        let (pad, pin) = (pads[landing], owner[landing]);
        match runs.last_mut() {
            Some(run)
                if run.pin == pin
                    && (run.pad.y0, run.pad.y1, run.pad.width()) == (pad.y0, pad.y1, pad.width())
                    && pad.x0 == run.last + grid =>
            {
                run.last = pad.x0;
            }
            _ => runs.push(Run { pin, pad, last: pad.x0 }),
        }
    }
    runs
}

/// Calls `visit` on every pair of rectangles nearer than `space`, swept along x.
fn near(rects: &[Rect], space: Coord, mut visit: impl FnMut(usize, usize)) {
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&index| rects[index].x0);
    for (rank, &first) in order.iter().enumerate() {
        for &second in &order[rank + 1..] {
            if rects[second].x0 >= rects[first].x1 + space {
                break;
            }
            if !apart(&rects[first], &rects[second], space) {
                visit(first, second);
            }
        }
    }
}

/// True when every item of the sorted `inner` is in the sorted `outer`.
fn within(inner: &[usize], outer: &[usize]) -> bool {
    let mut rest = outer.iter();
    inner.iter().all(|item| rest.any(|other| other == item))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Outcome {
    Placed,
    Blocked,
    Undecided,
}

/// Backtracking over pins, with a count of landings tried.
struct Search<'a> {
    landings: &'a Landings,
    /// chosen landings that rule out each landing
    blocked: Vec<u32>,
    steps: usize,
    bound: usize,
}

impl Search<'_> {
    /// Places a landing for every pin left, the pin with fewest open landings first.
    fn place(&mut self, left: &mut Vec<usize>) -> Outcome {
        let landings = self.landings;
        let open = |blocked: &[u32], pin: usize| -> Vec<usize> {
            landings.choices[pin]
                .iter()
                .copied()
                .filter(|&landing| blocked[landing] == 0)
                .collect()
        };
        let Some((position, open)) = left
            .iter()
            .map(|&pin| open(&self.blocked, pin))
            .enumerate()
            .min_by_key(|(_, open)| open.len())
        else {
            return Outcome::Placed;
        };

        let pin = left.remove(position);
        let mut outcome = Outcome::Blocked;
        for landing in open {
            if self.steps == self.bound {
                outcome = Outcome::Undecided;
                break;
            }
            self.steps += 1;
            for &other in &landings.conflicts[landing] {
                self.blocked[other] += 1;
            }
            outcome = self.place(left);
            for &other in &landings.conflicts[landing] {
                self.blocked[other] -= 1;
            }
            if outcome != Outcome::Blocked {
                break;
            }
        }
        left.insert(position, pin);
        outcome
    }
}

fn microns(value: Coord) -> String {
    format!("{:.3}", value as f64 / 1000.0)
}

/// Most spans that can be picked with no two sharing any length.
fn most_apart(mut spans: Vec<(Coord, Coord)>) -> usize {
    spans.sort_by_key(|&(start, stop)| (stop, start));
    let mut picked = 0;
    let mut reach = Coord::MIN;
    for (start, stop) in spans {
        if start >= reach {
            picked += 1;
            reach = stop;
        }
    }
    picked
}

fn ceiling(value: Coord, step: Coord) -> Coord {
    -(-value).div_euclid(step)
}

fn layer(name: &str) -> Layer {
    Layer::parse(name).expect("kit layer")
}

#[cfg(test)]
mod tests {
    use geom::lef::{Direction, Pin, PinUse};
    use geom::tech::Tech;

    use super::*;
    use crate::profile::Profiles;
    use crate::Severity;

    const WIDTH: Coord = 2760;

    // met1 track at y = 1.19 um and the mcon that sits on it
    const TRACK: Coord = 1190;
    const LOW: Coord = TRACK - 85;
    const HIGH: Coord = TRACK + 85;

    fn context() -> Context {
        Context {
            tech: Tech::parse(include_str!("../../../tech/sky130hd.toml")).unwrap(),
            profiles: Profiles::default(),
        }
    }

    fn signal(name: &str, li1: &[Rect]) -> Pin {
        Pin {
            name: name.into(),
            direction: Direction::Input,
            use_: PinUse::Signal,
            shape_abutment: false,
            gate_area: None,
            diff_area: None,
            shapes: li1.iter().map(|&rect| (layer("li1"), rect)).collect(),
        }
    }

    fn rail(name: &str, use_: PinUse, y: Coord) -> Pin {
        Pin {
            name: name.into(),
            direction: Direction::Inout,
            use_,
            shape_abutment: true,
            gate_area: None,
            diff_area: None,
            shapes: vec![(layer("met1"), Rect::new(0, y - 240, WIDTH, y + 240))],
        }
    }

    fn abstract_of(pins: Vec<Pin>) -> Macro {
        let mut all = vec![rail("VGND", PinUse::Ground, 0), rail("VPWR", PinUse::Power, 2720)];
        all.extend(pins);
        Macro {
            name: "cell".into(),
            class: "CORE".into(),
            size: (WIDTH, 2720),
            site: "unithd".into(),
            symmetry: "X Y".into(),
            pins: all,
            obs: Vec::new(),
        }
    }

    /// A layout with the rails and each pin's li1 labelled at its first rectangle.
    fn layout_of(abstract_: &Macro) -> Cell {
        let mut cell = Cell::new(&abstract_.name);
        for pin in &abstract_.pins {
            for (shape_layer, rect) in &pin.shapes {
                cell.add_rect(*shape_layer, *rect);
            }
            if let Some((shape_layer, rect)) = pin.shapes.first() {
                let label = if shape_layer.name == "li1" {
                    "li1.label"
                } else {
                    "met1.label"
                };
                let centre = rect.centre();
                cell.add_label(layer(label), &pin.name, centre.x, centre.y);
            }
        }
        cell
    }

    fn run(abstract_: &Macro, layout: Option<&Cell>) -> Vec<Finding> {
        let views = CellViews {
            name: "cell",
            layout,
            abstract_: Some(abstract_),
        };
        check(&context(), &views)
    }

    fn counts(abstract_: &Macro, layout: Option<&Cell>) -> Vec<(String, usize, usize)> {
        let views = CellViews {
            name: "cell",
            layout,
            abstract_: Some(abstract_),
        };
        access(&context(), &views, abstract_)
            .into_iter()
            .map(|(pin, found)| {
                let found = found.expect("pin has li1 or met1");
                (pin.name.clone(), found.points, found.separate)
            })
            .collect()
    }

    /// Exactly one finding, of this severity, whose message holds the text.
    fn assert_one(findings: &[Finding], severity: Severity, text: &str) {
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!(findings[0].severity, severity);
        assert!(findings[0].message.contains(text), "{}", findings[0].message);
    }

    fn single(li1: Rect) -> (Macro, Cell) {
        let abstract_ = abstract_of(vec![signal("A", &[li1])]);
        let layout = layout_of(&abstract_);
        (abstract_, layout)
    }

    #[test]
    fn mcon_that_just_fits_is_one_point() {
        let (abstract_, layout) = single(Rect::new(1000, LOW, 1170, HIGH));
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 1, 1)]);

        let findings = run(&abstract_, Some(&layout));
        assert_one(&findings, Severity::Warning, "dense block, 1 separate");
        assert_eq!(findings[0].layer.as_deref(), Some("li1"));
        assert_eq!(findings[0].at, Some(Rect::new(1000, LOW, 1170, HIGH)));
    }

    #[test]
    fn pin_five_nm_short_is_off_track() {
        for li1 in [Rect::new(1000, LOW + 5, 1170, HIGH), Rect::new(1000, LOW, 1165, HIGH)] {
            let (abstract_, layout) = single(li1);
            assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 0, 0)]);

            let findings = run(&abstract_, Some(&layout));
            assert_one(&findings, Severity::Error, "off track, 0 access points");
        }
    }

    #[test]
    fn landing_five_nm_too_near_a_rail() {
        // Track 0.51 um: the flat pad starts at 0.395 um, 0.155 um above the kit's rail.
        let li1 = Rect::new(1000, 425, 1170, 595);
        for (rail_top, points) in [(255, 1), (260, 0)] {
            let (abstract_, mut layout) = single(li1);
            layout.add_rect(layer("met1"), Rect::new(0, -240, WIDTH, rail_top));
            assert_eq!(
                counts(&abstract_, Some(&layout)),
                [("A".into(), points, points)],
                "rail to {rail_top}"
            );
        }
    }

    #[test]
    fn rails_come_from_the_row_without_layout_metal() {
        let li1 = Rect::new(1000, 425, 1170, 595);
        for (half, points) in [(255, 1), (260, 0)] {
            let (mut abstract_, _) = single(li1);
            abstract_.pins.retain(|pin| pin.use_ == PinUse::Signal);
            let mut layout = Cell::new("cell");
            layout.add_rect(layer("li1"), li1);
            layout.add_label(layer("li1.label"), "A", 1085, 510);

            let mut context = context();
            context.tech.met1_rail_half = half;
            let views = CellViews {
                name: "cell",
                layout: Some(&layout),
                abstract_: Some(&abstract_),
            };
            let found = access(&context, &views, &abstract_);
            assert_eq!(found[0].1.as_ref().unwrap().points, points, "rail half width {half}");
        }
    }

    #[test]
    fn most_apart_in_either_order() {
        let spans = vec![(0, 100), (50, 60), (60, 200)];
        let mut reversed = spans.clone();
        reversed.reverse();
        assert_eq!(most_apart(spans), 2);
        assert_eq!(most_apart(reversed), 2);
        assert_eq!(most_apart(vec![(0, 100), (95, 200)]), 1);
        assert_eq!(most_apart(Vec::new()), 0);
    }

    #[test]
    fn landing_near_other_metal() {
        let li1 = Rect::new(1000, LOW, 1170, HIGH);

        // beside the upright pad, whose side is at x = 1.2 um
        for (gap, points) in [(140, 1), (135, 0)] {
            let (abstract_, mut layout) = single(li1);
            layout.add_rect(layer("met1"), Rect::new(1200 + gap, 0, 1600, 2720));
            assert_eq!(
                counts(&abstract_, Some(&layout)),
                [("A".into(), points, points)],
                "gap {gap}"
            );
        }

        // Corner to corner the spacing is measured straight: 0.1 um each way is 0.141 um.
        // Metal on the left rules out the flat pad, so only the upright one is judged.
        for (offset, points) in [(100, 1), (95, 0)] {
            let (abstract_, mut layout) = single(li1);
            layout.add_rect(layer("met1"), Rect::new(600, 900, 940 - 135, 1500));
            let corner = (1200 + offset, HIGH + 60 + offset);
            layout.add_rect(
                layer("met1"),
                Rect::new(corner.0, corner.1, corner.0 + 300, corner.1 + 300),
            );
            assert_eq!(
                counts(&abstract_, Some(&layout)),
                [("A".into(), points, points)],
                "offset {offset}"
            );
        }
    }

    #[test]
    fn own_met1_is_no_obstacle() {
        let li1 = Rect::new(1000, LOW, 1170, HIGH);
        let strap = Rect::new(1000, 1400, 1600, 1540);

        // loose met1 above the pin blocks both pads
        let (abstract_, mut layout) = single(li1);
        layout.add_rect(layer("met1"), strap);
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 0, 0)]);

        // tied to the pin through an mcon on its li1 elsewhere
        let (mut abstract_, mut layout) = single(li1);
        layout.add_rect(layer("li1"), Rect::new(1000, HIGH, 1170, 1540));
        layout.add_rect(layer("mcon"), Rect::new(1000, 1370, 1170, 1540));
        layout.add_rect(layer("met1"), strap);
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 1, 1)]);

        // or by the LEF port alone
        abstract_.pins[2].shapes.push((layer("met1"), strap));
        assert_eq!(counts(&abstract_, None), [("A".into(), 1, 1)]);
    }

    #[test]
    fn either_pad_shape_will_do() {
        let li1 = Rect::new(1000, LOW, 1170, HIGH);

        // Metal above the pin rules out the upright pad, metal beside it the flat one.
        let above = Rect::new(900, HIGH + 30 + 140, 1300, 1900);
        let beside = Rect::new(1200 + 140, 900, 1800, 1500);
        for blocks in [[above, beside], [beside, above]] {
            let (abstract_, mut layout) = single(li1);
            layout.add_rect(layer("met1"), blocks[0]);
            assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 1, 1)]);
            layout.add_rect(layer("met1"), blocks[1]);
            assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 0, 0)]);
        }
    }

    #[test]
    fn overlapping_pads_are_one_alternative() {
        // Upright pads are 0.23 um wide, so centres 0.225 um apart overlap by 5 nm.
        let (abstract_, layout) = single(Rect::new(1000, LOW, 1000 + 170 + 225, HIGH));
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 46, 1)]);
        assert_eq!(run(&abstract_, Some(&layout))[0].severity, Severity::Warning);
    }

    #[test]
    fn pads_that_just_clear_are_two() {
        let (abstract_, layout) = single(Rect::new(1000, LOW, 1000 + 170 + 230, HIGH));
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 47, 2)]);
        assert!(run(&abstract_, Some(&layout)).is_empty());
    }

    #[test]
    fn tracks_count_apart() {
        // two tracks, one position each
        let li1 = Rect::new(1000, LOW, 1170, HIGH + 340);
        let (abstract_, layout) = single(li1);
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 2, 2)]);
        assert!(run(&abstract_, Some(&layout)).is_empty());
    }

    #[test]
    fn each_pin_gets_its_own_count_in_either_order() {
        let narrow = signal("A", &[Rect::new(500, LOW, 670, HIGH)]);
        let wide = signal("B", &[Rect::new(1500, LOW, 1900, HIGH)]);
        for pins in [vec![narrow.clone(), wide.clone()], vec![wide.clone(), narrow.clone()]] {
            let abstract_ = abstract_of(pins);
            let layout = layout_of(&abstract_);
            let mut found = counts(&abstract_, Some(&layout));
            found.sort();
            assert_eq!(found, [("A".into(), 1, 1), ("B".into(), 47, 2)]);

            let findings = run(&abstract_, Some(&layout));
            assert_eq!(findings.len(), 1, "{findings:?}");
            assert!(
                findings[0].message.starts_with("pin A: dense block"),
                "{}",
                findings[0].message
            );
        }
    }

    #[test]
    fn layout_label_picks_the_pin_li1() {
        // LEF too narrow, layout piece wide enough: the labelled layout wins
        let abstract_ = abstract_of(vec![signal("A", &[Rect::new(1000, LOW, 1165, HIGH)])]);
        let mut layout = Cell::new("cell");
        layout.add_rect(layer("li1"), Rect::new(1000, LOW, 1400, HIGH));
        layout.add_rect(layer("li1"), Rect::new(2000, LOW, 2400, HIGH));
        layout.add_label(layer("li1.label"), "A", 1100, TRACK);
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 47, 2)]);

        // no label: the LEF pin's li1
        layout.labels.clear();
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 0, 0)]);
    }

    #[test]
    fn abstract_alone_is_judged() {
        let (abstract_, _) = single(Rect::new(1000, LOW, 1170, HIGH));
        assert_eq!(counts(&abstract_, None), [("A".into(), 1, 1)]);

        let mut blocked = abstract_.clone();
        blocked.obs.push((layer("met1"), Rect::new(1000, 1400, 1200, 2000)));
        assert_eq!(counts(&blocked, None), [("A".into(), 0, 0)]);
    }

    #[test]
    fn supply_pins_are_not_judged() {
        let mut abstract_ = abstract_of(Vec::new());
        abstract_.pins.push(Pin {
            use_: PinUse::Power,
            ..signal("KAPWR", &[Rect::new(1000, LOW, 1100, HIGH)])
        });
        let layout = layout_of(&abstract_);
        assert!(run(&abstract_, Some(&layout)).is_empty());
    }

    #[test]
    fn signal_pin_without_li1_or_met1_is_an_error() {
        let mut abstract_ = abstract_of(vec![signal("A", &[])]);
        let mut layout = layout_of(&abstract_);
        layout.add_label(layer("li1.label"), "A", 1100, TRACK);
        layout.add_rect(layer("li1"), Rect::new(2000, LOW, 2400, HIGH));

        let findings = run(&abstract_, Some(&layout));
        assert_one(&findings, Severity::Error, "no li1 or met1 under the pin");

        // a met2 pin is not judged either
        abstract_.pins[2]
            .shapes
            .push((layer("met2"), Rect::new(1000, 1000, 1300, 1400)));
        let findings = run(&abstract_, None);
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!(findings[0].severity, Severity::Error);
        assert!(findings[0].message.contains("on met2"), "{}", findings[0].message);
        assert_eq!(findings[0].layer.as_deref(), Some("met2"));
    }

    // met1 and met2 tracks cross at x = 1.15 um on the 1.19 um track
    const COLUMN: Coord = 1150;

    fn met1_signal(name: &str, met1: &[Rect]) -> Pin {
        Pin {
            shapes: met1.iter().map(|&rect| (layer("met1"), rect)).collect(),
            ..signal(name, &[])
        }
    }

    fn single_met1(met1: Rect) -> (Macro, Cell) {
        let abstract_ = abstract_of(vec![met1_signal("A", &[met1])]);
        let layout = layout_of(&abstract_);
        (abstract_, layout)
    }

    #[test]
    fn via_that_just_fits_a_met1_pin_is_one_point() {
        let via = Rect::centred(COLUMN, TRACK, 150, 150);
        let (abstract_, layout) = single_met1(via);
        for layout in [Some(&layout), None] {
            assert_eq!(counts(&abstract_, layout), [("A".into(), 1, 1)]);
            let findings = run(&abstract_, layout);
            assert_one(&findings, Severity::Warning, "dense block, 1 separate");
            assert_eq!(findings[0].layer.as_deref(), Some("met1"));
            assert_eq!(findings[0].at, Some(via));
        }
    }

    #[test]
    fn met1_pin_five_nm_short_is_off_track() {
        let via = Rect::centred(COLUMN, TRACK, 150, 150);
        let shorter = [
            Rect { x0: via.x0 + 5, ..via },
            Rect { x1: via.x1 - 5, ..via },
            Rect { y0: via.y0 + 5, ..via },
            Rect { y1: via.y1 - 5, ..via },
        ];
        for met1 in shorter {
            let (abstract_, layout) = single_met1(met1);
            assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 0, 0)]);

            let findings = run(&abstract_, Some(&layout));
            assert_one(&findings, Severity::Error, "off track, 0 access points (no via");
        }
    }

    #[test]
    fn kit_style_met1_pin_lands_on_its_end_pads() {
        // a211oi_4 B1: 0.29 by 0.23 um pads joined by a 0.14 um strap, where the
        // via fits the pads only and its pad runs past them
        let pads = [Rect::new(3770, 1415, 4060, 1645), Rect::new(6530, 1415, 6820, 1645)];
        let strap = Rect::new(3770, 1460, 6820, 1600);
        let (abstract_, layout) = single_met1(strap);
        let mut abstract_ = abstract_;
        abstract_.pins[2].shapes.extend(pads.map(|pad| (layer("met1"), pad)));
        let mut layout = layout;
        for pad in pads {
            layout.add_rect(layer("met1"), pad);
        }
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 2, 2)]);
        assert!(run(&abstract_, Some(&layout)).is_empty());
    }

    #[test]
    fn via_pad_near_other_metal() {
        // The flat pad reaches x = 1.31 um and the upright one 1.28 um.
        let via = Rect::centred(COLUMN, TRACK, 150, 150);
        for (edge, points) in [(1450, 1), (1420, 1), (1415, 0)] {
            let (abstract_, mut layout) = single_met1(via);
            layout.add_rect(layer("met1"), Rect::new(edge, 0, edge + 200, 2720));
            assert_eq!(
                counts(&abstract_, Some(&layout)),
                [("A".into(), points, points)],
                "edge {edge}"
            );
        }
    }

    #[test]
    fn via_pads_overlap_only_on_a_fine_met2_pitch() {
        let context = context();
        let tech = &context.tech;
        let met1 = Region::from_rects(&[Rect::new(1000, LOW - 50, 2000, HIGH + 50)]);
        let rows = tech.tracks("met1");

        // The kit's crossings are 0.46 um apart, so the 0.32 um pads never overlap.
        assert_eq!(vias(&context, &met1, &[], rows, tech.tracks("met2")).0, 2);
        assert_eq!(vias(&context, &met1, &[], rows, tech.tracks("met2")).1, 2);

        // Upright pads are 0.26 um wide: 0.255 um apart they overlap, 0.26 um apart they touch.
        for (pitch, points, separate) in [(255, 3, 2), (260, 3, 3)] {
            let columns = TrackGrid {
                x_pitch: pitch,
                x_offset: 1300,
                ..tech.tracks("met2")
            };
            let mine = Region::from_rects(&[Rect::new(1300 - 75, LOW - 50, 1300 + 2 * pitch + 75, HIGH + 50)]);
            let (found, apart, pads) = vias(&context, &mine, &[], rows, columns);
            assert_eq!((found, apart), (points, separate), "pitch {pitch}");
            assert_eq!(pads.len(), 6);
        }
    }

    #[test]
    fn met1_and_li1_pins_count_apart_in_either_order() {
        let narrow = signal("A", &[Rect::new(500, LOW, 670, HIGH)]);
        let strap = met1_signal("B", &[Rect::new(COLUMN - 100, TRACK - 100, COLUMN + 560, TRACK + 100)]);
        for pins in [vec![narrow.clone(), strap.clone()], vec![strap.clone(), narrow.clone()]] {
            let abstract_ = abstract_of(pins);
            let layout = layout_of(&abstract_);
            let mut found = counts(&abstract_, Some(&layout));
            found.sort();
            assert_eq!(found, [("A".into(), 1, 1), ("B".into(), 2, 2)]);

            let findings = run(&abstract_, Some(&layout));
            assert_eq!(findings.len(), 1, "{findings:?}");
            assert!(
                findings[0].message.starts_with("pin A: dense block"),
                "{}",
                findings[0].message
            );
        }
    }

    fn together_findings(findings: &[Finding]) -> Vec<&Finding> {
        findings.iter().filter(|finding| finding.rule == TOGETHER).collect()
    }

    /// Two 0.17 um pins over tracks 1.19 and 1.53 um, `gap` apart, in either order.
    fn two_pins(gap: Coord, reversed: bool) -> Macro {
        let first = signal("A", &[Rect::new(1000, LOW, 1170, HIGH + 340)]);
        let x = 1170 + gap;
        let second = signal("B", &[Rect::new(x, LOW, x + 170, HIGH + 340)]);
        if reversed {
            abstract_of(vec![second, first])
        } else {
            abstract_of(vec![first, second])
        }
    }

    #[test]
    fn pins_on_the_same_two_tracks_cannot_both_land() {
        for reversed in [false, true] {
            let abstract_ = two_pins(170, reversed);
            let layout = layout_of(&abstract_);
            let mut found = counts(&abstract_, Some(&layout));
            found.sort();
            assert_eq!(found, [("A".into(), 2, 2), ("B".into(), 2, 2)]);

            let findings = run(&abstract_, Some(&layout));
            assert_eq!(findings.len(), 1, "{findings:?}");
            let finding = &findings[0];
            assert_eq!(finding.rule, TOGETHER);
            assert_eq!(finding.severity, Severity::Error);
            let names = if reversed { "pins B, A" } else { "pins A, B" };
            assert!(finding.message.starts_with(names), "{}", finding.message);
            assert!(
                finding.message.contains("no choice of one landing"),
                "{}",
                finding.message
            );
            assert_eq!(finding.layer.as_deref(), Some("li1"));
            assert_eq!(finding.at, Some(Rect::new(1000, LOW, 1510, HIGH + 340)));
        }
    }

    #[test]
    fn pins_land_together_from_0_195_um_apart() {
        // Upright pads on different tracks are the first pair to clear: their
        // centres 0.365 um apart leave 0.135 um across and 0.05 um up, 0.1440 um.
        for (gap, fails) in [(175, true), (190, true), (195, false)] {
            for reversed in [false, true] {
                let abstract_ = two_pins(gap, reversed);
                let layout = layout_of(&abstract_);
                let findings = run(&abstract_, Some(&layout));
                assert_eq!(
                    together_findings(&findings).len(),
                    usize::from(fails),
                    "gap {gap}: {findings:?}"
                );
                assert_eq!(findings.len(), usize::from(fails), "gap {gap}: {findings:?}");
            }
        }
    }

    #[test]
    fn wide_pin_lands_between_its_neighbours() {
        // Only B's middle position, x = 0.955 um with upright pads on all
        // three pins, keeps 0.14 um to both A and C.
        let left = signal("A", &[Rect::new(500, LOW, 670, HIGH)]);
        let middle = signal("B", &[Rect::new(840, LOW, 1070, HIGH)]);
        for (shift, fails) in [(0, false), (5, true)] {
            let right = signal("C", &[Rect::new(1240 - shift, LOW, 1410 - shift, HIGH)]);
            let pins = [left.clone(), middle.clone(), right];
            for order in [[0, 1, 2], [2, 1, 0], [1, 2, 0]] {
                let abstract_ = abstract_of(order.iter().map(|&pin| pins[pin].clone()).collect());
                let layout = layout_of(&abstract_);
                let findings = run(&abstract_, Some(&layout));
                let together = together_findings(&findings);
                assert_eq!(together.len(), usize::from(fails), "shift {shift}: {findings:?}");
                if fails {
                    for name in ["A", "B", "C"] {
                        assert!(together[0].message.contains(name), "{}", together[0].message);
                    }
                }
            }
        }
    }

    #[test]
    fn wide_pin_on_one_track_counts_once() {
        let (abstract_, layout) = single(Rect::new(1000, LOW, 1270, HIGH));
        assert_eq!(counts(&abstract_, Some(&layout)), [("A".into(), 21, 1)]);

        let findings = run(&abstract_, Some(&layout));
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!(findings[0].rule, RULE);
        assert_eq!(findings[0].severity, Severity::Warning);
        assert!(
            findings[0]
                .message
                .contains("dense block, 1 separate access point (21 positions)"),
            "{}",
            findings[0].message
        );
    }

    #[test]
    fn search_out_of_steps_is_an_error() {
        // A legal choice takes two steps, one landing per pin.
        for reversed in [false, true] {
            let abstract_ = two_pins(195, reversed);
            let layout = layout_of(&abstract_);
            let views = CellViews {
                name: "cell",
                layout: Some(&layout),
                abstract_: Some(&abstract_),
            };
            let context = context();
            let found = access(&context, &views, &abstract_);

            let findings = together_within(&context, "cell", &found, 1);
            assert_eq!(findings.len(), 1, "{findings:?}");
            assert_eq!(findings[0].rule, TOGETHER);
            assert_eq!(findings[0].severity, Severity::Error);
            assert!(findings[0].message.contains("undecided"), "{}", findings[0].message);

            assert!(together_within(&context, "cell", &found, 2).is_empty());
        }
    }

    #[test]
    fn runs_rule_out_what_their_pads_do() {
        // B: eleven upright pads on the 1.19 um track; A: a run of three pads
        // swept across both of B's ends on the same and the next track.
        let space = 140;
        let upright = Rect::centred(1500, TRACK, 230, 290);
        let other = Run {
            pin: 1,
            pad: upright,
            last: upright.x0 + 50,
        };
        for (dy, width, height) in [(0, 230, 290), (0, 290, 230), (340, 230, 290), (340, 290, 230)] {
            for x in (1000..2100).step_by(5) {
                let pad = Rect::centred(x, TRACK + dy, width, height);
                let run = Run {
                    pin: 0,
                    pad,
                    last: pad.x0 + 10,
                };
                let any_apart = (0..3).any(|step| {
                    let mine = pad.translated(5 * step, 0);
                    (0..=10).all(|step| apart(&mine, &other.pad.translated(5 * step, 0), space))
                });
                let mut blocked: Vec<(Coord, Coord)> = run.ruled_out(&other, space).into_iter().collect();
                assert_eq!(run.open(&mut blocked, 5), any_apart, "x {x}, dy {dy}, width {width}");
            }
        }
    }

    #[test]
    fn run_open_between_two_intervals() {
        let pad = Rect::new(1000, 0, 1230, 290);
        let run = Run {
            pin: 0,
            pad,
            last: 1100,
        };
        for (intervals, open) in [
            (vec![(900, 1050), (1045, 1200)], false),
            (vec![(1045, 1200), (900, 1050)], false),
            (vec![(900, 1050), (1050, 1200)], true),
            (vec![(900, 1050), (1055, 1200)], true),
            (vec![(900, 1101)], false),
            (vec![(900, 1100)], true),
            (vec![(999, 1001)], true),
            (Vec::new(), true),
        ] {
            let mut blocked = intervals.clone();
            assert_eq!(run.open(&mut blocked, 5), open, "{intervals:?}");
        }
    }

    #[test]
    fn pins_without_landings_are_left_to_access_pin() {
        // B is off track, so A lands alone and only access.pin reports B.
        let abstract_ = abstract_of(vec![
            signal("A", &[Rect::new(1000, LOW, 1170, HIGH)]),
            signal("B", &[Rect::new(1340, LOW, 1505, HIGH)]),
        ]);
        let layout = layout_of(&abstract_);
        let findings = run(&abstract_, Some(&layout));
        assert!(together_findings(&findings).is_empty(), "{findings:?}");
        assert!(findings
            .iter()
            .any(|finding| finding.message.contains("pin B: off track")));
    }

    #[test]
    fn cell_without_abstract_is_an_error() {
        let (abstract_, layout) = single(Rect::new(1000, LOW, 1400, HIGH));
        let views = CellViews {
            name: &abstract_.name,
            layout: Some(&layout),
            abstract_: None,
        };
        let findings = check(&context(), &views);
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!(findings[0].severity, Severity::Error);
    }
}

//! Checks that every DLS cell must pass, whatever its arrangement.

use cellgen::tech::Tech;
use cellgen::template::layer;
use geom::{Cell, Coord, Rect, Region};

use crate::common::outline;

fn gates(cell: &Cell) -> Region {
    cell.region(layer("diff")).intersection(&cell.region(layer("poly")))
}

pub fn vertices_on_grid(tech: &Tech, cell: &Cell) {
    for (layer, polygons) in &cell.shapes {
        for polygon in polygons {
            for point in &polygon.points {
                assert!(
                    point.x % tech.grid == 0 && point.y % tech.grid == 0,
                    "{}: {layer} {point:?}",
                    cell.name
                );
            }
        }
    }
}

pub fn whole_sites(tech: &Tech, cell: &Cell) {
    let frame = outline(cell);
    assert_eq!(frame.width() % tech.site_width, 0, "{}", cell.name);
    assert_eq!(frame.height(), tech.row_height, "{}", cell.name);
}

pub fn header_in_lvtn(tech: &Tech, cell: &Cell) {
    let name = &cell.name;
    let lvtn = cell.region(layer("lvtn"));
    let headers = gates(cell).intersection(&lvtn).pieces();
    assert!(!headers.is_empty(), "{name}: no header gate under lvtn");
    assert_eq!(headers.len(), lvtn.pieces().len(), "{name}: one header gate under each lvtn");

    // enclosure, finger width
    let cover = tech.rule("lvtn.4b");
    for header in &headers {
        let finger = header.bbox().unwrap();
        assert!(lvtn.contains_rect(&finger.sized(cover, cover)), "{name}");
        assert!(finger.width().max(finger.height()) <= 900, "{name}: finger {finger:?}");
    }

    // half of lvtn.2 from every edge, so mirrored rows and neighbours keep their spacing
    let half = tech.rule("lvtn.2") / 2;
    let frame = outline(cell);
    let bbox = lvtn.bbox().unwrap();
    assert!(
        bbox.y0 >= frame.y0 + half && bbox.y1 <= frame.y1 - half,
        "{name}: {bbox:?}"
    );
    assert!(
        bbox.x0 >= frame.x0 + half && bbox.x1 <= frame.x1 - half,
        "{name}: {bbox:?}"
    );

    // lvtn.9, as a box, which is stricter than the kit's euclidean rule
    let space = tech.rule("lvtn.9");
    let near = lvtn.sized(space - tech.grid, space - tech.grid);
    assert!(near.intersection(&cell.region(layer("hvtp"))).is_empty(), "{name}");

    // no other gate within lvtn.3a
    let others = gates(cell).difference(&lvtn);
    let reach = tech.rule("lvtn.3a") - tech.grid;
    assert!(lvtn.sized(reach, reach).intersection(&others).is_empty(), "{name}");
}

/// `pull_ups` is the number of hvt pull-up gates and `footers` that of the standard-threshold
/// footers, one for each DLS gate in the cell.
pub fn hvtp_profile(tech: &Tech, cell: &Cell, pull_ups: usize, footers: usize) {
    let name = &cell.name;
    let frame = outline(cell);
    let hvtp = cell.region(layer("hvtp"));
    let (y0, y1) = tech.logic.hvtp_y;

    // side edges as the kit's, top edge whole so facing rows merge
    let strip = tech.rule("hvtp.1");
    for x in [frame.x0, frame.x1 - strip] {
        let edge = Region::from_rect(Rect::new(x, frame.y0 - 1000, x + strip, frame.y1 + 1000));
        assert_eq!(
            hvtp.intersection(&edge),
            Region::from_rect(Rect::new(x, y0, x + strip, y1)),
            "{name}"
        );
    }
    assert!(
        hvtp.contains_rect(&Rect::new(frame.x0, y1 - strip, frame.x1, y1)),
        "{name}"
    );

    // hvt pull-ups enclosed, the standard footer cut out by hvtp.4
    let pieces = gates(cell).intersection(&cell.region(layer("psdm"))).pieces();
    let cover = tech.rule("hvtp.3");
    let space = tech.rule("hvtp.4");
    let (inside, outside): (Vec<_>, Vec<_>) = pieces.iter().partition(|g| g.interacts(&hvtp));
    assert_eq!((inside.len(), outside.len()), (pull_ups, footers), "{name}");
    for gate in inside {
        assert!(hvtp.contains_rect(&gate.bbox().unwrap().sized(cover, cover)), "{name}");
    }
    for footer in &outside {
        assert!(
            footer
                .sized(space - tech.grid, space - tech.grid)
                .intersection(&hvtp)
                .is_empty(),
            "{name}"
        );
    }

    // each notch opens towards the middle of the row, never at the VPWR edge
    let notches = Region::from_rect(frame)
        .difference(&hvtp)
        .intersection(&Region::from_rect(Rect::new(frame.x0, y0, frame.x1, y1)));
    for notch in notches.pieces() {
        let top = notch.bbox().unwrap();
        assert_eq!(top.y0, y0, "{name}");
        assert!(top.y1 <= y1 - strip, "{name}: {top:?}");
    }
    for footer in &outside {
        let notch_top = footer.bbox().unwrap().y1 + space;
        assert!(notch_top <= y1 - strip, "{name}");
    }
}

/// The li1 spot under a signal label.
fn label_spot(cell: &Cell, pin: &str) -> Region {
    let label = cell
        .labels
        .iter()
        .find(|l| l.text == pin && l.layer == layer("li1.label"))
        .unwrap_or_else(|| panic!("{}: no label {pin}", cell.name));
    Region::from_rect(Rect::centred(label.at.x, label.at.y, 2, 2))
}

/// Every signal pin takes at least `least` mcon landings on met1 tracks, both as upright
/// pads kept apart over the whole pin and as flat pads side by side on one track. The
/// li1.pin shapes must be drawn.
pub fn landings_per_pin(tech: &Tech, cell: &Cell, least: &[(&str, usize)]) {
    let width = outline(cell).width();
    let pins = cell.region(layer("li1.pin")).pieces();
    assert_eq!(pins.len(), least.len(), "{}", cell.name);
    for pin in &pins {
        let labelled: Vec<_> = least
            .iter()
            .filter(|(name, _)| pin.interacts(&label_spot(cell, name)))
            .collect();
        assert_eq!(labelled.len(), 1, "{}: {:?}", cell.name, pin.bbox());
        let (name, least) = labelled[0];
        let found = upright_landings(tech, pin, width);
        assert!(found.len() >= *least, "{}: {name}: {found:?}", cell.name);
    }
    for (name, least) in least {
        let count = flat_landings(tech, cell, name);
        assert!(count >= *least, "{}: {name} has {count} landings", cell.name);
    }
}

/// Separate mcon landings on met1 tracks inside one pin's li1, clear of the met1 rails.
fn upright_landings(tech: &Tech, pin: &Region, width: Coord) -> Vec<Rect> {
    let size = tech.rule("ct.1");
    let (near, far) = (tech.rule("m1.4"), tech.rule("m1.5"));
    let rail_clear = tech.met1_rail_half + tech.rule("m1.2");
    let tracks = tech.tracks("met1");
    let bbox = pin.bbox().unwrap();
    let mut chosen: Vec<Rect> = Vec::new();
    let mut y = tracks.y_offset;
    while y < tech.row_height {
        let mut x = bbox.x0 - bbox.x0.rem_euclid(tech.grid);
        while x + size <= width && x <= bbox.x1 {
            let mcon = Rect::new(x, y - size / 2, x + size, y + size / 2);
            let pads = [mcon.sized(near, far), mcon.sized(far, near)];
            let pad = pads
                .into_iter()
                .find(|p| p.y0 >= rail_clear && p.y1 <= tech.row_height - rail_clear);
            if let Some(pad) = pad {
                let free = chosen.iter().all(|c| c.intersection(&pad).is_none());
                if pin.contains_rect(&mcon) && free {
                    chosen.push(pad);
                }
            }
            x += tech.grid;
        }
        y += tracks.y_pitch;
    }
    chosen
}

/// Landings for an mcon on a met1 track inside the pin's li1 whose pads do not overlap,
/// with the pad clear of both rails.
fn flat_landings(tech: &Tech, cell: &Cell, pin: &str) -> usize {
    let spot = label_spot(cell, pin);
    let li = cell.region(layer("li1"));
    let piece = li.pieces().into_iter().find(|p| p.interacts(&spot)).unwrap();
    let bbox = piece.bbox().unwrap();

    let size = tech.rule("ct.1");
    let (narrow, wide) = (tech.rule("m1.4"), tech.rule("m1.5"));
    let rail_clear = tech.met1_rail_half + tech.rule("m1.2");
    let track = tech.tracks("met1");
    let mut count = 0;
    let mut y = track.y_offset;
    while y < tech.row_height {
        let mut last_x1: Option<Coord> = None;
        let mut x = bbox.x0;
        while x <= bbox.x1 {
            let mcon = Rect::centred(x, y, size, size);
            let pads = [mcon.sized(wide, narrow), mcon.sized(narrow, wide)];
            let pad = pads
                .into_iter()
                .find(|p| p.y0 >= rail_clear && p.y1 <= tech.row_height - rail_clear);
            if let Some(pad) = pad.filter(|_| piece.contains_rect(&mcon)) {
                if last_x1.is_none_or(|x1| pad.x0 >= x1) {
                    count += 1;
                    last_x1 = Some(pad.x1);
                }
            }
            x += tech.grid;
        }
        y += track.y_pitch;
    }
    count
}

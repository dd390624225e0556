use std::path::Path;

use cellgen::dls_inv::{self, Device, InvSizes};
use cellgen::tech::Tech;
use cellgen::template::layer;
use geom::{Cell, Rect, Region};

fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sky130hd.toml")).unwrap()
}

fn inverter() -> (Tech, Cell) {
    let tech = tech();
    let cell = dls_inv::generate(&tech, "dls_inv_1", &InvSizes::default()).unwrap();
    (tech, cell)
}

fn gates(cell: &Cell) -> Region {
    cell.region(layer("diff")).intersection(&cell.region(layer("poly")))
}

fn outline(cell: &Cell) -> Rect {
    cell.region(layer("prBoundary")).bbox().unwrap()
}

#[test]
fn header_sits_in_lvtn_clear_of_both_rails() {
    let (tech, cell) = inverter();
    let lvtn = cell.region(layer("lvtn"));
    let header = gates(&cell).intersection(&lvtn);
    assert_eq!(header.pieces().len(), 1, "one header gate under lvtn");

    // enclosure, finger width
    let cover = tech.rule("lvtn.4b");
    assert!(lvtn.contains_rect(&header.bbox().unwrap().sized(cover, cover)));
    let finger = header.bbox().unwrap();
    assert!(finger.width().max(finger.height()) <= 450, "finger {finger:?}");

    // half of lvtn.2 from every edge, so mirrored rows and neighbours keep their spacing
    let half = tech.rule("lvtn.2") / 2;
    let frame = outline(&cell);
    let bbox = lvtn.bbox().unwrap();
    assert!(bbox.y0 >= frame.y0 + half && bbox.y1 <= frame.y1 - half, "{bbox:?}");
    assert!(bbox.x0 >= frame.x0 + half && bbox.x1 <= frame.x1 - half, "{bbox:?}");

    // lvtn.9, as a box, which is stricter than the kit's euclidean rule
    let space = tech.rule("lvtn.9");
    let near = lvtn.sized(space - tech.grid, space - tech.grid);
    assert!(near.intersection(&cell.region(layer("hvtp"))).is_empty());
}

#[test]
fn hvtp_keeps_the_profile_and_the_rail_edge_whole() {
    let (tech, cell) = inverter();
    let frame = outline(&cell);
    let hvtp = cell.region(layer("hvtp"));
    let (y0, y1) = tech.logic.hvtp_y;

    // side edges as the kit's, top edge whole so facing rows merge
    let strip = tech.rule("hvtp.1");
    for x in [frame.x0, frame.x1 - strip] {
        let edge = Region::from_rect(Rect::new(x, frame.y0 - 1000, x + strip, frame.y1 + 1000));
        assert_eq!(
            hvtp.intersection(&edge),
            Region::from_rect(Rect::new(x, y0, x + strip, y1))
        );
    }
    assert!(hvtp.contains_rect(&Rect::new(frame.x0, y1 - strip, frame.x1, y1)));

    // hvt pull-up enclosed, standard footer cut out
    let psdm_gates = gates(&cell).intersection(&cell.region(layer("psdm")));
    let pieces = psdm_gates.pieces();
    assert_eq!(pieces.len(), 2);
    let cover = tech.rule("hvtp.3");
    let space = tech.rule("hvtp.4");
    let inside: Vec<_> = pieces.iter().filter(|g| g.interacts(&hvtp)).collect();
    let outside: Vec<_> = pieces.iter().filter(|g| !g.interacts(&hvtp)).collect();
    assert_eq!((inside.len(), outside.len()), (1, 1));
    assert!(hvtp.contains_rect(&inside[0].bbox().unwrap().sized(cover, cover)));
    assert!(outside[0]
        .sized(space - tech.grid, space - tech.grid)
        .intersection(&hvtp)
        .is_empty());
}

#[test]
fn every_vertex_is_on_the_grid() {
    let (tech, cell) = inverter();
    for (layer, polygons) in &cell.shapes {
        for polygon in polygons {
            for point in &polygon.points {
                assert!(
                    point.x % tech.grid == 0 && point.y % tech.grid == 0,
                    "{layer} {point:?}"
                );
            }
        }
    }
}

#[test]
fn width_is_whole_sites() {
    let (tech, cell) = inverter();
    let frame = outline(&cell);
    assert_eq!(frame.width() % tech.site_width, 0);
    assert_eq!(frame.height(), tech.row_height);
}

#[test]
fn sizes_past_the_layout_limits_are_refused() {
    let tech = tech();
    let at = |change: fn(&mut InvSizes, i64), width: i64| {
        let mut sizes = InvSizes::default();
        change(&mut sizes, width);
        dls_inv::generate(&tech, "dls_inv_1", &sizes)
    };
    let header: fn(&mut InvSizes, i64) = |s, w| s.header = Device { width: w, length: 150 };
    let pull_up: fn(&mut InvSizes, i64) = |s, w| s.pull_up.width = w;
    let footer: fn(&mut InvSizes, i64) = |s, w| s.footer.width = w;
    let pull_down: fn(&mut InvSizes, i64) = |s, w| s.pull_down.width = w;
    for (change, limit) in [(header, 430), (pull_up, 500), (footer, 500), (pull_down, 550)] {
        assert!(at(change, limit).is_ok(), "{limit}");
        assert!(at(change, limit + 10).is_err(), "{limit}");
    }
    assert!(at(header, 410).is_err(), "under the minimum width");
}

#[test]
fn output_is_the_same_on_every_run() {
    let (_, first) = inverter();
    let (_, second) = inverter();
    let folder = std::env::temp_dir().join(format!("cellgen_same_{}", std::process::id()));
    let one = folder.join("one.gds");
    let two = folder.join("two.gds");
    geom::gds::write(&one, "dls", &[first]).unwrap();
    geom::gds::write(&two, "dls", &[second]).unwrap();
    assert_eq!(std::fs::read(&one).unwrap(), std::fs::read(&two).unwrap());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn longer_devices_widen_the_cell_by_whole_sites() {
    let tech = tech();
    let sites = |length: i64| {
        let mut sizes = InvSizes::default();
        sizes.pull_up.length = length;
        sizes.pull_down.length = length;
        sizes.footer.length = length;
        let cell = dls_inv::generate(&tech, "dls_inv_1", &sizes).unwrap();
        outline(&cell).width() / tech.site_width
    };
    assert_eq!(sites(150), 6);
    assert_eq!(sites(180), 7);
    assert_eq!(sites(500), 8);
}

mod checks;
mod common;

use cellgen::device::{Device, GateSizes};
use cellgen::dls_inv::{self, DEFAULT_SIZES};
use cellgen::tech::Tech;
use cellgen::views;
use geom::lef::Direction;
use geom::{Cell, Coord};

use common::{drains_under, generated, outline, tech};

fn inv(tech: &Tech, sizes: &GateSizes) -> Cell {
    dls_inv::generate(tech, "dls_inv_1", sizes).unwrap()
}

fn with_footer(width: Coord, length: Coord) -> GateSizes {
    GateSizes {
        footer: Device { width, length },
        ..DEFAULT_SIZES
    }
}

#[test]
fn sizes_past_the_layout_limits_are_refused() {
    let tech = tech();
    type Change = fn(&mut GateSizes, Coord);
    let at = |change: Change, value: Coord| {
        let mut sizes = DEFAULT_SIZES;
        change(&mut sizes, value);
        dls_inv::generate(&tech, "dls_inv_1", &sizes)
    };
    let header: Change = |s, w| s.header = Device { width: w, length: 150 };
    let pull_up: Change = |s, w| s.pull_up.width = w;
    let footer: Change = |s, w| s.footer.width = w;
    let pull_down: Change = |s, w| s.pull_down.width = w;
    let footer_length: Change = |s, l| s.footer.length = l;
    let limits = [
        (header, 430, 10),
        (pull_up, 500, 10),
        (footer, 820, 10),
        (pull_down, 540, 10),
        (footer_length, 230, 5),
    ];
    for (change, limit, step) in limits {
        assert!(at(change, limit).is_ok(), "{limit}");
        assert!(at(change, limit + step).is_err(), "{limit}");
    }
    assert!(at(header, 410).is_err(), "under the minimum width");
    assert!(at(footer, 410).is_err(), "under the minimum width");
}

#[test]
fn every_footer_passes_the_cell_checks() {
    let tech = tech();
    let signals = [("A", Direction::Input), ("Y", Direction::Output)];
    for width in (420..=820).step_by(10) {
        for length in [150, 180] {
            let mut cell = inv(&tech, &with_footer(width, length));
            views::mark_pins(&mut cell, &signals);
            checks::vertices_on_grid(&tech, &cell);
            checks::whole_sites(&tech, &cell);
            checks::header_in_lvtn(&tech, &cell);
            checks::hvtp_profile(&tech, &cell, 1, 1);
            checks::landings_per_pin(&tech, &cell, &[("A", 2), ("Y", 6)]);
        }
    }
}

#[test]
fn longer_devices_widen_the_cell_by_whole_sites() {
    let tech = tech();
    let sites = |sizes: &GateSizes| outline(&inv(&tech, sizes)).width() / tech.site_width;
    let longer = |length: Coord| {
        let mut sizes = DEFAULT_SIZES;
        sizes.pull_up.length = length;
        sizes.pull_down.length = length;
        sizes
    };
    assert_eq!(sites(&longer(150)), 7);
    assert_eq!(sites(&DEFAULT_SIZES), 7);
    assert_eq!(sites(&longer(500)), 9);
}

#[test]
fn footers_up_to_the_widest_keep_seven_sites() {
    let tech = tech();
    let sites = |width: Coord, pull_down: Coord| {
        let mut sizes = with_footer(width, 180);
        sizes.pull_down.length = pull_down;
        outline(&inv(&tech, &sizes)).width() / tech.site_width
    };
    assert_eq!(sites(420, 150), 7);
    assert_eq!(sites(820, 150), 7);
    assert_eq!(sites(420, 175), 7);
    assert_eq!(sites(820, 175), 7);
}

#[test]
fn antenna_areas_match_the_hand_count() {
    let tech = tech();
    let inv = generated(&tech, "dls_inv_1");
    let pin = |name: &str| inv.abstract_.pins.iter().find(|p| p.name == name).unwrap();

    // A drives the pull-up, 0.5/0.15 um, and the two gates of the pull-down, 0.42/0.175 um
    // each, in cells/dls_inv_1.spice: 0.5 x 0.15 + 2 x 0.42 x 0.175 = 0.222 um2
    assert_eq!(pin("A").gate_area, Some(500 * 150 + 2 * 420 * 175));
    assert_eq!(pin("A").gate_area, Some(222_000));
    assert_eq!(pin("A").diff_area, None);

    // Y's drains: the pull-up's, 0.5 um wide, runs 0.285 um from the gate to the island's
    // outer end, the pull-down's, 0.42 um wide, 0.265 um to the inner contact's edge, so
    // 0.5 x 0.285 + 0.42 x 0.265 = 0.2538 um2
    let drains = [(500, 285), (420, 265)];
    assert_eq!(pin("Y").diff_area, Some(drains.iter().map(|(w, l)| w * l).sum()));
    assert_eq!(pin("Y").diff_area, Some(253_800));
    assert_eq!(pin("Y").gate_area, None);

    // the same two drains as drawn
    assert_eq!(drains_under(&inv, "Y"), [(false, 420, 265), (true, 500, 285)]);
}

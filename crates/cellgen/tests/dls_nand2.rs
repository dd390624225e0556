mod checks;
mod common;

use cellgen::device::{Device, GateSizes};
use cellgen::dls_nand2::{self, DEFAULT_SIZES};
use cellgen::tech::Tech;
use cellgen::views;
use geom::lef::Direction;
use geom::{Cell, Coord};

use common::{drains_under, generated, outline, tech};

fn nand2(tech: &Tech, sizes: &GateSizes) -> Cell {
    dls_nand2::generate(tech, "dls_nand2_1", sizes).unwrap()
}

fn widest() -> GateSizes {
    GateSizes {
        header: Device {
            width: 900,
            length: 150,
        },
        pull_up: Device {
            width: 550,
            length: 180,
        },
        pull_down: Device {
            width: 480,
            length: 180,
        },
        footer: Device {
            width: 750,
            length: 175,
        },
    }
}

#[test]
fn width_is_whole_sites() {
    let tech = tech();
    let sites = |sizes: &GateSizes| {
        let frame = outline(&nand2(&tech, sizes));
        assert_eq!(frame.width() % tech.site_width, 0);
        assert_eq!(frame.height(), tech.row_height);
        frame.width() / tech.site_width
    };
    assert_eq!(sites(&DEFAULT_SIZES), 11);
    assert_eq!(sites(&widest()), 11);
}

#[test]
fn sizes_past_the_layout_limits_are_refused() {
    let tech = tech();
    type Change = fn(&mut GateSizes, Coord);
    let at = |change: Change, value: Coord| {
        let mut sizes = DEFAULT_SIZES;
        change(&mut sizes, value);
        dls_nand2::generate(&tech, "dls_nand2_1", &sizes)
    };
    let pull_up: Change = |s, w| s.pull_up.width = w;
    let pull_down: Change = |s, w| s.pull_down.width = w;
    let footer: Change = |s, w| s.footer.width = w;
    let header: Change = |s, w| s.header.width = w;
    let pull_up_length: Change = |s, l| s.pull_up.length = l;
    let pull_down_length: Change = |s, l| s.pull_down.length = l;
    let footer_length: Change = |s, l| s.footer.length = l;
    let limits = [
        (pull_up, 550, 10),
        (pull_down, 480, 10),
        (footer, 750, 10),
        (header, 900, 10),
        (pull_up_length, 180, 5),
        (pull_down_length, 180, 5),
        (footer_length, 175, 5),
    ];
    for (change, limit, step) in limits {
        assert!(at(change, limit).is_ok(), "{limit}");
        assert!(at(change, limit + step).is_err(), "{limit}");
    }

    // every width in 10 nm steps up to the limit, with the shortest and longest lengths
    for width in (420..=550).step_by(10) {
        for length in [150, 180] {
            let mut sizes = DEFAULT_SIZES;
            sizes.pull_up = Device { width, length };
            sizes.pull_down = Device {
                width: width.min(480),
                length,
            };
            assert!(dls_nand2::generate(&tech, "dls_nand2_1", &sizes).is_ok(), "{sizes:?}");
        }
    }
    for width in (420..=750).step_by(10) {
        for length in [150, 175] {
            let mut sizes = DEFAULT_SIZES;
            sizes.footer = Device { width, length };
            assert!(
                dls_nand2::generate(&tech, "dls_nand2_1", &sizes).is_ok(),
                "{width}/{length}"
            );
        }
    }
    assert!(dls_nand2::generate(&tech, "dls_nand2_1", &widest()).is_ok());

    // under the minimum, off the grid, a longer header
    assert!(at(pull_down, 410).is_err());
    assert!(at(pull_up, 425).is_err());
    assert!(at(|s, l| s.header.length = l, 160).is_err());
}

#[test]
fn widest_sizes_pass_the_cell_checks() {
    let tech = tech();
    let mut cell = nand2(&tech, &widest());
    let signals = [
        ("A", Direction::Input),
        ("B", Direction::Input),
        ("Y", Direction::Output),
    ];
    views::mark_pins(&mut cell, &signals);
    checks::vertices_on_grid(&tech, &cell);
    checks::whole_sites(&tech, &cell);
    checks::header_in_lvtn(&tech, &cell);
    checks::hvtp_profile(&tech, &cell, 2, 1);
    checks::landings_per_pin(&tech, &cell, &[("A", 2), ("B", 2), ("Y", 2)]);
}

#[test]
fn pull_ups_share_one_drain_on_y() {
    let tech = tech();
    let nand2 = generated(&tech, "dls_nand2_1");
    let pin = |name: &str| nand2.abstract_.pins.iter().find(|p| p.name == name).unwrap();

    // each input drives a pull-up of 0.55/0.15 um and a pull-down of two 0.42/0.175 um gates
    // in series: 0.55 x 0.15 + 2 x 0.42 x 0.175 = 0.2295 um2
    assert_eq!(pin("A").gate_area, Some(550 * 150 + 2 * 420 * 175));
    assert_eq!(pin("B").gate_area, Some(229_500));

    // Y's drains: the 0.28 um between the pull-up gates, 0.55 um wide, and the pull-down's
    // 0.265 um to the inner contact's edge, 0.42 um wide, so
    // 0.55 x 0.28 + 0.42 x 0.265 = 0.2653 um2
    assert_eq!(pin("Y").diff_area, Some(550 * 280 + 420 * 265));
    assert_eq!(pin("Y").diff_area, Some(265_300));

    // the same two drains as drawn, only one of them p+
    assert_eq!(drains_under(&nand2, "Y"), [(false, 420, 265), (true, 550, 280)]);
}

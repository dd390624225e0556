mod common;

use cellgen::device::{Device, GateSizes};
use cellgen::dls_nor2::{self, DEFAULT_SIZES};

use common::{outline, tech};

#[test]
fn width_is_ten_sites() {
    let tech = tech();
    let cell = dls_nor2::generate(&tech, "dls_nor2_1", &DEFAULT_SIZES).unwrap();
    assert_eq!(outline(&cell).width() / tech.site_width, 10);
}

#[test]
fn longer_devices_widen_the_cell_by_whole_sites() {
    let tech = tech();
    let sites = |length: i64, footer: i64| {
        let mut sizes = DEFAULT_SIZES;
        sizes.pull_up.length = length;
        sizes.pull_down.length = length;
        sizes.footer.length = footer;
        let cell = dls_nor2::generate(&tech, "dls_nor2_1", &sizes).unwrap();
        let width = outline(&cell).width();
        assert_eq!(width % tech.site_width, 0);
        width / tech.site_width
    };
    assert_eq!(sites(150, 150), 10);
    assert_eq!(sites(180, 180), 10);
    assert_eq!(sites(210, 150), 10);
    assert_eq!(sites(250, 150), 11);
}

#[test]
fn footer_widths_of_the_model_study_are_drawn() {
    let tech = tech();
    let sites = |width: i64, length: i64| {
        let mut sizes = DEFAULT_SIZES;
        sizes.footer = Device { width, length };
        let cell = dls_nor2::generate(&tech, "dls_nor2_1", &sizes).unwrap();
        outline(&cell).width() / tech.site_width
    };
    for length in [150, 160, 170, 180] {
        for width in [420, 550, 600, 660, 700, 750] {
            assert_eq!(sites(width, length), 10, "{width}/{length}");
        }
    }
    assert_eq!(sites(1300, 150), 10);
    assert_eq!(sites(1600, 150), 11);
}

#[test]
fn sizes_past_the_layout_limits_are_refused() {
    let tech = tech();
    let at = |change: fn(&mut GateSizes, i64), value: i64| {
        let mut sizes = DEFAULT_SIZES;
        change(&mut sizes, value);
        dls_nor2::generate(&tech, "dls_nor2_1", &sizes)
    };
    let pull_up: fn(&mut GateSizes, i64) = |s, w| s.pull_up.width = w;
    let pull_down: fn(&mut GateSizes, i64) = |s, w| s.pull_down.width = w;
    let footer: fn(&mut GateSizes, i64) = |s, w| s.footer.width = w;
    let footer_length: fn(&mut GateSizes, i64) = |s, l| s.footer.length = l;
    let header: fn(&mut GateSizes, i64) = |s, w| s.header.width = w;
    let header_length: fn(&mut GateSizes, i64) = |s, l| s.header.length = l;
    for (change, limit) in [
        (pull_up, 670),
        (pull_down, 650),
        (footer_length, 340),
        (header, 900),
        (header_length, 210),
    ] {
        assert!(at(change, limit).is_ok(), "{limit}");
        assert!(at(change, limit + 10).is_err(), "{limit}");
    }
    assert!(at(pull_up, 410).is_err(), "under the minimum width");
    assert!(at(footer, 410).is_err(), "under the minimum width");
    assert!(at(pull_down, 425).is_err(), "off the 10 nm width grid");

    // pull-ups and pull-downs at their limits, a 0.75 um footer and 180 nm lengths, all at once
    let mut widest = DEFAULT_SIZES;
    widest.pull_up.width = 670;
    widest.pull_down.width = 650;
    widest.footer.width = 750;
    for device in [&mut widest.pull_up, &mut widest.pull_down, &mut widest.footer] {
        device.length = 180;
    }
    assert!(dls_nor2::generate(&tech, "dls_nor2_1", &widest).is_ok());
}

mod checks;
mod common;

use cellgen::tech::Tech;
use cellgen::{library, Generated};
use geom::lef::{Direction, PinUse};

use checks::{header_in_lvtn, hvtp_profile, landings_per_pin, vertices_on_grid, whole_sites};
use common::tech;

fn cells() -> (Tech, Vec<Generated>) {
    let tech = tech();
    let cells = library(&tech).unwrap();
    (tech, cells)
}

fn signals(generated: &Generated) -> Vec<&str> {
    let pins = generated.abstract_.pins.iter();
    pins.filter(|p| p.use_ == PinUse::Signal)
        .map(|p| p.name.as_str())
        .collect()
}

fn least_landings(generated: &Generated) -> Vec<(&str, usize)> {
    signals(generated).into_iter().map(|pin| (pin, 2)).collect()
}

fn inputs(generated: &Generated) -> usize {
    let pins = generated.abstract_.pins.iter();
    pins.filter(|p| p.use_ == PinUse::Signal && p.direction == Direction::Input)
        .count()
}

/// DLS gates in a cell and their hvt pull-ups. The latch is two NAND2, each with one input
/// from outside and one from the other half.
fn gates_and_pull_ups(generated: &Generated) -> (usize, usize) {
    match generated.cell.name.as_str() {
        "dls_srlatch_1" => (2, 4),
        _ => (1, inputs(generated)),
    }
}

#[test]
fn every_vertex_is_on_the_grid() {
    let (tech, cells) = cells();
    for generated in &cells {
        vertices_on_grid(&tech, &generated.cell);
    }
}

#[test]
fn width_is_whole_sites() {
    let (tech, cells) = cells();
    for generated in &cells {
        whole_sites(&tech, &generated.cell);
    }
}

#[test]
fn header_sits_in_lvtn_clear_of_both_rails() {
    let (tech, cells) = cells();
    for generated in &cells {
        header_in_lvtn(&tech, &generated.cell);
    }
}

#[test]
fn hvtp_keeps_the_profile_and_the_rail_edge_whole() {
    let (tech, cells) = cells();
    for generated in &cells {
        let (gates, pull_ups) = gates_and_pull_ups(generated);
        hvtp_profile(&tech, &generated.cell, pull_ups, gates);
    }
}

#[test]
fn signal_pins_have_room_for_landings() {
    let (tech, cells) = cells();
    for generated in &cells {
        landings_per_pin(&tech, &generated.cell, &least_landings(generated));
    }
}

#[test]
fn output_is_the_same_on_every_run() {
    let (tech, first) = cells();
    let second = library(&tech).unwrap();
    let folder = std::env::temp_dir().join(format!("cellgen_same_{}", std::process::id()));
    let one = folder.join("one.gds");
    let two = folder.join("two.gds");
    let drawn = |cells: Vec<Generated>| cells.into_iter().map(|g| g.cell).collect::<Vec<_>>();
    geom::gds::write(&one, "dls", &drawn(first)).unwrap();
    geom::gds::write(&two, "dls", &drawn(second)).unwrap();
    assert_eq!(std::fs::read(&one).unwrap(), std::fs::read(&two).unwrap());
    std::fs::remove_dir_all(&folder).ok();
}

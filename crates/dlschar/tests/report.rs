use std::path::PathBuf;

mod common;

use dlschar::liberty;
use dlschar::model::{Arc, Cell, InputPin, LeakageState, Library, OutputPin, Sense, Table};
use dlschar::report::{self, significant, Range};

// two-cell fixture

const SLEWS: [f64; 2] = [2.0e6, 8.0e6];
const LOADS: [f64; 2] = [1.5, 6.0];

fn table(values: [f64; 4]) -> Table {
    Table { values: vec![values[..2].to_vec(), values[2..].to_vec()] }
}

fn arc(related_pin: &str, delays: [[f64; 4]; 2], slews: [[f64; 4]; 2], energies: [[f64; 4]; 2]) -> Arc {
    Arc {
        related_pin: related_pin.into(),
        sense: Sense::Negative,
        when: None,
        cell_rise: table(delays[0]),
        cell_fall: table(delays[1]),
        rise_transition: table(slews[0]),
        fall_transition: table(slews[1]),
        rise_energy: table(energies[0]),
        fall_energy: table(energies[1]),
    }
}

fn input(name: &str, capacitance: f64) -> InputPin {
    InputPin { name: name.into(), capacitance, rise_capacitance: capacitance, fall_capacitance: capacitance, min_pulse_width_low: None }
}

fn leakage(when: &str, power: f64) -> LeakageState {
    LeakageState { when: when.into(), power }
}

fn output(function: &str, arcs: Vec<Arc>) -> Vec<OutputPin> {
    vec![OutputPin { name: "Y".into(), function: function.into(), max_capacitance: 6.0, max_transition: 8.0e6, arcs, asynchronous: Vec::new() }]
}

/// The first cell has its smallest values in its first arc or table and its largest in the
/// last, the second the other way round.
fn sample() -> Library {
    let inverter = Cell {
        name: "dls_inv_1".into(),
        area: 7.5072,
        leakage: 1.5e-3,
        leakage_states: vec![leakage("!A", 1.0e-3), leakage("A", 2.0e-3)],
        latch: None,
        inputs: vec![input("A", 0.6)],
        outputs: output(
            "!A",
            vec![arc(
                "A",
                [[1.0e6, 2.0e6, 3.0e6, 4.0e6], [5.0e6, 6.0e6, 7.0e6, 9.0e6]],
                [[2.0e6, 3.0e6, 4.0e6, 5.0e6], [3.0e6, 4.0e6, 5.0e6, 6.0e6]],
                [[0.1, 0.2, 0.3, 0.4], [-0.01, 0.2, 0.3, 0.5]],
            )],
        ),
    };
    let nand = Cell {
        name: "dls_nand2_1".into(),
        area: 10.0096,
        leakage: 3.0e-3,
        leakage_states: vec![leakage("!A&!B", 4.0e-3), leakage("!A&B", 3.0e-3), leakage("A&!B", 2.5e-3), leakage("A&B", 1.25e-3)],
        latch: None,
        inputs: vec![input("A", 0.9), input("B", 0.7)],
        outputs: output(
            "!(A&B)",
            vec![
                arc(
                    "A",
                    [[8.0e6, 7.0e6, 9.5e6, 6.0e6], [5.0e6, 4.0e6, 3.0e6, 2.5e6]],
                    [[9.0e6, 8.0e6, 7.0e6, 6.0e6], [5.0e6, 4.0e6, 3.0e6, 2.0e6]],
                    [[0.9, 0.8, 0.7, 0.6], [0.5, 0.4, 0.3, 0.2]],
                ),
                arc(
                    "B",
                    [[4.0e6, 3.0e6, 2.0e6, 1.5e6], [3.0e6, 2.0e6, 1.6e6, 1.7e6]],
                    [[4.0e6, 3.0e6, 2.0e6, 1.0e6], [3.0e6, 2.0e6, 1.5e6, 1.2e6]],
                    [[0.4, 0.3, 0.2, 0.1], [0.3, 0.2, 0.1, 0.05]],
                ),
            ],
        ),
    };
    common::library(&SLEWS, &LOADS, vec![inverter, nand])
}

fn close(what: &str, found: Range, low: f64, high: f64) {
    let near = |left: f64, right: f64| (left - right).abs() <= 1e-6 * right.abs().max(1e-12);
    assert!(near(found.low, low) && near(found.high, high), "{what}: {found:?}, expected {low} to {high}");
}

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("report").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// tests

#[test]
fn ranges_of_a_two_cell_library() {
    let library = liberty::read(&liberty::write(&sample()).unwrap()).unwrap();
    let rows: Vec<_> = library.cells.iter().map(|cell| report::row(cell, &library, false).unwrap()).collect();
    let (inverter, nand) = (&rows[0], &rows[1]);

    close("inv capacitance", inverter.capacitance, 0.6, 0.6);
    close("inv delay", inverter.delay, 1.0, 9.0);
    close("inv slew", inverter.slew, 2.0, 6.0);
    close("inv energy", inverter.energy, -0.01, 0.5);
    close("inv leakage", inverter.leakage, 1.0, 2.0);

    close("nand capacitance", nand.capacitance, 0.7, 0.9);
    close("nand delay", nand.delay, 1.5, 9.5);
    close("nand slew", nand.slew, 1.0, 9.0);
    close("nand energy", nand.energy, 0.05, 0.9);
    close("nand leakage", nand.leakage, 1.25, 4.0);

    for row in &rows {
        close("slew axis", row.slew_axis, 2.0, 8.0);
        close("load axis", row.load_axis, 1.5, 6.0);
    }
    assert_eq!(nand.area, 10.0096);
}

#[test]
fn report_lists_ours_then_the_kit() {
    let ours = liberty::write(&sample()).unwrap();
    let mut kit = sample();
    kit.name = "reference_tt_025C_0v40".into();
    kit.cells.truncate(1);
    kit.cells[0].name = "sky130_fd_sc_hd__inv_1".into();
    let kit = liberty::write(&kit).unwrap();
    let text = report::render(&[("ours.lib".into(), ours)], &[("kit.lib".into(), kit)]).unwrap();

    assert!(text.lines().next().unwrap().contains("Generated by dlschar report"), "{text}");
    let rows: Vec<&str> = text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| Cell")).collect();
    assert_eq!(rows.len(), 3, "{text}");
    assert!(rows[0].starts_with("| dls_inv_1 | 7.51 | 0.600 | 1.00 to 9.00 | 2.00 to 6.00 | -0.0100 to 0.500 | 1.00 to 2.00 | 2.00 to 8.00 | 1.50 to 6.00 |"), "{text}");
    assert!(rows[1].starts_with("| dls_nand2_1 | 10.0 | 0.700 to 0.900 | 1.50 to 9.50 |"), "{text}");
    assert!(rows[2].starts_with("| sky130_fd_sc_hd__inv_1 (kit) |"), "{text}");
}

#[test]
fn three_significant_digits() {
    assert_eq!(significant(203.641828848), "204");
    assert_eq!(significant(23.1), "23.1");
    assert_eq!(significant(1.01538), "1.02");
    assert_eq!(significant(0.0155123), "0.0155");
    assert_eq!(significant(-0.0155123), "-0.0155");
    assert_eq!(significant(9.996), "10.0");
    assert_eq!(significant(123456.0), "123000");
    assert_eq!(significant(0.0), "0");
}

#[test]
fn a_missing_liberty_fails() {
    let path = folder("missing").join("dls_tt_025C_0v40.lib");
    let _ = std::fs::remove_file(&path);
    let error = report::render_files(&[path], &[]).unwrap_err();
    assert!(error.contains("dls_tt_025C_0v40.lib"), "{error}");
}

#[test]
fn a_garbled_liberty_fails() {
    let text = liberty::write(&sample()).unwrap();
    let middle = text.len() / 2;
    let path = folder("garbled").join("dls_tt_025C_0v40.lib");
    std::fs::write(&path, format!("{}}} ; {{ ( \" x{}", &text[..middle], &text[middle..])).unwrap();
    assert!(report::render_files(&[path.clone()], &[]).is_err());

    let good = folder("garbled").join("good.lib");
    std::fs::write(&good, &text).unwrap();
    assert!(report::render_files(&[good], &[path]).is_err());
}

#[test]
fn a_reference_of_another_corner_fails() {
    let ours = liberty::write(&sample()).unwrap();
    let mut other = sample();
    other.corner.name = "ss_025C_0v36".into();
    let other = liberty::write(&other).unwrap();
    assert!(report::render(&[("ours.lib".into(), ours)], &[("other.lib".into(), other)]).is_err());
}

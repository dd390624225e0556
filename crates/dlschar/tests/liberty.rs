use std::path::PathBuf;
use std::process::Command;

use dlschar::liberty::{read, write, LibertyError};
use dlschar::model::{
    Arc, Asynchronous, AsynchronousArc, Cell, Corner, InputPin, LeakageState, Latch, Library, OutputPin, Sense, Table,
};

// sample library

const SLEWS: [f64; 3] = [2.5e6, 4.7e7, 1.3e9];
const LOADS: [f64; 4] = [0.5, 1.7, 4.3, 11.9];

/// A 3 by 4 table whose values climb from about 1e-4 to 1e10, each with more
/// digits than the file must keep.
fn table(seed: f64) -> Table {
    let values = (0..3)
        .map(|row| {
            (0..4)
                .map(|column| {
                    let step = (row * 4 + column) as f64;
                    (1.0 + seed / 7.0 + step / 97.0) * 10f64.powf(-4.0 + 14.0 * step / 11.0)
                })
                .collect()
        })
        .collect();
    Table { values }
}

fn arc(related_pin: &str, when: Option<&str>, seed: f64) -> Arc {
    // energy is a small difference of large numbers and can fall below 0
    let mut fall_energy = table(seed + 0.6);
    fall_energy.values[0][0] = -0.0155;
    Arc {
        related_pin: related_pin.into(),
        sense: Sense::Negative,
        when: when.map(String::from),
        cell_rise: table(seed),
        cell_fall: table(seed + 0.1),
        rise_transition: table(seed + 0.2),
        fall_transition: table(seed + 0.3),
        rise_energy: table(seed + 0.5),
        fall_energy,
    }
}

fn input(name: &str, capacitance: f64) -> InputPin {
    InputPin {
        name: name.into(),
        capacitance,
        rise_capacitance: capacitance * 1.0123456,
        fall_capacitance: capacitance * 0.9876543,
        min_pulse_width_low: None,
    }
}

fn asynchronous(related_pin: &str, output_rises: bool, seed: f64) -> AsynchronousArc {
    AsynchronousArc {
        related_pin: related_pin.into(),
        kind: if output_rises { Asynchronous::Preset } else { Asynchronous::Clear },
        sense: if output_rises { Sense::Negative } else { Sense::Positive },
        output_rises,
        delay: table(seed),
        transition: table(seed + 0.2),
        energy: output_rises.then(|| table(seed + 0.5)),
    }
}

fn latch() -> Cell {
    let mut set = input("SET_B", 0.55);
    set.min_pulse_width_low = Some(1.23456e8);
    let mut reset = input("RESET_B", 0.56);
    reset.min_pulse_width_low = Some(2.34567e8);
    let output = |name: &str, function: &str, arcs: Vec<AsynchronousArc>| OutputPin {
        name: name.into(),
        function: function.into(),
        max_capacitance: 11.9,
        max_transition: 1.3e9,
        arcs: Vec::new(),
        asynchronous: arcs,
    };
    let state = |when: &str, power: f64| LeakageState { when: when.into(), power };
    Cell {
        name: "dls_srlatch_1".into(),
        area: 20.0192,
        leakage: 2.5e-3,
        leakage_states: vec![
            state("!SET_B&RESET_B", 2.1e-3),
            state("SET_B&!RESET_B", 2.2e-3),
            state("SET_B&RESET_B&!Q", 2.3e-3),
            state("SET_B&RESET_B&Q", 2.4e-3),
        ],
        latch: Some(Latch { set: "SET_B".into(), reset: "RESET_B".into(), state: "IQ".into(), inverse: "IQN".into() }),
        inputs: vec![set, reset],
        outputs: vec![
            output(
                "Q",
                "IQ",
                vec![asynchronous("SET_B", true, 3.0), asynchronous("RESET_B", false, 4.0)],
            ),
            output(
                "Q_N",
                "IQN",
                vec![asynchronous("RESET_B", true, 5.0), asynchronous("SET_B", false, 6.0)],
            ),
        ],
    }
}

fn sample() -> Library {
    let inverter = Cell {
        name: "dls_inv_1".into(),
        area: 5.0048,
        leakage: 3.45678912e-4,
        leakage_states: vec![
            LeakageState {
                when: "!A".into(),
                power: 1.23456789e-4,
            },
            LeakageState {
                when: "A".into(),
                power: 5.67890123e-4,
            },
        ],
        latch: None,
        inputs: vec![input("A", 0.612345678)],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!A".into(),
            max_capacitance: 11.9,
            max_transition: 1.3e9,
            arcs: vec![arc("A", None, 0.0)],
            asynchronous: Vec::new(),
        }],
    };
    let nand = Cell {
        name: "dls_nand2_1".into(),
        area: 6.8816,
        leakage: 2.71828182e-3,
        leakage_states: vec![
            LeakageState {
                when: "!A&!B".into(),
                power: 1.11111111e-4,
            },
            LeakageState {
                when: "!A&B".into(),
                power: 2.22222222e-3,
            },
            LeakageState {
                when: "A&!B".into(),
                power: 3.33333333e-2,
            },
            LeakageState {
                when: "A&B".into(),
                power: 4.44444444e-1,
            },
        ],
        latch: None,
        inputs: vec![input("A", 0.712345678), input("B", 0.698765432)],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!(A&B)".into(),
            max_capacitance: 11.9,
            max_transition: 1.3e9,
            arcs: vec![arc("A", Some("B"), 1.0), arc("B", Some("A"), 2.0)],
            asynchronous: Vec::new(),
        }],
    };
    Library {
        name: "dls_tt_025C_0v40".into(),
        generated_by: "dlschar 0.1.0, continuous model set".into(),
        corner: Corner {
            name: "tt_025C_0v40".into(),
            process: "tt".into(),
            vdd: 0.4,
            temp: 25.0,
        },
        slew_axis: SLEWS.to_vec(),
        load_axis: LOADS.to_vec(),
        cells: vec![inverter, nand, latch()],
    }
}

// comparison within 1e-6 relative, matched by name

fn close(what: &str, left: f64, right: f64) {
    let scale = left.abs().max(right.abs());
    assert!(
        (left - right).abs() <= 1e-6 * scale,
        "{what}: wrote {left}, read {right}"
    );
}

fn close_all(what: &str, left: &[f64], right: &[f64]) {
    assert_eq!(left.len(), right.len(), "{what}: length");
    for (index, (left, right)) in left.iter().zip(right).enumerate() {
        close(&format!("{what}[{index}]"), *left, *right);
    }
}

fn close_table(what: &str, left: &Table, right: &Table) {
    assert_eq!(left.values.len(), right.values.len(), "{what}: rows");
    for (row, (left, right)) in left.values.iter().zip(&right.values).enumerate() {
        close_all(&format!("{what} row {row}"), left, right);
    }
}

fn find<'a, T>(items: &'a [T], what: &str, key: impl Fn(&T) -> bool) -> &'a T {
    let found: Vec<&T> = items.iter().filter(|item| key(item)).collect();
    assert_eq!(found.len(), 1, "{what}: expected exactly one");
    found[0]
}

fn assert_same(wrote: &Library, read: &Library) {
    assert_eq!(wrote.name, read.name);
    assert_eq!(wrote.generated_by, read.generated_by);
    assert_eq!(wrote.corner.name, read.corner.name);
    assert_eq!(wrote.corner.process, read.corner.process);
    close("vdd", wrote.corner.vdd, read.corner.vdd);
    close("temp", wrote.corner.temp, read.corner.temp);
    close_all("slew_axis", &wrote.slew_axis, &read.slew_axis);
    close_all("load_axis", &wrote.load_axis, &read.load_axis);

    assert_eq!(wrote.cells.len(), read.cells.len(), "cells");
    for cell in &wrote.cells {
        let other = find(&read.cells, &cell.name, |other| other.name == cell.name);
        close(&format!("{} area", cell.name), cell.area, other.area);
        close(&format!("{} leakage", cell.name), cell.leakage, other.leakage);
        assert_eq!(cell.leakage_states.len(), other.leakage_states.len());
        for state in &cell.leakage_states {
            let what = format!("{} leakage when {}", cell.name, state.when);
            let found = find(&other.leakage_states, &what, |other| other.when == state.when);
            close(&what, state.power, found.power);
        }
        assert_eq!(cell.inputs.len(), other.inputs.len());
        for pin in &cell.inputs {
            let what = format!("{} pin {}", cell.name, pin.name);
            let found = find(&other.inputs, &what, |other| other.name == pin.name);
            close(&what, pin.capacitance, found.capacitance);
            close(&what, pin.rise_capacitance, found.rise_capacitance);
            close(&what, pin.fall_capacitance, found.fall_capacitance);
            assert_eq!(pin.min_pulse_width_low, found.min_pulse_width_low, "{what} min_pulse_width_low");
        }
        assert_eq!(cell.latch, other.latch, "{} latch", cell.name);
        assert_eq!(cell.outputs.len(), other.outputs.len());
        for pin in &cell.outputs {
            let what = format!("{} pin {}", cell.name, pin.name);
            let found = find(&other.outputs, &what, |other| other.name == pin.name);
            assert_eq!(pin.function, found.function, "{what} function");
            close(&what, pin.max_capacitance, found.max_capacitance);
            close(&what, pin.max_transition, found.max_transition);
            assert_eq!(pin.arcs.len(), found.arcs.len(), "{what} arcs");
            for arc in &pin.arcs {
                let what = format!("{what} arc from {} when {:?}", arc.related_pin, arc.when);
                let other = find(&found.arcs, &what, |other| {
                    other.related_pin == arc.related_pin && other.when == arc.when
                });
                assert_eq!(arc.sense, other.sense, "{what} sense");
                close_table(&format!("{what} cell_rise"), &arc.cell_rise, &other.cell_rise);
                close_table(&format!("{what} cell_fall"), &arc.cell_fall, &other.cell_fall);
                close_table(
                    &format!("{what} rise_transition"),
                    &arc.rise_transition,
                    &other.rise_transition,
                );
                close_table(
                    &format!("{what} fall_transition"),
                    &arc.fall_transition,
                    &other.fall_transition,
                );
                close_table(&format!("{what} rise_power"), &arc.rise_energy, &other.rise_energy);
                close_table(&format!("{what} fall_power"), &arc.fall_energy, &other.fall_energy);
            }
            assert_eq!(pin.asynchronous.len(), found.asynchronous.len(), "{what} preset and clear arcs");
            for arc in &pin.asynchronous {
                let what = format!("{what} arc from {}", arc.related_pin);
                let other = find(&found.asynchronous, &what, |other| other.related_pin == arc.related_pin);
                assert_eq!((arc.kind, arc.sense, arc.output_rises), (other.kind, other.sense, other.output_rises), "{what}");
                close_table(&format!("{what} delay"), &arc.delay, &other.delay);
                close_table(&format!("{what} transition"), &arc.transition, &other.transition);
                assert_eq!(arc.energy.is_some(), other.energy.is_some(), "{what} energy");
                if let (Some(energy), Some(found)) = (&arc.energy, &other.energy) {
                    close_table(&format!("{what} energy"), energy, found);
                }
            }
        }
    }
}

// tests

#[test]
fn every_cell_reads_back_as_written() {
    let library = sample();
    let text = write(&library).unwrap();
    let back = read(&text).unwrap();
    assert_same(&library, &back);
}

#[test]
fn first_line_is_the_generated_by_comment() {
    let text = write(&sample()).unwrap();
    assert_eq!(text.lines().next(), Some("/* dlschar 0.1.0, continuous model set */"));
}

#[test]
fn garbled_file_fails() {
    let text = write(&sample()).unwrap();
    let middle = text.len() / 2;
    let garbled = format!("{}}} ; {{ ( \" x{}", &text[..middle], &text[middle..]);
    assert!(
        matches!(read(&garbled), Err(LibertyError::Parse(_))),
        "{:?}",
        read(&garbled).err()
    );
}

#[test]
fn truncated_file_fails() {
    let text = write(&sample()).unwrap();
    let cut = &text[..text.len() / 2];
    assert!(read(cut).is_err());
}

#[test]
fn table_of_the_wrong_size_fails_on_write() {
    let mut library = sample();
    library.cells[1].outputs[0].arcs[1].rise_energy.values[2].pop();
    let error = write(&library).unwrap_err();
    assert!(matches!(error, LibertyError::Invalid(_)), "{error}");
    assert!(error.to_string().contains("rise_power"), "{error}");
}

#[test]
fn zero_slew_or_unfinite_delay_fails_on_write() {
    let mut library = sample();
    library.cells[0].outputs[0].arcs[0].fall_transition.values[1][2] = 0.0;
    let error = write(&library).unwrap_err();
    assert!(matches!(error, LibertyError::Invalid(_)), "{error}");
    assert!(error.to_string().contains("fall_transition"), "{error}");
    let mut library = sample();
    library.cells[0].outputs[0].arcs[0].cell_fall.values[1][2] = f64::INFINITY;
    let error = write(&library).unwrap_err();
    assert!(error.to_string().contains("cell_fall"), "{error}");
}

#[test]
fn a_negative_delay_reads_back() {
    let mut library = sample();
    library.cells[0].outputs[0].arcs[0].cell_fall.values[2][0] = -8.78e4;
    let text = write(&library).unwrap();
    let back = read(&text).unwrap();
    assert_eq!(back.cells.iter().find(|cell| cell.name == library.cells[0].name).unwrap().outputs[0].arcs[0].cell_fall.values[2][0], -8.78e4);
}

#[test]
fn a_latch_is_written_with_its_statetable_and_one_edge_for_each_arc() {
    let text = write(&sample()).unwrap();
    let latch = &text[text.find("cell (dls_srlatch_1)").unwrap()..];
    for wanted in ["statetable (\"SET_B RESET_B\", \"IQ IQN\")", "state_function : \"IQN\"", "internal_node : IQ;", "timing_type : preset", "timing_type : clear", "min_pulse_width_low"] {
        assert!(latch.contains(wanted), "{wanted} is missing");
    }
    assert_eq!(latch.matches("cell_rise").count(), 2);
    assert_eq!(latch.matches("cell_fall").count(), 2);
    assert_eq!(latch.matches("internal_power").count(), 2);
}

#[test]
fn a_preset_arc_without_a_latch_or_with_both_edges_fails() {
    let mut library = sample();
    library.cells[2].latch = None;
    let error = write(&library).unwrap_err();
    assert!(error.to_string().contains("no latch"), "{error}");
    let mut library = sample();
    library.cells[2].outputs[1].asynchronous[1].kind = Asynchronous::Preset;
    let error = write(&library).unwrap_err();
    assert!(error.to_string().contains("does not lower"), "{error}");

    let text = write(&sample()).unwrap();
    let at = text.find("timing_type : preset").unwrap();
    let both = format!("{}timing_type : preset;\n\t\t\t\tcell_fall (dls_delay) {{ values (\"1, 2, 3, 4\", \"1, 2, 3, 4\", \"1, 2, 3, 4\"); }}{}", &text[..at], &text[at + "timing_type : preset;".len()..]);
    let error = read(&both).unwrap_err();
    assert!(error.to_string().contains("exactly one of cell_rise and cell_fall"), "{error}");

    // Q rises from SET_B, so its energy is a rise_power
    let latch = text.find("cell (dls_srlatch_1)").unwrap();
    let power = latch + text[latch..].find("rise_power (dls_energy)").unwrap();
    let swapped = format!("{}fall_power{}", &text[..power], &text[power + "rise_power".len()..]);
    let error = read(&swapped).unwrap_err();
    assert!(error.to_string().contains("energy for an edge that it never makes"), "{error}");
}

#[test]
fn a_statetable_that_is_not_the_nand_latch_fails_on_read() {
    let text = write(&sample()).unwrap();
    let held = " H   H  :  -   -  :  N   N ";
    assert!(text.contains(held));
    let error = read(&text.replace(held, " H   H  :  -   -  :  L   N ")).unwrap_err();
    assert!(error.to_string().contains("not the NAND latch"), "{error}");
    let error = read(&text.replace("internal_node : IQ;", "internal_node : IQN;")).unwrap_err();
    assert!(error.to_string().contains("internal node"), "{error}");
}

#[test]
fn a_leakage_state_of_an_unknown_name_fails_on_write() {
    let mut library = sample();
    library.cells[2].leakage_states[2].when = "SET_B&RESET_B&IQ".into();
    assert!(write(&library).unwrap_err().to_string().contains("no input"));
    let mut library = sample();
    library.cells[0].leakage_states[0].when = "!A&IQ".into();
    assert!(write(&library).is_err());
}

/// OpenROAD's OpenSTA must read the file without a single warning. The test
/// fails when openroad is missing, because a silent pass would prove nothing.
#[test]
fn openroad_reads_the_file_cleanly() {
    let log = openroad(&write(&sample()).unwrap(), "");
    let lower = log.to_lowercase();
    assert!(
        !lower.contains("warning") && !lower.contains("error"),
        "openroad reported:\n{log}"
    );
}

/// OpenSTA drops a latch's arc whose timing type does not match its output's edge without a
/// word, so the arcs it keeps are counted.
#[test]
fn openroad_keeps_every_latch_arc() {
    let report = "report_lib_cell dls_tt_025C_0v40/dls_srlatch_1\n";
    let log = openroad(&write(&sample()).unwrap(), report);
    for arc in ["SET_B -> Q\n", "RESET_B -> Q\n", "SET_B -> Q_N\n", "RESET_B -> Q_N\n"] {
        assert!(log.contains(arc), "{arc} is missing:\n{log}");
    }
    assert_eq!(log.matches("Reg Set/Clr").count(), 4, "{log}");

    // the same file with the clear arc of Q_N named a preset
    let text = write(&sample()).unwrap();
    let latch = text.find("cell (dls_srlatch_1)").unwrap();
    let q_n = latch + text[latch..].find("pin (Q_N)").unwrap();
    let misnamed = format!("{}{}", &text[..q_n], text[q_n..].replacen("timing_type : clear", "timing_type : preset", 1));
    let log = openroad(&misnamed, report);
    assert_eq!(log.matches("Reg Set/Clr").count(), 3, "{log}");
}

/// OpenSTA 3.1 crashes in report_power on a latch group that has no data_in, which is why
/// the latch is a statetable. The latch's power must report.
#[test]
fn opensta_reports_the_latch_power() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("liberty_power");
    std::fs::create_dir_all(&folder).unwrap();
    let liberty = folder.join("dls_tt_025C_0v40.lib");
    std::fs::write(&liberty, write(&sample()).unwrap()).unwrap();
    let netlist = folder.join("top.v");
    std::fs::write(
        &netlist,
        "module top (input s, input r, output q, output q_n);\n  dls_srlatch_1 latch (.SET_B(s), .RESET_B(r), .Q(q), .Q_N(q_n));\nendmodule\n",
    )
    .unwrap();
    let script = folder.join("power.tcl");
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nread_verilog {}\nlink_design top\ncreate_clock -name clock -period 1e10\n\
             set_input_delay 0 -clock clock [all_inputs]\nreport_power\n",
            liberty.display(),
            netlist.display()
        ),
    )
    .unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("sta is not on PATH");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta failed ({}):\n{log}", output.status);
    assert!(log.contains("Total"), "{log}");
}

fn openroad(text: &str, commands: &str) -> String {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("liberty_{}", commands.len()));
    std::fs::create_dir_all(&folder).unwrap();
    let liberty = folder.join(format!("dls_tt_025C_0v40_{}.lib", text.len()));
    let script = folder.join(format!("read_{}.tcl", text.len()));
    std::fs::write(&liberty, text).unwrap();
    std::fs::write(&script, format!("read_liberty {}\n{commands}", liberty.display())).unwrap();

    let output = Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("openroad is not on PATH");
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(output.status.success(), "openroad failed:\n{log}");
    log
}

mod common;

use std::path::Path;

use dlschar::config::{self, CellPlan};
use dlschar::liberty;
use dlschar::logic::Function;
use dlschar::model::{Arc, Cell, InputPin, LeakageState, Library, OutputPin, Sense, Table};
use dlschar::verilog::{self, expression};

// sample library

/// Five slews by four loads, so a swapped index lands on another entry.
const SLEWS: [f64; 5] = [2.44e6, 7.52e6, 2.31e7, 7.1e7, 2.18e8];
const LOADS: [f64; 4] = [1.41, 3.06, 6.62, 14.3];

/// Every entry differs, and the seed sets the leading digits.
fn table(seed: f64) -> Table {
    Table {
        values: (0..SLEWS.len())
            .map(|row| (0..LOADS.len()).map(|column| seed * 1e7 + row as f64 * 1e6 + column as f64 * 1e5 + 0.123).collect())
            .collect(),
    }
}

fn arc(related_pin: &str, seed: f64) -> Arc {
    Arc {
        related_pin: related_pin.into(),
        sense: Sense::Negative,
        when: None,
        cell_rise: table(seed),
        cell_fall: table(seed + 3.0),
        rise_transition: table(seed + 1.0),
        fall_transition: table(seed + 2.0),
        rise_energy: Table { values: vec![vec![0.1; LOADS.len()]; SLEWS.len()] },
        fall_energy: Table { values: vec![vec![0.05; LOADS.len()]; SLEWS.len()] },
    }
}

fn cell(name: &str, inputs: &[&str], function: &str, seed: f64) -> Cell {
    Cell {
        name: name.into(),
        area: 7.5072,
        leakage: 1e-3,
        leakage_states: vec![LeakageState { when: inputs[0].into(), power: 1e-3 }],
        latch: None,
        inputs: inputs
            .iter()
            .map(|name| InputPin {
                name: name.to_string(),
                capacitance: 0.6,
                rise_capacitance: 0.61,
                fall_capacitance: 0.59,
                min_pulse_width_low: None,
            })
            .collect(),
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: function.into(),
            max_capacitance: 14.3,
            max_transition: 2.18e8,
            arcs: inputs.iter().enumerate().map(|(index, name)| arc(name, seed + 10.0 * index as f64)).collect(),
            asynchronous: Vec::new(),
        }],
    }
}

fn sample() -> Library {
    common::library(
        &SLEWS,
        &LOADS,
        vec![
            cell("dls_inv_1", &["A"], "!A", 1.0),
            cell("dls_nand2_1", &["A", "B"], "!(A&B)", 2.0),
            cell("dls_nor2_1", &["A", "B"], "!(A|B)", 4.0),
        ],
    )
}

fn plan(name: &str, inputs: &[&str], function: &str) -> CellPlan {
    CellPlan::gate(name, inputs, "Y", function).unwrap()
}

fn plans() -> Vec<CellPlan> {
    vec![plan("dls_inv_1", &["A"], "!A"), plan("dls_nand2_1", &["A", "B"], "!(A&B)"), plan("dls_nor2_1", &["A", "B"], "!(A|B)")]
}

fn generate(library: &Library) -> Result<Vec<(String, String)>, String> {
    verilog::generate(&liberty::write(library).unwrap(), "lib/sample.lib", &plans())
}

/// (input, output, rise, fall) of every path in a specify block.
fn paths(module: &str) -> Vec<(String, String, f64, f64)> {
    module
        .lines()
        .filter_map(|line| {
            let line = line.trim().strip_prefix('(')?.strip_suffix(");")?;
            let (path, delays) = line.split_once(") = (")?;
            let (input, output) = path.split_once(" => ")?;
            let (rise, fall) = delays.split_once(", ")?;
            Some((input.into(), output.into(), rise.parse().unwrap(), fall.parse().unwrap()))
        })
        .collect()
}

// tests

#[test]
fn delays_are_the_middle_entries_of_the_liberty() {
    let library = sample();
    let text = liberty::write(&library).unwrap();
    let back = liberty::read(&text).unwrap();
    let modules = verilog::generate(&text, "lib/sample.lib", &plans()).unwrap();
    assert_eq!(verilog::middle(&back), (2, 1));
    for (name, module) in &modules {
        let cell = back.cells.iter().find(|cell| cell.name == *name).unwrap();
        let arcs = &cell.outputs[0].arcs;
        let found = paths(module);
        assert_eq!(found.len(), arcs.len(), "{module}");
        for (arc, (input, output, rise, fall)) in arcs.iter().zip(&found) {
            assert_eq!((input.as_str(), output.as_str()), (arc.related_pin.as_str(), "Y"));
            assert!((rise - arc.cell_rise.values[2][1]).abs() <= 5e-4, "{name} {input}: {rise}");
            assert!((fall - arc.cell_fall.values[2][1]).abs() <= 5e-4, "{name} {input}: {fall}");
        }
    }
}

#[test]
fn rise_and_fall_keep_their_places() {
    let text = liberty::write(&sample()).unwrap();
    let modules = verilog::generate(&text, "lib/sample.lib", &plans()).unwrap();
    let inverter = &modules[0].1;
    let back = liberty::read(&text).unwrap();
    let arc = &back.cells[0].outputs[0].arcs[0];
    let (rise, fall) = (arc.cell_rise.values[2][1], arc.cell_fall.values[2][1]);
    assert!(fall > rise + 1e6);
    assert!(inverter.contains(&format!("(A => Y) = ({rise:.3}, {fall:.3});")), "{inverter}");
}

#[test]
fn header_ports_and_logic() {
    let modules = generate(&sample()).unwrap();
    let names: Vec<&str> = modules.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["dls_inv_1", "dls_nand2_1", "dls_nor2_1"]);
    let nand = &modules[1].1;
    let mut lines = nand.lines();
    assert_eq!(lines.next(), Some("// Generated by dlschar verilog from lib/sample.lib; do not edit"));
    assert_eq!(lines.next(), Some("`timescale 1ns / 1ps"));
    assert!(nand.contains("module dls_nand2_1 (Y, A, B, VPWR, VGND, VPB, VNB);\n  output Y;\n  input A;\n  input B;\n"));
    assert!(nand.contains("  assign Y = ~(A & B);\n"), "{nand}");
    assert!(nand.contains("input slew 23100000 ns and load 3.06 fF"), "{nand}");
    assert!(modules[0].1.contains("  assign Y = ~A;\n"));
    assert!(modules[2].1.contains("  assign Y = ~(A | B);\n"));
}

#[test]
fn verilog_operators_keep_the_liberty_precedence() {
    let spelled = |text: &str| expression(&Function::parse(text).unwrap());
    assert_eq!(spelled("!((A1&A2)|B1)"), "~(A1 & A2 | B1)");
    assert_eq!(spelled("(A|B)&!C"), "(A | B) & ~C");
    assert_eq!(spelled("A^B&C"), "A ^ B & C");
    assert_eq!(spelled("(A^B)&C"), "(A ^ B) & C");
    assert_eq!(spelled("A|B^C"), "A | B ^ C");
}

#[test]
fn a_plan_cell_missing_from_the_liberty_fails() {
    let mut library = sample();
    library.cells.remove(2);
    let error = generate(&library).unwrap_err();
    assert!(error.contains("no cell dls_nor2_1"), "{error}");
}

#[test]
fn a_negative_middle_delay_fails() {
    let mut library = sample();
    library.cells[1].outputs[0].arcs[1].cell_fall.values[2][1] = -8.78e4;
    let error = generate(&library).unwrap_err();
    assert!(error.contains("dls_nand2_1") && error.contains("cell_fall from B"), "{error}");
}

#[test]
fn a_garbled_liberty_fails() {
    let text = liberty::write(&sample()).unwrap();
    let middle = text.len() / 2;
    let garbled = format!("{}}} ; {{ ( \" x{}", &text[..middle], &text[middle..]);
    assert!(verilog::generate(&garbled, "lib/sample.lib", &plans()).is_err());
    assert!(verilog::generate(&text[..middle], "lib/sample.lib", &plans()).is_err());
}

/// The committed models must be what the committed typical Liberty gives.
#[test]
fn committed_models_are_up_to_date() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let source = "lib/dls_tt_025C_0v40.lib";
    let plan = config::read_plan(&root.join("char/dlschar.toml")).unwrap();
    let text = std::fs::read_to_string(root.join(source)).unwrap();
    for (name, module) in verilog::generate(&text, source, &plan.cells).unwrap() {
        let committed = std::fs::read_to_string(root.join("cells").join(format!("{name}.v"))).unwrap();
        assert_eq!(committed, module, "cells/{name}.v differs from `dlschar verilog`");
    }
}

fn latch_library(set_width: Option<f64>) -> (Library, CellPlan) {
    use dlschar::model::{Asynchronous, AsynchronousArc, Latch};
    let arc = |related_pin: &str, output_rises: bool, seed: f64| AsynchronousArc {
        related_pin: related_pin.into(),
        kind: if output_rises { Asynchronous::Preset } else { Asynchronous::Clear },
        sense: if output_rises { Sense::Negative } else { Sense::Positive },
        output_rises,
        delay: table(seed),
        transition: table(seed + 0.5),
        energy: None,
    };
    let output = |name: &str, function: &str, arcs| OutputPin {
        name: name.into(),
        function: function.into(),
        max_capacitance: 14.3,
        max_transition: 2.18e8,
        arcs: Vec::new(),
        asynchronous: arcs,
    };
    let input = |name: &str, width| InputPin {
        name: name.into(),
        capacitance: 0.6,
        rise_capacitance: 0.6,
        fall_capacitance: 0.6,
        min_pulse_width_low: width,
    };
    let cell = Cell {
        name: "dls_srlatch_1".into(),
        area: 20.0192,
        leakage: 1e-3,
        leakage_states: vec![LeakageState { when: "SET_B&RESET_B&Q".into(), power: 1e-3 }],
        latch: Some(Latch { set: "SET_B".into(), reset: "RESET_B".into(), state: "IQ".into(), inverse: "IQN".into() }),
        inputs: vec![input("SET_B", set_width), input("RESET_B", Some(2.5e8))],
        outputs: vec![
            output("Q", "IQ", vec![arc("SET_B", true, 1.0), arc("RESET_B", false, 2.0)]),
            output("Q_N", "IQN", vec![arc("RESET_B", true, 3.0), arc("SET_B", false, 4.0)]),
        ],
    };
    let text = "[tables]\nslews = 3\nloads = 3\nfanout = 8\nwire_ff = 2\nslew_margin = 1.5\n\
                [[cell]]\nname = \"dls_inv_1\"\ninputs = [\"A\"]\noutput = \"Y\"\nfunction = \"!A\"\n\
                [[latch]]\nname = \"dls_srlatch_1\"\nset = \"SET_B\"\nreset = \"RESET_B\"\nq = \"Q\"\nq_n = \"Q_N\"\n";
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("verilog_latch");
    std::fs::create_dir_all(&folder).unwrap();
    let file = folder.join(format!("plan_{}.toml", set_width.is_some()));
    std::fs::write(&file, text).unwrap();
    let plan = config::read_plan(&file).unwrap().cells.remove(1);
    (common::library(&SLEWS, &LOADS, vec![cell]), plan)
}

#[test]
fn a_latch_has_cross_coupled_nands_one_delay_a_path_and_its_pulse_widths() {
    let (library, plan) = latch_library(Some(1.5e8));
    let text = liberty::write(&library).unwrap();
    let modules = verilog::generate(&text, "lib/sample.lib", &[plan]).unwrap();
    let module = &modules[0].1;
    assert!(module.contains("module dls_srlatch_1 (Q, Q_N, SET_B, RESET_B, VPWR, VGND, VPB, VNB);"), "{module}");
    assert!(module.contains("  nand (Q, SET_B, Q_N);\n  nand (Q_N, RESET_B, Q);\n"), "{module}");
    // the middle entry of each table, whose seed sets its leading digits
    for (path, seed) in [("(negedge SET_B => (Q -: SET_B))", 1.0), ("(negedge RESET_B => (Q +: RESET_B))", 2.0), ("(negedge RESET_B => (Q_N -: RESET_B))", 3.0), ("(negedge SET_B => (Q_N +: SET_B))", 4.0)] {
        let delay = seed * 1e7 + 2e6 + 1e5 + 0.123;
        assert!(module.contains(&format!("    {path} = ({delay:.3});")), "{path} {module}");
    }
    assert!(module.contains("    $width(negedge SET_B, 150000000.000);"), "{module}");
    assert!(module.contains("    $width(negedge RESET_B, 250000000.000);"), "{module}");
}

#[test]
fn a_latch_without_a_pulse_width_fails() {
    let (library, plan) = latch_library(None);
    let text = liberty::write(&library).unwrap();
    let error = verilog::generate(&text, "lib/sample.lib", &[plan]).unwrap_err();
    assert!(error.contains("SET_B has no min_pulse_width_low"), "{error}");
}

use std::path::PathBuf;
use std::process::{Command, Output};

use gds21::{GdsBoundary, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use geom::lef::{self, Direction, Macro, Pin, PinUse};
use geom::{gds, Cell, Layer, Rect};

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_geom")).args(args).output().unwrap()
}

fn folder() -> PathBuf {
    let path = std::env::temp_dir().join(format!("geom_cli_{}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn refused(output: &Output, words: &str) {
    assert_eq!(output.status.code(), Some(2));
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains(words), "{message}");
}

// A one-rectangle cell written to the test folder
fn small_gds(name: &str, layer: &str) -> PathBuf {
    let path = folder().join(name);
    let mut cell = Cell::new("one");
    cell.add_rect(Layer::drawing(layer).unwrap(), Rect::new(0, 0, 460, 170));
    gds::write(&path, "lib", &[cell]).unwrap();
    path
}

#[test]
fn reads_a_good_gds() {
    let path = small_gds("good.gds", "met1");
    let output = run(&["gds", path.to_str().unwrap()]);
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("met1 68/20: 1"));
}

#[test]
fn missing_file_is_refused() {
    let path = folder().join("absent.gds");
    refused(&run(&["gds", path.to_str().unwrap()]), "absent.gds");
    refused(
        &run(&["lef", folder().join("absent.lef").to_str().unwrap()]),
        "absent.lef",
    );
}

#[test]
fn truncated_gds_is_refused() {
    let good = small_gds("whole.gds", "li1");
    let bytes = std::fs::read(&good).unwrap();
    let cut = folder().join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    refused(&run(&["gds", cut.to_str().unwrap()]), "cannot read GDS");
}

#[test]
fn unknown_layer_is_refused() {
    refused(&run(&["layer", "nokit_layer"]), "unknown layer 'nokit_layer'");
    assert!(run(&["layer", "met1.pin"]).status.success());
}

#[test]
fn wrong_words_are_refused() {
    refused(&run(&["gds"]), "Usage: geom gds <FILE>");
    refused(&run(&["gds", "a.gds", "b.gds"]), "Usage");
}

#[test]
fn unknown_subcommand_is_refused() {
    refused(&run(&["frob"]), "'frob'");
    refused(&run(&[]), "Usage");
}

#[test]
fn help_lists_the_subcommands() {
    for words in [&["--help"][..], &["-h"], &["help"]] {
        let output = run(words);
        assert!(output.status.success(), "{words:?}");
        let text = String::from_utf8_lossy(&output.stdout);
        for subcommand in ["gds", "lef", "layer"] {
            assert!(text.contains(&format!("  {subcommand} ")), "{words:?}: {text}");
        }
    }
}

#[test]
fn gds_summary_counts_kit_layers_apart() {
    let rectangle = GdsPoint::vec(&[(0, 0), (460, 0), (460, 170), (0, 170), (0, 0)]);
    let mut one = GdsStruct::new("one");
    for (layer, datatype) in [(68, 20), (1, 0)] {
        one.elems.push(
            GdsBoundary {
                layer,
                datatype,
                xy: rectangle.clone(),
                ..Default::default()
            }
            .into(),
        );
    }
    one.elems.push(
        GdsTextElem {
            string: "A".into(),
            layer: 68,
            texttype: 5,
            xy: GdsPoint::new(230, 85),
            ..Default::default()
        }
        .into(),
    );
    let mut library = GdsLibrary::new("lib");
    library.structs.push(one);
    let path = folder().join("outside.gds");
    library.save(&path).unwrap();

    let output = run(&["gds", path.to_str().unwrap()]);
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains(": library lib, 1 cell\n"), "{text}");
    assert!(text.contains("  one: 1 shape on the kit's layers, 1 label\n"), "{text}");
    assert!(
        text.contains("  outside the layer map, left out above: 1/0, 1 shape or label\n"),
        "{text}"
    );
}

#[test]
fn truncated_lef_is_refused() {
    let pin = Pin {
        name: "A".into(),
        direction: Direction::Input,
        use_: PinUse::Signal,
        shape_abutment: false,
        gate_area: None,
        diff_area: None,
        shapes: vec![(Layer::drawing("li1").unwrap(), Rect::new(85, 1075, 425, 1325))],
    };
    let item = Macro {
        name: "one".into(),
        class: "CORE".into(),
        size: (460, 2720),
        site: "unithd".into(),
        symmetry: "X Y R90".into(),
        pins: vec![pin],
        obs: Vec::new(),
    };
    let whole = folder().join("whole.lef");
    lef::write(&whole, &[item]).unwrap();
    let text = std::fs::read_to_string(&whole).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let cut = folder().join("cut.lef");
    std::fs::write(&cut, lines[..lines.len() / 2].join("\n")).unwrap();

    let output = run(&["lef", cut.to_str().unwrap()]);
    refused(&output, "line ");
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("the file ends where"), "{message}");
    assert!(!message.contains('{') && !message.contains("InvalidToken"), "{message}");
}

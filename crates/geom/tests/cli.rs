use std::path::PathBuf;
use std::process::{Command, Output};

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
    refused(&run(&["gds"]), "usage");
}

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cellgen::tech::Tech;
use geom::{gds, lef, Rect};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn tech_file() -> PathBuf {
    root().join("tech/sky130hd.toml")
}

fn kit(view: &str) -> PathBuf {
    let pdk = std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into());
    let ending = if view == "gds" { "gds" } else { "lef" };
    Path::new(&pdk).join(format!(
        "sky130A/libs.ref/sky130_fd_sc_hd/{view}/sky130_fd_sc_hd.{ending}"
    ))
}

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("rowqa_cli_{}_{name}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

fn rowqa(args: &[&str]) -> Output {
    let tech = tech_file();
    let kit_gds = kit("gds");
    let mut command = Command::new(env!("CARGO_BIN_EXE_rowqa"));
    command.args(args);
    if !args.contains(&"--tech") {
        command.args(["--tech", text(&tech)]);
    }
    if !args.contains(&"--kit-gds") {
        command.args(["--kit-gds", text(&kit_gds)]);
    }
    command.output().unwrap()
}

fn refused(output: &Output, words: &str) {
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{message}");
    assert!(message.contains(words), "{message}");
}

/// The generated library, one GDS and one LEF per cell, as cellgen writes it.
fn library(out: &Path) -> (Vec<PathBuf>, Vec<PathBuf>) {
    let tech = Tech::load(&tech_file()).unwrap();
    let (mut lefs, mut gdss) = (Vec::new(), Vec::new());
    for generated in cellgen::library(&tech).unwrap() {
        let name = &generated.cell.name;
        let gds_path = out.join(format!("{name}.gds"));
        let lef_path = out.join(format!("{name}.lef"));
        gds::write(&gds_path, name, std::slice::from_ref(&generated.cell)).unwrap();
        lef::write(&lef_path, std::slice::from_ref(&generated.abstract_)).unwrap();
        gdss.push(gds_path);
        lefs.push(lef_path);
    }
    (lefs, gdss)
}

fn views_args<'a>(lefs: &'a [PathBuf], gdss: &'a [PathBuf]) -> Vec<&'a str> {
    let mut args = vec!["--lef"];
    args.extend(lefs.iter().map(|p| text(p)));
    args.push("--gds");
    args.extend(gdss.iter().map(|p| text(p)));
    args
}

/// Element paths and texts of an XML file, in document order. Panics unless
/// every element closes in order and every entity is one of XML's own.
fn xml_elements(source: &str) -> Vec<(String, String)> {
    let decode = |raw: &str| {
        let mut out = String::new();
        let mut rest = raw;
        while let Some(at) = rest.find('&') {
            out.push_str(&rest[..at]);
            let end = rest[at..].find(';').expect("unterminated entity") + at;
            out.push(match &rest[at + 1..end] {
                "amp" => '&',
                "lt" => '<',
                "gt" => '>',
                "quot" => '"',
                "apos" => '\'',
                other => panic!("unknown entity &{other};"),
            });
            rest = &rest[end + 1..];
        }
        assert!(!rest.contains('>') || rest.is_empty(), "stray > in {raw:?}");
        out.push_str(rest);
        out
    };

    let body = source.trim_start();
    let body = match body.strip_prefix("<?xml") {
        Some(rest) => &rest[rest.find("?>").expect("unterminated prolog") + 2..],
        None => body,
    };
    let mut open: Vec<(String, String)> = Vec::new();
    let mut elements = Vec::new();
    let mut rest = body;
    let mut closed_root = false;
    while let Some(at) = rest.find('<') {
        let between = &rest[..at];
        match open.last_mut() {
            Some((_, text)) => text.push_str(&decode(between)),
            None => assert!(between.trim().is_empty(), "text outside the root: {between:?}"),
        }
        let end = rest[at..].find('>').expect("unterminated tag") + at;
        let tag = &rest[at + 1..end];
        rest = &rest[end + 1..];
        let path = |name: &str, open: &[(String, String)]| {
            let mut names: Vec<&str> = open.iter().map(|(n, _)| n.as_str()).collect();
            names.push(name);
            names.join("/")
        };
        if let Some(name) = tag.strip_prefix('/') {
            let (opened, text) = open.pop().expect("closing tag without an open one");
            assert_eq!(opened, name, "<{opened}> closed by </{name}>");
            elements.push((path(name, &open), text));
            closed_root = open.is_empty();
        } else if let Some(name) = tag.strip_suffix('/') {
            assert!(!open.is_empty(), "second root <{name}/>");
            elements.push((path(name.trim(), &open), String::new()));
        } else {
            assert!(!closed_root, "second root <{tag}>");
            open.push((tag.split_whitespace().next().unwrap().to_string(), String::new()));
        }
    }
    assert!(open.is_empty() && closed_root, "unclosed elements {open:?}");
    assert!(rest.trim().is_empty(), "text after the root");
    elements
}

/// Items per category of a KLayout marker database, and the categories it declares.
fn lyrdb_counts(path: &Path) -> (Vec<String>, BTreeMap<String, usize>) {
    let elements = xml_elements(&std::fs::read_to_string(path).unwrap());
    let declared = elements
        .iter()
        .filter(|(p, _)| p == "report-database/categories/category/name")
        .map(|(_, t)| t.clone())
        .collect();
    let mut items = BTreeMap::new();
    for (_, category) in elements
        .iter()
        .filter(|(p, _)| p == "report-database/items/item/category")
    {
        let name = category.trim_matches('\'').to_string();
        *items.entry(name).or_default() += 1;
    }
    (declared, items)
}

fn json_counts(path: &Path) -> (serde_json::Value, BTreeMap<String, usize>) {
    let value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
    let mut counts = BTreeMap::new();
    for finding in value["findings"].as_array().unwrap() {
        *counts.entry(finding["rule"].as_str().unwrap().to_string()).or_default() += 1;
    }
    (value, counts)
}

#[test]
fn help_exits_0() {
    for words in [&["--help"][..], &["check", "--help"], &["report", "--help"]] {
        let output = Command::new(env!("CARGO_BIN_EXE_rowqa")).args(words).output().unwrap();
        assert!(output.status.success(), "{words:?}");
        assert!(String::from_utf8_lossy(&output.stdout).contains("Usage: rowqa"));
    }
}

#[test]
fn clean_generated_library_exits_0() {
    let out = folder("clean");
    let (lefs, gdss) = library(&out);
    let (json, marks) = (out.join("dls.json"), out.join("dls.lyrdb"));
    let mut args = vec!["check", "--strict"];
    args.extend(views_args(&lefs, &gdss));
    args.extend(["--json", text(&json), "--lyrdb", text(&marks)]);
    let output = rowqa(&args);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{stdout}");
    assert!(stdout.ends_with(&format!("no findings in {} cells\n", lefs.len())), "{stdout}");

    let (value, counts) = json_counts(&json);
    assert_eq!(value["cells"], lefs.len());
    assert!(counts.is_empty());
    let (declared, items) = lyrdb_counts(&marks);
    assert!(declared.is_empty() && items.is_empty());
}

#[test]
fn report_on_a_faulty_library_exits_0() {
    let out = folder("faulty");
    let (lefs, gdss) = library(&out);

    // shift dls_inv_1's pin A by one track and drop dls_nor2_1's LEF
    let mut macros = lef::read(&lefs[0]).unwrap();
    let pin = macros[0].pins.iter_mut().find(|p| p.name == "A").unwrap();
    for (_, rect) in pin.shapes.iter_mut() {
        *rect = Rect::new(rect.x0, rect.y0 + 340, rect.x1, rect.y1 + 340);
    }
    lef::write(&lefs[0], &macros).unwrap();
    let lefs: Vec<_> = lefs.into_iter().filter(|p| !p.ends_with("dls_nor2_1.lef")).collect();

    let (json, marks) = (out.join("faulty.json"), out.join("faulty.lyrdb"));
    let mut args = vec!["report"];
    args.extend(views_args(&lefs, &gdss));
    args.extend(["--json", text(&json), "--lyrdb", text(&marks)]);
    let output = rowqa(&args);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{stdout}");
    assert!(stdout.contains("view.missing"), "{stdout}");
    assert!(stdout.contains("dls_nor2_1"), "{stdout}");

    let (value, counts) = json_counts(&json);
    assert_eq!(counts["view.missing"], 1);
    assert!(counts["lef.pins"] >= 1, "{counts:?}");
    assert!(counts["lef.obstruction"] >= 1, "{counts:?}");
    assert_eq!(
        value["errors"].as_u64().unwrap() as usize,
        counts.values().sum::<usize>()
    );

    let (declared, items) = lyrdb_counts(&marks);
    assert_eq!(declared, counts.keys().cloned().collect::<Vec<_>>());
    assert_eq!(items, counts);

    // the same library fails check
    args[0] = "check";
    assert_eq!(rowqa(&args).status.code(), Some(1));
}

#[test]
fn cell_missing_from_one_view_is_a_finding() {
    let out = folder("missing_view");
    let (lefs, gdss) = library(&out);
    let mut args = vec!["check", "--cell", "dls_nand2_1"];
    args.extend(views_args(&lefs, &gdss[..1]));
    let output = rowqa(&args);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(1), "{stdout}");
    let row = |rule: &str| {
        stdout
            .lines()
            .any(|line| line.split_whitespace().take(3).eq(["error", rule, "dls_nand2_1"]))
    };
    assert!(row("view.missing") && stdout.contains("no layout in the GDS"), "{stdout}");
    // the layout rules cannot judge the cell either, and say so
    assert!(row("grid.site") && row("facing.rows"), "{stdout}");
    assert!(stdout.ends_with("8 errors and 0 warnings in 1 of 1 cell\n"), "{stdout}");
}

#[test]
fn missing_files_exit_2_and_are_named() {
    let out = folder("absent");
    let (lefs, gdss) = library(&out);
    let absent = out.join("absent.gds");
    let absent_lef = out.join("absent.lef");
    let absent_tech = out.join("absent.toml");

    let mut args = vec!["check", "--lef", text(&lefs[0]), "--gds", text(&absent)];
    refused(&rowqa(&args), "absent.gds");
    args = vec!["check", "--lef", text(&absent_lef), "--gds", text(&gdss[0])];
    refused(&rowqa(&args), "absent.lef");
    args = vec!["report", "--lef", text(&lefs[0]), "--gds", text(&gdss[0])];
    args.extend(["--kit-gds", text(&absent)]);
    refused(&rowqa(&args), "absent.gds");
    args = vec!["check", "--lef", text(&lefs[0]), "--gds", text(&gdss[0])];
    args.extend(["--tech", text(&absent_tech)]);
    refused(&rowqa(&args), "absent.toml");
    args = vec!["check", "--lef", text(&lefs[0]), "--gds", text(&gdss[0])];
    args.extend(["--cell", "no_such_cell"]);
    refused(&rowqa(&args), "no_such_cell");
}

#[test]
fn truncated_and_garbled_inputs_exit_2() {
    let out = folder("truncated");
    let (lefs, gdss) = library(&out);

    let bytes = std::fs::read(&gdss[0]).unwrap();
    let cut_gds = out.join("cut.gds");
    std::fs::write(&cut_gds, &bytes[..bytes.len() / 2]).unwrap();
    let lef_text = std::fs::read_to_string(&lefs[0]).unwrap();
    let lines: Vec<&str> = lef_text.lines().collect();
    let cut_lef = out.join("cut.lef");
    std::fs::write(&cut_lef, lines[..lines.len() / 2].join("\n")).unwrap();
    let garbled_tech = out.join("garbled.toml");
    let tech_text = std::fs::read_to_string(tech_file()).unwrap();
    std::fs::write(&garbled_tech, &tech_text[..tech_text.len() / 3]).unwrap();

    for command in ["check", "report"] {
        let output = rowqa(&[command, "--lef", text(&lefs[0]), "--gds", text(&cut_gds)]);
        refused(&output, "cut.gds: cannot read GDS");
        let output = rowqa(&[command, "--lef", text(&cut_lef), "--gds", text(&gdss[0])]);
        refused(&output, "cut.lef: cannot read LEF");
        let output = rowqa(&[
            command,
            "--lef",
            text(&lefs[0]),
            "--gds",
            text(&gdss[0]),
            "--kit-gds",
            text(&cut_gds),
        ]);
        refused(&output, "cut.gds");
        let output = rowqa(&[
            command,
            "--lef",
            text(&lefs[0]),
            "--gds",
            text(&gdss[0]),
            "--tech",
            text(&garbled_tech),
        ]);
        refused(&output, "garbled.toml");
    }
}

#[test]
fn a_cell_in_two_files_exits_2() {
    let out = folder("twice");
    let (lefs, gdss) = library(&out);
    let output = rowqa(&[
        "check",
        "--lef",
        text(&lefs[0]),
        text(&lefs[0]),
        "--gds",
        text(&gdss[0]),
    ]);
    refused(&output, "macro dls_inv_1 is defined twice");
}

#[test]
fn kit_report_finds_the_cells_missing_from_its_lef() {
    let out = folder("kit");
    let json = out.join("kit.json");
    let kit_gds = kit("gds");
    let kit_lef = kit("lef");
    let output = rowqa(&[
        "report",
        "--lef",
        text(&kit_lef),
        "--gds",
        text(&kit_gds),
        "--json",
        text(&json),
    ]);
    assert_eq!(
        output.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let (value, counts) = json_counts(&json);
    assert_eq!(value["cells"], 446);
    assert_eq!(counts["view.missing"], 9);
    assert!(!counts.contains_key("lef.obstruction"), "{counts:?}");
    for finding in value["findings"].as_array().unwrap() {
        if finding["rule"] == "view.missing" {
            assert!(finding["cell"].as_str().unwrap().starts_with("sky130_ef_sc_hd__"));
        }
    }
}

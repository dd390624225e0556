use std::path::{Path, PathBuf};
use std::time::Instant;

use cellgen::tech::Tech;
use geom::{magic, nm, Coord};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Ports and transistors of a schematic, the transistors as (model, W, L) in nm, sorted.
fn schematic(path: &Path) -> (Vec<String>, Vec<(String, Coord, Coord)>) {
    let deck = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let subckt = deck
        .lines()
        .find(|l| l.starts_with(".subckt"))
        .unwrap_or_else(|| panic!("{}: no .subckt", path.display()));
    let ports = subckt.split_whitespace().skip(2).map(str::to_string).collect();
    let mut found = Vec::new();
    for line in deck.lines().filter(|l| l.starts_with(['X', 'x', 'M', 'm'])) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words
            .iter()
            .position(|w| w.contains('='))
            .unwrap_or_else(|| panic!("no parameters: {line}"));
        let value = |key: &str| -> f64 {
            let text = words[first..].iter().find_map(|w| w.strip_prefix(key));
            text.and_then(|v| v.parse().ok())
                .unwrap_or_else(|| panic!("no numeric {key} in {line}"))
        };
        found.push((words[first - 1].to_string(), nm(value("w=")), nm(value("l="))));
    }
    found.sort();
    (ports, found)
}

#[test]
fn every_cell_survives_magic() {
    let tech = Tech::load(&root().join("tech/sky130hd.toml")).unwrap();
    let library = cellgen::library(&tech).unwrap();
    assert!(!library.is_empty());
    let folder = std::env::temp_dir().join(format!("cellgen_magic_{}", std::process::id()));

    for generated in &library {
        let started = Instant::now();
        let name = &generated.cell.name;
        let work = folder.join(name);
        let trip = magic::round_trip(&generated.cell, &work).unwrap();
        println!(
            "{name}: round trip through Magic took {:.2} s in {}",
            started.elapsed().as_secs_f64(),
            work.display()
        );

        let lines: Vec<String> = trip.mismatches().iter().map(|m| m.to_string()).collect();
        assert!(
            trip.is_clean(),
            "{name}: Magic's view differs from ours:\n{}",
            lines.join("\n")
        );

        // ports and devices against the schematic
        let (ports, devices) = schematic(&root().join(format!("cells/{name}.spice")));
        assert_eq!(trip.ports(), ports, "{name}: port order against the schematic");
        let mut extracted: Vec<(String, Coord, Coord)> = trip
            .devices()
            .iter()
            .map(|d| (d.model.clone(), nm(d.w), nm(d.l)))
            .collect();
        extracted.sort();
        assert_eq!(extracted, devices, "{name}: extracted devices against the schematic");
    }
    std::fs::remove_dir_all(&folder).ok();
}

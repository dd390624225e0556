use std::path::PathBuf;

use geom::{Layer, Purpose};

fn tech_file(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let path = PathBuf::from(root).join("sky130A/libs.tech").join(relative);
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

// The layer properties file names each layer "name.purpose - layer/datatype".
fn kit_numbers(name: &str) -> Option<(i16, i16)> {
    let text = std::fs::read_to_string(tech_file("klayout/tech/sky130A.lyp")).unwrap();
    text.lines()
        .filter_map(|line| line.trim().strip_prefix("<name>")?.strip_suffix("</name>"))
        .find_map(|entry| {
            let (label, numbers) = entry.split_once(" - ")?;
            let (layer, datatype) = numbers.split_once('/')?;
            (label == name).then(|| (layer.parse().unwrap(), datatype.parse().unwrap()))
        })
}

#[test]
fn every_layer_has_the_kits_numbers() {
    for layer in Layer::all() {
        let purpose = match layer.purpose {
            Purpose::Drawing => "drawing",
            Purpose::Pin => "pin",
            Purpose::Label => "label",
        };
        let name = match layer.name {
            "prBoundary" => "prBoundary.boundary".to_string(),
            // absent from the properties file; Magic's GDS rules below
            "areaid.sc" => continue,
            other => format!("{other}.{purpose}"),
        };
        let found = kit_numbers(&name).unwrap_or_else(|| panic!("{name} is not in the kit's layer map"));
        assert_eq!(found, (layer.gds_layer, layer.gds_datatype), "{name}");
    }
}

#[test]
fn standard_cell_area_matches_magic() {
    let text = std::fs::read_to_string(tech_file("magic/sky130A.tech")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let at = lines
        .iter()
        .position(|l| l.trim() == "layer STDCELL scnfet")
        .expect("STDCELL layer in the Magic tech");
    let calma = lines[at..].iter().find(|l| l.trim().starts_with("calma")).unwrap();
    let layer = Layer::drawing("areaid.sc").unwrap();
    assert_eq!(
        calma.split_whitespace().collect::<Vec<_>>(),
        ["calma", &layer.gds_layer.to_string(), &layer.gds_datatype.to_string()]
    );
}

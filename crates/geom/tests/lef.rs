use std::path::{Path, PathBuf};
use std::time::Instant;

use geom::lef::{self, Direction, Macro, Pin, PinUse};
use geom::{Error, Layer, Rect};

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir()
        .join(format!("geom-{}", std::process::id()))
        .join(test);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn kit_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK install (for example /opt/pdk)");
    let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

fn layer(name: &str) -> Layer {
    Layer::drawing(name).unwrap()
}

fn pin(name: &str, direction: Direction, use_: PinUse, shapes: &[(&str, Rect)]) -> Pin {
    Pin {
        name: name.into(),
        direction,
        use_,
        shape_abutment: false,
        gate_area: None,
        diff_area: None,
        shapes: shapes.iter().map(|&(l, r)| (layer(l), r)).collect(),
    }
}

/// The kit's inv_1 abstract, which also serves as the written sample.
fn inverter(name: &str) -> Macro {
    let mut ground = pin(
        "VGND",
        Direction::Inout,
        PinUse::Ground,
        &[("met1", Rect::new(0, -240, 1380, 240))],
    );
    ground.shape_abutment = true;
    let mut power = pin(
        "VPWR",
        Direction::Inout,
        PinUse::Power,
        &[("met1", Rect::new(0, 2480, 1380, 2960))],
    );
    power.shape_abutment = true;
    Macro {
        name: name.into(),
        class: "CORE".into(),
        size: (1380, 2720),
        site: "unithd".into(),
        symmetry: "X Y R90".into(),
        pins: vec![
            Pin {
                gate_area: Some(247_500),
                ..pin(
                    "A",
                    Direction::Input,
                    PinUse::Signal,
                    &[("li1", Rect::new(320, 1075, 650, 1315))],
                )
            },
            ground,
            pin(
                "VNB",
                Direction::Inout,
                PinUse::Ground,
                &[
                    ("pwell", Rect::new(210, 105, 1140, 1015)),
                    ("pwell", Rect::new(210, 85, 315, 105)),
                    ("pwell", Rect::new(145, -85, 315, 85)),
                ],
            ),
            pin(
                "VPB",
                Direction::Inout,
                PinUse::Power,
                &[("nwell", Rect::new(-190, 1305, 1570, 2910))],
            ),
            power,
            Pin {
                diff_area: Some(429_000),
                ..pin(
                    "Y",
                    Direction::Output,
                    PinUse::Signal,
                    &[
                        ("li1", Rect::new(720, 1485, 1050, 2465)),
                        ("li1", Rect::new(820, 885, 1050, 1485)),
                        ("li1", Rect::new(720, 255, 1050, 885)),
                    ],
                )
            },
        ],
        obs: vec![
            (layer("li1"), Rect::new(0, 2635, 1380, 2805)),
            (layer("li1"), Rect::new(340, 1495, 550, 2635)),
            (layer("li1"), Rect::new(320, 85, 550, 905)),
            (layer("li1"), Rect::new(0, -85, 1380, 85)),
        ],
    }
}

#[test]
fn written_macro_reads_back_equal() {
    let folder = scratch("lef_round_trip");
    let path = folder.join("lef/dls_inv_1.lef");
    let mut sample = inverter("dls_inv_1");
    sample.symmetry = "X Y".into();
    sample.obs.push((layer("met1"), Rect::new(100, 1000, 400, 1200)));
    sample.obs.push((layer("li1"), Rect::new(1100, 1000, 1200, 1200)));
    let second = Macro {
        name: "dls_buf_1".into(),
        symmetry: String::new(),
        pins: Vec::new(),
        obs: Vec::new(),
        ..sample.clone()
    };
    lef::write(&path, &[sample.clone(), second.clone()]).unwrap();

    assert_eq!(lef::read(&path).unwrap(), vec![sample.clone(), second.clone()]);

    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.starts_with("VERSION 5.7 ;\n"));
    assert!(text.contains("DATABASE MICRONS 1000 ;"));
    assert!(text.contains("MACRO dls_inv_1\n  CLASS CORE ;\n  FOREIGN dls_inv_1 0.000 0.000 ;\n"));
    assert!(text.contains("        RECT -0.190 1.305 1.570 2.910 ;\n"));
    assert!(text.contains("    USE SIGNAL ;\n    ANTENNAGATEAREA 0.247500 ;\n    PORT\n"));
    assert!(text.contains("    USE SIGNAL ;\n    ANTENNADIFFAREA 0.429000 ;\n    PORT\n"));
    assert!(text.ends_with("END dls_buf_1\nEND LIBRARY\n"));

    lef::write(&path, &[sample, second]).unwrap();
    assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn kit_library_reads() {
    let path = kit_lef();
    let start = Instant::now();
    let macros = lef::read(&path).unwrap();
    println!(
        "read {} macros of {} in {:?}",
        macros.len(),
        path.display(),
        start.elapsed()
    );

    assert!(macros.len() > 400);
    let inv = macros
        .iter()
        .find(|m| m.name == "sky130_fd_sc_hd__inv_1")
        .expect("inv_1 in the kit LEF");
    assert_eq!(*inv, inverter("sky130_fd_sc_hd__inv_1"));
}

#[test]
fn bad_files_give_errors() {
    let folder = scratch("lef_bad_files");

    let error = lef::read(&folder.join("missing.lef")).unwrap_err();
    assert!(matches!(error, Error::Io { .. }), "{error}");
    assert!(error.to_string().contains("missing.lef"), "{error}");

    let good = folder.join("good.lef");
    lef::write(&good, &[inverter("dls_inv_1")]).unwrap();
    let text = std::fs::read_to_string(&good).unwrap();

    let truncated = folder.join("truncated.lef");
    std::fs::write(&truncated, &text[..text.len() / 2]).unwrap();
    let error = lef::read(&truncated).unwrap_err();
    assert!(matches!(error, Error::Lef { .. }), "{error}");
    assert!(error.to_string().contains("truncated.lef"), "{error}");

    let garbled = folder.join("garbled.lef");
    std::fs::write(&garbled, text.replace("RECT", "RECT RECT")).unwrap();
    assert!(matches!(lef::read(&garbled).unwrap_err(), Error::Lef { .. }));
    std::fs::write(&garbled, [0xff, 0xfe, 0x00, 0x9c, 0x81, 0x4d]).unwrap();
    assert!(matches!(lef::read(&garbled).unwrap_err(), Error::Lef { .. }));
    let _ = std::fs::remove_dir_all(folder);
}

use std::path::PathBuf;
use std::time::Instant;

use geom::{gds, magic, um, Cell, Coord, Layer, Point, Polygon, Rect};

const NAME: &str = "mag_roundtrip_inv";
const WIDTH: Coord = 2300;
const HEIGHT: Coord = 2720;

struct Device {
    model: &'static str,
    diff: Rect,
    gate: Rect,
}

impl Device {
    fn width(&self) -> Coord {
        self.diff.height()
    }

    fn length(&self) -> Coord {
        self.gate.width()
    }
}

// Column A drives MPD and MPU, column Y drives the lvt header and the footer
fn devices() -> Vec<Device> {
    let column_a = |y0, y1| Rect::new(410, y0, 560, y1);
    let column_y = |y0, y1| Rect::new(1390, y0, 1570, y1);
    vec![
        Device {
            model: "sky130_fd_pr__nfet_01v8",
            diff: Rect::new(150, 235, 820, 655),
            gate: column_a(235, 655),
        },
        Device {
            model: "sky130_fd_pr__nfet_01v8_lvt",
            diff: Rect::new(1130, 235, 1830, 685),
            gate: column_y(235, 685),
        },
        Device {
            model: "sky130_fd_pr__pfet_01v8_hvt",
            diff: Rect::new(150, 1905, 820, 2325),
            gate: column_a(1905, 2325),
        },
        Device {
            model: "sky130_fd_pr__pfet_01v8",
            diff: Rect::new(1130, 1905, 1830, 2455),
            gate: column_y(1905, 2455),
        },
    ]
}

fn layer(spec: &str) -> Layer {
    Layer::parse(spec).unwrap()
}

fn add(cell: &mut Cell, spec: &str, rects: &[(Coord, Coord, Coord, Coord)]) {
    for &(x0, y0, x1, y1) in rects {
        cell.add_rect(layer(spec), Rect::new(x0, y0, x1, y1));
    }
}

fn inverter() -> Cell {
    let mut cell = Cell::new(NAME);

    // row frame
    add(&mut cell, "prBoundary", &[(0, 0, WIDTH, HEIGHT)]);
    add(&mut cell, "areaid.sc", &[(0, 0, WIDTH, HEIGHT)]);
    add(&mut cell, "nwell", &[(-190, 1305, WIDTH + 190, 2910)]);
    add(&mut cell, "pwell", &[(0, -190, WIDTH, 1305)]);

    // implants, taps at the right edge
    add(&mut cell, "nsdm", &[(0, -190, 1900, 1015), (1900, 1355, WIDTH, 2910)]);
    add(&mut cell, "psdm", &[(0, 1355, 1900, 2910), (1900, -190, WIDTH, 1015)]);
    add(&mut cell, "lvtn", &[(1210, 55, 1750, 865)]);
    let hvtp = Polygon::new(vec![
        Point::new(0, 1250),
        Point::new(1210, 1250),
        Point::new(1210, 2640),
        Point::new(WIDTH, 2640),
        Point::new(WIDTH, HEIGHT),
        Point::new(0, HEIGHT),
    ]);
    cell.add_polygon(layer("hvtp"), hvtp);

    // devices and taps
    for device in devices() {
        cell.add_rect(layer("diff"), device.diff);
    }
    add(&mut cell, "tap", &[(1970, 235, 2170, 655), (1970, 2065, 2170, 2455)]);
    add(&mut cell, "poly", &[(410, 105, 560, 2455), (1390, 105, 1570, 2585)]);

    // poly contacts for A and B
    add(&mut cell, "poly", &[(350, 1020, 620, 1350), (1345, 1020, 1615, 1350)]);
    add(&mut cell, "npc", &[(300, 1000, 670, 1370), (1295, 1000, 1665, 1370)]);
    add(&mut cell, "licon1", &[(400, 1100, 570, 1270), (1395, 1100, 1565, 1270)]);

    // diff and tap contacts
    add(
        &mut cell,
        "licon1",
        &[
            (190, 360, 360, 530),
            (610, 360, 780, 530),
            (1170, 375, 1340, 545),
            (1620, 375, 1790, 545),
            (190, 2030, 360, 2200),
            (610, 2030, 780, 2200),
            (1170, 2095, 1340, 2265),
            (1620, 2095, 1790, 2265),
            (1985, 360, 2155, 530),
            (1985, 2180, 2155, 2350),
        ],
    );

    // li1 rails, straps and outputs
    add(
        &mut cell,
        "li1",
        &[
            (0, -85, WIDTH, 85),
            (0, 2635, WIDTH, 2805),
            (190, 0, 360, 610),
            (1170, 0, 1340, 625),
            (1985, 0, 2155, 610),
            (190, 1950, 360, 2720),
            (1170, 2015, 1340, 2720),
            (1985, 2100, 2155, 2720),
            (610, 280, 780, 2280),
            (1620, 295, 1790, 2345),
            (400, 1020, 570, 1350),
            (1395, 1020, 1565, 1350),
        ],
    );

    // rails with mcon on the 0.46 um pitch
    for k in 0..5 {
        let x = 145 + 460 * k;
        add(&mut cell, "mcon", &[(x, -85, x + 170, 85), (x, 2635, x + 170, 2805)]);
    }
    add(&mut cell, "met1", &[(0, -240, WIDTH, 240), (0, 2480, WIDTH, 2960)]);

    // Y brought up to met2
    add(&mut cell, "mcon", &[(610, 1445, 780, 1615)]);
    add(&mut cell, "met1", &[(565, 1400, 825, 1660)]);
    add(&mut cell, "via", &[(620, 1455, 770, 1605)]);
    add(&mut cell, "met2", &[(565, 1370, 825, 1690)]);

    // pins and labels
    let pins = [
        ("li1", "A", (400, 1020, 570, 1350)),
        ("li1", "B", (1395, 1020, 1565, 1350)),
        ("li1", "X", (1620, 785, 1790, 955)),
        ("li1", "Y", (610, 785, 780, 955)),
        ("met1", "VGND", (0, -240, WIDTH, 240)),
        ("met1", "VPWR", (0, 2480, WIDTH, 2960)),
        ("pwell", "VNB", (145, -85, 315, 85)),
        ("nwell", "VPB", (145, 2635, 315, 2805)),
    ];
    for (name, text, (x0, y0, x1, y1)) in pins {
        let rect = Rect::new(x0, y0, x1, y1);
        cell.add_rect(layer(&format!("{name}.pin")), rect);
        let centre = rect.centre();
        cell.add_label(layer(&format!("{name}.label")), text, centre.x, centre.y);
    }
    cell
}

fn scratch_folder(tag: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .unwrap()
        .as_nanos();
    std::env::temp_dir().join(format!("geom_mag_{tag}_{}_{nanos}", std::process::id()))
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

#[test]
fn magic_gives_back_our_layout() {
    let started = Instant::now();
    let folder = scratch_folder("inverter");
    let trip = magic::round_trip(&inverter(), &folder).unwrap();
    let mut mismatches: Vec<String> = trip.mismatches().iter().map(|m| m.to_string()).collect();

    // signals in the order of their labels, supplies between inputs and outputs
    if trip.ports() != ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "Y"] {
        mismatches.push(format!("port order {:?}", trip.ports()));
    }

    // extracted devices
    let mut extracted: Vec<(String, f64, f64)> = trip.devices().iter().map(|d| (d.model.clone(), d.w, d.l)).collect();
    extracted.sort_by(|a, b| a.0.cmp(&b.0));
    let mut expected: Vec<(String, f64, f64)> = devices()
        .iter()
        .map(|d| (d.model.to_string(), um(d.width()), um(d.length())))
        .collect();
    expected.sort_by(|a, b| a.0.cmp(&b.0));
    let same = extracted.len() == expected.len()
        && extracted
            .iter()
            .zip(&expected)
            .all(|(e, d)| e.0 == d.0 && (e.1 - d.1).abs() < 1e-6 && (e.2 - d.2).abs() < 1e-6);
    if !same {
        mismatches.push(format!("devices: drawn {expected:?}, extracted {extracted:?}"));
    }

    println!(
        "round trip through Magic took {:.2} s in {}",
        started.elapsed().as_secs_f64(),
        folder.display()
    );
    let deck = std::fs::read_to_string(folder.join(format!("{NAME}.spice"))).unwrap_or_default();
    assert!(
        mismatches.is_empty(),
        "Magic's view differs from ours:\n{}\n\nextracted deck:\n{deck}",
        mismatches.join("\n")
    );
    std::fs::remove_dir_all(&folder).ok();
}

// The kit's GDS has no prBoundary, so Magic gets no FIXED_BBOX and areaid.sc is not compared.
// The round trip compares layers up to met2, so the probe cells' upper stack is compared here.
#[test]
fn kit_cells_come_back_unchanged() {
    let names = [
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__nand2_1",
        "sky130_fd_sc_hd__dfxtp_1",
        "sky130_fd_sc_hd__probe_p_8",
        "sky130_fd_sc_hd__probec_p_8",
    ];
    let upper = [
        "via2", "met3", "via3", "met4", "via4", "met5", "met3.pin", "met4.pin", "met5.pin",
    ];
    let folder = scratch_folder("kit");
    let kit = gds::read(&pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")).unwrap();

    let mut mismatches = Vec::new();
    for name in names {
        let cell = kit
            .cell(name)
            .unwrap_or_else(|| panic!("{name} is missing from the kit's GDS"));
        let trip = magic::round_trip(cell, &folder).unwrap();
        mismatches.extend(trip.mismatches().iter().map(|m| format!("{name} {m}")));

        // upper stack from Magic's GDS
        let magics = gds::read(&folder.join(format!("{name}_magic.gds"))).unwrap();
        let magics = magics
            .cell(name)
            .unwrap_or_else(|| panic!("{name} is missing from Magic's GDS"));
        for spec in upper {
            let ours = cell.region(layer(spec));
            if let Some(bbox) = ours.xor(&magics.region(layer(spec))).bbox() {
                mismatches.push(format!(
                    "{name} {spec}: differs within ({}, {}) to ({}, {}) um",
                    um(bbox.x0),
                    um(bbox.y0),
                    um(bbox.x1),
                    um(bbox.y1)
                ));
            }
        }
    }
    assert!(
        mismatches.is_empty(),
        "Magic's view of kit cells differs:\n{}",
        mismatches.join("\n")
    );
    std::fs::remove_dir_all(&folder).ok();
}

use std::path::{Path, PathBuf};
use std::time::Instant;

use gds21::{GdsArrayRef, GdsBoundary, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use geom::{gds, Cell, Error, Layer, Point, Polygon, Rect, Region};

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir()
        .join(format!("geom-{}", std::process::id()))
        .join(test);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn kit_gds() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK install (for example /opt/pdk)");
    let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

fn layer(spec: &str) -> Layer {
    Layer::parse(spec).unwrap()
}

fn polygon(points: &[(i64, i64)]) -> Polygon {
    Polygon::new(points.iter().map(|&(x, y)| Point::new(x, y)).collect())
}

fn sample_cell() -> Cell {
    let mut cell = Cell::new("sample_cell");
    cell.add_rect(layer("met1"), Rect::new(0, -240, 1380, 240));
    cell.add_rect(layer("met1"), Rect::new(0, 2480, 1380, 2960));
    cell.add_rect(layer("li1"), Rect::new(320, 1075, 650, 1315));
    cell.add_polygon(
        layer("li1"),
        polygon(&[
            (1050, 2465),
            (720, 2465),
            (720, 1485),
            (820, 1485),
            (820, 885),
            (720, 885),
            (720, 255),
            (1050, 255),
        ]),
    );
    cell.add_polygon(
        layer("poly"),
        polygon(&[(600, 105), (750, 105), (750, 2615), (600, 2615)]),
    );
    cell.add_rect(layer("nwell"), Rect::new(-190, 1305, 1570, 2910));
    cell.add_rect(layer("li1.pin"), Rect::new(360, 1105, 530, 1275));
    cell.add_label(layer("li1.label"), "A", 445, 1190);
    cell.add_label(layer("li1.label"), "Y", 905, 1530);
    cell.add_label(layer("met1.label"), "VGND", 230, 0);
    cell.add_label(layer("met1.label"), "VPWR", 230, 2720);
    cell.add_label(layer("nwell.label"), "VPB", 230, 2720);
    cell.add_label(layer("pwell.label"), "VNB", 230, 0);
    cell
}

#[test]
fn round_trip_shape_for_shape() {
    let folder = scratch("round_trip");
    let path = folder.join("nested/sample.gds");
    let cell = sample_cell();
    gds::write(&path, "sample_lib", &[cell.clone(), Cell::new("empty_cell")]).unwrap();

    let library = gds::read(&path).unwrap();
    assert_eq!(library.name, "sample_lib");
    assert!(library.skipped.is_empty());
    assert_eq!(library.cells.len(), 2);
    let back = &library.cells[0];
    assert_eq!(back.name, "sample_cell");
    assert_eq!(back.layers().collect::<Vec<_>>(), cell.layers().collect::<Vec<_>>());
    for layer in cell.layers() {
        assert_eq!(back.region(*layer), cell.region(*layer), "{layer}");
    }
    assert_eq!(back.labels, cell.labels);
    assert_eq!(back.labels[5].layer.gds_datatype, 59);

    // same bytes on every run
    let first = std::fs::read(&path).unwrap();
    gds::write(&path, "sample_lib", &[cell, Cell::new("empty_cell")]).unwrap();
    assert_eq!(std::fs::read(&path).unwrap(), first);
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn references_and_paths_are_flattened() {
    let folder = scratch("flatten");
    let path = folder.join("hier.gds");

    // child: an L on met1 and a flush path on li1, both at the origin
    let mut child = GdsStruct::new("child");
    let ell = [(0, 0), (100, 0), (100, 20), (20, 20), (20, 50), (0, 50), (0, 0)];
    child.elems.push(
        GdsBoundary {
            layer: 68,
            datatype: 20,
            xy: GdsPoint::vec(&ell),
            ..Default::default()
        }
        .into(),
    );
    child.elems.push(
        GdsPath {
            layer: 67,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 100), (200, 100), (200, 300)]),
            width: Some(40),
            path_type: Some(2),
            ..Default::default()
        }
        .into(),
    );
    child.elems.push(
        GdsBoundary {
            layer: 1,
            datatype: 0,
            xy: GdsPoint::vec(&[(0, 0), (1, 0), (1, 1), (0, 0)]),
            ..Default::default()
        }
        .into(),
    );

    // parent: the child reflected and turned a quarter, then a 2 x 2 array
    let mut parent = GdsStruct::new("parent");
    let strans = GdsStrans {
        reflected: true,
        angle: Some(90.0),
        ..Default::default()
    };
    parent.elems.push(
        GdsStructRef {
            name: "child".into(),
            xy: GdsPoint::new(1000, 0),
            strans: Some(strans),
            ..Default::default()
        }
        .into(),
    );
    parent.elems.push(
        GdsArrayRef {
            name: "child".into(),
            xy: [
                GdsPoint::new(0, 1000),
                GdsPoint::new(1000, 1000),
                GdsPoint::new(0, 3000),
            ],
            cols: 2,
            rows: 2,
            ..Default::default()
        }
        .into(),
    );

    let mut library = GdsLibrary::new("hier");
    library.structs = vec![parent, child];
    std::fs::create_dir_all(&folder).unwrap();
    library.save(&path).unwrap();

    let read = gds::read(&path).unwrap();
    assert_eq!(
        read.cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(),
        ["parent", "child"]
    );
    assert_eq!(read.skipped.get(&(1, 0)), Some(&1));

    let child = read.cell("child").unwrap();
    let li = Region::from_rects(&[Rect::new(-20, 80, 220, 120), Rect::new(180, 80, 220, 320)]);
    assert_eq!(child.region(layer("li1")), li);

    // reflect about x then turn: (x, y) -> (y, x), moved to (1000, 0)
    let parent = read.cell("parent").unwrap();
    let mirrored = Region::from_rects(&[Rect::new(1000, 0, 1020, 100), Rect::new(1020, 0, 1050, 20)]);
    let mut met1 = mirrored;
    for (dx, dy) in [(0, 1000), (500, 1000), (0, 2000), (500, 2000)] {
        met1 = met1.union(&child.region(layer("met1")).translated(dx, dy));
    }
    assert_eq!(parent.region(layer("met1")), met1);
    assert_eq!(parent.region(layer("li1")).area(), 5 * li.area());
    let _ = std::fs::remove_dir_all(folder);
}

#[test]
fn kit_library_reads() {
    let path = kit_gds();
    let start = Instant::now();
    let library = gds::read(&path).unwrap();
    let elapsed = start.elapsed();
    println!(
        "read {} cells of {} in {:?}",
        library.cells.len(),
        path.display(),
        elapsed
    );

    let inv = library.cell("sky130_fd_sc_hd__inv_1").expect("inv_1 in the kit GDS");
    let rails = Region::from_rects(&[Rect::new(0, -240, 1380, 240), Rect::new(0, 2480, 1380, 2960)]);
    assert_eq!(inv.region(layer("met1")), rails);
    assert!(inv
        .labels
        .iter()
        .any(|l| l.text == "Y" && l.layer == layer("li1.label")));
    assert!(library.skipped.values().sum::<usize>() > 0);

    // the spare cell places a mirrored nand2_2 at x = 5980
    let spare = library.cell("sky130_fd_sc_hd__macro_sparecell").expect("spare cell");
    let nand = library
        .cell("sky130_fd_sc_hd__nand2_2")
        .expect("nand2_2 stays a cell of its own");
    let mirrored: Vec<Rect> = nand
        .region(layer("li1"))
        .rects()
        .iter()
        .map(|r| Rect::new(5980 - r.x1, r.y0, 5980 - r.x0, r.y1))
        .collect();
    assert!(Region::from_rects(&mirrored)
        .difference(&spare.region(layer("li1")))
        .is_empty());

    // merging every layer of every cell stays quick
    let start = Instant::now();
    let mut rectangles = 0;
    for cell in &library.cells {
        for layer in cell.layers() {
            rectangles += cell.region(*layer).rects().len();
        }
    }
    println!(
        "merged all layers into {rectangles} rectangles in {:?}",
        start.elapsed()
    );
}

#[test]
fn unknown_layer_is_reported() {
    let error = Layer::drawing("nokit_layer").unwrap_err();
    assert!(matches!(&error, Error::UnknownLayer(name) if name == "nokit_layer"));
    assert!(error.to_string().contains("unknown layer 'nokit_layer'"), "{error}");

    let mut cell = Cell::new("odd");
    let made_up = Layer {
        name: "nokit_layer",
        ..layer("met1")
    };
    cell.add_rect(made_up, Rect::new(0, 0, 10, 10));
    let error = gds::write(&scratch("unknown_layer").join("odd.gds"), "odd", &[cell]).unwrap_err();
    assert!(matches!(error, Error::UnknownLayer(_)), "{error}");
}

#[test]
fn bad_files_give_errors() {
    let folder = scratch("bad_files");

    let missing = folder.join("missing.gds");
    let error = gds::read(&missing).unwrap_err();
    assert!(matches!(error, Error::Io { .. }), "{error}");
    assert!(error.to_string().contains("missing.gds"), "{error}");

    let good = folder.join("good.gds");
    gds::write(&good, "lib", &[sample_cell()]).unwrap();
    let bytes = std::fs::read(&good).unwrap();

    let truncated = folder.join("truncated.gds");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
    let error = gds::read(&truncated).unwrap_err();
    assert!(matches!(error, Error::Gds { .. }), "{error}");
    assert!(error.to_string().contains("truncated.gds"), "{error}");

    let mut state: u32 = 12345;
    let noise: Vec<u8> = (0..4096)
        .map(|_| {
            state = state.wrapping_mul(1_103_515_245).wrapping_add(12345);
            (state >> 16) as u8
        })
        .collect();
    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, &noise).unwrap();
    assert!(matches!(gds::read(&garbled).unwrap_err(), Error::Gds { .. }));

    // a good header followed by noise
    let mut spliced = bytes[..64].to_vec();
    spliced.extend_from_slice(&noise);
    std::fs::write(&garbled, &spliced).unwrap();
    assert!(matches!(gds::read(&garbled).unwrap_err(), Error::Gds { .. }));

    // an empty LIBNAME makes gds21 panic, which must come back as an error
    let mut empty_name = bytes[..34].to_vec();
    empty_name.extend_from_slice(&[0, 4, 2, 6]);
    std::fs::write(&garbled, &empty_name).unwrap();
    let error = gds::read(&garbled).unwrap_err();
    assert!(error.to_string().contains("gds21 panicked"), "{error}");
    let _ = std::fs::remove_dir_all(folder);
}

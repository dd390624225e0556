use std::path::Path;
use std::process::ExitCode;

use geom::{gds, lef, um, Layer};

const USAGE: &str = "usage: geom gds FILE      cells, shapes per layer, and layers outside the kit's map
       geom lef FILE      macros with their size and pins
       geom layer NAME    GDS layer and datatype of a kit layer (met1, met1.pin, li1.label)";

fn show_gds(path: &Path) -> geom::Result<()> {
    let library = gds::read(path)?;
    println!(
        "{}: library {}, {} cells",
        path.display(),
        library.name,
        library.cells.len()
    );
    for cell in &library.cells {
        let shapes: usize = cell.shapes.values().map(Vec::len).sum();
        println!("  {} {} shapes, {} labels", cell.name, shapes, cell.labels.len());
        for (layer, polygons) in &cell.shapes {
            println!(
                "    {layer} {}/{}: {}",
                layer.gds_layer,
                layer.gds_datatype,
                polygons.len()
            );
        }
    }
    for ((layer, datatype), count) in &library.skipped {
        println!("  outside the layer map: {layer}/{datatype}, {count} shapes");
    }
    Ok(())
}

fn show_lef(path: &Path) -> geom::Result<()> {
    let macros = lef::read(path)?;
    println!("{}: {} macros", path.display(), macros.len());
    for item in &macros {
        let pins: Vec<&str> = item.pins.iter().map(|p| p.name.as_str()).collect();
        println!(
            "  {} {:.3} x {:.3}: {}",
            item.name,
            um(item.size.0),
            um(item.size.1),
            pins.join(" ")
        );
    }
    Ok(())
}

fn show_layer(name: &str) -> geom::Result<()> {
    let layer = Layer::parse(name)?;
    println!("{layer} {}/{}", layer.gds_layer, layer.gds_datatype);
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.iter().map(String::as_str).collect::<Vec<_>>()[..] {
        ["gds", file] => show_gds(Path::new(file)),
        ["lef", file] => show_lef(Path::new(file)),
        ["layer", name] => show_layer(name),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("geom: {error}");
            ExitCode::from(2)
        }
    }
}

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cellgen::tech::Tech;

const USAGE: &str = "usage: cellgen [--tech FILE] [--out DIR]    write GDS, .mag and LEF of every cell
       cellgen lint SCHEMATIC...              refuse transistors without ad, as, pd, ps";

fn generate(args: &[String]) -> Result<(), String> {
    let mut tech_path = PathBuf::from("tech/sky130hd.toml");
    let mut out = PathBuf::from("build");
    let mut words = args.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--tech" => tech_path = words.next().ok_or(USAGE)?.into(),
            "--out" => out = words.next().ok_or(USAGE)?.into(),
            _ => return Err(format!("unknown argument {word}\n{USAGE}")),
        }
    }
    let tech = Tech::load(&tech_path).map_err(|e| e.to_string())?;
    let cells = cellgen::library(&tech).map_err(|e| e.to_string())?;
    for generated in &cells {
        let name = &generated.cell.name;
        let gds = out.join("gds").join(format!("{name}.gds"));
        let mag = out.join("mag").join(format!("{name}.mag"));
        let lef = out.join("lef").join(format!("{name}.lef"));
        geom::gds::write(&gds, name, std::slice::from_ref(&generated.cell)).map_err(|e| e.to_string())?;
        geom::mag::write(&mag, &generated.cell).map_err(|e| e.to_string())?;
        geom::lef::write(&lef, std::slice::from_ref(&generated.abstract_)).map_err(|e| e.to_string())?;
        println!("{name}: {} {} {}", gds.display(), mag.display(), lef.display());
    }
    Ok(())
}

fn lint(files: &[String]) -> Result<(), String> {
    if files.is_empty() {
        return Err(USAGE.into());
    }
    let mut problems = Vec::new();
    for file in files {
        match cellgen::lint::check_file(Path::new(file)) {
            Ok(count) => println!("{file}: {count} transistors, each with ad, as, pd, ps"),
            Err(found) => problems.extend(found),
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("\n"))
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("lint") => lint(&args[1..]),
        Some("-h") | Some("--help") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => generate(&args),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("cellgen: {message}");
            ExitCode::FAILURE
        }
    }
}

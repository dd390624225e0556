//! Round trip of a cell through Magic, compared with our own GDS.

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::{gds, mag, um, Cell, Error, Layer, Rect, Region, Result};

// Drawn layers that Magic must give back exactly
const DRAWN: &[&str] = &[
    "diff",
    "tap",
    "poly",
    "licon1",
    "li1",
    "mcon",
    "met1",
    "via",
    "met2",
    "nwell",
    "poly.pin",
    "li1.pin",
    "met1.pin",
    "met2.pin",
    "nwell.pin",
    "pwell.pin",
];

// Magic draws these from FIXED_BBOX, which the writer sets only from prBoundary
const FRAME: &[&str] = &["prBoundary", "areaid.sc"];

// Magic carries on past failed commands and exits 0, so every step is checked and a failure exits 2
const SCRIPT: &str = r#"if {[catch {
    load CELL -fail
    if {[cellname list exists CELL] ne "CELL"} { error "cannot load CELL.mag" }
    gds write CELL_magic.gds
    extract all
    ext2spice lvs
    ext2spice
} message]} {
    puts stderr "round trip of CELL failed: $message"
    exit 2
}
quit -noprompt
"#;

// Lines of Magic's log kept in an error
const LOG_TAIL: usize = 30;

/// One layer, implant check or label on which Magic's GDS differs from ours.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mismatch {
    /// Layer name, implant check, or label layer and text.
    pub layer: String,
    /// Bounding box of the difference, in nm.
    pub bbox: Rect,
}

impl fmt::Display for Mismatch {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let r = &self.bbox;
        write!(
            f,
            "{}: differs within ({}, {}) to ({}, {}) um",
            self.layer,
            um(r.x0),
            um(r.y0),
            um(r.x1),
            um(r.y1)
        )
    }
}

/// One extracted device, with W and L in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub model: String,
    pub w: f64,
    pub l: f64,
}

/// What came back from Magic for one cell.
#[derive(Clone, Debug)]
pub struct RoundTrip {
    mismatches: Vec<Mismatch>,
    devices: Vec<Device>,
    ports: Vec<String>,
}

impl RoundTrip {
    pub fn mismatches(&self) -> &[Mismatch] {
        &self.mismatches
    }

    pub fn is_clean(&self) -> bool {
        self.mismatches.is_empty()
    }

    /// Devices of Magic's extracted netlist, in deck order.
    pub fn devices(&self) -> &[Device] {
        &self.devices
    }

    /// Port names in the order of their .mag port indices.
    pub fn ports(&self) -> &[String] {
        &self.ports
    }
}

/// Writes a cell as GDS and .mag into `work`, has Magic read the .mag, write GDS and
/// extract it, and compares Magic's GDS with ours. Every file stays in `work`.
pub fn round_trip(cell: &Cell, work: &Path) -> Result<RoundTrip> {
    let name = cell.name.as_str();
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::Magic(format!(
            "cell name '{name}' is not a plain Magic cell name"
        )));
    }

    // our views
    std::fs::create_dir_all(work).map_err(|source| Error::Io {
        path: work.to_path_buf(),
        source,
    })?;
    let ours_path = work.join(format!("{name}.gds"));
    let theirs_path = work.join(format!("{name}_magic.gds"));
    let deck_path = work.join(format!("{name}.spice"));
    gds::write(&ours_path, name, std::slice::from_ref(cell))?;
    let text = mag::render(cell)?;
    let mag_path = work.join(format!("{name}.mag"));
    std::fs::write(&mag_path, &text).map_err(|source| Error::Io { path: mag_path, source })?;
    let ports = ports(&text);

    // Remove Magic's outputs of an earlier run first, so a run that writes nothing cannot pass on stale files.
    for stale in [&theirs_path, &deck_path, &work.join(format!("{name}.ext"))] {
        match std::fs::remove_file(stale) {
            Err(source) if source.kind() != std::io::ErrorKind::NotFound => {
                return Err(Error::Io {
                    path: stale.to_path_buf(),
                    source,
                });
            }
            _ => {}
        }
    }

    let log = run(work, name)?;
    let failed = |what: String| Error::Magic(format!("{what}\n{}", tail(&log)));

    // Magic's views
    let ours = gds::read(&ours_path)?;
    let ours = ours
        .cell(name)
        .ok_or_else(|| failed(format!("{name} is missing from {}", ours_path.display())))?;
    let theirs = gds::read(&theirs_path).map_err(|error| failed(error.to_string()))?;
    let theirs = theirs
        .cell(name)
        .ok_or_else(|| failed(format!("{name} is missing from {}", theirs_path.display())))?;
    let deck =
        std::fs::read_to_string(&deck_path).map_err(|error| failed(format!("{}: {error}", deck_path.display())))?;
    let devices = netlist(&deck).map_err(|what| failed(format!("{}: {what}", deck_path.display())))?;

    let mut mismatches = differences(ours, theirs)?;
    mismatches.extend(label_differences(ours, theirs));
    Ok(RoundTrip {
        mismatches,
        devices,
        ports,
    })
}

/// Runs Magic in batch on the cell's script and returns its log.
fn run(work: &Path, name: &str) -> Result<String> {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into()));
    let rcfile = root.join("sky130A/libs.tech/magic/sky130A.magicrc");
    if !rcfile.is_file() {
        return Err(Error::Magic(format!(
            "{} is missing; set PDK_ROOT to the sky130 PDK",
            rcfile.display()
        )));
    }

    let script = SCRIPT.replace("CELL", name);
    let script_path = work.join(format!("{name}.tcl"));
    std::fs::write(&script_path, script).map_err(|source| Error::Io {
        path: script_path.clone(),
        source,
    })?;

    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rcfile)
        .arg(&script_path)
        .env("PDK_ROOT", &root)
        .current_dir(work)
        .stdin(Stdio::null())
        .output()
        .map_err(|error| Error::Magic(format!("cannot start magic (Magic 8.3 must be on PATH): {error}")))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(work.join(format!("{name}_magic.log")), &log).ok();
    if !output.status.success() {
        return Err(Error::Magic(format!(
            "magic failed on {name} ({})\n{}",
            output.status,
            tail(&log)
        )));
    }
    Ok(log)
}

fn tail(log: &str) -> String {
    let lines: Vec<&str> = log.lines().collect();
    lines[lines.len().saturating_sub(LOG_TAIL)..].join("\n")
}

fn region(cell: &Cell, spec: &str) -> Result<Region> {
    Ok(cell.region(Layer::parse(spec)?))
}

/// Implant, threshold and npc layers over the shapes they act on.
fn generated(cell: &Cell) -> Result<Vec<(&'static str, Region)>> {
    let diff = region(cell, "diff")?;
    let active = diff.union(&region(cell, "tap")?);
    let gate = diff.intersection(&region(cell, "poly")?);
    let poly_cuts = region(cell, "licon1")?.intersection(&region(cell, "poly")?);
    Ok(vec![
        ("diff and tap in nsdm", active.intersection(&region(cell, "nsdm")?)),
        ("diff and tap in psdm", active.intersection(&region(cell, "psdm")?)),
        ("gates in lvtn", gate.intersection(&region(cell, "lvtn")?)),
        ("gates in hvtp", gate.intersection(&region(cell, "hvtp")?)),
        ("poly contacts in npc", poly_cuts.intersection(&region(cell, "npc")?)),
    ])
}

fn compare(what: &str, ours: &Region, theirs: &Region) -> Option<Mismatch> {
    let bbox = ours.xor(theirs).bbox()?;
    Some(Mismatch {
        layer: what.to_string(),
        bbox,
    })
}

/// Layer by layer differences between our cell and Magic's GDS of it.
fn differences(ours: &Cell, theirs: &Cell) -> Result<Vec<Mismatch>> {
    let mut found = Vec::new();

    // drawn layers as they are
    let framed = !region(ours, "prBoundary")?.is_empty();
    let frame = if framed { FRAME } else { &[] };
    for spec in DRAWN.iter().chain(frame) {
        found.extend(compare(spec, &region(ours, spec)?, &region(theirs, spec)?));
    }

    // generated layers where they act
    for ((what, mine), (_, magics)) in generated(ours)?.iter().zip(&generated(theirs)?) {
        found.extend(compare(what, mine, magics));
    }
    Ok(found)
}

/// Label texts found on one side only, per label layer. Magic moves labels to
/// the centre of each port rectangle, so only the texts are compared.
fn label_differences(ours: &Cell, theirs: &Cell) -> Vec<Mismatch> {
    let texts =
        |cell: &Cell| -> BTreeSet<(Layer, String)> { cell.labels.iter().map(|l| (l.layer, l.text.clone())).collect() };
    let mine = texts(ours);
    let magics = texts(theirs);

    let mut found = Vec::new();
    for (layer, text) in mine.symmetric_difference(&magics) {
        let spots = ours
            .labels
            .iter()
            .chain(&theirs.labels)
            .filter(|l| l.layer == *layer && l.text == *text);
        let bbox = spots
            .map(|l| Rect::new(l.at.x, l.at.y, l.at.x, l.at.y))
            .reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
            .unwrap_or(Rect::new(0, 0, 0, 0));
        let side = if mine.contains(&(*layer, text.clone())) {
            "ours only"
        } else {
            "Magic's only"
        };
        found.push(Mismatch {
            layer: format!("{layer} '{text}' ({side})"),
            bbox,
        });
    }
    found
}

/// Port names of a .mag file by port index.
fn ports(text: &str) -> Vec<String> {
    let mut found: BTreeSet<(u32, String)> = BTreeSet::new();
    let lines: Vec<&str> = text.lines().collect();
    for pair in lines.windows(2) {
        let (Some(label), Some(port)) = (pair[0].strip_prefix("rlabel "), pair[1].strip_prefix("port ")) else {
            continue;
        };
        let text = label.split_whitespace().last();
        let index = port.split_whitespace().next().and_then(|i| i.parse().ok());
        if let (Some(text), Some(index)) = (text, index) {
            found.insert((index, text.to_string()));
        }
    }
    found.into_iter().map(|(_, text)| text).collect()
}

/// Devices of an ext2spice deck.
fn netlist(deck: &str) -> std::result::Result<Vec<Device>, String> {
    // continuation lines joined
    let mut lines: Vec<String> = Vec::new();
    for line in deck.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }

    let mut devices = Vec::new();
    for line in lines.iter().filter(|l| l.starts_with(['X', 'M', 'x', 'm'])) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.iter().position(|w| w.contains('=')).filter(|&i| i >= 2) else {
            return Err(format!("device line without a model and parameters: {line}"));
        };
        let value = |key: &str| {
            words[first..]
                .iter()
                .find_map(|w| w.strip_prefix(key))
                .and_then(|v| v.parse::<f64>().ok())
                .ok_or_else(|| format!("device line without a numeric {key}: {line}"))
        };
        devices.push(Device {
            model: words[first - 1].to_string(),
            w: value("w=")?,
            l: value("l=")?,
        });
    }
    Ok(devices)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unwritable_work_folder_is_an_error() {
        // a folder below a plain file cannot be made, even by root
        let file = std::env::temp_dir().join(format!("geom_magic_blocker_{}", std::process::id()));
        std::fs::write(&file, "").unwrap();
        let mut cell = Cell::new("blocked");
        cell.add_rect(Layer::drawing("li1").unwrap(), Rect::new(0, 0, 170, 170));

        let outcome = round_trip(&cell, &file.join("work"));
        std::fs::remove_file(&file).ok();
        assert!(matches!(outcome, Err(Error::Io { .. })), "{outcome:?}");
    }

    #[test]
    fn deck_gives_devices() {
        let deck = "* NGSPICE file\n.subckt inv A VGND VNB VPB VPWR Y\n\
                    X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3\n+ as=0.1 ps=1.3 w=0.42 l=0.15\n.ends\n";
        let devices = netlist(deck).unwrap();
        assert_eq!(
            devices,
            [Device {
                model: "sky130_fd_pr__nfet_01v8".into(),
                w: 0.42,
                l: 0.15
            }]
        );
        assert!(netlist("X0 a b c sky130_fd_pr__nfet_01v8 w=0.42\n").is_err());
    }
}

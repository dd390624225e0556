//! Schematic lint: every transistor line carries its diffusion geometry.
//!
//! Without ad, as, pd and ps the sky130 models give each junction a fixed leakage
//! that is larger than a whole DLS cell's, so such a line is refused.

use std::path::Path;

const GEOMETRY: [&str; 4] = ["ad", "as", "pd", "ps"];

/// Joins continuation lines and drops comments.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, last)) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => lines.push((index + 1, line.to_string())),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    lines
}

fn is_transistor_model(name: &str) -> bool {
    let name = name.to_ascii_lowercase();
    name.starts_with("sky130_fd_pr__nfet") || name.starts_with("sky130_fd_pr__pfet")
}

/// Checks one schematic and returns how many transistors it holds.
pub fn check_text(text: &str) -> Result<usize, Vec<String>> {
    let mut problems = Vec::new();
    let mut devices = 0;
    let mut subcircuits = 0;
    for (number, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first == ".subckt" {
            subcircuits += 1;
            continue;
        }
        let is_instance = first.starts_with('x') || first.starts_with('m');
        if !is_instance {
            continue;
        }
        let positional: Vec<&str> = words.iter().skip(1).copied().take_while(|w| !w.contains('=')).collect();
        let Some(model) = positional.last() else {
            problems.push(format!("line {number}: instance {} names no model", words[0]));
            continue;
        };
        if first.starts_with('x') && !is_transistor_model(model) {
            continue;
        }
        if first.starts_with('m') && !is_transistor_model(model) {
            problems.push(format!(
                "line {number}: {} uses {model}, not a sky130_fd_pr transistor",
                words[0]
            ));
            continue;
        }
        if positional.len() != 5 {
            problems.push(format!(
                "line {number}: {} has {} terminals, not 4",
                words[0],
                positional.len() - 1
            ));
            continue;
        }
        devices += 1;
        let given: Vec<String> = words
            .iter()
            .filter_map(|w| w.split_once('='))
            .map(|(key, _)| key.to_ascii_lowercase())
            .collect();
        let missing: Vec<&str> = GEOMETRY
            .iter()
            .copied()
            .filter(|key| !given.iter().any(|g| g == key))
            .collect();
        if !missing.is_empty() {
            problems.push(format!("line {number}: {} lacks {}", words[0], missing.join(", ")));
        }
    }
    if subcircuits == 0 {
        problems.push("no .subckt".into());
    }
    if devices == 0 && problems.is_empty() {
        problems.push("no transistor".into());
    }
    if problems.is_empty() {
        Ok(devices)
    } else {
        Err(problems)
    }
}

pub fn check_file(path: &Path) -> Result<usize, Vec<String>> {
    let text = std::fs::read_to_string(path).map_err(|e| vec![format!("{}: {e}", path.display())])?;
    check_text(&text).map_err(|problems| {
        problems
            .into_iter()
            .map(|p| format!("{}: {p}", path.display()))
            .collect()
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = ".subckt c A Y VPWR VGND\n\
        XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4\n\
        .ends\n";

    #[test]
    fn accepts_full_geometry() {
        assert_eq!(check_text(GOOD), Ok(1));
    }

    #[test]
    fn accepts_continuation_lines() {
        let text = ".subckt c A Y VGND\nXM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n+ ad=0.12 as=0.12\n+ pd=1.4 ps=1.4\n.ends\n";
        assert_eq!(check_text(text), Ok(1));
    }

    #[test]
    fn refuses_each_missing_key() {
        for key in GEOMETRY {
            let text = GOOD.replace(&format!(" {key}="), " nokey=");
            let problems = check_text(&text).unwrap_err();
            assert!(problems[0].contains(key), "{key}: {problems:?}");
        }
    }

    #[test]
    fn refuses_a_line_without_any() {
        let text = ".subckt c A Y VGND\nXM1 Y A VGND VGND sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n";
        let problems = check_text(text).unwrap_err();
        assert!(problems[0].contains("ad, as, pd, ps"), "{problems:?}");
    }

    #[test]
    fn ignores_calls_of_other_cells() {
        let text = format!("{GOOD}.subckt top A Y VGND\nX1 A Y VGND c\n.ends\n");
        assert_eq!(check_text(&text), Ok(1));
    }

    #[test]
    fn refuses_garbled_and_empty_input() {
        assert!(check_text("").is_err());
        assert!(check_text(".subckt c A\n.ends\n").is_err());
        assert!(check_text(".subckt c A\nXM1 Y A sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1\n.ends\n").is_err());
        assert!(check_text("\u{0}\u{1}garbage").is_err());
    }

    #[test]
    fn refuses_a_missing_file() {
        assert!(check_file(&std::env::temp_dir().join("cellgen_no_such_schematic.spice")).is_err());
    }
}

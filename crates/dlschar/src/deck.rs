use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::model::Corner;

// the continuous set's files, shared with benches/decks.py
const CONTINUOUS_FILES: &str = include_str!("../../../tech/continuous_models.txt");

/// Model lines of the continuous set, options, temperature and seed of one corner.
pub fn header(corner: &Corner, options: &str, pdk_root: &Path) -> Result<String, String> {
    let models = pdk_root.join("sky130A/libs.tech/combined");
    let mut lines = vec![
        format!("* {} on the continuous model set", corner.name),
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1".to_string(),
        ".param process_mc_factor=1 mismatch_factor=1".to_string(),
    ];
    for pattern in CONTINUOUS_FILES.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()) {
        let path = models.join(pattern.replace("{process}", &corner.process));
        if !path.is_file() {
            return Err(format!("model file {} is missing", path.display()));
        }
        lines.push(format!(".include {}", path.display()));
    }
    lines.push(format!(".option seed=1 {options}"));
    lines.push(format!(".temp {}", corner.temp));
    Ok(lines.join("\n"))
}

/// The ports of a netlist's subcircuit, in order.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut joined = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let trimmed = line.trim();
        if inside {
            match trimmed.strip_prefix('+') {
                Some(rest) => {
                    joined.push(' ');
                    joined.push_str(rest);
                    continue;
                }
                None => break,
            }
        }
        let fields: Vec<&str> = trimmed.split_whitespace().collect();
        if fields.len() >= 2 && fields[0].eq_ignore_ascii_case(".subckt") && fields[1] == cell {
            joined = fields[2..].join(" ");
            inside = true;
        }
    }
    if !inside {
        return Err(format!("the netlist has no .subckt {cell}"));
    }
    Ok(joined.split_whitespace().filter(|field| !field.contains('=')).map(String::from).collect())
}

/// Nets of the subcircuit that are not its ports, as the extracted netlist names them.
pub fn internal_nodes(netlist: &str, cell: &str, ports: &[String]) -> Vec<String> {
    let mut inside = false;
    let mut found = Vec::new();
    for line in netlist.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = fields.first() else { continue };
        let lower = first.to_lowercase();
        if lower == ".subckt" {
            inside = fields.get(1) == Some(&cell);
            continue;
        }
        if lower == ".ends" {
            inside = false;
            continue;
        }
        if !inside {
            continue;
        }
        let nets: &[&str] = match lower.chars().next() {
            Some('x') if fields.len() > 5 => &fields[1..5],
            Some('c') | Some('r') if fields.len() > 3 => &fields[1..3],
            _ => &[],
        };
        for net in nets {
            if *net != "0" && !ports.iter().any(|port| port == net) && !found.iter().any(|known| known == net) {
                found.push(net.to_string());
            }
        }
    }
    found.sort();
    found
}

pub fn internal_vector(node: &str) -> String {
    format!("v(xdut.{})", node.to_lowercase())
}

pub fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_lowercase())
}

pub fn input_source(pin: &str) -> String {
    format!("vin_{}", pin.to_lowercase())
}

pub fn output_node(pin: &str) -> String {
    format!("out_{}", pin.to_lowercase())
}

fn load_capacitor(pin: &str) -> String {
    format!("cload_{}", pin.to_lowercase())
}

pub const SUPPLY_SOURCE: &str = "vsupply";

/// The cell under test with VPWR and VPB on one source, VGND and VNB at ground, a source
/// on each input and a capacitor on each output.
pub fn fixture(cell: &str, ports: &[String], inputs: &[String], outputs: &[String], vdd: f64) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            name if outputs.iter().any(|output| output == name) => output_node(name),
            name if inputs.iter().any(|input| input == name) => input_node(name),
            name => return Err(format!("{cell}: port {name} is neither a supply nor a listed pin")),
        };
        nodes.push(node);
    }
    for pin in inputs.iter().chain(outputs) {
        if !ports.contains(pin) {
            return Err(format!("{cell}: the netlist has no port {pin}"));
        }
    }
    let mut text = format!("xdut {} {cell}\n", nodes.join(" "));
    writeln!(text, "{SUPPLY_SOURCE} vpwr 0 {vdd}").unwrap();
    for input in inputs {
        writeln!(text, "{} {} 0 pwl(0 0 1 0)", input_source(input), input_node(input)).unwrap();
    }
    for output in outputs {
        writeln!(text, "{} {} 0 1e-15", load_capacitor(output), output_node(output)).unwrap();
    }
    Ok(text)
}

/// The vectors written for every transient, after time.
pub fn vectors(inputs: &[String], outputs: &[String], internal: &[String]) -> Vec<String> {
    let mut list: Vec<String> = inputs.iter().map(|input| format!("v({})", input_node(input))).collect();
    list.extend(outputs.iter().map(|output| format!("v({})", output_node(output))));
    list.push(format!("i({SUPPLY_SOURCE})"));
    list.extend(inputs.iter().map(|input| format!("i({})", input_source(input))));
    list.extend(internal.iter().map(|node| internal_vector(node)));
    list
}

/// One input's waveform: points of time in s and level in V.
pub type Waveform = Vec<(f64, f64)>;

fn pwl(points: &Waveform) -> String {
    points.iter().map(|(time, level)| format!("{time:.12e} {level:.12e}")).collect::<Vec<_>>().join(" ")
}

/// A step of the control section.
pub enum Step {
    /// an operating point whose supply and input currents and outputs are printed under `label`
    Leakage { label: String, levels: BTreeMap<String, f64> },
    /// a transient written to `file`, with a load on each output
    Transient { file: PathBuf, waves: BTreeMap<String, Waveform>, loads: BTreeMap<String, f64>, stop: f64, max_step: f64 },
}

/// A whole deck: the models load once and every step runs in one control section.
pub fn deck(
    title: &str,
    header: &str,
    netlist: &Path,
    fixture: &str,
    inputs: &[String],
    outputs: &[String],
    internal: &[String],
    steps: &[Step],
) -> String {
    let mut text = format!("{title}\n{header}\n.include {}\n{fixture}\n.control\n", netlist.display());
    text.push_str("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
    let vectors = vectors(inputs, outputs, internal).join(" ");
    writeln!(text, "save {vectors}").unwrap();
    for step in steps {
        match step {
            Step::Leakage { label, levels } => {
                for (input, level) in levels {
                    writeln!(text, "alter @{}[pwl] = [ 0 {level:.12e} 1 {level:.12e} ]", input_source(input)).unwrap();
                }
                text.push_str("op\n");
                writeln!(text, "let {label}_supply = i({SUPPLY_SOURCE})").unwrap();
                writeln!(text, "print {label}_supply").unwrap();
                for output in outputs {
                    let name = output_node(output);
                    writeln!(text, "let {label}_{name} = v({name})").unwrap();
                    writeln!(text, "print {label}_{name}").unwrap();
                }
                for input in inputs {
                    writeln!(text, "let {label}_{} = i({})", input.to_lowercase(), input_source(input)).unwrap();
                    writeln!(text, "print {label}_{}", input.to_lowercase()).unwrap();
                }
                text.push_str("destroy all\n");
            }
            Step::Transient { file, waves, loads, stop, max_step } => {
                for (input, wave) in waves {
                    writeln!(text, "alter @{}[pwl] = [ {} ]", input_source(input), pwl(wave)).unwrap();
                }
                for (output, load) in loads {
                    writeln!(text, "alter {} = {load:.12e}", load_capacitor(output)).unwrap();
                }
                writeln!(text, "tran {max_step:.12e} {stop:.12e} 0 {max_step:.12e}").unwrap();
                writeln!(text, "wrdata {} {vectors}", file.display()).unwrap();
                text.push_str("destroy all\n");
            }
        }
    }
    text.push_str("quit\n.endc\n.end\n");
    text
}

/// Values that the control section printed as "name = value".
pub fn printed(log: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|letter| letter.is_ascii_alphanumeric() || letter == '_') {
            continue;
        }
        if let Ok(value) = value.trim().parse::<f64>() {
            found.insert(name.to_string(), value);
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_follow_the_subckt_line_and_its_continuations() {
        let netlist = "* x\n.subckt dls_nand2_1 A B VGND\n+ VNB VPB VPWR Y\nX0 a b c d e\n.ends\n";
        let ports = subckt_ports(netlist, "dls_nand2_1").unwrap();
        assert_eq!(ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(subckt_ports(netlist, "dls_inv_1").is_err());
    }

    #[test]
    fn internal_nodes_are_the_nets_that_are_no_port() {
        let netlist = ".subckt x A VGND VPWR Y\nX0 n_hdr A Y VPWR pfet w=1\nX1 Y A p_ftr VGND nfet w=1\n\
                       Cw0 A n_hdr 1e-17\nCw1 Y 0 1e-17\n.ends\n.subckt z q\nX0 q inner q q nfet\n.ends\n";
        let ports: Vec<String> = ["A", "VGND", "VPWR", "Y"].map(String::from).to_vec();
        assert_eq!(internal_nodes(netlist, "x", &ports), ["n_hdr", "p_ftr"]);
    }

    #[test]
    fn an_unknown_port_fails_the_fixture() {
        let outputs = ["Y".to_string()];
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y", "EN"].map(String::from).to_vec();
        assert!(fixture("x", &ports, &["A".into()], &outputs, 0.4).is_err());
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let text = fixture("x", &ports, &["A".into()], &outputs, 0.4).unwrap();
        assert!(text.starts_with("xdut in_a 0 0 vpwr vpwr out_y x\n"), "{text}");
        assert!(text.contains("cload_y out_y 0 1e-15"), "{text}");
        assert!(fixture("x", &ports, &["B".into()], &outputs, 0.4).is_err());
        assert!(fixture("x", &ports, &["A".into()], &["Q".into()], 0.4).is_err());
    }

    #[test]
    fn printed_values_are_read_by_name() {
        let log = "Circuit: x\nleak0_supply = -2.478703e-15\nleak0_a = 1.0e-20\nnoise = text\n";
        let values = printed(log);
        assert_eq!(values["leak0_supply"], -2.478703e-15);
        assert_eq!(values.len(), 2);
    }
}

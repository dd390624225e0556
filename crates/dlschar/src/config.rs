use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::logic::Function;
use crate::model::Corner;

#[derive(Debug)]
pub struct ConfigError(pub String);

impl fmt::Display for ConfigError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for ConfigError {}

fn fail<T>(message: String) -> Result<T, ConfigError> {
    Err(ConfigError(message))
}

/// The corners and simulator options of the sign-off configuration, with its includes.
#[derive(Clone, Debug)]
pub struct Signoff {
    pub corners: Vec<Corner>,
    pub options: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tables {
    pub slews: usize,
    pub loads: usize,
    pub fanout: f64,
    pub wire_ff: f64,
    pub slew_margin: f64,
}

#[derive(Clone, Debug)]
pub enum Logic {
    Gate { function: Function, text: String },
    /// a set-reset latch with active-low inputs; the first output is the state, the second
    /// its inverse
    Latch { set: String, reset: String },
}

#[derive(Clone, Debug)]
pub struct CellPlan {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub logic: Logic,
}

impl CellPlan {
    pub fn gate(name: &str, inputs: &[&str], output: &str, function: &str) -> Result<CellPlan, ConfigError> {
        cell_plan(
            CellFile {
                name: name.into(),
                inputs: inputs.iter().map(|input| input.to_string()).collect(),
                output: output.into(),
                function: function.into(),
            },
            "plan",
        )
    }

    pub fn is_latch(&self) -> bool {
        matches!(self.logic, Logic::Latch { .. })
    }

    /// The level of every output in a static state of the inputs, or None where a latch
    /// holds its state.
    pub fn outputs_in(&self, state: &BTreeMap<String, bool>) -> Option<Vec<bool>> {
        match &self.logic {
            Logic::Gate { function, .. } => Some(vec![function.eval(state)]),
            Logic::Latch { set, reset } => match (state[set], state[reset]) {
                (false, true) => Some(vec![true, false]),
                (true, false) => Some(vec![false, true]),
                _ => None,
            },
        }
    }
}

#[derive(Clone, Debug)]
pub struct Plan {
    pub tables: Tables,
    pub cells: Vec<CellPlan>,
    pub references: Vec<CellPlan>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    inputs: Vec<String>,
    output: String,
    function: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LatchFile {
    name: String,
    set: String,
    reset: String,
    q: String,
    q_n: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PlanFile {
    tables: Tables,
    cell: Vec<CellFile>,
    #[serde(default)]
    latch: Vec<LatchFile>,
    #[serde(default)]
    reference: Vec<CellFile>,
}

fn read_toml(path: &Path) -> Result<toml::Table, ConfigError> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| ConfigError(format!("{}: {error}", path.display())))?;
    text.parse::<toml::Table>()
        .map_err(|error| ConfigError(format!("{}: {error}", path.display())))
}

fn number(table: &toml::Table, key: &str, source: &str) -> Result<f64, ConfigError> {
    match table.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        _ => fail(format!("{source}: a corner has no number {key}")),
    }
}

fn text<'a>(table: &'a toml::Table, key: &str, source: &str) -> Result<&'a str, ConfigError> {
    match table.get(key) {
        Some(toml::Value::String(value)) => Ok(value),
        _ => fail(format!("{source}: a corner has no {key}")),
    }
}

/// Reads the configuration and every file that it includes, from the project's root.
pub fn read_signoff(root: &Path, config: &Path) -> Result<Signoff, ConfigError> {
    let mut files = vec![root.join(config)];
    let mut seen: Vec<PathBuf> = Vec::new();
    let mut corners: BTreeMap<String, (usize, toml::Table)> = BTreeMap::new();
    let mut options = None;
    while let Some(path) = files.pop() {
        if seen.contains(&path) {
            return fail(format!("{} is included twice", path.display()));
        }
        seen.push(path.clone());
        let table = read_toml(&path)?;
        let source = path.display().to_string();
        match table.get("include") {
            None => {}
            Some(toml::Value::String(included)) => files.push(root.join(included)),
            Some(toml::Value::Array(included)) => {
                for entry in included {
                    match entry {
                        toml::Value::String(included) => files.push(root.join(included)),
                        _ => return fail(format!("{source}: include holds a non-string")),
                    }
                }
            }
            Some(_) => return fail(format!("{source}: include is neither a path nor a list")),
        }
        if let Some(spice) = table.get("spice").and_then(|value| value.as_table()) {
            if let Some(found) = spice.get("options") {
                let found = found
                    .as_str()
                    .ok_or_else(|| ConfigError(format!("{source}: [spice] options is not a string")))?;
                if options.replace(found.to_string()).is_some() {
                    return fail(format!("{source}: [spice] options is given twice"));
                }
            }
        }
        if let Some(list) = table.get("corner") {
            let list = list
                .as_array()
                .ok_or_else(|| ConfigError(format!("{source}: corner is not a list")))?;
            for entry in list {
                let entry = entry
                    .as_table()
                    .ok_or_else(|| ConfigError(format!("{source}: a corner is not a table")))?;
                let name = text(entry, "name", &source)?.to_string();
                let order = corners.len();
                let merged = corners.entry(name).or_insert((order, toml::Table::new()));
                for (key, value) in entry {
                    merged.1.insert(key.clone(), value.clone());
                }
            }
        }
    }
    let options = options.ok_or_else(|| ConfigError(format!("{}: no [spice] options", config.display())))?;
    let source = config.display().to_string();
    let mut ordered: Vec<(usize, Corner)> = Vec::new();
    for (name, (order, table)) in &corners {
        let corner = Corner {
            name: name.clone(),
            process: text(table, "process", &source)?.to_string(),
            vdd: number(table, "vdd", &source)?,
            temp: number(table, "temp", &source)?,
        };
        ordered.push((*order, corner));
    }
    ordered.sort_by_key(|(order, _)| *order);
    if ordered.is_empty() {
        return fail(format!("{source}: no [[corner]]"));
    }
    Ok(Signoff { corners: ordered.into_iter().map(|(_, corner)| corner).collect(), options })
}

fn cell_plan(file: CellFile, source: &str) -> Result<CellPlan, ConfigError> {
    let function = Function::parse(&file.function)
        .map_err(|error| ConfigError(format!("{source}: {}: {error}", file.name)))?;
    for variable in function.variables() {
        if !file.inputs.contains(&variable) {
            return fail(format!("{source}: {}: the function reads {variable}, which is no input", file.name));
        }
    }
    if file.inputs.is_empty() {
        return fail(format!("{source}: {} has no input", file.name));
    }
    Ok(CellPlan {
        name: file.name,
        inputs: file.inputs,
        outputs: vec![file.output],
        logic: Logic::Gate { function, text: file.function },
    })
}

fn latch_plan(file: LatchFile, source: &str) -> Result<CellPlan, ConfigError> {
    let pins = [&file.set, &file.reset, &file.q, &file.q_n];
    if pins.iter().enumerate().any(|(index, pin)| pins[..index].contains(pin)) {
        return fail(format!("{source}: {} names a pin twice", file.name));
    }
    Ok(CellPlan {
        name: file.name,
        inputs: vec![file.set.clone(), file.reset.clone()],
        outputs: vec![file.q, file.q_n],
        logic: Logic::Latch { set: file.set, reset: file.reset },
    })
}

pub fn read_plan(path: &Path) -> Result<Plan, ConfigError> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| ConfigError(format!("{source}: {error}")))?;
    let file: PlanFile = toml::from_str(&text).map_err(|error| ConfigError(format!("{source}: {error}")))?;
    let tables = file.tables;
    if tables.slews < 2 || tables.loads < 2 {
        return fail(format!("{source}: a table needs at least two slews and two loads"));
    }
    if !(tables.fanout >= 1.0 && tables.wire_ff >= 0.0 && tables.slew_margin >= 1.0) {
        return fail(format!("{source}: fanout, wire_ff or slew_margin is out of range"));
    }
    let mut cells = file.cell.into_iter().map(|cell| cell_plan(cell, &source)).collect::<Result<Vec<_>, _>>()?;
    for latch in file.latch {
        cells.push(latch_plan(latch, &source)?);
    }
    let references =
        file.reference.into_iter().map(|cell| cell_plan(cell, &source)).collect::<Result<Vec<_>, _>>()?;
    if cells.is_empty() {
        return fail(format!("{source}: no [[cell]]"));
    }
    Ok(Plan { tables, cells, references })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project(files: &[(&str, &str)]) -> PathBuf {
        let root = std::env::temp_dir().join(format!(
            "dlschar_config_{}_{}",
            std::process::id(),
            files.iter().map(|(name, _)| name.len()).sum::<usize>()
        ));
        let _ = std::fs::remove_dir_all(&root);
        for (name, text) in files {
            let path = root.join(name);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
        }
        root
    }

    const LIMITS: &str = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.4\ntemp = 25\n\n\
                          [[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 0.36\ntemp = 25\n";

    #[test]
    fn corners_come_from_the_included_file_in_order() {
        let root = project(&[
            ("limits.toml", LIMITS),
            ("dls.toml", "include = \"limits.toml\"\n[spice]\noptions = \"gmin=1e-18\"\n[[corner]]\nname = \"tt\"\nlib = [\"x.lib\"]\n"),
        ]);
        let signoff = read_signoff(&root, Path::new("dls.toml")).unwrap();
        let names: Vec<&str> = signoff.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss"]);
        assert_eq!(signoff.corners[1].vdd, 0.36);
        assert_eq!(signoff.options, "gmin=1e-18");
    }

    #[test]
    fn missing_options_or_corner_values_fail() {
        let root = project(&[("limits.toml", LIMITS), ("a.toml", "include = \"limits.toml\"\n")]);
        assert!(read_signoff(&root, Path::new("a.toml")).is_err());
        let root = project(&[("b.toml", "[spice]\noptions = \"x\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n")]);
        let error = read_signoff(&root, Path::new("b.toml")).unwrap_err();
        assert!(error.0.contains("vdd"), "{error}");
        assert!(read_signoff(&root, Path::new("missing.toml")).is_err());
    }

    #[test]
    fn a_function_of_an_unknown_pin_fails() {
        let root = project(&[(
            "plan.toml",
            "[tables]\nslews = 3\nloads = 3\nfanout = 8\nwire_ff = 2\nslew_margin = 1.5\n\
             [[cell]]\nname = \"x\"\ninputs = [\"A\"]\noutput = \"Y\"\nfunction = \"!(A&B)\"\n",
        )]);
        let error = read_plan(&root.join("plan.toml")).unwrap_err();
        assert!(error.0.contains("reads B"), "{error}");
    }

    #[test]
    fn a_latch_holds_where_neither_input_is_low() {
        let root = project(&[(
            "latch.toml",
            "[tables]\nslews = 3\nloads = 3\nfanout = 8\nwire_ff = 2\nslew_margin = 1.5\n\
             [[cell]]\nname = \"x\"\ninputs = [\"A\"]\noutput = \"Y\"\nfunction = \"!A\"\n\
             [[latch]]\nname = \"l\"\nset = \"S_B\"\nreset = \"R_B\"\nq = \"Q\"\nq_n = \"Q_N\"\n",
        )]);
        let plan = read_plan(&root.join("latch.toml")).unwrap();
        let latch = &plan.cells[1];
        assert!(latch.is_latch());
        let state = |set: bool, reset: bool| BTreeMap::from([("S_B".to_string(), set), ("R_B".to_string(), reset)]);
        assert_eq!(latch.outputs_in(&state(false, true)), Some(vec![true, false]));
        assert_eq!(latch.outputs_in(&state(true, false)), Some(vec![false, true]));
        assert_eq!(latch.outputs_in(&state(true, true)), None);

        let twice = std::fs::read_to_string(root.join("latch.toml")).unwrap().replace("q_n = \"Q_N\"", "q_n = \"Q\"");
        let root = project(&[("twice.toml", &twice)]);
        assert!(read_plan(&root.join("twice.toml")).unwrap_err().0.contains("twice"));
    }
}

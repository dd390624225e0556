use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::config::{CellPlan, Logic, Tables};
use crate::deck::{self, Step};
use crate::logic::{self, Sensitised};
use crate::measure::{self, Edge, Measured};
use crate::model::{self, Corner, Sense};
use crate::run;
use crate::wave::Wave;

// first pass: a fast input into a light and a heavy load
pub const PROBE_SLEW: f64 = 1e-4;
pub const PROBE_LOADS: [f64; 2] = [1e-15, 40e-15];
// hold and window of the first try; each further try is four times longer
pub const PROBE_TIME: f64 = 5.0;
pub const PROBE_TRIES: usize = 4;

// a point holds the other state for this many of its settling times, and runs this many
// more after its input ramp
pub const HOLD_FACTOR: f64 = 3.0;
pub const WINDOW_FACTOR: f64 = 4.0;

// the maximum time step is the point's delay plus output slew over this, but no less than
// the input ramp over RAMP_SHARE of it
pub const STEP_DIVISIONS: f64 = 200.0;
pub const RAMP_SHARE: f64 = 20.0;

/// A cell at a corner, with its netlist and the folder of its runs.
#[derive(Clone, Debug)]
pub struct Subject {
    pub plan: CellPlan,
    pub corner: Corner,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub internal: Vec<String>,
    pub arcs: Vec<Vec<Sensitised>>,
    pub folder: PathBuf,
    pub header: String,
}

impl Subject {
    pub fn new(plan: &CellPlan, corner: &Corner, netlist: &Path, folder: &Path, header: &str) -> Result<Subject, String> {
        let text = std::fs::read_to_string(netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
        let netlist = netlist.canonicalize().map_err(|error| format!("{}: {error}", netlist.display()))?;
        let ports = deck::subckt_ports(&text, &plan.name)?;
        let internal = deck::internal_nodes(&text, &plan.name, &ports);
        let arcs = match &plan.logic {
            Logic::Gate { function, .. } => {
                logic::sensitised(function, &plan.inputs).map_err(|error| format!("{}: {error}", plan.name))?
            }
            Logic::Latch { .. } => Vec::new(),
        };
        Ok(Subject {
            plan: plan.clone(),
            corner: corner.clone(),
            netlist,
            ports,
            internal,
            arcs,
            folder: folder.to_path_buf(),
            header: header.to_string(),
        })
    }

    fn fixture(&self) -> Result<String, String> {
        deck::fixture(&self.plan.name, &self.ports, &self.plan.inputs, &self.plan.outputs, self.corner.vdd)
    }

    pub fn deck(&self, steps: &[Step]) -> Result<String, String> {
        let title = format!("dlschar: {} at {}", self.plan.name, self.corner.name);
        Ok(deck::deck(
            &title,
            &self.header,
            &self.netlist,
            &self.fixture()?,
            &self.plan.inputs,
            &self.plan.outputs,
            &self.internal,
            steps,
        ))
    }

    pub fn vectors(&self) -> Vec<String> {
        deck::vectors(&self.plan.inputs, &self.plan.outputs, &self.internal)
    }

    /// Every edge that the tables need. A gate's: each input, each side state that it
    /// switches the output in, both directions. A latch's: set and reset falling from the
    /// other state, measured on each output.
    pub fn kinds(&self) -> Vec<Kind> {
        let mut kinds = Vec::new();
        match &self.plan.logic {
            Logic::Gate { .. } => {
                for arc in self.arcs.iter().flatten() {
                    for input_rises in [true, false] {
                        kinds.push(Kind {
                            input: arc.input.clone(),
                            side: arc.side.clone(),
                            prepare: None,
                            input_rises,
                            output: self.plan.outputs[0].clone(),
                            output_rises: input_rises == (arc.sense == Sense::Positive),
                        });
                    }
                }
            }
            Logic::Latch { set, reset } => {
                for (input, prepare) in [(set, reset), (reset, set)] {
                    for (index, output) in self.plan.outputs.iter().enumerate() {
                        kinds.push(Kind {
                            input: input.clone(),
                            side: BTreeMap::new(),
                            prepare: Some(prepare.clone()),
                            input_rises: false,
                            output: output.clone(),
                            output_rises: (input == set) == (index == 0),
                        });
                    }
                }
            }
        }
        kinds
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Kind {
    pub input: String,
    pub side: BTreeMap<String, bool>,
    pub prepare: Option<String>,
    pub input_rises: bool,
    pub output: String,
    pub output_rises: bool,
}

/// A point's times, in s.
#[derive(Clone, Copy, Debug)]
pub struct Timing {
    pub hold: f64,
    pub window: f64,
    pub tail: f64,
    pub max_step: f64,
}

impl Kind {
    /// An edge with the measured output at `load` and every other output at `rest`.
    pub fn edge(&self, outputs: &[String], slew: f64, load: f64, rest: f64, timing: Timing) -> Edge {
        let loads = outputs
            .iter()
            .map(|output| (output.clone(), if *output == self.output { load } else { rest }))
            .collect();
        Edge {
            input: self.input.clone(),
            side: self.side.clone(),
            prepare: self.prepare.clone(),
            input_rises: self.input_rises,
            output: self.output.clone(),
            output_rises: self.output_rises,
            slew,
            loads,
            hold: timing.hold,
            window: timing.window,
            tail: timing.tail,
            max_step: timing.max_step,
        }
    }

    fn is_reverse_of(&self, other: &Kind) -> bool {
        self.input == other.input
            && self.side == other.side
            && self.output == other.output
            && self.input_rises != other.input_rises
    }
}

/// A static state's power, in W.
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub power: f64,
}

/// What the first pass found for one kind of edge at the two probe loads.
#[derive(Clone, Debug)]
pub struct Probed {
    pub kind: Kind,
    pub light: Measured,
    pub heavy: Measured,
}

impl Probed {
    /// A figure at another load, on the straight line through the two probe loads.
    fn at(&self, load: f64, figure: fn(&Measured) -> f64) -> f64 {
        let (low, high) = (figure(&self.light), figure(&self.heavy));
        let share = (load - PROBE_LOADS[0]) / (PROBE_LOADS[1] - PROBE_LOADS[0]);
        (low + (high - low) * share).max(low.min(high))
    }
}

#[derive(Clone, Debug)]
pub struct Probe {
    pub leakage: Vec<Leakage>,
    pub edges: Vec<Probed>,
}

/// An operating point for every state whose outputs the inputs fix; a latch's held states
/// are measured on its edges instead.
fn leakage_steps(subject: &Subject) -> (Vec<Step>, Vec<(String, BTreeMap<String, bool>)>) {
    let mut steps = Vec::new();
    let mut labels = Vec::new();
    for (number, state) in logic::states(&subject.plan.inputs).into_iter().enumerate() {
        if subject.plan.outputs_in(&state).is_none() {
            continue;
        }
        let label = format!("leak{number}");
        let levels = state
            .iter()
            .map(|(input, high)| (input.clone(), if *high { subject.corner.vdd } else { 0.0 }))
            .collect();
        steps.push(Step::Leakage { label: label.clone(), levels });
        labels.push((label, state));
    }
    (steps, labels)
}

fn read_leakage(
    subject: &Subject,
    log: &str,
    labels: &[(String, BTreeMap<String, bool>)],
) -> Result<Vec<Leakage>, String> {
    let printed = deck::printed(log);
    let vdd = subject.corner.vdd;
    let mut found = Vec::new();
    for (label, state) in labels {
        let name = format!("{label}_supply");
        let supply = *printed.get(&name).ok_or_else(|| format!("{}: ngspice printed no {name}", subject.plan.name))?;

        // a hysteretic cell's operating point might settle in the other state
        let levels = subject.plan.outputs_in(state).ok_or_else(|| format!("{}: a held state has no operating point", subject.plan.name))?;
        for (pin, high) in subject.plan.outputs.iter().zip(levels) {
            let name = format!("{label}_{}", deck::output_node(pin));
            let output = *printed.get(&name).ok_or_else(|| format!("{}: ngspice printed no {name}", subject.plan.name))?;
            let expected = if high { vdd } else { 0.0 };
            if (output - expected).abs() > measure::START_BAND * vdd {
                return Err(format!(
                    "{}: in the state {} the operating point put {pin} at {output:.4} V, not near {expected} V",
                    subject.plan.name,
                    logic::condition(state, &subject.plan.inputs)
                ));
            }
        }
        // each source delivers minus its level times its current
        let mut power = -vdd * supply;
        for input in &subject.plan.inputs {
            let name = format!("{label}_{}", input.to_lowercase());
            let current =
                *printed.get(&name).ok_or_else(|| format!("{}: ngspice printed no {name}", subject.plan.name))?;
            if state[input] {
                power -= vdd * current;
            }
        }
        if !(power > 0.0) {
            return Err(format!("{}: the state {} draws {power:e} W", subject.plan.name, logic::condition(state, &subject.plan.inputs)));
        }
        found.push(Leakage { when: logic::condition(state, &subject.plan.inputs), power });
    }
    Ok(found)
}

fn run_edges(subject: &Subject, folder: &Path, leakage: bool, edges: &[Edge]) -> Result<(Option<Vec<Leakage>>, Vec<Result<Measured, String>>), String> {
    let (mut steps, labels) = if leakage { leakage_steps(subject) } else { (Vec::new(), Vec::new()) };
    for (number, edge) in edges.iter().enumerate() {
        steps.push(Step::Transient {
            file: PathBuf::from(format!("edge{number}.txt")),
            waves: edge.waves(&subject.plan.inputs, subject.corner.vdd),
            loads: edge.loads.clone(),
            stop: edge.stop(),
            max_step: edge.max_step,
        });
    }
    let log = run::ngspice(folder, &subject.deck(&steps)?)?;
    let leakage = if leakage { Some(read_leakage(subject, &log, &labels)?) } else { None };
    let vectors = subject.vectors();
    let vectors: Vec<&str> = vectors.iter().map(String::as_str).collect();
    let mut measured = Vec::new();
    for (number, edge) in edges.iter().enumerate() {
        let path = folder.join(format!("edge{number}.txt"));
        let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        let wave = Wave::parse(&text, &vectors, edge.stop()).map_err(|error| format!("{}: {error}", path.display()))?;
        measured.push(measure::measure(&wave, edge, subject.corner.vdd, &subject.internal).map_err(|error| format!("{}: {error}", path.display())));
    }
    Ok((leakage, measured))
}

/// The first pass: leakage of every state, and each kind of edge from a fast input into the
/// two probe loads, with holds and windows made longer until every edge settles.
pub fn probe(subject: &Subject) -> Result<Probe, String> {
    let kinds = subject.kinds();
    let mut last_error = String::new();
    for attempt in 0..PROBE_TRIES {
        let time = PROBE_TIME * 4f64.powi(attempt as i32);
        let mut edges = Vec::new();
        let timing = Timing { hold: time, window: time, tail: time / 4.0, max_step: time / 2000.0 };
        for kind in &kinds {
            for load in PROBE_LOADS {
                edges.push(kind.edge(&subject.plan.outputs, PROBE_SLEW, load, PROBE_LOADS[0], timing));
            }
        }
        let folder = subject.folder.join(format!("probe{attempt}"));
        let (leakage, measured) = run_edges(subject, &folder, true, &edges)?;
        match measured.into_iter().collect::<Result<Vec<_>, _>>() {
            Ok(measured) => {
                let mut probed = Vec::new();
                for (kind, pair) in kinds.iter().zip(measured.chunks(2)) {
                    probed.push(Probed { kind: kind.clone(), light: pair[0].clone(), heavy: pair[1].clone() });
                }
                return Ok(Probe { leakage: leakage.unwrap(), edges: probed });
            }
            Err(error) => last_error = error,
        }
    }
    Err(format!("{} at {}: no edge settled in {PROBE_TRIES} tries: {last_error}", subject.plan.name, subject.corner.name))
}

/// The axes of one corner's tables, in s and F.
#[derive(Clone, Debug, PartialEq)]
pub struct Axes {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// A Liberty figure, kept to six significant digits so that the file reads the same on
/// every machine but for the last digit.
pub fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    round_to(value.abs(), 6, 0.0).copysign(value)
}

fn round_to(value: f64, digits: i32, direction: f64) -> f64 {
    let scale = 10f64.powi(digits - 1 - value.log10().floor() as i32);
    let scaled = value * scale;
    // a value that is already round must not move a digit for its last bit
    let rounded = if direction > 0.0 {
        (scaled - 1e-9).ceil()
    } else if direction < 0.0 {
        (scaled + 1e-9).floor()
    } else {
        scaled.round()
    };
    rounded / scale
}

/// A figure rounded up to six significant digits, for a bound that must not shrink.
pub fn significant_up(value: f64) -> f64 {
    if value <= 0.0 || !value.is_finite() {
        return value;
    }
    round_to(value, 6, 1.0)
}

/// Points spaced evenly on a log scale, to three digits, the ends rounded outwards.
pub fn log_space(low: f64, high: f64, count: usize) -> Result<Vec<f64>, String> {
    if !(low > 0.0 && high > low && count >= 2) {
        return Err(format!("no axis runs from {low:e} to {high:e}"));
    }
    let ratio = (high / low).ln() / (count - 1) as f64;
    let mut points: Vec<f64> = (0..count)
        .map(|index| {
            let value = low * (ratio * index as f64).exp();
            let direction = if index == 0 { -1.0 } else if index == count - 1 { 1.0 } else { 0.0 };
            round_to(value, 3, direction)
        })
        .collect();
    points.dedup();
    if points.len() != count {
        return Err(format!("the axis from {low:e} to {high:e} has points closer than three digits"));
    }
    Ok(points)
}

/// Each input's capacitance from the first pass, the largest of its edges into the light load.
fn probe_capacitances(probe: &Probe) -> BTreeMap<String, f64> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for edge in &probe.edges {
        let entry = found.entry(edge.kind.input.clone()).or_insert(0.0);
        *entry = entry.max(edge.light.capacitance);
    }
    found
}

/// The corner's axes from the first pass: loads from the least input capacitance to the
/// fanout's inputs and wire, slews from half the least output slew into that least load to
/// past the greatest output slew into the greatest load.
pub fn axes(probes: &[&Probe], tables: &Tables) -> Result<Axes, String> {
    let capacitances: Vec<f64> = probes.iter().flat_map(|probe| probe_capacitances(probe).into_values()).collect();
    let least = capacitances.iter().copied().fold(f64::INFINITY, f64::min);
    let most = capacitances.iter().copied().fold(0.0, f64::max);
    if !(least > 0.0 && least.is_finite()) {
        return Err(format!("an input capacitance of {least:e} F leaves no load axis"));
    }
    let heaviest = tables.fanout * (most + tables.wire_ff * 1e-15);
    let loads = log_space(least, heaviest, tables.loads)?;
    let (light, heavy) = (loads[0], loads[loads.len() - 1]);
    let mut fastest = f64::INFINITY;
    let mut slowest: f64 = 0.0;
    for edge in probes.iter().flat_map(|probe| &probe.edges) {
        fastest = fastest.min(edge.at(light, |measured| measured.transition));
        slowest = slowest.max(edge.at(heavy, |measured| measured.transition));
    }
    let slews = log_space(fastest / 2.0, slowest * tables.slew_margin, tables.slews)?;
    Ok(Axes { slews, loads })
}

/// One kind of edge over the whole table, [slew][load].
#[derive(Clone, Debug)]
pub struct Grid {
    pub kind: Kind,
    pub points: Vec<Vec<Measured>>,
}

/// The edges of the main pass, each held from its reverse edge's settling and scaled to
/// its own delay.
pub fn plan_edges(subject: &Subject, probe: &Probe, axes: &Axes, divisions: f64, hold_scale: f64) -> Result<Vec<Edge>, String> {
    let mut edges = Vec::new();
    for probed in &probe.edges {
        for slew in &axes.slews {
            for load in &axes.loads {
                let timing = point_timing(subject, probe, probed, *slew, *load, divisions, hold_scale)?;
                edges.push(probed.kind.edge(&subject.plan.outputs, *slew, *load, axes.loads[0], timing));
            }
        }
    }
    Ok(edges)
}

/// A point's hold comes from the settling of the edge that set up its state. A latch's state
/// comes from an operating point and its prepare input's rise instead, so it is held for
/// the longest settling of any of its edges.
fn point_timing(
    subject: &Subject,
    probe: &Probe,
    probed: &Probed,
    slew: f64,
    load: f64,
    divisions: f64,
    hold_scale: f64,
) -> Result<Timing, String> {
    let settling = probed.at(load, |measured| measured.settling);
    let before = match probed.kind.prepare {
        Some(_) => probe.edges.iter().map(|other| other.at(load, |measured| measured.settling)).fold(0.0, f64::max),
        None => probe
            .edges
            .iter()
            .find(|other| other.kind.is_reverse_of(&probed.kind))
            .ok_or_else(|| format!("{}: an edge has no reverse", subject.plan.name))?
            .at(load, |measured| measured.settling),
    };
    let ramp = slew / 0.6;
    let own = probed.at(load, |measured| measured.delay) + probed.at(load, |measured| measured.transition);
    Ok(Timing {
        hold: hold_scale * HOLD_FACTOR * before,
        window: ramp + WINDOW_FACTOR * settling,
        tail: settling,
        max_step: max_step(own, slew, divisions),
    })
}

/// A point's maximum time step from its own delay plus output slew. A slow ramp sets the
/// scale for a cell whose own edge is far faster, such as the kit's inverter, which would
/// otherwise take millions of steps.
pub fn max_step(own: f64, slew: f64, divisions: f64) -> f64 {
    own.max(slew / 0.6 / RAMP_SHARE) / divisions
}

pub fn grids(
    subject: &Subject,
    probe: &Probe,
    axes: &Axes,
    divisions: f64,
    hold_scale: f64,
    folder: &Path,
) -> Result<Vec<Grid>, String> {
    let edges = plan_edges(subject, probe, axes, divisions, hold_scale)?;
    let (_, measured) = run_edges(subject, folder, false, &edges)?;
    let measured = measured.into_iter().collect::<Result<Vec<_>, _>>()?;
    write_figures(&folder.join("figures.csv"), &edges, &measured)?;
    let per_kind = axes.slews.len() * axes.loads.len();
    let mut grids = Vec::new();
    for (probed, block) in probe.edges.iter().zip(measured.chunks(per_kind)) {
        let points = block.chunks(axes.loads.len()).map(|row| row.to_vec()).collect();
        grids.push(Grid { kind: probed.kind.clone(), points });
    }
    Ok(grids)
}

/// Every edge's figures in SI units, for reports and hand checks.
fn write_figures(path: &Path, edges: &[Edge], measured: &[Measured]) -> Result<(), String> {
    let mut text = String::from(
        "input,side,input_rises,output_rises,slew,load,hold,window,max_step,delay,transition,settling,energy,capacitance,leakage_before,leakage_after\n",
    );
    for (edge, figures) in edges.iter().zip(measured) {
        let side = logic::condition(&edge.side, &edge.side.keys().cloned().collect::<Vec<_>>());
        text.push_str(&format!(
            "{},{side},{},{},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e}\n",
            edge.input,
            edge.input_rises,
            edge.output_rises,
            edge.slew,
            edge.load(),
            edge.hold,
            edge.window,
            edge.max_step,
            figures.delay,
            figures.transition,
            figures.settling,
            figures.energy,
            figures.capacitance,
            figures.leakage_before,
            figures.leakage_after
        ));
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// The same pointwise worst of several side states' tables.
fn worst_table(grids: &[&Grid], figure: fn(&Measured) -> f64, scale: f64) -> Result<model::Table, String> {
    let first = grids.first().ok_or("no side state was measured")?;
    let mut values = Vec::new();
    for (row, points) in first.points.iter().enumerate() {
        let mut line = Vec::new();
        for column in 0..points.len() {
            let candidates: Vec<f64> = grids.iter().map(|grid| figure(&grid.points[row][column])).collect();
            line.push(significant(measure::worst(&candidates)? * scale));
        }
        values.push(line);
    }
    Ok(model::Table { values })
}

/// A cell's Liberty figures, in ns, fF, fJ and pW. A latch also needs each input's least
/// low pulse, in s.
pub fn cell(
    subject: &Subject,
    probe: &Probe,
    grids: &[Grid],
    axes: &Axes,
    area: f64,
    pulses: &BTreeMap<String, f64>,
) -> Result<model::Cell, String> {
    let cell = match &subject.plan.logic {
        Logic::Gate { text, .. } => gate(subject, probe, grids, axes, area, text)?,
        Logic::Latch { set, reset } => latch(subject, probe, grids, axes, area, set, reset, pulses)?,
    };
    let top = significant(axes.slews[axes.slews.len() - 1] * 1e9);
    for output in &cell.outputs {
        let gate_tables = output.arcs.iter().flat_map(|arc| [(&arc.related_pin, &arc.rise_transition), (&arc.related_pin, &arc.fall_transition)]);
        let latch_tables = output.asynchronous.iter().map(|arc| (&arc.related_pin, &arc.transition));
        for (related_pin, table) in gate_tables.chain(latch_tables) {
            let largest = table.values.iter().flatten().copied().fold(0.0, f64::max);
            if largest > top {
                return Err(format!(
                    "{}: an output slew of {largest:e} ns from {related_pin} lies past the input axis, which ends at {top:e} ns",
                    cell.name
                ));
            }
        }
    }
    Ok(cell)
}

fn capacitance(values: &[f64]) -> Result<f64, String> {
    Ok(significant(measure::worst(values)? * 1e15))
}

fn leakage_states(probe: &Probe) -> Vec<model::LeakageState> {
    probe
        .leakage
        .iter()
        .map(|state| model::LeakageState { when: state.when.clone(), power: significant(state.power * 1e12) })
        .collect()
}

fn mean_leakage(states: &[model::LeakageState]) -> f64 {
    significant(states.iter().map(|state| state.power).sum::<f64>() / states.len() as f64)
}

fn gate(subject: &Subject, probe: &Probe, grids: &[Grid], axes: &Axes, area: f64, function: &str) -> Result<model::Cell, String> {
    let mut inputs = Vec::new();
    let mut arcs = Vec::new();
    for (input, sensitised) in subject.plan.inputs.iter().zip(&subject.arcs) {
        let of = |input_rises: Option<bool>, output_rises: Option<bool>| -> Vec<&Grid> {
            grids
                .iter()
                .filter(|grid| {
                    grid.kind.input == *input
                        && input_rises.is_none_or(|rises| grid.kind.input_rises == rises)
                        && output_rises.is_none_or(|rises| grid.kind.output_rises == rises)
                })
                .collect()
        };
        let first = |grids: Vec<&Grid>| -> Vec<f64> { grids.iter().map(|grid| grid.points[0][0].capacitance).collect() };
        let rise_capacitance = capacitance(&first(of(Some(true), None)))?;
        let fall_capacitance = capacitance(&first(of(Some(false), None)))?;
        inputs.push(model::InputPin {
            name: input.clone(),
            capacitance: rise_capacitance.max(fall_capacitance),
            rise_capacitance,
            fall_capacitance,
            min_pulse_width_low: None,
        });
        let (rising, falling) = (of(None, Some(true)), of(None, Some(false)));
        arcs.push(model::Arc {
            related_pin: input.clone(),
            sense: sensitised[0].sense,
            when: None,
            cell_rise: worst_table(&rising, |measured| measured.delay, 1e9)?,
            cell_fall: worst_table(&falling, |measured| measured.delay, 1e9)?,
            rise_transition: worst_table(&rising, |measured| measured.transition, 1e9)?,
            fall_transition: worst_table(&falling, |measured| measured.transition, 1e9)?,
            rise_energy: worst_table(&rising, |measured| measured.energy, 1e15)?,
            fall_energy: worst_table(&falling, |measured| measured.energy, 1e15)?,
        });
    }
    let leakage_states = leakage_states(probe);
    Ok(model::Cell {
        name: subject.plan.name.clone(),
        area,
        leakage: mean_leakage(&leakage_states),
        leakage_states,
        latch: None,
        inputs,
        outputs: vec![model::OutputPin {
            name: subject.plan.outputs[0].clone(),
            function: function.to_string(),
            max_capacitance: significant(axes.loads[axes.loads.len() - 1] * 1e15),
            max_transition: significant(axes.slews[axes.slews.len() - 1] * 1e9),
            arcs,
            asynchronous: Vec::new(),
        }],
    })
}

/// The latch's state variables, as Liberty names them in functions and conditions.
pub const STATE: &str = "IQ";
pub const INVERSE: &str = "IQN";

#[allow(clippy::too_many_arguments)]
fn latch(
    subject: &Subject,
    probe: &Probe,
    grids: &[Grid],
    axes: &Axes,
    area: f64,
    set: &str,
    reset: &str,
    pulses: &BTreeMap<String, f64>,
) -> Result<model::Cell, String> {
    let name = &subject.plan.name;
    let of = |input: &str, output: &str| -> Result<&Grid, String> {
        grids
            .iter()
            .find(|grid| grid.kind.input == input && grid.kind.output == output)
            .ok_or_else(|| format!("{name}: no edge from {input} to {output} was measured"))
    };

    // each input falls in its own edges and rises as the other's prepare input
    let mut inputs = Vec::new();
    for input in [set, reset] {
        let falling: Vec<f64> = grids
            .iter()
            .filter(|grid| grid.kind.input == input)
            .map(|grid| grid.points[0][0].capacitance)
            .collect();
        let rising = grids
            .iter()
            .filter(|grid| grid.kind.prepare.as_deref() == Some(input))
            .map(|grid| grid.points[0][0].prepare_capacitance.ok_or_else(|| format!("{name}: {input} has no rising charge")))
            .collect::<Result<Vec<f64>, String>>()?;
        let (rise_capacitance, fall_capacitance) = (capacitance(&rising)?, capacitance(&falling)?);
        let pulse = pulses.get(input).ok_or_else(|| format!("{name}: {input} has no pulse width"))?;
        inputs.push(model::InputPin {
            name: input.to_string(),
            capacitance: rise_capacitance.max(fall_capacitance),
            rise_capacitance,
            fall_capacitance,
            min_pulse_width_low: Some(significant_up(pulse * 1e9)),
        });
    }

    // the output that an input drives directly carries the event's energy
    let mut outputs = Vec::new();
    for (index, output) in subject.plan.outputs.iter().enumerate() {
        let mut asynchronous = Vec::new();
        for input in [set, reset] {
            // Liberty names an arc by what it does to its own output, as the kit does: set
            // clears Q_N
            let grid = of(input, output)?;
            let direct = grid.kind.output_rises;
            let energy = if direct { Some(worst_table(&[grid], |measured| measured.energy, 1e15)?) } else { None };
            asynchronous.push(model::AsynchronousArc {
                related_pin: input.to_string(),
                kind: if direct { model::Asynchronous::Preset } else { model::Asynchronous::Clear },
                sense: if grid.kind.output_rises { Sense::Negative } else { Sense::Positive },
                output_rises: grid.kind.output_rises,
                delay: worst_table(&[grid], |measured| measured.delay, 1e9)?,
                transition: worst_table(&[grid], |measured| measured.transition, 1e9)?,
                energy,
            });
        }
        outputs.push(model::OutputPin {
            name: output.clone(),
            function: if index == 0 { STATE } else { INVERSE }.to_string(),
            max_capacitance: significant(axes.loads[axes.loads.len() - 1] * 1e15),
            max_transition: significant(axes.slews[axes.slews.len() - 1] * 1e9),
            arcs: Vec::new(),
            asynchronous,
        });
    }

    // the held states leak as they were before each edge, at the least load and fastest slew
    let mut states = leakage_states(probe);
    let q = &subject.plan.outputs[0];
    for (input, state) in [(set, format!("!{q}")), (reset, q.to_string())] {
        let grid = of(input, &subject.plan.outputs[0])?;
        states.push(model::LeakageState {
            when: format!("{set}&{reset}&{state}"),
            power: significant(grid.points[0][0].power_before * 1e12),
        });
    }
    for state in &states {
        if !(state.power > 0.0) {
            return Err(format!("{name}: the state {} draws {} pW", state.when, state.power));
        }
    }
    Ok(model::Cell {
        name: name.clone(),
        area,
        leakage: mean_leakage(&states),
        leakage_states: states,
        latch: Some(model::Latch { set: set.into(), reset: reset.into(), state: STATE.into(), inverse: INVERSE.into() }),
        inputs,
        outputs,
    })
}

/// The step check's verdict on energy: a miss must stand in the pending list, and a listed
/// miss that no longer misses must leave it.
pub fn judge_listed(worst: f64, tolerance: f64, listed: bool, key: &str) -> Result<bool, String> {
    match (worst <= tolerance, listed) {
        (true, false) => Ok(true),
        (false, true) => Ok(false),
        (false, false) => Err(format!("moves by {:.2}% and {key} is not pending", 100.0 * worst)),
        (true, true) => Err(format!("{key} is pending, but every figure is within {:.2}%", 100.0 * tolerance)),
    }
}

/// A cell's area from its LEF macro's SIZE, in um2.
pub fn lef_area(lef: &str, cell: &str) -> Result<f64, String> {
    let mut inside = false;
    for line in lef.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().map_err(|_| format!("{cell}: SIZE width '{width}'"))?;
                let height: f64 = height.parse().map_err(|_| format!("{cell}: SIZE height '{height}'"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    Err(format!("the LEF has no SIZE for {cell}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_keep_six_digits_and_their_sign() {
        assert_eq!(significant(1.0499999999999998), 1.05);
        assert_eq!(significant(-85230328.19621752), -85230300.0);
        assert_eq!(significant(3.456789123e-4), 3.45679e-4);
        assert_eq!(significant(0.0), 0.0);
    }

    #[test]
    fn log_axes_round_outwards_at_their_ends() {
        let axis = log_space(1.234e-3, 5.678, 5).unwrap();
        assert_eq!(axis[0], 1.23e-3);
        assert_eq!(axis[4], 5.68);
        assert!(axis.windows(2).all(|pair| pair[1] > pair[0]));
        assert!(log_space(1.0, 1.0, 3).is_err());
        assert!(log_space(0.0, 1.0, 3).is_err());
        assert!(log_space(1.0, 1.001, 5).is_err());
    }

    #[test]
    fn the_area_comes_from_the_named_macro() {
        let lef = "MACRO a\n  SIZE 1.38 BY 2.72 ;\nEND a\nMACRO b\n  SIZE 0.46 BY 2.72 ;\nEND b\n";
        assert!((lef_area(lef, "b").unwrap() - 1.2512).abs() < 1e-9);
        assert!(lef_area(lef, "c").is_err());
        assert!(lef_area("MACRO c\n SIZE x BY 2.72 ;\n", "c").is_err());
    }

    fn measured(delay: f64, transition: f64) -> Measured {
        Measured {
            delay,
            transition,
            settling: 1.0,
            energy: 1e-16,
            capacitance: 1.5e-15,
            leakage_before: 1e-15,
            leakage_after: 1e-15,
            power_before: 1e-15,
            prepare_capacitance: None,
        }
    }

    fn kind(input: &str, side: bool, input_rises: bool) -> Kind {
        let mut sides = BTreeMap::new();
        sides.insert("B".to_string(), side);
        Kind { input: input.into(), side: sides, prepare: None, input_rises, output: "Y".into(), output_rises: !input_rises }
    }

    fn grid(kind: Kind, delay: f64, transition: f64) -> Grid {
        Grid { kind, points: vec![vec![measured(delay, transition); 2]; 2] }
    }

    #[test]
    fn the_slowest_side_state_wins_in_either_order() {
        let slow = grid(kind("A", true, true), 3.0, 1.0);
        let fast = grid(kind("A", false, true), 2.0, 2.0);
        for order in [[&slow, &fast], [&fast, &slow]] {
            let delays = worst_table(&order, |figure| figure.delay, 1.0).unwrap();
            let slews = worst_table(&order, |figure| figure.transition, 1.0).unwrap();
            assert_eq!(delays.values, vec![vec![3.0; 2]; 2]);
            assert_eq!(slews.values, vec![vec![2.0; 2]; 2]);
        }
        assert!(worst_table(&[], |figure| figure.delay, 1.0).is_err());
    }

    fn inverter_subject() -> Subject {
        let plan = CellPlan::gate("x", &["A"], "Y", "!A").unwrap();
        let arcs = crate::logic::sensitised(&crate::logic::Function::parse("!A").unwrap(), &plan.inputs).unwrap();
        Subject {
            plan,
            corner: Corner { name: "tt".into(), process: "tt".into(), vdd: 0.4, temp: 25.0 },
            netlist: PathBuf::new(),
            ports: Vec::new(),
            internal: Vec::new(),
            arcs,
            folder: PathBuf::new(),
            header: String::new(),
        }
    }

    fn inverter(axes: &Axes, transition: f64) -> Result<model::Cell, String> {
        let subject = inverter_subject();
        let probe = Probe { leakage: vec![Leakage { when: "!A".into(), power: 1e-15 }], edges: Vec::new() };
        let mut grids = Vec::new();
        for input_rises in [true, false] {
            let mut kind = kind("A", true, input_rises);
            kind.side.clear();
            grids.push(Grid { kind, points: vec![vec![measured(0.1, transition); 2]; 2] });
        }
        cell(&subject, &probe, &grids, axes, 1.0, &BTreeMap::new())
    }

    #[test]
    fn an_output_slew_just_past_the_input_axis_fails() {
        let axes = Axes { slews: vec![0.01, 1.0], loads: vec![1e-15, 2e-15] };
        assert!(inverter(&axes, 1.0).is_ok());
        let error = inverter(&axes, 1.00001).unwrap_err();
        assert!(error.contains("past the input axis"), "{error}");
    }

    fn probed(input: &str, capacitance: f64, light: f64, heavy: f64) -> Probed {
        let mut low = measured(0.1, light);
        low.capacitance = capacitance;
        Probed { kind: kind(input, true, true), light: low, heavy: measured(0.2, heavy) }
    }

    #[test]
    fn axes_span_the_least_and_greatest_figures_in_either_order() {
        let tables = Tables { slews: 3, loads: 3, fanout: 8.0, wire_ff: 2.0, slew_margin: 1.5 };
        let first = Probe { leakage: Vec::new(), edges: vec![probed("A", 1.2e-15, 0.01, 1.0)] };
        let second = Probe { leakage: Vec::new(), edges: vec![probed("A", 1.5e-15, 0.02, 2.0)] };
        for order in [[&first, &second], [&second, &first]] {
            let axes = axes(&order, &tables).unwrap();
            assert_eq!(axes.loads[0], 1.2e-15);
            assert!((axes.loads[2] - 8.0 * 3.5e-15).abs() < 1e-20, "{:?}", axes.loads);
            // half the first probe's slew into 1.2 fF, and 1.5 times the second's into 28 fF,
            // on the lines through 1 fF and 40 fF
            assert_eq!(axes.slews[0], 0.00753);
            assert_eq!(axes.slews[2], 2.09);
        }
        let empty = Probe { leakage: Vec::new(), edges: Vec::new() };
        assert!(axes(&[&empty], &tables).is_err());
    }

    #[test]
    fn a_missing_or_wrong_leakage_print_fails() {
        let subject = inverter_subject();
        let (_, labels) = leakage_steps(&subject);
        let good = "leak0_supply = -2.5e-15\nleak0_out_y = 0.399\nleak0_a = 0\n\
                    leak1_supply = -2.4e-15\nleak1_out_y = 0.001\nleak1_a = -1e-20\n";
        let found = read_leakage(&subject, good, &labels).unwrap();
        assert!((found[0].power - 1e-15).abs() < 1e-21);
        assert!(read_leakage(&subject, &good.replace("leak1_supply", "leak1_other"), &labels).is_err());
        let error = read_leakage(&subject, &good.replace("leak0_out_y = 0.399", "leak0_out_y = 0.05"), &labels).unwrap_err();
        assert!(error.contains("operating point"), "{error}");
        assert!(read_leakage(&subject, &good.replace("-2.4e-15", "2.4e-15"), &labels).is_err());
    }

    fn latch_subject() -> Subject {
        let mut subject = inverter_subject();
        subject.plan = CellPlan {
            name: "l".into(),
            inputs: vec!["SET_B".into(), "RESET_B".into()],
            outputs: vec!["Q".into(), "Q_N".into()],
            logic: Logic::Latch { set: "SET_B".into(), reset: "RESET_B".into() },
        };
        subject.arcs = Vec::new();
        subject
    }

    #[test]
    fn a_latch_falls_on_each_input_from_the_other_state_and_is_measured_on_each_output() {
        let kinds = latch_subject().kinds();
        let found: Vec<(&str, &str, &str, bool)> = kinds
            .iter()
            .map(|kind| (kind.input.as_str(), kind.prepare.as_deref().unwrap(), kind.output.as_str(), kind.output_rises))
            .collect();
        assert_eq!(
            found,
            [("SET_B", "RESET_B", "Q", true), ("SET_B", "RESET_B", "Q_N", false), ("RESET_B", "SET_B", "Q", false), ("RESET_B", "SET_B", "Q_N", true)]
        );
        assert!(kinds.iter().all(|kind| !kind.input_rises));
        let edge = kinds[1].edge(&latch_subject().plan.outputs, 0.6, 5e-15, 1e-15, Timing { hold: 3.0, window: 9.0, tail: 2.0, max_step: 0.01 });
        assert_eq!(edge.loads, BTreeMap::from([("Q".to_string(), 1e-15), ("Q_N".to_string(), 5e-15)]));
        let waves = edge.waves(&latch_subject().plan.inputs, 0.4);
        assert_eq!(waves["RESET_B"][..2], [(0.0, 0.0), (1.0, 0.4)]);
        assert_eq!(waves["SET_B"][..3], [(0.0, 0.4), (4.0, 0.4), (5.0, 0.0)]);
    }

    fn latch_probe(settlings: [f64; 2]) -> Probe {
        let kinds = latch_subject().kinds();
        let edges = settlings
            .iter()
            .zip(&kinds)
            .map(|(settling, kind)| {
                let mut light = measured(0.1, 0.1);
                light.settling = *settling;
                Probed { kind: kind.clone(), light: light.clone(), heavy: light }
            })
            .collect();
        Probe { leakage: Vec::new(), edges }
    }

    #[test]
    fn a_latch_is_held_for_its_longest_settling_in_either_order() {
        for settlings in [[2.0, 5.0], [5.0, 2.0]] {
            let probe = latch_probe(settlings);
            for probed in &probe.edges {
                let timing = point_timing(&latch_subject(), &probe, probed, 0.06, 1e-15, STEP_DIVISIONS, 1.0).unwrap();
                assert_eq!(timing.hold, HOLD_FACTOR * 5.0);
            }
        }
    }

    fn latch_grids(energy: f64) -> Vec<Grid> {
        latch_subject()
            .kinds()
            .into_iter()
            .enumerate()
            .map(|(index, kind)| {
                let mut figures = measured(1.0 + index as f64, 0.5);
                figures.energy = energy;
                figures.capacitance = 1.3e-15 + index as f64 * 0.01e-15;
                figures.prepare_capacitance = Some(1.1e-15 + index as f64 * 0.01e-15);
                figures.power_before = 2e-15 + index as f64 * 0.1e-15;
                Grid { kind, points: vec![vec![figures; 2]; 2] }
            })
            .collect()
    }

    #[test]
    fn a_latch_has_preset_and_clear_arcs_and_its_held_states() {
        let axes = Axes { slews: vec![0.01, 1.0], loads: vec![1e-15, 2e-15] };
        let probe = Probe { leakage: vec![Leakage { when: "!SET_B&RESET_B".into(), power: 2.2e-15 }], edges: Vec::new() };
        let pulses = BTreeMap::from([("SET_B".to_string(), 1.23456789), ("RESET_B".to_string(), 2.0)]);
        let cell = cell(&latch_subject(), &probe, &latch_grids(1e-16), &axes, 20.0, &pulses).unwrap();

        let q = &cell.outputs[0];
        assert_eq!((q.name.as_str(), q.function.as_str()), ("Q", STATE));
        let set = &q.asynchronous[0];
        assert_eq!((set.kind, set.sense, set.output_rises), (model::Asynchronous::Preset, Sense::Negative, true));
        assert!(set.energy.is_some() && q.asynchronous[1].energy.is_none());
        assert_eq!(q.asynchronous[1].delay.values[0][0], 3.0e9);
        assert_eq!((q.asynchronous[1].kind, q.asynchronous[1].sense), (model::Asynchronous::Clear, Sense::Positive));
        let q_n = &cell.outputs[1];
        assert_eq!((q_n.asynchronous[0].kind, q_n.asynchronous[0].sense), (model::Asynchronous::Clear, Sense::Positive));
        assert_eq!((q_n.asynchronous[1].kind, q_n.asynchronous[1].sense), (model::Asynchronous::Preset, Sense::Negative));

        // SET_B falls in the first two edges and rises in the last two
        assert_eq!(cell.inputs[0].fall_capacitance, 1.31);
        assert_eq!(cell.inputs[0].rise_capacitance, 1.13);
        assert_eq!(cell.inputs[0].min_pulse_width_low, Some(1.23457e9));
        let whens: Vec<&str> = cell.leakage_states.iter().map(|state| state.when.as_str()).collect();
        assert_eq!(whens, ["!SET_B&RESET_B", "SET_B&RESET_B&!Q", "SET_B&RESET_B&Q"]);
        assert_eq!(cell.leakage_states[2].power, 2.2e-3);
        assert!(cell.latch.is_some());

        let missing = BTreeMap::from([("SET_B".to_string(), 1.0)]);
        assert!(super::cell(&latch_subject(), &probe, &latch_grids(1e-16), &axes, 20.0, &missing).is_err());
    }

    #[test]
    fn a_listed_miss_must_miss_and_a_miss_must_be_listed() {
        assert_eq!(judge_listed(0.005, 0.01, false, "k"), Ok(true));
        assert_eq!(judge_listed(0.02, 0.01, true, "k"), Ok(false));
        assert!(judge_listed(0.02, 0.01, false, "k").is_err());
        assert!(judge_listed(0.005, 0.01, true, "k").is_err());
    }

}

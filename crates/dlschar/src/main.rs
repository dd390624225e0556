use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Parser, Subcommand};
use dlschar::characterise::{self, Axes, Probe, Subject, STEP_DIVISIONS};
use dlschar::config::{self, CellPlan, Plan, Signoff};
use dlschar::{deck, liberty, model, pulse, report, verilog};

/// Characterises DLS cells on their extracted netlists and writes Liberty and Verilog timing
#[derive(Parser)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(clap::Args, Clone)]
struct Inputs {
    /// The sign-off configuration, whose corners and [spice] options are used
    #[arg(long, default_value = "signoff/dls.toml")]
    config: PathBuf,
    /// Cells, their logic and the table plan
    #[arg(long, default_value = "char/dlschar.toml")]
    plan: PathBuf,
    /// Netlists from `signoff extract`
    #[arg(long, default_value = "build/extracted")]
    extracted: PathBuf,
    /// Folder of our cells' LEF
    #[arg(long, default_value = "lef")]
    lef: PathBuf,
    /// Run folders, one for each cell and corner
    #[arg(long, default_value = "build/dlschar")]
    work: PathBuf,
    /// ngspice processes at once [default: the machine's cores]
    #[arg(long)]
    jobs: Option<usize>,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise every cell at every corner and write one Liberty file per corner
    Run {
        #[command(flatten)]
        inputs: Inputs,
        /// Folder of the Liberty files
        #[arg(long, default_value = "build/lib")]
        out: PathBuf,
    },
    /// Run one cell's table corners again with a ten times finer time step and a longer hold, and compare
    StepCheck {
        #[command(flatten)]
        inputs: Inputs,
        #[arg(long, default_value = "dls_inv_1")]
        cell: String,
        #[arg(long, default_value = "ss_025C_0v36")]
        corner: String,
    },
    /// Write each plan cell's Verilog model, with specify delays from the middle of its Liberty tables
    Verilog {
        /// Liberty whose tables give the delays
        #[arg(long, default_value = "lib/dls_tt_025C_0v40.lib")]
        lib: PathBuf,
        /// Cells, their ports and logic
        #[arg(long, default_value = "char/dlschar.toml")]
        plan: PathBuf,
        /// Folder of the Verilog files
        #[arg(long, default_value = "cells")]
        out: PathBuf,
    },
    /// Summarise each corner's Liberty, with the kit's reference cell beside ours
    Report {
        /// Our Liberty, once for each corner
        #[arg(long, required = true)]
        lib: Vec<PathBuf>,
        /// Reference Liberty, at most once for each corner
        #[arg(long)]
        reference: Vec<PathBuf>,
        #[arg(long, default_value = "reports/liberty.md")]
        out: PathBuf,
    },
}

struct Setup {
    signoff: Signoff,
    plan: Plan,
    pdk_root: PathBuf,
    jobs: usize,
}

fn setup(inputs: &Inputs) -> Result<Setup, String> {
    let signoff = config::read_signoff(Path::new("."), &inputs.config).map_err(|error| error.to_string())?;
    let plan = config::read_plan(&inputs.plan).map_err(|error| error.to_string())?;
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set")?;
    let jobs = inputs
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
    Ok(Setup { signoff, plan, pdk_root: PathBuf::from(pdk_root), jobs })
}

fn subjects(setup: &Setup, inputs: &Inputs, cells: &[CellPlan]) -> Result<Vec<Subject>, String> {
    let mut subjects = Vec::new();
    for corner in &setup.signoff.corners {
        let header = deck::header(corner, &setup.signoff.options, &setup.pdk_root)?;
        for cell in cells {
            let netlist = inputs.extracted.join(format!("{}.spice", cell.name));
            let folder = inputs.work.join(&corner.name).join(&cell.name);
            subjects.push(Subject::new(cell, corner, &netlist, &folder, &header)?);
        }
    }
    Ok(subjects)
}

fn probe_all(subjects: &[Subject], jobs: usize) -> Result<Vec<Probe>, String> {
    let tasks: Vec<_> = subjects.iter().map(|subject| move || characterise::probe(subject)).collect();
    dlschar::run::parallel(tasks, jobs).into_iter().collect()
}

/// Each corner's axes, from our own cells' first pass.
fn corner_axes(setup: &Setup, subjects: &[Subject], probes: &[Probe]) -> Result<Vec<Axes>, String> {
    let ours: Vec<&str> = setup.plan.cells.iter().map(|cell| cell.name.as_str()).collect();
    let mut found = Vec::new();
    for corner in &setup.signoff.corners {
        let chosen: Vec<&Probe> = subjects
            .iter()
            .zip(probes)
            .filter(|(subject, _)| subject.corner == *corner && ours.contains(&subject.plan.name.as_str()))
            .map(|(_, probe)| probe)
            .collect();
        found.push(characterise::axes(&chosen, &setup.plan.tables)?);
    }
    Ok(found)
}

fn area(inputs: &Inputs, setup: &Setup, cell: &str) -> Result<f64, String> {
    let path = if setup.plan.cells.iter().any(|plan| plan.name == cell) {
        inputs.lef.join(format!("{cell}.lef"))
    } else {
        setup.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    };
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    characterise::lef_area(&text, cell)
}

fn library(name: &str, corner: &model::Corner, axes: &Axes, cells: Vec<model::Cell>) -> model::Library {
    model::Library {
        name: name.to_string(),
        generated_by: format!(
            "Generated by dlschar from the extracted netlists on the continuous model set, at {}; do not edit",
            corner.name
        ),
        corner: corner.clone(),
        slew_axis: axes.slews.iter().map(|slew| characterise::significant(slew * 1e9)).collect(),
        load_axis: axes.loads.iter().map(|load| characterise::significant(load * 1e15)).collect(),
        cells,
    }
}

fn run(inputs: &Inputs, out: &Path) -> Result<(), String> {
    let clock = Instant::now();
    let setup = setup(inputs)?;
    let everyone: Vec<CellPlan> = setup.plan.cells.iter().chain(&setup.plan.references).cloned().collect();
    let subjects = subjects(&setup, inputs, &everyone)?;
    let probes = probe_all(&subjects, setup.jobs)?;
    let axes = corner_axes(&setup, &subjects, &probes)?;
    let corner_index =
        |subject: &Subject| setup.signoff.corners.iter().position(|corner| *corner == subject.corner).unwrap();

    let tasks: Vec<_> = subjects
        .iter()
        .zip(&probes)
        .map(|(subject, probe)| {
            let axes = &axes[corner_index(subject)];
            move || characterise::grids(subject, probe, axes, STEP_DIVISIONS, 1.0, &subject.folder.join("tables"))
        })
        .collect();
    let grids: Vec<_> = dlschar::run::parallel(tasks, setup.jobs).into_iter().collect::<Result<_, _>>()?;
    let pulses = pulse_widths(&setup, &subjects, &grids, &axes, corner_index)?;

    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
    for (index, corner) in setup.signoff.corners.iter().enumerate() {
        let mut ours = Vec::new();
        let mut references = Vec::new();
        for ((subject, probe), grid) in subjects.iter().zip(&probes).zip(&grids) {
            if subject.corner != *corner {
                continue;
            }
            let area = area(inputs, &setup, &subject.plan.name)?;
            let cell = characterise::cell(subject, probe, grid, &axes[index], area, &pulses[&subject.folder])?;
            if setup.plan.cells.iter().any(|plan| plan.name == subject.plan.name) {
                ours.push(cell);
            } else {
                references.push(cell);
            }
        }
        let written = [
            (format!("dls_{}", corner.name), ours, out.to_path_buf()),
            (format!("reference_{}", corner.name), references, out.join("reference")),
        ];
        for (name, cells, folder) in written {
            if cells.is_empty() {
                continue;
            }
            let text = liberty::write(&library(&name, corner, &axes[index], cells)).map_err(|error| error.to_string())?;
            std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
            let path = folder.join(format!("{name}.lib"));
            std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        }
    }
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    println!(
        "dlschar: {} cells at {} corners on {} workers of {cores} cores in {:.0} s",
        everyone.len(),
        setup.signoff.corners.len(),
        setup.jobs,
        clock.elapsed().as_secs_f64()
    );
    Ok(())
}

/// Each latch's least low pulses, searched at every point at once, keyed by its run folder.
fn pulse_widths(
    setup: &Setup,
    subjects: &[Subject],
    grids: &[Vec<characterise::Grid>],
    axes: &[Axes],
    corner_index: impl Fn(&Subject) -> usize,
) -> Result<BTreeMap<PathBuf, BTreeMap<String, f64>>, String> {
    let mut points = Vec::new();
    for (subject, grid) in subjects.iter().zip(grids) {
        if subject.plan.is_latch() {
            let axes = &axes[corner_index(subject)];
            for (number, point) in pulse::points(subject, grid, &axes.slews, &axes.loads)?.into_iter().enumerate() {
                points.push((subject, point, subject.folder.join("pulse").join(format!("point{number}"))));
            }
        }
    }
    let tasks: Vec<_> = points
        .iter()
        .map(|(subject, point, folder)| move || pulse::threshold(subject, point, folder).map(|found| (point.clone(), found)))
        .collect();
    let found: Vec<(pulse::Point, f64)> = dlschar::run::parallel(tasks, setup.jobs).into_iter().collect::<Result<_, _>>()?;

    let mut widths = BTreeMap::new();
    for subject in subjects {
        let own: Vec<(pulse::Point, f64)> = points
            .iter()
            .zip(&found)
            .filter(|((owner, _, _), _)| owner.folder == subject.folder)
            .map(|(_, entry)| entry.clone())
            .collect();
        if own.is_empty() {
            widths.insert(subject.folder.clone(), BTreeMap::new());
            continue;
        }
        let folder = subject.folder.join("pulse");
        pulse::write_points(&subject.folder.join("pulse_width.csv"), &own)?;
        widths.insert(subject.folder.clone(), pulse::widths(subject, &own, &folder)?);
    }
    Ok(widths)
}

fn write_verilog(lib: &Path, plan: &Path, out: &Path) -> Result<(), String> {
    let plan = config::read_plan(plan).map_err(|error| error.to_string())?;
    let text = std::fs::read_to_string(lib).map_err(|error| format!("{}: {error}", lib.display()))?;
    let modules = verilog::generate(&text, &lib.display().to_string(), &plan.cells)?;
    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
    for (cell, module) in modules {
        let path = out.join(format!("{cell}.v"));
        std::fs::write(&path, module).map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(())
}

fn write_report(libs: &[PathBuf], references: &[PathBuf], out: &Path) -> Result<(), String> {
    let text = report::render_files(libs, references)?;
    if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::write(out, text).map_err(|error| format!("{}: {error}", out.display()))
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let result = match &arguments.command {
        Command::Run { inputs, out } => run(inputs, out),
        Command::StepCheck { inputs, cell, corner } => step_check(inputs, cell, corner),
        Command::Verilog { lib, plan, out } => write_verilog(lib, plan, out),
        Command::Report { lib, reference, out } => write_report(lib, reference, out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("dlschar: {error}");
            ExitCode::FAILURE
        }
    }
}

/// Figures that must agree between the two time steps.
const STEP_FIGURES: [(&str, fn(&dlschar::measure::Measured) -> f64); 4] = [
    ("delay", |measured| measured.delay),
    ("slew", |measured| measured.transition),
    ("energy", |measured| measured.energy),
    ("capacitance", |measured| measured.capacitance),
];

/// Largest share by which a finer step or a longer hold may move a figure.
const STEP_TOLERANCE: f64 = 0.01;

const LONGER_HOLD: f64 = 3.0;

/// A miss of the step check that the pending list may hold while it stands.
const PENDING: &str = "signoff/pending";
const ENERGY_MISS: &str = "library:energy_step_check";

fn step_check(inputs: &Inputs, cell: &str, corner: &str) -> Result<(), String> {
    let setup = setup(inputs)?;
    let chosen = setup
        .signoff
        .corners
        .iter()
        .position(|found| found.name == corner)
        .ok_or_else(|| format!("no corner {corner}"))?;
    let mut narrowed = Setup { signoff: setup.signoff.clone(), plan: setup.plan.clone(), pdk_root: setup.pdk_root.clone(), jobs: setup.jobs };
    narrowed.signoff.corners = vec![setup.signoff.corners[chosen].clone()];
    let work = inputs.work.join("step_check");
    let inputs = Inputs { work: work.clone(), jobs: Some(setup.jobs), ..inputs.clone() };
    let subjects = subjects(&narrowed, &inputs, &narrowed.plan.cells)?;
    let probes = probe_all(&subjects, setup.jobs)?;
    let axes = corner_axes(&narrowed, &subjects, &probes)?.remove(0);
    let index = subjects
        .iter()
        .position(|subject| subject.plan.name == cell)
        .ok_or_else(|| format!("{cell} is not characterised"))?;
    let ends = |axis: &Vec<f64>| vec![axis[0], axis[axis.len() - 1]];
    let corners = Axes { slews: ends(&axes.slews), loads: ends(&axes.loads) };
    let (subject, probe) = (&subjects[index], &probes[index]);
    let runs = [(STEP_DIVISIONS, 1.0, "plain"), (10.0 * STEP_DIVISIONS, 1.0, "fine"), (STEP_DIVISIONS, LONGER_HOLD, "held")];
    let tasks: Vec<_> = runs
        .into_iter()
        .map(|(divisions, hold_scale, name)| {
            let (corners, folder) = (&corners, subject.folder.join(name));
            move || characterise::grids(subject, probe, corners, divisions, hold_scale, &folder)
        })
        .collect();
    let mut results = dlschar::run::parallel(tasks, setup.jobs).into_iter();
    let plain = results.next().unwrap()?;
    let mut timing: (f64, String) = (0.0, String::new());
    let mut energy: (f64, String) = (0.0, String::new());
    for (change, other) in [("a ten times finer step", results.next().unwrap()?), ("a three times longer hold", results.next().unwrap()?)] {
        for (plain, other) in plain.iter().zip(&other) {
            for (row, (plain_row, other_row)) in plain.points.iter().zip(&other.points).enumerate() {
                for (column, (first, second)) in plain_row.iter().zip(other_row).enumerate() {
                    for (name, figure) in STEP_FIGURES {
                        let (first, second) = (figure(first), figure(second));
                        let share = (first - second).abs() / second.abs();
                        let edge = if plain.kind.input_rises { "rising" } else { "falling" };
                        let place = format!(
                            "{name} of {} {edge} at slew {:e} s, load {:e} F",
                            plain.kind.input, corners.slews[row], corners.loads[column]
                        );
                        println!("{change}: {place}: {first:e} and {second:e} ({:+.3}%)", 100.0 * (second - first) / first);
                        let worst = if name == "energy" { &mut energy } else { &mut timing };
                        if !(share <= worst.0) {
                            *worst = (share, format!("{place}, under {change}"));
                        }
                    }
                }
            }
        }
    }
    let listed = std::fs::read_to_string(PENDING)
        .map_err(|error| format!("{PENDING}: {error}"))?
        .lines()
        .any(|line| line.split_whitespace().next() == Some(ENERGY_MISS));
    if !(timing.0 <= STEP_TOLERANCE) {
        return Err(format!("the {} moves by {:.2}%", timing.1, 100.0 * timing.0));
    }
    println!("step check: every delay, slew and capacitance of {cell} at {corner} within {:.2}% ({})", 100.0 * timing.0, timing.1);
    let judged = characterise::judge_listed(energy.0, STEP_TOLERANCE, listed, ENERGY_MISS)
        .map_err(|error| format!("the {} {error}", energy.1))?;
    if judged {
        println!("step check: every energy within {:.2}% ({})", 100.0 * energy.0, energy.1);
    } else {
        println!("step check: listed miss {ENERGY_MISS}: the {} moves by {:.2}%", energy.1, 100.0 * energy.0);
    }
    Ok(())
}

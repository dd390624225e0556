use std::fmt::Write;
use std::path::PathBuf;

use crate::liberty;
use crate::model::{Cell, Library, Table};

/// Smallest and largest of a set of values.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub low: f64,
    pub high: f64,
}

impl Range {
    fn of(values: impl IntoIterator<Item = f64>) -> Option<Range> {
        values.into_iter().fold(None, |range, value| match range {
            None => Some(Range { low: value, high: value }),
            Some(Range { low, high }) => Some(Range { low: low.min(value), high: high.max(value) }),
        })
    }

    fn scaled(self, factor: f64) -> Range {
        Range { low: self.low * factor, high: self.high * factor }
    }
}

/// One cell's line of a corner's table, in the report's units: um2, fF, ms, fJ and fW.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub kit: bool,
    pub area: f64,
    pub capacitance: Range,
    pub delay: Range,
    pub slew: Range,
    pub energy: Range,
    pub leakage: Range,
    pub slew_axis: Range,
    pub load_axis: Range,
}

const MS_PER_NS: f64 = 1e-6;
const FW_PER_PW: f64 = 1e3;

pub fn row(cell: &Cell, library: &Library, kit: bool) -> Result<Row, String> {
    let (mut delays, mut slews, mut energies): (Vec<&Table>, Vec<&Table>, Vec<&Table>) = Default::default();
    for pin in &cell.outputs {
        for arc in &pin.arcs {
            delays.extend([&arc.cell_rise, &arc.cell_fall]);
            slews.extend([&arc.rise_transition, &arc.fall_transition]);
            energies.extend([&arc.rise_energy, &arc.fall_energy]);
        }
        for arc in &pin.asynchronous {
            delays.push(&arc.delay);
            slews.push(&arc.transition);
            energies.extend(&arc.energy);
        }
    }
    let spread = |tables: &[&Table]| {
        Range::of(tables.iter().flat_map(|table| table.values.iter().flatten().copied()))
            .ok_or_else(|| format!("{} has no timing arc", cell.name))
    };
    let leakage = if cell.leakage_states.is_empty() {
        Range { low: cell.leakage, high: cell.leakage }
    } else {
        Range::of(cell.leakage_states.iter().map(|state| state.power)).unwrap()
    };
    Ok(Row {
        name: cell.name.clone(),
        kit,
        area: cell.area,
        capacitance: Range::of(cell.inputs.iter().map(|pin| pin.capacitance))
            .ok_or_else(|| format!("{} has no input", cell.name))?,
        delay: spread(&delays)?.scaled(MS_PER_NS),
        slew: spread(&slews)?.scaled(MS_PER_NS),
        energy: spread(&energies)?,
        leakage: leakage.scaled(FW_PER_PW),
        slew_axis: Range::of(library.slew_axis.iter().copied()).unwrap().scaled(MS_PER_NS),
        load_axis: Range::of(library.load_axis.iter().copied()).unwrap(),
    })
}

/// A value to three significant digits, without an exponent.
pub fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let digits = |value: f64| value.abs().log10().floor() as i32;
    let scale = 10f64.powi(digits(value) - 2);
    let rounded = (value / scale).round() * scale;
    let decimals = (2 - digits(rounded)).max(0) as usize;
    format!("{rounded:.decimals$}")
}

fn span(range: Range) -> String {
    let (low, high) = (significant(range.low), significant(range.high));
    if low == high {
        low
    } else {
        format!("{low} to {high}")
    }
}

const INTRODUCTION: &str = "\
lib/dls_CORNER.lib holds delay, slew and energy tables for every arc of our cells over input slew and \
output load, measured by dlschar with ngspice on the extracted netlists and the kit's continuous model set \
(libs.tech/combined). Delays run from 50% of the input to 50% of the output and slews from 20% to 80%, \
with a straight input ramp. The energies are the internal energy of each output edge, less the same run's \
leakage and, on a rising output, the C·VDD² that the supply delivers while charging the load. Leakage is \
given for every input state, with VPWR and VPB on one source.

dls_srlatch_1 has preset and clear arcs from SET_B and RESET_B to both outputs, each measured with the \
other output at the least load of the axis. The energy of a whole set or reset event is written on the \
output that the input drives directly (Q from SET_B, Q_N from RESET_B). Its held states leak as measured \
after each edge's hold. Its least low pulse on each input is the shortest pulse, between 50% points, \
that flips the latch at the slowest of the table's four corners with both outputs loaded, times 1.2.

The last row of each table is the kit's sky130_fd_sc_hd__inv_1, which dlschar characterises on its own \
extracted netlist at the same corner and axes. It is kept out of our Liberty and stands there only for \
comparison. Delays and energies can be negative, because an output can cross 50% before a slow input \
does, and an edge's energy can lie below the spread of leakage over its window.
";

const HEADING: &str = "\
| Cell | Area (um2) | Input capacitance (fF) | Delay (ms) | Slew (ms) | Internal energy (fJ) | Leakage (fW) | Input slew axis (ms) | Load axis (fF) |
|---|---|---|---|---|---|---|---|---|
";

/// The report from each corner's Liberty text and, where there is one, the reference Liberty of the same corner.
pub fn render(ours: &[(String, String)], references: &[(String, String)]) -> Result<String, String> {
    let parse = |(source, text): &(String, String)| liberty::read(text).map_err(|error| format!("{source}: {error}"));
    let ours = ours.iter().map(parse).collect::<Result<Vec<_>, _>>()?;
    let references = references.iter().map(parse).collect::<Result<Vec<_>, _>>()?;
    if ours.is_empty() {
        return Err("no Liberty to report".into());
    }
    for reference in &references {
        if !ours.iter().any(|library| library.corner.name == reference.corner.name) {
            return Err(format!("reference {} has no Liberty of corner {}", reference.name, reference.corner.name));
        }
    }

    let mut text = String::new();
    text.push_str("<!-- Generated by dlschar report (make lib); edit crates/dlschar/src/report.rs, not this file. -->\n");
    text.push_str("# Liberty of the DLS cells\n\n");
    text.push_str(INTRODUCTION);
    for library in &ours {
        let corner = &library.corner;
        writeln!(text, "\n## {}\n", corner.name).unwrap();
        text.push_str(HEADING);
        let mut rows = Vec::new();
        for cell in &library.cells {
            rows.push(row(cell, library, false)?);
        }
        for reference in references.iter().filter(|reference| reference.corner.name == corner.name) {
            for cell in &reference.cells {
                rows.push(row(cell, reference, true)?);
            }
        }
        for row in &rows {
            let name = if row.kit { format!("{} (kit)", row.name) } else { row.name.clone() };
            writeln!(
                text,
                "| {name} | {} | {} | {} | {} | {} | {} | {} | {} |",
                significant(row.area),
                span(row.capacitance),
                span(row.delay),
                span(row.slew),
                span(row.energy),
                span(row.leakage),
                span(row.slew_axis),
                span(row.load_axis),
            )
            .unwrap();
        }
        for cell in &library.cells {
            let widths: Vec<String> = cell
                .inputs
                .iter()
                .filter_map(|pin| pin.min_pulse_width_low.map(|width| format!("{} ms on {}", significant(width * MS_PER_NS), pin.name)))
                .collect();
            if !widths.is_empty() {
                writeln!(text, "\n{} takes low pulses of at least {}.", cell.name, widths.join(" and ")).unwrap();
            }
        }
        writeln!(
            text,
            "\nFrom the `make lib` run of dlschar at {} ({} V, {} °C) on the continuous model set.",
            corner.name, corner.vdd, corner.temp
        )
        .unwrap();
    }
    Ok(text)
}

/// The report from Liberty files on disk.
pub fn render_files(ours: &[PathBuf], references: &[PathBuf]) -> Result<String, String> {
    let load = |paths: &[PathBuf]| {
        paths
            .iter()
            .map(|path| {
                std::fs::read_to_string(path)
                    .map(|text| (path.display().to_string(), text))
                    .map_err(|error| format!("{}: {error}", path.display()))
            })
            .collect::<Result<Vec<_>, _>>()
    };
    render(&load(ours)?, &load(references)?)
}

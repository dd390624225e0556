//! What dlschar measures, in the Liberty file's units: ns, fF, V, pW and fJ.

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Values indexed [slew][load], on the library's two axes.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    /// the side inputs' state that the tables were taken in, as a Liberty expression
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// internal energy of the output's rising and falling edge
    pub rise_energy: Table,
    pub fall_energy: Table,
}

/// Whether an asynchronous arc sets or clears the state.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Asynchronous {
    Preset,
    Clear,
}

/// A latch's arc from an active-low set or reset to one output, which moves one way only.
#[derive(Clone, Debug, PartialEq)]
pub struct AsynchronousArc {
    pub related_pin: String,
    pub kind: Asynchronous,
    pub sense: Sense,
    pub output_rises: bool,
    pub delay: Table,
    pub transition: Table,
    /// internal energy of the whole event, written on one output's arc only
    pub energy: Option<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub capacitance: f64,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// least width of a low pulse that the cell takes, in ns
    pub min_pulse_width_low: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub max_transition: f64,
    pub arcs: Vec<Arc>,
    pub asynchronous: Vec<AsynchronousArc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LeakageState {
    /// Liberty expression of the input state, such as "!A&B"
    pub when: String,
    pub power: f64,
}

/// A set-reset latch of two cross-coupled NAND gates: `state` and `inverse` are the nodes that
/// the outputs follow, `set` low raises the first and `reset` low the second, both high hold
/// them and both low raise both.
#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub set: String,
    pub reset: String,
    pub state: String,
    pub inverse: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    /// the mean over every input state
    pub leakage: f64,
    pub leakage_states: Vec<LeakageState>,
    pub latch: Option<Latch>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    /// the comment on the file's first line
    pub generated_by: String,
    pub corner: Corner,
    /// input slew from 20% to 80%, in ns
    pub slew_axis: Vec<f64>,
    /// output load, in fF
    pub load_axis: Vec<f64>,
    pub cells: Vec<Cell>,
}

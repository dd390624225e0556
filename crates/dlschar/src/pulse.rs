use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::characterise::{max_step, Grid, Subject, HOLD_FACTOR, STEP_DIVISIONS, WINDOW_FACTOR};
use crate::config::Logic;
use crate::deck::{output_node, Step, Waveform};
use crate::run;
use crate::wave::Wave;

/// The Liberty's pulse width over the least pulse that flips the latch, and the share of it
/// that must leave the latch as it was.
pub const MARGIN: f64 = 1.2;
pub const SHORT: f64 = 0.7;

// the first sweep spans these shares of the point's own delay, and each refinement tries
// this many widths inside the last bracket
pub const SHORTEST: f64 = 0.01;
pub const LONGEST: f64 = 4.0;
pub const FIRST_WIDTHS: usize = 12;
pub const REFINED_WIDTHS: usize = 8;
pub const REFINEMENTS: usize = 2;

/// An output within this share of the supply of its rail has settled there.
pub const FLIP_BAND: f64 = 0.1;

/// The run's extra time after the pulse, over the point's settling, for a latch that
/// resolves slowly near its threshold.
pub const RESOLVE_FACTOR: f64 = 2.0 * WINDOW_FACTOR;

/// One point of the search: a low pulse on `input` with both outputs at `load`.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub input: String,
    pub prepare: String,
    pub slew: f64,
    pub load: f64,
    /// the point's delay and slew, which scale its widths
    pub scale: f64,
    pub hold: f64,
    pub window: f64,
    pub max_step: f64,
    /// each output's level once the pulse has flipped the latch
    pub flipped: Vec<bool>,
}

impl Point {
    pub fn ramp(&self) -> f64 {
        self.slew / 0.6
    }

    pub fn start(&self) -> f64 {
        self.ramp() + self.hold
    }

    pub fn stop(&self, width: f64) -> f64 {
        self.start() + width + self.ramp() + self.window
    }

    /// The inputs for a pulse `width` wide between its 50% points. A pulse shorter than its
    /// ramp turns back before it reaches 0 V.
    pub fn waves(&self, width: f64, vdd: f64) -> BTreeMap<String, Waveform> {
        let (start, ramp, stop) = (self.start(), self.ramp(), self.stop(width));
        let mut pulse = vec![(0.0, vdd), (start, vdd)];
        if width > ramp {
            pulse.extend([(start + ramp, 0.0), (start + width, 0.0)]);
        } else {
            pulse.push((start + (width + ramp) / 2.0, vdd * (ramp - width) / (2.0 * ramp)));
        }
        pulse.extend([(start + width + ramp, vdd), (stop, vdd)]);
        BTreeMap::from([
            (self.input.clone(), pulse),
            (self.prepare.clone(), vec![(0.0, 0.0), (ramp, vdd), (stop, vdd)]),
        ])
    }
}

/// Whether the outputs ended where a flipped latch holds them.
pub fn flipped(levels: &[f64], expected: &[bool], vdd: f64) -> Result<bool, String> {
    if levels.len() != expected.len() {
        return Err(format!("{} output levels for {} outputs", levels.len(), expected.len()));
    }
    let mut all = true;
    for (level, high) in levels.iter().zip(expected) {
        if !level.is_finite() {
            return Err(format!("an output level of {level}"));
        }
        let target = if *high { vdd } else { 0.0 };
        all &= (level - target).abs() < FLIP_BAND * vdd;
    }
    Ok(all)
}

/// The narrowest span past which every tried width flips the latch, as (last width that
/// did not, first width after it). A latch that flips at the shortest width or not at the
/// longest leaves no span.
pub fn bracket(widths: &[f64], outcomes: &[bool]) -> Result<(f64, f64), String> {
    if widths.len() != outcomes.len() || widths.len() < 2 {
        return Err(format!("{} widths for {} outcomes", widths.len(), outcomes.len()));
    }
    if widths.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err("the widths do not rise".into());
    }
    if outcomes[0] {
        return Err(format!("a pulse of {:e} s already flips the latch", widths[0]));
    }
    let last = widths.len() - 1;
    if !outcomes[last] {
        return Err(format!("a pulse of {:e} s does not flip the latch", widths[last]));
    }
    let unflipped = outcomes.iter().rposition(|outcome| !outcome).unwrap();
    Ok((widths[unflipped], widths[unflipped + 1]))
}

/// Widths spaced evenly on a log scale, the ends included.
pub fn first_widths(scale: f64) -> Vec<f64> {
    spaced(SHORTEST * scale, LONGEST * scale, FIRST_WIDTHS)
}

/// Widths spaced evenly on a log scale strictly inside a bracket, with its ends.
pub fn refined_widths(bracket: (f64, f64)) -> Vec<f64> {
    spaced(bracket.0, bracket.1, REFINED_WIDTHS + 2)
}

fn spaced(low: f64, high: f64, count: usize) -> Vec<f64> {
    let ratio = (high / low).ln() / (count - 1) as f64;
    let mut widths: Vec<f64> = (0..count).map(|index| low * (ratio * index as f64).exp()).collect();
    widths[count - 1] = high;
    widths
}

/// The point of the greatest threshold, in either order.
pub fn worst<'a>(found: &'a [(Point, f64)]) -> Result<&'a (Point, f64), String> {
    let mut best: Option<&(Point, f64)> = None;
    for entry in found {
        if !(entry.1.is_finite() && entry.1 > 0.0) {
            return Err(format!("a threshold of {:e} s", entry.1));
        }
        if best.is_none_or(|best| entry.1 > best.1) {
            best = Some(entry);
        }
    }
    best.ok_or_else(|| "no point was searched".to_string())
}

/// One deck: every width at one point, each run to its own file.
fn outcomes(subject: &Subject, point: &Point, widths: &[f64], folder: &Path) -> Result<Vec<bool>, String> {
    let vdd = subject.corner.vdd;
    let loads: BTreeMap<String, f64> = subject.plan.outputs.iter().map(|output| (output.clone(), point.load)).collect();
    let steps: Vec<Step> = widths
        .iter()
        .enumerate()
        .map(|(number, width)| Step::Transient {
            file: PathBuf::from(format!("pulse{number}.txt")),
            waves: point.waves(*width, vdd),
            loads: loads.clone(),
            stop: point.stop(*width),
            max_step: point.max_step,
        })
        .collect();
    run::ngspice(folder, &subject.deck(&steps)?)?;
    let vectors = subject.vectors();
    let vectors: Vec<&str> = vectors.iter().map(String::as_str).collect();
    widths
        .iter()
        .enumerate()
        .map(|(number, width)| {
            let path = folder.join(format!("pulse{number}.txt"));
            judge(&path, &vectors, &subject.plan.outputs, point, *width, vdd)
        })
        .collect()
}

/// Whether one run flipped the latch, after it held the other state when the pulse began.
pub fn judge(path: &Path, vectors: &[&str], outputs: &[String], point: &Point, width: f64, vdd: f64) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let stop = point.stop(width);
    let wave = Wave::parse(&text, vectors, stop).map_err(|error| format!("{}: {error}", path.display()))?;
    let levels = |time: f64| {
        outputs
            .iter()
            .map(|output| wave.at(&format!("v({})", output_node(output)), time))
            .collect::<Result<Vec<_>, _>>()
            .map_err(|error| format!("{}: {error}", path.display()))
    };
    let before = levels(point.start())?;
    let other: Vec<bool> = point.flipped.iter().map(|high| !high).collect();
    if !flipped(&before, &other, vdd)? {
        return Err(format!("{}: the outputs were at {before:?} V when the pulse began, so the hold was too short", path.display()));
    }
    flipped(&levels(stop)?, &point.flipped, vdd)
}

/// The least width that flips the latch at one point, from a wide sweep refined in turn.
pub fn threshold(subject: &Subject, point: &Point, folder: &Path) -> Result<f64, String> {
    let widths = first_widths(point.scale);
    let mut span = bracket(&widths, &outcomes(subject, point, &widths, &folder.join("sweep0"))?)
        .map_err(|error| format!("{} at {}: {error}", point.input, folder.display()))?;
    for round in 1..=REFINEMENTS {
        let widths = refined_widths(span);
        let inner = &widths[1..widths.len() - 1];
        let found = outcomes(subject, point, inner, &folder.join(format!("sweep{round}")))?;
        let outcomes: Vec<bool> = std::iter::once(false).chain(found).chain(std::iter::once(true)).collect();
        span = bracket(&widths, &outcomes).map_err(|error| format!("{} at {}: {error}", point.input, folder.display()))?;
    }
    Ok(span.1)
}

/// The four table corners of each input: the fastest and slowest slew into the least and
/// greatest load on both outputs.
pub fn points(subject: &Subject, grids: &[Grid], slews: &[f64], loads: &[f64]) -> Result<Vec<Point>, String> {
    let Logic::Latch { set, reset } = &subject.plan.logic else {
        return Err(format!("{} is no latch", subject.plan.name));
    };
    let greatest = |values: &mut dyn Iterator<Item = f64>| values.fold(0.0, f64::max);
    let mut found = Vec::new();
    for (input, prepare) in [(set, reset), (reset, set)] {
        let own: Vec<&Grid> = grids.iter().filter(|grid| grid.kind.input == *input).collect();
        if own.is_empty() {
            return Err(format!("{}: no edge from {input} was measured", subject.plan.name));
        }
        for row in [0, slews.len() - 1] {
            for column in [0, loads.len() - 1] {
                let at = |grid: &&Grid| grid.points[row][column].clone();
                let scale = greatest(&mut own.iter().map(at).map(|figures| figures.delay + figures.transition));
                found.push(Point {
                    input: input.clone(),
                    prepare: prepare.clone(),
                    slew: slews[row],
                    load: loads[column],
                    scale,
                    // held as a table point of the latch is, for its longest settling at this load
                    hold: HOLD_FACTOR * greatest(&mut grids.iter().map(|grid| grid.points[0][column].settling)),
                    window: RESOLVE_FACTOR * greatest(&mut own.iter().map(at).map(|figures| figures.settling)),
                    max_step: max_step(scale, slews[row], STEP_DIVISIONS),
                    // Q high after a set pulse, Q_N after a reset pulse
                    flipped: vec![input == set, input == reset],
                });
            }
        }
    }
    Ok(found)
}

/// Each input's Liberty width, in s, from the worst of its points; at that point a pulse of
/// that width must flip the latch and one SHORT of it must not.
pub fn widths(subject: &Subject, found: &[(Point, f64)], folder: &Path) -> Result<BTreeMap<String, f64>, String> {
    let mut chosen = BTreeMap::new();
    for input in &subject.plan.inputs {
        let own: Vec<(Point, f64)> = found.iter().filter(|(point, _)| point.input == *input).cloned().collect();
        let (point, threshold) = worst(&own)?;
        let width = MARGIN * threshold;
        let tried = outcomes(subject, point, &[SHORT * width, width], &folder.join(format!("check_{}", input.to_lowercase())))?;
        if tried != [false, true] {
            return Err(format!(
                "{}: at slew {:e} s and load {:e} F, pulses of {:e} and {:e} s on {input} flipped the latch: {tried:?}, not [false, true]",
                subject.plan.name,
                point.slew,
                point.load,
                SHORT * width,
                width
            ));
        }
        chosen.insert(input.clone(), width);
    }
    Ok(chosen)
}

pub fn write_points(path: &Path, found: &[(Point, f64)]) -> Result<(), String> {
    let mut text = String::from("input,slew,load,threshold\n");
    for (point, threshold) in found {
        writeln!(text, "{},{:e},{:e},{:e}", point.input, point.slew, point.load, threshold).unwrap();
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.4;

    fn point(slew: f64) -> Point {
        Point {
            input: "SET_B".into(),
            prepare: "RESET_B".into(),
            slew,
            load: 1e-15,
            scale: 1.0,
            hold: 3.0,
            window: 8.0,
            max_step: 0.01,
            flipped: vec![true, false],
        }
    }

    fn crossings(wave: &Waveform, level: f64) -> Vec<f64> {
        let mut found = Vec::new();
        for pair in wave.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (v0 - level) * (v1 - level) < 0.0 {
                found.push(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
            }
        }
        found
    }

    #[test]
    fn a_pulse_is_its_width_between_its_half_points_whether_or_not_it_reaches_ground() {
        for (slew, width) in [(0.6, 0.4), (0.6, 3.0), (0.06, 0.5)] {
            let point = point(slew);
            let waves = point.waves(width, VDD);
            let pulse = &waves["SET_B"];
            let half = crossings(pulse, VDD / 2.0);
            assert_eq!(half.len(), 2, "{pulse:?}");
            assert!((half[1] - half[0] - width).abs() < 1e-12, "{half:?}");
            assert!(pulse.windows(2).all(|pair| pair[1].0 > pair[0].0), "{pulse:?}");
            let lowest = pulse.iter().map(|(_, level)| *level).fold(VDD, f64::min);
            assert_eq!(lowest == 0.0, width > point.ramp(), "{pulse:?}");
            assert_eq!(waves["RESET_B"][1], (point.ramp(), VDD));
        }
    }

    #[test]
    fn a_flip_needs_every_output_inside_its_band() {
        let expected = [true, false];
        assert_eq!(flipped(&[0.361, 0.039], &expected, VDD), Ok(true));
        assert_eq!(flipped(&[0.359, 0.039], &expected, VDD), Ok(false));
        assert_eq!(flipped(&[0.361, 0.041], &expected, VDD), Ok(false));
        assert!(flipped(&[0.361], &expected, VDD).is_err());
        assert!(flipped(&[f64::NAN, 0.0], &expected, VDD).is_err());
    }

    #[test]
    fn the_bracket_lies_past_the_last_width_that_failed() {
        let widths = [1.0, 2.0, 3.0, 4.0, 5.0];
        assert_eq!(bracket(&widths, &[false, false, true, true, true]), Ok((2.0, 3.0)));
        // a width that fails among flips moves the bracket up
        assert_eq!(bracket(&widths, &[false, true, false, true, true]), Ok((3.0, 4.0)));
        assert!(bracket(&widths, &[true, true, true, true, true]).unwrap_err().contains("already flips"));
        assert!(bracket(&widths, &[false, false, false, false, false]).unwrap_err().contains("does not flip"));
        assert!(bracket(&widths, &[false, true]).is_err());
        assert!(bracket(&[1.0, 1.0], &[false, true]).is_err());
    }

    #[test]
    fn refinements_shrink_the_span_to_under_one_percent() {
        let first = first_widths(1.0);
        assert_eq!(first.len(), FIRST_WIDTHS);
        let mut span = (first[4], first[5]);
        for _ in 0..REFINEMENTS {
            let widths = refined_widths(span);
            assert_eq!((widths[0], widths[widths.len() - 1]), span);
            span = (widths[3], widths[4]);
        }
        assert!(span.1 / span.0 < 1.01, "{span:?}");
    }

    fn run(point: &Point, width: f64, start: (f64, f64), end: (f64, f64)) -> String {
        let mut text = String::from("time v(out_q) v(out_q_n)\n");
        let stop = point.stop(width);
        for (time, (q, q_n)) in [(0.0, start), (point.start(), start), (point.start() + width + 1.0, end), (stop, end)] {
            text.push_str(&format!("{time:e} {q:e} {q_n:e}\n"));
        }
        text
    }

    #[test]
    fn a_run_is_judged_from_its_file_which_must_be_whole() {
        let folder = std::env::temp_dir().join(format!("dlschar_pulse_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (point, outputs, vectors) = (point(0.06), ["Q".to_string(), "Q_N".to_string()], ["v(out_q)", "v(out_q_n)"]);
        let judged = |name: &str, text: Option<String>| {
            let path = folder.join(name);
            if let Some(text) = text {
                std::fs::write(&path, text).unwrap();
            }
            judge(&path, &vectors, &outputs, &point, 0.5, VDD)
        };
        assert_eq!(judged("set.txt", Some(run(&point, 0.5, (0.0, VDD), (VDD, 0.0)))), Ok(true));
        assert_eq!(judged("held.txt", Some(run(&point, 0.5, (0.0, VDD), (0.0, VDD)))), Ok(false));
        let error = judged("wrong.txt", Some(run(&point, 0.5, (VDD, 0.0), (VDD, 0.0)))).unwrap_err();
        assert!(error.contains("hold was too short"), "{error}");
        assert!(judged("missing.txt", None).is_err());
        let garbled = run(&point, 0.5, (0.0, VDD), (VDD, 0.0)).replace("e-1", "x");
        assert!(judged("garbled.txt", Some(garbled)).is_err());
        let short = run(&point, 0.5, (0.0, VDD), (VDD, 0.0));
        let short: String = short.lines().take(3).map(|line| format!("{line}\n")).collect();
        assert!(judged("short.txt", Some(short)).is_err());
    }

    fn latch() -> Subject {
        Subject {
            plan: crate::config::CellPlan {
                name: "l".into(),
                inputs: vec!["SET_B".into(), "RESET_B".into()],
                outputs: vec!["Q".into(), "Q_N".into()],
                logic: Logic::Latch { set: "SET_B".into(), reset: "RESET_B".into() },
            },
            corner: crate::model::Corner { name: "tt".into(), process: "tt".into(), vdd: VDD, temp: 25.0 },
            netlist: PathBuf::new(),
            ports: Vec::new(),
            internal: Vec::new(),
            arcs: Vec::new(),
            folder: PathBuf::new(),
            header: String::new(),
        }
    }

    /// Each of the latch's edges with the given delay and settling at every point.
    fn grids(figures: [(f64, f64); 4]) -> Vec<Grid> {
        latch()
            .kinds()
            .into_iter()
            .zip(figures)
            .map(|(kind, (delay, settling))| {
                let measured = crate::measure::Measured {
                    delay,
                    transition: 0.5,
                    settling,
                    energy: 0.0,
                    capacitance: 1e-15,
                    leakage_before: 1e-15,
                    leakage_after: 1e-15,
                    power_before: 1e-15,
                    prepare_capacitance: Some(1e-15),
                };
                Grid { kind, points: vec![vec![measured; 2]; 2] }
            })
            .collect()
    }

    #[test]
    fn a_point_takes_its_input_s_slowest_edge_and_the_latch_s_longest_settling_in_either_order() {
        // SET_B's two edges come first, RESET_B's last
        for figures in [[(1.0, 2.0), (3.0, 4.0), (0.1, 9.0), (0.1, 0.2)], [(3.0, 4.0), (1.0, 2.0), (0.1, 0.2), (0.1, 9.0)]] {
            let found = points(&latch(), &grids(figures), &[0.06, 0.6], &[1e-15, 2e-15]).unwrap();
            assert_eq!(found.len(), 8);
            let set = &found[0];
            assert_eq!((set.input.as_str(), set.prepare.as_str()), ("SET_B", "RESET_B"));
            assert_eq!(set.scale, 3.5);
            assert_eq!(set.window, RESOLVE_FACTOR * 4.0);
            assert_eq!(set.hold, HOLD_FACTOR * 9.0);
            assert_eq!(set.flipped, [true, false]);
            assert_eq!(found[4].flipped, [false, true]);
            assert_eq!(found[4].scale, 0.6);
        }
        let only_set: Vec<Grid> = grids([(1.0, 2.0); 4]).into_iter().filter(|grid| grid.kind.input == "SET_B").collect();
        assert!(points(&latch(), &only_set, &[0.06, 0.6], &[1e-15, 2e-15]).is_err());
    }

    #[test]
    fn the_worst_point_is_the_longest_threshold_in_either_order() {
        let (fast, slow) = ((point(0.06), 1.5), (point(0.6), 2.5));
        for order in [[fast.clone(), slow.clone()], [slow.clone(), fast.clone()]] {
            assert_eq!(worst(&order).unwrap().1, 2.5);
        }
        assert!(worst(&[]).is_err());
        assert!(worst(&[(point(0.06), f64::NAN)]).is_err());
    }
}

use std::collections::BTreeMap;

use crate::deck::{input_node, input_source, internal_vector, output_node, SUPPLY_SOURCE};
use crate::wave::{Wave, WaveError};

/// One measured edge: the switching input ramps from the final level to the other at
/// time 0, is held there, then ramps back; everything is measured on the second ramp.
/// A latch's edge starts instead from an operating point in which its other input, the
/// prepare input, is low, and that input ramps up at time 0.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub input: String,
    pub side: BTreeMap<String, bool>,
    pub prepare: Option<String>,
    pub input_rises: bool,
    pub output: String,
    pub output_rises: bool,
    /// 20% to 80% of the input ramp, in s
    pub slew: f64,
    /// each output's load, in F
    pub loads: BTreeMap<String, f64>,
    /// from the end of the first ramp to the start of the second, in s
    pub hold: f64,
    /// from the start of the second ramp to the end of the run, in s
    pub window: f64,
    /// the end of the run, over which it must be settled, in s
    pub tail: f64,
    pub max_step: f64,
}

impl Edge {
    /// The whole ramp from 0% to 100%.
    pub fn ramp(&self) -> f64 {
        self.slew / 0.6
    }

    pub fn start(&self) -> f64 {
        self.ramp() + self.hold
    }

    pub fn stop(&self) -> f64 {
        self.start() + self.window
    }

    /// The load on the measured output, in F.
    pub fn load(&self) -> f64 {
        self.loads.get(&self.output).copied().unwrap_or(f64::NAN)
    }

    /// Every input's waveform, in V over s.
    pub fn waves(&self, inputs: &[String], vdd: f64) -> BTreeMap<String, Vec<(f64, f64)>> {
        let mut waves = BTreeMap::new();
        let (from, to) = if self.input_rises { (0.0, vdd) } else { (vdd, 0.0) };
        for input in inputs {
            let wave = if *input == self.input && self.prepare.is_some() {
                vec![(0.0, from), (self.start(), from), (self.start() + self.ramp(), to), (self.stop(), to)]
            } else if Some(input) == self.prepare.as_ref() {
                vec![(0.0, 0.0), (self.ramp(), vdd), (self.stop(), vdd)]
            } else if *input == self.input {
                vec![
                    (0.0, to),
                    (self.ramp(), from),
                    (self.start(), from),
                    (self.start() + self.ramp(), to),
                    (self.stop(), to),
                ]
            } else {
                let level = if self.side[input] { vdd } else { 0.0 };
                vec![(0.0, level), (self.stop(), level)]
            };
            waves.insert(input.clone(), wave);
        }
        waves
    }
}

/// What one edge gave, in s, F, J and W.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub delay: f64,
    pub transition: f64,
    /// from the input's 50% point until the output, the inner nodes and the supply current
    /// stay within their settling bands
    pub settling: f64,
    pub energy: f64,
    pub capacitance: f64,
    pub leakage_before: f64,
    pub leakage_after: f64,
    /// the static power before the edge, from the supply and every high input
    pub power_before: f64,
    /// the prepare input's charge over its swing while it rose and settled
    pub prepare_capacitance: Option<f64>,
}

/// Output within this share of the supply of its final level counts as settled.
pub const SETTLING_BAND: f64 = 0.01;

/// Supply current within this share of its final value counts as settled.
pub const CURRENT_BAND: f64 = 0.1;

/// The state before the edge must lie within this share of the supply of its rail.
pub const START_BAND: f64 = 0.1;

fn wave_error(edge: &Edge) -> impl Fn(WaveError) -> String + '_ {
    move |error| format!("{} {}: {error}", edge.input, if edge.input_rises { "rising" } else { "falling" })
}

pub fn measure(wave: &Wave, edge: &Edge, vdd: f64, internal: &[String]) -> Result<Measured, String> {
    let named = wave_error(edge);
    let output = format!("v({})", output_node(&edge.output));
    if !edge.loads.contains_key(&edge.output) {
        return Err(format!("{}: the output {} has no load", edge.input, edge.output));
    }
    let supply = format!("i({SUPPLY_SOURCE})");
    let input_current = format!("i({})", input_source(&edge.input));
    let input_voltage = format!("v({})", input_node(&edge.input));
    let (start, stop) = (edge.start(), edge.stop());

    // the input must be the ramp that was asked for
    let input_half = wave.crossing(&input_voltage, vdd / 2.0, edge.input_rises, start).map_err(&named)?;
    let expected_half = start + edge.ramp() / 2.0;
    if (input_half - expected_half).abs() > 1e-3 * edge.ramp() + 1e-7 * stop {
        return Err(format!("{}: the input's 50% point is at {input_half:e} s, not {expected_half:e} s", edge.input));
    }

    let before = wave.at(&output, start).map_err(&named)?;
    let opposite = if edge.output_rises { 0.0 } else { vdd };
    if (before - opposite).abs() > START_BAND * vdd {
        return Err(format!(
            "{}: the output was at {before:.4} V when the edge began, not near {opposite} V, so the hold was too short",
            edge.input
        ));
    }

    let rises = edge.output_rises;
    let half = wave.crossing(&output, 0.5 * vdd, rises, start).map_err(&named)?;
    let (first, second) = if rises { (0.2, 0.8) } else { (0.8, 0.2) };
    let early = wave.crossing(&output, first * vdd, rises, start).map_err(&named)?;
    let late = wave.crossing(&output, second * vdd, rises, early).map_err(&named)?;

    // settled: the run's tail is flat and the output has stayed near its end value
    let tail = edge.tail;
    let end = wave.at(&output, stop).map_err(&named)?;
    let quarter = wave.at(&output, stop - tail).map_err(&named)?;
    if (end - quarter).abs() > SETTLING_BAND * vdd / 2.0 {
        return Err(format!(
            "{}: the output still moves by {:.3} mV over the run's last {tail:e} s, so the window was too short",
            edge.input,
            (end - quarter).abs() * 1e3
        ));
    }
    let settled = wave.settled(&output, end, SETTLING_BAND * vdd, start).map_err(&named)?;

    // the supply's current flows out of its positive node, so it reads negative; the
    // leakage before the edge is taken over the hold's last third, after the first ramp's
    // own settling
    let leakage_before = -wave.mean(&supply, start - edge.hold / 3.0, start).map_err(&named)? * vdd;
    let leakage_after = -wave.mean(&supply, stop - tail, stop).map_err(&named)? * vdd;
    let final_current = leakage_after / vdd;
    let current_settled =
        wave.settled(&supply, -final_current, CURRENT_BAND * final_current.abs(), start).map_err(&named)?;
    let mut settled = settled.max(current_settled);

    // inner nodes of a DLS cell drift on leakage for long after the output has switched,
    // and the next edge's delay depends on where they are
    let others = edge.loads.keys().filter(|pin| **pin != edge.output).map(|pin| format!("v({})", output_node(pin)));
    for vector in internal.iter().map(|node| internal_vector(node)).chain(others) {
        let end = wave.at(&vector, stop).map_err(&named)?;
        settled = settled.max(wave.settled(&vector, end, SETTLING_BAND * vdd, start).map_err(&named)?);
    }
    let drawn = -wave.integral(&supply, start, stop).map_err(&named)? * vdd;
    let baseline = leakage_before * (half - start) + leakage_after * (stop - half);
    let mut load_energy = 0.0;
    for (pin, load) in &edge.loads {
        let vector = format!("v({})", output_node(pin));
        let (first, last) = (wave.at(&vector, start).map_err(&named)?, wave.at(&vector, stop).map_err(&named)?);
        if first < vdd / 2.0 && last > vdd / 2.0 {
            load_energy += load * vdd * vdd;
        }
    }
    let energy = drawn - baseline - load_energy;

    // every input that is high draws its gate leakage from its source
    let held = start - edge.hold / 3.0;
    let mut power_before = leakage_before;
    for pin in edge.side.keys().chain([&edge.input]).chain(edge.prepare.as_ref()) {
        if wave.at(&format!("v({})", input_node(pin)), start).map_err(&named)? > vdd / 2.0 {
            power_before -= wave.mean(&format!("i({})", input_source(pin)), held, start).map_err(&named)? * vdd;
        }
    }

    // the prepare input rose at time 0 from an operating point
    let prepare_capacitance = match &edge.prepare {
        Some(pin) => {
            let current = format!("i({})", input_source(pin));
            let after = -wave.mean(&current, held, start).map_err(&named)?;
            let charge = -wave.integral(&current, 0.0, start).map_err(&named)? - after * start;
            Some(charge / vdd)
        }
        None => None,
    };

    // the input's charge counts until the output has settled, since the output's swing
    // pulls charge back through the cell's own overlap and wiring capacitance
    let input_after = -wave.mean(&input_current, stop - tail, stop).map_err(&named)?;
    let charge = -wave.integral(&input_current, start, stop).map_err(&named)? - input_after * (stop - start);
    let swing = if edge.input_rises { vdd } else { -vdd };

    Ok(Measured {
        delay: half - input_half,
        transition: late - early,
        settling: settled - input_half,
        energy,
        capacitance: charge / swing,
        leakage_before,
        leakage_after,
        power_before,
        prepare_capacitance,
    })
}

/// The worst of values of several side states: the greatest.
pub fn worst(values: &[f64]) -> Result<f64, String> {
    let mut found: Option<f64> = None;
    for value in values {
        if !value.is_finite() {
            return Err(format!("{value} is no figure"));
        }
        found = Some(found.map_or(*value, |best| best.max(*value)));
    }
    found.ok_or_else(|| "no side state was measured".to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fmt::Write;

    const VDD: f64 = 0.4;

    fn edge() -> Edge {
        Edge {
            input: "A".into(),
            side: BTreeMap::new(),
            prepare: None,
            input_rises: true,
            output: "Y".into(),
            output_rises: false,
            slew: 0.6,
            loads: BTreeMap::from([("Y".to_string(), 1e-15)]),
            hold: 10.0,
            window: 20.0,
            tail: 5.0,
            max_step: 0.01,
        }
    }

    // an input ramp over [11, 12] s and an output that falls linearly from 13 s to 14 s,
    // with 1 fA of leakage and 2 fA more while the output moves, and a fixed input charge
    fn waveform(edge: &Edge, output_fall: (f64, f64), stop: f64) -> String {
        let mut text = String::from(" time v(in_a) v(out_y) i(vsupply) i(vin_a)\n");
        let samples = (stop / 0.05).round() as usize;
        for index in 0..=samples {
            let time = index as f64 * 0.05;
            let input = if time < 1.0 {
                VDD * (1.0 - time)
            } else if time < edge.start() {
                0.0
            } else if time < edge.start() + 1.0 {
                VDD * (time - edge.start())
            } else {
                VDD
            };
            let (from, to) = output_fall;
            let output = if time < from {
                VDD
            } else if time < to {
                VDD * (to - time) / (to - from)
            } else {
                0.0
            };
            let moving = time >= from && time < to;
            let supply = if moving { -3e-15 } else { -1e-15 };
            let charge = if time >= edge.start() && time < edge.start() + 1.0 { -0.4e-15 } else { 0.0 };
            writeln!(text, " {time:e} {input:e} {output:e} {supply:e} {charge:e}").unwrap();
        }
        text
    }

    fn vectors() -> [&'static str; 4] {
        ["v(in_a)", "v(out_y)", "i(vsupply)", "i(vin_a)"]
    }

    #[test]
    fn a_clean_edge_gives_its_figures() {
        let edge = edge();
        let wave = Wave::parse(&waveform(&edge, (13.0, 14.0), 31.0), &vectors(), 31.0).unwrap();
        let measured = measure(&wave, &edge, VDD, &[]).unwrap();
        // 50% of the output at 13.5 s, of the input at 11.5 s
        assert!((measured.delay - 2.0).abs() < 1e-6, "{measured:?}");
        assert!((measured.transition - 0.6).abs() < 1e-6);
        assert!((measured.capacitance - 1e-15).abs() < 0.03e-15, "{}", measured.capacitance);
        assert!((measured.leakage_before - 0.4e-15).abs() < 1e-21);
        // 2 fA more for 1 s at 0.4 V
        assert!((measured.energy - 0.8e-15).abs() < 0.05e-15, "{}", measured.energy);
    }

    #[test]
    fn every_output_that_rises_gives_back_its_load_energy() {
        let mut edge = edge();
        let text = waveform(&edge, (13.0, 14.0), 31.0);
        let single = measure(&Wave::parse(&text, &vectors(), 31.0).unwrap(), &edge, VDD, &[]).unwrap();

        // a second output that rises with the first one's fall, and one that stays low
        let mut lines = text.lines();
        let mut both = format!("{} v(out_z) v(out_w)\n", lines.next().unwrap());
        for line in lines {
            let fields: Vec<f64> = line.split_whitespace().map(|field| field.parse().unwrap()).collect();
            both.push_str(&format!("{line} {:e} 0\n", VDD - fields[2]));
        }
        edge.loads.insert("Z".into(), 2e-15);
        edge.loads.insert("W".into(), 3e-15);
        let mut names = vectors().to_vec();
        names.extend(["v(out_z)", "v(out_w)"]);
        let measured = measure(&Wave::parse(&both, &names, 31.0).unwrap(), &edge, VDD, &[]).unwrap();
        assert!((single.energy - measured.energy - 2e-15 * VDD * VDD).abs() < 1e-21, "{} {}", single.energy, measured.energy);
    }

    // a latch's set edge: R rises over [0, 1] s drawing 0.5 fA, S falls over [11, 12] s and Q
    // rises over [13, 14] s; before the edge S draws 2 aA and R 1 aA of gate leakage
    fn latch_edge() -> (Edge, String) {
        let mut edge = edge();
        edge.input = "S".into();
        edge.prepare = Some("R".into());
        edge.input_rises = false;
        edge.output = "Q".into();
        edge.output_rises = true;
        edge.loads = BTreeMap::from([("Q".to_string(), 1e-15)]);
        let mut text = String::from(" time v(in_s) v(in_r) v(out_q) i(vsupply) i(vin_s) i(vin_r)\n");
        for index in 0..=620 {
            let time = index as f64 * 0.05;
            let clamp = |value: f64| value.clamp(0.0, 1.0);
            let set = VDD * (1.0 - clamp(time - 11.0));
            let reset = VDD * clamp(time);
            let output = VDD * clamp(time - 13.0);
            let supply = if (13.0..14.0).contains(&time) { -3e-15 } else { -1e-15 };
            let set_current = if time <= 11.0 { -2e-18 } else if time < 12.0 { 0.4e-15 } else { 0.0 };
            let reset_current = if time <= 1.0 { -0.5e-15 } else { -1e-18 };
            writeln!(text, " {time:e} {set:e} {reset:e} {output:e} {supply:e} {set_current:e} {reset_current:e}").unwrap();
        }
        (edge, text)
    }

    #[test]
    fn a_latch_edge_gives_its_prepare_input_s_charge_and_the_held_state_s_power() {
        let (edge, text) = latch_edge();
        let waves = edge.waves(&["S".to_string(), "R".to_string()], VDD);
        assert_eq!(waves["R"][..2], [(0.0, 0.0), (1.0, VDD)]);
        assert_eq!(waves["S"][..3], [(0.0, VDD), (11.0, VDD), (12.0, 0.0)]);
        let names = ["v(in_s)", "v(in_r)", "v(out_q)", "i(vsupply)", "i(vin_s)", "i(vin_r)"];
        let measured = measure(&Wave::parse(&text, &names, 31.0).unwrap(), &edge, VDD, &[]).unwrap();
        // 0.5 fC less the settled leakage's share, over 0.4 V; the current's step at 1 s falls
        // between samples 50 ms apart, so the integral holds 1.025 s of it
        let prepare = measured.prepare_capacitance.unwrap();
        assert!((prepare - (1.025 * 0.5e-15 - 1e-18) / VDD).abs() < 0.002e-15, "{prepare:e}");
        // 1 fA from the supply and 3 aA from the two high inputs, at 0.4 V
        assert!((measured.power_before - 1.003e-15 * VDD).abs() < 1e-20, "{:e}", measured.power_before);

        // without its load the output leaves nothing to measure
        let mut unloaded = edge.clone();
        unloaded.loads.clear();
        assert!(measure(&Wave::parse(&text, &names, 31.0).unwrap(), &unloaded, VDD, &[]).is_err());
    }

    #[test]
    fn a_late_output_fails() {
        let edge = edge();
        // the output never leaves VDD
        let text = waveform(&edge, (40.0, 41.0), 31.0);
        let wave = Wave::parse(&text, &vectors(), 31.0).unwrap();
        assert!(measure(&wave, &edge, VDD, &[]).is_err());
        // the output still moves at the end
        let text = waveform(&edge, (13.0, 30.0), 31.0);
        let wave = Wave::parse(&text, &vectors(), 31.0).unwrap();
        let error = measure(&wave, &edge, VDD, &[]).unwrap_err();
        assert!(error.contains("window was too short"), "{error}");
    }

    #[test]
    fn a_short_hold_fails() {
        let mut edge = edge();
        edge.output_rises = true;
        let wave = Wave::parse(&waveform(&edge, (13.0, 14.0), 31.0), &vectors(), 31.0).unwrap();
        let error = measure(&wave, &edge, VDD, &[]).unwrap_err();
        assert!(error.contains("hold was too short"), "{error}");
    }

    #[test]
    fn the_worst_side_state_is_the_greatest_in_either_order() {
        assert_eq!(worst(&[2.0, 3.0]).unwrap(), 3.0);
        assert_eq!(worst(&[3.0, 2.0]).unwrap(), 3.0);
        assert!(worst(&[]).is_err());
        assert!(worst(&[1.0, f64::NAN]).is_err());
    }
}

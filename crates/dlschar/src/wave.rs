use std::fmt;

/// One transient's vectors as ngspice's wrdata writes them with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug)]
pub struct Wave {
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct WaveError(pub String);

impl fmt::Display for WaveError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

fn fail<T>(message: String) -> Result<T, WaveError> {
    Err(WaveError(message))
}

impl Wave {
    /// Reads a wrdata file whose vectors must be exactly `expected` after time, and which
    /// must run to `stop`.
    pub fn parse(text: &str, expected: &[&str], stop: f64) -> Result<Wave, WaveError> {
        let mut lines = text.lines().filter(|line| !line.trim().is_empty());
        let header = lines.next().ok_or_else(|| WaveError("the file is empty".into()))?;
        let names: Vec<String> = header.split_whitespace().map(|name| name.to_lowercase()).collect();
        let wanted: Vec<String> =
            std::iter::once("time").chain(expected.iter().copied()).map(|name| name.to_lowercase()).collect();
        if names != wanted {
            return fail(format!("the vectors are {names:?}, not {wanted:?}"));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines.enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return fail(format!("row {} has {} values, not {}", number + 1, fields.len(), names.len()));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                let value: f64 = field
                    .parse()
                    .map_err(|_| WaveError(format!("row {}: '{field}' is not a number", number + 1)))?;
                if !value.is_finite() {
                    return fail(format!("row {}: '{field}' is not finite", number + 1));
                }
                column.push(value);
            }
        }
        let time = &columns[0];
        if time.len() < 2 {
            return fail(format!("{} rows are too few", time.len()));
        }
        if time.windows(2).any(|pair| pair[1] < pair[0]) {
            return fail("time runs backwards".into());
        }
        let end = time[time.len() - 1];
        if (end - stop).abs() > 1e-7 * stop.abs().max(1e-30) {
            return fail(format!("the run ends at {end:e} s, not at {stop:e} s"));
        }
        Ok(Wave { names, columns })
    }

    pub fn end(&self) -> f64 {
        *self.columns[0].last().unwrap()
    }

    fn column(&self, name: &str) -> Result<&[f64], WaveError> {
        let name = name.to_lowercase();
        match self.names.iter().position(|found| *found == name) {
            Some(index) => Ok(&self.columns[index]),
            None => fail(format!("no vector {name}")),
        }
    }

    /// The value at a time, between samples on a straight line.
    pub fn at(&self, name: &str, time: f64) -> Result<f64, WaveError> {
        let values = self.column(name)?;
        let times = &self.columns[0];
        // wrdata prints nine digits, so the run's end may read a little early
        let slack = 1e-7 * self.end().abs();
        if time < times[0] || time > self.end() + slack {
            return fail(format!("{time:e} s lies outside the run"));
        }
        let time = time.min(self.end());
        let index = times.partition_point(|&sample| sample <= time).clamp(1, times.len() - 1);
        let (t0, t1) = (times[index - 1], times[index]);
        if t1 == t0 {
            return Ok(values[index]);
        }
        Ok(values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0))
    }

    /// The first time after `after` at which the vector passes `level` in the given direction.
    pub fn crossing(&self, name: &str, level: f64, rising: bool, after: f64) -> Result<f64, WaveError> {
        let values = self.column(name)?;
        let times = &self.columns[0];
        for index in 1..times.len() {
            if times[index] < after {
                continue;
            }
            let (before, now) = (values[index - 1], values[index]);
            let passed = if rising { before < level && now >= level } else { before > level && now <= level };
            if passed {
                let (t0, t1) = (times[index - 1], times[index]);
                let time = if now == before { t1 } else { t0 + (level - before) * (t1 - t0) / (now - before) };
                if time >= after {
                    return Ok(time);
                }
            }
        }
        let direction = if rising { "rise" } else { "fall" };
        fail(format!("{name} does not {direction} through {level:e} after {after:e} s"))
    }

    /// The integral over a span, by the trapezoid rule.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64, WaveError> {
        if !(to > from) {
            return fail(format!("the span {from:e} to {to:e} s is empty"));
        }
        let start = self.at(name, from)?;
        let stop = self.at(name, to)?;
        let values = self.column(name)?;
        let times = &self.columns[0];
        let mut total = 0.0;
        let (mut last_time, mut last_value) = (from, start);
        for (time, value) in times.iter().zip(values) {
            if *time <= from {
                continue;
            }
            if *time >= to {
                break;
            }
            total += 0.5 * (value + last_value) * (time - last_time);
            (last_time, last_value) = (*time, *value);
        }
        total += 0.5 * (stop + last_value) * (to - last_time);
        Ok(total)
    }

    pub fn mean(&self, name: &str, from: f64, to: f64) -> Result<f64, WaveError> {
        Ok(self.integral(name, from, to)? / (to - from))
    }

    /// The last time after `after` at which the vector lay outside target plus or minus band.
    /// The run must end inside the band.
    pub fn settled(&self, name: &str, target: f64, band: f64, after: f64) -> Result<f64, WaveError> {
        let values = self.column(name)?;
        let times = &self.columns[0];
        if (values[values.len() - 1] - target).abs() > band {
            return fail(format!("{name} ends at {:e}, not within {band:e} of {target:e}", values[values.len() - 1]));
        }
        let mut last = after;
        for (time, value) in times.iter().zip(values) {
            if *time >= after && (value - target).abs() > band {
                last = *time;
            }
        }
        Ok(last)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // a ramp of y from 0 to 1 between 1 s and 2 s, and a constant current
    const RAMP: &str = " time v(y) i(v1)\n 0 0 -2e-15\n 1 0 -2e-15\n 1.5 0.5 -2e-15\n 2 1 -2e-15\n 4 1 -2e-15\n";

    #[test]
    fn crossings_follow_direction_and_start() {
        let wave = Wave::parse(RAMP, &["v(y)", "i(v1)"], 4.0).unwrap();
        assert!((wave.crossing("v(y)", 0.2, true, 0.0).unwrap() - 1.2).abs() < 1e-12);
        assert!((wave.crossing("v(y)", 0.8, true, 0.0).unwrap() - 1.8).abs() < 1e-12);
        assert!(wave.crossing("v(y)", 0.5, false, 0.0).is_err());
        assert!(wave.crossing("v(y)", 0.2, true, 1.3).is_err());
    }

    #[test]
    fn integral_and_mean_of_a_constant() {
        let wave = Wave::parse(RAMP, &["v(y)", "i(v1)"], 4.0).unwrap();
        assert!((wave.integral("i(v1)", 0.5, 3.0).unwrap() + 5e-15).abs() < 1e-27);
        assert!((wave.mean("v(y)", 2.0, 4.0).unwrap() - 1.0).abs() < 1e-12);
        assert!((wave.integral("v(y)", 1.0, 2.0).unwrap() - 0.5).abs() < 1e-12);
        assert!(wave.integral("v(y)", 3.0, 5.0).is_err());
        assert!(wave.integral("v(y)", 2.0, 2.0).is_err());
    }

    #[test]
    fn settling_must_end_inside_the_band() {
        let wave = Wave::parse(RAMP, &["v(y)", "i(v1)"], 4.0).unwrap();
        assert_eq!(wave.settled("v(y)", 1.0, 0.01, 0.0).unwrap(), 1.5);
        assert!(wave.settled("v(y)", 0.0, 0.01, 0.0).is_err());
    }

    #[test]
    fn garbled_truncated_or_foreign_files_fail() {
        assert!(Wave::parse("", &["v(y)"], 4.0).is_err());
        assert!(Wave::parse(RAMP, &["v(y)"], 4.0).is_err());
        assert!(Wave::parse(RAMP, &["v(y)", "i(v1)"], 5.0).is_err());
        let cut = &RAMP[..RAMP.len() - 12];
        assert!(Wave::parse(cut, &["v(y)", "i(v1)"], 4.0).is_err());
        let garbled = RAMP.replace("-2e-15\n 2 ", "-2e-15\n x ");
        assert!(Wave::parse(&garbled, &["v(y)", "i(v1)"], 4.0).is_err());
        let nan = RAMP.replace("0.5", "nan");
        assert!(Wave::parse(&nan, &["v(y)", "i(v1)"], 4.0).is_err());
        assert!(Wave::parse(" time v(y) i(v1)\n 0 0 0\n", &["v(y)", "i(v1)"], 0.0).is_err());
    }
}

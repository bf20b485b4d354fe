use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        })
    }
}

#[derive(Debug, thiserror::Error)]
pub enum WaveError {
    #[error("{path}: {source}")]
    Read { path: PathBuf, source: std::io::Error },
    #[error("{path}, line {line}: {reason}")]
    Garbled { path: PathBuf, line: usize, reason: String },
    #[error("{path}: {reason}")]
    Short { path: PathBuf, reason: String },
    #[error("{signal} never crosses {level} V on a {edge} after {after} s (last sample at {last} s)")]
    NoCrossing { signal: String, level: f64, edge: Edge, after: f64, last: f64 },
}

/// Samples of one transient run as ngspice's wrdata writes them with wr_singlescale set.
#[derive(Debug, Clone)]
pub struct Waveform {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn read(path: &Path, names: &[&str]) -> Result<Waveform, WaveError> {
        let text = fs::read_to_string(path).map_err(|source| WaveError::Read { path: path.to_path_buf(), source })?;
        Waveform::parse(&text, path, names)
    }

    pub fn parse(text: &str, path: &Path, names: &[&str]) -> Result<Waveform, WaveError> {
        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len()];
        for (index, line) in text.lines().enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }
            let garbled = |reason: String| WaveError::Garbled { path: path.to_path_buf(), line: index + 1, reason };
            if fields.len() != names.len() + 1 {
                return Err(garbled(format!("{} fields where time and {} signals were written", fields.len(), names.len())));
            }
            let mut numbers = Vec::with_capacity(fields.len());
            for field in &fields {
                let number: f64 = field.parse().map_err(|_| garbled(format!("'{field}' is no number")))?;
                if !number.is_finite() {
                    return Err(garbled(format!("'{field}' is not finite")));
                }
                numbers.push(number);
            }
            if let Some(&last) = time.last() {
                if numbers[0] < last {
                    return Err(garbled(format!("time {} runs back from {last}", numbers[0])));
                }
            }
            time.push(numbers[0]);
            for (column, value) in columns.iter_mut().zip(&numbers[1..]) {
                column.push(*value);
            }
        }
        if time.len() < 2 {
            return Err(WaveError::Short { path: path.to_path_buf(), reason: format!("{} samples, at least 2 are needed", time.len()) });
        }
        Ok(Waveform { names: names.iter().map(|name| name.to_string()).collect(), time, columns })
    }

    pub fn signal(&self, name: &str) -> &[f64] {
        let index = self.names.iter().position(|known| known == name).unwrap_or_else(|| panic!("no signal {name} was written"));
        &self.columns[index]
    }

    pub fn crossing(&self, name: &str, level: f64, edge: Edge, after: f64) -> Result<f64, WaveError> {
        crossing(&self.time, self.signal(name), level, edge, after).map_err(|error| match error {
            WaveError::NoCrossing { level, edge, after, last, .. } => WaveError::NoCrossing { signal: name.to_string(), level, edge, after, last },
            other => other,
        })
    }

    pub fn integral(&self, name: &str, from: f64, to: f64) -> f64 {
        integral(&self.time, self.signal(name), from, to)
    }

    /// The signal at a time, interpolated between samples and held past either end.
    pub fn value_at(&self, name: &str, at: f64) -> f64 {
        value_at(&self.time, self.signal(name), at)
    }

    pub fn last(&self, name: &str) -> f64 {
        *self.signal(name).last().expect("a waveform has samples")
    }

    pub fn end(&self) -> f64 {
        *self.time.last().expect("a waveform has samples")
    }
}

/// First time at or after `after` where the samples pass `level` in the direction of `edge`, by linear
/// interpolation between the two samples around it.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Result<f64, WaveError> {
    let no_crossing = || WaveError::NoCrossing { signal: String::new(), level, edge, after, last: time.last().copied().unwrap_or(f64::NAN) };
    let below = |value: f64| value < level;
    for index in 1..time.len().min(values.len()) {
        if time[index] < after {
            continue;
        }
        let (early, late) = (values[index - 1], values[index]);
        let passes = match edge {
            Edge::Rise => below(early) && !below(late),
            Edge::Fall => !below(early) && below(late),
        };
        if passes {
            let share = if late == early { 0.0 } else { (level - early) / (late - early) };
            let at = time[index - 1] + share * (time[index] - time[index - 1]);
            if at >= after {
                return Ok(at);
            }
        }
    }
    Err(no_crossing())
}

pub fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    match time.iter().position(|&sample| sample >= at) {
        None => *values.last().unwrap_or(&0.0),
        Some(0) => values[0],
        Some(index) => {
            let span = time[index] - time[index - 1];
            let share = if span == 0.0 { 1.0 } else { (at - time[index - 1]) / span };
            values[index - 1] + share * (values[index] - values[index - 1])
        }
    }
}

/// Trapezoidal integral of the samples between two times, with the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut points: Vec<(f64, f64)> = vec![(from, value_at(time, values, from))];
    points.extend(time.iter().zip(values).filter(|(&at, _)| at > from && at < to).map(|(&at, &value)| (at, value)));
    points.push((to, value_at(time, values, to)));
    points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum()
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAMP: [f64; 5] = [0.0, 0.0, 0.9, 1.8, 1.8];
    const TIME: [f64; 5] = [0.0, 1.0, 2.0, 3.0, 4.0];

    #[test]
    fn rising_crossing_is_interpolated() {
        let at = crossing(&TIME, &RAMP, 0.45, Edge::Rise, 0.0).unwrap();
        assert!((at - 1.5).abs() < 1e-12, "{at}");
    }

    #[test]
    fn falling_crossing_is_interpolated() {
        let falling: Vec<f64> = RAMP.iter().map(|value| 1.8 - value).collect();
        let at = crossing(&TIME, &falling, 1.35, Edge::Fall, 0.0).unwrap();
        assert!((at - 1.5).abs() < 1e-12, "{at}");
        assert!(crossing(&TIME, &falling, 1.35, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn crossing_just_before_the_last_sample() {
        let at = crossing(&TIME, &RAMP, 1.79, Edge::Rise, 0.0).unwrap();
        assert!(at < 3.0 && at > 2.98, "{at}");
    }

    #[test]
    fn level_just_past_the_last_sample_never_crosses() {
        let error = crossing(&TIME, &RAMP, 1.81, Edge::Rise, 0.0).unwrap_err();
        assert!(matches!(error, WaveError::NoCrossing { last, .. } if last == 4.0), "{error}");
    }

    #[test]
    fn waveform_that_never_crosses_fails() {
        let flat = [0.2; 5];
        assert!(crossing(&TIME, &flat, 0.9, Edge::Rise, 0.0).is_err());
        assert!(crossing(&TIME, &flat, 0.9, Edge::Fall, 0.0).is_err());
    }

    #[test]
    fn crossing_before_the_start_time_is_skipped() {
        let pulse = [0.0, 1.8, 0.0, 1.8, 1.8];
        let at = crossing(&TIME, &pulse, 0.9, Edge::Rise, 1.0).unwrap();
        assert!((at - 2.5).abs() < 1e-12, "{at}");
    }

    #[test]
    fn integral_of_a_ramp() {
        // area under the ramp from 1 to 3 is a triangle of 2 x 1.8 / 2
        assert!((integral(&TIME, &RAMP, 1.0, 3.0) - 1.8).abs() < 1e-12);
        assert!((integral(&TIME, &RAMP, 1.5, 2.5) - 0.9).abs() < 1e-12);
    }

    #[test]
    fn garbled_and_short_files_fail_with_their_name() {
        let path = Path::new("run_3.txt");
        let error = Waveform::parse("0 0 1\n1e-12 0.1 x\n", path, &["v(a)", "v(y)"]).unwrap_err();
        assert!(error.to_string().contains("run_3.txt, line 2"), "{error}");
        let error = Waveform::parse("0 0\n1e-12 0.1\n", path, &["v(a)", "v(y)"]).unwrap_err();
        assert!(error.to_string().contains("run_3.txt, line 1"), "{error}");
        let error = Waveform::parse("0 0 1\n", path, &["v(a)", "v(y)"]).unwrap_err();
        assert!(error.to_string().contains("run_3.txt"), "{error}");
        let error = Waveform::read(Path::new("/nonexistent/run_4.txt"), &["v(a)"]).unwrap_err();
        assert!(error.to_string().contains("run_4.txt"), "{error}");
    }
}

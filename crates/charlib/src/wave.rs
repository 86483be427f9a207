use anyhow::{bail, Context, Result};
use std::path::Path;

/// The input edge, as time against share of the swing, scaled so that 20% to 80% takes the slew
#[derive(Debug, Clone)]
pub struct Edge {
    points: Vec<(f64, f64)>,
    unit: f64,
}

impl Edge {
    pub fn new(points: &[(f64, f64)]) -> Result<Edge> {
        let mut edge = Edge { points: points.to_vec(), unit: 1.0 };
        let span = edge.share_time(0.8)? - edge.share_time(0.2)?;
        if span <= 0.0 {
            bail!("the waveform takes no time from 20% to 80%");
        }
        edge.unit = 1.0 / span;
        Ok(edge)
    }

    fn share_time(&self, share: f64) -> Result<f64> {
        for pair in self.points.windows(2) {
            let (t0, s0) = pair[0];
            let (t1, s1) = pair[1];
            if s0 <= share && share <= s1 && s1 > s0 {
                return Ok(t0 + (t1 - t0) * (share - s0) / (s1 - s0));
            }
        }
        bail!("the waveform never reaches {share} of its swing")
    }

    /// Time from the start of the edge to its 50% point, for a slew in seconds
    pub fn to_middle(&self, slew: f64) -> f64 {
        (self.share_time(0.5).unwrap_or(0.0) - self.points[0].0) * self.unit * slew
    }

    /// Whole duration of the edge for a slew in seconds
    pub fn duration(&self, slew: f64) -> f64 {
        (self.points[self.points.len() - 1].0 - self.points[0].0) * self.unit * slew
    }

    /// PWL points (time, volts) of an edge from `from` to `to` whose 50% point lies at `middle`
    pub fn pwl(&self, from: f64, to: f64, middle: f64, slew: f64) -> Vec<(f64, f64)> {
        let start = middle - self.to_middle(slew);
        let origin = self.points[0].0;
        self.points.iter().map(|(time, share)| (start + (time - origin) * self.unit * slew, from + (to - from) * share)).collect()
    }
}

/// Every point of a piecewise-linear source over a run: a level, then edges in time order
pub fn pwl_text(points: &[(f64, f64)]) -> String {
    let mut text = String::from("[");
    for (time, volts) in points {
        text.push_str(&format!(" {time:.6e} {volts:.6}"));
    }
    text.push_str(" ]");
    text
}

/// Columns of an ngspice wrdata file written with wr_singlescale: time, then one column a vector
#[derive(Debug, Clone)]
pub struct Run {
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Run {
    pub fn read(path: &Path, vectors: usize) -> Result<Run> {
        let text = std::fs::read_to_string(path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
        let mut run = Run { time: Vec::new(), columns: vec![Vec::new(); vectors] };
        for (number, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() {
                continue;
            }
            if words.len() != vectors + 1 {
                bail!("{} line {}: {} columns where {} are expected", path.display(), number + 1, words.len(), vectors + 1);
            }
            let values = words
                .iter()
                .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
                .collect::<Option<Vec<f64>>>()
                .with_context(|| format!("{} line {}: not a number", path.display(), number + 1))?;
            if run.time.last().is_some_and(|last| values[0] < *last) {
                bail!("{} line {}: time runs backwards", path.display(), number + 1);
            }
            run.time.push(values[0]);
            for (column, value) in run.columns.iter_mut().zip(&values[1..]) {
                column.push(*value);
            }
        }
        if run.time.len() < 3 {
            bail!("{} holds fewer than three time points", path.display());
        }
        Ok(run)
    }

    pub fn trace(&self, column: usize) -> Trace<'_> {
        Trace { time: &self.time, values: &self.columns[column] }
    }
}

#[derive(Debug, Clone, Copy)]
pub struct Trace<'a> {
    pub time: &'a [f64],
    pub values: &'a [f64],
}

impl Trace<'_> {
    pub fn first(&self) -> f64 {
        self.values[0]
    }

    pub fn last(&self) -> f64 {
        self.values[self.values.len() - 1]
    }

    /// Value at a time, linearly between points
    pub fn at(&self, time: f64) -> f64 {
        let index = self.time.partition_point(|t| *t < time);
        if index == 0 {
            return self.values[0];
        }
        if index >= self.time.len() {
            return self.last();
        }
        let (t0, t1) = (self.time[index - 1], self.time[index]);
        let (v0, v1) = (self.values[index - 1], self.values[index]);
        if t1 == t0 {
            v1
        } else {
            v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        }
    }

    /// First time after `after` at which the trace crosses `level` in the given sense
    pub fn crossing(&self, level: f64, rising: bool, after: f64) -> Option<f64> {
        for index in 1..self.time.len() {
            if self.time[index] < after {
                continue;
            }
            let (v0, v1) = (self.values[index - 1] - level, self.values[index] - level);
            let crossed = if rising { v0 < 0.0 && v1 >= 0.0 } else { v0 > 0.0 && v1 <= 0.0 };
            if crossed {
                let (t0, t1) = (self.time[index - 1], self.time[index]);
                let time = t0 + (t1 - t0) * (-v0) / (v1 - v0);
                if time >= after {
                    return Some(time);
                }
            }
        }
        None
    }

    /// Time at which the trace passes a share of its own swing, from its first to its last value
    pub fn share_crossing(&self, share: f64, after: f64) -> Option<f64> {
        let (from, to) = (self.first(), self.last());
        self.crossing(from + share * (to - from), to > from, after)
    }

    /// Charge of a current trace over [start, end], less a steady current that moves in a straight
    /// line from its value at the start to its value at the end
    pub fn charge(&self, start: f64, end: f64) -> f64 {
        let before = self.at(start);
        let after = self.at(end);
        let baseline = |time: f64| before + (after - before) * (time - start) / (end - start);
        let mut charge = 0.0;
        let mut times: Vec<f64> = self.time.iter().copied().filter(|time| *time > start && *time < end).collect();
        times.insert(0, start);
        times.push(end);
        for pair in times.windows(2) {
            let (t0, t1) = (pair[0], pair[1]);
            charge += 0.5 * ((self.at(t0) - baseline(t0)) + (self.at(t1) - baseline(t1))) * (t1 - t0);
        }
        charge
    }
}

/// 20% to 80% time of an output on its own swing
pub fn slew(output: Trace, after: f64) -> Result<f64> {
    let low = output.share_crossing(0.2, after).context("the output never crosses 20% of its swing")?;
    let high = output.share_crossing(0.8, low).context("the output never crosses 80% of its swing")?;
    Ok(high - low)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_straight_ramp_scales_to_its_slew() {
        let edge = Edge::new(&[(0.0, 0.0), (1.0, 1.0)]).unwrap();
        let points = edge.pwl(2.9, 3.2, 100e-12, 6e-12);
        assert!((points[0].0 - 95e-12).abs() < 1e-18);
        assert!((points[1].0 - 105e-12).abs() < 1e-18);
        assert_eq!(points[1].1, 3.2);
    }

    #[test]
    fn a_bent_edge_keeps_its_shape() {
        let edge = Edge::new(&[(0.0, 0.0), (1.0, 0.7), (3.0, 1.0)]).unwrap();
        let points = edge.pwl(0.0, 1.0, 0.0, 5e-12);
        let time = points.iter().map(|point| point.0).collect::<Vec<_>>();
        let values = points.iter().map(|point| point.1).collect::<Vec<_>>();
        let trace = Trace { time: &time, values: &values };
        let twenty = trace.crossing(0.2, true, -1.0).unwrap();
        let eighty = trace.crossing(0.8, true, -1.0).unwrap();
        assert!((eighty - twenty - 5e-12).abs() < 1e-18);
        assert!(trace.crossing(0.5, true, -1.0).unwrap().abs() < 1e-18);
    }

    #[test]
    fn crossings_and_slew_on_the_signals_own_swing() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let output = [3.2, 3.2, 3.2, 2.9, 2.9];
        let output = Trace { time: &time, values: &output };
        assert!((output.share_crossing(0.5, 0.0).unwrap() - 2.5).abs() < 1e-12);
        assert!((slew(output, 0.0).unwrap() - 0.6).abs() < 1e-12);
        assert!(output.crossing(3.05, true, 0.0).is_none());
    }

    #[test]
    fn an_output_that_never_moves_has_no_slew() {
        let time = [0.0, 1.0, 2.0];
        let output = [3.2, 3.2, 3.2];
        let output = Trace { time: &time, values: &output };
        assert!(output.share_crossing(0.5, 0.0).is_none());
        assert!(slew(output, 0.0).is_err());
    }

    #[test]
    fn charge_leaves_out_the_steady_current() {
        // 1 uA turning into 3 uA across the window, and a 1 ps triangle of 100 uA on top
        let time = [0.0, 10e-12, 11e-12, 12e-12, 20e-12];
        let current = [1e-6, 2e-6, 102.1e-6, 2.2e-6, 3e-6];
        let trace = Trace { time: &time, values: &current };
        let charge = trace.charge(0.0, 20e-12);
        assert!((charge - 100e-6 * 1e-12).abs() < 1e-22, "{charge}");
        assert!((trace.charge(10e-12, 12e-12) - 100e-6 * 1e-12).abs() < 1e-22);
    }

    #[test]
    fn garbled_wrdata_is_refused() {
        let folder = std::env::temp_dir().join(format!("charlib-wave-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("run.txt");
        for text in ["0 1\n1 2\n2 3\n", "0 1 2\n1 nan 2\n2 1 2\n", "0 1 2\n2 1 2\n1 1 2\n", "0 1 2\n"] {
            std::fs::write(&path, text).unwrap();
            assert!(Run::read(&path, 2).is_err(), "{text:?}");
        }
        std::fs::write(&path, "0 1 2\n1 1 2\n2 1 2\n").unwrap();
        assert!(Run::read(&path, 2).is_ok());
        assert!(Run::read(&folder.join("missing.txt"), 2).is_err());
    }
}

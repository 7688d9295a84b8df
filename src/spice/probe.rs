// The probe's trace, crossings and decision rules
use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

/// Samples of the watched vectors at every accepted time point.
#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    /// values[vector][point]
    pub values: Vec<Vec<f64>>,
}

impl Trace {
    pub fn new(names: &[String]) -> Trace {
        Trace {
            names: names.to_vec(),
            time: Vec::new(),
            values: vec![Vec::new(); names.len()],
        }
    }

    /// Position of a watched name, compared without case.
    pub fn index(&self, name: &str) -> Result<usize> {
        match self
            .names
            .iter()
            .position(|known| known.eq_ignore_ascii_case(name))
        {
            Some(index) => Ok(index),
            None => bail!(
                "trace has no vector {name} (watched: {})",
                self.names.join(", ")
            ),
        }
    }

    pub fn series(&self, name: &str) -> Result<&[f64]> {
        Ok(&self.values[self.index(name)?])
    }

    /// Time of the nth (from 1) crossing of `level` on `edge` at or after `after`,
    /// by linear interpolation between accepted points, as `meas` does.
    ///
    /// The last point before `after` sets the side, so a fast edge whose crossing lies
    /// between that point and the next is still found; a crossing interpolated to before
    /// `after` is not counted. A name that is not watched gives None, like a level never crossed.
    pub fn cross(&self, name: &str, level: f64, edge: Edge, after: f64, nth: usize) -> Option<f64> {
        let values = self.series(name).ok()?;
        let start = self.time.partition_point(|&t| t < after).saturating_sub(1);
        let mut count = 0;
        let mut previous: Option<(f64, f64)> = None;
        let mut below = false;

        for (&time, &value) in self.time[start..].iter().zip(&values[start..]) {
            let Some((previous_time, previous_value)) = previous else {
                below = value < level;
                previous = Some((time, value));
                continue;
            };

            let crossed = if below && value >= level {
                below = false;
                Some(Edge::Rise)
            } else if !below && value <= level {
                below = true;
                Some(Edge::Fall)
            } else {
                None
            };
            if crossed == Some(edge) {
                let at = if value == previous_value {
                    time
                } else {
                    previous_time + (level - previous_value) * (time - previous_time) / (value - previous_value)
                };
                if at >= after {
                    count += 1;
                    if count == nth {
                        return Some(at);
                    }
                }
            }
            previous = Some((time, value));
        }
        None
    }

    /// Value at `time` by linear interpolation between accepted points.
    pub fn value_at(&self, name: &str, time: f64) -> Result<f64> {
        let values = self.series(name)?;
        let (Some(&first), Some(&last)) = (self.time.first(), self.time.last()) else {
            bail!("trace of {name} is empty");
        };
        if !(first..=last).contains(&time) {
            bail!("time {time:e} is outside the trace of {name} ({first:e} to {last:e})");
        }
        let upper = self.time.partition_point(|&point| point < time);
        if self.time[upper] == time || upper == 0 {
            return Ok(values[upper]);
        }
        let lower = upper - 1;
        let fraction = (time - self.time[lower]) / (self.time[upper] - self.time[lower]);
        Ok(values[lower] + fraction * (values[upper] - values[lower]))
    }

    /// Trapezoid integral from `from` to `to`, with interpolated ends.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        if !(from <= to) {
            bail!("integral of {name} from {from:e} to {to:e}: the end lies before the start");
        }
        let values = self.series(name)?;
        let start = self.value_at(name, from)?;
        let end = self.value_at(name, to)?;

        let mut sum = 0.0;
        let mut previous = (from, start);
        for (&time, &value) in self.time.iter().zip(values) {
            if time <= from || time >= to {
                continue;
            }
            sum += 0.5 * (value + previous.1) * (time - previous.0);
            previous = (time, value);
        }
        sum += 0.5 * (end + previous.1) * (to - previous.0);
        Ok(sum)
    }

    pub fn end(&self) -> f64 {
        self.time.last().copied().unwrap_or(0.0)
    }
}

/// Decides, from the trace so far, when the outcome of a run can no longer change.
pub trait Rule: Send {
    /// Called after every accepted point; true halts the run.
    fn decided(&mut self, trace: &Trace) -> bool;
    /// The rule as text, part of every cache key.
    fn text(&self) -> String;
    /// Forgets what an earlier run taught it, before the point is run again.
    fn reset(&mut self) {}
}

/// Runs to the end of the analysis.
pub struct Full;

impl Rule for Full {
    fn decided(&mut self, _trace: &Trace) -> bool {
        false
    }
    fn text(&self) -> String {
        "full".into()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn trace(time: &[f64], values: &[f64]) -> Trace {
        Trace {
            names: vec!["v(out)".into()],
            time: time.to_vec(),
            values: vec![values.to_vec()],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    // triangle pulses: up 0..1 over t 0..1, down over 1..2, up again over 2..3, down over 3..4
    fn pulses() -> Trace {
        trace(&[0.0, 1.0, 2.0, 3.0, 4.0], &[0.0, 1.0, 0.0, 1.0, 0.0])
    }

    #[test]
    fn cross_rise_and_fall() {
        let pulses = pulses();
        assert!(close(
            pulses.cross("v(out)", 0.25, Edge::Rise, 0.0, 1).unwrap(),
            0.25
        ));
        assert!(close(
            pulses.cross("v(out)", 0.25, Edge::Fall, 0.0, 1).unwrap(),
            1.75
        ));
    }

    #[test]
    fn cross_nth_and_after() {
        let pulses = pulses();
        assert!(close(
            pulses.cross("v(out)", 0.5, Edge::Rise, 0.0, 2).unwrap(),
            2.5
        ));
        assert!(close(
            pulses.cross("v(out)", 0.5, Edge::Fall, 0.0, 2).unwrap(),
            3.5
        ));
        assert!(close(
            pulses.cross("V(OUT)", 0.5, Edge::Rise, 1.0, 1).unwrap(),
            2.5
        ));
        assert_eq!(pulses.cross("v(out)", 0.5, Edge::Rise, 0.0, 3), None);
    }

    #[test]
    fn cross_interpolates_off_grid() {
        let uneven = trace(&[0.0, 1e-12, 4e-12], &[0.2, 0.4, 1.6]);
        // 0.9 is 0.5/1.2 of the way from 0.4 to 1.6
        let expected = 1e-12 + 3e-12 * 0.5 / 1.2;
        assert!(
            (uneven.cross("v(out)", 0.9, Edge::Rise, 0.0, 1).unwrap() - expected).abs() < 1e-24
        );
    }

    #[test]
    fn cross_in_last_interval() {
        let late = trace(&[0.0, 1.0, 2.0], &[1.8, 1.8, 0.0]);
        assert!(close(
            late.cross("v(out)", 0.9, Edge::Fall, 0.0, 1).unwrap(),
            1.5
        ));
    }

    #[test]
    fn cross_never_reached() {
        let pulses = pulses();
        assert_eq!(pulses.cross("v(out)", 1.5, Edge::Rise, 0.0, 1), None);
        assert_eq!(pulses.cross("v(out)", -0.1, Edge::Fall, 0.0, 1), None);
        assert_eq!(pulses.cross("v(out)", 0.5, Edge::Rise, 4.5, 1), None);
        assert_eq!(pulses.cross("v(missing)", 0.5, Edge::Rise, 0.0, 1), None);
    }

    #[test]
    fn cross_starting_above_is_no_rise() {
        let falling = trace(&[0.0, 1.0, 2.0], &[1.0, 0.0, 1.0]);
        assert!(close(
            falling.cross("v(out)", 0.5, Edge::Rise, 0.0, 1).unwrap(),
            1.5
        ));
    }

    #[test]
    fn value_at_interpolates() {
        let ramp = trace(&[0.0, 1.0, 3.0], &[2.0, 4.0, 0.0]);
        assert!(close(ramp.value_at("v(out)", 0.5).unwrap(), 3.0));
        assert!(close(ramp.value_at("v(out)", 2.5).unwrap(), 1.0));
        assert!(close(ramp.value_at("v(out)", 1.0).unwrap(), 4.0));
        assert!(close(ramp.value_at("v(out)", 0.0).unwrap(), 2.0));
        assert!(close(ramp.value_at("v(out)", 3.0).unwrap(), 0.0));
    }

    #[test]
    fn value_at_outside_fails() {
        let ramp = trace(&[0.0, 1.0], &[0.0, 1.0]);
        assert!(ramp.value_at("v(out)", 1.0 + 1e-15).is_err());
        assert!(ramp.value_at("v(out)", -1e-15).is_err());
        assert!(ramp.value_at("v(in)", 0.5).is_err());
        assert!(trace(&[], &[]).value_at("v(out)", 0.0).is_err());
    }

    #[test]
    fn integral_of_triangle() {
        // area of one triangle of height 1 and base 2 is 1
        let pulses = pulses();
        assert!(close(pulses.integral("v(out)", 0.0, 2.0).unwrap(), 1.0));
        assert!(close(pulses.integral("v(out)", 0.0, 4.0).unwrap(), 2.0));
    }

    #[test]
    fn integral_with_interpolated_ends() {
        // from 0.5 to 1.5: two trapezoids (0.5..1: 0.5 to 1, 1..1.5: 1 to 0.5) each 0.375
        let pulses = pulses();
        assert!(close(pulses.integral("v(out)", 0.5, 1.5).unwrap(), 0.75));
        // inside one interval, the last one
        assert!(close(pulses.integral("v(out)", 3.25, 3.75).unwrap(), 0.25));
        assert!(close(pulses.integral("v(out)", 1.0, 1.0).unwrap(), 0.0));
    }

    #[test]
    fn integral_bad_limits_fail() {
        let pulses = pulses();
        assert!(pulses.integral("v(out)", 2.0, 1.0).is_err());
        assert!(pulses.integral("v(out)", 0.0, 4.5).is_err());
        assert!(pulses.integral("v(out)", f64::NAN, 1.0).is_err());
    }

    #[test]
    fn cross_after_a_crossing_on_a_fast_edge() {
        // one step takes the edge from 90% to 10%: the 20% crossing follows the 80% one
        let mut trace = Trace::new(&["v".to_string()]);
        trace.time = vec![0.0, 1.0, 2.0, 3.0];
        trace.values = vec![vec![1.8, 1.62, 0.18, 0.0]];
        let upper = trace.cross("v", 1.44, Edge::Fall, 0.0, 1).unwrap();
        let lower = trace.cross("v", 0.36, Edge::Fall, upper, 1).unwrap();
        assert!((upper - 1.125).abs() < 1e-12 && (lower - 1.875).abs() < 1e-12, "{upper} {lower}");
        // a crossing interpolated to before `after` is not counted
        assert_eq!(trace.cross("v", 1.44, Edge::Fall, 1.2, 1), None);
    }
}

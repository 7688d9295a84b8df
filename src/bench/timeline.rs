// Source waveforms: ideal ramps placed by the time of their 50% point.
use anyhow::{bail, Result};

/// Rise or fall time of the ideal source ramps in front of the drivers.
pub const SOURCE_RAMP: f64 = 5e-12;

/// A generous rail-to-rail duration of a shaped edge of this slew (a 1.5 ns slew
/// between 20% and 80% takes about 2.5 ns from rail to rail).
pub fn span(slew: f64) -> f64 {
    2.5 * slew + 50e-12
}

/// Largest time step of a run whose fastest slew-measured edge has this slew: an eighth
/// of it, from 0.5 ps to 10 ps. A 10 ps step on an 8 ps edge read its 20-80% time 34% long.
pub fn max_step(fastest_slew: f64) -> f64 {
    (fastest_slew / 8.0).clamp(0.5e-12, 10e-12)
}

/// Input edges below this slew hold a constraint run's step to FAST_EDGE_STEP.
pub const FAST_EDGE: f64 = 50e-12;
pub const FAST_EDGE_STEP: f64 = 5e-12;
pub const SLOW_EDGE_STEP: f64 = 10e-12;

/// Largest time step of a constraint run, which times 50% crossings and settling: half the
/// fastest input edge, at most 5 ps while an edge is under 50 ps and 10 ps otherwise. At a
/// 10 ps step on 25 ps edges a check point landed up to 0.36 ps from its requested offset.
pub fn max_step_crossings(fastest_slew: f64) -> f64 {
    let cap = if fastest_slew < FAST_EDGE { FAST_EDGE_STEP } else { SLOW_EDGE_STEP };
    (fastest_slew / 2.0).clamp(0.5e-12, cap)
}

/// Largest time step of a constraint run whose right outcome has no output edge. On edfxtp_1's
/// DE setup falling at 0.025 ns slews, both criteria lay 0.38 ps from a search at 0.5 ps when
/// run at the search's own 5 ps, 0.17 ps at 2 ps and 0.13 ps at 1 ps. DE hold rising was within
/// 0.12 ps at every step.
pub const NO_EDGE_STEP: f64 = 2e-12;

/// A logic waveform at a source: its start level and its edges (time of the 50% point, new level).
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub start: bool,
    pub edges: Vec<(f64, bool)>,
}

impl Wave {
    pub fn constant(level: bool) -> Wave {
        Wave { start: level, edges: Vec::new() }
    }

    pub fn pwl(&self, vdd: f64) -> Result<Vec<(f64, f64)>> {
        let volts = |level: bool| if level { vdd } else { 0.0 };
        let mut points = vec![(0.0, volts(self.start))];
        let mut level = self.start;
        for &(time, next) in &self.edges {
            if next == level {
                bail!("source edge at {time:e} s does not change the level");
            }
            let begin = time - SOURCE_RAMP / 2.0;
            if begin <= points.last().unwrap().0 {
                bail!("source edges overlap or start before time zero at {time:e} s");
            }
            points.push((begin, volts(level)));
            points.push((time + SOURCE_RAMP / 2.0, volts(next)));
            level = next;
        }
        Ok(points)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramps_centre_on_their_time() {
        let w = Wave { start: false, edges: vec![(1e-9, true), (2e-9, false)] };
        let p = w.pwl(1.8).unwrap();
        assert_eq!(p.len(), 5);
        assert!((p[1].0 - (1e-9 - 2.5e-12)).abs() < 1e-18 && p[1].1 == 0.0);
        assert!((p[2].0 - (1e-9 + 2.5e-12)).abs() < 1e-18 && p[2].1 == 1.8);
        assert_eq!(p[4].1, 0.0);
    }

    #[test]
    fn max_step_follows_the_fastest_edge() {
        assert_eq!(max_step(8e-12), 1e-12);
        assert_eq!(max_step(1.5e-9), 10e-12);
        assert_eq!(max_step(2e-12), 0.5e-12);
        assert!((max_step(40e-12) - 5e-12).abs() < 1e-24);
        assert_eq!(max_step_crossings(10e-12), 5e-12);
        assert_eq!(max_step_crossings(8e-12), 4e-12);
        assert_eq!(max_step_crossings(1.5e-9), 10e-12);
        // the cap changes at a 50 ps edge
        assert_eq!(max_step_crossings(49e-12), 5e-12);
        assert_eq!(max_step_crossings(51e-12), 10e-12);
    }

    #[test]
    fn bad_edges_fail() {
        assert!(Wave { start: false, edges: vec![(1e-9, false)] }.pwl(1.8).is_err());
        assert!(Wave { start: false, edges: vec![(1e-9, true), (1.001e-9, false)] }.pwl(1.8).is_err());
        assert!(Wave { start: false, edges: vec![(1e-12, true)] }.pwl(1.8).is_err());
    }
}

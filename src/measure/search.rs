// Bisection of the data offset on both criteria at once.
use std::collections::HashMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Both criteria's outcome of one run at one offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Verdict {
    pub pass_fail: bool,
    pub degradation: bool,
}

#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// bracket width at which a search stops (s)
    pub resolution: f64,
    pub max_halvings: u32,
    /// doublings allowed when the start bracket does not straddle a boundary
    pub max_widenings: u32,
}

/// The two ends of a converged bracket; `pass` is the result.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Boundary {
    pub pass: f64,
    pub fail: f64,
    pub halvings: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Found {
    pub pass_fail: Boundary,
    pub degradation: Boundary,
    pub runs: usize,
}

// Standard limits
pub const RESOLUTION: f64 = 1e-13;
pub const MAX_HALVINGS: u32 = 24;
/// Eight doublings take a later point's ±4 ps out to about ±1 ns, the reach of a first point.
pub const MAX_WIDENINGS: u32 = 8;
pub const FIRST_HALF_WIDTH: f64 = 1e-9;
pub const LATER_HALF_WIDTH: f64 = 4e-12;

impl Limits {
    pub const STANDARD: Limits =
        Limits { resolution: RESOLUTION, max_halvings: MAX_HALVINGS, max_widenings: MAX_WIDENINGS };
}

/// Start bracket (s): ±1 ns about the clock for a table's first points, or ±4 ps about
/// the value interpolated from points already measured.
pub fn start_bracket(estimate: Option<f64>) -> (f64, f64) {
    match estimate {
        None => (-FIRST_HALF_WIDTH, FIRST_HALF_WIDTH),
        Some(centre) => (centre - LATER_HALF_WIDTH, centre + LATER_HALF_WIDTH),
    }
}

/// The larger (more pessimistic) of the two passing ends, as written to the Liberty.
pub fn liberty_value(found: &Found) -> f64 {
    found.pass_fail.pass.max(found.degradation.pass)
}

/// Degradation result minus pass-fail result (s).
pub fn gap(found: &Found) -> f64 {
    found.degradation.pass - found.pass_fail.pass
}

#[derive(Clone, Copy)]
enum Criterion {
    PassFail,
    Degradation,
}

impl Criterion {
    fn name(self) -> &'static str {
        match self {
            Criterion::PassFail => "pass-fail",
            Criterion::Degradation => "degradation",
        }
    }

    fn passes(self, verdict: Verdict) -> bool {
        match self {
            Criterion::PassFail => verdict.pass_fail,
            Criterion::Degradation => verdict.degradation,
        }
    }
}

fn word(passes: bool) -> &'static str {
    if passes {
        "pass"
    } else {
        "fail"
    }
}

/// Runs memoised by offset, so both criteria share every run they both need.
struct Runs<'a> {
    run: &'a mut dyn FnMut(f64) -> Result<Verdict>,
    seen: HashMap<u64, Verdict>,
}

impl Runs<'_> {
    fn at(&mut self, offset: f64) -> Result<Verdict> {
        // -0.0 and 0.0 are one offset
        let offset = if offset == 0.0 { 0.0 } else { offset };
        if let Some(verdict) = self.seen.get(&offset.to_bits()) {
            return Ok(*verdict);
        }
        let verdict = (self.run)(offset).with_context(|| format!("run at data offset {offset:e} s"))?;
        self.seen.insert(offset.to_bits(), verdict);
        Ok(verdict)
    }
}

/// Larger offsets are easier. `run` simulates one offset (s) and gives both verdicts.
pub fn search(run: &mut dyn FnMut(f64) -> Result<Verdict>, start: (f64, f64), limits: &Limits) -> Result<Found> {
    let (low, high) = start;
    if !low.is_finite() || !high.is_finite() || low >= high {
        bail!("start bracket {low:e} s to {high:e} s is not a finite interval with its low end first");
    }
    if !limits.resolution.is_finite() || limits.resolution <= 0.0 {
        bail!("search resolution {:e} s must be finite and above zero", limits.resolution);
    }

    let mut runs = Runs { run, seen: HashMap::new() };
    let pass_fail = bisect(&mut runs, Criterion::PassFail, start, limits)?;
    let degradation = bisect(&mut runs, Criterion::Degradation, start, limits)?;
    Ok(Found { pass_fail, degradation, runs: runs.seen.len() })
}

fn bisect(runs: &mut Runs, criterion: Criterion, start: (f64, f64), limits: &Limits) -> Result<Boundary> {
    let (mut fail, mut pass) = straddle(runs, criterion, start, limits)?;

    let mut halvings = 0;
    while pass - fail > limits.resolution && halvings < limits.max_halvings {
        let middle = 0.5 * (fail + pass);
        if criterion.passes(runs.at(middle)?) {
            pass = middle;
        } else {
            fail = middle;
        }
        halvings += 1;
    }
    Ok(Boundary { pass, fail, halvings })
}

/// Widens the start bracket until its low end fails and its high end passes. Each widening
/// doubles the distance of a wrong end from the start bracket's centre, so ±4 ps becomes
/// ±8, ±16 ps on the side that needs it.
fn straddle(runs: &mut Runs, criterion: Criterion, start: (f64, f64), limits: &Limits) -> Result<(f64, f64)> {
    let centre = 0.5 * (start.0 + start.1);
    let (mut low, mut high) = start;
    let mut widenings = 0;
    loop {
        let low_passes = criterion.passes(runs.at(low)?);
        let high_passes = criterion.passes(runs.at(high)?);
        if !low_passes && high_passes {
            return Ok((low, high));
        }
        if widenings == limits.max_widenings {
            bail!(
                "{} search: bracket does not straddle a boundary after {} widenings: \
                 low end {low:e} s gives {}, high end {high:e} s gives {} \
                 (the low end must fail and the high end must pass)",
                criterion.name(),
                widenings,
                word(low_passes),
                word(high_passes),
            );
        }
        if low_passes {
            low = centre - 2.0 * (centre - low);
        }
        if !high_passes {
            high = centre + 2.0 * (high - centre);
        }
        widenings += 1;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;

    const PASS_FAIL_EDGE: f64 = 31.37e-12;
    const DEGRADATION_EDGE: f64 = 36.02e-12;

    fn step(pass_fail_edge: f64, degradation_edge: f64) -> impl FnMut(f64) -> Result<Verdict> {
        move |offset| Ok(Verdict { pass_fail: offset >= pass_fail_edge, degradation: offset >= degradation_edge })
    }

    fn limits(max_widenings: u32) -> Limits {
        Limits { resolution: RESOLUTION, max_halvings: MAX_HALVINGS, max_widenings }
    }

    #[test]
    fn finds_both_edges_of_a_step() {
        let mut offsets = Vec::new();
        let mut inner = step(PASS_FAIL_EDGE, DEGRADATION_EDGE);
        let mut run = |offset: f64| {
            offsets.push(offset);
            inner(offset)
        };
        let found = search(&mut run, start_bracket(None), &Limits::STANDARD).unwrap();

        for (boundary, edge) in [(found.pass_fail, PASS_FAIL_EDGE), (found.degradation, DEGRADATION_EDGE)] {
            assert!(boundary.pass >= edge && boundary.fail < edge, "{boundary:?}");
            assert!(boundary.pass - boundary.fail <= RESOLUTION);
            assert!(boundary.pass - edge <= RESOLUTION);
        }

        // every offset simulated once
        let mut sorted = offsets.clone();
        sorted.sort_by(f64::total_cmp);
        sorted.dedup();
        assert_eq!(sorted.len(), offsets.len());
        assert_eq!(found.runs, offsets.len());
    }

    #[test]
    fn criteria_share_runs() {
        let shared =
            search(&mut step(PASS_FAIL_EDGE, DEGRADATION_EDGE), start_bracket(None), &Limits::STANDARD).unwrap();
        let pass_fail_alone =
            search(&mut step(PASS_FAIL_EDGE, PASS_FAIL_EDGE), start_bracket(None), &Limits::STANDARD).unwrap();
        let degradation_alone =
            search(&mut step(DEGRADATION_EDGE, DEGRADATION_EDGE), start_bracket(None), &Limits::STANDARD).unwrap();
        assert!(
            shared.runs < pass_fail_alone.runs + degradation_alone.runs,
            "{} shared against {} + {}",
            shared.runs,
            pass_fail_alone.runs,
            degradation_alone.runs
        );
        assert!(shared.runs > pass_fail_alone.runs);
    }

    #[test]
    fn resolution_limit() {
        // exactly 0.1 ps wide: no halving
        let found = search(&mut step(0.5e-13, 0.5e-13), (0.0, 1e-13), &limits(0)).unwrap();
        assert_eq!(found.pass_fail.halvings, 0);
        assert_eq!(found.runs, 2);

        // 0.1001 ps wide: one halving
        let found = search(&mut step(0.5e-13, 0.5e-13), (0.0, 1.001e-13), &limits(0)).unwrap();
        assert_eq!(found.pass_fail.halvings, 1);
        assert_eq!(found.degradation.halvings, 1);
        assert_eq!(found.runs, 3);
    }

    #[test]
    fn halving_limit() {
        // after 23 halvings 0.15 ps remain, so the 24th is made and reaches resolution
        let width = 1.5e-13 * 2f64.powi(23);
        let edge = 0.3 * width;
        let found = search(&mut step(edge, edge), (0.0, width), &limits(0)).unwrap();
        assert_eq!(found.pass_fail.halvings, 24);
        assert!(found.pass_fail.pass - found.pass_fail.fail <= RESOLUTION);

        // after 24 halvings 0.4 ps remain and the search stops there
        let width = 1e-13 * 2f64.powi(26);
        let edge = 0.3 * width;
        let found = search(&mut step(edge, edge), (0.0, width), &limits(0)).unwrap();
        assert_eq!(found.pass_fail.halvings, 24);
        assert!(found.pass_fail.pass - found.pass_fail.fail > RESOLUTION);
        assert!(found.pass_fail.pass >= edge && found.pass_fail.fail < edge);
        assert_eq!(found.runs, 2 + 24);
    }

    #[test]
    fn widening_reach() {
        // ±4 ps widened three times reaches ±32 ps
        let start = start_bracket(Some(0.0));

        let found = search(&mut step(31.9e-12, 31.9e-12), start, &limits(3)).unwrap();
        assert!((found.pass_fail.pass - 31.9e-12).abs() <= RESOLUTION);
        let error = search(&mut step(32.1e-12, 32.1e-12), start, &limits(3)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("high end 3.2e-11 s gives fail"), "{text}");
        assert!(text.contains("low end -4e-12 s gives fail"), "{text}");

        // low side
        let found = search(&mut step(-31.9e-12, -31.9e-12), start, &limits(3)).unwrap();
        assert!((found.degradation.pass + 31.9e-12).abs() <= RESOLUTION);
        let error = search(&mut step(-32.1e-12, -32.1e-12), start, &limits(3)).unwrap_err();
        assert!(format!("{error:#}").contains("low end -3.2e-11 s gives pass"), "{error:#}");
    }

    #[test]
    fn widening_moves_only_the_wrong_end() {
        let mut offsets = Vec::new();
        let mut inner = step(10e-12, 10e-12);
        let mut run = |offset: f64| {
            offsets.push(offset);
            inner(offset)
        };
        search(&mut run, start_bracket(Some(0.0)), &limits(3)).unwrap();
        assert_eq!(&offsets[..4], &[-4e-12, 4e-12, 8e-12, 16e-12]);
    }

    #[test]
    fn degradation_widens_alone() {
        // degradation boundary above the start bracket, pass-fail inside it
        let found = search(&mut step(1e-12, 6e-12), start_bracket(Some(0.0)), &limits(1)).unwrap();
        assert!(found.pass_fail.pass - 1e-12 <= RESOLUTION);
        assert!(found.degradation.pass - 6e-12 <= RESOLUTION);
        assert!(found.degradation.fail < 6e-12);
    }

    #[test]
    fn low_end_passing_fails_after_widening() {
        let mut always = |_offset: f64| Ok(Verdict { pass_fail: true, degradation: true });
        let error = search(&mut always, start_bracket(None), &Limits::STANDARD).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("pass-fail search"), "{text}");
        assert!(text.contains("after 8 widenings"), "{text}");
        assert!(text.contains("gives pass, high end 1e-9 s gives pass"), "{text}");
    }

    #[test]
    fn failed_run_fails_the_search() {
        let mut inner = step(PASS_FAIL_EDGE, DEGRADATION_EDGE);
        let mut run = |offset: f64| {
            if offset > 0.0 && offset < 1e-10 {
                Err(anyhow!("ngspice stopped"))
            } else {
                inner(offset)
            }
        };
        let error = search(&mut run, start_bracket(None), &Limits::STANDARD).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("ngspice stopped") && text.contains("run at data offset"), "{text}");
    }

    #[test]
    fn garbled_input() {
        let mut run = step(0.0, 0.0);
        assert!(search(&mut run, (1e-12, -1e-12), &Limits::STANDARD).is_err());
        assert!(search(&mut run, (f64::NAN, 1e-12), &Limits::STANDARD).is_err());
        let zero = Limits { resolution: 0.0, ..Limits::STANDARD };
        assert!(search(&mut run, (-1e-12, 1e-12), &zero).is_err());
    }

    #[test]
    fn non_monotonic_follows_the_bracket() {
        // a passing island below the real edge is skipped when no midpoint lands in it
        let mut run = |offset: f64| {
            let passes = offset >= PASS_FAIL_EDGE || (offset > -0.7e-9 && offset < -0.6e-9);
            Ok(Verdict { pass_fail: passes, degradation: passes })
        };
        let found = search(&mut run, start_bracket(None), &Limits::STANDARD).unwrap();
        assert!(found.pass_fail.pass - PASS_FAIL_EDGE <= RESOLUTION);
    }

    #[test]
    fn start_brackets() {
        assert_eq!(start_bracket(None), (-1e-9, 1e-9));
        let (low, high) = start_bracket(Some(30e-12));
        assert!((low - 26e-12).abs() < 1e-24 && (high - 34e-12).abs() < 1e-24);
    }

    fn found(pass_fail: f64, degradation: f64) -> Found {
        let boundary = |pass: f64| Boundary { pass, fail: pass - 1e-13, halvings: 15 };
        Found { pass_fail: boundary(pass_fail), degradation: boundary(degradation), runs: 20 }
    }

    #[test]
    fn liberty_value_takes_the_larger() {
        assert_eq!(liberty_value(&found(36.02e-12, 31.37e-12)), 36.02e-12);
        assert_eq!(liberty_value(&found(31.37e-12, 36.02e-12)), 36.02e-12);
        assert_eq!(liberty_value(&found(-12e-12, -15e-12)), -12e-12);
        assert!((gap(&found(31.37e-12, 36.02e-12)) - 4.65e-12).abs() < 1e-24);
        assert!((gap(&found(36.02e-12, 31.37e-12)) + 4.65e-12).abs() < 1e-24);
    }
}

// Constraint search on the data offset: pushout by bracketed secant, pass-fail by bisection.
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Both criteria's outcome of one run at one offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Verdict {
    pub pass_fail: bool,
    pub degradation: bool,
}

/// What the search needs from one run.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub verdict: Verdict,
    /// clock 50% to output 50% (s), when the output crossed the right way inside the window
    pub delay: Option<f64>,
}

/// Degradation passes when the delay is at most `deadline` (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pushout {
    /// early-data delay (s)
    pub reference: f64,
    pub deadline: f64,
}

impl Pushout {
    pub fn from_percent(reference: f64, percent: f64) -> Pushout {
        Pushout { reference, deadline: (1.0 + percent / 100.0) * reference }
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// bracket width at which a search stops (s)
    pub resolution: f64,
    /// runs allowed after the bracket straddles, per criterion
    pub max_halvings: u32,
    /// farthest a bracket end may be widened from the start bracket's centre (s)
    pub max_reach: f64,
}

/// The two ends of a closed bracket; `pass` is the result. `halvings` counts the runs
/// made after the bracket straddled.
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
    /// distinct offsets simulated
    pub runs: usize,
}

// Standard limits
pub const RESOLUTION: f64 = 1e-13;
pub const MAX_HALVINGS: u32 = 24;
pub const FIRST_HALF_WIDTH: f64 = 1e-9;
pub const LATER_HALF_WIDTH: f64 = 4e-12;

/// Pass-fail closes only to this width while its bracket lies more than `NEAR` below the
/// pushout bracket, because then it cannot be the larger criterion.
pub const COARSE_RESOLUTION: f64 = 5e-13;
pub const NEAR: f64 = 2e-12;

impl Limits {
    pub fn standard(max_reach: f64) -> Limits {
        Limits { resolution: RESOLUTION, max_halvings: MAX_HALVINGS, max_reach }
    }
}

/// Widening limit (s) for a point whose clock and data ramps span `clock_span` and `data_span`
/// and whose run window is `window`. At ordinary slews it reaches a boundary at 2.39 ns, the
/// kit's ss setup of sdfrtp_1.
pub fn reach_limit(clock_span: f64, data_span: f64, window: f64) -> f64 {
    2.0 * (clock_span + data_span + window) + 1e-9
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

    fn passes(self, sample: &Sample) -> bool {
        match self {
            Criterion::PassFail => sample.verdict.pass_fail,
            Criterion::Degradation => sample.verdict.degradation,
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
    run: &'a mut dyn FnMut(f64) -> Result<Sample>,
    /// None where degradation is a glitch bound, which times no delay
    pushout: Option<Pushout>,
    seen: Vec<(f64, Sample)>,
}

impl Runs<'_> {
    fn at(&mut self, offset: f64) -> Result<Sample> {
        // -0.0 and 0.0 are one offset
        let offset = if offset == 0.0 { 0.0 } else { offset };
        if let Some((_, sample)) = self.seen.iter().find(|(seen, _)| seen.to_bits() == offset.to_bits()) {
            return Ok(*sample);
        }
        let sample = (self.run)(offset).with_context(|| format!("run at data offset {offset:e} s"))?;
        self.check(offset, &sample)?;
        self.seen.push((offset, sample));
        Ok(sample)
    }

    fn check(&self, offset: f64, sample: &Sample) -> Result<()> {
        if let Some(delay) = sample.delay {
            if !delay.is_finite() {
                bail!("run at data offset {offset:e} s gives delay {delay:e} s");
            }
        }
        let Some(pushout) = self.pushout else { return Ok(()) };
        let on_time = matches!(sample.delay, Some(delay) if delay <= pushout.deadline);
        if on_time != sample.verdict.degradation {
            bail!(
                "run at data offset {offset:e} s gives degradation {} with delay {:?} s against the deadline {:e} s",
                word(sample.verdict.degradation),
                sample.delay,
                pushout.deadline
            );
        }
        Ok(())
    }
}

/// Larger offsets are easier. `run` simulates one offset (s). The pushout bracket is closed
/// first, and pass-fail then starts from every run already made.
pub fn search(run: &mut dyn FnMut(f64) -> Result<Sample>, start: (f64, f64), pushout: Pushout, limits: &Limits) -> Result<Found> {
    check_start(start, limits)?;
    let Pushout { reference, deadline } = pushout;
    if !reference.is_finite() || reference <= 0.0 || !deadline.is_finite() || deadline <= reference {
        bail!("pushout reference {reference:e} s and deadline {deadline:e} s must be finite with the deadline later");
    }

    let mut runs = Runs { run, pushout: Some(pushout), seen: Vec::new() };
    let degradation = close_pushout(&mut runs, start, limits)?;
    let pass_fail = close_pass_fail(&mut runs, start, (degradation.fail, degradation.pass), limits)?;
    Ok(Found { pass_fail, degradation, runs: runs.seen.len() })
}

/// The search for an arc whose right outcome has no output edge. Degradation is then the
/// glitch bound, a verdict with no delay behind it, so it is closed by bisection to the full
/// resolution, and pass-fail starts from every run already made as before.
pub fn search_no_edge(run: &mut dyn FnMut(f64) -> Result<Sample>, start: (f64, f64), limits: &Limits) -> Result<Found> {
    check_start(start, limits)?;
    let mut runs = Runs { run, pushout: None, seen: Vec::new() };
    let degradation = close_by_bisection(&mut runs, Criterion::Degradation, start, &|_| limits.resolution, limits)?;
    let pass_fail = close_pass_fail(&mut runs, start, (degradation.fail, degradation.pass), limits)?;
    Ok(Found { pass_fail, degradation, runs: runs.seen.len() })
}

fn check_start(start: (f64, f64), limits: &Limits) -> Result<()> {
    let (low, high) = start;
    if !low.is_finite() || !high.is_finite() || low >= high {
        bail!("start bracket {low:e} s to {high:e} s is not a finite interval with its low end first");
    }
    if !limits.resolution.is_finite() || limits.resolution <= 0.0 || limits.resolution > COARSE_RESOLUTION {
        bail!("search resolution {:e} s must lie above zero and at most {COARSE_RESOLUTION:e} s", limits.resolution);
    }
    if !limits.max_reach.is_finite() || limits.max_reach < 0.5 * (high - low) {
        bail!("widening limit {:e} s does not cover the start bracket {low:e} s to {high:e} s", limits.max_reach);
    }
    Ok(())
}

/// One end of the pushout bracket with its residual g - g*, where g = 1 / (delay - reference).
/// The residual is None without a crossing later than the reference, and it is scaled down
/// while the other end keeps moving.
#[derive(Clone, Copy)]
struct End {
    offset: f64,
    residual: Option<f64>,
}

fn residual(sample: &Sample, pushout: &Pushout) -> Option<f64> {
    let delay = sample.delay.filter(|delay| *delay > pushout.reference)?;
    Some(1.0 / (delay - pushout.reference) - 1.0 / (pushout.deadline - pushout.reference))
}

/// Where the chord between the ends reaches g*, if strictly inside the bracket.
fn secant(fail: &End, pass: &End) -> Option<f64> {
    let (low, high) = (fail.residual?, pass.residual?);
    let estimate = fail.offset + (pass.offset - fail.offset) * low / (low - high);
    (estimate > fail.offset && estimate < pass.offset).then_some(estimate)
}

struct Bracket {
    fail: End,
    pass: End,
    /// which end the last secant step moved (true for the passing end)
    last: Option<bool>,
}

impl Bracket {
    fn width(&self) -> f64 {
        self.pass.offset - self.fail.offset
    }

    /// Moves the end the sample belongs to; an offset outside the bracket changes nothing.
    fn take(&mut self, offset: f64, sample: &Sample, pushout: &Pushout, secant: bool) {
        if offset <= self.fail.offset || offset >= self.pass.offset {
            return;
        }
        let passes = sample.verdict.degradation;
        let end = End { offset, residual: residual(sample, pushout) };
        let (moved, kept) = if passes { (&mut self.pass, &mut self.fail) } else { (&mut self.fail, &mut self.pass) };
        let before = moved.residual;
        *moved = end;
        if !secant {
            self.last = None;
            return;
        }

        // An end left behind twice is scaled down, or the chord keeps landing beside the end
        // that moves. The factor is Anderson-Björck's, smallest when the moving end barely
        // improves, and one half where that gives nothing.
        if self.last == Some(passes) {
            let factor = match (end.residual, before) {
                (Some(now), Some(before)) if 1.0 - now / before > 0.0 => 1.0 - now / before,
                _ => 0.5,
            };
            kept.residual = kept.residual.map(|value| factor * value);
        }
        self.last = Some(passes);
    }
}

fn close_pushout(runs: &mut Runs, start: (f64, f64), limits: &Limits) -> Result<Boundary> {
    let pushout = runs.pushout.context("pushout search without a deadline")?;
    let (fail, pass) = straddle(runs, Criterion::Degradation, start, limits)?;
    let end = |runs: &mut Runs, offset: f64| -> Result<End> { Ok(End { offset, residual: residual(&runs.at(offset)?, &pushout) }) };
    let mut bracket = Bracket { fail: end(runs, fail)?, pass: end(runs, pass)?, last: None };

    let half = 0.5 * limits.resolution;
    let mut halvings = 0;
    let mut previous: Option<f64> = None;
    while bracket.width() > limits.resolution && halvings < limits.max_halvings {
        // A chord step is taken only while enough runs remain for a bisection to close the
        // bracket after it and a finish, so a curve the chord fits badly still closes.
        let needed = (bracket.width() / limits.resolution).log2().ceil() as u32;
        let chord = if limits.max_halvings - halvings >= needed + 2 { secant(&bracket.fail, &bracket.pass) } else { None };

        // no usable chord: bisect
        let Some(estimate) = chord else {
            let middle = 0.5 * (bracket.fail.offset + bracket.pass.offset);
            let sample = runs.at(middle)?;
            bracket.take(middle, &sample, &pushout, false);
            halvings += 1;
            previous = None;
            continue;
        };

        // Two estimates in a row agree, so test the boundary directly. The probes are
        // clipped to the bracket, and a clipped probe is a run already made.
        if previous.is_some_and(|last| (estimate - last).abs() <= half) {
            let lower = (estimate - half).max(bracket.fail.offset);
            let upper = (estimate + half).min(bracket.pass.offset);
            let (fail, pass) = (bracket.fail.offset, bracket.pass.offset);
            let lower_sample = runs.at(lower)?;
            let upper_sample = runs.at(upper)?;
            halvings += [lower, upper].iter().filter(|probe| **probe > fail && **probe < pass).count() as u32;
            if upper_sample.verdict.degradation && !lower_sample.verdict.degradation {
                return Ok(Boundary { pass: upper, fail: lower, halvings });
            }
            bracket.take(lower, &lower_sample, &pushout, true);
            bracket.take(upper, &upper_sample, &pushout, true);
            previous = None;
            continue;
        }

        let sample = runs.at(estimate)?;
        bracket.take(estimate, &sample, &pushout, true);
        halvings += 1;
        previous = Some(estimate);
    }
    Ok(Boundary { pass: bracket.pass.offset, fail: bracket.fail.offset, halvings })
}

/// How far a bracket's passing end lies below the pushout bracket's failing end (s),
/// negative where it reaches past it.
fn below((_, pass): (f64, f64), (pushout_fail, _): (f64, f64)) -> f64 {
    pushout_fail - pass
}

/// Width to which pass-fail closes, given its bracket and the pushout bracket (the glitch
/// bound's with no output edge). Only a bracket lying more than `NEAR` below pushout closes
/// coarse. Anywhere else pass-fail may be the larger criterion, which the Liberty carries.
fn pass_fail_width(bracket: (f64, f64), pushout: (f64, f64), limits: &Limits) -> f64 {
    if below(bracket, pushout) > NEAR {
        COARSE_RESOLUTION
    } else {
        limits.resolution
    }
}

/// The bracket narrowed by runs already made inside it: its passing end moves to the lowest
/// pass, then its failing end to the highest fail below that.
fn narrowed((fail, pass): (f64, f64), verdicts: &[(f64, bool)]) -> (f64, f64) {
    let inside = || verdicts.iter().filter(|(offset, _)| *offset > fail && *offset < pass);
    let pass = inside().filter(|(_, passes)| *passes).map(|(offset, _)| *offset).fold(pass, f64::min);
    let fail = inside().filter(|(offset, passes)| !*passes && *offset < pass).map(|(offset, _)| *offset).fold(fail, f64::max);
    (fail, pass)
}

fn close_pass_fail(runs: &mut Runs, start: (f64, f64), pushout: (f64, f64), limits: &Limits) -> Result<Boundary> {
    close_by_bisection(runs, Criterion::PassFail, start, &|bracket| pass_fail_width(bracket, pushout, limits), limits)
}

/// Straddles the boundary of `criterion`, narrows the bracket to the runs already made, and
/// bisects it down to `width` of the bracket.
fn close_by_bisection(runs: &mut Runs, criterion: Criterion, start: (f64, f64), width: &dyn Fn((f64, f64)) -> f64, limits: &Limits) -> Result<Boundary> {
    let straddled = straddle(runs, criterion, start, limits)?;
    let verdicts: Vec<(f64, bool)> = runs.seen.iter().map(|(offset, sample)| (*offset, criterion.passes(sample))).collect();
    let (mut fail, mut pass) = narrowed(straddled, &verdicts);

    let mut halvings = 0;
    while pass - fail > width((fail, pass)) && halvings < limits.max_halvings {
        let middle = 0.5 * (fail + pass);
        if criterion.passes(&runs.at(middle)?) {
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
/// ±8, ±16 ps on the side that needs it, and the last step stops at the reach limit.
fn straddle(runs: &mut Runs, criterion: Criterion, start: (f64, f64), limits: &Limits) -> Result<(f64, f64)> {
    let centre = 0.5 * (start.0 + start.1);
    let widen = |end: f64| centre + (2.0 * (end - centre)).clamp(-limits.max_reach, limits.max_reach);
    let (mut low, mut high) = start;
    loop {
        let low_passes = criterion.passes(&runs.at(low)?);
        let high_passes = criterion.passes(&runs.at(high)?);
        if !low_passes && high_passes {
            return Ok((low, high));
        }
        let wider_low = if low_passes { widen(low) } else { low };
        let wider_high = if high_passes { high } else { widen(high) };
        if (low_passes && wider_low == low) || (!high_passes && wider_high == high) {
            bail!(
                "{} search: no boundary within the widening limit {:e} s of {centre:e} s: \
                 low end {low:e} s gives {}, high end {high:e} s gives {} \
                 (the low end must fail and the high end must pass)",
                criterion.name(),
                limits.max_reach,
                word(low_passes),
                word(high_passes),
            );
        }
        (low, high) = (wider_low, wider_high);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;

    const PASS_FAIL_EDGE: f64 = 31.37e-12;
    const DEGRADATION_EDGE: f64 = 36.02e-12;
    const REFERENCE: f64 = 300e-12;
    /// 10% pushout
    const DEADLINE: f64 = 330e-12;
    const PUSHOUT: Pushout = Pushout { reference: REFERENCE, deadline: DEADLINE };
    const REACH: f64 = 2e-9;

    fn limits() -> Limits {
        Limits::standard(REACH)
    }

    fn reach(max_reach: f64) -> Limits {
        Limits::standard(max_reach)
    }

    /// Degradation as a step: no crossing below its edge, the reference delay above it.
    fn step(pass_fail_edge: f64, degradation_edge: f64) -> impl FnMut(f64) -> Result<Sample> {
        move |offset| {
            let degradation = offset >= degradation_edge;
            let delay = degradation.then_some(REFERENCE);
            Ok(Sample { verdict: Verdict { pass_fail: offset >= pass_fail_edge, degradation }, delay })
        }
    }

    /// Delay of reference + k / (offset - pole), through the deadline at `degradation_edge`,
    /// and no crossing at or below the pole.
    fn hyperbola(pass_fail_edge: f64, degradation_edge: f64, pole: f64) -> impl FnMut(f64) -> Result<Sample> {
        let k = (DEADLINE - REFERENCE) * (degradation_edge - pole);
        move |offset| {
            let delay = (offset > pole).then(|| REFERENCE + k / (offset - pole));
            let degradation = matches!(delay, Some(d) if d <= DEADLINE);
            Ok(Sample { verdict: Verdict { pass_fail: offset >= pass_fail_edge, degradation }, delay })
        }
    }

    fn logged<'a>(offsets: &'a mut Vec<f64>, mut inner: impl FnMut(f64) -> Result<Sample> + 'a) -> impl FnMut(f64) -> Result<Sample> + 'a {
        move |offset| {
            offsets.push(offset);
            inner(offset)
        }
    }

    fn same(values: &[f64], expected: &[f64]) {
        assert_eq!(values.len(), expected.len(), "{values:?}");
        assert!(values.iter().zip(expected).all(|(value, expected)| (value - expected).abs() < 1e-24), "{values:?}");
    }

    /// Both ends within `width` of the edge, on their own sides.
    fn closes_on(boundary: Boundary, edge: f64, width: f64) {
        assert!(boundary.pass >= edge && boundary.pass - edge <= width, "{boundary:?} against {edge:e}");
        assert!(boundary.fail < edge && edge - boundary.fail <= width, "{boundary:?} against {edge:e}");
    }

    #[test]
    fn finds_both_edges_of_a_step() {
        let mut offsets = Vec::new();
        let found = search(&mut logged(&mut offsets, step(PASS_FAIL_EDGE, DEGRADATION_EDGE)), start_bracket(None), PUSHOUT, &limits()).unwrap();

        // 4.65 ps apart, so pass-fail closes to 0.5 ps
        closes_on(found.degradation, DEGRADATION_EDGE, RESOLUTION);
        closes_on(found.pass_fail, PASS_FAIL_EDGE, COARSE_RESOLUTION);
        assert!(found.pass_fail.pass - found.pass_fail.fail > RESOLUTION);

        // every offset simulated once
        let mut sorted = offsets.clone();
        sorted.sort_by(f64::total_cmp);
        sorted.dedup();
        assert_eq!(sorted.len(), offsets.len());
        assert_eq!(found.runs, offsets.len());
    }

    #[test]
    fn criteria_share_runs() {
        let shared = search(&mut step(PASS_FAIL_EDGE, DEGRADATION_EDGE), start_bracket(None), PUSHOUT, &limits()).unwrap();
        let pass_fail_alone = search(&mut step(PASS_FAIL_EDGE, PASS_FAIL_EDGE), start_bracket(None), PUSHOUT, &limits()).unwrap();
        let degradation_alone = search(&mut step(DEGRADATION_EDGE, DEGRADATION_EDGE), start_bracket(None), PUSHOUT, &limits()).unwrap();
        assert!(
            shared.runs < pass_fail_alone.runs + degradation_alone.runs,
            "{} shared against {} + {}",
            shared.runs,
            pass_fail_alone.runs,
            degradation_alone.runs
        );
        assert!(shared.runs > degradation_alone.runs && shared.runs > pass_fail_alone.runs);
    }

    #[test]
    fn resolution_limit() {
        // exactly 0.1 ps wide: no halving
        let found = search(&mut step(0.5e-13, 0.5e-13), (0.0, 1e-13), PUSHOUT, &limits()).unwrap();
        assert_eq!(found.degradation.halvings, 0);
        assert_eq!(found.pass_fail.halvings, 0);
        assert_eq!(found.runs, 2);

        // 0.1001 ps wide: one halving, which pass-fail shares
        let found = search(&mut step(0.5e-13, 0.5e-13), (0.0, 1.001e-13), PUSHOUT, &limits()).unwrap();
        assert_eq!(found.degradation.halvings, 1);
        assert_eq!(found.pass_fail.halvings, 0);
        assert!(found.pass_fail.pass - found.pass_fail.fail <= RESOLUTION);
        assert_eq!(found.runs, 3);

        // pass-fail about 2.5 ps below pushout: exactly 0.5 ps wide stops, 0.5005 ps halves
        for (width, halvings) in [(0.5e-12, 0), (0.5005e-12, 1)] {
            let found = search(&mut step(0.25e-12, 3e-12), (0.0, width), PUSHOUT, &reach(8e-12)).unwrap();
            assert_eq!(found.pass_fail.halvings, halvings, "{found:?}");
        }
    }

    #[test]
    fn halving_limit() {
        // after 23 halvings 0.15 ps remain, so the 24th is made and reaches resolution
        let width = 1.5e-13 * 2f64.powi(23);
        let edge = 0.3 * width;
        let found = search(&mut step(edge, edge), (0.0, width), PUSHOUT, &reach(width)).unwrap();
        assert_eq!(found.degradation.halvings, 24);
        assert!(found.degradation.pass - found.degradation.fail <= RESOLUTION);

        // After 24 halvings 0.3 ps remain and the search stops there. Pass-fail starts from
        // that bracket and closes it in two more.
        let width = 3e-13 * 2f64.powi(24);
        let edge = 0.3 * width;
        let found = search(&mut step(edge, edge), (0.0, width), PUSHOUT, &reach(width)).unwrap();
        assert_eq!(found.degradation.halvings, 24);
        assert!(found.degradation.pass - found.degradation.fail > RESOLUTION);
        assert!(found.degradation.pass >= edge && found.degradation.fail < edge);
        assert_eq!(found.pass_fail.halvings, 2);
        closes_on(found.pass_fail, edge, RESOLUTION);
        assert_eq!(found.runs, 2 + 24 + 2);

        // a lower limit stops pass-fail too: 32, 48, 40 ps for pushout, then 16, 8, 12 ps
        let three = Limits { max_halvings: 3, ..limits() };
        let mut offsets = Vec::new();
        let found = search(&mut logged(&mut offsets, step(10e-12, 40e-12)), (0.0, 64e-12), PUSHOUT, &three).unwrap();
        assert_eq!((found.degradation.halvings, found.pass_fail.halvings), (3, 3));
        let ends = [found.degradation.fail, found.degradation.pass, found.pass_fail.fail, found.pass_fail.pass];
        same(&ends, &[32e-12, 40e-12, 8e-12, 12e-12]);
        same(&offsets, &[0.0, 64e-12, 32e-12, 48e-12, 40e-12, 16e-12, 8e-12, 12e-12]);
    }

    #[test]
    fn widening_reach() {
        // ±4 ps widened to a reach of 32 ps
        let start = start_bracket(Some(0.0));

        let found = search(&mut step(31.9e-12, 31.9e-12), start, PUSHOUT, &reach(32e-12)).unwrap();
        closes_on(found.degradation, 31.9e-12, RESOLUTION);
        closes_on(found.pass_fail, 31.9e-12, RESOLUTION);
        let error = search(&mut step(32.1e-12, 32.1e-12), start, PUSHOUT, &reach(32e-12)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("degradation search"), "{text}");
        assert!(text.contains("widening limit 3.2e-11 s"), "{text}");
        assert!(text.contains("high end 3.2e-11 s gives fail"), "{text}");
        assert!(text.contains("low end -4e-12 s gives fail"), "{text}");

        // low side
        let found = search(&mut step(-31.9e-12, -31.9e-12), start, PUSHOUT, &reach(32e-12)).unwrap();
        closes_on(found.degradation, -31.9e-12, RESOLUTION);
        let error = search(&mut step(-32.1e-12, -32.1e-12), start, PUSHOUT, &reach(32e-12)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("low end -3.2e-11 s gives pass, high end 4e-12 s gives pass"), "{text}");

        // a limit between doublings is reached exactly: ±4 ps, 8, 16, then 20 ps
        let mut offsets = Vec::new();
        search(&mut logged(&mut offsets, step(19.9e-12, 19.9e-12)), start, PUSHOUT, &reach(20e-12)).unwrap();
        assert_eq!(&offsets[..5], &[-4e-12, 4e-12, 8e-12, 16e-12, 20e-12]);
        assert!(search(&mut step(20.1e-12, 20.1e-12), start, PUSHOUT, &reach(20e-12)).is_err());
    }

    /// Both criteria as steps with no delay behind either, as an arc with no output edge gives them.
    fn quiet_step(pass_fail_edge: f64, glitch_edge: f64) -> impl FnMut(f64) -> Result<Sample> {
        move |offset| Ok(Sample { verdict: Verdict { pass_fail: offset >= pass_fail_edge, degradation: offset >= glitch_edge }, delay: None })
    }

    #[test]
    fn no_edge_search_bisects_both_criteria() {
        // the glitch bound 229 ps past pass-fail, as on edfxtp_1's DE setup falling
        let (pass_fail, glitch) = (138.07e-12, 366.7e-12);
        let mut offsets = Vec::new();
        let found = search_no_edge(&mut logged(&mut offsets, quiet_step(pass_fail, glitch)), start_bracket(None), &limits()).unwrap();
        closes_on(found.degradation, glitch, RESOLUTION);
        closes_on(found.pass_fail, pass_fail, COARSE_RESOLUTION);
        assert_eq!(liberty_value(&found), found.degradation.pass);
        let mut sorted = offsets.clone();
        sorted.sort_by(f64::total_cmp);
        sorted.dedup();
        assert_eq!((sorted.len(), found.runs), (offsets.len(), offsets.len()));

        // pass-fail the larger, within 2 ps of the glitch bracket and 3 ps past it: both close to 0.1 ps
        for pass_fail in [40.55e-12, 42.2e-12] {
            let found = search_no_edge(&mut quiet_step(pass_fail, 39.2e-12), start_bracket(Some(38e-12)), &limits()).unwrap();
            closes_on(found.degradation, 39.2e-12, RESOLUTION);
            closes_on(found.pass_fail, pass_fail, RESOLUTION);
            assert!(found.pass_fail.pass - found.pass_fail.fail <= RESOLUTION + 1e-24, "{found:?}");
            assert_eq!(liberty_value(&found), found.pass_fail.pass);
        }
    }

    #[test]
    fn no_edge_search_needs_no_delay_and_the_edge_search_refuses_none() {
        // a degradation pass with no output crossing is the normal case with no edge, and an
        // inconsistent run with one
        assert!(search_no_edge(&mut quiet_step(10e-12, 20e-12), start_bracket(None), &limits()).is_ok());
        let error = format!("{:#}", search(&mut quiet_step(10e-12, 20e-12), start_bracket(None), PUSHOUT, &limits()).unwrap_err());
        assert!(error.contains("gives degradation pass with delay None"), "{error}");
    }

    #[test]
    fn no_edge_search_fails_without_a_boundary() {
        // both ends pass, as with a preamble that leaves D at Q: widened to the limit, then refused
        let error = format!("{:#}", search_no_edge(&mut quiet_step(-1.0, -1.0), start_bracket(Some(0.0)), &reach(32e-12)).unwrap_err());
        assert!(error.contains("degradation search") && error.contains("low end -3.2e-11 s gives pass, high end 4e-12 s gives pass"), "{error}");
        let error = format!("{:#}", search_no_edge(&mut quiet_step(1.0, 1.0), start_bracket(Some(0.0)), &reach(32e-12)).unwrap_err());
        assert!(error.contains("high end 3.2e-11 s gives fail"), "{error}");
        assert!(search_no_edge(&mut quiet_step(0.0, 0.0), (1e-12, 1e-12), &limits()).is_err());
        let error = format!("{:#}", search_no_edge(&mut |_| anyhow::bail!("no run"), start_bracket(None), &limits()).unwrap_err());
        assert!(error.contains("no run"), "{error}");
    }

    #[test]
    fn boundary_outside_first_bracket() {
        // the kit's ss setup of sdfrtp_1 at ordinary slews and a 6 ns window
        let edge = 2.39e-9;
        let limit = reach_limit(0.1e-9, 0.1e-9, 6e-9);
        let found = search(&mut hyperbola(edge - 4e-12, edge, edge - 5e-12), start_bracket(None), PUSHOUT, &reach(limit)).unwrap();
        closes_on(found.degradation, edge, RESOLUTION);
        closes_on(found.pass_fail, edge - 4e-12, COARSE_RESOLUTION);

        // the same boundary past a 2 ns limit
        let error = search(&mut hyperbola(edge - 4e-12, edge, edge - 5e-12), start_bracket(None), PUSHOUT, &reach(2e-9)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("low end -1e-9 s gives fail, high end 2e-9 s gives fail"), "{text}");
        assert!(text.contains("limit 2e-9 s"), "{text}");
    }

    #[test]
    fn reach_limit_adds_spans_and_window() {
        assert!((reach_limit(0.1e-9, 0.2e-9, 1e-9) - 3.6e-9).abs() < 1e-21);
        assert!((reach_limit(0.0, 0.0, 0.0) - 1e-9).abs() < 1e-21);
        // short ramps and window at tt still reach 2.39 ns
        assert!(reach_limit(0.05e-9, 0.05e-9, 0.6e-9) > 2.39e-9);
    }

    #[test]
    fn widening_moves_only_the_wrong_end() {
        let mut offsets = Vec::new();
        search(&mut logged(&mut offsets, step(10e-12, 10e-12)), start_bracket(Some(0.0)), PUSHOUT, &reach(32e-12)).unwrap();
        assert_eq!(&offsets[..4], &[-4e-12, 4e-12, 8e-12, 16e-12]);
    }

    #[test]
    fn each_criterion_widens_alone() {
        // degradation boundary above the start bracket, pass-fail inside it
        let found = search(&mut step(1e-12, 6e-12), start_bracket(Some(0.0)), PUSHOUT, &reach(8e-12)).unwrap();
        closes_on(found.pass_fail, 1e-12, COARSE_RESOLUTION);
        closes_on(found.degradation, 6e-12, RESOLUTION);

        // pass-fail boundary below the start bracket
        let found = search(&mut step(-6e-12, 1e-12), start_bracket(Some(0.0)), PUSHOUT, &reach(8e-12)).unwrap();
        closes_on(found.pass_fail, -6e-12, COARSE_RESOLUTION);
        closes_on(found.degradation, 1e-12, RESOLUTION);
    }

    #[test]
    fn low_end_passing_fails_at_the_limit() {
        let mut always = |_offset: f64| Ok(Sample { verdict: Verdict { pass_fail: true, degradation: true }, delay: Some(REFERENCE) });
        let error = search(&mut always, start_bracket(None), PUSHOUT, &reach(2e-9)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("degradation search"), "{text}");
        assert!(text.contains("low end -2e-9 s gives pass, high end 1e-9 s gives pass"), "{text}");

        // pass-fail alone wrong
        let mut early = |offset: f64| Ok(Sample { verdict: Verdict { pass_fail: true, degradation: offset > 0.0 }, delay: (offset > 0.0).then_some(REFERENCE) });
        let error = search(&mut early, start_bracket(None), PUSHOUT, &reach(2e-9)).unwrap_err();
        assert!(format!("{error:#}").contains("pass-fail search"), "{error:#}");
    }

    #[test]
    fn failed_run_fails_the_search() {
        let mut inner = hyperbola(PASS_FAIL_EDGE, DEGRADATION_EDGE, PASS_FAIL_EDGE);
        let mut run = |offset: f64| {
            if offset > 0.0 && offset < 1e-10 {
                Err(anyhow!("ngspice stopped"))
            } else {
                inner(offset)
            }
        };
        let error = search(&mut run, start_bracket(None), PUSHOUT, &limits()).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("ngspice stopped") && text.contains("run at data offset"), "{text}");
    }

    #[test]
    fn garbled_input() {
        let mut run = step(0.0, 0.0);
        let start = (-1e-12, 1e-12);
        assert!(search(&mut run, (1e-12, -1e-12), PUSHOUT, &limits()).is_err());
        assert!(search(&mut run, (f64::NAN, 1e-12), PUSHOUT, &limits()).is_err());
        assert!(search(&mut run, (-1e-12, f64::INFINITY), PUSHOUT, &limits()).is_err());

        for resolution in [0.0, -1e-13, f64::NAN, 0.51e-12] {
            assert!(search(&mut run, start, PUSHOUT, &Limits { resolution, ..limits() }).is_err(), "{resolution:e}");
        }
        assert!(search(&mut run, start, PUSHOUT, &Limits { resolution: 0.5e-12, ..limits() }).is_ok());

        // the limit must cover the start bracket
        assert!(search(&mut run, start, PUSHOUT, &reach(0.99e-12)).is_err());
        assert!(search(&mut run, start, PUSHOUT, &reach(1e-12)).is_ok());
        assert!(search(&mut run, start, PUSHOUT, &reach(f64::NAN)).is_err());
        assert!(search(&mut run, start, PUSHOUT, &reach(f64::INFINITY)).is_err());

        for (reference, deadline) in [(REFERENCE, REFERENCE), (REFERENCE, 0.9 * REFERENCE), (0.0, DEADLINE), (f64::NAN, DEADLINE), (REFERENCE, f64::NAN)] {
            assert!(search(&mut run, start, Pushout { reference, deadline }, &limits()).is_err(), "{reference:e} {deadline:e}");
        }
    }

    #[test]
    fn garbled_samples() {
        let start = start_bracket(Some(0.0));

        // degradation that disagrees with the delay either way, a pass without a crossing, and
        // a delay that is not a number
        for (delay, degradation) in [(Some(DEADLINE * 1.001), true), (Some(DEADLINE * 0.999), false), (None, true), (Some(f64::NAN), false)] {
            let mut run = |offset: f64| {
                let sample = step(0.0, 0.0)(offset)?;
                Ok(if offset > 0.0 { Sample { verdict: Verdict { degradation, ..sample.verdict }, delay } } else { sample })
            };
            let error = search(&mut run, start, PUSHOUT, &limits()).unwrap_err();
            assert!(format!("{error:#}").contains("run at data offset 4e-12 s gives"), "{error:#}");
        }
    }

    #[test]
    fn pushout_deadline_from_percent() {
        let pushout = Pushout::from_percent(REFERENCE, 10.0);
        assert_eq!(pushout.reference, REFERENCE);
        assert!((pushout.deadline - DEADLINE).abs() < 1e-24);
    }

    #[test]
    fn island_is_skipped_when_no_run_lands_in_it() {
        // a passing island below the real edge, both criteria
        let mut curve = hyperbola(PASS_FAIL_EDGE, DEGRADATION_EDGE, PASS_FAIL_EDGE);
        let mut run = |offset: f64| {
            if offset > -0.7e-9 && offset < -0.6e-9 {
                Ok(Sample { verdict: Verdict { pass_fail: true, degradation: true }, delay: Some(REFERENCE) })
            } else {
                curve(offset)
            }
        };
        let found = search(&mut run, start_bracket(None), PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, DEGRADATION_EDGE, RESOLUTION);
        closes_on(found.pass_fail, PASS_FAIL_EDGE, COARSE_RESOLUTION);
    }

    #[test]
    fn island_in_the_bracket_is_followed() {
        // a midpoint lands in the island, so both criteria close on its lower edge
        let island = (-0.5e-12, 0.5e-12);
        let mut curve = hyperbola(PASS_FAIL_EDGE, DEGRADATION_EDGE, PASS_FAIL_EDGE);
        let mut run = |offset: f64| {
            if offset > island.0 && offset < island.1 {
                Ok(Sample { verdict: Verdict { pass_fail: true, degradation: true }, delay: Some(REFERENCE) })
            } else {
                curve(offset)
            }
        };
        let found = search(&mut run, start_bracket(None), PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, island.0, RESOLUTION);
        closes_on(found.pass_fail, island.0, RESOLUTION);
    }

    #[test]
    fn secant_converges_on_a_hyperbola() {
        // Pole 5 ps below the boundary. From ±4 ps a bisection needs 7 halvings a criterion,
        // 16 runs in all.
        let edge = 36.02e-12;
        let start = start_bracket(Some(edge + 1.3e-12));
        let mut offsets = Vec::new();
        let found = search(&mut logged(&mut offsets, hyperbola(edge - 4.6e-12, edge, edge - 5e-12)), start, PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, edge, RESOLUTION);
        closes_on(found.pass_fail, edge - 4.6e-12, COARSE_RESOLUTION);
        assert!(found.degradation.halvings <= 2, "{found:?} {offsets:?}");
        assert!(found.runs <= 8, "{found:?} {offsets:?}");
    }

    #[test]
    fn secant_from_a_wide_bracket() {
        // ±1 ns around a boundary 5 ps above the pole, where a bisection needs 15 halvings
        let edge = 36.02e-12;
        let mut run = hyperbola(edge - 4.6e-12, edge, edge - 5e-12);
        let found = search(&mut run, start_bracket(None), PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, edge, RESOLUTION);
        assert!(found.degradation.halvings <= 8, "{found:?}");
    }

    #[test]
    fn secant_falls_back_without_a_chord() {
        let start = start_bracket(Some(0.0));
        let limits = reach(8e-12);
        let midpoint_next = |offsets: &[f64]| offsets[2] == 0.0;

        // passing end exactly at the deadline: the chord lands on it
        let mut offsets = Vec::new();
        let mut run = |offset: f64| {
            let delay = if offset >= 4e-12 { DEADLINE } else { DEADLINE + 1e-12 };
            Ok(Sample { verdict: Verdict { pass_fail: offset >= -6e-12, degradation: delay <= DEADLINE }, delay: Some(delay) })
        };
        let found = search(&mut logged(&mut offsets, &mut run), start, PUSHOUT, &limits).unwrap();
        assert!(midpoint_next(&offsets), "{offsets:?}");
        closes_on(found.degradation, 4e-12, RESOLUTION);

        // crossings at both ends: a secant step
        let mut offsets = Vec::new();
        search(&mut logged(&mut offsets, hyperbola(-3e-12, 1e-12, -5e-12)), start, PUSHOUT, &limits).unwrap();
        assert!(!midpoint_next(&offsets), "{offsets:?}");

        // passing end at the reference delay
        let mut offsets = Vec::new();
        let mut curve = hyperbola(-3e-12, 1e-12, -5e-12);
        let mut run = |offset: f64| {
            let sample = curve(offset)?;
            Ok(if offset >= 4e-12 { Sample { delay: Some(REFERENCE), ..sample } } else { sample })
        };
        let found = search(&mut logged(&mut offsets, &mut run), start, PUSHOUT, &limits).unwrap();
        assert!(midpoint_next(&offsets), "{offsets:?}");
        closes_on(found.degradation, 1e-12, RESOLUTION);

        // failing end without a crossing
        let mut offsets = Vec::new();
        let found = search(&mut logged(&mut offsets, hyperbola(-3e-12, 1e-12, -4e-12)), start, PUSHOUT, &limits).unwrap();
        assert!(midpoint_next(&offsets), "{offsets:?}");
        closes_on(found.degradation, 1e-12, RESOLUTION);
    }

    #[test]
    fn creeping_end_is_released() {
        // Pushout falls off far faster than 1 / (offset - pole), so the chord from a distant
        // passing end creeps up from the failing end until that end is scaled down.
        let (pole, edge) = (30e-12, 35e-12);
        let k = (DEADLINE - REFERENCE) * (edge - pole);
        let mut run = |offset: f64| {
            let delay = (offset > pole).then(|| REFERENCE + k / (offset - pole) * (-(offset - edge) / 5e-12).exp());
            let degradation = matches!(delay, Some(d) if d <= DEADLINE);
            Ok(Sample { verdict: Verdict { pass_fail: offset >= pole, degradation }, delay })
        };
        let found = search(&mut run, start_bracket(None), PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, edge, RESOLUTION);
        // a bisection of the ±1 ns bracket needs 15
        assert!(found.degradation.halvings <= 13, "{found:?}");
    }

    #[test]
    fn finish_probes() {
        // the probes straddle the boundary: a 0.1 ps bracket about the estimate
        let edge = 36.02e-12;
        let mut offsets = Vec::new();
        let found = search(&mut logged(&mut offsets, hyperbola(edge - 4.6e-12, edge, edge - 5e-12)), start_bracket(Some(edge)), PUSHOUT, &limits()).unwrap();
        let (fail, pass) = (found.degradation.fail, found.degradation.pass);
        assert!(pass - fail <= RESOLUTION + 1e-24, "{found:?}");
        assert!(offsets[..5].contains(&fail) && offsets[..5].contains(&pass), "{offsets:?}");

        // Below the edge the pushout stays 0.01 ps past the deadline, so the estimates creep up
        // from the failing end and agree long before they reach the edge. The probes fail, and
        // the search goes on to close by bisection within its halvings.
        let edge = 36e-12;
        let mut offsets = Vec::new();
        let mut run = |offset: f64| {
            let delay = REFERENCE + if offset < edge { DEADLINE - REFERENCE + 0.01e-12 } else { 10e-12 };
            Ok(Sample { verdict: Verdict { pass_fail: offset >= 33e-12, degradation: delay <= DEADLINE }, delay: Some(delay) })
        };
        let found = search(&mut logged(&mut offsets, &mut run), start_bracket(Some(edge - 2e-12)), PUSHOUT, &limits()).unwrap();
        closes_on(found.degradation, edge, RESOLUTION);
        assert!(found.degradation.halvings <= MAX_HALVINGS, "{found:?}");

        // the second estimate lies within 0.01 ps of the first chord run, so the next run is its upper probe
        let step = offsets[3] - offsets[2];
        assert!(step > 0.5 * RESOLUTION && step < 0.5 * RESOLUTION + 0.01e-12 && offsets[3] < edge, "{offsets:?}");
    }

    #[test]
    fn distance_below_pushout() {
        let pushout = (36.0e-12, 36.1e-12);
        assert!((below((30e-12, 34e-12), pushout) - 2e-12).abs() < 1e-24);
        assert!((below((30e-12, 36.05e-12), pushout) + 0.05e-12).abs() < 1e-24);
        // above pushout the distance is negative
        assert!((below((38.1e-12, 39e-12), pushout) + 3e-12).abs() < 1e-24);
    }

    #[test]
    fn pass_fail_width_rule() {
        let pushout = (36.0e-12, 36.1e-12);
        let limits = limits();

        // just inside and just past 2 ps below the pushout bracket
        assert_eq!(pass_fail_width((33.5e-12, 34.01e-12), pushout, &limits), RESOLUTION);
        assert_eq!(pass_fail_width((33.5e-12, 33.99e-12), pushout, &limits), COARSE_RESOLUTION);

        // reaching into it, or 1.9, 2.1 and 3 ps above it
        assert_eq!(pass_fail_width((35.9e-12, 36.05e-12), pushout, &limits), RESOLUTION);
        for above in [1.9e-12, 2.1e-12, 3e-12] {
            let fail = pushout.1 + above;
            assert_eq!(pass_fail_width((fail, fail + 0.4e-12), pushout, &limits), RESOLUTION, "{above:e} s above");
        }
    }

    #[test]
    fn pass_fail_closes_by_distance() {
        // A pass-fail edge 1.9 ps below the pushout bracket closes to 0.1 ps, and one 2.5 ps
        // below it to 0.5 ps.
        let edge = 36.02e-12;
        for (distance, width) in [(1.9e-12, RESOLUTION), (2.5e-12, COARSE_RESOLUTION)] {
            let pass_fail_edge = edge - 0.05e-12 - distance;
            let found = search(&mut hyperbola(pass_fail_edge, edge, edge - 5e-12), start_bracket(Some(edge)), PUSHOUT, &limits()).unwrap();
            closes_on(found.pass_fail, pass_fail_edge, width);
            let pushout = (found.degradation.fail, found.degradation.pass);
            let bracket = (found.pass_fail.fail, found.pass_fail.pass);
            if width == COARSE_RESOLUTION {
                assert!(found.pass_fail.pass - found.pass_fail.fail > RESOLUTION, "{found:?}");
                assert!(below(bracket, pushout) > NEAR, "{found:?}");
            } else {
                assert!(below(bracket, pushout) <= NEAR, "{found:?}");
            }
        }
    }

    #[test]
    fn pass_fail_above_pushout_closes_fine() {
        // pass-fail is then the value written, so it closes to 0.1 ps however far above it lies
        let edge = 36.02e-12;
        for above in [1.9e-12, 2.1e-12, 3e-12] {
            let pass_fail_edge = edge + above;
            for start in [start_bracket(Some(edge)), start_bracket(None)] {
                let found = search(&mut hyperbola(pass_fail_edge, edge, edge - 5e-12), start, PUSHOUT, &limits()).unwrap();
                closes_on(found.degradation, edge, RESOLUTION);
                closes_on(found.pass_fail, pass_fail_edge, RESOLUTION);
                assert!(found.pass_fail.pass - found.pass_fail.fail <= RESOLUTION + 1e-24, "{above:e} s above: {found:?}");
                assert_eq!(liberty_value(&found), found.pass_fail.pass, "{above:e} s above");
            }
        }
    }

    #[test]
    fn runs_inside_narrow_the_bracket() {
        let runs = [(-3e-12, false), (-1e-12, false), (1e-12, true), (2e-12, false), (3e-12, true), (6e-12, true)];
        let mut reversed = runs;
        reversed.reverse();
        for verdicts in [&runs[..], &reversed[..]] {
            // a fail above the lowest pass is left out, and runs outside change nothing
            same(&<[f64; 2]>::from(narrowed((-4e-12, 4e-12), verdicts)), &[-1e-12, 1e-12]);
            same(&<[f64; 2]>::from(narrowed((-2e-12, 0.5e-12), verdicts)), &[-1e-12, 0.5e-12]);
            same(&<[f64; 2]>::from(narrowed((1.5e-12, 2.5e-12), verdicts)), &[2e-12, 2.5e-12]);
        }
        assert_eq!(narrowed((-4e-12, 4e-12), &[]), (-4e-12, 4e-12));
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

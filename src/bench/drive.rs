// Drive calibration: the rung of the ladder and the shaping capacitor that give a target slew at a DUT pin.
use super::deck::{BenchSpec, LoadStyle, Rung, Values};
use super::run::Context;
use super::timeline::{span, Wave};
use crate::cells::CellSpec;
use crate::spice::{Edge, Rule, Trace, Tran};
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Calibrated slew must be within this share of the target.
pub const SLEW_TOLERANCE: f64 = 0.005;
/// Runs one calibration may take on the shaping capacitor.
pub const MAX_STEPS: usize = 40;
/// Normalized voltages at which the edge shape is recorded: every 1% of the swing. The
/// Liberty writes a subset of them, denser where the edge bends.
pub const SHAPE_SHARES: [f64; 101] = percent_steps();
/// The shape's ends are taken where the edge is this close to its rails.
pub const SHAPE_END: f64 = 0.002;

const fn percent_steps() -> [f64; 101] {
    let mut shares = [0.0; 101];
    let mut index = 0;
    while index < 101 {
        shares[index] = index as f64 / 100.0;
        index += 1;
    }
    shares
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Calibration {
    pub pin: String,
    pub edge: Edge,
    pub target: f64,
    pub rung: Rung,
    /// shaping capacitor (F)
    pub shaping: f64,
    /// measured slew at the pin (s)
    pub slew: f64,
    /// source 50% to pin 50% (s)
    pub delay: f64,
    /// times (s, from the start of the edge) at SHAPE_SHARES of the swing
    pub shape: Vec<f64>,
    pub runs: usize,
}

/// What one calibration run measures at the pin.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct EdgeAtPin {
    pub slew: f64,
    pub delay: f64,
    pub shape: Vec<f64>,
}

/// Halts once the pin has passed the far slew threshold and come within SHAPE_END of its rail.
struct EdgeDone {
    pin: String,
    rising: bool,
    level: f64,
}

impl Rule for EdgeDone {
    fn decided(&mut self, trace: &Trace) -> bool {
        match trace.series(&self.pin).ok().and_then(|s| s.last().copied()) {
            Some(v) => if self.rising { v >= self.level } else { v <= self.level },
            None => false,
        }
    }
    fn text(&self) -> String {
        format!("halt when {} {} {:.4} V", self.pin, if self.rising { "reaches" } else { "falls to" }, self.level)
    }
}

/// The bench of a calibration: the pin at its rung, every other input at the strongest rung
/// holding its level, outputs on a bare buf_1 input. It is the constraint bench of those rungs,
/// so a worker can go on from one to the other without loading again.
pub fn calibration_bench(cell: &CellSpec, pin: &str, rung: Rung) -> BenchSpec {
    let mut rungs = BTreeMap::new();
    for p in cell.inputs() {
        rungs.insert(p.clone(), if p == pin { rung } else { Rung::Inv16 });
    }
    BenchSpec {
        cell: cell.name.clone(),
        rungs,
        loads: cell.outputs.iter().map(|o| (o.clone(), LoadStyle::Buffered)).collect(),
        storage: cell.storage.keys().cloned().collect(),
        initial: cell.initial_levels(false),
    }
}

/// Levels the other inputs hold during a calibration of `pin`: the side states of the cell and
/// of the first constraint on the pin, else low.
fn held_levels(cell: &CellSpec, pin: &str) -> BTreeMap<String, bool> {
    let side = cell.constraint.iter().find(|c| c.pin == pin).map(|c| c.side.clone()).unwrap_or_default();
    cell.held_levels(&side)
}

fn measure_edge(ctx: &Context, cell: &CellSpec, pin: &str, edge: Edge, rung: Rung, shaping: f64, guess: f64) -> Result<EdgeAtPin> {
    let spec = calibration_bench(cell, pin, rung);
    let vdd = ctx.thresholds.vdd;
    let start = 0.2e-9;
    let stop = start + 4.0 * span(guess.max(10e-12)) + 2e-9;
    let mut sources = BTreeMap::new();
    let mut shapings = BTreeMap::new();
    for (p, level) in held_levels(cell, pin) {
        let wave = if p == pin { Wave { start: edge == Edge::Fall, edges: vec![(start, edge == Edge::Rise)] } } else { Wave::constant(level) };
        sources.insert(p.clone(), wave.pwl(vdd)?);
        shapings.insert(p.clone(), if p == pin { shaping } else { 0.0 });
    }
    let values = Values {
        sources,
        shaping: shapings,
        loads: cell.outputs.iter().map(|o| (o.clone(), 0.0)).collect(),
        tran: Tran { step: 1e-12, stop, max_step: super::timeline::max_step(guess.max(1e-12)), coarse: None },
    };
    let node = super::deck::node(pin);
    let rising = edge == Edge::Rise;
    let mut rule = EdgeDone { pin: node.clone(), rising, level: if rising { vdd * (1.0 - SHAPE_END) } else { vdd * SHAPE_END } };
    let thresholds = ctx.thresholds;
    ctx.simulate(&spec, &values, &mut rule, "drive edge at pin", |trace| {
        let (slew, middle) = thresholds.slew(trace, &node, edge, 0.0)?;
        let source = format!("source_{node}");
        let source_middle = trace.cross(&source, vdd * 0.5, edge, 0.0, 1).context("source never crosses 50%")?;
        let mut shape = Vec::new();
        for share in SHAPE_SHARES {
            let share = share.clamp(SHAPE_END, 1.0 - SHAPE_END);
            let level = if rising { vdd * share } else { vdd * (1.0 - share) };
            shape.push(trace.cross(&node, level, edge, 0.0, 1).with_context(|| format!("{node} never reaches {share} of its swing"))?);
        }
        let first = shape[0];
        Ok(EdgeAtPin { slew, delay: middle - source_middle, shape: shape.iter().map(|t| t - first).collect() })
    })
}

/// The slew a rung gives with no shaping capacitor: one run per pin, edge and rung.
pub fn bare(ctx: &Context, cell: &CellSpec, pin: &str, edge: Edge, rung: Rung) -> Result<EdgeAtPin> {
    measure_edge(ctx, cell, pin, edge, rung, 0.0, 10e-12)
}

/// The weakest rung whose bare slew reaches the target.
pub fn choose_rung(cell: &str, pin: &str, edge: Edge, target: f64, bare: &[(Rung, f64)]) -> Result<Rung> {
    for rung in Rung::LADDER {
        if let Some((_, slew)) = bare.iter().find(|(r, _)| *r == rung) {
            if *slew <= target * (1.0 + SLEW_TOLERANCE) {
                return Ok(rung);
            }
        }
    }
    let fastest = bare.iter().map(|(_, s)| *s).fold(f64::INFINITY, f64::min);
    bail!("{cell} pin {pin} {edge:?}: no rung of the driver ladder reaches a slew of {:.2} ps (the fastest gives {:.2} ps)", target * 1e12, fastest * 1e12)
}

pub fn within_tolerance(slew: f64, target: f64) -> bool {
    (slew - target).abs() <= SLEW_TOLERANCE * target
}

/// The shaping capacitor on the chosen rung that makes the slew at the pin the target
/// within SLEW_TOLERANCE.
pub fn calibrate(ctx: &Context, cell: &CellSpec, pin: &str, edge: Edge, target: f64, rung: Rung, bare: &EdgeAtPin) -> Result<Calibration> {
    calibrate_with(&cell.name, pin, edge, target, rung, bare, &mut |shaping| measure_edge(ctx, cell, pin, edge, rung, shaping, target))
}

/// The calibration search, with `run` measuring the edge at one shaping capacitor: the
/// capacitor is bracketed, then found by regula falsi (Illinois).
fn calibrate_with(cell: &str, pin: &str, edge: Edge, target: f64, rung: Rung, bare: &EdgeAtPin, run: &mut dyn FnMut(f64) -> Result<EdgeAtPin>) -> Result<Calibration> {
    let done = |shaping: f64, at: EdgeAtPin, runs: usize| Calibration { pin: pin.into(), edge, target, rung, shaping, slew: at.slew, delay: at.delay, shape: at.shape, runs };
    if within_tolerance(bare.slew, target) {
        return Ok(done(0.0, bare.clone(), 0));
    }
    if bare.slew > target {
        bail!("{cell} pin {pin} {edge:?}: rung {rung:?} gives {:.2} ps with no capacitor, slower than {:.2} ps", bare.slew * 1e12, target * 1e12);
    }
    let mut runs = 0;
    let (mut low_c, mut low_s) = (0.0, bare.slew);
    let (mut high_c, mut high_s);
    let mut trial = 5e-15;
    loop {
        let at = run(trial)?;
        runs += 1;
        if within_tolerance(at.slew, target) {
            return Ok(done(trial, at, runs));
        }
        if at.slew > target {
            (high_c, high_s) = (trial, at.slew);
            break;
        }
        (low_c, low_s) = (trial, at.slew);
        // slew grows about linearly with the capacitor
        let slope = (at.slew - bare.slew) / trial;
        trial = if slope > 0.0 { (trial + 1.3 * (target - at.slew) / slope).max(trial * 1.5) } else { trial * 4.0 };
        if runs >= MAX_STEPS {
            bail!("{cell} pin {pin} {edge:?}: no shaping capacitor up to {trial:e} F gives {:.2} ps", target * 1e12);
        }
    }
    let mut side = 0i8;
    loop {
        let c = high_c - (high_s - target) * (high_c - low_c) / (high_s - low_s);
        let c = if c <= low_c || c >= high_c { 0.5 * (low_c + high_c) } else { c };
        let at = run(c)?;
        runs += 1;
        let slew = at.slew;
        if within_tolerance(slew, target) {
            return Ok(done(c, at, runs));
        }
        if runs >= MAX_STEPS {
            bail!("{cell} pin {pin} {edge:?}: shaping capacitor for {:.2} ps not found in {MAX_STEPS} runs (last {:.3} ps at {c:e} F)", target * 1e12, slew * 1e12);
        }
        if slew > target {
            (high_c, high_s) = (c, slew);
            if side == 1 {
                low_s = target + (low_s - target) / 2.0;
            }
            side = 1;
        } else {
            (low_c, low_s) = (c, slew);
            if side == -1 {
                high_s = target + (high_s - target) / 2.0;
            }
            side = -1;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tolerance_just_inside_and_just_past() {
        let target = 100e-12;
        assert!(within_tolerance(100.49e-12, target));
        assert!(!within_tolerance(100.51e-12, target));
        assert!(within_tolerance(99.51e-12, target));
        assert!(!within_tolerance(99.49e-12, target));
    }

    const TARGET: f64 = 100e-12;
    const BARE: f64 = 20e-12;

    fn edge_at(slew: f64) -> EdgeAtPin {
        EdgeAtPin { slew, delay: 30e-12, shape: vec![0.0; SHAPE_SHARES.len()] }
    }

    /// Calibrates to 100 ps from a 20 ps bare edge, with `slew` giving the pin's slew at
    /// a shaping capacitor; returns the calibration and the capacitors asked for.
    fn calibrated(bare: f64, slew: &dyn Fn(f64) -> f64) -> (Result<Calibration>, Vec<f64>) {
        let mut asked = Vec::new();
        let result = calibrate_with("cell", "CLK", Edge::Rise, TARGET, Rung::Inv1, &edge_at(bare), &mut |shaping| {
            asked.push(shaping);
            Ok(edge_at(slew(shaping)))
        });
        (result, asked)
    }

    /// A slew that grows linearly from the bare edge and reaches `at_first` at the first trial capacitor.
    fn linear(at_first: f64) -> impl Fn(f64) -> f64 {
        move |shaping| BARE + (at_first - BARE) * shaping / 5e-15
    }

    #[test]
    fn calibration_stops_just_inside_the_tolerance() {
        for at_first in [100.49e-12, 99.51e-12] {
            let (calibration, asked) = calibrated(BARE, &linear(at_first));
            let calibration = calibration.unwrap();
            assert_eq!((calibration.runs, calibration.shaping, calibration.slew), (1, 5e-15, at_first));
            assert_eq!(asked, [5e-15]);
        }
    }

    #[test]
    fn calibration_goes_on_just_past_the_tolerance() {
        for at_first in [100.51e-12, 99.49e-12] {
            let slew = linear(at_first);
            let (calibration, asked) = calibrated(BARE, &slew);
            let calibration = calibration.unwrap();
            assert!(calibration.runs > 1 && asked.len() == calibration.runs, "{calibration:?}");
            assert!(within_tolerance(calibration.slew, TARGET), "{calibration:?}");
            // the result is the run's own measurement at the capacitor it keeps
            assert_eq!(calibration.slew, slew(calibration.shaping));
            assert_eq!(Some(&calibration.shaping), asked.last());
        }
    }

    #[test]
    fn calibration_closes_on_a_curved_slew() {
        // the slew flattens as the capacitor grows, so the first steps overshoot and undershoot
        let curved = |shaping: f64| BARE + 150e-12 * (1.0 - (-shaping / 20e-15).exp());
        let (calibration, asked) = calibrated(BARE, &curved);
        let calibration = calibration.unwrap();
        assert!(within_tolerance(calibration.slew, TARGET) && calibration.runs < 40, "{calibration:?}");
        assert_eq!(asked.len(), calibration.runs);
    }

    #[test]
    fn bare_edge_within_the_tolerance_needs_no_run() {
        let (calibration, asked) = calibrated(100.49e-12, &|_| panic!("ran"));
        let calibration = calibration.unwrap();
        assert_eq!((calibration.runs, calibration.shaping, calibration.slew), (0, 0.0, 100.49e-12));
        assert!(asked.is_empty());
    }

    #[test]
    fn calibration_fails_without_a_default() {
        // a bare edge slower than the target
        let (calibration, asked) = calibrated(100.51e-12, &|_| panic!("ran"));
        let error = calibration.unwrap_err().to_string();
        assert!(error.contains("CLK") && error.contains("100.51 ps") && error.contains("slower than 100.00 ps"), "{error}");
        assert!(asked.is_empty());
        // a slew that never reaches the target
        let (calibration, asked) = calibrated(BARE, &|shaping| BARE + 50e-12 * shaping / (shaping + 1e-15));
        let error = calibration.unwrap_err().to_string();
        assert!(error.contains("no shaping capacitor"), "{error}");
        assert_eq!(asked.len(), 40);
        // a slew that jumps across the band and never lands in it
        let (calibration, asked) = calibrated(BARE, &|shaping| if shaping < 7e-15 { 90e-12 } else { 110e-12 });
        let error = calibration.unwrap_err().to_string();
        assert!(error.contains("not found in 40 runs"), "{error}");
        assert_eq!(asked.len(), 40);
        // a failed run
        let error = calibrate_with("cell", "CLK", Edge::Rise, TARGET, Rung::Inv1, &edge_at(BARE), &mut |_| bail!("no run")).unwrap_err().to_string();
        assert_eq!(error, "no run");
    }

    #[test]
    fn weakest_rung_that_reaches() {
        let bare = [(Rung::Inv1, 40e-12), (Rung::Inv4, 14e-12), (Rung::Inv16, 8.7e-12)];
        assert_eq!(choose_rung("c", "CLK", Edge::Rise, 1.5e-9, &bare).unwrap(), Rung::Inv1);
        assert_eq!(choose_rung("c", "CLK", Edge::Rise, 25e-12, &bare).unwrap(), Rung::Inv4);
        assert_eq!(choose_rung("c", "CLK", Edge::Rise, 10e-12, &bare).unwrap(), Rung::Inv16);
        // the order the bare slews come in does not matter
        let reversed = [(Rung::Inv16, 8.7e-12), (Rung::Inv4, 14e-12), (Rung::Inv1, 40e-12)];
        assert_eq!(choose_rung("c", "CLK", Edge::Rise, 25e-12, &reversed).unwrap(), Rung::Inv4);
        let error = choose_rung("c", "CLK", Edge::Rise, 8e-12, &bare).unwrap_err().to_string();
        assert!(error.contains("CLK") && error.contains("8.00 ps") && error.contains("8.70 ps"), "{error}");
    }
}

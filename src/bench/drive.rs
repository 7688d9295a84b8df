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
/// Normalized voltages at which the edge shape is recorded.
pub const SHAPE_SHARES: [f64; 11] = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];
/// The shape's ends are taken where the edge is this close to its rails.
pub const SHAPE_END: f64 = 0.01;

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
/// holding its level, outputs on a bare buf_1 input.
pub fn calibration_bench(cell: &CellSpec, pin: &str, rung: Rung) -> BenchSpec {
    let mut rungs = BTreeMap::new();
    for p in cell.inputs() {
        rungs.insert(p.clone(), if p == pin { rung } else { Rung::Inv16 });
    }
    BenchSpec {
        cell: cell.name.clone(),
        rungs,
        loads: cell.outputs.iter().map(|o| (o.clone(), LoadStyle::Buffered)).collect(),
        storage: Vec::new(),
    }
}

/// Levels the other inputs hold during a calibration: side states where the cell states them, else low.
fn held_levels(cell: &CellSpec) -> BTreeMap<String, bool> {
    let mut levels: BTreeMap<String, bool> = cell.inputs().into_iter().map(|p| (p, false)).collect();
    for (p, l) in &cell.side {
        levels.insert(p.clone(), *l == 1);
    }
    levels
}

fn measure_edge(ctx: &Context, cell: &CellSpec, pin: &str, edge: Edge, rung: Rung, shaping: f64, guess: f64) -> Result<EdgeAtPin> {
    let spec = calibration_bench(cell, pin, rung);
    let vdd = ctx.thresholds.vdd;
    let start = 0.2e-9;
    let stop = start + 4.0 * span(guess.max(10e-12)) + 2e-9;
    let mut sources = BTreeMap::new();
    let mut shapings = BTreeMap::new();
    for (p, level) in held_levels(cell) {
        let wave = if p == pin { Wave { start: edge == Edge::Fall, edges: vec![(start, edge == Edge::Rise)] } } else { Wave::constant(level) };
        sources.insert(p.clone(), wave.pwl(vdd)?);
        shapings.insert(p.clone(), if p == pin { shaping } else { 0.0 });
    }
    let values = Values {
        sources,
        shaping: shapings,
        loads: cell.outputs.iter().map(|o| (o.clone(), 0.0)).collect(),
        tran: Tran { step: 1e-12, stop, max_step: 10e-12 },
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

/// The weakest rung that reaches the target, and the shaping capacitor that makes the
/// slew at the pin the target within SLEW_TOLERANCE.
pub fn calibrate(ctx: &Context, cell: &CellSpec, pin: &str, edge: Edge, target: f64) -> Result<Calibration> {
    let mut runs = 0;
    let mut fastest = f64::INFINITY;
    let mut chosen = None;
    for rung in Rung::LADDER {
        let bare = measure_edge(ctx, cell, pin, edge, rung, 0.0, target)?;
        runs += 1;
        fastest = fastest.min(bare.slew);
        if bare.slew <= target * (1.0 + SLEW_TOLERANCE) {
            chosen = Some((rung, bare));
            break;
        }
    }
    let Some((rung, bare)) = chosen else {
        bail!("{} pin {pin} {edge:?}: no rung of the driver ladder reaches a slew of {:.2} ps (the fastest gives {:.2} ps)", cell.name, target * 1e12, fastest * 1e12);
    };
    let close = |slew: f64| (slew - target).abs() <= SLEW_TOLERANCE * target;
    if close(bare.slew) {
        return Ok(Calibration { pin: pin.into(), edge, target, rung, shaping: 0.0, slew: bare.slew, delay: bare.delay, shape: bare.shape, runs });
    }

    // bracket the capacitor, then regula falsi (Illinois) inside the bracket
    let (mut low_c, mut low_s) = (0.0, bare.slew);
    let mut high: Option<(f64, f64, EdgeAtPin)> = None;
    let mut trial = 5e-15;
    while high.is_none() {
        let at = measure_edge(ctx, cell, pin, edge, rung, trial, target)?;
        runs += 1;
        if close(at.slew) {
            return Ok(Calibration { pin: pin.into(), edge, target, rung, shaping: trial, slew: at.slew, delay: at.delay, shape: at.shape, runs });
        }
        if at.slew > target {
            high = Some((trial, at.slew, at));
        } else {
            (low_c, low_s) = (trial, at.slew);
            // slew grows about linearly with the capacitor
            let slope = (at.slew - bare.slew) / trial;
            trial = if slope > 0.0 { (trial + 1.3 * (target - at.slew) / slope).max(trial * 1.5) } else { trial * 4.0 };
        }
        if runs > MAX_STEPS {
            bail!("{} pin {pin} {edge:?}: no shaping capacitor up to {trial:e} F gives {:.2} ps", cell.name, target * 1e12);
        }
    }
    let (mut high_c, mut high_s, _) = high.unwrap();
    let mut side = 0i8;
    loop {
        let c = high_c - (high_s - target) * (high_c - low_c) / (high_s - low_s);
        let c = if c <= low_c || c >= high_c { 0.5 * (low_c + high_c) } else { c };
        let at = measure_edge(ctx, cell, pin, edge, rung, c, target)?;
        runs += 1;
        if close(at.slew) {
            return Ok(Calibration { pin: pin.into(), edge, target, rung, shaping: c, slew: at.slew, delay: at.delay, shape: at.shape, runs });
        }
        if runs > MAX_STEPS {
            bail!("{} pin {pin} {edge:?}: shaping capacitor for {:.2} ps not found in {MAX_STEPS} runs (last {:.3} ps at {c:e} F)", cell.name, target * 1e12, at.slew * 1e12);
        }
        if at.slew > target {
            (high_c, high_s) = (c, at.slew);
            if side == 1 {
                low_s = target + (low_s - target) / 2.0;
            }
            side = 1;
        } else {
            (low_c, low_s) = (c, at.slew);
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
    fn tolerance_edges() {
        let target = 100e-12;
        let close = |slew: f64| (slew - target).abs() <= SLEW_TOLERANCE * target;
        assert!(close(100.49e-12));
        assert!(!close(100.51e-12));
        assert!(close(99.51e-12));
        assert!(!close(99.49e-12));
    }
}

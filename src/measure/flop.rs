// Flop benches: clock-to-output delay and slew, the clear arc, and data setup and hold.
use super::search::{self, Boundary, Found, Limits, Pushout, Sample, Verdict};
use crate::bench::copy::Copies;
use crate::bench::deck::{node, BenchSpec, LoadStyle, Rung, Values};
use crate::bench::drive::Calibration;
use crate::bench::timeline::{max_step, max_step_crossings, span, Wave, NO_EDGE_STEP};
use crate::bench::Context;
use crate::cells::{ArcLevels, CellSpec, ConstraintArc, ConstraintSpec, DelaySpec, Outcome};
use crate::spice::{probe::Full, session::Coarse, Edge, Rule, Trace, Tran};
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, HashMap};
use std::sync::Mutex;

/// Settled band: within this share of the supply from the rail.
pub const BAND: f64 = 0.1;
/// Time from the start of a run to the 50% point of the first clock edge, beyond its span.
const LEAD: f64 = 0.1e-9;

/// How a run starts.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Start {
    /// a preamble clock cycle, simulated in full in every run, leaves the state a clocked flop is in
    Clocked,
    /// the DC operating point with the cell's .nodeset levels; only for the history figure
    OperatingPoint,
}

/// Start state and time step of a run.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Style {
    pub start: Start,
    /// a smaller largest time step than the search's own (s), for second simulations
    pub max_step: Option<f64>,
}

impl Style {
    /// Characterisation: clocked start, the search's own time step.
    pub const SEARCH: Style = Style { start: Start::Clocked, max_step: None };

    /// A run's largest time step under this style.
    pub fn cap(&self, step: f64) -> f64 {
        self.max_step.map_or(step, |cap| step.min(cap))
    }
}

/// Delay, slew and both criteria of a flop's capture at one point.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayPoint {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

fn input_pins(cell: &CellSpec) -> Vec<String> {
    cell.inputs()
}

/// Static levels of every input except the ones that move.
fn held(cell: &CellSpec, side: &BTreeMap<String, u8>) -> BTreeMap<String, bool> {
    cell.held_levels(side)
}

fn band_holds(value: f64, level: bool, vdd: f64) -> bool {
    if level {
        value >= vdd * (1.0 - BAND)
    } else {
        value <= vdd * BAND
    }
}

/// Distance inside the band at a value (V); negative outside.
fn band_margin(value: f64, level: bool, vdd: f64) -> f64 {
    if level {
        value - vdd * (1.0 - BAND)
    } else {
        vdd * BAND - value
    }
}

// ---------------------------------------------------------------- delay

/// The delay bench: the clock at its rung, other inputs on the strongest, and the output on a
/// buf_1 input plus a capacitor, or on a plain capacitor below the buf_1 input capacitance.
pub fn delay_bench(cell: &CellSpec, clock_rung: Rung, load: f64, buffer_capacitance: f64) -> Result<BenchSpec> {
    let clock_pin = cell.clock.clone().context("a flop needs a clock")?;
    let output = cell.outputs.first().context("no output")?.clone();
    let style = if load >= buffer_capacitance { LoadStyle::Buffered } else { LoadStyle::Plain };
    let mut rungs: BTreeMap<String, Rung> = input_pins(cell).into_iter().map(|p| (p, Rung::Inv16)).collect();
    rungs.insert(clock_pin, clock_rung);
    Ok(BenchSpec { cell: cell.name.clone(), rungs, loads: [(output, style)].into(), storage: cell.storage.keys().cloned().collect(), initial: cell.initial_levels(false) })
}

/// Timing of one delay-bench cycle at an input slew and a load.
struct Cycle {
    /// the capacitor beside the buf_1 input, or the whole load below it
    capacitor: f64,
    /// long enough for the output to settle at this load
    cycle: f64,
    /// about 15 ps at the smallest load, slowing with it
    output_slew: f64,
}

impl Cycle {
    fn at(slew: f64, load: f64, buffer_capacitance: f64) -> Cycle {
        Cycle {
            capacitor: if load >= buffer_capacitance { load - buffer_capacitance } else { load },
            cycle: 1.0e-9 + 2.0 * span(slew) + 20e-9 * (load / 1e-12),
            output_slew: 15e-12 + 4.5e-12 * (load / 1e-15),
        }
    }
}

/// Delay bench: a preamble clock edge captures 0, edge 1 captures 1 (cell_rise) and edge 2
/// captures 0 (cell_fall), so both measured edges start from a clocked state.
pub fn delay_point(ctx: &Context, cell: &CellSpec, arc: &DelaySpec, clock: &Calibration, load: f64, buffer_capacitance: f64, style: Style) -> Result<DelayPoint> {
    let clock_pin = cell.clock.clone().context("a flop needs a clock")?;
    if arc.is_clear() || arc.related_pin != clock_pin {
        bail!("{}: {}->{} is no clock-to-output arc", cell.name, arc.related_pin, arc.pin);
    }
    let data_pin = cell.delay_data_pin(arc)?;
    let output = cell.outputs.first().context("no output")?.clone();
    let vdd = ctx.thresholds.vdd;
    let slew = clock.target;

    let spec = delay_bench(cell, clock.rung, load, buffer_capacitance)?;
    let Cycle { capacitor, cycle, output_slew } = Cycle::at(slew, load, buffer_capacitance);
    let preamble = LEAD + span(slew);
    let edges = [preamble + cycle, preamble + 2.0 * cycle];
    let source = |t: f64| t - clock.delay;
    let mut clock_edges = Vec::new();
    for edge in [preamble, edges[0]] {
        clock_edges.push((source(edge), true));
        clock_edges.push((source(edge + cycle / 2.0), false));
    }
    clock_edges.push((source(edges[1]), true));
    let clock_wave = Wave { start: false, edges: clock_edges };
    let data_wave = Wave { start: false, edges: vec![(preamble + 0.75 * cycle, true), (edges[0] + 0.75 * cycle, false)] };
    let mut sources = BTreeMap::new();
    let mut shaping = BTreeMap::new();
    for (p, level) in held(cell, &arc.side) {
        let wave = if p == clock_pin {
            clock_wave.clone()
        } else if p == data_pin {
            data_wave.clone()
        } else {
            Wave::constant(level)
        };
        sources.insert(p.clone(), wave.pwl(vdd)?);
        shaping.insert(p.clone(), if p == clock_pin { clock.shaping } else { 0.0 });
    }
    let step = style.cap(max_step(slew.min(output_slew)));
    let values = Values { sources, shaping, loads: [(output.clone(), capacitor)].into(), tran: Tran { step: 1e-12, stop: edges[1] + cycle, max_step: step, coarse: None } };

    let clock_node = node(&clock_pin);
    let out = node(&output);
    let thresholds = ctx.thresholds;
    let mut rule = SettledAfter { node: out.clone(), after: edges[1], level: false, vdd };
    ctx.simulate(&spec, &values, &mut rule, "flop clock-to-output delay and slew", |trace| {
        let start = |edge: f64| edge - span(slew);
        // the output must sit in its band before each measured edge
        for (edge, level) in [(edges[0], false), (edges[1], true)] {
            let v = trace.value_at(&out, start(edge))?;
            if !band_holds(v, level, vdd) {
                bail!("{out} is {v:.3} V before the clock edge at {edge:e} s; the preamble or the timeline is wrong for this load");
            }
        }
        let clock_rise = trace.cross(&clock_node, thresholds.input(Edge::Rise), Edge::Rise, start(edges[0]), 1).context("clock edge 1 missing")?;
        let out_rise = trace.cross(&out, thresholds.output(Edge::Rise), Edge::Rise, clock_rise, 1).context("output never rises")?;
        let (rise_transition, _) = thresholds.slew(trace, &out, Edge::Rise, clock_rise)?;
        let clock_fall_edge = trace.cross(&clock_node, thresholds.input(Edge::Rise), Edge::Rise, start(edges[1]), 1).context("clock edge 2 missing")?;
        let out_fall = trace.cross(&out, thresholds.output(Edge::Fall), Edge::Fall, clock_fall_edge, 1).context("output never falls")?;
        let (fall_transition, _) = thresholds.slew(trace, &out, Edge::Fall, clock_fall_edge)?;
        Ok(DelayPoint { cell_rise: out_rise - clock_rise, cell_fall: out_fall - clock_fall_edge, rise_transition, fall_transition })
    })
}

/// Delay and slew of a clear arc at one point.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct ClearPoint {
    pub cell_fall: f64,
    pub fall_transition: f64,
}

/// The clear bench: the clear pin at its rung, the other inputs on the strongest, and the
/// output loaded as in the delay bench.
pub fn clear_bench(cell: &CellSpec, arc: &DelaySpec, rung: Rung, load: f64, buffer_capacitance: f64) -> Result<BenchSpec> {
    let style = if load >= buffer_capacitance { LoadStyle::Buffered } else { LoadStyle::Plain };
    let mut rungs: BTreeMap<String, Rung> = input_pins(cell).into_iter().map(|p| (p, Rung::Inv16)).collect();
    rungs.insert(arc.related_pin.clone(), rung);
    Ok(BenchSpec { cell: cell.name.clone(), rungs, loads: [(arc.pin.clone(), style)].into(), storage: cell.storage.keys().cloned().collect(), initial: cell.initial_levels(false) })
}

/// Clear bench: a preamble clock edge captures 1 with D held high, the clock falls, and the
/// clear pin's calibrated edge takes the output low half a cycle later (cell_fall and
/// fall_transition). The clock is on the strongest rung and its edges are placed at the
/// source, because nothing is timed from it.
pub fn clear_point(ctx: &Context, cell: &CellSpec, arc: &DelaySpec, clear: &Calibration, load: f64, buffer_capacitance: f64, style: Style) -> Result<ClearPoint> {
    if !arc.is_clear() {
        bail!("{}: {}->{} is a {} arc, not a clear", cell.name, arc.related_pin, arc.pin, arc.timing_type);
    }
    let clock_pin = cell.clock.clone().context("a flop needs a clock")?;
    let data_pin = cell.delay_data_pin(arc)?;
    let edge = arc.related_edge();
    if clear.pin != arc.related_pin || clear.edge != edge {
        bail!("{}: the clear arc needs {} {edge:?}, and the calibration is of {} {:?}", cell.name, arc.related_pin, clear.pin, clear.edge);
    }
    let vdd = ctx.thresholds.vdd;
    let slew = clear.target;

    let spec = clear_bench(cell, arc, clear.rung, load, buffer_capacitance)?;
    let Cycle { capacitor, cycle, output_slew } = Cycle::at(slew, load, buffer_capacitance);
    let capture = LEAD + span(0.0);
    let measured = capture + cycle;
    let inactive = edge == Edge::Fall;
    let mut sources = BTreeMap::new();
    let mut shaping = BTreeMap::new();
    for (p, level) in held(cell, &arc.side) {
        let wave = if p == clock_pin {
            Wave { start: false, edges: vec![(capture, true), (capture + cycle / 2.0, false)] }
        } else if p == data_pin {
            Wave::constant(true)
        } else if p == arc.related_pin {
            Wave { start: inactive, edges: vec![(measured - clear.delay, !inactive)] }
        } else {
            Wave::constant(level)
        };
        sources.insert(p.clone(), wave.pwl(vdd)?);
        shaping.insert(p.clone(), if p == arc.related_pin { clear.shaping } else { 0.0 });
    }
    let step = style.cap(max_step(slew.min(output_slew)));
    let values = Values { sources, shaping, loads: [(arc.pin.clone(), capacitor)].into(), tran: Tran { step: 1e-12, stop: measured + cycle, max_step: step, coarse: None } };

    let out = node(&arc.pin);
    let judge = ClearJudge {
        input: node(&arc.related_pin),
        edge,
        watched: std::iter::once((out.clone(), true)).chain(cell.storage.iter().map(|(n, sense)| (format!("xdut.{}", n.to_lowercase()), sense == "Q"))).collect(),
        start: measured - span(slew),
        thresholds: ctx.thresholds,
    };
    let mut rule = SettledAfter { node: out, after: measured, level: false, vdd };
    let what = format!("{CLEAR_RUN}; {}", judge.describe());
    ctx.simulate(&spec, &values, &mut rule, &what, |trace| judge.figures(trace))
}

/// What a clear run is, ahead of the numbers its judge uses.
const CLEAR_RUN: &str = "flop clear delay and slew";

/// How a clear run's trace is read.
#[derive(Clone, Debug)]
struct ClearJudge {
    input: String,
    edge: Edge,
    /// the output first, then the storage nodes, each with the level that holds 1
    watched: Vec<(String, bool)>,
    /// where the clear pin's edge starts
    start: f64,
    thresholds: crate::bench::run::Thresholds,
}

impl ClearJudge {
    /// Every number the reading uses, for the cache key.
    fn describe(&self) -> String {
        let watched: Vec<String> = self.watched.iter().map(|(n, l)| format!("{n}={}", u8::from(*l))).collect();
        format!("start {} in band ({BAND} of the supply) at {:.6e} s; {} {:?} from there", watched.join(" "), self.start, self.input, self.edge)
    }

    fn figures(&self, trace: &Trace) -> Result<ClearPoint> {
        let thresholds = self.thresholds;
        let (start, vdd) = (self.start, thresholds.vdd);
        for (name, level) in &self.watched {
            let v = trace.value_at(name, start)?;
            if !band_holds(v, *level, vdd) {
                bail!("{name} is {v:.3} V at {start:.4e} s, before the {} edge, not in its {} band; the preamble did not store 1", self.input, if *level { "high" } else { "low" });
            }
        }
        let out = &self.watched[0].0;
        let input = trace.cross(&self.input, thresholds.input(self.edge), self.edge, start, 1).with_context(|| format!("{} edge missing", self.input))?;
        // a slow clear edge can move the output before its own 50% crossing
        let output = trace.cross(out, thresholds.output(Edge::Fall), Edge::Fall, start, 1).with_context(|| format!("{out} never falls"))?;
        let (fall_transition, _) = thresholds.slew(trace, out, Edge::Fall, start)?;
        Ok(ClearPoint { cell_fall: output - input, fall_transition })
    }
}

/// Halts once `node` is in its band around `level` after `after`.
struct SettledAfter {
    node: String,
    after: f64,
    level: bool,
    vdd: f64,
}

impl Rule for SettledAfter {
    fn decided(&mut self, trace: &Trace) -> bool {
        let Some(&t) = trace.time.last() else { return false };
        if t < self.after {
            return false;
        }
        match trace.series(&self.node).ok().and_then(|s| s.last().copied()) {
            Some(v) => band_holds(v, self.level, self.vdd),
            None => false,
        }
    }
    fn text(&self) -> String {
        format!("halt when {} is in the {} band ({} of {} V from the rail) after {:e} s", self.node, if self.level { "high" } else { "low" }, BAND, self.vdd, self.after)
    }
}

// ---------------------------------------------------------------- constraints

/// One constraint point's plan: what every run at this point shares.
#[derive(Clone, Debug)]
pub struct ConstraintPlan<'a> {
    pub cell: &'a CellSpec,
    pub constraint: &'a ConstraintSpec,
    pub arc: &'a ConstraintArc,
    pub clock: &'a Calibration,
    pub data: &'a Calibration,
    /// violation_delay_degrade_pct of the shipped group
    pub degrade_pct: f64,
    pub style: Style,
    /// pins driven by copies of the Liberty's driver waveforms in place of their buffers; the
    /// calibrations of such pins carry the copy rung, no shaping capacitor and no delay
    pub copies: Option<&'a Copies>,
}

/// The early-reference run's figures.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Reference {
    pub offset: f64,
    pub delay: f64,
    pub output_slew: f64,
}

impl Reference {
    /// The pass-fail window after the clock's 50% crossing.
    pub fn window(&self) -> f64 {
        window(self.delay, self.output_slew)
    }
}

/// 3 early-reference delays plus 2 output slews.
pub fn window(delay: f64, output_slew: f64) -> f64 {
    3.0 * delay + 2.0 * output_slew
}

/// What a run at one offset shows.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Outcome2 {
    pub verdict: Verdict,
    /// offset at the DUT pins: clock 50% to data 50% (setup) or data to clock (hold) (s);
    /// the requested offset where the data edge lies beyond the end of the run
    pub offset: f64,
    /// whether the offset was measured at the pins
    pub measured: bool,
    /// output delay from the clock's 50% point, if the output crossed 50% the right way
    pub delay: Option<f64>,
    /// pushout against the reference (%)
    pub pushout_pct: Option<f64>,
    /// worst distance of a watched node inside its settled band at the end (V)
    pub band_margin: f64,
    /// with no output edge, the output's worst distance inside its band from the clock on
    /// (V), which the glitch bound judges
    #[serde(default)]
    pub glitch_margin: Option<f64>,
    /// with no output edge, the storage nodes' worst distance inside their bands from the
    /// clock on (V): reported beside the point, never judged
    #[serde(default)]
    pub storage_margin: Option<f64>,
    pub end: f64,
    /// the run stopped before the window's end
    pub halted: bool,
    /// the run went past the pushout deadline, or with no output edge the degradation verdict
    /// is final because the output has left its band or the window has ended
    pub past_deadline: bool,
}

impl Outcome2 {
    /// Whether this search run's verdict on one criterion can serve as the replay of its
    /// failing end: a run that went to the window's end, or one halted only after the
    /// pushout deadline had passed.
    pub fn final_failure(&self) -> bool {
        !self.halted || self.past_deadline
    }
}

struct Timeline {
    clock: Wave,
    /// pin time of the 50% point of the measured clock edge
    clock_edge: f64,
    /// waveforms of the constrained pin and of every pin the preamble sets
    pins: BTreeMap<String, Wave>,
    /// the constrained pin's measured edge is its first crossing after this time
    data_from: f64,
    /// when the preamble's capture is complete: the clock is still high and the master closed
    captured_at: Option<f64>,
    stop: f64,
}

/// Time the clock stays high after the preamble's capture edge has completed, twice dfxtp_2's
/// slowest clock-to-Q at tt, so that Q and the slave settle; the start check catches a corner
/// where they do not. Every run pays for the preamble's quiet time at its largest step.
const PREAMBLE_HIGH: f64 = 0.6e-9;
/// Time after the preamble's falling edge has completed before the measured edge starts. The
/// master then holds the preamble's value with the data pin at that value, so little is needed.
const PREAMBLE_LOW: f64 = 0.25e-9;
/// Pins keep their preamble levels this long after the capture edge has completed.
const HOLD_GUARD: f64 = 0.3e-9;
/// Where the `after` table moves pins, the open master holds the moved levels this long after
/// the preamble's falling edge has completed before an edge under test. The glitch figure of
/// edfxtp_1's DE setup reads the master node's tail, which after 0.25 ns still lay 5 mV from
/// where 2 ns leaves it, and after 0.5 ns 1.7 mV (1 ps of offset is about 2 mV there).
const MOVED_SETTLE: f64 = 0.5e-9;
/// An early data edge lies this far plus both edges' spans from the clock.
const REFERENCE_START: f64 = 0.5e-9;

/// Extra simulated time after the planned window end, so the window measured from the
/// actual clock crossing lies inside the run.
const WINDOW_GUARD: f64 = 20e-12;

/// Largest step before a search run's measured edges, where the preamble only sets the state
/// that the start-state check reads.
pub const PREAMBLE_STEP: f64 = 20e-12;
/// How far ahead of the measured source edges, less their spans, the fine step starts.
const FINE_LEAD: f64 = 100e-12;

impl ConstraintPlan<'_> {
    /// Levels of the arc's pins, and the states the preamble and the measured edge store.
    pub fn levels(&self) -> Result<ArcLevels> {
        self.cell.arc_levels(self.constraint, self.arc).with_context(|| format!("{} constraint on {}", self.cell.name, self.constraint.pin))
    }

    /// Level the measured clock edge must store. A statement the function refuses falls back
    /// to the constrained pin's own level here, and every run then fails on the levels.
    fn stored(&self) -> bool {
        self.levels().map(|levels| levels.stored).unwrap_or_else(|_| self.arc.pin_level())
    }

    fn edge_outcome(&self) -> bool {
        self.arc.outcome == Outcome::Edge
    }

    fn data_edge(&self) -> Edge {
        self.arc.edge.into()
    }

    pub fn spec(&self) -> BenchSpec {
        let mut rungs: BTreeMap<String, Rung> = input_pins(self.cell).into_iter().map(|p| (p, Rung::Inv16)).collect();
        rungs.insert(self.constraint.related_pin.clone(), self.clock.rung);
        rungs.insert(self.constraint.pin.clone(), self.data.rung);
        // An arc with no output edge starts the slave at the other value, so that its preamble
        // edge switches the output and gives the clock-to-output that sizes its window.
        let stored = self.stored();
        let start = if self.edge_outcome() || self.style.start == Start::Clocked { !stored } else { stored };
        BenchSpec {
            cell: self.cell.name.clone(),
            rungs,
            loads: self.cell.outputs.iter().map(|o| (o.clone(), LoadStyle::Buffered)).collect(),
            storage: self.cell.storage.keys().cloned().collect(),
            initial: self.cell.initial_levels(start),
        }
    }

    /// Pin times of the run at `offset`, with `window` after the measured clock edge.
    ///
    /// Clocked start: at the preamble's capture edge every pin sits at its cells.toml preamble
    /// level, so the edge stores the arc's start state. The `after` moves and, for hold, the
    /// constrained pin's move to its level at the clock follow once the capture edge has
    /// completed. The measured edge comes after the preamble's falling edge has settled.
    /// Operating-point start: the pins sit where the moves leave them, and the measured edge is
    /// the run's only clock edge.
    fn timeline(&self, offset: f64, window: f64) -> Result<Timeline> {
        let levels = self.levels()?;
        let v = levels.value;
        let clock_span = span(self.clock.target);
        let data_span = span(self.data.target);
        let data_at = |t: f64| t - self.data.delay;
        let pin = &self.constraint.pin;
        let moves = &levels.after;

        if self.style.start == Start::OperatingPoint {
            let (measured, data) = if self.arc.is_setup() {
                // data moves from !v to v `offset` before the clock
                let measured = (LEAD + clock_span).max(LEAD + data_span + offset);
                (measured, Wave { start: !v, edges: vec![(data_at(measured - offset), v)] })
            } else {
                // data holds v from the start and moves to !v `offset` after the clock
                let measured = (LEAD + clock_span).max(LEAD + data_span - offset);
                (measured, Wave { start: v, edges: vec![(data_at(measured + offset), !v)] })
            };
            let mut pins: BTreeMap<String, Wave> = levels.preamble.iter().chain(moves.iter()).map(|(p, level)| (p.clone(), Wave::constant(*level))).collect();
            pins.insert(pin.clone(), data);
            let clock = Wave { start: false, edges: vec![(measured - self.clock.delay, true)] };
            return Ok(Timeline { clock, clock_edge: measured, pins, data_from: 0.0, captured_at: None, stop: measured + window + WINDOW_GUARD });
        }

        // preamble cycle
        let capture = LEAD + clock_span.max(data_span);
        let release = capture + clock_span + PREAMBLE_HIGH;
        let free = capture + 0.5 * clock_span + HOLD_GUARD;
        let ready = release + clock_span + if moves.is_empty() { PREAMBLE_LOW } else { MOVED_SETTLE };
        let at_capture = &levels.preamble;
        let data_start = *at_capture.get(pin).with_context(|| format!("{}: the preamble gives no level for {pin}", self.cell.name))?;
        let mut data = Wave { start: data_start, edges: Vec::new() };
        let mut level = data_start;
        let moved = free + 0.5 * data_span;
        if let Some(&next) = moves.get(pin) {
            if next != level {
                data.edges.push((data_at(moved), next));
                level = next;
            }
        }
        let (measured, data_from) = if self.arc.is_setup() {
            if level == v {
                bail!("{} {}: the preamble leaves {pin} at the value under test, so setup has no data edge", self.cell.name, self.arc.timing_type);
            }
            // The data edge must not start before the preamble's hold time has passed. After a
            // move it starts only once the moved pins have settled and the open master has held
            // them, so the edge under test finds the moved state.
            let earliest = if moves.is_empty() { moved } else { ready.max(moved + 0.5 * data_span + PREAMBLE_LOW) + 0.5 * data_span };
            let measured = ready.max(earliest + offset);
            data.edges.push((data_at(measured - offset), v));
            (measured, 0.0)
        } else {
            if level != v {
                data.edges.push((data_at(moved), v));
            }
            // the captured value is set up far from the measured edge, and leaves `offset` after it
            let far = REFERENCE_START + clock_span + data_span;
            let measured = ready.max(moved + far).max(moved + data_span + WINDOW_GUARD - offset);
            data.edges.push((data_at(measured + offset), !v));
            (measured, moved + 0.5 * data_span)
        };

        let clock_at = |t: f64| t - self.clock.delay;
        let clock = Wave { start: false, edges: vec![(clock_at(capture), true), (clock_at(release), false), (clock_at(measured), true)] };
        let mut pins = BTreeMap::new();
        let idle = held(self.cell, &self.constraint.side);
        for p in at_capture.keys().chain(moves.keys()) {
            if p == pin || pins.contains_key(p) {
                continue;
            }
            let start = at_capture.get(p).or(idle.get(p)).copied().unwrap_or(false);
            let mut wave = Wave { start, edges: Vec::new() };
            if let Some(&next) = moves.get(p) {
                if next != start {
                    wave.edges.push((moved, next));
                }
            }
            pins.insert(p.clone(), wave);
        }
        pins.insert(pin.clone(), data);
        Ok(Timeline { clock, clock_edge: measured, pins, data_from, captured_at: Some(release - 0.5 * clock_span - WINDOW_GUARD), stop: measured + window + WINDOW_GUARD })
    }

    fn values(&self, vdd: f64, timeline: &Timeline) -> Result<Values> {
        let clock_pin = &self.constraint.related_pin;
        let mut sources = BTreeMap::new();
        let mut shaping = BTreeMap::new();
        for (p, level) in held(self.cell, &self.constraint.side) {
            let (wave, cap) = if &p == clock_pin {
                (timeline.clock.clone(), self.clock.shaping)
            } else if p == self.constraint.pin {
                (timeline.pins[&p].clone(), self.data.shaping)
            } else {
                (timeline.pins.get(&p).cloned().unwrap_or_else(|| Wave::constant(level)), 0.0)
            };
            let source = match self.copies.filter(|copies| copies.drives(&p)) {
                Some(copies) => copies.pwl(&p, &wave, vdd)?,
                None => wave.pwl(vdd)?,
            };
            sources.insert(p.clone(), source);
            shaping.insert(p, cap);
        }
        let step = max_step_crossings(self.clock.target.min(self.data.target));
        Ok(Values {
            sources,
            shaping,
            loads: self.cell.outputs.iter().map(|o| (o.clone(), 0.0)).collect(),
            tran: Tran { step: 1e-12, stop: timeline.stop, max_step: self.style.cap(step), coarse: self.coarse(timeline) },
        })
    }

    /// The preamble's step schedule: coarse up to the measured edges, in search runs only.
    /// Second simulations keep one step for the whole run, so they check this schedule.
    fn coarse(&self, timeline: &Timeline) -> Option<Coarse> {
        if self.style != Style::SEARCH {
            return None;
        }
        let last = |wave: &Wave| wave.edges.last().map(|(time, _)| *time);
        let first_measured = [last(&timeline.clock), timeline.pins.get(&self.constraint.pin).and_then(last)].into_iter().flatten().fold(f64::INFINITY, f64::min);
        let until = first_measured - span(self.clock.target).max(span(self.data.target)) - FINE_LEAD;
        (until > 0.0).then_some(Coarse { until, max_step: PREAMBLE_STEP })
    }

    /// Output and storage nodes with the level each must hold at the end of the window.
    fn watched(&self) -> Vec<(String, bool)> {
        let v = self.stored();
        let mut nodes: Vec<(String, bool)> = self.cell.outputs.iter().map(|o| (node(o), v)).collect();
        for (n, sense) in &self.cell.storage {
            nodes.push((format!("xdut.{}", n.to_lowercase()), if sense == "Q" { v } else { !v }));
        }
        nodes
    }

    /// The early reference: data far from the clock, where the timed delay no longer moves. An
    /// arc with no output edge has no such delay, so its reference is the clock-to-output of
    /// its own preamble edge.
    pub fn reference(&self, ctx: &Context) -> Result<Reference> {
        let start = REFERENCE_START + span(self.clock.target) + span(self.data.target);
        let what = || format!("{} {} {:?}", self.cell.name, self.arc.timing_type, self.arc.edge);
        if !self.edge_outcome() {
            return self.preamble_reference(ctx, start).with_context(what);
        }
        early_reference(start, &mut |offset| self.reference_run(ctx, offset)).with_context(what)
    }

    /// (delay, output slew) with the data at `offset`.
    fn reference_run(&self, ctx: &Context, offset: f64) -> Result<(f64, f64)> {
        let guess = 2e-9 + 2.0 * span(self.clock.target);
        let timeline = self.timeline(offset, guess)?;
        let mut values = self.values(ctx.thresholds.vdd, &timeline)?;
        values.tran.max_step = values.tran.max_step.min(REFERENCE_STEP);
        let watched = self.watched();
        let captured_at = timeline.captured_at;
        let vdd = ctx.thresholds.vdd;
        let out = node(&self.cell.outputs[0]);
        let clock = node(&self.constraint.related_pin);
        let v = self.stored();
        let search_from = timeline.clock_edge - span(self.clock.target);
        let mut rule = SettledAfter { node: out.clone(), after: timeline.clock_edge + 0.2e-9, level: v, vdd: ctx.thresholds.vdd };
        let thresholds = ctx.thresholds;
        let edge = if v { Edge::Rise } else { Edge::Fall };
        ctx.simulate(&self.spec(), &values, &mut rule, "early-reference clock-to-output", |trace| {
            start_state(trace, &watched, true, captured_at, search_from, vdd)?;
            let clock_time = trace.cross(&clock, thresholds.input(Edge::Rise), Edge::Rise, search_from, 1).context("measured clock edge missing")?;
            let out_time = trace.cross(&out, thresholds.output(edge), edge, clock_time, 1).context("output never switches with early data")?;
            let (slew, _) = thresholds.slew(trace, &out, edge, clock_time)?;
            Ok((out_time - clock_time, slew))
        })
    }

    /// Clock-to-output and output slew of the preamble edge, in a clocked run with the data
    /// `offset` from the measured edge. The whole run takes the reference's step, so the
    /// preamble edge is timed as finely as an early reference. A start from the operating point
    /// has no preamble edge, so it takes the clocked run's figures.
    fn preamble_reference(&self, ctx: &Context, offset: f64) -> Result<Reference> {
        let clocked = ConstraintPlan { style: Style { start: Start::Clocked, ..self.style }, ..self.clone() };
        let guess = 2e-9 + 2.0 * span(self.clock.target);
        let timeline = clocked.timeline(offset, guess)?;
        let mut values = clocked.values(ctx.thresholds.vdd, &timeline)?;
        values.tran.max_step = values.tran.max_step.min(REFERENCE_STEP);
        values.tran.coarse = None;
        let watched = clocked.watched();
        let captured_at = timeline.captured_at;
        let vdd = ctx.thresholds.vdd;
        let out = node(&self.cell.outputs[0]);
        let clock = node(&self.constraint.related_pin);
        let v = clocked.stored();
        let search_from = timeline.clock_edge - span(self.clock.target);
        let mut rule = SettledAfter { node: out.clone(), after: timeline.clock_edge + 0.2e-9, level: v, vdd };
        let thresholds = ctx.thresholds;
        let edge = if v { Edge::Rise } else { Edge::Fall };
        let (delay, output_slew) = ctx.simulate(&clocked.spec(), &values, &mut rule, "preamble clock-to-output", |trace| {
            start_state(trace, &watched, false, captured_at, search_from, vdd)?;
            let clock_time = trace.cross(&clock, thresholds.input(Edge::Rise), Edge::Rise, 0.0, 1).context("preamble clock edge missing")?;
            let out_time = trace.cross(&out, thresholds.output(edge), edge, clock_time, 1).context("output never switches at the preamble edge")?;
            let (slew, _) = thresholds.slew(trace, &out, edge, clock_time)?;
            Ok((out_time - clock_time, slew))
        })?;
        Ok(Reference { offset, delay, output_slew })
    }

    /// One run at `offset`, halted once both criteria are decided, or to the end of the window.
    pub fn run(&self, ctx: &Context, reference: &Reference, offset: f64, halting: bool) -> Result<Outcome2> {
        let window = reference.window();
        let timeline = self.timeline(offset, window)?;
        let mut values = self.values(ctx.thresholds.vdd, &timeline)?;
        if !self.edge_outcome() {
            values.tran.max_step = values.tran.max_step.min(NO_EDGE_STEP);
        }
        let clock_from = timeline.clock_edge - span(self.clock.target);
        let deadline = if self.edge_outcome() { Pushout::from_percent(reference.delay, self.degrade_pct).deadline } else { window };
        let judge = Judge {
            clock: node(&self.constraint.related_pin),
            data: node(&self.constraint.pin),
            data_edge: self.data_edge(),
            setup: self.arc.is_setup(),
            start: self.style.start,
            outcome: self.arc.outcome,
            clock_from,
            data_from: timeline.data_from,
            captured_at: timeline.captured_at,
            watched: self.watched(),
            vdd: ctx.thresholds.vdd,
            clock_level: ctx.thresholds.input(Edge::Rise),
            data_level: ctx.thresholds.input(self.data_edge()),
            output_level: ctx.thresholds.output(if self.stored() { Edge::Rise } else { Edge::Fall }),
            reference: reference.delay,
            deadline,
            window,
            requested: offset,
        };
        let what = format!("{} {:?} run at one offset; {}", self.arc.timing_type, self.arc.edge, judge.describe());
        if halting {
            let mut rule = CaptureRule::new(judge.clone());
            ctx.simulate(&self.spec(), &values, &mut rule, &what, |trace| judge.outcome(trace))
        } else {
            ctx.simulate(&self.spec(), &values, &mut Full, &what, |trace| judge.outcome(trace))
        }
    }
}

const REFERENCE_DOUBLINGS: usize = 4;
/// Largest time step of an early-reference run. The 0.1% agreement needs the output's 50%
/// crossing to well under 0.25 ps, and at a 10 ps step it moved by 0.5 ps from run to run.
const REFERENCE_STEP: f64 = 2e-12;
/// Early-reference delays at an offset and at half of it must agree within this share.
pub const REFERENCE_AGREEMENT: f64 = 0.001;

/// Doubles the data offset from `start` until the delay that `run` gives there agrees with the
/// delay at half the offset within REFERENCE_AGREEMENT. `run` gives (delay, output slew).
fn early_reference(start: f64, run: &mut dyn FnMut(f64) -> Result<(f64, f64)>) -> Result<Reference> {
    let mut offset = start;
    for _ in 0..REFERENCE_DOUBLINGS {
        let (delay, output_slew) = run(offset)?;
        let (near, _) = run(offset / 2.0)?;
        if (delay - near).abs() <= REFERENCE_AGREEMENT * delay {
            return Ok(Reference { offset, delay, output_slew });
        }
        offset *= 2.0;
    }
    bail!("clock-to-output still moves by more than {}% with data {:.0} ps away", REFERENCE_AGREEMENT * 100.0, offset * 1e12)
}

/// The preamble must have stored the arc's start state in every watched node by
/// `captured_at`, and the output must still hold it before the measured edge at `before`. The
/// start state is the opposite of each node's final level where the arc has an output edge
/// (`flipped`), and that level itself where it has none. A start from the operating point sets
/// only the output.
fn start_state(trace: &Trace, watched: &[(String, bool)], flipped: bool, captured_at: Option<f64>, before: f64, vdd: f64) -> Result<()> {
    let mut checks: Vec<(&str, bool, f64)> = Vec::new();
    if let Some(at) = captured_at {
        checks.extend(watched.iter().map(|(name, level)| (name.as_str(), *level != flipped, at)));
    }
    let (output, level) = &watched[0];
    checks.push((output, *level != flipped, before));
    for (name, start, at) in checks {
        let value = trace.value_at(name, at)?;
        if !band_holds(value, start, vdd) {
            bail!(
                "{name} is {value:.3} V at {at:.4e} s, not in its {} band; the {} did not leave the start state",
                if start { "high" } else { "low" },
                if captured_at.is_some() { "preamble" } else { "operating point" }
            );
        }
    }
    Ok(())
}

/// How a run's trace is judged.
#[derive(Clone, Debug)]
struct Judge {
    clock: String,
    data: String,
    data_edge: Edge,
    setup: bool,
    start: Start,
    outcome: Outcome,
    clock_from: f64,
    data_from: f64,
    captured_at: Option<f64>,
    watched: Vec<(String, bool)>,
    vdd: f64,
    clock_level: f64,
    data_level: f64,
    output_level: f64,
    reference: f64,
    deadline: f64,
    window: f64,
    requested: f64,
}

impl Judge {
    /// Every number the judgement uses, for the cache key.
    fn describe(&self) -> String {
        let watched: Vec<String> = self.watched.iter().map(|(n, l)| format!("{n}={}", u8::from(*l))).collect();
        format!(
            "judged by: {} in band ({BAND} of {} V); reference {:.6e} s; deadline {:.6e} s; window {:.6e} s; \
             clock {} at {} V from {:.6e} s; data {} {:?} at {} V from {:.6e} s; output at {} V; start {:?} checked at {:?}",
            watched.join(" "),
            self.vdd,
            self.reference,
            self.deadline,
            self.window,
            self.clock,
            self.clock_level,
            self.clock_from,
            self.data,
            self.data_edge,
            self.data_level,
            self.data_from,
            self.output_level,
            self.start,
            self.captured_at,
        ) + if self.outcome == Outcome::NoEdge { "; no output edge: pass-fail holds every watched node in band at the window end, the glitch bound holds the output in band from the clock" } else { "" }
    }

    fn output_edge(&self) -> Edge {
        if self.watched[0].1 {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }

    fn clock_time(&self, trace: &Trace) -> Option<f64> {
        trace.cross(&self.clock, self.clock_level, Edge::Rise, self.clock_from, 1)
    }

    fn outcome(&self, trace: &Trace) -> Result<Outcome2> {
        let edge = self.outcome == Outcome::Edge;
        start_state(trace, &self.watched, edge, self.captured_at, self.clock_from, self.vdd)?;
        let clock_time = self.clock_time(trace).context("measured clock edge missing")?;
        let end = trace.end();
        let window_end = clock_time + self.window;
        let data_time = trace.cross(&self.data, self.data_level, self.data_edge, self.data_from, 1);
        let (offset, measured) = match data_time {
            Some(t) if self.setup => (clock_time - t, true),
            Some(t) => (t - clock_time, true),
            None => (self.requested, false),
        };
        if !edge {
            return self.quiet_outcome(trace, clock_time, offset, measured);
        }

        // degradation: the output's 50% crossing against the pushout deadline
        let crossing = trace.cross(&self.watched[0].0, self.output_level, self.output_edge(), clock_time, 1).filter(|t| *t <= window_end);
        let delay = crossing.map(|t| t - clock_time);
        let degradation = matches!(delay, Some(d) if d <= self.deadline);
        let pushout_pct = delay.map(|d| (d / self.reference - 1.0) * 100.0);

        // pass-fail: every watched node in its band at the window end, or settled for one reference delay when halted
        let at = end.min(window_end);
        let mut margin = f64::INFINITY;
        for (name, level) in &self.watched {
            margin = margin.min(band_margin(trace.value_at(name, at)?, *level, self.vdd));
        }
        let last_outside = self.last_outside(trace, clock_time, at, 0, clock_time)?;
        let pass_fail = margin >= 0.0 && (end >= window_end || self.settled(last_outside, at));
        let halted = end < window_end;
        let past_deadline = self.past_deadline(clock_time, end);
        Ok(Outcome2 { verdict: Verdict { pass_fail, degradation }, offset, measured, delay, pushout_pct, band_margin: margin, glitch_margin: None, storage_margin: None, end, halted, past_deadline })
    }

    /// An arc with no output edge. Pass-fail is the state kept: at the window end the output
    /// and every storage node lie in their bands, so an excursion that recovers passes. The
    /// glitch bound holds the output alone in its band from the clock's 50% crossing to the
    /// window end. A halted run is judged up to its end, once every node has stayed in band
    /// for one reference delay, after which neither verdict can change.
    fn quiet_outcome(&self, trace: &Trace, clock_time: f64, offset: f64, measured: bool) -> Result<Outcome2> {
        let end = trace.end();
        let window_end = clock_time + self.window;
        let at = end.min(window_end);
        let mut kept = f64::INFINITY;
        let mut output = f64::INFINITY;
        let mut storage = f64::INFINITY;
        for (index, (name, level)) in self.watched.iter().enumerate() {
            let series = trace.series(name)?;
            let inside = trace.time.iter().zip(series).filter(|(time, _)| **time >= clock_time && **time <= at).map(|(_, value)| *value);
            let final_value = trace.value_at(name, at)?;
            let worst = inside.chain([trace.value_at(name, clock_time)?, final_value]).map(|value| band_margin(value, *level, self.vdd)).fold(f64::INFINITY, f64::min);
            if index == 0 {
                output = worst;
            } else {
                storage = storage.min(worst);
            }
            kept = kept.min(band_margin(final_value, *level, self.vdd));
        }
        let last_outside = self.last_outside(trace, clock_time, at, 0, clock_time)?;
        let complete = end >= window_end || self.settled(last_outside, at);
        let verdict = Verdict { pass_fail: kept >= 0.0 && complete, degradation: output >= 0.0 && complete };
        Ok(Outcome2 {
            verdict,
            offset,
            measured,
            delay: None,
            pushout_pct: None,
            band_margin: kept,
            glitch_margin: Some(output),
            storage_margin: storage.is_finite().then_some(storage),
            end,
            halted: end < window_end,
            past_deadline: output < 0.0 || end >= window_end,
        })
    }

    /// Time of the last sample from `clock_time` up to `at` at which a watched node lay outside
    /// its band, or `since` when none is later. Only samples from index `first` on are read, so
    /// the halting rule can carry the answer forward one sample at a time.
    fn last_outside(&self, trace: &Trace, clock_time: f64, at: f64, first: usize, since: f64) -> Result<f64> {
        let mut last = since;
        for (name, level) in &self.watched {
            let series = trace.series(name)?;
            for (time, value) in trace.time[first..].iter().zip(&series[first..]) {
                if *time > at {
                    break;
                }
                if *time >= clock_time && !band_holds(*value, *level, self.vdd) {
                    last = last.max(*time);
                }
            }
        }
        Ok(last)
    }

    /// The settling rule, the same for halting and judging: every watched node has stayed
    /// in its band for one early-reference delay.
    fn settled(&self, last_outside: f64, at: f64) -> bool {
        at - last_outside >= self.reference
    }

    fn past_deadline(&self, clock_time: f64, at: f64) -> bool {
        at > clock_time + self.deadline
    }
}

/// Halts a constraint run once both criteria can no longer change.
struct CaptureRule {
    judge: Judge,
    clock_time: Option<f64>,
    last_outside: f64,
    /// samples already read for `last_outside`
    read: usize,
}

impl CaptureRule {
    fn new(judge: Judge) -> CaptureRule {
        CaptureRule { judge, clock_time: None, last_outside: 0.0, read: 0 }
    }
}

impl Rule for CaptureRule {
    fn decided(&mut self, trace: &Trace) -> bool {
        let Some(&now) = trace.time.last() else { return false };
        let j = &self.judge;
        if self.clock_time.is_none() {
            self.clock_time = j.clock_time(trace);
            self.last_outside = self.clock_time.unwrap_or(0.0);
        }
        let Some(clock_time) = self.clock_time else { return false };
        let Ok(last_outside) = j.last_outside(trace, clock_time, now, self.read, self.last_outside) else { return false };
        self.last_outside = last_outside;
        self.read = trace.time.len();
        let pass_fail_decided = j.settled(last_outside, now);
        if j.outcome == Outcome::NoEdge {
            return pass_fail_decided;
        }
        let degradation_decided = j.past_deadline(clock_time, now) || trace.cross(&j.watched[0].0, j.output_level, j.output_edge(), clock_time, 1).is_some();
        pass_fail_decided && degradation_decided
    }

    fn reset(&mut self) {
        self.clock_time = None;
        self.last_outside = 0.0;
        self.read = 0;
    }

    fn text(&self) -> String {
        if self.judge.outcome == Outcome::NoEdge {
            return format!("halt when the watched nodes stay in band for {:.4e} s", self.judge.reference);
        }
        format!("halt when the watched nodes stay in band for {:.4e} s and the pushout deadline {:.4e} s is decided", self.judge.reference, self.judge.deadline)
    }
}

/// One constraint point, both criteria, with the replays of both ends.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintResult {
    pub pass_fail: f64,
    pub degradation: f64,
    /// the larger of the two, which the Liberty carries
    pub liberty: f64,
    pub runs: usize,
    pub reference: Reference,
    pub replays: Vec<Replay>,
}

/// A replay of one end of a converged bracket, run to the end of the window.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Replay {
    pub criterion: String,
    pub end: String,
    pub requested: f64,
    pub outcome: Outcome2,
    pub agrees: bool,
}

impl Replay {
    pub fn describe(&self) -> String {
        let margin = if self.criterion == "pass-fail" {
            format!("band margin {:+.4} V", self.outcome.band_margin)
        } else if let Some(glitch) = self.outcome.glitch_margin {
            format!("glitch margin {glitch:+.4} V")
        } else {
            match self.outcome.pushout_pct {
                Some(p) => format!("pushout {p:.3}%"),
                None => "no output crossing".into(),
            }
        };
        format!("{} {} end at {:.2} ps: {} ({})", self.criterion, self.end, self.outcome.offset * 1e12, if self.agrees { "agrees" } else { "disagrees" }, margin)
    }
}

/// Search, then replay the ends of each criterion's bracket without halting. A search run
/// that went to the window's end is its own replay, and so is a failing end halted only
/// after the pushout deadline had passed.
pub fn constraint_point(ctx: &Context, plan: &ConstraintPlan, reference: &Reference, estimate: Option<f64>) -> Result<ConstraintResult> {
    let reference = *reference;
    let searched: Mutex<HashMap<u64, Outcome2>> = Mutex::new(HashMap::new());
    let mut run = |offset: f64| {
        let outcome = plan.run(ctx, &reference, offset, true)?;
        searched.lock().unwrap().insert(offset.to_bits(), outcome);
        Ok(Sample { verdict: outcome.verdict, delay: outcome.delay })
    };
    let pushout = Pushout::from_percent(reference.delay, plan.degrade_pct);
    let limits = Limits::standard(search::reach_limit(span(plan.clock.target), span(plan.data.target), reference.window()));
    let start = search::start_bracket(estimate);
    let found: Found = match plan.arc.outcome {
        Outcome::Edge => search::search(&mut run, start, pushout, &limits)?,
        Outcome::NoEdge => search::search_no_edge(&mut run, start, &limits)?,
    };
    let searched = searched.into_inner().unwrap();
    let mut replays = Vec::new();
    let mut runs = found.runs;
    for (criterion, boundary) in [("pass-fail", found.pass_fail), ("degradation", found.degradation)] {
        let Boundary { pass, fail, .. } = boundary;
        for (end, offset, expect) in [("passing", pass, true), ("failing", fail, false)] {
            let own = searched.get(&offset.to_bits()).copied().filter(|o| own_replay(o, expect));
            let outcome = match own {
                Some(outcome) => outcome,
                None => {
                    runs += 1;
                    plan.run(ctx, &reference, offset, false)?
                }
            };
            let verdict = if criterion == "pass-fail" { outcome.verdict.pass_fail } else { outcome.verdict.degradation };
            replays.push(Replay { criterion: criterion.into(), end: end.into(), requested: offset, outcome, agrees: verdict == expect });
        }
    }
    if let Some(bad) = replays.iter().find(|r| !r.agrees) {
        let all: Vec<String> = replays.iter().map(|r| r.describe()).collect();
        bail!("replay miss: {}; all replays: {}", bad.describe(), all.join("; "));
    }
    let passing = |criterion: &str| replays.iter().find(|r| r.criterion == criterion && r.end == "passing").map(|r| r.outcome).unwrap();
    let (pass_fail, degradation) = (passing("pass-fail"), passing("degradation"));
    if !pass_fail.measured || !degradation.measured {
        bail!("{} {}: the passing data edge lies beyond the window", plan.cell.name, plan.arc.timing_type);
    }
    let (pass_fail, degradation) = (pass_fail.offset, degradation.offset);
    Ok(ConstraintResult { pass_fail, degradation, liberty: search::liberty_value(&found_at(pass_fail, degradation)), runs, reference, replays })
}

/// Whether a search run may stand as the replay of a bracket end that should `pass`.
fn own_replay(outcome: &Outcome2, pass: bool) -> bool {
    !outcome.halted || (!pass && outcome.final_failure())
}

/// The measured passing ends as a search result, so the Liberty value is picked in one place.
fn found_at(pass_fail: f64, degradation: f64) -> Found {
    let end = |pass| Boundary { pass, fail: pass, halvings: 0 };
    Found { pass_fail: end(pass_fail), degradation: end(degradation), runs: 0 }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::DataEdge;

    #[test]
    fn larger_criterion_in_both_orders() {
        let value = |a, b| search::liberty_value(&found_at(a, b));
        assert_eq!(value(31.4e-12, 36.0e-12), 36.0e-12);
        assert_eq!(value(36.0e-12, 31.4e-12), 36.0e-12);
        assert_eq!(value(-12.0e-12, -15.0e-12), -12.0e-12);
    }

    fn outcome(halted: bool, past_deadline: bool) -> Outcome2 {
        Outcome2 { verdict: Verdict { pass_fail: false, degradation: false }, offset: 30e-12, measured: true, delay: None, pushout_pct: None, band_margin: -0.1, glitch_margin: None, storage_margin: None, end: 1e-9, halted, past_deadline }
    }

    #[test]
    fn replay_rule() {
        // a run to the window's end stands for either end
        assert!(own_replay(&outcome(false, true), true));
        assert!(own_replay(&outcome(false, true), false));
        // a failing end halted after its deadline stands, one halted before it does not
        assert!(own_replay(&outcome(true, true), false));
        assert!(!own_replay(&outcome(true, false), false));
        // a halted passing end is always run again
        assert!(!own_replay(&outcome(true, true), true));
    }

    #[test]
    fn window_is_three_delays_and_two_slews() {
        assert!((window(300e-12, 50e-12) - 1000e-12).abs() < 1e-18);
        // the slow corner's long clock-to-output widens it
        assert!(window(2.05e-9, 0.2e-9) > 6.5e-9);
    }

    // Synthetic traces on a picosecond scale. The clock crosses 50% at 1000 ps and the data
    // at 900 ps, so the setup offset is 100 ps. The early reference is 300 ps, so the pushout
    // deadline lies at 1330 ps and the window ends at 2000 ps.
    const VDD: f64 = 1.8;

    fn ps(time: f64) -> f64 {
        time * 1e-12
    }

    fn judge(watched: &[(&str, bool)]) -> Judge {
        Judge {
            clock: "v(clk)".into(),
            data: "v(d)".into(),
            data_edge: Edge::Rise,
            setup: true,
            start: Start::Clocked,
            outcome: Outcome::Edge,
            clock_from: ps(950.0),
            data_from: 0.0,
            captured_at: Some(ps(500.0)),
            watched: watched.iter().map(|(name, level)| (name.to_string(), *level)).collect(),
            vdd: VDD,
            clock_level: 0.5 * VDD,
            data_level: 0.5 * VDD,
            output_level: 0.5 * VDD,
            reference: ps(300.0),
            deadline: Pushout::from_percent(ps(300.0), 10.0).deadline,
            window: window(ps(300.0), ps(50.0)),
            requested: ps(100.0),
        }
    }

    fn captured() -> Judge {
        judge(&[("v(q)", true), ("xdut.m", true), ("xdut.s", false)])
    }

    /// Value of a piecewise-linear wave (ps, V) at `time` (ps), held beyond its ends.
    fn level(wave: &[(f64, f64)], time: f64) -> f64 {
        let after = wave.partition_point(|(t, _)| *t <= time);
        if after == 0 {
            return wave[0].1;
        }
        if after == wave.len() {
            return wave[after - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (wave[after - 1], wave[after]);
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }

    /// Samples every 10 ps up to `end` and at every breakpoint, less those in `skip`, and at `extra`.
    fn sampled(waves: &[(&str, Vec<(f64, f64)>)], end: f64, extra: &[f64], skip: &[f64]) -> Trace {
        let mut times: Vec<f64> = (0..).map(|i| 10.0 * i as f64).take_while(|t| *t <= end).collect();
        times.extend(waves.iter().flat_map(|(_, wave)| wave.iter().map(|(t, _)| *t)).filter(|t| *t <= end));
        times.retain(|t| !skip.contains(t));
        times.extend(extra.iter().copied().filter(|t| *t <= end));
        times.push(end);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let mut trace = Trace::new(&waves.iter().map(|(name, _)| name.to_string()).collect::<Vec<_>>());
        trace.time = times.iter().map(|t| ps(*t)).collect();
        trace.values = waves.iter().map(|(_, wave)| times.iter().map(|t| level(wave, *t)).collect()).collect();
        trace
    }

    /// A capture of 1: Q crosses 50% `delay` after the clock, the storage nodes settle by
    /// 1110 ps, and each node ends at its `finals` level from 1200 ps on.
    fn capture(delay: f64, finals: [f64; 3]) -> Vec<(&'static str, Vec<(f64, f64)>)> {
        let at = 1000.0 + delay;
        vec![
            ("v(clk)", vec![(990.0, 0.0), (1010.0, VDD)]),
            ("v(d)", vec![(890.0, 0.0), (910.0, VDD)]),
            ("v(q)", vec![(at - 10.0, 0.0), (at + 10.0, VDD), (at + 200.0, VDD), (at + 300.0, finals[0])]),
            ("xdut.m", vec![(1050.0, 0.0), (1110.0, VDD), (1200.0, VDD), (1300.0, finals[1])]),
            ("xdut.s", vec![(1050.0, VDD), (1110.0, 0.0), (1200.0, 0.0), (1300.0, finals[2])]),
        ]
    }

    const SETTLED: [f64; 3] = [VDD, VDD, 0.0];

    /// The sample at which the halting rule first decides, feeding the trace one sample at a time.
    fn halts_at(rule: &mut CaptureRule, full: &Trace) -> Option<f64> {
        let mut trace = Trace::new(&full.names);
        for (i, time) in full.time.iter().enumerate() {
            trace.time.push(*time);
            for (series, values) in trace.values.iter_mut().zip(&full.values) {
                series.push(values[i]);
            }
            if rule.decided(&trace) {
                return Some(*time);
            }
        }
        None
    }

    /// The first `end` seconds of a trace.
    fn until(full: &Trace, end: f64) -> Trace {
        let count = full.time.partition_point(|t| *t <= end);
        Trace { names: full.names.clone(), time: full.time[..count].to_vec(), values: full.values.iter().map(|v| v[..count].to_vec()).collect() }
    }

    #[test]
    fn synthetic_capture_reads_as_built() {
        let outcome = captured().outcome(&sampled(&capture(300.0, SETTLED), 2100.0, &[], &[])).unwrap();
        assert!((outcome.offset - ps(100.0)).abs() < 1e-18 && outcome.measured, "{outcome:?}");
        assert!((outcome.delay.unwrap() - ps(300.0)).abs() < 1e-18, "{outcome:?}");
        assert!(outcome.pushout_pct.unwrap().abs() < 1e-6, "{outcome:?}");
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
        assert!(!outcome.halted && outcome.past_deadline);
        assert!((outcome.band_margin - 0.1 * VDD).abs() < 1e-12);
    }

    #[test]
    fn pushout_deadline_just_inside_and_just_past() {
        for (delay, passes) in [(329.99, true), (330.01, false)] {
            let outcome = captured().outcome(&sampled(&capture(delay, SETTLED), 2100.0, &[], &[])).unwrap();
            assert!((outcome.delay.unwrap() - ps(delay)).abs() < 1e-18, "{outcome:?}");
            assert_eq!(outcome.verdict.degradation, passes, "delay {delay} ps");
            // the output settles all the same
            assert!(outcome.verdict.pass_fail, "delay {delay} ps");
        }
    }

    #[test]
    fn crossing_after_the_window_is_no_crossing() {
        let outcome = captured().outcome(&sampled(&capture(999.0, SETTLED), 2200.0, &[], &[])).unwrap();
        assert!(outcome.delay.is_some());
        let outcome = captured().outcome(&sampled(&capture(1001.0, SETTLED), 2200.0, &[], &[])).unwrap();
        assert_eq!((outcome.delay, outcome.verdict.degradation), (None, false), "{outcome:?}");
    }

    #[test]
    fn band_at_the_window_end_just_inside_and_just_past() {
        // each node in turn ends 1 mV inside or outside its band: 90% of VDD for Q and the
        // master, 10% for the inverted slave node
        let edge = [0.9 * VDD, 0.9 * VDD, 0.1 * VDD];
        let toward = [-1.0, -1.0, 1.0];
        for node in 0..3 {
            for (step, passes) in [(-0.001, true), (0.001, false)] {
                let mut finals = SETTLED;
                finals[node] = edge[node] + toward[node] * step;
                let outcome = captured().outcome(&sampled(&capture(300.0, finals), 2100.0, &[], &[])).unwrap();
                assert_eq!(outcome.verdict.pass_fail, passes, "node {node} at {:.4} V", finals[node]);
                assert!((outcome.band_margin + step).abs() < 1e-9, "node {node}: {outcome:?}");
            }
        }
    }

    #[test]
    fn band_margin_over_two_nodes_in_both_orders() {
        // the worse of the two storage nodes sets the margin, whichever it is and wherever it is listed
        let cases = [([VDD, 0.9 * VDD - 0.001, 0.05], -0.001), ([VDD, 1.75, 0.1 * VDD + 0.001], -0.001), ([VDD, 1.70, 0.15], 0.03)];
        for (finals, margin) in cases {
            for order in [[("v(q)", true), ("xdut.m", true), ("xdut.s", false)], [("v(q)", true), ("xdut.s", false), ("xdut.m", true)]] {
                let outcome = judge(&order).outcome(&sampled(&capture(300.0, finals), 2100.0, &[], &[])).unwrap();
                assert!((outcome.band_margin - margin).abs() < 1e-9, "{finals:?} {order:?}: {outcome:?}");
                assert_eq!(outcome.verdict.pass_fail, margin >= 0.0, "{finals:?} {order:?}");
            }
        }
    }

    // Q's last sample outside its band is at 1300 ps, so every node has been settled for one
    // reference delay at 1600 ps. The grid sample there is replaced by two 0.01 ps either side.
    const SETTLED_FOR: [f64; 2] = [1599.99, 1600.01];

    #[test]
    fn halted_run_settled_for_one_reference_just_past_and_just_short() {
        let full = sampled(&capture(300.0, SETTLED), 2100.0, &SETTLED_FOR, &[1600.0]);
        for (end, passes) in [(1599.99, false), (1600.01, true)] {
            let outcome = captured().outcome(&until(&full, ps(end))).unwrap();
            assert!(outcome.halted, "{outcome:?}");
            assert_eq!(outcome.verdict.pass_fail, passes, "run halted at {end} ps");
            assert!(outcome.band_margin > 0.0 && outcome.verdict.degradation);
        }
    }

    #[test]
    fn rule_halts_once_settled_for_one_reference() {
        let full = sampled(&capture(300.0, SETTLED), 2100.0, &SETTLED_FOR, &[1600.0]);
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &full), Some(ps(1600.01)));
        // a storage node last outside its band at 1345 ps holds the run on to the next sample after 1645 ps
        let mut waves = capture(300.0, SETTLED);
        waves[3].1 = vec![(1300.0, 0.0), (1345.0, 1.0), (1350.0, VDD)];
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &sampled(&waves, 2100.0, &[], &[])), Some(ps(1650.0)));
    }

    #[test]
    fn reset_rule_reads_the_rerun_from_its_start() {
        // a first run stopped at 1500 ps (timestep too small), then the rerun from time zero
        let mut waves = capture(300.0, SETTLED);
        waves[3].1 = vec![(1300.0, 0.0), (1345.0, 1.0), (1350.0, VDD)];
        let full = sampled(&waves, 2100.0, &[], &[]);
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &until(&full, ps(1500.0))), None);
        rule.reset();
        assert_eq!(halts_at(&mut rule, &full), Some(ps(1650.0)));
    }

    #[test]
    fn rule_waits_for_the_pushout_deadline_without_a_crossing() {
        // every node already in its band before the clock, so no crossing decides degradation
        // and only the deadline at 1330 ps does
        let mut waves = capture(300.0, SETTLED);
        for (wave, level) in waves[2..].iter_mut().zip(SETTLED) {
            wave.1 = vec![(0.0, level)];
        }
        let full = sampled(&waves, 2100.0, &[1329.99, 1330.01], &[1330.0]);
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &full), Some(ps(1330.01)));
        let judge = captured();
        for (end, past) in [(1329.99, false), (1330.01, true)] {
            assert_eq!(judge.past_deadline(ps(1000.0), ps(end)), past);
        }
    }

    #[test]
    fn rule_never_halts_before_the_clock_or_while_unsettled() {
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &sampled(&capture(300.0, SETTLED), 990.0, &[], &[])), None);
        let runt = sampled(&capture(300.0, [0.0, VDD, 0.0]), 2100.0, &[], &[]);
        let mut rule = CaptureRule::new(captured());
        assert_eq!(halts_at(&mut rule, &runt), None);
        assert!(!captured().outcome(&runt).unwrap().verdict.pass_fail);
        let mut rule = CaptureRule::new(captured());
        assert!(!rule.decided(&Trace::new(&["v(clk)".to_string()])));
    }

    #[test]
    fn halting_keeps_every_verdict() {
        // the verdicts of the run halted where the rule decides are those of the full run
        let runt = [VDD, 0.9 * VDD - 0.001, 0.0];
        for (delay, finals) in [(300.0, SETTLED), (329.99, SETTLED), (330.01, SETTLED), (420.0, SETTLED), (300.0, runt), (330.01, runt)] {
            let full = sampled(&capture(delay, finals), 2100.0, &[], &[]);
            let whole = captured().outcome(&full).unwrap();
            let mut rule = CaptureRule::new(captured());
            let halted = match halts_at(&mut rule, &full) {
                Some(end) => captured().outcome(&until(&full, end)).unwrap(),
                None => whole,
            };
            assert_eq!(halted.verdict, whole.verdict, "delay {delay} ps, {finals:?}");
            assert_eq!((halted.offset, halted.delay), (whole.offset, whole.delay), "delay {delay} ps, {finals:?}");
        }
    }

    #[test]
    fn judging_fails_on_a_missing_node_or_clock() {
        let full = sampled(&capture(300.0, SETTLED), 2100.0, &[], &[]);
        let error = format!("{:#}", judge(&[("v(q)", true), ("xdut.nowhere", true)]).outcome(&full).unwrap_err());
        assert!(error.contains("xdut.nowhere"), "{error}");
        let early = sampled(&capture(300.0, SETTLED), 990.0, &[], &[]);
        let error = format!("{:#}", captured().outcome(&early).unwrap_err());
        assert!(error.contains("clock edge missing"), "{error}");
    }

    fn agreeing(delays: &[f64]) -> (Result<Reference>, Vec<f64>) {
        let mut asked = Vec::new();
        let result = early_reference(ps(1000.0), &mut |offset| {
            asked.push((offset * 1e12).round());
            let delay = *delays.get(asked.len() - 1).context("no more runs")?;
            Ok((ps(delay), ps(40.0)))
        });
        (result, asked)
    }

    #[test]
    fn early_reference_agreement_just_inside_and_just_past() {
        // 0.1% of 300 ps is 0.3 ps, with the near run slower or faster
        for near in [300.29, 299.71] {
            let (reference, asked) = agreeing(&[300.0, near]);
            let reference = reference.unwrap();
            assert_eq!((reference.delay, reference.offset, reference.output_slew), (ps(300.0), ps(1000.0), ps(40.0)));
            assert_eq!(asked, [1000.0, 500.0]);
        }
        for near in [300.31, 299.69] {
            let (reference, asked) = agreeing(&[300.0, near, 300.0, 300.0]);
            assert_eq!(reference.unwrap().offset, ps(2000.0), "near {near} ps");
            assert_eq!(asked, [1000.0, 500.0, 2000.0, 1000.0]);
        }
    }

    #[test]
    fn early_reference_gives_up_after_four_doublings() {
        let (reference, asked) = agreeing(&[300.0, 301.0, 300.0, 301.0, 300.0, 301.0, 300.0, 301.0, 300.0, 300.0]);
        let error = reference.unwrap_err().to_string();
        assert!(error.contains("still moves by more than 0.1%") && error.contains("16000 ps"), "{error}");
        assert_eq!(asked.len(), 8);
        let (reference, _) = agreeing(&[300.0]);
        assert!(reference.unwrap_err().to_string().contains("no more runs"));
    }

    // A clear on the same picosecond scale: RESET_B falls through 50% at 1000 ps and Q falls
    // from 1290 ps to 1310 ps, so cell_fall is 300 ps and the 80% to 20% time is 12 ps.

    fn clear_judge(watched: &[(&str, bool)]) -> ClearJudge {
        let thresholds = crate::bench::run::Thresholds {
            vdd: VDD,
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            derate: 1.0,
        };
        ClearJudge { input: "v(reset_b)".into(), edge: Edge::Fall, watched: watched.iter().map(|(n, l)| (n.to_string(), *l)).collect(), start: ps(900.0), thresholds }
    }

    fn cleared() -> ClearJudge {
        clear_judge(&[("v(q)", true), ("xdut.m", true), ("xdut.s", false)])
    }

    /// The clear pin falling over `reset` (ps), Q falling from `q_at` for 20 ps, and the
    /// storage nodes at `before` until 1000 ps.
    fn clearing(reset: (f64, f64), q_at: f64, before: [f64; 2]) -> Vec<(&'static str, Vec<(f64, f64)>)> {
        vec![
            ("v(reset_b)", vec![(reset.0, VDD), (reset.1, 0.0)]),
            ("v(q)", vec![(q_at, VDD), (q_at + 20.0, 0.0)]),
            ("xdut.m", vec![(1000.0, before[0]), (1200.0, VDD)]),
            ("xdut.s", vec![(1000.0, before[1]), (1300.0, VDD)]),
        ]
    }

    #[test]
    fn clear_reads_as_built() {
        let point = cleared().figures(&sampled(&clearing((990.0, 1010.0), 1290.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap();
        assert!((point.cell_fall - ps(300.0)).abs() < 1e-18, "{point:?}");
        assert!((point.fall_transition - ps(12.0)).abs() < 1e-18, "{point:?}");
        let described = cleared().describe();
        assert!(described.contains("v(q)=1 xdut.m=1 xdut.s=0") && described.contains("9.000000e-10 s"), "{described}");
    }

    #[test]
    fn clear_output_ahead_of_a_slow_edge_gives_a_negative_delay() {
        // RESET_B falls over 1 ns from 500 ps, and Q is low before RESET_B reaches 50%
        let slow = ClearJudge { start: ps(400.0), ..cleared() };
        let point = slow.figures(&sampled(&clearing((500.0, 1500.0), 890.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap();
        assert!((point.cell_fall + ps(100.0)).abs() < 1e-18, "{point:?}");
    }

    #[test]
    fn clear_start_band_just_inside_and_just_past() {
        // the master node 1 mV either side of 90% of VDD, the slave node either side of 10%
        for (before, passes) in [([0.9 * VDD + 0.001, 0.0], true), ([0.9 * VDD - 0.001, 0.0], false), ([VDD, 0.1 * VDD - 0.001], true), ([VDD, 0.1 * VDD + 0.001], false)] {
            let result = cleared().figures(&sampled(&clearing((990.0, 1010.0), 1290.0, before), 2000.0, &[], &[]));
            assert_eq!(result.is_ok(), passes, "{before:?}: {result:?}");
            if let Err(error) = result {
                let error = error.to_string();
                assert!(error.contains("before the v(reset_b) edge") && error.contains(if before[0] < VDD { "xdut.m" } else { "xdut.s" }), "{error}");
            }
        }
        // an output already low when the edge starts
        let error = cleared().figures(&sampled(&clearing((990.0, 1010.0), 800.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap_err().to_string();
        assert!(error.contains("v(q) is 0.000 V"), "{error}");
    }

    #[test]
    fn clear_without_its_edges_fails() {
        // Q rising in place of falling, as a swapped edge would read it
        let mut waves = clearing((990.0, 1010.0), 1290.0, [VDD, 0.0]);
        waves[1].1 = vec![(950.0, 0.0), (960.0, VDD), (1290.0, VDD), (1310.0, 2.0 * VDD)];
        let judge = clear_judge(&[("v(q)", false)]);
        assert!(judge.figures(&sampled(&waves, 2000.0, &[], &[])).is_err());
        let error = cleared().figures(&sampled(&clearing((990.0, 1010.0), 2100.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap_err().to_string();
        assert!(error.contains("v(q) never falls"), "{error}");
        let error = format!("{:#}", clear_judge(&[("v(q)", true), ("xdut.nowhere", true)]).figures(&sampled(&clearing((990.0, 1010.0), 1290.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap_err());
        assert!(error.contains("xdut.nowhere"), "{error}");
        let rising = ClearJudge { edge: Edge::Rise, ..cleared() };
        let error = rising.figures(&sampled(&clearing((990.0, 1010.0), 1290.0, [VDD, 0.0]), 2000.0, &[], &[])).unwrap_err().to_string();
        assert!(error.contains("v(reset_b) edge missing"), "{error}");
    }

    // Synthetic traces of an arc with no output edge, on the same scale. The flop holds 0: Q
    // and the slave node low, the master node high. DE falls at 900 ps and the clock crosses
    // 50% at 1000 ps. The preamble edge's clock-to-output is 300 ps, so the window ends at
    // 2000 ps, and a node glitches by a triangle 40 ps wide.
    fn quiet(watched: &[(&str, bool)]) -> Judge {
        let deadline = window(ps(300.0), ps(50.0));
        Judge { outcome: Outcome::NoEdge, data_edge: Edge::Fall, deadline, ..judge(watched) }
    }

    fn holding() -> Judge {
        quiet(&[("v(q)", false), ("xdut.m", true), ("xdut.s", false)])
    }

    /// Each glitch is (node, time of its peak in ps, excursion toward the other rail in V).
    fn held(glitches: &[(&str, f64, f64)]) -> Vec<(&'static str, Vec<(f64, f64)>)> {
        let mut waves = vec![
            ("v(clk)", vec![(990.0, 0.0), (1010.0, VDD)]),
            ("v(d)", vec![(890.0, VDD), (910.0, 0.0)]),
            ("v(q)", vec![(0.0, 0.0)]),
            ("xdut.m", vec![(0.0, VDD)]),
            ("xdut.s", vec![(0.0, 0.0)]),
        ];
        for (name, at, excursion) in glitches {
            let wave = &mut waves.iter_mut().find(|(n, _)| n == name).unwrap().1;
            let rest = wave[0].1;
            let peak = if rest > 0.0 { rest - excursion } else { rest + excursion };
            wave.extend([(at - 20.0, rest), (*at, peak), (at + 20.0, rest)]);
        }
        waves
    }

    /// A held trace with `name` leaving its rest level at `from` (ps) and reaching `level` at `to`, where it stays.
    fn moved(name: &str, from: f64, to: f64, level: f64) -> Vec<(&'static str, Vec<(f64, f64)>)> {
        let mut waves = held(&[]);
        let wave = &mut waves.iter_mut().find(|(n, _)| *n == name).unwrap().1;
        let rest = wave[0].1;
        wave.extend([(from, rest), (to, level)]);
        waves
    }

    /// Distance of a rail-held node from its band edge (V).
    const EDGE: f64 = BAND * VDD;

    fn near(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    #[test]
    fn quiet_run_reads_as_built() {
        let outcome = holding().outcome(&sampled(&held(&[]), 2100.0, &[], &[])).unwrap();
        assert!((outcome.offset - ps(100.0)).abs() < 1e-18 && outcome.measured, "{outcome:?}");
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
        assert_eq!((outcome.delay, outcome.pushout_pct), (None, None));
        assert!((outcome.band_margin - 0.1 * VDD).abs() < 1e-12 && (outcome.glitch_margin.unwrap() - 0.1 * VDD).abs() < 1e-12, "{outcome:?}");
        assert!((outcome.storage_margin.unwrap() - 0.1 * VDD).abs() < 1e-12, "{outcome:?}");
        assert!(!outcome.halted && outcome.past_deadline);
    }

    #[test]
    fn state_at_the_window_end_just_inside_and_just_past() {
        // each node in turn settles 1 mV inside or outside its band from 1100 ps on; the
        // storage nodes leave the glitch bound alone, the output takes it down with it
        for (name, rest) in [("xdut.m", VDD), ("xdut.s", 0.0), ("v(q)", 0.0)] {
            let toward = if rest > 0.0 { -1.0 } else { 1.0 };
            for (step, passes) in [(-0.001, true), (0.001, false)] {
                let waves = moved(name, 1050.0, 1100.0, rest + toward * (EDGE + step));
                let outcome = holding().outcome(&sampled(&waves, 2100.0, &[], &[])).unwrap();
                let label = format!("{name} {step:+} V: {outcome:?}");
                assert_eq!(outcome.verdict.pass_fail, passes, "{label}");
                assert!(near(outcome.band_margin, -step), "{label}");
                let (glitch, storage) = if name == "v(q)" { (-step, EDGE) } else { (EDGE, -step) };
                assert!(near(outcome.glitch_margin.unwrap(), glitch) && near(outcome.storage_margin.unwrap(), storage), "{label}");
                assert_eq!(outcome.verdict.degradation, glitch >= 0.0, "{label}");
                assert!(!outcome.halted && outcome.past_deadline, "{label}");
            }
        }
    }

    #[test]
    fn glitch_bound_just_inside_and_just_past() {
        // Q peaks at 1500 ps 1 mV short of or past its band edge and is back at 1520 ps, so the
        // state is kept either way
        for (step, passes) in [(-0.001, true), (0.001, false)] {
            let outcome = holding().outcome(&sampled(&held(&[("v(q)", 1500.0, EDGE + step)]), 2100.0, &[], &[])).unwrap();
            assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: passes }, "{step:+} V: {outcome:?}");
            assert!(near(outcome.glitch_margin.unwrap(), -step), "{outcome:?}");
            assert!(near(outcome.band_margin, EDGE) && near(outcome.storage_margin.unwrap(), EDGE), "{outcome:?}");
            // the run went to the window's end, so both verdicts are final
            assert!(outcome.past_deadline && !outcome.halted, "{outcome:?}");
        }
    }

    #[test]
    fn storage_excursion_is_reported_and_never_judged() {
        // a storage node peaks at 1500 ps, inside or outside its band, and is back at rest by 1520 ps
        for name in ["xdut.m", "xdut.s"] {
            for excursion in [EDGE - 0.001, EDGE + 0.001, 0.25] {
                let outcome = holding().outcome(&sampled(&held(&[(name, 1500.0, excursion)]), 2100.0, &[], &[])).unwrap();
                let label = format!("{name} {excursion} V: {outcome:?}");
                assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true }, "{label}");
                assert!(near(outcome.storage_margin.unwrap(), EDGE - excursion), "{label}");
                assert!(near(outcome.glitch_margin.unwrap(), EDGE) && near(outcome.band_margin, EDGE), "{label}");
            }
        }
    }

    #[test]
    fn storage_margin_over_two_nodes_in_both_orders() {
        // the larger excursion sets the margin, whichever node has it and wherever it is listed
        for (master, slave) in [(0.25, 0.20), (0.20, 0.25)] {
            for order in [[("v(q)", false), ("xdut.m", true), ("xdut.s", false)], [("v(q)", false), ("xdut.s", false), ("xdut.m", true)]] {
                let trace = sampled(&held(&[("xdut.m", 1200.0, master), ("xdut.s", 1400.0, slave)]), 2100.0, &[], &[]);
                let outcome = quiet(&order).outcome(&trace).unwrap();
                assert!(near(outcome.storage_margin.unwrap(), EDGE - 0.25), "{master} {slave} {order:?}: {outcome:?}");
                assert!(near(outcome.glitch_margin.unwrap(), EDGE), "{master} {slave} {order:?}: {outcome:?}");
                assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
            }
        }
    }

    #[test]
    fn glitch_window_runs_from_the_clock_to_the_window_end() {
        // triangles that end 5 ps before the clock crossing, start 5 ps after it, end 5 ps
        // before the window end and start 5 ps after it; the state is kept at 2000 ps in each
        for (at, counted) in [(975.0, false), (1025.0, true), (1975.0, true), (2025.0, false)] {
            let seen = if counted { EDGE - 0.5 } else { EDGE };
            let outcome = holding().outcome(&sampled(&held(&[("v(q)", at, 0.5)]), 2100.0, &[], &[])).unwrap();
            assert!(near(outcome.glitch_margin.unwrap(), seen) && near(outcome.storage_margin.unwrap(), EDGE), "Q at {at} ps: {outcome:?}");
            assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: !counted }, "Q at {at} ps");
            let outcome = holding().outcome(&sampled(&held(&[("xdut.m", at, 0.5)]), 2100.0, &[], &[])).unwrap();
            assert!(near(outcome.storage_margin.unwrap(), seen) && near(outcome.glitch_margin.unwrap(), EDGE), "master at {at} ps: {outcome:?}");
            assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true }, "master at {at} ps");
        }
    }

    #[test]
    fn quiet_start_holds_the_stored_level() {
        // with no output edge the preamble stores the level the window must keep
        let mut waves = held(&[]);
        waves[2].1 = vec![(0.0, VDD), (600.0, VDD), (700.0, 0.0)];
        let error = format!("{:#}", holding().outcome(&sampled(&waves, 2100.0, &[], &[])).unwrap_err());
        assert!(error.contains("v(q)") && error.contains("did not leave the start state"), "{error}");
        let error = format!("{:#}", captured().outcome(&sampled(&held(&[]), 2100.0, &[], &[])).unwrap_err());
        assert!(error.contains("did not leave the start state"), "an edge arc read a held trace: {error}");
    }

    /// Halting sample of a quiet rule over the trace, and the judgement of the halted trace.
    fn quiet_halt(full: &Trace) -> (Option<f64>, Outcome2) {
        let mut rule = CaptureRule::new(holding());
        let end = halts_at(&mut rule, full);
        let outcome = holding().outcome(&end.map_or(full.clone(), |end| until(full, end))).unwrap();
        (end, outcome)
    }

    #[test]
    fn quiet_halted_run_settled_for_one_reference_just_past_and_just_short() {
        // a run cut short counts only once every node has been in band for one reference delay:
        // since the clock with nothing moving, since Q's last sample out at 1160 ps with a glitch
        let cases: [(&[(&str, f64, f64)], f64, bool); 2] = [(&[], 1300.0, true), (&[("v(q)", 1150.0, 0.5)], 1460.0, false)];
        for (glitches, settled, glitch_passes) in cases {
            let full = sampled(&held(glitches), 2100.0, &[settled - 0.01, settled + 0.01], &[settled]);
            for (end, counts) in [(settled - 0.01, false), (settled + 0.01, true)] {
                let outcome = holding().outcome(&until(&full, ps(end))).unwrap();
                assert!(outcome.halted, "{outcome:?}");
                assert_eq!(outcome.verdict, Verdict { pass_fail: counts, degradation: counts && glitch_passes }, "{glitches:?} cut at {end} ps");
                assert!(near(outcome.band_margin, EDGE), "{outcome:?}");
            }
        }
    }

    #[test]
    fn quiet_rule_halts_once_settled_for_one_reference() {
        // nothing leaves its band, so every node has been settled since the clock for one
        // reference delay at 1300 ps; the grid sample there is replaced by two either side
        let (end, outcome) = quiet_halt(&sampled(&held(&[]), 2100.0, &[1299.99, 1300.01], &[1300.0]));
        assert_eq!(end, Some(ps(1300.01)));
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
        assert!(outcome.halted && !outcome.past_deadline, "{outcome:?}");

        // a master glitch last outside its band at 1160 ps holds the run to 1460 ps
        let (end, outcome) = quiet_halt(&sampled(&held(&[("xdut.m", 1150.0, 0.4)]), 2100.0, &[], &[]));
        assert_eq!(end, Some(ps(1460.0)));
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
        assert!(near(outcome.storage_margin.unwrap(), EDGE - 0.4) && near(outcome.glitch_margin.unwrap(), EDGE), "{outcome:?}");
        assert!(outcome.halted && !outcome.past_deadline, "{outcome:?}");
        assert!(!own_replay(&outcome, true), "a halted passing end is run again: {outcome:?}");
    }

    #[test]
    fn quiet_rule_runs_on_when_the_output_leaves_its_band() {
        // Q's triangle peaks at 1150 ps and lies outside its band at the samples from 1140 ps
        // to 1160 ps; the rule waits for one reference delay after the last of them
        let (end, outcome) = quiet_halt(&sampled(&held(&[("v(q)", 1150.0, 0.5)]), 2100.0, &[], &[]));
        assert_eq!(end, Some(ps(1460.0)));
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: false });
        assert!(near(outcome.glitch_margin.unwrap(), EDGE - 0.5) && near(outcome.band_margin, EDGE), "{outcome:?}");
        assert!(outcome.halted && outcome.past_deadline, "{outcome:?}");
        assert!(own_replay(&outcome, false), "a halted failure past the glitch bound serves as its own replay: {outcome:?}");
        assert!(!own_replay(&outcome, true), "{outcome:?}");

        // just inside the bound it halts as if nothing had moved
        let (end, outcome) = quiet_halt(&sampled(&held(&[("v(q)", 1150.0, EDGE - 0.001)]), 2100.0, &[1299.99, 1300.01], &[1300.0]));
        assert_eq!(end, Some(ps(1300.01)));
        assert_eq!(outcome.verdict, Verdict { pass_fail: true, degradation: true });
    }

    #[test]
    fn quiet_rule_never_halts_before_the_clock_or_while_a_node_is_out() {
        let mut rule = CaptureRule::new(holding());
        assert_eq!(halts_at(&mut rule, &sampled(&held(&[]), 990.0, &[], &[])), None);

        // a node that resolves the wrong way, or ends 1 mV outside its band, stays out to the end
        let lost = [
            moved("xdut.m", 1050.0, 1100.0, 0.0),
            moved("v(q)", 1050.0, 1100.0, VDD),
            moved("xdut.s", 1050.0, 1100.0, EDGE + 0.001),
            moved("v(q)", 1050.0, 1100.0, EDGE + 0.001),
        ];
        for waves in &lost {
            let mut rule = CaptureRule::new(holding());
            assert_eq!(halts_at(&mut rule, &sampled(waves, 2100.0, &[], &[])), None, "{waves:?}");
        }

        // the same rule, reset, halts on a rerun whose output glitch recovers
        let mut rule = CaptureRule::new(holding());
        assert_eq!(halts_at(&mut rule, &sampled(&lost[0], 2100.0, &[], &[])), None);
        rule.reset();
        assert_eq!(halts_at(&mut rule, &sampled(&held(&[("v(q)", 1150.0, 0.5)]), 2100.0, &[], &[])), Some(ps(1460.0)));
    }

    #[test]
    fn quiet_halting_keeps_every_verdict() {
        let glitches: [&[(&str, f64, f64)]; 8] = [
            &[],
            &[("xdut.m", 1150.0, 0.179)],
            &[("xdut.m", 1150.0, 0.181)],
            &[("xdut.s", 1250.0, 0.4)],
            &[("v(q)", 1150.0, 0.179)],
            &[("v(q)", 1150.0, 0.181)],
            &[("v(q)", 1150.0, 0.5), ("xdut.s", 1300.0, 0.3)],
            &[("v(q)", 1150.0, 1.2), ("xdut.m", 1100.0, 1.0)],
        ];
        let mut cases: Vec<_> = glitches.iter().map(|glitches| held(glitches)).collect();
        cases.extend([
            moved("xdut.m", 1050.0, 1100.0, 0.0),
            moved("v(q)", 1050.0, 1100.0, VDD),
            moved("xdut.s", 1050.0, 1100.0, EDGE - 0.001),
            moved("xdut.s", 1050.0, 1100.0, EDGE + 0.001),
        ]);
        let mut verdicts = Vec::new();
        for waves in &cases {
            let full = sampled(waves, 2100.0, &[], &[]);
            let whole = holding().outcome(&full).unwrap();
            let (_, halted) = quiet_halt(&full);
            assert_eq!(halted.verdict, whole.verdict, "{waves:?}");
            assert_eq!(halted.offset, whole.offset, "{waves:?}");
            verdicts.push((whole.verdict.pass_fail, whole.verdict.degradation));
        }
        // the cases cover every pair of verdicts
        for pair in [(true, true), (true, false), (false, true), (false, false)] {
            assert!(verdicts.contains(&pair), "no case gives {pair:?}: {verdicts:?}");
        }
    }

    #[test]
    fn quiet_replay_names_its_glitch_margin() {
        let describe = |criterion: &str, outcome: Outcome2| Replay { criterion: criterion.into(), end: "failing".into(), requested: ps(100.0), outcome, agrees: true }.describe();
        let outcome = holding().outcome(&sampled(&held(&[("v(q)", 1150.0, 0.2)]), 2100.0, &[], &[])).unwrap();
        assert!(describe("degradation", outcome).contains("glitch margin -0.0200 V"), "{}", describe("degradation", outcome));
        assert!(describe("pass-fail", outcome).contains("band margin +0.1800 V"), "{}", describe("pass-fail", outcome));
        // a storage glitch leaves the glitch margin where the output puts it
        let outcome = holding().outcome(&sampled(&held(&[("xdut.m", 1150.0, 0.2)]), 2100.0, &[], &[])).unwrap();
        assert!(describe("degradation", outcome).contains("glitch margin +0.1800 V"), "{}", describe("degradation", outcome));
    }

    #[test]
    fn data_edge_converts_to_its_own_edge() {
        assert_eq!(Edge::from(DataEdge::Rise), Edge::Rise);
        assert_eq!(Edge::from(DataEdge::Fall), Edge::Fall);
    }

    #[test]
    fn band_edges() {
        let vdd = 1.8;
        assert!(band_holds(1.621, true, vdd));
        assert!(!band_holds(1.619, true, vdd));
        assert!(band_holds(0.179, false, vdd));
        assert!(!band_holds(0.181, false, vdd));
        assert!(band_margin(1.7, true, vdd) > 0.0 && band_margin(0.3, false, vdd) < 0.0);
    }
}

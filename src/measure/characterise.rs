// One cell at one corner: calibration, tables, refinement, and the Liberty cell.
use super::capacitance::{pin_capacitance, PinCapacitance};
use super::flop::{clear_bench, clear_point, constraint_point, delay_bench, delay_point, ConstraintPlan, ConstraintResult, Outcome2, Reference, Style, REFERENCE_AGREEMENT};
use super::refine::{refine, refine_with, Checks, Claim, RefineLimits, Refined, Whole};
use super::work::grouped;
use crate::bench::copy::Copies;
use crate::bench::deck::{BenchSpec, Rung};
use crate::bench::drive::{self, Calibration, EdgeAtPin};
use crate::bench::Context;
use crate::cells::{CellSpec, ConstraintArc, ConstraintSpec, DataEdge, DelaySpec, Kind, TestCellSpec};
use crate::liberty::{self, Direction, NamedTable, Table};
use crate::spice::Edge;
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, HashMap};
use rayon::prelude::*;
use std::sync::{Arc, Mutex};

/// Measurement thresholds from a library header, as fractions of the supply.
pub fn thresholds(header: &crate::liberty::view::Header) -> crate::bench::run::Thresholds {
    crate::bench::run::Thresholds {
        vdd: header.operating_conditions.voltage,
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
        slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
        slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
        slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
        derate: header.slew_derate_from_library,
    }
}

/// Added to every slew axis of the kit's grids (ns).
pub const EXTRA_SLEW: f64 = 0.025;
/// Buffer whose input loads every output.
pub const LOAD_BUFFER: &str = "sky130_fd_sc_hd__buf_1";

/// A table grid as the kit ships it, with the shipped group's degradation percentage.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub variables: Vec<String>,
    pub degrade_pct: f64,
}

/// Where the kit's grids come from, one per replaced table.
pub trait Grids {
    fn grid(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<Grid>;
}

/// An arc or cell left out of the Liberty, with its measured error.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Miss {
    pub key: String,
    pub error: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintRecord {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub edge: DataEdge,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// per point: pass-fail, degradation and the larger, ns
    pub pass_fail: Vec<Vec<f64>>,
    pub degradation: Vec<Vec<f64>>,
    pub liberty: Vec<Vec<f64>>,
    pub splits: Vec<String>,
    /// intervals left whole at the point limit, where validate places a point
    pub whole: Vec<Whole>,
    pub worst_check: f64,
    pub limited: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DelayRecord {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub splits: Vec<String>,
    pub whole: Vec<Whole>,
    pub worst_check: Vec<f64>,
    pub limited: bool,
    /// loads below the buf_1 input capacitance, carried by a plain capacitor (pF)
    pub plain_loads: Vec<f64>,
}

/// Everything measured on one cell, for reports.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct CellRecord {
    pub cell: String,
    pub buffer_capacitance: f64,
    pub pins: BTreeMap<String, PinCapacitance>,
    pub calibrations: Vec<Calibration>,
    pub delays: Vec<DelayRecord>,
    pub constraints: Vec<ConstraintRecord>,
    /// every statement of every searched point, by its report label
    pub constraint_points: Vec<(String, f64, f64, ConstraintResult)>,
    pub misses: Vec<Miss>,
}

pub struct Characterised {
    pub cell: liberty::Cell,
    pub record: CellRecord,
}

pub fn with_extra_slew(axis: &[f64]) -> Vec<f64> {
    let mut out = axis.to_vec();
    if !out.iter().any(|v| (v - EXTRA_SLEW).abs() < 1e-12) {
        out.push(EXTRA_SLEW);
        out.sort_by(f64::total_cmp);
    }
    out
}

fn slew_key(pin: &str, edge: Edge, slew_ns: f64) -> String {
    format!("{pin} {edge:?} {:.9}", slew_ns)
}

/// Calibrations of a cell, computed once per pin, edge and slew.
pub struct Drives<'a> {
    ctx: &'a Context,
    cell: &'a CellSpec,
    bare: Mutex<HashMap<(String, Edge), Vec<(Rung, EdgeAtPin)>>>,
    done: Mutex<HashMap<String, Calibration>>,
}

impl<'a> Drives<'a> {
    pub fn new(ctx: &'a Context, cell: &'a CellSpec) -> Self {
        Drives { ctx, cell, bare: Mutex::new(HashMap::new()), done: Mutex::new(HashMap::new()) }
    }

    /// Bare slew of every rung on each (pin, edge).
    fn bare_all(&self, wanted: &[(String, Edge)]) -> Result<()> {
        let missing: Vec<(String, Edge)> = {
            let bare = self.bare.lock().unwrap();
            let mut m: Vec<(String, Edge)> = wanted.iter().filter(|w| !bare.contains_key(*w)).cloned().collect();
            m.sort_by(|a, b| a.0.cmp(&b.0).then((a.1 == Edge::Fall).cmp(&(b.1 == Edge::Fall))));
            m.dedup();
            m
        };
        let mut items = Vec::new();
        for (pin, edge) in &missing {
            for rung in Rung::LADDER {
                items.push((self.ctx.bench_key(&drive::calibration_bench(self.cell, pin, rung)), (pin.clone(), *edge, rung)));
            }
        }
        let results = grouped(&items, &|(pin, edge, rung)| drive::bare(self.ctx, self.cell, pin, *edge, *rung));
        let mut bare = self.bare.lock().unwrap();
        for ((_, (pin, edge, rung)), result) in items.iter().zip(results) {
            bare.entry((pin.clone(), *edge)).or_default().push((*rung, result?));
        }
        Ok(())
    }

    /// Calibrates every (pin, edge, slew in ns) not yet calibrated, grouped by bench.
    pub fn prepare(&self, wanted: &[(String, Edge, f64)]) -> Result<()> {
        let pairs: Vec<(String, Edge)> = wanted.iter().map(|(p, e, _)| (p.clone(), *e)).collect();
        self.bare_all(&pairs)?;
        let mut items = Vec::new();
        {
            let done = self.done.lock().unwrap();
            let bare = self.bare.lock().unwrap();
            let mut seen = std::collections::HashSet::new();
            for (pin, edge, slew) in wanted {
                let key = slew_key(pin, *edge, *slew);
                if done.contains_key(&key) || !seen.insert(key.clone()) {
                    continue;
                }
                let rungs = &bare[&(pin.clone(), *edge)];
                let slews: Vec<(Rung, f64)> = rungs.iter().map(|(r, e)| (*r, e.slew)).collect();
                let rung = drive::choose_rung(&self.cell.name, pin, *edge, slew * 1e-9, &slews)?;
                let at = rungs.iter().find(|(r, _)| *r == rung).unwrap().1.clone();
                items.push((self.ctx.bench_key(&drive::calibration_bench(self.cell, pin, rung)), (key, pin.clone(), *edge, *slew, rung, at)));
            }
        }
        let results = grouped(&items, &|(_, pin, edge, slew, rung, at)| drive::calibrate(self.ctx, self.cell, pin, *edge, slew * 1e-9, *rung, at));
        let mut done = self.done.lock().unwrap();
        for ((_, (key, ..)), result) in items.iter().zip(results) {
            done.insert(key.clone(), result?);
        }
        Ok(())
    }

    pub fn get(&self, pin: &str, edge: Edge, slew_ns: f64) -> Result<Calibration> {
        self.done.lock().unwrap().get(&slew_key(pin, edge, slew_ns)).cloned().with_context(|| format!("{pin} {edge:?} at {slew_ns} ns was not calibrated"))
    }

    pub fn all(&self) -> Vec<Calibration> {
        let mut all: Vec<Calibration> = self.done.lock().unwrap().values().cloned().collect();
        all.sort_by(|a, b| a.pin.cmp(&b.pin).then((a.edge == Edge::Fall).cmp(&(b.edge == Edge::Fall))).then(a.target.total_cmp(&b.target)));
        all
    }
}

/// Delay bounds: 5% or 2 ps, whichever is larger (values in ns).
pub fn delay_bound(value_ns: f64) -> f64 {
    (0.05 * value_ns.abs()).max(0.002)
}

/// Constraint bound: 2 ps.
pub const CONSTRAINT_BOUND_NS: f64 = 0.002;

/// Estimate of a constraint at (x, y) from the points measured so far: bilinear on the
/// nearest complete rectangle of measured points, else the nearest point.
fn estimate(measured: &[((f64, f64), f64)], x: f64, y: f64) -> Option<f64> {
    if measured.is_empty() {
        return None;
    }
    let value = |px: f64, py: f64| measured.iter().find(|((mx, my), _)| (mx - px).abs() < 1e-12 && (my - py).abs() < 1e-12).map(|(_, v)| *v);
    let mut xs: Vec<f64> = measured.iter().map(|((x, _), _)| *x).collect();
    let mut ys: Vec<f64> = measured.iter().map(|((_, y), _)| *y).collect();
    xs.sort_by(f64::total_cmp);
    xs.dedup();
    ys.sort_by(f64::total_cmp);
    ys.dedup();
    let below = |axis: &[f64], v: f64| axis.iter().copied().filter(|a| *a <= v).next_back();
    let above = |axis: &[f64], v: f64| axis.iter().copied().find(|a| *a >= v);
    if let (Some(x0), Some(x1), Some(y0), Some(y1)) = (below(&xs, x), above(&xs, x), below(&ys, y), above(&ys, y)) {
        if let (Some(v00), Some(v01), Some(v10), Some(v11)) = (value(x0, y0), value(x0, y1), value(x1, y0), value(x1, y1)) {
            let table = Table {
                index_1: if x1 > x0 { vec![x0, x1] } else { vec![x0] },
                index_2: if y1 > y0 { vec![y0, y1] } else { vec![y0] },
                values: if x1 > x0 {
                    if y1 > y0 { vec![vec![v00, v01], vec![v10, v11]] } else { vec![vec![v00], vec![v10]] }
                } else if y1 > y0 {
                    vec![vec![v00, v01]]
                } else {
                    vec![vec![v00]]
                },
            };
            return Some(table.at(x, y));
        }
    }
    let scale_x = xs.last().unwrap() - xs.first().unwrap();
    let scale_y = ys.last().unwrap() - ys.first().unwrap();
    let distance = |(px, py): (f64, f64)| {
        let dx = if scale_x > 0.0 { (px - x) / scale_x } else { 0.0 };
        let dy = if scale_y > 0.0 { (py - y) / scale_y } else { 0.0 };
        dx * dx + dy * dy
    };
    measured.iter().min_by(|a, b| distance(a.0).total_cmp(&distance(b.0))).map(|(_, v)| *v)
}

/// Which constraint tables a run measures beside the delay tables.
#[derive(Clone, Debug, PartialEq)]
pub enum Constraints {
    All,
    /// tables as pin/timing_type/kind, such as D/setup_rising/rise_constraint
    Only(Vec<String>),
    None,
}

/// Measures a cell: its delay tables and the constraint tables `constraints` names.
pub fn characterise(ctx: &Context, cell: &CellSpec, grids: &dyn Grids, area: f64, constraints: &Constraints, listed: &dyn Fn(&str) -> bool) -> Result<Characterised> {
    let tables: &[String] = match constraints {
        Constraints::Only(tables) => tables,
        _ => &[],
    };
    if cell.kind != Kind::Flop {
        bail!("{}: only flops are built yet", cell.name);
    }
    let drives = Drives::new(ctx, cell);
    let mut record = CellRecord { cell: cell.name.clone(), ..Default::default() };

    // grids of every replaced table
    let delay_groups = measured_delays(cell)?;
    let delay_grids: Vec<Grid> = delay_groups.iter().map(|group| grids.grid(&cell.name, &group[0].pin, &group[0].related_pin, &group[0].timing_type, group[0].kinds()[0])).collect::<Result<_>>()?;
    let mut arcs: Vec<(&ConstraintSpec, &ConstraintArc, Grid)> = Vec::new();
    let mut used = vec![false; tables.len()];
    for c in &cell.constraint {
        for arc in &c.arcs {
            let name = format!("{}/{}/{}", c.pin, arc.timing_type, arc.table_kind());
            let wanted = tables.iter().position(|t| *t == name);
            if let Some(at) = wanted {
                used[at] = true;
            }
            if *constraints == Constraints::All || wanted.is_some() {
                arcs.push((c, arc, grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?));
            }
        }
    }
    let unknown: Vec<&str> = tables.iter().zip(&used).filter(|(_, u)| !**u).map(|(t, _)| t.as_str()).collect();
    if !unknown.is_empty() {
        bail!("{}: no constraint table {} in cells.toml", cell.name, unknown.join(", "));
    }

    // pre-check: the smallest index slew on every pin, both edges, and on a side pin the
    // edges its own arcs start from
    let mut smallest = f64::INFINITY;
    for axis in delay_grids.iter().map(|g| &g.index_1).chain(arcs.iter().flat_map(|(_, _, g)| [&g.index_1, &g.index_2])) {
        smallest = axis.iter().copied().fold(smallest, f64::min);
    }
    let mut check = Vec::new();
    for pin in cell.inputs() {
        let edges: Vec<Edge> = if cell.side.contains_key(&pin) { delay_groups.iter().flatten().filter(|d| d.related_pin == pin).map(|d| d.related_edge()).collect() } else { vec![Edge::Rise, Edge::Fall] };
        for edge in edges {
            check.push((pin.clone(), edge, smallest));
        }
    }
    drives.prepare(&check).context("pre-check of the smallest index slew")?;

    // loads and pins
    let buffer = pin_capacitance(ctx, LOAD_BUFFER, "A")?.mean();
    record.buffer_capacitance = buffer;
    for pin in cell.inputs() {
        record.pins.insert(pin.clone(), pin_capacitance(ctx, &cell.name, &pin)?);
    }

    // setup and hold tables and the delay tables run side by side, so that every worker has work
    // every arc of a group is run at each point, and the slowest is written
    let delay_table = |group: &[&DelaySpec], grid: &Grid| -> Result<Refined> {
        let first = group[0];
        let edge = first.related_edge();
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
            let wanted: Vec<(String, Edge, f64)> = points.iter().map(|(s, _)| (first.related_pin.clone(), edge, *s)).collect();
            drives.prepare(&wanted)?;
            let mut items = Vec::new();
            for (point, (slew, load)) in points.iter().enumerate() {
                let calibration = drives.get(&first.related_pin, edge, *slew)?;
                for arc in group {
                    let bench = delay_arc_bench(cell, arc, calibration.rung, load * 1e-12, buffer)?;
                    items.push((ctx.bench_key(&bench), (point, *arc, calibration.clone(), *load)));
                }
            }
            let results = grouped(&items, &|(_, arc, calibration, load)| delay_figures(ctx, cell, arc, calibration, load * 1e-12, buffer, Style::SEARCH));
            let mut by_point: Vec<Vec<Vec<f64>>> = vec![Vec::new(); points.len()];
            for ((_, (point, ..)), result) in items.iter().zip(results) {
                by_point[*point].push(result?);
            }
            by_point.iter().map(|figures| slowest(figures).map(|values| values.iter().map(|f| f * 1e9).collect())).collect()
        };
        refine(&with_extra_slew(&grid.index_1), &grid.index_2, first.kinds().len(), &|_, v| delay_bound(v), &mut measure, &RefineLimits::STANDARD)
    };
    let (tables, delays) = rayon::join(
        || arcs.par_iter().map(|(c, arc, grid)| constraint_table(ctx, cell, c, arc, grid, &drives)).collect::<Vec<_>>(),
        || delay_groups.par_iter().zip(delay_grids.par_iter()).map(|(group, grid)| delay_table(group, grid)).collect::<Vec<_>>(),
    );
    let mut constraint_tables: Vec<(String, String, String, Refined)> = Vec::new();
    for ((c, arc, _), table) in arcs.iter().zip(tables) {
        let key = format!("{}/{}/{}/{}", cell.name, c.pin, arc.timing_type, arc.table_kind());
        match table {
            Ok((refined, table_record, points)) => {
                record.constraints.push(table_record);
                record.constraint_points.extend(points);
                // a table that misses a later check (validate's drive check) stays out while its row stands
                let miss = format!("miss:{key}/{}", ctx.corner.name);
                if listed(&miss) {
                    record.misses.push(Miss { key: miss, error: "measured, and left out of the Liberty while signoff/pending lists it".into() });
                    continue;
                }
                constraint_tables.push((c.pin.clone(), arc.timing_type.clone(), arc.table_kind().to_string(), refined));
            }
            Err(error) => {
                let miss = Miss { key: format!("miss:{key}/{}", ctx.corner.name), error: format!("{error:#}") };
                // a miss not on the pending list stops the run
                if !listed(&miss.key) {
                    bail!("{} is not in signoff/pending: {}", miss.key, miss.error);
                }
                record.misses.push(miss);
            }
        }
    }
    let mut delay_tables: Vec<(&DelaySpec, Refined)> = Vec::new();
    for (group, refined) in delay_groups.iter().zip(delays) {
        let arc = group[0];
        let refined = refined.with_context(|| format!("{} {}->{} {} delay tables", cell.name, arc.related_pin, arc.pin, arc.timing_type))?;
        record.delays.push(DelayRecord {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            index_1: refined.index_1.clone(),
            index_2: refined.index_2.clone(),
            splits: refined.splits.clone(),
            whole: refined.whole.clone(),
            worst_check: refined.worst_check.clone(),
            limited: refined.limited,
            plain_loads: refined.index_2.iter().copied().filter(|l| l * 1e-12 < buffer).collect(),
        });
        delay_tables.push((arc, refined));
    }

    record.calibrations = drives.all();

    let cell_model = liberty_cell(cell, area, &record, &delay_tables, &constraint_tables)?;
    Ok(Characterised { cell: cell_model, record })
}

/// The delay arcs characterise measures, every one of them, in the timing groups the Liberty
/// writes them as.
pub fn measured_delays(cell: &CellSpec) -> Result<Vec<Vec<&DelaySpec>>> {
    if !cell.delay.iter().any(|d| !d.is_clear()) {
        bail!("{}: a flop needs its clock-to-output arc", cell.name);
    }
    delay_groups(&cell.delay).with_context(|| cell.name.clone())
}

/// Delay arcs written as one timing group: the same related pin, pin and timing type, and no
/// `when` on any of them. Such arcs differ only in side levels that nothing in the Liberty
/// names, so the group carries the slowest of them. An arc with a `when` stands alone.
pub fn delay_groups(arcs: &[DelaySpec]) -> Result<Vec<Vec<&DelaySpec>>> {
    let mut groups: Vec<Vec<&DelaySpec>> = Vec::new();
    for arc in arcs {
        let same = |other: &DelaySpec| other.related_pin == arc.related_pin && other.pin == arc.pin && other.timing_type == arc.timing_type;
        if let Some(twin) = groups.iter().flatten().find(|other| same(other) && other.when.is_some() && other.when == arc.when) {
            bail!("delay arc {}->{} {} is given twice with when \"{}\"", arc.related_pin, arc.pin, arc.timing_type, twin.when.as_deref().unwrap_or_default());
        }
        match groups.iter_mut().find(|group| arc.when.is_none() && group[0].when.is_none() && same(group[0])) {
            Some(group) if group[0].timing_sense != arc.timing_sense => {
                bail!("delay arcs {}->{} {} are {} and {}, so they cannot share a timing group", arc.related_pin, arc.pin, arc.timing_type, group[0].timing_sense, arc.timing_sense)
            }
            Some(group) => group.push(arc),
            None => groups.push(vec![arc]),
        }
    }
    Ok(groups)
}

/// The slowest figures of several side states, entry by entry.
pub fn slowest(figures: &[Vec<f64>]) -> Result<Vec<f64>> {
    let Some(first) = figures.first() else { bail!("no side state was measured") };
    if let Some(other) = figures.iter().find(|f| f.len() != first.len()) {
        bail!("side states gave {} and {} figures", first.len(), other.len());
    }
    Ok((0..first.len()).map(|index| figures.iter().map(|f| f[index]).fold(f64::NEG_INFINITY, f64::max)).collect())
}

/// The bench of a delay arc's point, by which its work is grouped.
pub fn delay_arc_bench(cell: &CellSpec, arc: &DelaySpec, rung: Rung, load: f64, buffer_capacitance: f64) -> Result<BenchSpec> {
    if arc.is_clear() {
        clear_bench(cell, arc, rung, load, buffer_capacitance)
    } else {
        delay_bench(cell, rung, load, buffer_capacitance)
    }
}

/// One point of a delay arc, its figures in the order of `DelaySpec::kinds` (s).
pub fn delay_figures(ctx: &Context, cell: &CellSpec, arc: &DelaySpec, calibration: &Calibration, load: f64, buffer_capacitance: f64, style: Style) -> Result<Vec<f64>> {
    if arc.is_clear() {
        let point = clear_point(ctx, cell, arc, calibration, load, buffer_capacitance, style)?;
        Ok(vec![point.cell_fall, point.fall_transition])
    } else {
        let point = delay_point(ctx, cell, arc, calibration, load, buffer_capacitance, style)?;
        Ok(vec![point.cell_rise, point.cell_fall, point.rise_transition, point.fall_transition])
    }
}

type TableResult = (Refined, ConstraintRecord, Vec<(String, f64, f64, ConstraintResult)>);

fn constraint_table(ctx: &Context, cell: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drives: &Drives) -> Result<TableResult> {
    let axis_1 = with_extra_slew(&grid.index_1);
    let axis_2 = with_extra_slew(&grid.index_2);
    let measured: Mutex<Vec<((f64, f64), f64)>> = Mutex::new(Vec::new());
    let points: Mutex<Vec<(String, f64, f64, ConstraintResult)>> = Mutex::new(Vec::new());
    let written_points: Mutex<Vec<(f64, f64, ConstraintResult)>> = Mutex::new(Vec::new());
    let label = statement_label(c, arc, 0);
    let references = SharedReferences::default();
    let data_ends = (axis_2[0], axis_2[axis_2.len() - 1]);
    // the reference a point at this clock slew uses: shared across data slews where the two ends agree
    // a mirrored arc takes one reference per statement inside the point, so none is given here
    let reference_at = |x: f64, y: f64| -> Result<Option<Reference>> {
        let own = |slew: f64| -> Result<Reference> {
            let clock = drives.get(&c.related_pin, Edge::Rise, x)?;
            let data = drives.get(&c.pin, Edge::from(arc.edge), slew)?;
            ConstraintPlan { cell, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None }.reference(ctx)
        };
        if !arc.mirror.is_empty() {
            return Ok(None);
        }
        if !shareable(arc) {
            return own(y).map(Some);
        }
        match references.get(x, || Ok((own(data_ends.0)?, own(data_ends.1)?)))? {
            Some(shared) => Ok(Some(shared)),
            None => own(y).map(Some),
        }
    };
    let mut measure = |batch: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
        let mut wanted = Vec::new();
        for (related, constrained) in batch {
            wanted.push((c.related_pin.clone(), Edge::Rise, *related));
            wanted.push((c.pin.clone(), Edge::from(arc.edge), *constrained));
            wanted.push((c.pin.clone(), Edge::from(arc.edge), data_ends.0));
            wanted.push((c.pin.clone(), Edge::from(arc.edge), data_ends.1));
        }
        drives.prepare(&wanted)?;

        // A table's first point starts from the wide bracket, the rest from estimates. Estimates
        // use only points of earlier batches, so the offsets a search visits do not depend on
        // which worker finished first.
        let mut order: Vec<usize> = (0..batch.len()).collect();
        let first = measured.lock().unwrap().is_empty();
        let mut results: Vec<Option<Vec<ConstraintResult>>> = vec![None; batch.len()];
        if first {
            let (x, y) = batch[0];
            let statements = constraint_statements(ctx, cell, c, arc, grid, drives, x, y, None, Style::SEARCH, reference_at(x, y)?)?;
            measured.lock().unwrap().push(((x, y), written(statements.clone())?.liberty * 1e9));
            results[0] = Some(statements);
            order.remove(0);
        }
        let known = measured.lock().unwrap().clone();
        let mut items = Vec::new();
        for index in order {
            let (x, y) = batch[index];
            let guess = estimate(&known, x, y).map(|v| v * 1e-9);
            let clock = drives.get(&c.related_pin, Edge::Rise, x)?;
            let data = drives.get(&c.pin, Edge::from(arc.edge), y)?;
            let plan = ConstraintPlan { cell, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
            items.push((ctx.bench_key(&plan.spec()), (index, x, y, guess)));
        }
        let outcomes = grouped(&items, &|(_, x, y, guess)| constraint_statements(ctx, cell, c, arc, grid, drives, *x, *y, *guess, Style::SEARCH, reference_at(*x, *y)?));
        for ((_, (index, x, y, _)), outcome) in items.iter().zip(outcomes) {
            let statements = outcome.with_context(|| format!("{label} at related slew {x} ns, constrained slew {y} ns"))?;
            measured.lock().unwrap().push(((*x, *y), written(statements.clone())?.liberty * 1e9));
            results[*index] = Some(statements);
        }

        // every statement goes to the report, the written one to the table
        let mut rows = Vec::new();
        for (index, statements) in results.into_iter().enumerate() {
            let statements = statements.unwrap();
            let (x, y) = batch[index];
            let result = written(statements.clone())?;
            rows.push(vec![result.liberty * 1e9]);
            written_points.lock().unwrap().push((x, y, result));
            let mut points = points.lock().unwrap();
            for (statement, result) in statements.into_iter().enumerate() {
                points.push((statement_label(c, arc, statement), x, y, result));
            }
        }
        Ok(rows)
    };
    // check points: does the larger criterion lie within the allowed miss of the interpolation?
    let mut verify = |claims: &[Claim]| -> Result<Vec<Vec<bool>>> {
        let mut wanted = Vec::new();
        for claim in claims {
            wanted.push((c.related_pin.clone(), Edge::Rise, claim.x));
            wanted.push((c.pin.clone(), Edge::from(arc.edge), claim.y));
        }
        drives.prepare(&wanted)?;
        let mut items = Vec::new();
        for claim in claims {
            let clock = drives.get(&c.related_pin, Edge::Rise, claim.x)?;
            let data = drives.get(&c.pin, Edge::from(arc.edge), claim.y)?;
            let plan = ConstraintPlan { cell, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
            items.push((ctx.bench_key(&plan.spec()), claim.clone()));
        }
        let answers = grouped(&items, &|claim: &Claim| {
            let clock = drives.get(&c.related_pin, Edge::Rise, claim.x)?;
            let data = drives.get(&c.pin, Edge::from(arc.edge), claim.y)?;
            let (predicted, allowed) = (claim.predicted[0] * 1e-9, claim.allowed[0] * 1e-9);
            let variants = cell.variants(c, arc);
            let plans: Vec<ConstraintPlan> = variants.iter().map(|(c, arc)| ConstraintPlan { cell, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None }).collect();
            let mut references = Vec::new();
            for plan in &plans {
                references.push(match reference_at(claim.x, claim.y)? {
                    Some(shared) => shared,
                    None => plan.reference(ctx)?,
                });
            }
            let runs: Vec<Box<dyn Fn(f64) -> Result<Outcome2> + '_>> = plans.iter().zip(&references).map(|(plan, reference)| Box::new(move |offset| plan.run(ctx, reference, offset, false)) as Box<dyn Fn(f64) -> Result<Outcome2>>).collect();
            let runs: Vec<&dyn Fn(f64) -> Result<Outcome2>> = runs.iter().map(|run| run.as_ref()).collect();
            within_all(&runs, predicted, allowed)
        });
        answers.into_iter().zip(claims).map(|(a, claim)| a.map(|holds| vec![holds]).with_context(|| format!("{label} check at ({}, {})", claim.x, claim.y))).collect()
    };
    let refined = refine_with(&axis_1, &axis_2, 1, &|_, _| CONSTRAINT_BOUND_NS, &mut measure, Checks::Verify(&mut verify), &RefineLimits::STANDARD)?;
    let points = points.into_inner().unwrap();
    let written_points = written_points.into_inner().unwrap();
    // both criteria on the refined grid, from the points the refinement measured
    let criterion = |pick: &dyn Fn(&ConstraintResult) -> f64| -> Result<Vec<Vec<f64>>> {
        refined
            .index_1
            .iter()
            .map(|x| {
                refined
                    .index_2
                    .iter()
                    .map(|y| {
                        written_points
                            .iter()
                            .find(|(px, py, _)| (px - x).abs() < 1e-12 && (py - y).abs() < 1e-12)
                            .map(|(_, _, r)| pick(r) * 1e9)
                            .with_context(|| format!("no measured point at ({x}, {y})"))
                    })
                    .collect()
            })
            .collect()
    };
    let pass_fail = criterion(&|r| r.pass_fail)?;
    let degradation = criterion(&|r| r.degradation)?;
    let table_record = ConstraintRecord {
        pin: c.pin.clone(),
        related_pin: c.related_pin.clone(),
        timing_type: arc.timing_type.clone(),
        edge: arc.edge,
        index_1: refined.index_1.clone(),
        index_2: refined.index_2.clone(),
        liberty: refined.values[0].clone(),
        pass_fail,
        degradation,
        splits: refined.splits.clone(),
        whole: refined.whole.clone(),
        worst_check: refined.worst_check[0],
        limited: refined.limited,
    };
    Ok((refined, table_record, points))
}

/// Whether the constraint (the larger criterion) lies within `allowed` of `predicted` (s, at
/// the pins): a run with the data at the upper end passes both criteria and a run at the lower
/// end fails one. Both runs go to the end of the window. The data offset at the pins differs
/// from the requested one by a fraction of a picosecond, so each end is requested once more,
/// corrected by that difference, when the first run lands on the wrong side of its end.
pub fn within(run: &dyn Fn(f64) -> Result<Outcome2>, predicted: f64, allowed: f64) -> Result<bool> {
    let (upper, lower) = within_ends(run, predicted, allowed)?;
    Ok(upper && lower)
}

/// `within` for an arc measured under several statements, whose constraint is the largest of
/// theirs: every statement passes at the upper end, and one fails at the lower end.
pub fn within_all(runs: &[&dyn Fn(f64) -> Result<Outcome2>], predicted: f64, allowed: f64) -> Result<bool> {
    let ends = runs.iter().map(|run| within_ends(*run, predicted, allowed)).collect::<Result<Vec<_>>>()?;
    Ok(!ends.is_empty() && ends.iter().all(|(upper, _)| *upper) && ends.iter().any(|(_, lower)| *lower))
}

/// Whether the run at the upper end holds the constraint, and whether the run at the lower end misses it.
fn within_ends(run: &dyn Fn(f64) -> Result<Outcome2>, predicted: f64, allowed: f64) -> Result<(bool, bool)> {
    let (upper_end, lower_end) = (predicted + allowed, predicted - allowed);
    let measured = |outcome: Outcome2| -> Result<Outcome2> {
        if !outcome.measured {
            bail!("the data edge of a check run at {:.3} ps lies beyond the run, so its offset at the pins was not measured", outcome.offset * 1e12);
        }
        Ok(outcome)
    };
    // each run is asked for a little inside its end, and asked again once, corrected by the
    // pin offset's difference from the request, when it lands outside
    let at = |end: f64, upper: bool| -> Result<Outcome2> {
        let target = if upper { end - VERIFY_INSET } else { end + VERIFY_INSET };
        let first = measured(run(target)?)?;
        let outside = if upper { first.offset > end } else { first.offset < end };
        if !outside {
            return Ok(first);
        }
        measured(run(target - (first.offset - target))?)
    };
    let upper = at(upper_end, true)?;
    let lower = at(lower_end, false)?;
    let upper_holds = upper.verdict.pass_fail && upper.verdict.degradation && upper.offset <= upper_end;
    let lower_holds = !(lower.verdict.pass_fail && lower.verdict.degradation) && lower.offset >= lower_end;
    Ok((upper_holds, lower_holds))
}

/// How far inside its end a verification run is asked for (s).
pub const VERIFY_INSET: f64 = 0.1e-12;

#[allow(clippy::too_many_arguments)]
/// One constraint point. With no shared reference, the point takes its own early reference.
pub fn one_constraint(ctx: &Context, cell: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drives: &Drives, related_ns: f64, constrained_ns: f64, guess: Option<f64>, style: Style, shared: Option<Reference>) -> Result<ConstraintResult> {
    let clock = drives.get(&c.related_pin, Edge::Rise, related_ns)?;
    let data = drives.get(&c.pin, Edge::from(arc.edge), constrained_ns)?;
    constraint_driven(ctx, cell, c, arc, grid, (&clock, &data, None), guess, style, shared)
}

#[allow(clippy::too_many_arguments)]
/// `one_constraint` under each statement of the arc, in the order of `CellSpec::variants`.
pub fn constraint_statements(ctx: &Context, cell: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drives: &Drives, related_ns: f64, constrained_ns: f64, guess: Option<f64>, style: Style, shared: Option<Reference>) -> Result<Vec<ConstraintResult>> {
    let clock = drives.get(&c.related_pin, Edge::Rise, related_ns)?;
    let data = drives.get(&c.pin, Edge::from(arc.edge), constrained_ns)?;
    driven_statements(ctx, cell, c, arc, grid, (&clock, &data, None), guess, style, shared)
}

/// One constraint point on given drives: the clock's and the constrained pin's calibrations,
/// and the copies that replace their buffers where the calibrations carry the copy rung.
#[allow(clippy::too_many_arguments)]
pub fn constraint_driven(ctx: &Context, cell: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drive: (&Calibration, &Calibration, Option<&Copies>), guess: Option<f64>, style: Style, shared: Option<Reference>) -> Result<ConstraintResult> {
    written(driven_statements(ctx, cell, c, arc, grid, drive, guess, style, shared)?)
}

/// `constraint_driven` under each statement of the arc, in the order of `CellSpec::variants`.
#[allow(clippy::too_many_arguments)]
pub fn driven_statements(ctx: &Context, cell: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drive: (&Calibration, &Calibration, Option<&Copies>), guess: Option<f64>, style: Style, shared: Option<Reference>) -> Result<Vec<ConstraintResult>> {
    let (clock, data, copies) = drive;
    let variants = cell.variants(c, arc);
    let mut statements = Vec::new();
    for (index, (c, arc)) in variants.iter().enumerate() {
        let plan = ConstraintPlan { cell, constraint: c, arc, clock, data, degrade_pct: grid.degrade_pct, style, copies };
        // a mirrored statement stores the other value, so it takes its own reference
        let reference = match shared {
            Some(reference) if variants.len() == 1 => reference,
            _ => plan.reference(ctx)?,
        };
        statements.push(constraint_point(ctx, &plan, &reference, guess).with_context(|| if index == 0 { String::from("as stated") } else { format!("with {} mirrored", variants[0].1.mirror.join(" ")) })?);
    }
    Ok(statements)
}

/// The statement the Liberty carries, with the runs of every statement.
fn written(statements: Vec<ConstraintResult>) -> Result<ConstraintResult> {
    let runs = statements.iter().map(|statement| statement.runs).sum();
    let mut result = statements.into_iter().fold(None, |kept, statement| Some(keep_larger(kept, statement))).context("an arc with no statement to measure")?;
    result.runs = runs;
    Ok(result)
}

/// Criteria report label of one statement of an arc (index as in `CellSpec::variants`), such
/// as "SCE setup_rising Rise" and "SCE setup_rising Rise, D SCD mirrored".
pub fn statement_label(c: &ConstraintSpec, arc: &ConstraintArc, index: usize) -> String {
    let label = format!("{} {} {:?}", c.pin, arc.timing_type, arc.edge);
    if index == 0 {
        label
    } else {
        format!("{label}, {} mirrored", arc.mirror.join(" "))
    }
}

/// The result with the larger Liberty value, the one already kept where they are equal.
fn keep_larger(kept: Option<ConstraintResult>, result: ConstraintResult) -> ConstraintResult {
    match kept {
        Some(kept) if kept.liberty >= result.liberty => kept,
        _ => result,
    }
}

/// Whether an arc's early reference may serve every data slew at one clock slew. The latch's
/// setup times D to Q from D's own edge, so its reference moves with the data slew.
fn shareable(arc: &ConstraintArc) -> bool {
    arc.reference == crate::cells::Reference::ClockToOutput && arc.mirror.is_empty()
}

/// Early references at the table's smallest and largest data slew agree within 0.1%.
pub fn share(smallest: &Reference, largest: &Reference) -> bool {
    (smallest.delay - largest.delay).abs() <= REFERENCE_AGREEMENT * smallest.delay
}

/// One early reference per clock slew of a table, where the pre-search test allows it.
#[derive(Default)]
pub struct SharedReferences {
    by_clock_slew: Mutex<HashMap<u64, Arc<Mutex<Option<Option<Reference>>>>>>,
}

impl SharedReferences {
    /// The shared reference at `clock_slew`, or None when the references at the table's two
    /// data-slew ends (given by `ends`) disagree. Workers asking for the same clock slew wait
    /// for the first, so the ends are run once.
    pub fn get(&self, clock_slew: f64, ends: impl FnOnce() -> Result<(Reference, Reference)>) -> Result<Option<Reference>> {
        let slot = self.by_clock_slew.lock().unwrap().entry(clock_slew.to_bits()).or_default().clone();
        let mut slot = slot.lock().unwrap();
        if let Some(known) = *slot {
            return Ok(known);
        }
        let (smallest, largest) = ends()?;
        let shared = share(&smallest, &largest).then_some(smallest);
        *slot = Some(shared);
        Ok(shared)
    }
}

fn table(index_1: &[f64], index_2: &[f64], values: Vec<Vec<f64>>) -> Table {
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

fn pick(refined: &Refined, which: usize) -> Table {
    table(&refined.index_1, &refined.index_2, refined.values[which].clone())
}

/// The Liberty cell: functions and groups from cells.toml, tables from our runs.
fn liberty_cell(cell: &CellSpec, area: f64, record: &CellRecord, delays: &[(&DelaySpec, Refined)], constraints: &[(String, String, String, Refined)]) -> Result<liberty::Cell> {
    let delay_variables = vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()];
    let constraint_variables = vec!["related_pin_transition".to_string(), "constrained_pin_transition".to_string()];
    let named = |kind: &str, variables: &Vec<String>, t: Table| NamedTable { kind: kind.into(), variables: variables.clone(), table: t };

    let mut pins = Vec::new();
    for pin in cell.inputs() {
        let capacitance = record.pins.get(&pin);
        let mut timings = Vec::new();
        for c in cell.constraint.iter().filter(|c| c.pin == pin) {
            let mut types: Vec<&str> = c.arcs.iter().map(|a| a.timing_type.as_str()).collect();
            types.dedup();
            for timing_type in types {
                let tables: Vec<NamedTable> = constraints
                    .iter()
                    .filter(|(p, t, _, _)| *p == pin && t == timing_type)
                    .map(|(_, _, kind, refined)| named(kind, &constraint_variables, pick(refined, 0)))
                    .collect();
                if !tables.is_empty() {
                    timings.push(liberty::Timing { related_pin: c.related_pin.clone(), timing_type: timing_type.into(), timing_sense: None, when: c.when.clone(), tables });
                }
            }
        }
        pins.push(liberty::Pin {
            name: pin.clone(),
            direction: Direction::Input,
            clock: cell.clock.as_deref() == Some(pin.as_str()),
            capacitance: capacitance.map(|c| c.mean() * 1e12),
            rise_capacitance: capacitance.map(|c| c.rise * 1e12),
            fall_capacitance: capacitance.map(|c| c.fall * 1e12),
            function: None,
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            max_transition: None,
            max_capacitance: None,
            timings,
        });
    }
    for output in &cell.outputs {
        let mut timings = Vec::new();
        for (arc, refined) in delays.iter().filter(|(arc, _)| &arc.pin == output) {
            timings.push(liberty::Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: Some(arc.timing_sense.clone()),
                when: arc.when.clone(),
                tables: arc.kinds().iter().enumerate().map(|(which, kind)| named(kind, &delay_variables, pick(refined, which))).collect(),
            });
        }
        pins.push(liberty::Pin {
            name: output.clone(),
            direction: Direction::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some(cell.functions.get(output).cloned().with_context(|| format!("{}: no function for {output}", cell.name))?),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            max_transition: None,
            max_capacitance: None,
            timings,
        });
    }
    let ff = cell.ff.clone();
    let test_cell = match (&cell.test_cell, &ff) {
        (Some(test), Some(ff)) => Some(test_cell(cell, test, ff)),
        (Some(_), None) => bail!("{}: a test cell needs the cell's ff", cell.name),
        (None, _) => None,
    };
    Ok(liberty::Cell {
        test_cell,
        name: cell.name.clone(),
        area,
        pg_pins: pg_pins(),
        ff,
        driver_waveform_rise: Some(waveform_name(cell, Edge::Rise)),
        driver_waveform_fall: Some(waveform_name(cell, Edge::Fall)),
        pins,
    })
}

/// The test cell: the ff with scan disabled, and every pin with its signal type.
fn test_cell(cell: &CellSpec, test: &TestCellSpec, ff: &liberty::Ff) -> liberty::TestCell {
    let pin = |name: &String, direction: Direction| liberty::TestPin {
        name: name.clone(),
        direction,
        function: cell.functions.get(name).cloned().filter(|_| direction == Direction::Output),
        signal_type: test.signal_type.get(name).cloned(),
    };
    let mut pins: Vec<liberty::TestPin> = cell.inputs().iter().map(|name| pin(name, Direction::Input)).collect();
    pins.extend(cell.outputs.iter().map(|name| pin(name, Direction::Output)));
    liberty::TestCell { ff: liberty::Ff { next_state: test.next_state.clone(), ..ff.clone() }, pins }
}

pub fn waveform_name(cell: &CellSpec, edge: Edge) -> String {
    format!("{}_{}", cell.short(), if edge == Edge::Rise { "rise" } else { "fall" })
}

/// The recorded pin edges as Liberty driver waveforms: rising edges of the clock and
/// falling edges of the constrained pins, at every calibrated slew.
pub fn waveforms(cell: &CellSpec, calibrations: &[Calibration]) -> Vec<liberty::DriverWaveform> {
    let mut out = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut rows: Vec<&Calibration> = calibrations
            .iter()
            .filter(|c| c.edge == edge && if edge == Edge::Rise { cell.clock.as_deref() == Some(c.pin.as_str()) } else { cell.clock.as_deref() != Some(c.pin.as_str()) })
            .collect();
        rows.sort_by(|a, b| a.target.total_cmp(&b.target));
        rows.dedup_by(|a, b| (a.target - b.target).abs() < 1e-15);
        if rows.is_empty() {
            continue;
        }
        let shapes: Vec<&[f64]> = rows.iter().map(|c| c.shape.as_slice()).collect();
        let kept = written_points(&shapes);
        out.push(liberty::DriverWaveform {
            name: waveform_name(cell, edge),
            slews: rows.iter().map(|c| liberty::table::index_value(c.target * 1e9)).collect(),
            voltages: kept.iter().map(|k| drive::SHAPE_SHARES[*k]).collect(),
            times: rows.iter().map(|c| kept.iter().map(|k| c.shape[*k] * 1e9).collect()).collect(),
        });
    }
    out
}

/// Largest distance, as a share of the swing, between the written waveform's straight
/// segments and a recorded point of the edge.
pub const WAVEFORM_TOLERANCE: f64 = 0.0001;

/// The recorded points a driver waveform keeps, one list for every row: from the first
/// point, each segment runs as far as it can while every row's recorded points between its
/// ends lie within WAVEFORM_TOLERANCE of it. An edge bends most near its end, so points
/// gather there.
pub fn written_points(rows: &[&[f64]]) -> Vec<usize> {
    let count = drive::SHAPE_SHARES.len();
    let shares = &drive::SHAPE_SHARES;
    let holds = |first: usize, last: usize| {
        rows.iter().all(|times| {
            let span = times[last] - times[first];
            span > 0.0
                && (first + 1..last).all(|k| {
                    let on_segment = shares[first] + (shares[last] - shares[first]) * (times[k] - times[first]) / span;
                    (on_segment - shares[k]).abs() <= WAVEFORM_TOLERANCE
                })
        })
    };
    let mut kept = vec![0];
    while kept[kept.len() - 1] + 1 < count {
        let first = kept[kept.len() - 1];
        let mut last = first + 1;
        while last + 1 < count && holds(first, last + 1) {
            last += 1;
        }
        kept.push(last);
    }
    kept
}

fn pg_pins() -> Vec<liberty::PgPin> {
    let pin = |name: &str, pg_type: &str, bias: Option<&str>, physical: Option<&str>| liberty::PgPin {
        name: name.into(),
        pg_type: pg_type.into(),
        voltage_name: name.into(),
        related_bias_pin: bias.map(String::from),
        physical_connection: physical.map(String::from),
    };
    vec![
        pin("VGND", "primary_ground", Some("VNB"), None),
        pin("VNB", "pwell", None, Some("device_layer")),
        pin("VPB", "nwell", None, Some("device_layer")),
        pin("VPWR", "primary_power", Some("VPB"), None),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Times of a recorded edge at every share, with `bend` added at one share.
    fn recorded(bend: Option<(usize, f64)>) -> Vec<f64> {
        drive::SHAPE_SHARES.iter().enumerate().map(|(k, share)| share * 100e-12 + bend.filter(|(at, _)| *at == k).map_or(0.0, |(_, by)| by)).collect()
    }

    #[test]
    fn waveform_keeps_the_points_where_the_edge_bends() {
        // a straight ramp needs its two ends
        let straight = recorded(None);
        assert_eq!(written_points(&[&straight]), [0, 100]);
        // point 40 moved off the line by 0.95 and 1.05 times the tolerance (100 ps a swing)
        let inside = recorded(Some((40, -0.95 * WAVEFORM_TOLERANCE * 100e-12)));
        let past = recorded(Some((40, -1.05 * WAVEFORM_TOLERANCE * 100e-12)));
        assert_eq!(written_points(&[&inside]), [0, 100]);
        let kept = written_points(&[&past]);
        assert!(kept.len() > 2 && kept[0] == 0 && kept[kept.len() - 1] == 100, "{kept:?}");
        // one list serves every row, whichever row bends
        assert_eq!(written_points(&[&straight, &past]), kept);
        assert_eq!(written_points(&[&past, &straight]), kept);
        // every recorded point lies within the tolerance of the kept segments
        for pair in kept.windows(2) {
            let (first, last) = (pair[0], pair[1]);
            for k in first..=last {
                let share = drive::SHAPE_SHARES[first] + (drive::SHAPE_SHARES[last] - drive::SHAPE_SHARES[first]) * (past[k] - past[first]) / (past[last] - past[first]);
                assert!((share - drive::SHAPE_SHARES[k]).abs() <= WAVEFORM_TOLERANCE, "point {k}");
            }
        }
    }

    #[test]
    fn extra_slew_is_added_once() {
        assert_eq!(with_extra_slew(&[0.01, 0.5, 1.5]), vec![0.01, 0.025, 0.5, 1.5]);
        assert_eq!(with_extra_slew(&[0.01, 0.025, 0.5]), vec![0.01, 0.025, 0.5]);
    }

    #[test]
    fn delay_bound_edges() {
        // 2 ps rules below 40 ps, 5% above
        assert!((delay_bound(0.030) - 0.002).abs() < 1e-15);
        assert!((delay_bound(0.100) - 0.005).abs() < 1e-15);
        assert!((delay_bound(0.040) - 0.002).abs() < 1e-15);
    }

    fn arc(related_pin: &str, timing_type: &str, sense: &str, when: Option<&str>, side: &[(&str, u8)]) -> DelaySpec {
        DelaySpec {
            related_pin: related_pin.into(),
            pin: "Q".into(),
            timing_type: timing_type.into(),
            timing_sense: sense.into(),
            when: when.map(String::from),
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        }
    }

    #[test]
    fn slowest_side_state_in_both_orders() {
        // each entry from whichever side is slower there, 0.001 ns apart
        let low = vec![0.250, 0.301, 0.040, 0.031];
        let high = vec![0.251, 0.300, 0.041, 0.030];
        for order in [[low.clone(), high.clone()], [high.clone(), low.clone()]] {
            assert_eq!(slowest(&order).unwrap(), [0.251, 0.301, 0.041, 0.031]);
        }
        assert_eq!(slowest(&[low.clone()]).unwrap(), low);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[low, vec![0.25, 0.3]]).unwrap_err().to_string().contains("4 and 2"));
    }

    #[test]
    fn clock_arcs_without_when_share_one_group() {
        let scan = [arc("CLK", "rising_edge", "non_unate", None, &[("SCE", 0)]), arc("CLK", "rising_edge", "non_unate", None, &[("SCE", 1)]), arc("RESET_B", "clear", "positive_unate", None, &[])];
        let groups = delay_groups(&scan).unwrap();
        let sides: Vec<Vec<Option<u8>>> = groups.iter().map(|group| group.iter().map(|d| d.side.get("SCE").copied()).collect()).collect();
        assert_eq!(sides, [vec![Some(0), Some(1)], vec![None]]);

        // another related pin, timing type or output is a group of its own
        for other in [arc("SCE", "rising_edge", "non_unate", None, &[]), arc("CLK", "falling_edge", "non_unate", None, &[])] {
            assert_eq!(delay_groups(&[scan[0].clone(), other]).unwrap().len(), 2);
        }
        let mut to_other = scan[1].clone();
        to_other.pin = "Q_N".into();
        assert_eq!(delay_groups(&[scan[0].clone(), to_other]).unwrap().len(), 2);

        // a `when` names the side state in the Liberty, so that arc keeps its own group
        let named = [arc("CLK", "rising_edge", "non_unate", Some("!SCE"), &[("SCE", 0)]), arc("CLK", "rising_edge", "non_unate", Some("SCE"), &[("SCE", 1)])];
        assert_eq!(delay_groups(&named).unwrap().len(), 2);
        assert_eq!(delay_groups(&[named[0].clone(), scan[1].clone()]).unwrap().len(), 2);
        let twice = [named[0].clone(), named[0].clone()];
        assert!(delay_groups(&twice).unwrap_err().to_string().contains("given twice with when \"!SCE\""));

        // arcs that disagree on their sense cannot share one table
        let error = delay_groups(&[scan[0].clone(), arc("CLK", "rising_edge", "positive_unate", None, &[("SCE", 1)])]).unwrap_err().to_string();
        assert!(error.contains("non_unate and positive_unate"), "{error}");
    }

    #[test]
    fn every_clock_arc_of_the_tree_is_measured() {
        let catalogue = crate::cells::Catalogue::read(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"))).unwrap();
        let shape = |name: &str| -> Vec<(String, usize)> { measured_delays(catalogue.get(name).unwrap()).unwrap().iter().map(|group| (group[0].related_pin.clone(), group.len())).collect() };
        assert_eq!(shape("sdfrtp_1"), [("CLK".to_string(), 2), ("RESET_B".to_string(), 1)]);
        assert_eq!(shape("dfrtp_4"), [("CLK".to_string(), 1), ("RESET_B".to_string(), 1)]);
        assert_eq!(shape("dfxtp_2"), [("CLK".to_string(), 1)]);
        let mut clear_only = catalogue.get("dfrtp_4").unwrap().clone();
        clear_only.delay.remove(0);
        assert!(measured_delays(&clear_only).is_err());
    }

    #[test]
    fn estimate_interpolates_inside_a_measured_rectangle() {
        let m = vec![((0.0, 0.0), 1.0), ((0.0, 1.0), 2.0), ((1.0, 0.0), 3.0), ((1.0, 1.0), 5.0)];
        assert!((estimate(&m, 0.5, 0.5).unwrap() - 2.75).abs() < 1e-12);
        // outside: the nearest point
        assert_eq!(estimate(&m, 2.0, 1.1), Some(5.0));
        assert_eq!(estimate(&[], 0.0, 0.0), None);
        // one point
        assert_eq!(estimate(&m[..1], 0.4, 0.4), Some(1.0));
    }

    use super::super::search::Verdict;
    use std::cell::RefCell;

    fn ps(time: f64) -> f64 {
        time * 1e-12
    }

    /// A run whose pin offset is the request plus `skew` (ps), passing each criterion from its
    /// own offset (ps) on, and the requests it was given (ps).
    struct Device {
        pass_fail_from: f64,
        degradation_from: f64,
        skew: f64,
        measured: bool,
        asked: RefCell<Vec<f64>>,
    }

    impl Device {
        fn new(pass_fail_from: f64, degradation_from: f64) -> Device {
            Device { pass_fail_from, degradation_from, skew: 0.0, measured: true, asked: RefCell::new(Vec::new()) }
        }

        fn run(&self, requested: f64) -> Result<Outcome2> {
            let requested = requested * 1e12;
            self.asked.borrow_mut().push((requested * 1e3).round() / 1e3);
            let offset = requested + self.skew;
            let verdict = Verdict { pass_fail: offset >= self.pass_fail_from, degradation: offset >= self.degradation_from };
            Ok(Outcome2 { verdict, offset: ps(offset), measured: self.measured, delay: None, pushout_pct: None, band_margin: 0.0, glitch_margin: None, storage_margin: None, end: 0.0, halted: false, past_deadline: true })
        }

        /// Whether 100 ps ± 2 ps holds the constraint.
        fn within(&self) -> Result<bool> {
            within(&|offset| self.run(offset), ps(100.0), ps(2.0))
        }
    }

    #[test]
    fn within_upper_end_just_passing_and_just_failing() {
        // the upper end is asked for at 101.9 ps, so a boundary just below it passes there;
        // either criterion may be the larger
        for (boundary, holds) in [(101.89, true), (101.91, false)] {
            assert_eq!(Device::new(boundary, 95.0).within().unwrap(), holds, "pass-fail from {boundary} ps");
            assert_eq!(Device::new(95.0, boundary).within().unwrap(), holds, "degradation from {boundary} ps");
        }
        let device = Device::new(100.0, 99.0);
        assert!(device.within().unwrap());
        assert_eq!(*device.asked.borrow(), [101.9, 98.1]);
    }

    #[test]
    fn within_lower_end_just_failing_and_just_passing() {
        // the lower end is asked for at 98.1 ps and must fail one criterion, either one
        for (boundary, holds) in [(98.11, true), (98.09, false)] {
            assert_eq!(Device::new(boundary, 95.0).within().unwrap(), holds, "pass-fail from {boundary} ps");
            assert_eq!(Device::new(95.0, boundary).within().unwrap(), holds, "degradation from {boundary} ps");
        }
    }

    #[test]
    fn within_corrects_a_pin_offset_past_its_end_once() {
        // 0.15 ps of skew puts the first upper run at 102.05 ps, past its end; the second asks
        // 0.15 ps earlier
        let mut device = Device::new(100.0, 100.0);
        device.skew = 0.15;
        assert!(device.within().unwrap());
        assert_eq!(*device.asked.borrow(), [101.9, 101.75, 98.1]);
        let mut device = Device::new(100.0, 100.0);
        device.skew = -0.15;
        assert!(device.within().unwrap());
        assert_eq!(*device.asked.borrow(), [101.9, 98.1, 98.25]);
    }

    #[test]
    fn within_pin_offset_just_inside_and_just_past_each_end() {
        // a pin offset that does not follow the request: it stays where it lands
        let landing = |upper: f64, lower: f64| {
            move |requested: f64| -> Result<Outcome2> {
                let upper_run = requested > ps(100.0);
                let offset = ps(if upper_run { upper } else { lower });
                let verdict = Verdict { pass_fail: upper_run, degradation: upper_run };
                Ok(Outcome2 { verdict, offset, measured: true, delay: None, pushout_pct: None, band_margin: 0.0, glitch_margin: None, storage_margin: None, end: 0.0, halted: false, past_deadline: true })
            }
        };
        assert!(within(&landing(101.99, 98.01), ps(100.0), ps(2.0)).unwrap());
        assert!(!within(&landing(102.01, 98.01), ps(100.0), ps(2.0)).unwrap());
        assert!(!within(&landing(101.99, 97.99), ps(100.0), ps(2.0)).unwrap());
    }

    #[test]
    fn within_refuses_an_unmeasured_offset() {
        let mut device = Device::new(100.0, 100.0);
        device.measured = false;
        let error = device.within().unwrap_err().to_string();
        assert!(error.contains("101.900 ps") && error.contains("not measured"), "{error}");
        let error = within(&|_| bail!("no run"), ps(100.0), ps(2.0)).unwrap_err().to_string();
        assert_eq!(error, "no run");
    }

    #[test]
    fn within_all_takes_the_largest_statement() {
        // two statements whose boundaries lie 1.5 ps apart, listed in both orders: 100 ps ± 2 ps
        // holds only when the later one lies inside
        for (later, holds) in [(101.89, true), (101.91, false)] {
            let (first, second) = (Device::new(99.0, 100.39), Device::new(later, 99.5));
            for order in [[&first, &second], [&second, &first]] {
                let runs: Vec<Box<dyn Fn(f64) -> Result<Outcome2> + '_>> = order.iter().map(|device| Box::new(move |offset| device.run(offset)) as Box<dyn Fn(f64) -> Result<Outcome2>>).collect();
                let runs: Vec<&dyn Fn(f64) -> Result<Outcome2>> = runs.iter().map(|run| run.as_ref()).collect();
                assert_eq!(within_all(&runs, ps(100.0), ps(2.0)).unwrap(), holds, "later boundary {later} ps");
            }
        }
        // both statements below the lower end: no statement fails there
        let (first, second) = (Device::new(97.0, 97.5), Device::new(97.9, 96.0));
        let runs: [&dyn Fn(f64) -> Result<Outcome2>; 2] = [&|offset| first.run(offset), &|offset| second.run(offset)];
        assert!(!within_all(&runs, ps(100.0), ps(2.0)).unwrap());
        assert!(!within_all(&[], ps(100.0), ps(2.0)).unwrap());
    }

    fn result(liberty: f64) -> ConstraintResult {
        ConstraintResult { pass_fail: liberty, degradation: liberty, liberty, runs: 1, reference: reference(300e-12), replays: Vec::new() }
    }

    #[test]
    fn the_larger_statement_is_kept_in_both_orders() {
        for (first, second) in [(-130e-12, -101e-12), (-101e-12, -130e-12)] {
            let kept = keep_larger(Some(result(first)), result(second));
            assert_eq!(kept.liberty, -101e-12, "{first} then {second}");
        }
        assert_eq!(keep_larger(None, result(72e-12)).liberty, 72e-12);
        let mut equal = result(72e-12);
        equal.runs = 9;
        assert_eq!(keep_larger(Some(equal), result(72e-12)).runs, 9);
    }

    #[test]
    fn the_written_statement_carries_every_run() {
        let mut stated = result(-130e-12);
        stated.runs = 14;
        let mut mirrored = result(-101e-12);
        mirrored.runs = 17;
        for order in [vec![stated.clone(), mirrored.clone()], vec![mirrored.clone(), stated.clone()]] {
            let kept = written(order).unwrap();
            assert_eq!((kept.liberty, kept.runs), (-101e-12, 31));
        }
        assert!(written(Vec::new()).is_err());
    }

    #[test]
    fn statement_labels_name_the_pin_and_the_mirror() {
        let catalogue = crate::cells::Catalogue::read(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"))).unwrap();
        let cell = catalogue.get("edfxtp_1").unwrap();
        let arc = |pin: &str, timing_type: &str, edge: DataEdge| {
            let c = cell.constraint.iter().find(|c| c.pin == pin).unwrap();
            (c, c.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap())
        };
        let (d, d_arc) = arc("D", "setup_rising", DataEdge::Rise);
        let (de, de_arc) = arc("DE", "setup_rising", DataEdge::Rise);
        assert_eq!(statement_label(d, d_arc, 0), "D setup_rising Rise");
        assert_eq!(statement_label(de, de_arc, 0), "DE setup_rising Rise");
        assert_eq!(statement_label(de, de_arc, 1), "DE setup_rising Rise, D mirrored");
        assert_eq!(cell.variants(de, de_arc).len(), 2);
    }

    fn reference(delay: f64) -> Reference {
        Reference { offset: 1e-9, delay, output_slew: 30e-12 }
    }

    #[test]
    fn references_share_within_a_tenth_of_a_percent() {
        let base = 300e-12;
        assert!(share(&reference(base), &reference(base * 1.0009)));
        assert!(share(&reference(base * 1.0009), &reference(base)));
        assert!(!share(&reference(base), &reference(base * 1.0011)));
        assert!(!share(&reference(base * 1.0011), &reference(base)));
    }

    #[test]
    fn clock_slews_keep_their_own_references() {
        for (first, second) in [(300e-12, 320e-12), (320e-12, 300e-12)] {
            let shared = SharedReferences::default();
            let a = shared.get(0.01, || Ok((reference(first), reference(first)))).unwrap().unwrap();
            let b = shared.get(0.5, || Ok((reference(second), reference(second)))).unwrap().unwrap();
            assert_eq!(a.delay, first);
            assert_eq!(b.delay, second);
            // a second ask at the same slew runs nothing
            let again = shared.get(0.01, || panic!("computed twice")).unwrap().unwrap();
            assert_eq!(again.delay, first);
        }
        let shared = SharedReferences::default();
        assert_eq!(shared.get(0.01, || Ok((reference(300e-12), reference(301e-12)))).unwrap(), None);
        assert!(shared.get(0.5, || anyhow::bail!("no run")).is_err());
    }
}

// The unseen-point gate: every written table against direct runs at points no step visited.
pub mod drive;
pub mod points;

use crate::bench::Context;
use crate::cells::{Catalogue, CellSpec, DataEdge};
use crate::liberty::{Cell, Library, Table};
use crate::measure::capacitance::pin_capacitance;
use crate::measure::characterise::{delay_arc_bench, delay_bound, delay_figures, measured_delays, one_constraint, slowest, Drives, Grids, CONSTRAINT_BOUND_NS, LOAD_BUFFER};
use crate::measure::flop::{ConstraintPlan, Start, Style};
use crate::measure::work::grouped;
use crate::pending::{self, Row};
use crate::spice::Edge;
use anyhow::{bail, ensure, Context as _, Result};
use drive::DriveCheck;
use points::{Draw, Whole};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Fixed seed of the gate; another seed gives a score, not a gate.
pub const SEED: u64 = 0x616e_7669_6c00_0001;

/// How the gate runs.
#[derive(Clone, Debug)]
pub struct Options {
    pub seed: u64,
    pub style: Style,
    /// exactly this many points per table, in place of the usual counts
    pub per_table: Option<usize>,
    pub constraints_only: bool,
    /// search one point per constraint table again under the Liberty's driver waveforms
    pub drive: bool,
}

impl Options {
    pub fn check(&self) -> Result<()> {
        ensure!(self.per_table != Some(0), "--per-table 0 asks for no points, so nothing would be checked");
        if let Some(step) = self.style.max_step {
            ensure!(step.is_finite() && step > 0.0, "a largest time step of {step} s");
        }
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize)]
pub struct DelayEntry {
    pub related_pin: String,
    pub pin: String,
    #[serde(default)]
    pub whole: Vec<Whole>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct ConstraintEntry {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub edge: DataEdge,
    #[serde(default)]
    pub whole: Vec<Whole>,
}

/// The part of a characterisation record that places points: the intervals refinement left whole.
#[derive(Clone, Debug, Deserialize)]
pub struct Record {
    pub cell: String,
    pub delays: Vec<DelayEntry>,
    pub constraints: Vec<ConstraintEntry>,
}

impl Record {
    pub fn parse(text: &str, file: &str) -> Result<Record> {
        serde_json::from_str(text).with_context(|| format!("{file}: not a characterisation record"))
    }

    fn delay(&self, related_pin: &str, pin: &str) -> Result<&[Whole]> {
        match self.delays.iter().find(|d| d.related_pin == related_pin && d.pin == pin) {
            Some(entry) => Ok(&entry.whole),
            None => bail!("the record of {} has no delay arc {related_pin}->{pin}", self.cell),
        }
    }

    fn constraint(&self, pin: &str, related_pin: &str, timing_type: &str, edge: DataEdge) -> Result<&[Whole]> {
        match self.constraints.iter().find(|c| c.pin == pin && c.related_pin == related_pin && c.timing_type == timing_type && c.edge == edge) {
            Some(entry) => Ok(&entry.whole),
            None => bail!("the record of {} has no constraint {pin} {timing_type} {edge:?}", self.cell),
        }
    }
}

/// Where a cell's written tables come from, which sets how many points each gets.
#[derive(Clone, Debug)]
pub enum Source {
    /// characterised in this tree, with its record
    Fresh(Record),
    Committed,
}

/// A cell with a fresh fragment in build/liberty/CORNER was characterised here and must have
/// its record in build/results/CORNER.
pub fn source(root: &Path, corner: &str, cell: &str) -> Result<Source> {
    let fragment = root.join("build").join("liberty").join(corner).join(format!("{cell}.lib"));
    if !fragment.is_file() {
        return Ok(Source::Committed);
    }
    let path = root.join("build").join("results").join(corner).join(format!("{cell}.json"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("{cell} has a fresh fragment {} but no record {}", fragment.display(), path.display()))?;
    let record = Record::parse(&text, &path.display().to_string())?;
    ensure!(record.cell == cell, "{} is the record of {}, not of {cell}", path.display(), record.cell);
    Ok(Source::Fresh(record))
}

fn draw_of(options: &Options, source: &Source, whole: impl FnOnce(&Record) -> Result<&[Whole]>) -> Result<Draw> {
    Ok(match (options.per_table, source) {
        (Some(count), _) => Draw::Exactly(count),
        (None, Source::Fresh(record)) => Draw::Dense(whole(record)?.to_vec()),
        (None, Source::Committed) => Draw::Committed,
    })
}

#[derive(Clone, Debug, Serialize)]
pub struct Check {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub x: f64,
    pub y: f64,
    pub liberty_ns: f64,
    pub simulated_ns: f64,
    pub bound_ns: f64,
}

impl Check {
    /// Liberty less the run: positive where the table is larger
    pub fn error_ns(&self) -> f64 {
        self.liberty_ns - self.simulated_ns
    }
    pub fn passes(&self) -> bool {
        self.error_ns().abs() <= self.bound_ns
    }
    fn share(&self) -> f64 {
        self.error_ns().abs() / self.bound_ns
    }
}

/// The check with the largest error against its bound; the first of equal ones.
pub fn worst<'a>(checks: &[&'a Check]) -> Option<&'a Check> {
    checks.iter().copied().fold(None, |best: Option<&Check>, c| match best {
        Some(b) if b.share() >= c.share() => Some(b),
        _ => Some(c),
    })
}

#[derive(Clone, Debug, Serialize)]
pub struct CellNote {
    pub cell: String,
    pub fresh: bool,
    pub whole: usize,
}

#[derive(Debug, Default, Serialize)]
pub struct Outcome {
    pub cells: Vec<CellNote>,
    pub checks: Vec<Check>,
    /// constraints under the Liberty's driver waveforms against the buffers
    pub drives: Vec<DriveCheck>,
    /// arcs of cells.toml neither written nor listed in signoff/pending
    pub unlisted: Vec<String>,
    /// errors of runs that could not be made
    pub failures: Vec<String>,
}

impl Outcome {
    pub fn misses(&self) -> Vec<&Check> {
        self.checks.iter().filter(|c| !c.passes()).collect()
    }
    /// Drive points past the bound whose tables are written; a listed miss's table is not.
    pub fn drive_misses(&self) -> Vec<&DriveCheck> {
        self.drives.iter().filter(|c| !c.passes() && !c.listed).collect()
    }
    pub fn passes(&self) -> bool {
        self.misses().is_empty() && self.drive_misses().is_empty() && self.unlisted.is_empty() && self.failures.is_empty() && !self.checks.is_empty()
    }
}

fn table<'a>(cell: &'a Cell, pin: &str, related: &str, timing_type: &str, kind: &str) -> Option<&'a Table> {
    cell.pins
        .iter()
        .find(|p| p.name == pin)?
        .timings
        .iter()
        .find(|t| t.related_pin == related && t.timing_type == timing_type)?
        .tables
        .iter()
        .find(|t| t.kind == kind)
        .map(|t| &t.table)
}

/// Arc keys of cells.toml, as the pending list names them.
pub fn arc_keys(cell: &CellSpec) -> Vec<(String, String, String, String)> {
    let mut keys = Vec::new();
    for d in &cell.delay {
        for kind in d.kinds() {
            let key = (d.pin.clone(), d.related_pin.clone(), d.timing_type.clone(), kind.to_string());
            if !keys.contains(&key) {
                keys.push(key);
            }
        }
    }
    for c in &cell.constraint {
        for a in &c.arcs {
            keys.push((c.pin.clone(), c.related_pin.clone(), a.timing_type.clone(), a.table_kind().to_string()));
        }
    }
    keys
}

/// Checks the cells in `scope` (full names): each arc is written or listed, and each written
/// table agrees with direct runs. `sources` gives each written cell in scope its source.
pub fn validate(ctx: &Context, catalogue: &Catalogue, library: &Library, grids: &dyn Grids, pending_rows: &[Row], scope: &[String], sources: &[(String, Source)], options: &Options) -> Result<Outcome> {
    options.check()?;
    let mut outcome = Outcome::default();

    // every arc written or listed
    for spec in catalogue.cell.iter().filter(|c| scope.contains(&c.name)) {
        let written = library.cells.iter().find(|c| c.name == spec.name);
        for (pin, related, timing_type, kind) in arc_keys(spec) {
            let name = format!("{}/{pin}/{timing_type}/{kind}", spec.name);
            let present = written.and_then(|c| table(c, &pin, &related, &timing_type, &kind)).is_some();
            if !present && !pending::lists_arc(pending_rows, &name, &ctx.corner) {
                outcome.unlisted.push(name);
            }
        }
    }

    // direct runs at unseen points
    for cell in library.cells.iter().filter(|c| scope.contains(&c.name)) {
        let spec = catalogue.get(&cell.name)?;
        let Some((_, source)) = sources.iter().find(|(name, _)| *name == cell.name) else { bail!("no source given for {}", cell.name) };
        let mut whole = 0;
        let drives = Drives::new(ctx, spec);
        let buffer = if options.constraints_only || spec.delay.is_empty() { 0.0 } else { pin_capacitance(ctx, LOAD_BUFFER, "A")?.mean() };
        let groups = if options.constraints_only { Vec::new() } else { measured_delays(spec)? };
        for group in &groups {
            let d = group[0];
            let tables: Vec<(usize, &str, &Table)> = d.kinds().iter().enumerate().filter_map(|(which, k)| table(cell, &d.pin, &d.related_pin, &d.timing_type, k).map(|t| (which, *k, t))).collect();
            let Some((_, _, first)) = tables.first() else { continue };
            let edge = d.related_edge();
            let draw = draw_of(options, source, |r| r.delay(&d.related_pin, &d.pin))?;
            if let Draw::Dense(list) = &draw {
                whole += list.len();
            }
            let points = points::draw(&first.index_1, &first.index_2, &draw, options.seed).with_context(|| format!("{} {}->{}", cell.name, d.related_pin, d.pin))?;
            let wanted: Vec<(String, Edge, f64)> = points.iter().map(|(s, _)| (d.related_pin.clone(), edge, *s)).collect();
            drives.prepare(&wanted)?;
            let mut items: Vec<(String, (f64, f64))> = Vec::new();
            for (slew, load) in &points {
                let calibration = drives.get(&d.related_pin, edge, *slew)?;
                items.push((ctx.bench_key(&delay_arc_bench(spec, d, calibration.rung, load * 1e-12, buffer)?), (*slew, *load)));
            }
            // the table carries the slowest arc of its group
            let results = grouped(&items, &|(slew, load)| {
                let calibration = drives.get(&d.related_pin, edge, *slew)?;
                let figures = group.iter().map(|arc| delay_figures(ctx, spec, arc, &calibration, load * 1e-12, buffer, options.style)).collect::<Result<Vec<_>>>()?;
                slowest(&figures)
            });
            for ((_, (x, y)), result) in items.iter().zip(results) {
                match result {
                    Ok(figures) => {
                        for (which, kind, t) in &tables {
                            let simulated = figures[*which] * 1e9;
                            outcome.checks.push(Check { cell: cell.name.clone(), arc: format!("{}->{}", d.related_pin, d.pin), table: kind.to_string(), x: *x, y: *y, liberty_ns: t.at(*x, *y), simulated_ns: simulated, bound_ns: delay_bound(simulated) });
                        }
                    }
                    Err(error) => outcome.failures.push(format!("{} {}->{} {} at ({x}, {y}): {error:#}", cell.name, d.related_pin, d.pin, d.timing_type)),
                }
            }
        }
        let mut driven: Vec<(String, DriveItem)> = Vec::new();
        for c in &spec.constraint {
            for arc in &c.arcs {
                let Some(t) = table(cell, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind()) else {
                    // a table left out as a listed miss is still searched under both drives, so
                    // that its row goes once the two agree
                    let miss = format!("miss:{}/{}/{}/{}/{}", cell.name, c.pin, arc.timing_type, arc.table_kind(), ctx.corner.name);
                    if options.drive && pending::lists(pending_rows, &miss) {
                        let grid = grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?;
                        let (x, y) = drive::drive_point(&grid.index_1, &grid.index_2)?;
                        driven.extend(drive_items(ctx, library, cell, spec, &drives, options.style, (c, arc, &grid), (x, y, None), true)?);
                    }
                    continue;
                };
                let grid = grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?;
                let draw = draw_of(options, source, |r| r.constraint(&c.pin, &c.related_pin, &arc.timing_type, arc.edge))?;
                if let Draw::Dense(list) = &draw {
                    whole += list.len();
                }
                let points = points::draw(&t.index_1, &t.index_2, &draw, options.seed).with_context(|| format!("{} {} {} {}", cell.name, c.pin, arc.timing_type, arc.table_kind()))?;
                let mut wanted = Vec::new();
                for (x, y) in &points {
                    wanted.push((c.related_pin.clone(), Edge::Rise, *x));
                    wanted.push((c.pin.clone(), Edge::from(arc.edge), *y));
                }
                drives.prepare(&wanted)?;
                let mut items: Vec<(String, (f64, f64))> = Vec::new();
                for (x, y) in &points {
                    let clock = drives.get(&c.related_pin, Edge::Rise, *x)?;
                    let data = drives.get(&c.pin, Edge::from(arc.edge), *y)?;
                    let plan = ConstraintPlan { cell: spec, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: options.style, copies: None };
                    items.push((ctx.bench_key(&plan.spec()), (*x, *y)));
                }
                let results = grouped(&items, &|(x, y)| {
                    let liberty = t.at(*x, *y);
                    one_constraint(ctx, spec, c, arc, &grid, &drives, *x, *y, Some(liberty * 1e-9), options.style, None)
                });
                for ((_, (x, y)), result) in items.iter().zip(results) {
                    match result {
                        Ok(r) => outcome.checks.push(Check {
                            cell: cell.name.clone(),
                            arc: format!("{}/{}", c.pin, arc.timing_type),
                            table: arc.table_kind().into(),
                            x: *x,
                            y: *y,
                            liberty_ns: t.at(*x, *y),
                            simulated_ns: r.liberty * 1e9,
                            bound_ns: CONSTRAINT_BOUND_NS,
                        }),
                        Err(error) => outcome.failures.push(format!("{} {} {} at ({x}, {y}): {error:#}", cell.name, c.pin, arc.timing_type)),
                    }
                }

                // one point searched again under the Liberty's drive
                if !options.drive {
                    continue;
                }
                let (x, y) = drive::drive_point(&t.index_1, &t.index_2)?;
                driven.extend(drive_items(ctx, library, cell, spec, &drives, options.style, (c, arc, &grid), (x, y, Some(t.at(x, y) * 1e-9)), false)?);
            }
        }
        let results = grouped(&driven, &|item| {
            let guess = item.guess;
            if item.copy {
                drive::copied_constraint(ctx, library, cell, spec, item.constraint, item.arc, &item.grid, item.x, item.y, guess, options.style)
            } else {
                drive::buffered_constraint(ctx, spec, item.constraint, item.arc, &item.grid, &drives, item.x, item.y, guess, options.style)
            }
        });
        for (pair, results) in driven.chunks(2).zip(results.chunks(2)) {
            let item = &pair[0].1;
            let name = format!("{} {} {} {}", cell.name, item.constraint.pin, item.arc.timing_type, item.arc.table_kind());
            match (&results[0], &results[1]) {
                (Ok(buffered), Ok(copied)) => {
                    let check = DriveCheck {
                        cell: cell.name.clone(),
                        arc: format!("{}/{}", item.constraint.pin, item.arc.timing_type),
                        table: item.arc.table_kind().into(),
                        x: item.x,
                        y: item.y,
                        buffered_ns: buffered * 1e9,
                        copied_ns: copied * 1e9,
                        listed: item.listed,
                    };
                    if check.listed && check.passes() {
                        outcome.failures.push(format!("{name} meets the drive check now ({:+.3} ps), so its table must be written again and its row taken out of signoff/pending", check.error_ns() * 1e3));
                    }
                    outcome.drives.push(check);
                }
                (Err(error), _) => outcome.failures.push(format!("{name} through the buffers at ({}, {}): {error:#}", item.x, item.y)),
                (_, Err(error)) => outcome.failures.push(format!("{name} under the Liberty's driver waveforms at ({}, {}): {error:#}", item.x, item.y)),
            }
        }
        outcome.cells.push(CellNote { cell: cell.name.clone(), fresh: matches!(source, Source::Fresh(_)), whole });
    }
    Ok(outcome)
}

/// A constraint point of the drive check, through the buffers or through the copies.
struct DriveItem<'a> {
    constraint: &'a crate::cells::ConstraintSpec,
    arc: &'a crate::cells::ConstraintArc,
    grid: crate::measure::characterise::Grid,
    x: f64,
    y: f64,
    /// start of the search (s), the written value where there is one
    guess: Option<f64>,
    copy: bool,
    /// the table is left out as a listed miss
    listed: bool,
}

/// The two searches of one drive point, keyed by their benches.
#[allow(clippy::too_many_arguments)]
fn drive_items<'a>(
    ctx: &Context,
    library: &Library,
    cell: &Cell,
    spec: &'a CellSpec,
    drives: &Drives,
    style: Style,
    (c, arc, grid): (&'a crate::cells::ConstraintSpec, &'a crate::cells::ConstraintArc, &crate::measure::characterise::Grid),
    (x, y, guess): (f64, f64, Option<f64>),
    listed: bool,
) -> Result<Vec<(String, DriveItem<'a>)>> {
    drives.prepare(&[(c.related_pin.clone(), Edge::Rise, x), (c.pin.clone(), Edge::from(arc.edge), y)])?;
    let clock = drives.get(&c.related_pin, Edge::Rise, x)?;
    let data = drives.get(&c.pin, Edge::from(arc.edge), y)?;
    let copies = drive::copies(library, cell, &[(c.related_pin.as_str(), x), (c.pin.as_str(), y)])?;
    let (copied_clock, copied_data) = (drive::copy_calibration(&c.related_pin, Edge::Rise, x), drive::copy_calibration(&c.pin, Edge::from(arc.edge), y));
    let buffered = ConstraintPlan { cell: spec, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style, copies: None };
    let copied = ConstraintPlan { clock: &copied_clock, data: &copied_data, copies: Some(&copies), ..buffered.clone() };
    Ok([(buffered, false), (copied, true)].into_iter().map(|(plan, copy)| (ctx.bench_key(&plan.spec()), DriveItem { constraint: c, arc, grid: grid.clone(), x, y, guess, copy, listed })).collect())
}

/// What the report says about the run itself.
pub struct Header<'a> {
    pub corner: &'a str,
    pub command: &'a str,
    pub library: &'a str,
    pub options: &'a Options,
    /// method hash of each cell, as the tree gives it
    pub hashes: &'a [(String, String)],
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn ps(ns: f64) -> String {
    format!("{:+.3}", ns * 1e3)
}

/// The worst point of each table, every miss, and how the points were run.
pub fn report(outcome: &Outcome, header: &Header) -> String {
    let options = header.options;
    let start = match options.style.start {
        Start::Clocked => "a preamble clock cycle simulated in full",
        Start::OperatingPoint => "the DC operating point",
    };
    let step = match options.style.max_step {
        Some(step) => format!("at most {} ps", step * 1e12),
        None => "the search's own".to_string(),
    };
    let count = match options.per_table {
        Some(count) => format!("exactly {count}"),
        None => format!("at least {} for a cell characterised here, {} for a committed fragment", points::DENSE_POINTS, points::COMMITTED_POINTS),
    };

    let mut out = format!("# Unseen-point gate at {}\n\nGenerated by `{}`. Each point is a direct run compared with the Liberty by bilinear interpolation. The error is the Liberty value less the run, so a positive error means the table is the larger.\n\n", header.corner, header.command);
    out.push_str("| Setting | Value |\n|---|---|\n");
    out.push_str(&format!("| Liberty | {} |\n| Seed | {:#x} |\n| Start state | {start} |\n| Time step | {step} |\n| Points per table | {count} |\n| Tables | {} |\n| Drive check | {} |\n\n", header.library, options.seed, if options.constraints_only { "constraints only" } else { "delays, slews and constraints" }, if options.drive { "one point per constraint table under the Liberty's driver waveforms" } else { "not run (--unseen-only)" }));

    out.push_str("| Cell | Tables from | Whole intervals | Method hash |\n|---|---|---|---|\n");
    for note in &outcome.cells {
        let hash = header.hashes.iter().find(|(cell, _)| *cell == note.cell).map(|(_, hash)| hash.as_str()).unwrap_or("none given");
        out.push_str(&format!("| {} | {} | {} | {hash} |\n", short(&note.cell), if note.fresh { "characterised here" } else { "committed fragment" }, note.whole));
    }

    out.push_str("\n| Cell | Arc | Table | Points | Worst error (ps) | Bound there (ps) | At (index_1, index_2) |\n|---|---|---|---|---|---|---|\n");
    let mut keys: Vec<(&str, &str, &str)> = Vec::new();
    for c in &outcome.checks {
        let key = (c.cell.as_str(), c.arc.as_str(), c.table.as_str());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    for (cell, arc, table) in keys {
        let checks: Vec<&Check> = outcome.checks.iter().filter(|c| c.cell == cell && c.arc == arc && c.table == table).collect();
        if let Some(w) = worst(&checks) {
            out.push_str(&format!("| {} | {arc} | {table} | {} | {} | {:.3} | ({}, {}) |\n", short(cell), checks.len(), ps(w.error_ns()), w.bound_ns * 1e3, fmt(w.x), fmt(w.y)));
        }
    }

    if !outcome.drives.is_empty() {
        out.push_str(&format!(
            "\nEach constraint table is also searched at its smallest related slew and largest constrained slew twice in the style above, once through the kit buffers and once with the clock and the constrained pin driven by PWL copies of the Liberty's own driver waveforms at those slews. The difference is the copies less the buffers, and it must stay within {:.1} ps.\n\n",
            drive::DRIVE_BOUND_NS * 1e3
        ));
        out.push_str("| Cell | Arc | Table | At (index_1, index_2) | Buffers (ps) | Copies (ps) | Difference (ps) | Table |\n|---|---|---|---|---|---|---|---|\n");
        for d in &outcome.drives {
            let table = if d.listed { "left out, listed miss" } else { "written" };
            out.push_str(&format!("| {} | {} | {} | ({}, {}) | {:.3} | {:.3} | {} | {table} |\n", short(&d.cell), d.arc, d.table, fmt(d.x), fmt(d.y), d.buffered_ns * 1e3, d.copied_ns * 1e3, ps(d.error_ns())));
        }
    }

    let misses = outcome.misses();
    let drive_misses = outcome.drive_misses();
    out.push_str(&format!(
        "\n{} points, {} past their bound, {} of {} drive points past theirs, {} arcs neither written nor listed, {} runs that failed.\n",
        outcome.checks.len(),
        misses.len(),
        drive_misses.len(),
        outcome.drives.len(),
        outcome.unlisted.len(),
        outcome.failures.len()
    ));
    for m in misses {
        out.push_str(&format!(
            "- miss past the bound: {} {} {} at ({}, {}): Liberty {:.4} ns, run {:.4} ns, error {} ps against {:.3} ps\n",
            m.cell,
            m.arc,
            m.table,
            fmt(m.x),
            fmt(m.y),
            m.liberty_ns,
            m.simulated_ns,
            ps(m.error_ns()),
            m.bound_ns * 1e3
        ));
    }
    for d in drive_misses {
        out.push_str(&format!(
            "- drive miss: {} {} {} at ({}, {}): buffers {:.4} ns, copies {:.4} ns, difference {} ps against {:.1} ps\n",
            d.cell,
            d.arc,
            d.table,
            fmt(d.x),
            fmt(d.y),
            d.buffered_ns,
            d.copied_ns,
            ps(d.error_ns()),
            drive::DRIVE_BOUND_NS * 1e3
        ));
    }
    for u in &outcome.unlisted {
        out.push_str(&format!("- not written and not in signoff/pending: {u}\n"));
    }
    for f in &outcome.failures {
        out.push_str(&format!("- run failed: {f}\n"));
    }
    out
}

fn fmt(v: f64) -> String {
    format!("{v:.5}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use points::Axis;

    #[test]
    fn a_listed_drive_miss_is_no_miss_of_a_written_table() {
        let drive = |copied: f64, listed: bool| DriveCheck { cell: "c".into(), arc: "D/hold_rising".into(), table: "fall_constraint".into(), x: 0.01, y: 1.5, buffered_ns: -0.4535, copied_ns: copied, listed };
        let outcome = Outcome { drives: vec![drive(-0.4541, true), drive(-0.4541, false), drive(-0.4537, false)], ..Outcome::default() };
        let misses = outcome.drive_misses();
        assert_eq!(misses.len(), 1);
        assert!(!misses[0].listed && !misses[0].passes());
    }

    fn check(liberty: f64, simulated: f64, bound: f64) -> Check {
        Check { cell: "c".into(), arc: "a".into(), table: "t".into(), x: 0.1, y: 0.2, liberty_ns: liberty, simulated_ns: simulated, bound_ns: bound }
    }

    fn options(per_table: Option<usize>) -> Options {
        Options { seed: SEED, style: Style { start: Start::Clocked, max_step: Some(2e-12) }, per_table, constraints_only: false, drive: true }
    }

    fn header<'a>(options: &'a Options, hashes: &'a [(String, String)]) -> Header<'a> {
        Header { corner: "tt_025C_1v80", command: "anvil-window validate --corner tt_025C_1v80", library: "build/liberty/anvil_tt_025C_1v80.lib", options, hashes }
    }

    const RECORD: &str = r#"{
        "cell": "sky130_fd_sc_hd__dfxtp_2",
        "buffer_capacitance": 0.0017,
        "delays": [{"related_pin": "CLK", "pin": "Q", "index_1": [0.01, 1.5]}],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "edge": "rise",
             "whole": [{"axis": "index_2", "low": 0.01, "high": 0.025}]},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "edge": "fall", "whole": []}
        ]
    }"#;

    /// A scratch project root, empty on every call.
    fn scratch(name: &str) -> std::path::PathBuf {
        let root = std::env::temp_dir().join(format!("anvil-validate-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("build").join("liberty").join("tt_025C_1v80")).unwrap();
        root
    }

    #[test]
    fn bound_just_inside_and_just_past() {
        assert!(check(0.1000, 0.1019, 0.002).passes());
        assert!(!check(0.1000, 0.1021, 0.002).passes());
        assert!(!check(0.1021, 0.1000, 0.002).passes());
    }

    #[test]
    fn error_is_liberty_less_run() {
        assert!((check(0.1000, 0.1015, 0.002).error_ns() + 0.0015).abs() < 1e-12);
        assert!((check(0.1015, 0.1000, 0.002).error_ns() - 0.0015).abs() < 1e-12);
    }

    #[test]
    fn nothing_checked_is_no_pass() {
        assert!(!Outcome::default().passes());
        let mut o = Outcome::default();
        o.checks.push(check(0.1, 0.1, 0.002));
        assert!(o.passes());
        o.unlisted.push("x".into());
        assert!(!o.passes());
        let mut o = Outcome::default();
        o.checks.push(check(0.1, 0.1, 0.002));
        o.failures.push("x".into());
        assert!(!o.passes());
    }

    #[test]
    fn worst_in_both_orders() {
        // negative and larger against its bound
        let low = check(0.1000, 0.1015, 0.002);
        let high = check(0.1005, 0.1000, 0.002);
        assert_eq!(worst(&[&low, &high]).unwrap().error_ns(), low.error_ns());
        assert_eq!(worst(&[&high, &low]).unwrap().error_ns(), low.error_ns());

        // by share of the bound, not by the error alone: 3 of 5 ps against 1.6 of 2 ps
        let delay = check(0.103, 0.100, 0.005);
        let constraint = check(0.1016, 0.1000, 0.002);
        assert_eq!(worst(&[&delay, &constraint]).unwrap().bound_ns, 0.002);
        assert_eq!(worst(&[&constraint, &delay]).unwrap().bound_ns, 0.002);

        assert!(worst(&[]).is_none());
    }

    #[test]
    fn report_names_the_worst_point() {
        let mut o = Outcome::default();
        o.checks.push(check(0.1, 0.1005, 0.002));
        o.checks.push(Check { x: 0.3, ..check(0.1, 0.1015, 0.002) });
        o.checks.push(Check { x: 0.4, ..check(0.1010, 0.1, 0.002) });
        let options = options(None);
        let text = report(&o, &header(&options, &[]));
        assert!(text.contains("| 3 | -1.500 | 2.000 | (0.30000"), "{text}");
    }

    #[test]
    fn report_gives_each_table_one_row() {
        let mut o = Outcome::default();
        for _ in 0..3 {
            o.checks.push(Check { table: "cell_rise".into(), ..check(0.1, 0.1, 0.002) });
            o.checks.push(Check { table: "cell_fall".into(), ..check(0.1, 0.1, 0.002) });
        }
        let options = options(None);
        let text = report(&o, &header(&options, &[]));
        assert_eq!(text.matches("| cell_rise |").count(), 1, "{text}");
        assert_eq!(text.matches("| cell_fall |").count(), 1, "{text}");
    }

    #[test]
    fn report_gives_the_run_and_every_miss() {
        let mut o = Outcome::default();
        o.cells.push(CellNote { cell: "sky130_fd_sc_hd__dfxtp_2".into(), fresh: true, whole: 3 });
        o.checks.push(Check { cell: "sky130_fd_sc_hd__dfxtp_2".into(), ..check(0.0450, 0.0300, 0.002) });
        o.checks.push(Check { cell: "sky130_fd_sc_hd__dfxtp_2".into(), table: "other".into(), ..check(0.0300, 0.0330, 0.002) });
        o.checks.push(Check { cell: "sky130_fd_sc_hd__dfxtp_2".into(), table: "other".into(), ..check(0.0300, 0.0300, 0.002) });
        let options = options(Some(1));
        let hashes = vec![("sky130_fd_sc_hd__dfxtp_2".to_string(), "0123abcd".to_string())];
        let text = report(&o, &header(&options, &hashes));
        for wanted in ["`anvil-window validate --corner tt_025C_1v80`", "0x616e76696c000001", "a preamble clock cycle simulated in full", "at most 2 ps", "exactly 1", "| dfxtp_2 | characterised here | 3 | 0123abcd |", "3 points, 2 past their bound"] {
            assert!(text.contains(wanted), "no {wanted:?} in\n{text}");
        }
        assert_eq!(text.matches("- miss past the bound:").count(), 2, "{text}");
        assert!(text.contains("error +15.000 ps against 2.000 ps"), "{text}");
        assert!(text.contains("error -3.000 ps against 2.000 ps"), "{text}");
    }

    #[test]
    fn no_points_per_table_fails() {
        assert!(options(Some(1)).check().is_ok());
        let error = options(Some(0)).check().unwrap_err();
        assert!(format!("{error}").contains("--per-table 0"), "{error}");
    }

    #[test]
    fn record_gives_the_whole_intervals() {
        let record = Record::parse(RECORD, "r.json").unwrap();
        let setup = record.constraint("D", "CLK", "setup_rising", DataEdge::Rise).unwrap().to_vec();
        assert_eq!(setup, vec![Whole { axis: Axis::Index2, low: 0.01, high: 0.025 }]);
        // no whole field, or an empty one, means none
        assert!(record.delay("CLK", "Q").unwrap().is_empty());
        assert!(record.constraint("D", "CLK", "hold_rising", DataEdge::Fall).unwrap().is_empty());
        // an arc the record does not hold
        assert!(record.constraint("D", "CLK", "hold_rising", DataEdge::Rise).is_err());
        assert!(record.delay("CLK", "Q_N").is_err());

        let fresh = Source::Fresh(record);
        assert_eq!(draw_of(&options(None), &fresh, |r| r.constraint("D", "CLK", "setup_rising", DataEdge::Rise)).unwrap(), Draw::Dense(setup.clone()));
        assert_eq!(draw_of(&options(Some(1)), &fresh, |r| r.constraint("D", "CLK", "setup_rising", DataEdge::Rise)).unwrap(), Draw::Exactly(1));
        assert_eq!(draw_of(&options(None), &Source::Committed, |r| r.delay("CLK", "Q")).unwrap(), Draw::Committed);
        assert!(draw_of(&options(None), &fresh, |r| r.delay("CLK", "Q_N")).is_err());
    }

    #[test]
    fn garbled_whole_entry_fails() {
        for bad in [
            r#"{"axis": "index_3", "low": 0.01, "high": 0.025}"#,
            r#"{"axis": "index_2", "low": 0.01}"#,
            r#"{"axis": "index_2", "low": "0.01", "high": 0.025}"#,
            r#"{"axis": "index_2", "low": 0.01, "high": 0.025, "width": 2}"#,
        ] {
            let text = RECORD.replace(r#"{"axis": "index_2", "low": 0.01, "high": 0.025}"#, bad);
            assert_ne!(text, RECORD);
            assert!(Record::parse(&text, "r.json").is_err(), "{bad}");
        }
        assert!(Record::parse(&RECORD.replace("\"delays\"", "\"delay\""), "r.json").is_err());
    }

    #[test]
    fn missing_record_fails() {
        let root = scratch("missing");
        let fragments = root.join("build").join("liberty").join("tt_025C_1v80");
        let cell = "sky130_fd_sc_hd__dfxtp_2";

        // no fresh fragment: the committed one is checked
        assert!(matches!(source(&root, "tt_025C_1v80", cell).unwrap(), Source::Committed));

        // a fresh fragment without its record
        std::fs::write(fragments.join(format!("{cell}.lib")), "library (x) {}\n").unwrap();
        let error = source(&root, "tt_025C_1v80", cell).unwrap_err();
        assert!(format!("{error:#}").contains("no record"), "{error:#}");

        // with it
        let results = root.join("build").join("results").join("tt_025C_1v80");
        std::fs::create_dir_all(&results).unwrap();
        std::fs::write(results.join(format!("{cell}.json")), RECORD).unwrap();
        assert!(matches!(source(&root, "tt_025C_1v80", cell).unwrap(), Source::Fresh(_)));

        // another cell's record
        std::fs::write(fragments.join("sky130_fd_sc_hd__dfxtp_1.lib"), "library (x) {}\n").unwrap();
        std::fs::write(results.join("sky130_fd_sc_hd__dfxtp_1.json"), RECORD).unwrap();
        assert!(source(&root, "tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1").is_err());
        let _ = std::fs::remove_dir_all(&root);
    }
}

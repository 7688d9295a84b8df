// The unseen-point gate: every written table against direct runs at points no step visited.
pub mod points;

use crate::bench::Context;
use crate::cells::{Catalogue, CellSpec};
use crate::liberty::{Cell, Library, Table};
use crate::measure::characterise::{delay_bound, one_constraint, Drives, Grids, CONSTRAINT_BOUND_NS, LOAD_BUFFER};
use crate::measure::capacitance::pin_capacitance;
use crate::measure::flop::{delay_bench, delay_point, ConstraintPlan, Style};
use crate::measure::work::grouped;
use crate::pending::{self, Row};
use crate::spice::Edge;
use anyhow::Result;
use serde::Serialize;

/// Fixed seed of the gate; another seed gives a score, not a gate.
pub const SEED: u64 = 0x616e_7669_6c00_0001;
/// Unseen points per delay arc (its four tables share the runs) and per constraint table.
pub const DELAY_POINTS: usize = 8;
pub const CONSTRAINT_POINTS: usize = 4;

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
    pub fn error_ns(&self) -> f64 {
        (self.liberty_ns - self.simulated_ns).abs()
    }
    pub fn passes(&self) -> bool {
        self.error_ns() <= self.bound_ns
    }
}

#[derive(Debug, Default, Serialize)]
pub struct Outcome {
    pub checks: Vec<Check>,
    /// arcs of cells.toml neither written nor listed in signoff/pending
    pub unlisted: Vec<String>,
    /// errors of runs that could not be made
    pub failures: Vec<String>,
}

impl Outcome {
    pub fn misses(&self) -> Vec<&Check> {
        self.checks.iter().filter(|c| !c.passes()).collect()
    }
    pub fn passes(&self) -> bool {
        self.misses().is_empty() && self.unlisted.is_empty() && self.failures.is_empty() && !self.checks.is_empty()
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
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            keys.push((d.pin.clone(), d.related_pin.clone(), d.timing_type.clone(), kind.to_string()));
        }
    }
    for c in &cell.constraint {
        for a in &c.arcs {
            keys.push((c.pin.clone(), c.related_pin.clone(), a.timing_type.clone(), a.table_kind().to_string()));
        }
    }
    keys
}

pub fn validate(ctx: &Context, catalogue: &Catalogue, library: &Library, grids: &dyn Grids, pending_rows: &[Row], seed: u64) -> Result<Outcome> {
    let mut outcome = Outcome::default();

    // every arc written or listed
    for spec in &catalogue.cell {
        let written = library.cells.iter().find(|c| c.name == spec.name);
        for (pin, related, timing_type, kind) in arc_keys(spec) {
            let name = format!("{}/{pin}/{timing_type}/{kind}", spec.name);
            let present = written.and_then(|c| table(c, &pin, &related, &timing_type, &kind)).is_some();
            if !present && !pending::lists(pending_rows, &name) && !pending::lists(pending_rows, &format!("{}/", spec.name)) && !pending::lists(pending_rows, &format!(":{}", spec.name)) {
                outcome.unlisted.push(name);
            }
        }
    }

    // direct runs at unseen points
    for cell in &library.cells {
        let spec = catalogue.get(&cell.name)?;
        let drives = Drives::new(ctx, spec);
        let buffer = pin_capacitance(ctx, LOAD_BUFFER, "A")?.mean();
        for d in &spec.delay {
            let tables: Vec<(&str, &Table)> = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().filter_map(|k| table(cell, &d.pin, &d.related_pin, &d.timing_type, k).map(|t| (*k, t))).collect();
            let Some((_, first)) = tables.first() else { continue };
            let points = points::unseen_points(&first.index_1, &first.index_2, DELAY_POINTS, seed)?;
            let wanted: Vec<(String, Edge, f64)> = points.iter().map(|(s, _)| (d.related_pin.clone(), Edge::Rise, *s)).collect();
            drives.prepare(&wanted)?;
            let mut items: Vec<(String, (f64, f64))> = Vec::new();
            for (slew, load) in &points {
                let calibration = drives.get(&d.related_pin, Edge::Rise, *slew)?;
                items.push((ctx.bench_key(&delay_bench(spec, calibration.rung, load * 1e-12, buffer)?), (*slew, *load)));
            }
            let results = grouped(&items, &|(slew, load)| {
                let calibration = drives.get(&d.related_pin, Edge::Rise, *slew)?;
                delay_point(ctx, spec, &calibration, load * 1e-12, buffer, Style::SEARCH)
            });
            for ((_, (x, y)), result) in items.iter().zip(results) {
                match result {
                    Ok(point) => {
                        for (kind, t) in &tables {
                            let simulated = match *kind {
                                "cell_rise" => point.cell_rise,
                                "cell_fall" => point.cell_fall,
                                "rise_transition" => point.rise_transition,
                                _ => point.fall_transition,
                            } * 1e9;
                            outcome.checks.push(Check { cell: cell.name.clone(), arc: format!("{}->{}", d.related_pin, d.pin), table: kind.to_string(), x: *x, y: *y, liberty_ns: t.at(*x, *y), simulated_ns: simulated, bound_ns: delay_bound(simulated) });
                        }
                    }
                    Err(error) => outcome.failures.push(format!("{} delay at ({x}, {y}): {error:#}", cell.name)),
                }
            }
        }
        for c in &spec.constraint {
            for arc in &c.arcs {
                let Some(t) = table(cell, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind()) else { continue };
                let grid = grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?;
                let points = points::unseen_points(&t.index_1, &t.index_2, CONSTRAINT_POINTS, seed)?;
                let mut wanted = Vec::new();
                for (x, y) in &points {
                    wanted.push((c.related_pin.clone(), Edge::Rise, *x));
                    wanted.push((c.pin.clone(), if arc.edge == crate::cells::DataEdge::Rise { Edge::Rise } else { Edge::Fall }, *y));
                }
                drives.prepare(&wanted)?;
                let mut items: Vec<(String, (f64, f64))> = Vec::new();
                for (x, y) in &points {
                    let clock = drives.get(&c.related_pin, Edge::Rise, *x)?;
                    let data = drives.get(&c.pin, if arc.edge == crate::cells::DataEdge::Rise { Edge::Rise } else { Edge::Fall }, *y)?;
                    let plan = ConstraintPlan { cell: spec, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH };
                    items.push((ctx.bench_key(&plan.spec()), (*x, *y)));
                }
                let results = grouped(&items, &|(x, y)| {
                    let liberty = t.at(*x, *y);
                    one_constraint(ctx, spec, c, arc, &grid, &drives, *x, *y, Some(liberty * 1e-9), Style::SEARCH, None)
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
            }
        }
    }
    Ok(outcome)
}

/// A short report: the worst point of each table, and every miss.
pub fn report(outcome: &Outcome, corner: &str, seed: u64) -> String {
    let mut out = format!("# Unseen-point gate at {corner}\n\nGenerated by `anvil-window validate --corner {corner}` (seed {seed:#x}). Each point is a direct run compared with the Liberty by bilinear interpolation.\n\n");
    out.push_str("| Cell | Arc | Table | Points | Worst error (ps) | Bound there (ps) | At (index_1, index_2) |\n|---|---|---|---|---|---|---|\n");
    let mut keys: Vec<(String, String, String)> = Vec::new();
    for c in &outcome.checks {
        let key = (c.cell.clone(), c.arc.clone(), c.table.clone());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    for (cell, arc, table) in keys {
        let checks: Vec<&Check> = outcome.checks.iter().filter(|c| c.cell == cell && c.arc == arc && c.table == table).collect();
        let worst = checks.iter().max_by(|a, b| (a.error_ns() / a.bound_ns).total_cmp(&(b.error_ns() / b.bound_ns))).unwrap();
        out.push_str(&format!("| {} | {arc} | {table} | {} | {:.3} | {:.3} | ({}, {}) |\n", cell.rsplit("__").next().unwrap_or(&cell), checks.len(), worst.error_ns() * 1e3, worst.bound_ns * 1e3, fmt(worst.x), fmt(worst.y)));
    }
    let misses = outcome.misses();
    out.push_str(&format!("\n{} points, {} past their bound, {} arcs neither written nor listed, {} runs that failed.\n", outcome.checks.len(), misses.len(), outcome.unlisted.len(), outcome.failures.len()));
    for m in misses {
        out.push_str(&format!("- miss: {} {} {} at ({}, {}): Liberty {:.4} ns, run {:.4} ns, bound {:.4} ns\n", m.cell, m.arc, m.table, fmt(m.x), fmt(m.y), m.liberty_ns, m.simulated_ns, m.bound_ns));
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

    fn check(liberty: f64, simulated: f64, bound: f64) -> Check {
        Check { cell: "c".into(), arc: "a".into(), table: "t".into(), x: 0.1, y: 0.2, liberty_ns: liberty, simulated_ns: simulated, bound_ns: bound }
    }

    #[test]
    fn bound_just_inside_and_just_past() {
        assert!(check(0.1000, 0.1019, 0.002).passes());
        assert!(!check(0.1000, 0.1021, 0.002).passes());
        assert!(!check(0.1021, 0.1000, 0.002).passes());
    }

    #[test]
    fn nothing_checked_is_no_pass() {
        assert!(!Outcome::default().passes());
        let mut o = Outcome::default();
        o.checks.push(check(0.1, 0.1, 0.002));
        assert!(o.passes());
        o.unlisted.push("x".into());
        assert!(!o.passes());
    }

    #[test]
    fn report_names_the_worst_point() {
        let mut o = Outcome::default();
        o.checks.push(check(0.1, 0.1005, 0.002));
        o.checks.push(Check { x: 0.3, ..check(0.1, 0.1015, 0.002) });
        let text = report(&o, "tt_025C_1v80", SEED);
        assert!(text.contains("| 2 | 1.500 |"), "{text}");
        assert!(text.contains("(0.30000"), "{text}");
    }

    #[test]
    fn report_gives_each_table_one_row() {
        let mut o = Outcome::default();
        for _ in 0..3 {
            o.checks.push(Check { table: "cell_rise".into(), ..check(0.1, 0.1, 0.002) });
            o.checks.push(Check { table: "cell_fall".into(), ..check(0.1, 0.1, 0.002) });
        }
        let text = report(&o, "tt_025C_1v80", SEED);
        assert_eq!(text.matches("| cell_rise |").count(), 1, "{text}");
        assert_eq!(text.matches("| cell_fall |").count(), 1, "{text}");
    }
}

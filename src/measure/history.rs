// The history figure: constraints from a clocked start against the DC operating point.
use super::characterise::{one_constraint, with_extra_slew, Drives, Grid, Grids};
use super::flop::{ConstraintPlan, Start, Style};
use super::work::grouped;
use crate::bench::Context;
use crate::cells::{CellSpec, ConstraintArc, ConstraintSpec};
use crate::spice::Edge;
use anyhow::{bail, Result};

/// A flop whose clock was stopped for a long time: the operating point with the .nodeset levels.
pub const STOPPED: Style = Style { start: Start::OperatingPoint, max_step: None };

/// Which tables and how many of their grid points a run covers.
#[derive(Clone, Debug, Default)]
pub struct Selection {
    /// tables as pin/timing_type/kind (D/setup_rising/fall_constraint); every table when empty
    pub tables: Vec<String>,
    /// the first grid points of each table in row order; every point when absent
    pub points: Option<usize>,
}

/// One grid point measured from both starts (ns).
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub related: f64,
    pub constrained: f64,
    pub clocked: f64,
    pub operating_point: f64,
}

impl Point {
    /// Clocked minus operating point (ps).
    pub fn difference_ps(&self) -> f64 {
        (self.clocked - self.operating_point) * 1e3
    }
}

/// One constraint table's points and the runs that failed there.
#[derive(Clone, Debug)]
pub struct TableHistory {
    pub cell: String,
    pub pin: String,
    pub timing_type: String,
    pub kind: String,
    pub points: Vec<Point>,
    pub failures: Vec<String>,
}

impl TableHistory {
    pub fn name(&self) -> String {
        table_name(&self.pin, &self.timing_type, &self.kind)
    }
}

fn table_name(pin: &str, timing_type: &str, kind: &str) -> String {
    format!("{pin}/{timing_type}/{kind}")
}

/// A table's figure: its worst point and its median difference.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub worst: Point,
    pub median_ps: f64,
}

fn finite(values: &[f64]) -> Result<()> {
    if values.is_empty() {
        bail!("no difference to summarise");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("a difference of {bad} ps cannot be summarised");
    }
    Ok(())
}

/// Index of the value with the largest magnitude; the first of equal magnitudes.
pub fn worst(values: &[f64]) -> Result<usize> {
    finite(values)?;
    let mut at = 0;
    for (index, value) in values.iter().enumerate() {
        if value.abs() > values[at].abs() {
            at = index;
        }
    }
    Ok(at)
}

/// Signed median; the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    finite(values)?;
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

pub fn figure(points: &[Point]) -> Result<Figure> {
    let differences: Vec<f64> = points.iter().map(Point::difference_ps).collect();
    let at = worst(&differences)?;
    Ok(Figure { worst: points[at].clone(), median_ps: median(&differences)? })
}

/// The kit's grid with 0.025 ns on each slew axis, row by row, cut to `limit` points.
pub fn grid_points(grid: &Grid, limit: Option<usize>) -> Result<Vec<(f64, f64)>> {
    if limit == Some(0) {
        bail!("a table needs at least one point");
    }
    let mut points = Vec::new();
    for related in with_extra_slew(&grid.index_1) {
        for constrained in with_extra_slew(&grid.index_2) {
            points.push((related, constrained));
        }
    }
    if let Some(limit) = limit {
        points.truncate(limit);
    }
    Ok(points)
}

/// The constraint arcs of `cells` that `selection` names. A named table that no cell has is an error.
pub fn chosen<'a>(cells: &[&'a CellSpec], selection: &Selection) -> Result<Vec<(&'a CellSpec, &'a ConstraintSpec, &'a ConstraintArc)>> {
    let mut out = Vec::new();
    let mut used = vec![false; selection.tables.len()];
    for cell in cells {
        for c in &cell.constraint {
            for arc in &c.arcs {
                let name = table_name(&c.pin, &arc.timing_type, arc.table_kind());
                let wanted = selection.tables.iter().position(|t| *t == name);
                if let Some(index) = wanted {
                    used[index] = true;
                }
                if selection.tables.is_empty() || wanted.is_some() {
                    out.push((*cell, c, arc));
                }
            }
        }
    }
    let unknown: Vec<&str> = selection.tables.iter().zip(&used).filter(|(_, u)| !**u).map(|(t, _)| t.as_str()).collect();
    if !unknown.is_empty() {
        bail!("no chosen cell has the table {} (tables are named pin/timing_type/kind, as D/setup_rising/fall_constraint)", unknown.join(", "));
    }
    if out.is_empty() {
        bail!("the chosen cells have no constraint table");
    }
    Ok(out)
}

/// Both starts at every chosen grid point of one cell's chosen tables, run side by side.
pub fn measure(ctx: &Context, cell: &CellSpec, arcs: &[(&ConstraintSpec, &ConstraintArc)], grids: &dyn Grids, selection: &Selection) -> Result<Vec<TableHistory>> {
    let drives = Drives::new(ctx, cell);

    // grids and calibrations
    let mut tables = Vec::new();
    let mut wanted = Vec::new();
    for (c, arc) in arcs {
        let grid = grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?;
        if !grid.degrade_pct.is_finite() {
            bail!("{} {} {}: the kit's group gives no violation_delay_degrade_pct", cell.name, c.pin, arc.timing_type);
        }
        let points = grid_points(&grid, selection.points)?;
        for (related, constrained) in &points {
            wanted.push((c.related_pin.clone(), Edge::Rise, *related));
            wanted.push((c.pin.clone(), Edge::from(arc.edge), *constrained));
        }
        tables.push((*c, *arc, grid, points));
    }
    drives.prepare(&wanted)?;

    // one item per table, point and start
    let mut items = Vec::new();
    for (table, (c, arc, grid, points)) in tables.iter().enumerate() {
        for (point, (related, constrained)) in points.iter().enumerate() {
            let clock = drives.get(&c.related_pin, Edge::Rise, *related)?;
            let data = drives.get(&c.pin, Edge::from(arc.edge), *constrained)?;
            for style in [Style::SEARCH, STOPPED] {
                let plan = ConstraintPlan { cell, constraint: c, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style, copies: None };
                items.push((ctx.bench_key(&plan.spec()), (table, point, style)));
            }
        }
    }
    let results = grouped(&items, &|(table, point, style)| {
        let (c, arc, grid, points) = &tables[*table];
        let (related, constrained) = points[*point];
        one_constraint(ctx, cell, c, arc, grid, &drives, related, constrained, None, *style, None)
    });

    // pair the two starts of each point
    let mut out = Vec::new();
    for (table, (c, arc, _, points)) in tables.iter().enumerate() {
        let mut history = TableHistory { cell: cell.name.clone(), pin: c.pin.clone(), timing_type: arc.timing_type.clone(), kind: arc.table_kind().to_string(), points: Vec::new(), failures: Vec::new() };
        for (point, (related, constrained)) in points.iter().enumerate() {
            let mut values = Vec::new();
            for ((_, (t, p, style)), result) in items.iter().zip(&results) {
                if *t != table || *p != point {
                    continue;
                }
                let start = if *style == Style::SEARCH { "clocked" } else { "operating-point" };
                match result {
                    Ok(r) => values.push(r.liberty * 1e9),
                    Err(error) => history.failures.push(format!("{} {} at ({related}, {constrained}) from the {start} start: {error:#}", cell.name, history.name())),
                }
            }
            if let [clocked, operating_point] = values[..] {
                history.points.push(Point { related: *related, constrained: *constrained, clocked, operating_point });
            }
        }
        out.push(history);
    }
    Ok(out)
}

/// The committed report: one row per table, the command and each cell's method hash.
pub fn report(corner: &str, command: &str, hashes: &[(String, String)], tables: &[TableHistory]) -> String {
    let mut out = format!(
        "# History figure at {corner}\n\nGenerated by `{command}`. Every point is searched twice with no estimate, once from the state one clock cycle leaves and once from the DC operating point with the `.nodeset` levels of `cells.toml`. The difference is the Liberty value (the larger criterion) from the clocked start minus the one from the operating point. It is never written to the Liberty.\n\n"
    );
    out.push_str("| Cell | Table | Points | Worst (ps) | At (related, constrained ns) | Clocked there (ps) | Median (ps) |\n|---|---|---|---|---|---|---|\n");
    for t in tables {
        let short = t.cell.rsplit("__").next().unwrap_or(&t.cell);
        match figure(&t.points) {
            Ok(f) => out.push_str(&format!(
                "| {short} | {} | {} | {:+.3} | ({:.5}, {:.5}) | {:.3} | {:+.3} |\n",
                t.name(),
                t.points.len(),
                f.worst.difference_ps(),
                f.worst.related,
                f.worst.constrained,
                f.worst.clocked * 1e3,
                f.median_ps
            )),
            Err(error) => out.push_str(&format!("| {short} | {} | 0 | {error} | | | |\n", t.name())),
        }
    }
    out.push_str("\n| Cell | Method hash |\n|---|---|\n");
    for (cell, hash) in hashes {
        out.push_str(&format!("| {cell} | {hash} |\n"));
    }
    let points: usize = tables.iter().map(|t| t.points.len()).sum();
    let failures: Vec<&String> = tables.iter().flat_map(|t| &t.failures).collect();
    out.push_str(&format!("\n{points} points measured from both starts, {} runs that failed.\n", failures.len()));
    for f in failures {
        out.push_str(&format!("- run failed: {f}\n"));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(clocked: f64, operating_point: f64) -> Point {
        Point { related: 0.01, constrained: 0.025, clocked, operating_point }
    }

    #[test]
    fn worst_in_both_orders() {
        assert_eq!(worst(&[1.2, 3.7]).unwrap(), 1);
        assert_eq!(worst(&[3.7, 1.2]).unwrap(), 0);
    }

    #[test]
    fn worst_keeps_its_sign() {
        assert_eq!(worst(&[1.0, -3.0, 2.9]).unwrap(), 1);
        assert_eq!(worst(&[-2.9, 3.0, -1.0]).unwrap(), 1);
        let f = figure(&[point(0.0500, 0.0510), point(0.0600, 0.0595)]).unwrap();
        assert!((f.worst.difference_ps() + 1.0).abs() < 1e-9, "{f:?}");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, -1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, -1.0, 3.0, 1.0]).unwrap(), 2.0);
        assert_eq!(median(&[-0.5]).unwrap(), -0.5);
        assert_eq!(median(&[-3.0, -1.0]).unwrap(), -2.0);
    }

    #[test]
    fn empty_or_garbled_input_fails() {
        assert!(worst(&[]).is_err());
        assert!(median(&[]).is_err());
        assert!(worst(&[1.0, f64::NAN]).is_err());
        assert!(median(&[f64::INFINITY, 1.0]).is_err());
        assert!(figure(&[]).is_err());
        assert!(figure(&[point(0.05, f64::NAN)]).is_err());
    }

    #[test]
    fn grid_points_carry_the_extra_slew() {
        let grid = Grid { index_1: vec![0.01, 0.5], index_2: vec![0.01, 1.5], variables: vec![], degrade_pct: 10.0 };
        let all = grid_points(&grid, None).unwrap();
        assert_eq!(all.len(), 9);
        assert_eq!(all[1], (0.01, 0.025));
        assert_eq!(grid_points(&grid, Some(2)).unwrap(), vec![(0.01, 0.01), (0.01, 0.025)]);
        assert!(grid_points(&grid, Some(0)).is_err());
    }

    #[test]
    fn unknown_table_fails() {
        let catalogue = crate::cells::Catalogue::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let cell = catalogue.get("dfxtp_2").unwrap();
        let all = chosen(&[cell], &Selection::default()).unwrap();
        assert_eq!(all.len(), 4);
        let one = Selection { tables: vec!["D/hold_rising/fall_constraint".into()], points: None };
        assert_eq!(chosen(&[cell], &one).unwrap().len(), 1);
        let typo = Selection { tables: vec!["D/hold_rising/fall".into()], points: None };
        assert!(chosen(&[cell], &typo).is_err());
    }

    #[test]
    fn report_row_gives_the_signed_worst_and_median() {
        let table = TableHistory {
            cell: "sky130_fd_sc_hd__dfxtp_2".into(),
            pin: "D".into(),
            timing_type: "hold_rising".into(),
            kind: "fall_constraint".into(),
            points: vec![point(0.0100, 0.0090), point(0.0200, 0.0237), point(0.0300, 0.0295)],
            failures: vec![],
        };
        let text = report("tt_025C_1v80", "anvil-window history --corner tt_025C_1v80", &[("sky130_fd_sc_hd__dfxtp_2".into(), "abc".into())], &[table]);
        assert!(text.contains("| dfxtp_2 | D/hold_rising/fall_constraint | 3 | -3.700 |"), "{text}");
        assert!(text.contains("| 20.000 | +0.500 |"), "{text}");
        assert!(text.contains("3 points measured from both starts, 0 runs that failed."), "{text}");
    }

    #[test]
    fn report_names_a_table_with_no_point() {
        let table = TableHistory {
            cell: "sky130_fd_sc_hd__dfxtp_2".into(),
            pin: "D".into(),
            timing_type: "setup_rising".into(),
            kind: "rise_constraint".into(),
            points: vec![],
            failures: vec!["replay miss".into()],
        };
        let text = report("tt_025C_1v80", "anvil-window history", &[], &[table]);
        assert!(text.contains("| 0 | no difference to summarise |"), "{text}");
        assert!(text.contains("- run failed: replay miss"), "{text}");
    }
}

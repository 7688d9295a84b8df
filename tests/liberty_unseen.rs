// Committed constraint tables against fresh searches at the points of tests/cases/unseen
mod common;

use anvil_window::liberty::{Cell, Table};
use anvil_window::measure::characterise::{one_constraint, Drives, CONSTRAINT_BOUND_NS};
use anvil_window::measure::flop::{Start, Style};
use anvil_window::pending;
use anvil_window::spice::Edge;
use serde::Deserialize;
use std::path::Path;
use std::time::Instant;

#[derive(Deserialize)]
struct Cases {
    point: Vec<Point>,
}

#[derive(Deserialize)]
struct Point {
    cell: String,
    pin: String,
    timing_type: String,
    table: String,
    related_slew: f64,
    constrained_slew: f64,
    step_ps: f64,
}

fn table<'a>(cell: &'a Cell, point: &Point, related_pin: &str) -> Option<&'a Table> {
    let pin = cell.pins.iter().find(|p| p.name == point.pin)?;
    let timing = pin.timings.iter().find(|t| t.related_pin == related_pin && t.timing_type == point.timing_type)?;
    timing.tables.iter().find(|t| t.kind == point.table).map(|t| &t.table)
}

/// Each point searched as validate searches it, from a fully simulated preamble at the row's
/// step, and compared with the committed table's interpolation.
#[test]
fn committed_tables_at_unseen_points() {
    let cases: Cases = toml::from_str(include_str!("cases/unseen/points.toml")).unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let rows = pending::read(&root.join("signoff").join("pending")).unwrap();
    let setup = common::setup("liberty-unseen");
    let ctx = &setup.context;
    let pool = common::pool();
    let mut misses = Vec::new();
    for point in &cases.point {
        let started = Instant::now();
        let name = format!("{} {} {} {} at ({}, {}) ns", point.cell, point.pin, point.timing_type, point.table, point.related_slew, point.constrained_slew);
        let spec = setup.catalogue.get(&point.cell).unwrap();
        let constraint = spec.constraint.iter().find(|c| c.pin == point.pin).unwrap();
        let arc = constraint.arcs.iter().find(|a| a.timing_type == point.timing_type && a.table_kind() == point.table).unwrap();
        let library = common::committed(&point.cell);
        let cell = library.cells.iter().find(|c| c.name == point.cell).unwrap();
        let Some(written) = table(cell, point, &constraint.related_pin) else {
            let miss = format!("miss:{}/{}/{}/{}/{}", point.cell, point.pin, point.timing_type, point.table, common::CORNER);
            assert!(pending::lists(&rows, &miss), "{name}: the table is not in the fragment and signoff/pending does not list {miss}");
            println!("{name}: left out of the Liberty and listed as {miss}");
            continue;
        };
        let (x, y) = (point.related_slew, point.constrained_slew);
        let liberty = written.at(x, y) * 1e3;
        let grid = setup.grid(&spec.name, &point.pin, &constraint.related_pin, &point.timing_type, &point.table);
        let style = Style { start: Start::Clocked, max_step: Some(point.step_ps * 1e-12) };
        let drives = Drives::new(ctx, spec);
        let run = pool.install(|| {
            drives.prepare(&[(constraint.related_pin.clone(), Edge::Rise, x), (point.pin.clone(), Edge::from(arc.edge), y)]).unwrap_or_else(|error| panic!("{error:#}"));
            one_constraint(ctx, spec, constraint, arc, &grid, &drives, x, y, Some(liberty * 1e-12), style, None).unwrap_or_else(|error| panic!("{name}: {error:#}"))
        });
        let run = run.liberty * 1e12;
        let error = liberty - run;
        println!("{name}: Liberty {liberty:.3} ps, run {run:.3} ps, error {error:+.3} ps at a {} ps step; {:.1} s", point.step_ps, started.elapsed().as_secs_f64());
        if error.abs() > CONSTRAINT_BOUND_NS * 1e3 {
            misses.push(format!("{name}: {error:+.3} ps"));
        }
    }
    assert!(misses.is_empty(), "past {:.1} ps: {}", CONSTRAINT_BOUND_NS * 1e3, misses.join("; "));
}

// Constraints under the Liberty's own driver waveforms at the points a second bench found apart
mod common;

use anvil_window::measure::characterise::Drives;
use anvil_window::measure::flop::{Start, Style};
use anvil_window::spice::Edge;
use anvil_window::validate::drive::{buffered_constraint, copied_constraint, DRIVE_BOUND_NS};
use serde::Deserialize;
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
    liberty: f64,
    other_bench: f64,
}

/// Each point searched through the kit buffers and under the committed fragment's driver
/// waveforms, both at validate's 2 ps step from a fully simulated preamble.
#[test]
fn second_bench_points_under_the_liberty_drive() {
    let cases: Cases = toml::from_str(include_str!("cases/drive/points.toml")).unwrap();
    let setup = common::setup("liberty-drive");
    let ctx = &setup.context;
    let pool = common::pool();
    let style = Style { start: Start::Clocked, max_step: Some(2e-12) };
    let mut misses = Vec::new();
    for point in &cases.point {
        let started = Instant::now();
        let spec = setup.catalogue.get(&point.cell).unwrap();
        let constraint = spec.constraint.iter().find(|c| c.pin == point.pin).unwrap();
        let arc = constraint.arcs.iter().find(|a| a.timing_type == point.timing_type && a.table_kind() == point.table).unwrap();
        let grid = setup.grid(&spec.name, &point.pin, &constraint.related_pin, &point.timing_type, &point.table);
        let library = common::committed(&point.cell);
        let cell = library.cells.iter().find(|c| c.name == point.cell).unwrap();
        let (x, y) = (point.related_slew, point.constrained_slew);
        let guess = Some(point.liberty * 1e-12);
        let drives = Drives::new(ctx, spec);
        let (buffered, copied) = pool.install(|| {
            drives.prepare(&[(constraint.related_pin.clone(), Edge::Rise, x), (point.pin.clone(), Edge::from(arc.edge), y)]).unwrap_or_else(|error| panic!("{error:#}"));
            let buffered = buffered_constraint(ctx, spec, constraint, arc, &grid, &drives, x, y, guess, style).unwrap_or_else(|error| panic!("{error:#}"));
            let copied = copied_constraint(ctx, &library, cell, spec, constraint, arc, &grid, x, y, guess, style).unwrap_or_else(|error| panic!("{error:#}"));
            (buffered * 1e12, copied * 1e12)
        });
        let difference = copied - buffered;
        println!(
            "{} {} {} {} at ({x}, {y}) ns: buffers {buffered:.3} ps, copies {copied:.3} ps, difference {difference:+.3} ps; second bench {:.2} ps, committed table {:.2} ps; {:.1} s",
            point.cell,
            point.pin,
            point.timing_type,
            point.table,
            point.other_bench,
            point.liberty,
            started.elapsed().as_secs_f64()
        );
        if difference.abs() > DRIVE_BOUND_NS * 1e3 {
            misses.push(format!("{} {} {} {}: {difference:+.3} ps", point.cell, point.pin, point.timing_type, point.table));
        }
    }
    assert!(misses.is_empty(), "past {:.1} ps under the Liberty's drive: {}", DRIVE_BOUND_NS * 1e3, misses.join("; "));
}

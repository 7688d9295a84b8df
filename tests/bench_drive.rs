// Driver ladder on dfxtp_2: the fastest rung against the smallest index slew, and one calibration
mod common;

use anvil_window::bench::drive::{self, EdgeAtPin};
use anvil_window::bench::Rung;
use anvil_window::measure::work::grouped;
use anvil_window::spice::Edge;

const NANOSECOND: f64 = 1e-9;
const PICOSECOND: f64 = 1e-12;

#[test]
fn fastest_rung_reaches_smallest_slew() {
    let setup = common::setup("bench-drive");
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::DFXTP).unwrap();

    // smallest index slew of the grids we replace
    let delay = &cell.delay[0];
    let mut axes = vec![setup.grid(&cell.name, &delay.pin, &delay.related_pin, &delay.timing_type, "cell_rise").index_1];
    for constraint in &cell.constraint {
        for arc in &constraint.arcs {
            let grid = setup.grid(&cell.name, &constraint.pin, &constraint.related_pin, &arc.timing_type, arc.table_kind());
            axes.push(grid.index_1);
            axes.push(grid.index_2);
        }
    }
    let smallest = axes.iter().flatten().copied().fold(f64::INFINITY, f64::min);
    println!("smallest index slew of the kit's grids: {smallest} ns");
    assert!((smallest - 0.01).abs() < 1e-12, "smallest index slew {smallest} ns");
    let target = smallest * NANOSECOND;

    // every rung with no shaping capacitor, both pins and edges
    let pairs = [("CLK", Edge::Rise), ("CLK", Edge::Fall), ("D", Edge::Rise), ("D", Edge::Fall)];
    let mut items = Vec::new();
    for (pin, edge) in pairs {
        for rung in Rung::LADDER {
            items.push((drive::calibration_bench(cell, pin, rung).id(), (pin, edge, rung)));
        }
    }
    let pool = common::pool();
    let results = pool.install(|| grouped(&items, &|(pin, edge, rung)| drive::bare(ctx, cell, pin, *edge, *rung)));
    let bare: Vec<((&str, Edge, Rung), EdgeAtPin)> = items.iter().zip(results).map(|((_, key), result)| (*key, result.unwrap_or_else(|error| panic!("bare edge {key:?}: {error:#}")))).collect();
    let slews = |pin: &str, edge: Edge| -> Vec<(Rung, f64)> { bare.iter().filter(|((p, e, _), _)| *p == pin && *e == edge).map(|((_, _, r), at)| (*r, at.slew)).collect() };
    for ((pin, edge, rung), at) in &bare {
        println!("bare {rung:?} at {pin} {edge:?}: slew {:.3} ps, source-to-pin delay {:.3} ps", at.slew / PICOSECOND, at.delay / PICOSECOND);
    }

    for (pin, edge) in pairs {
        let fastest = slews(pin, edge).iter().find(|(r, _)| *r == Rung::Inv16).unwrap().1;
        println!("Inv16 bare slew at {pin} {edge:?}: {:.3} ps, {:.3} ps below {:.0} ps", fastest / PICOSECOND, (target - fastest) / PICOSECOND, target / PICOSECOND);
        assert!(fastest <= target, "{pin} {edge:?}: the fastest rung gives {:.3} ps, above {:.0} ps", fastest / PICOSECOND, target / PICOSECOND);
        let rung = drive::choose_rung(&cell.name, pin, edge, target, &slews(pin, edge)).unwrap_or_else(|error| panic!("{error:#}"));
        println!("rung chosen for {:.0} ps at {pin} {edge:?}: {rung:?}", target / PICOSECOND);
    }

    // calibration of CLK rising to 0.1224 ns
    let goal = 0.1224 * NANOSECOND;
    let rung = drive::choose_rung(&cell.name, "CLK", Edge::Rise, goal, &slews("CLK", Edge::Rise)).unwrap();
    let start = bare.iter().find(|((p, e, r), _)| *p == "CLK" && *e == Edge::Rise && *r == rung).unwrap().1.clone();
    let calibration = pool.install(|| drive::calibrate(ctx, cell, "CLK", Edge::Rise, goal, rung, &start)).unwrap_or_else(|error| panic!("{error:#}"));
    let error = (calibration.slew - goal) / goal;
    println!(
        "CLK rise calibrated to {:.1} ps: rung {:?}, shaping {:.3} fF, slew {:.3} ps ({:+.3}%), delay {:.3} ps, {} runs",
        goal / PICOSECOND,
        calibration.rung,
        calibration.shaping * 1e15,
        calibration.slew / PICOSECOND,
        error * 100.0,
        calibration.delay / PICOSECOND,
        calibration.runs
    );
    println!("shape (ps at {:?} of the swing): {:?}", drive::SHAPE_SHARES, calibration.shape.iter().map(|t| (t / PICOSECOND * 1000.0).round() / 1000.0).collect::<Vec<_>>());
    assert!(error.abs() <= drive::SLEW_TOLERANCE, "calibrated slew {:.3} ps is {:+.3}% from {:.1} ps", calibration.slew / PICOSECOND, error * 100.0, goal / PICOSECOND);
    assert_eq!(calibration.shape.len(), drive::SHAPE_SHARES.len());
    assert_eq!(calibration.shape[0], 0.0, "shape starts at {:e} s", calibration.shape[0]);
    assert!(calibration.shape.windows(2).all(|pair| pair[1] > pair[0]), "shape does not increase: {:?}", calibration.shape);
}

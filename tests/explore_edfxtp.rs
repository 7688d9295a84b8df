// temporary exploration, not committed
mod common;

use anvil_window::cells::{CellSpec, DataEdge};
use anvil_window::measure::characterise::{one_constraint, Drives};
use anvil_window::measure::flop::Style;
use anvil_window::measure::work::grouped;
use anvil_window::spice::Edge;
use std::time::Instant;

fn flipped(cell: &CellSpec) -> CellSpec {
    let mut other = cell.clone();
    let c = other.constraint.iter_mut().find(|c| c.pin == "DE").unwrap();
    c.preamble.insert("D".into(), "1".into());
    c.after.insert("D".into(), "0".into());
    other
}

#[test]
fn polarities() {
    let setup = common::setup("explore");
    let pool = common::pool();
    let ctx = &setup.context;
    let good = setup.catalogue.get(common::EDFXTP).unwrap().clone();
    let other = flipped(&good);
    let points: Vec<(f64, f64)> = std::env::var("POINTS").unwrap_or("0.025:0.025".into()).split(',').map(|p| { let mut it = p.split(':'); (it.next().unwrap().parse().unwrap(), it.next().unwrap().parse().unwrap()) }).collect();
    let arcs: Vec<String> = std::env::var("ARCS").unwrap_or("setup_rising:Rise,setup_rising:Fall,hold_rising:Rise,hold_rising:Fall".into()).split(',').map(String::from).collect();
    let started = Instant::now();
    let mut items = Vec::new();
    for (name, cell) in [("D1Q0", &good), ("D0Q1", &other)] {
        for arc_name in &arcs {
            for (x, y) in &points {
                items.push((format!("{name} {arc_name}"), (cell.clone(), arc_name.clone(), *x, *y, name)));
            }
        }
    }
    let results = pool.install(|| grouped(&items, &|(cell, arc_name, x, y, _)| {
        let drives = Drives::new(ctx, cell);
        let (tt, edge) = arc_name.split_once(':').unwrap();
        let edge = if edge == "Rise" { DataEdge::Rise } else { DataEdge::Fall };
        let c = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
        let arc = c.arcs.iter().find(|a| a.timing_type == tt && a.edge == edge).unwrap();
        drives.prepare(&[("CLK".into(), Edge::Rise, *x), ("DE".into(), if edge == DataEdge::Rise { Edge::Rise } else { Edge::Fall }, *y)])?;
        let grid = setup.grid(&cell.name, "DE", "CLK", tt, arc.table_kind());
        one_constraint(ctx, cell, c, arc, &grid, &drives, *x, *y, None, Style::SEARCH, None)
    }));
    for ((_, (_, arc_name, x, y, name)), r) in items.iter().zip(results) {
        match r {
            Ok(r) => println!("{name} {arc_name} ({x}, {y}): pass-fail {:.2} ps degradation {:.2} ps liberty {:.2} ps runs {} ref {:.2} ps", r.pass_fail * 1e12, r.degradation * 1e12, r.liberty * 1e12, r.runs, r.reference.delay * 1e12),
            Err(e) => println!("{name} {arc_name} ({x}, {y}): ERROR {e:#}"),
        }
    }
    println!("{:.1} s, {} runs", started.elapsed().as_secs_f64(), ctx.runs.load(std::sync::atomic::Ordering::Relaxed));
}

#[test]
fn operating_point_start() {
    let setup = common::setup("explore-op");
    let pool = common::pool();
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::EDFXTP).unwrap();
    let c = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
    let drives = Drives::new(ctx, cell);
    pool.install(|| drives.prepare(&[("CLK".into(), Edge::Rise, 0.025), ("DE".into(), Edge::Rise, 0.025), ("DE".into(), Edge::Fall, 0.025)])).unwrap();
    for arc in &c.arcs {
        let grid = setup.grid(&cell.name, "DE", "CLK", &arc.timing_type, arc.table_kind());
        for style in [Style::SEARCH, anvil_window::measure::history::STOPPED] {
            let r = pool.install(|| one_constraint(ctx, cell, c, arc, &grid, &drives, 0.025, 0.025, None, style, None));
            match r {
                Ok(r) => println!("{} {:?} {:?}: pass-fail {:.2} degradation {:.2} liberty {:.2} runs {}", arc.timing_type, arc.edge, style.start, r.pass_fail * 1e12, r.degradation * 1e12, r.liberty * 1e12, r.runs),
                Err(e) => println!("{} {:?} {:?}: ERROR {e:#}", arc.timing_type, arc.edge, style.start),
            }
        }
    }
}

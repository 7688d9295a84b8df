// Search runs of an outcome with no output edge, held against a search at 0.5 ps from time zero
mod common;

use anvil_window::bench::timeline::NO_EDGE_STEP;
use anvil_window::cells::{DataEdge, Outcome};
use anvil_window::measure::characterise::Drives;
use anvil_window::measure::flop::{constraint_point, ConstraintPlan, ConstraintResult, Start, Style, PREAMBLE_STEP};
use anvil_window::spice::Edge;
use rayon::prelude::*;
use std::time::Instant;

const PICOSECOND: f64 = 1e-12;
const SLEW: f64 = 0.025;
const FINE: Style = Style { start: Start::Clocked, max_step: Some(0.5e-12) };
const LIMIT: f64 = 0.3e-12;

/// The no-edge arcs of edfxtp_1's DE, each with an estimate of its boundary at 0.025 ns slews.
/// Both searches of an arc start from the same estimate ±4 ps, as refinement starts every
/// point after a table's first. Here that takes 11 runs a search in place of 19.
const ARCS: [(&str, DataEdge, f64); 2] = [("setup_rising", DataEdge::Fall, 138e-12), ("hold_rising", DataEdge::Rise, -67e-12)];

struct Searched {
    timing_type: &'static str,
    edge: DataEdge,
    style: Style,
    result: ConstraintResult,
    seconds: f64,
}

#[test]
fn no_edge_step_against_fine_search() {
    let setup = common::setup("no-edge-step");
    let pool = common::pool();
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::EDFXTP).unwrap();
    let constraint = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
    let drives = Drives::new(ctx, cell);
    let wanted: Vec<(String, Edge, f64)> = [("CLK", Edge::Rise), ("DE", Edge::Fall), ("DE", Edge::Rise)].iter().map(|(pin, edge)| (pin.to_string(), *edge, SLEW)).collect();
    pool.install(|| drives.prepare(&wanted)).unwrap_or_else(|error| panic!("{error:#}"));
    let started = Instant::now();

    // one fine and one search-style search per thread
    let jobs: Vec<(&str, DataEdge, f64, Style)> = ARCS.iter().flat_map(|&(timing_type, edge, estimate)| [FINE, Style::SEARCH].map(|style| (timing_type, edge, estimate, style))).collect();
    let searched: Vec<Searched> = pool.install(|| {
        jobs.par_iter()
            .map(|&(timing_type, edge, estimate, style)| {
                let arc = constraint.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap();
                assert_eq!(arc.outcome, Outcome::NoEdge, "{timing_type} {edge:?}");
                assert!(arc.mirror.is_empty(), "{timing_type} {edge:?} has a mirrored statement, so this test no longer covers every statement");
                let grid = setup.grid(&cell.name, "DE", "CLK", timing_type, arc.table_kind());
                let clock = drives.get("CLK", Edge::Rise, SLEW).unwrap();
                let data = drives.get("DE", Edge::from(edge), SLEW).unwrap();
                let plan = ConstraintPlan { cell, constraint, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style, copies: None };
                let begun = Instant::now();
                let result = plan.reference(ctx).and_then(|reference| constraint_point(ctx, &plan, &reference, Some(estimate))).unwrap_or_else(|error| panic!("{timing_type} {edge:?} {style:?}: {error:#}"));
                Searched { timing_type, edge, style, result, seconds: begun.elapsed().as_secs_f64() }
            })
            .collect()
    });

    println!("DE of edfxtp_1 at ({SLEW}, {SLEW}) ns: search style (preamble {:.0} ps, then {:.1} ps) against {:.1} ps from time zero", PREAMBLE_STEP / PICOSECOND, NO_EDGE_STEP / PICOSECOND, FINE.max_step.unwrap() / PICOSECOND);
    println!("  arc, step, pass-fail ps, glitch bound ps, reference ps, runs, seconds");
    for s in &searched {
        let step = if s.style == Style::SEARCH { "search".to_string() } else { format!("{:.1} ps", s.style.max_step.unwrap() / PICOSECOND) };
        println!("  {} {:?}, {step}, {:.4}, {:.4}, {:.4}, {}, {:.1}", s.timing_type, s.edge, s.result.pass_fail / PICOSECOND, s.result.degradation / PICOSECOND, s.result.reference.delay / PICOSECOND, s.result.runs, s.seconds);
    }
    println!("  {:.1} s for the four searches on {} threads", started.elapsed().as_secs_f64(), common::THREADS);

    let mut misses = Vec::new();
    for pair in searched.chunks(2) {
        let (fine, coarse) = (&pair[0].result, &pair[1].result);
        for (criterion, fine, coarse) in [("pass-fail", fine.pass_fail, coarse.pass_fail), ("glitch bound", fine.degradation, coarse.degradation)] {
            let error = coarse - fine;
            println!("  {} {:?} {criterion}: {:+.4} ps", pair[0].timing_type, pair[0].edge, error / PICOSECOND);
            if error.abs() > LIMIT {
                misses.push(format!("{} {:?} {criterion} {:+.4} ps", pair[0].timing_type, pair[0].edge, error / PICOSECOND));
            }
        }
    }
    assert!(misses.is_empty(), "search style against {:.1} ps, beyond {:.1} ps: {}", FINE.max_step.unwrap() / PICOSECOND, LIMIT / PICOSECOND, misses.join("; "));
}

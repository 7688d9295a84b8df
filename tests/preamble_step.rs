// The search runs' coarse step through the preamble, held against one fine step for the whole run
mod common;

use anvil_window::cells::DataEdge;
use anvil_window::measure::characterise::{one_constraint, Drives};
use anvil_window::measure::flop::{Start, Style};
use anvil_window::spice::session::stats;
use anvil_window::spice::Edge;

/// The same largest step as the search's own after the preamble, from time zero.
const UNIFORM: Style = Style { start: Start::Clocked, max_step: Some(5e-12) };

#[test]
fn coarse_preamble_finds_the_same_constraints() {
    let setup = common::setup("preamble-step");
    let pool = common::pool();
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::DFXTP).unwrap();
    let slew = 0.025;
    let drives = Drives::new(ctx, cell);
    pool.install(|| drives.prepare(&[("CLK".into(), Edge::Rise, slew), ("D".into(), Edge::Rise, slew), ("D".into(), Edge::Fall, slew)])).unwrap_or_else(|error| panic!("{error:#}"));
    let constraint = &cell.constraint[0];

    for (timing_type, edge) in [("setup_rising", DataEdge::Rise), ("hold_rising", DataEdge::Fall)] {
        let kind = if edge == DataEdge::Rise { "rise_constraint" } else { "fall_constraint" };
        let grid = setup.grid(&cell.name, "D", "CLK", timing_type, kind);
        let arc = constraint.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap();
        let mut found = Vec::new();
        for style in [Style::SEARCH, UNIFORM] {
            let before = stats::snapshot();
            let result = pool.install(|| one_constraint(ctx, cell, constraint, arc, &grid, &drives, slew, slew, None, style, None)).unwrap_or_else(|error| panic!("{timing_type} {kind} {style:?}: {error:#}"));
            let spent = stats::snapshot().since(&before);
            println!("{timing_type} {kind} {:?}: pass-fail {:.4} ps, degradation {:.4} ps, reference {:.4} ps, {:.0} points a run", style.max_step, result.pass_fail * 1e12, result.degradation * 1e12, result.reference.delay * 1e12, spent.points as f64 / spent.transients as f64);
            found.push((result, spent.points));
        }
        let ((coarse, coarse_points), (uniform, uniform_points)) = (&found[0], &found[1]);
        let ps = |a: f64, b: f64| ((a - b) * 1e12).abs();
        // the reference to 0.02 ps; each criterion within the resolution its search closes to
        assert!(ps(coarse.reference.delay, uniform.reference.delay) < 0.02, "{timing_type} {kind} reference");
        assert!(ps(coarse.pass_fail, uniform.pass_fail) < 0.1, "{timing_type} {kind} pass-fail");
        assert!(ps(coarse.degradation, uniform.degradation) < 0.1, "{timing_type} {kind} degradation");
        assert!(coarse_points < uniform_points, "{timing_type} {kind}: the coarse preamble took no fewer points");
    }
}

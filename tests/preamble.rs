// The clocked start: a preamble that leaves the wrong state stops a point before any search
mod common;

use anvil_window::cells::DataEdge;
use anvil_window::measure::characterise::Drives;
use anvil_window::measure::flop::{ConstraintPlan, Style};
use anvil_window::spice::Edge;

#[test]
fn planted_wrong_preamble_fails_the_start_check() {
    let setup = common::setup("preamble");
    let pool = common::pool();
    let ctx = &setup.context;
    let good = setup.catalogue.get(common::DFXTP).unwrap();
    let mut planted = good.clone();
    for constraint in &mut planted.constraint {
        constraint.preamble.insert("D".into(), "captured".into());
    }
    let slew = 0.025;
    let drives = Drives::new(ctx, good);
    pool.install(|| drives.prepare(&[("CLK".into(), Edge::Rise, slew), ("D".into(), Edge::Rise, slew), ("D".into(), Edge::Fall, slew)])).unwrap_or_else(|error| panic!("{error:#}"));
    let clock = drives.get("CLK", Edge::Rise, slew).unwrap();

    for (timing_type, edge, expected) in [("hold_rising", DataEdge::Rise, "did not leave the start state"), ("setup_rising", DataEdge::Rise, "no data edge")] {
        let data = drives.get("D", if edge == DataEdge::Rise { Edge::Rise } else { Edge::Fall }, slew).unwrap();
        let grid = setup.grid(&good.name, "D", "CLK", timing_type, if edge == DataEdge::Rise { "rise_constraint" } else { "fall_constraint" });
        for (cell, wrong) in [(good, false), (&planted, true)] {
            let constraint = &cell.constraint[0];
            let arc = constraint.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap();
            let plan = ConstraintPlan { cell, constraint, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH };
            let result = pool.install(|| plan.reference(ctx));
            match (wrong, result) {
                (false, Ok(reference)) => println!("{timing_type}: clock-to-Q {:.2} ps with the right preamble", reference.delay * 1e12),
                (false, Err(error)) => panic!("{timing_type} with the right preamble: {error:#}"),
                (true, Ok(reference)) => panic!("{timing_type}: the planted preamble passed, clock-to-Q {:.2} ps", reference.delay * 1e12),
                (true, Err(error)) => {
                    let text = format!("{error:#}");
                    assert!(text.contains(expected), "{timing_type}: {text}");
                }
            }
        }
    }
}

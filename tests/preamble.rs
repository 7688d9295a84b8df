// The clocked start: a preamble that leaves the wrong state stops a point before any search
mod common;

use anvil_window::cells::{ConstraintArc, ConstraintSpec, DataEdge, Outcome};
use anvil_window::measure::characterise::Drives;
use anvil_window::measure::flop::{ConstraintPlan, Style};
use anvil_window::spice::Edge;
use std::sync::atomic::Ordering;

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
            let plan = ConstraintPlan { cell, constraint, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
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

/// The DE arcs of edfxtp_1 at 0.025 ns slews: each preamble leaves its start state, and runs
/// well inside and well outside the boundary give opposite verdicts on both criteria. A
/// statement whose two bracket ends would store one value is refused before any run.
#[test]
fn enable_preambles_give_both_verdicts_and_wrong_ones_are_refused() {
    let setup = common::setup("preamble-enable");
    let pool = common::pool();
    let ctx = &setup.context;
    let good = setup.catalogue.get(common::EDFXTP).unwrap();
    let slew = 0.025;
    let drives = Drives::new(ctx, good);
    let mut wanted = vec![("CLK".to_string(), Edge::Rise, slew)];
    for pin in ["D", "DE"] {
        wanted.push((pin.to_string(), Edge::Rise, slew));
        wanted.push((pin.to_string(), Edge::Fall, slew));
    }
    pool.install(|| drives.prepare(&wanted)).unwrap_or_else(|error| panic!("{error:#}"));
    let clock = drives.get("CLK", Edge::Rise, slew).unwrap();
    let edge_of = |edge: DataEdge| if edge == DataEdge::Rise { Edge::Rise } else { Edge::Fall };

    let enable = good.constraint.iter().find(|c| c.pin == "DE").unwrap();
    let statements: Vec<(String, ConstraintSpec, ConstraintArc)> = enable
        .arcs
        .iter()
        .flat_map(|arc| good.variants(enable, arc).into_iter().enumerate().map(|(index, (c, own))| (format!("DE {} {:?}{}", arc.timing_type, arc.edge, if index == 0 { "" } else { ", D mirrored" }), c, own)))
        .collect();
    assert_eq!(statements.len(), 6, "two arcs with an output edge run mirrored too");
    for (name, constraint, arc) in &statements {
        let data = drives.get("DE", edge_of(arc.edge), slew).unwrap();
        let grid = setup.grid(&good.name, "DE", "CLK", &arc.timing_type, arc.table_kind());
        let plan = ConstraintPlan { cell: good, constraint, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
        let reference = pool.install(|| plan.reference(ctx)).unwrap_or_else(|error| panic!("{name}: {error:#}"));
        let inside = pool.install(|| plan.run(ctx, &reference, 0.8e-9, true)).unwrap_or_else(|error| panic!("{name} at 0.8 ns: {error:#}"));
        let outside = pool.install(|| plan.run(ctx, &reference, -0.8e-9, true)).unwrap_or_else(|error| panic!("{name} at -0.8 ns: {error:#}"));
        println!("{name}: reference {:.2} ps; 0.8 ns {:?}; -0.8 ns {:?}", reference.delay * 1e12, inside.verdict, outside.verdict);
        assert!(inside.verdict.pass_fail && inside.verdict.degradation, "{name} at 0.8 ns: {inside:?}");
        assert!(!outside.verdict.pass_fail && !outside.verdict.degradation, "{name} at -0.8 ns: {outside:?}");
        assert_eq!(inside.glitch_margin.is_some(), arc.outcome == Outcome::NoEdge, "{name}: {inside:?}");
    }

    // D left at Q, as in a preamble that sets only the data pin, and DE low at the preamble edge
    let mut same = good.clone();
    same.constraint.iter_mut().find(|c| c.pin == "DE").unwrap().after.clear();
    let mut history = good.clone();
    history.constraint.iter_mut().find(|c| c.pin == "DE").unwrap().preamble.insert("DE".into(), "0".into());
    let runs = ctx.runs.load(Ordering::Relaxed) + ctx.hits.load(Ordering::Relaxed);
    for (cell, expected, de_low) in [(&same, "whether DE is 0 or 1", false), (&history, "leaves the state to the flop's history", true)] {
        let constraint = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
        for arc in &constraint.arcs {
            let data = drives.get("DE", edge_of(arc.edge), slew).unwrap();
            let plan = ConstraintPlan { cell, constraint, arc, clock: &clock, data: &data, degrade_pct: 10.0, style: Style::SEARCH, copies: None };
            let error = format!("{:#}", pool.install(|| plan.reference(ctx)).unwrap_err());
            // DE low from the preamble on leaves DE setup falling no edge to move
            let expected = if de_low && arc.is_setup() && arc.edge == DataEdge::Fall { "no data edge" } else { expected };
            assert!(error.contains(expected), "DE {} {:?}: {error}", arc.timing_type, arc.edge);
        }
    }
    assert_eq!(ctx.runs.load(Ordering::Relaxed) + ctx.hits.load(Ordering::Relaxed), runs, "a refused statement was simulated");

    // the data pin's own planted preamble is caught by the start check, as on dfxtp_2
    let mut planted = good.clone();
    let constraint = planted.constraint.iter_mut().find(|c| c.pin == "D").unwrap();
    constraint.preamble.insert("D".into(), "captured".into());
    let constraint = planted.constraint.iter().find(|c| c.pin == "D").unwrap();
    let arc = constraint.arcs.iter().find(|a| a.timing_type == "hold_rising" && a.edge == DataEdge::Rise).unwrap();
    let data = drives.get("D", Edge::Rise, slew).unwrap();
    let plan = ConstraintPlan { cell: &planted, constraint, arc, clock: &clock, data: &data, degrade_pct: 10.0, style: Style::SEARCH, copies: None };
    let error = format!("{:#}", pool.install(|| plan.reference(ctx)).unwrap_err());
    assert!(error.contains("did not leave the start state"), "{error}");
}

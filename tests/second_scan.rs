// Second simulation of sdfrtp_1's scan enable: the SCE setup search against a direct sweep of plain ngspice decks
mod common;

use anvil_window::bench::deck::{number, Values};
use anvil_window::bench::drive::Calibration;
use anvil_window::bench::timeline::{span, Wave};
use anvil_window::cells::{CellSpec, ConstraintArc, ConstraintSpec, DataEdge};
use anvil_window::measure::characterise::{Drives, Grid, CONSTRAINT_BOUND_NS};
use anvil_window::measure::flop::{constraint_point, ConstraintPlan, ConstraintResult, Style, BAND};
use anvil_window::spice::{Edge, Tran};
use common::Setup;
use std::collections::BTreeMap;
use std::time::Instant;

const SCAN: &str = "sky130_fd_sc_hd__sdfrtp_1";
const PICOSECOND: f64 = 1e-12;
/// Both pins at the extra index slew, as a table's first point.
const SLEW_NS: f64 = 0.025;
/// Sweep step and reach either side of each searched value.
const SWEEP_STEP: f64 = 1e-12;
const SWEEP_REACH: usize = 6;
/// Largest time step of the sweep decks.
const DECK_STEP: f64 = 1e-12;
/// How far the search may lie outside the swept bracket of last fail and first pass.
const LIMIT_PS: f64 = 0.3;

/// One statement of the arc (as stated, or with D and SCD mirrored) and its search.
struct Searched {
    constraint: ConstraintSpec,
    arc: ConstraintArc,
    result: ConstraintResult,
}

/// Verdicts of one sweep deck, by rules written here on ngspice's own measurements.
#[derive(Clone, Copy, Debug)]
struct SweepRun {
    offset: f64,
    output_end: f64,
    delay: Option<f64>,
    pass_fail: bool,
    degradation: bool,
}

/// A plain deck of one statement at one SCE offset (pin times): a preamble edge with SCE low
/// stores D, and the measured edge with SCE high must store SCD.
fn sweep_deck(setup: &Setup, cell: &CellSpec, searched: &Searched, grid: &Grid, clock: &Calibration, data: &Calibration, offset: f64) -> String {
    let ctx = &setup.context;
    let thresholds = ctx.thresholds;
    let vdd = thresholds.vdd;
    let levels = cell.arc_levels(&searched.constraint, &searched.arc).unwrap();
    let window = searched.result.reference.window();

    // pin times of our own timeline
    let first = 0.1e-9 + span(clock.target);
    let fall = first + 0.6e-9 + span(clock.target);
    let second = 2.0e-9;
    assert!(second - offset > fall + span(data.target), "SCE edge too early for the timeline");
    let clock_wave = Wave { start: false, edges: vec![(first - clock.delay, true), (fall - clock.delay, false), (second - clock.delay, true)] };
    let enable_wave = Wave { start: false, edges: vec![(second - offset - data.delay, true)] };

    let plan = ConstraintPlan { cell, constraint: &searched.constraint, arc: &searched.arc, clock, data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
    let spec = plan.spec();
    let mut sources = BTreeMap::new();
    let mut shaping = BTreeMap::new();
    for pin in spec.rungs.keys() {
        let (wave, capacitor) = match pin.as_str() {
            "CLK" => (clock_wave.clone(), clock.shaping),
            "SCE" => (enable_wave.clone(), data.shaping),
            "RESET_B" => (Wave::constant(true), 0.0),
            "D" | "SCD" => (Wave::constant(levels.preamble[pin]), 0.0),
            other => panic!("sdfrtp_1 has no input {other}"),
        };
        sources.insert(pin.clone(), wave.pwl(vdd).unwrap());
        shaping.insert(pin.clone(), capacitor);
    }
    let values = Values {
        sources,
        shaping,
        loads: spec.loads.keys().map(|o| (o.clone(), 0.0)).collect(),
        tran: Tran { step: 1e-12, stop: second + window + 20e-12, max_step: DECK_STEP, coarse: None },
    };
    let deck = ctx.render(&spec, &values).unwrap();
    let output = if levels.stored { Edge::Rise } else { Edge::Fall };
    let control = format!(
        ".control\nrun\n\
         meas tran clock_middle when v(clk)={clock_level} rise=2\n\
         meas tran data_middle when v(sce)={data_level} rise=1\n\
         meas tran output_middle when v(q)={output_level} {direction}=1 td={after}\n\
         let window_end = clock_middle + {window}\n\
         meas tran output_end find v(q) at=$&window_end\n\
         .endc\n",
        clock_level = number(thresholds.input(Edge::Rise)),
        data_level = number(thresholds.input(Edge::Rise)),
        output_level = number(thresholds.output(output)),
        direction = if levels.stored { "rise" } else { "fall" },
        after = number(second - span(clock.target)),
        window = number(window),
    );
    common::before_end(&deck, &control)
}

fn judge(text: &str, searched: &Searched, stored: bool, grid: &Grid, vdd: f64) -> SweepRun {
    let reference = &searched.result.reference;
    let clock = common::required(text, "clock_middle");
    let data = common::required(text, "data_middle");
    let output_end = common::required(text, "output_end");
    let delay = common::measured(text, "output_middle").map(|t| t - clock).filter(|d| *d <= reference.window());
    SweepRun {
        offset: clock - data,
        output_end,
        delay,
        pass_fail: if stored { output_end > (1.0 - BAND) * vdd } else { output_end < BAND * vdd },
        degradation: delay.is_some_and(|d| d <= (1.0 + grid.degrade_pct / 100.0) * reference.delay),
    }
}

/// The last failing and the first passing swept offset, after checking that the sweep holds
/// both outcomes and that no failure lies above the first pass.
fn bracket(runs: &[SweepRun], passes: impl Fn(&SweepRun) -> bool, criterion: &str) -> (f64, f64) {
    let mut ordered = runs.to_vec();
    ordered.sort_by(|a, b| a.offset.total_cmp(&b.offset));
    let first = ordered.iter().position(&passes).unwrap_or_else(|| panic!("{criterion}: no swept offset passes"));
    assert!(first > 0, "{criterion}: every swept offset passes, so the sweep does not hold the boundary");
    assert!(ordered[first..].iter().all(&passes), "{criterion}: a swept offset fails above the first pass at {:.3} ps", ordered[first].offset / PICOSECOND);
    (ordered[first - 1].offset, ordered[first].offset)
}

/// How far `value` lies outside `[low, high]`, in ps.
fn outside(value: f64, (low, high): (f64, f64)) -> f64 {
    ((low - value).max(value - high)).max(0.0) / PICOSECOND
}

#[test]
fn outside_the_bracket_just_inside_and_just_past() {
    let bracket = (100.0 * PICOSECOND, 101.0 * PICOSECOND);
    for (value, distance) in [(100.5, 0.0), (101.29, 0.29), (101.31, 0.31), (99.71, 0.29), (99.69, 0.31)] {
        assert!((outside(value * PICOSECOND, bracket) - distance).abs() < 1e-9, "{value} ps");
    }
    assert!(outside(101.29 * PICOSECOND, bracket) <= LIMIT_PS && outside(101.31 * PICOSECOND, bracket) > LIMIT_PS);
}

#[test]
fn scan_enable_setup_against_dense_sweep() {
    let started = Instant::now();
    let setup = common::setup("second-scan");
    let ctx = &setup.context;
    let vdd = ctx.thresholds.vdd;
    let cell = setup.catalogue.get(SCAN).unwrap();
    let enable = cell.constraint.iter().find(|c| c.pin == "SCE").expect("sdfrtp_1 constrains SCE");
    let arc = enable.arcs.iter().find(|a| a.timing_type == "setup_rising" && a.edge == DataEdge::Rise).unwrap();
    let grid = setup.grid(SCAN, "SCE", "CLK", "setup_rising", "rise_constraint");
    let drives = Drives::new(ctx, cell);

    // each statement searched on its own, as characterisation searches it
    let (clock, data, searched) = common::pool().install(|| {
        drives.prepare(&[("CLK".to_string(), Edge::Rise, SLEW_NS), ("SCE".to_string(), Edge::Rise, SLEW_NS)]).unwrap_or_else(|error| panic!("{error:#}"));
        let clock = drives.get("CLK", Edge::Rise, SLEW_NS).unwrap();
        let data = drives.get("SCE", Edge::Rise, SLEW_NS).unwrap();
        let searched: Vec<Searched> = cell
            .variants(enable, arc)
            .into_iter()
            .map(|(constraint, arc)| {
                let plan = ConstraintPlan { cell, constraint: &constraint, arc: &arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style: Style::SEARCH, copies: None };
                let reference = plan.reference(ctx).unwrap_or_else(|error| panic!("{error:#}"));
                let result = constraint_point(ctx, &plan, &reference, None).unwrap_or_else(|error| panic!("{error:#}"));
                Searched { constraint: constraint.clone(), arc: arc.clone(), result }
            })
            .collect();
        (clock, data, searched)
    });
    assert_eq!(searched.len(), 2, "SCE setup rise is measured storing both levels");
    println!("search and calibration: {:.1} s", started.elapsed().as_secs_f64());

    // 1 ps sweeps around both criteria of both statements, one batch
    let mut decks = Vec::new();
    let mut requested = Vec::new();
    for (index, one) in searched.iter().enumerate() {
        for centre in [one.result.pass_fail, one.result.degradation] {
            for step in 0..=2 * SWEEP_REACH {
                let offset = (centre / SWEEP_STEP).round() * SWEEP_STEP + (step as f64 - SWEEP_REACH as f64) * SWEEP_STEP;
                decks.push(sweep_deck(&setup, cell, one, &grid, &clock, &data, offset));
                requested.push(index);
            }
        }
    }
    let texts = common::batch_all(&setup.scratch.join("sweep"), &decks);

    let mut worst: f64 = 0.0;
    let mut figures = Vec::new();
    let chunk = 2 * SWEEP_REACH + 1;
    for (index, one) in searched.iter().enumerate() {
        let stored = cell.arc_levels(&one.constraint, &one.arc).unwrap().stored;
        let runs: Vec<SweepRun> = texts.iter().zip(&requested).filter(|(_, at)| **at == index).map(|(text, _)| judge(text, one, stored, &grid, vdd)).collect();
        assert_eq!(runs.len(), 2 * chunk);
        println!("Q to {}: pin offset ps, Q at window end V, delay ps, pass-fail, degradation", u8::from(stored));
        for run in &runs {
            let delay = run.delay.map(|d| format!("{:.3}", d / PICOSECOND)).unwrap_or_else(|| "none".into());
            println!("  {:8.3} {:7.4} {:>9} {} {}", run.offset / PICOSECOND, run.output_end, delay, u8::from(run.pass_fail), u8::from(run.degradation));
        }
        let pass_fail = bracket(&runs[..chunk], |r| r.pass_fail, "pass-fail");
        let degradation = bracket(&runs[chunk..], |r| r.degradation, "degradation");
        let result = &one.result;
        let line = format!(
            "Q to {}: pass-fail search {:.3} ps, swept ({:.3}, {:.3}] ps; degradation search {:.3} ps, swept ({:.3}, {:.3}] ps; {} runs",
            u8::from(stored),
            result.pass_fail / PICOSECOND,
            pass_fail.0 / PICOSECOND,
            pass_fail.1 / PICOSECOND,
            result.degradation / PICOSECOND,
            degradation.0 / PICOSECOND,
            degradation.1 / PICOSECOND,
            result.runs
        );
        println!("{line}");
        figures.push(line);
        worst = worst.max(outside(result.pass_fail, pass_fail)).max(outside(result.degradation, degradation));
    }
    println!("scan_enable_setup_against_dense_sweep: {:.1} s", started.elapsed().as_secs_f64());
    common::listed_miss("plan:miss:scan_enable_setup_against_dense_sweep", worst, LIMIT_PS, CONSTRAINT_BOUND_NS * 1e3, &figures.join("; "));
}

// Second simulations: plain ngspice decks against the buffer-driven benches, the constraint search and the outcome with no output edge
mod common;

use anvil_window::bench::deck::{fill, number, pwl_text, LoadStyle, Values};
use anvil_window::bench::drive::{self, Calibration};
use anvil_window::bench::timeline::{max_step, span, Wave};
use anvil_window::cells::{CellSpec, ConstraintArc, ConstraintSpec, DataEdge, Outcome};
use anvil_window::kit;
use anvil_window::measure::capacitance::pin_capacitance;
use anvil_window::measure::characterise::{self, one_constraint, Drives, Grid, CONSTRAINT_BOUND_NS, LOAD_BUFFER};
use anvil_window::measure::flop::{delay_point, ConstraintPlan, ConstraintResult, Start, Style, BAND};
use anvil_window::spice::{Edge, Tran};
use common::Setup;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

const NANOSECOND: f64 = 1e-9;
const PICOSECOND: f64 = 1e-12;
const PWL_DECK: &str = include_str!("cases/second/pwl_clock.sp");
/// Largest step of the sweep decks, fixed here so that the sweep does not follow the crate's step rules.
const SWEEP_STEP: f64 = 1e-12;

struct Shared {
    setup: Setup,
    pool: rayon::ThreadPool,
}

/// One test at a time on one context and one pool of two threads, so that the
/// tests stay within two simulation threads and share the cache and loaded benches.
fn shared() -> MutexGuard<'static, Shared> {
    static SHARED: OnceLock<Mutex<Shared>> = OnceLock::new();
    SHARED.get_or_init(|| Mutex::new(Shared { setup: common::setup("second-simulation"), pool: common::pool() })).lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// ---------------------------------------------------------------- waveform copy

/// PWL points of one edge copied from a shape (times at the shares `levels` of the swing),
/// its 50% point at `middle`.
fn copied_edge(shape: &[f64], levels: &[f64], scale: f64, middle: f64, rising: bool, vdd: f64) -> Vec<(f64, f64)> {
    let origin = middle - scale * common::time_at(levels, shape, 0.5);
    shape.iter().zip(levels).map(|(t, share)| (origin + scale * t, vdd * if rising { *share } else { 1.0 - *share })).collect()
}

struct CopyFigures {
    cell_rise: f64,
    rise_transition: f64,
}

fn pwl_deck(setup: &Setup, cell: &CellSpec, calibration: &Calibration, (shape, levels): (&[f64], &[f64]), style: LoadStyle, capacitor: f64, step: f64) -> (String, f64) {
    let ctx = &setup.context;
    let thresholds = ctx.thresholds;
    let vdd = thresholds.vdd;
    let netlists = ctx.netlists(&cell.name).unwrap();
    assert_eq!(kit::ports(&netlists.dut).unwrap(), ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], "the deck's xdut line assumes this port order");

    // time scale that makes the copy's 20-80% time the calibrated slew
    let (lower, upper) = (thresholds.slew_lower_rise, thresholds.slew_upper_rise);
    let scale = calibration.slew * thresholds.derate / (common::time_at(levels, shape, upper) - common::time_at(levels, shape, lower));

    // clock stores 0, falls, D rises, clock captures 1
    let (first, fall, data, second, stop) = (0.5e-9, 1.5e-9, 2.0e-9, 3.0e-9, 4.5e-9);
    let mut clock = vec![(0.0, 0.0)];
    clock.extend(copied_edge(shape, levels, scale, first, true, vdd));
    clock.extend(copied_edge(shape, levels, scale, fall, false, vdd));
    clock.extend(copied_edge(shape, levels, scale, second, true, vdd));
    assert!(clock.windows(2).all(|pair| pair[1].0 > pair[0].0), "clock copy times do not rise: {clock:?}");
    let data = Wave { start: false, edges: vec![(data, true)] }.pwl(vdd).unwrap();

    let load = match style {
        LoadStyle::Buffered => format!("xload_q q 0 0 vpwr vpwr far_q {LOAD_BUFFER}\ncload_q q 0 {}", number(capacitor)),
        LoadStyle::Plain => format!("cload_q q 0 {}", number(capacitor)),
    };
    let (slew_lower, slew_upper) = thresholds.slew_levels(Edge::Rise);
    let deck = fill(
        PWL_DECK,
        &[
            ("models", ctx.kit.models().display().to_string()),
            ("section", ctx.corner.process.clone()),
            ("subckts", format!("{}{}", netlists.dut, netlists.support)),
            ("temperature", format!("{}", ctx.corner.temperature)),
            ("vdd", format!("{vdd}")),
            ("clock", pwl_text(&clock)),
            ("data", pwl_text(&data)),
            ("load", load),
            ("tran", format!("{} {} 0 {}", number(1e-12), number(stop), number(step))),
            ("clock_level", number(thresholds.input(Edge::Rise))),
            ("output_level", number(thresholds.output(Edge::Rise))),
            ("lower", number(slew_lower)),
            ("upper", number(slew_upper)),
            ("after", number(second - span(calibration.slew))),
        ],
    )
    .unwrap();
    (deck, scale)
}

fn copy_figures(text: &str, derate: f64) -> CopyFigures {
    let clock = common::required(text, "clock_middle");
    CopyFigures {
        cell_rise: common::required(text, "output_middle") - clock,
        rise_transition: (common::required(text, "output_upper") - common::required(text, "output_lower")) / derate,
    }
}

#[test]
fn buffer_driven_matches_recorded_waveform() {
    let guard = shared();
    let started = Instant::now();
    let Shared { setup, pool } = &*guard;
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::DFXTP).unwrap();
    let (slew_ns, load) = (0.1224, 0.0042e-12);

    // buffer-driven point
    let drives = Drives::new(ctx, cell);
    let (clock, buffer, point) = pool.install(|| {
        drives.prepare(&[("CLK".to_string(), Edge::Rise, slew_ns)]).unwrap_or_else(|error| panic!("{error:#}"));
        let clock = drives.get("CLK", Edge::Rise, slew_ns).unwrap();
        let buffer = pin_capacitance(ctx, LOAD_BUFFER, "A").unwrap_or_else(|error| panic!("{error:#}")).mean();
        let point = delay_point(ctx, cell, &cell.delay[0], &clock, load, buffer, Style::SEARCH).unwrap_or_else(|error| panic!("{error:#}"));
        (clock, buffer, point)
    });
    println!(
        "CLK rise calibration: target {:.1} ps, slew {:.3} ps, rung {:?}, shaping {:.3} fF; {LOAD_BUFFER} A {:.4} fF",
        clock.target / PICOSECOND,
        clock.slew / PICOSECOND,
        clock.rung,
        clock.shaping * 1e15,
        buffer * 1e15
    );
    println!("buffer-driven: cell_rise {:.4} ps, rise_transition {:.4} ps", point.cell_rise / PICOSECOND, point.rise_transition / PICOSECOND);

    // the same load, and the bench's step so that only the clock drive differs
    let (style, capacitor) = if load >= buffer { (LoadStyle::Buffered, load - buffer) } else { (LoadStyle::Plain, load) };
    let output_slew = 15e-12 + 4.5e-12 * (load / 1e-15);
    let step = max_step(clock.target.min(output_slew));

    // the points the Liberty writes of this edge, and every recorded point at its true level (ends at SHAPE_END)
    let written = characterise::waveforms(cell, std::slice::from_ref(&clock));
    let written = written.iter().find(|w| w.name == "dfxtp_2_rise").expect("a rising waveform from the clock");
    let written_times: Vec<f64> = written.times[0].iter().map(|t| t * NANOSECOND).collect();
    let recorded: Vec<f64> = drive::SHAPE_SHARES.iter().map(|s| s.clamp(drive::SHAPE_END, 1.0 - drive::SHAPE_END)).collect();
    let (deck_written, scale) = pwl_deck(setup, cell, &clock, (&written_times, &written.voltages), style, capacitor, step);
    let (deck_recorded, _) = pwl_deck(setup, cell, &clock, (&clock.shape, &recorded), style, capacitor, step);
    println!("the Liberty writes {} of the {} recorded points", written.voltages.len(), recorded.len());
    let folder = setup.scratch.join("pwl-copy");
    let texts = common::batch_all(&folder, &[deck_written, deck_recorded]);
    let derate = ctx.thresholds.derate;
    println!("PWL copy: time scale {scale:.6}, {style:?} load with {:.4} fF, max step {:.3} ps", capacitor * 1e15, step / PICOSECOND);

    let mut misses = Vec::new();
    for (name, text) in [("shares as written", &texts[0]), ("shares as recorded", &texts[1])] {
        let copy = copy_figures(text, derate);
        let rise = (copy.cell_rise - point.cell_rise) / point.cell_rise * 100.0;
        let transition = (copy.rise_transition - point.rise_transition) / point.rise_transition * 100.0;
        println!(
            "PWL copy, {name}: cell_rise {:.4} ps ({rise:+.3}%), rise_transition {:.4} ps ({transition:+.3}%)",
            copy.cell_rise / PICOSECOND,
            copy.rise_transition / PICOSECOND
        );
        if name == "shares as written" {
            for (figure, error) in [("cell_rise", rise), ("rise_transition", transition)] {
                if error.abs() > 1.0 {
                    misses.push(format!("{figure} {error:+.3}%"));
                }
            }
        }
    }
    println!("buffer_driven_matches_recorded_waveform: {:.1} s", started.elapsed().as_secs_f64());
    assert!(misses.is_empty(), "PWL copy against the buffer-driven run, beyond 1%: {}", misses.join(", "));
}

// ---------------------------------------------------------------- setup point

struct SetupPoint<'a> {
    cell: &'a CellSpec,
    constraint: &'a ConstraintSpec,
    arc: &'a ConstraintArc,
    grid: Grid,
    clock: Calibration,
    data: Calibration,
    result: ConstraintResult,
}

/// D setup_rising, rising data, 0.025 ns on both pins, searched as a table's first point.
fn setup_point<'a>(setup: &'a Setup, pool: &rayon::ThreadPool) -> SetupPoint<'a> {
    setup_point_on(setup, pool, DataEdge::Rise)
}

/// D setup_rising on either data edge, 0.025 ns on both pins, searched as a table's first point.
fn setup_point_on<'a>(setup: &'a Setup, pool: &rayon::ThreadPool, edge: DataEdge) -> SetupPoint<'a> {
    let ctx = &setup.context;
    let cell = setup.catalogue.get(common::DFXTP).unwrap();
    let constraint = cell.constraint.iter().find(|c| c.pin == "D" && c.related_pin == "CLK").unwrap();
    let arc = constraint.arcs.iter().find(|a| a.timing_type == "setup_rising" && a.edge == edge).unwrap();
    let grid = setup.grid(&cell.name, "D", "CLK", "setup_rising", arc.table_kind());
    assert_eq!(grid.degrade_pct, 10.0, "violation_delay_degrade_pct of the shipped group");
    let (related, constrained) = (0.025, 0.025);
    let data_edge = edge_of(edge);
    let drives = Drives::new(ctx, cell);
    let (clock, data, result) = pool.install(|| {
        drives.prepare(&[("CLK".to_string(), Edge::Rise, related), ("D".to_string(), data_edge, constrained)]).unwrap_or_else(|error| panic!("{error:#}"));
        let result = one_constraint(ctx, cell, constraint, arc, &grid, &drives, related, constrained, None, Style::SEARCH, None).unwrap_or_else(|error| panic!("{error:#}"));
        (drives.get("CLK", Edge::Rise, related).unwrap(), drives.get("D", data_edge, constrained).unwrap(), result)
    });
    SetupPoint { cell, constraint, arc, grid, clock, data, result }
}

fn edge_of(edge: DataEdge) -> Edge {
    match edge {
        DataEdge::Rise => Edge::Rise,
        DataEdge::Fall => Edge::Fall,
    }
}

/// Verdicts of one sweep deck by hand-written rules on ngspice's own measurements.
#[derive(Clone, Copy, Debug)]
struct SweepRun {
    requested: f64,
    offset: f64,
    output_end: f64,
    delay: Option<f64>,
    pass_fail: bool,
    degradation: bool,
}

/// A plain deck of the constraint bench at one data offset (pin times), judged with `meas`.
fn sweep_deck(setup: &Setup, point: &SetupPoint, offset: f64) -> String {
    let ctx = &setup.context;
    let thresholds = ctx.thresholds;
    let vdd = thresholds.vdd;
    let (clock, data) = (&point.clock, &point.data);
    let window = point.result.reference.window();

    // pin times: state-setting clock edge, its fall, and the measured edge
    let first = 0.1e-9 + span(clock.target);
    let fall = first + 0.6e-9 + span(clock.target);
    let second = 2.0e-9;
    assert!(second - offset > fall + span(data.target), "data edge too early for the timeline");
    let clock_wave = Wave { start: false, edges: vec![(first - clock.delay, true), (fall - clock.delay, false), (second - clock.delay, true)] };
    let rising = point.arc.edge == DataEdge::Rise;
    let data_wave = Wave { start: !rising, edges: vec![(second - offset - data.delay, rising)] };
    let plan = ConstraintPlan { cell: point.cell, constraint: point.constraint, arc: point.arc, clock, data, degrade_pct: point.grid.degrade_pct, style: Style::SEARCH, copies: None };
    let spec = plan.spec();
    let mut sources = BTreeMap::new();
    let mut shaping = BTreeMap::new();
    for pin in spec.rungs.keys() {
        let (wave, capacitor) = match pin.as_str() {
            "CLK" => (clock_wave.clone(), clock.shaping),
            "D" => (data_wave.clone(), data.shaping),
            other => panic!("dfxtp_2 has no input {other}"),
        };
        sources.insert(pin.clone(), wave.pwl(vdd).unwrap());
        shaping.insert(pin.clone(), capacitor);
    }
    let values = Values {
        sources,
        shaping,
        loads: spec.loads.keys().map(|o| (o.clone(), 0.0)).collect(),
        tran: Tran { step: 1e-12, stop: second + window + 20e-12, max_step: SWEEP_STEP, coarse: None },
    };
    let deck = ctx.render(&spec, &values).unwrap();
    let edge = edge_of(point.arc.edge);
    let control = format!(
        ".control\nrun\n\
         meas tran clock_middle when v(clk)={clock_level} rise=2\n\
         meas tran data_middle when v(d)={data_level} {direction}=1\n\
         meas tran output_middle when v(q)={output_level} {direction}=1 td={after}\n\
         let window_end = clock_middle + {window}\n\
         meas tran output_end find v(q) at=$&window_end\n\
         .endc\n",
        clock_level = number(thresholds.input(Edge::Rise)),
        data_level = number(thresholds.input(edge)),
        output_level = number(thresholds.output(edge)),
        direction = if rising { "rise" } else { "fall" },
        after = number(second - span(clock.target)),
        window = number(window),
    );
    common::before_end(&deck, &control)
}

fn judge(text: &str, requested: f64, point: &SetupPoint, vdd: f64) -> SweepRun {
    let reference = &point.result.reference;
    let clock = common::required(text, "clock_middle");
    let data = common::required(text, "data_middle");
    let output_end = common::required(text, "output_end");
    let delay = common::measured(text, "output_middle").map(|t| t - clock).filter(|d| *d <= reference.window());
    SweepRun {
        requested,
        offset: clock - data,
        output_end,
        delay,
        pass_fail: if point.arc.edge == DataEdge::Rise { output_end > (1.0 - BAND) * vdd } else { output_end < BAND * vdd },
        degradation: delay.is_some_and(|d| d <= (1.0 + point.grid.degrade_pct / 100.0) * reference.delay),
    }
}

/// 17 decks from each centre - 2 ps to centre + 2 ps in 0.25 ps steps, run as one batch.
fn sweeps(setup: &Setup, point: &SetupPoint, centres: &[f64], folder: PathBuf) -> Vec<Vec<SweepRun>> {
    let requested: Vec<f64> = centres.iter().flat_map(|centre| (0..=16).map(move |k| centre - 2e-12 + k as f64 * 0.25e-12)).collect();
    let decks: Vec<String> = requested.iter().map(|offset| sweep_deck(setup, point, *offset)).collect();
    let texts = common::batch_all(&folder, &decks);
    let runs: Vec<SweepRun> = requested.iter().zip(&texts).map(|(offset, text)| judge(text, *offset, point, setup.context.thresholds.vdd)).collect();
    runs.chunks(17).map(|chunk| chunk.to_vec()).collect()
}

/// Smallest swept offset that passes, after checking the sweep holds both outcomes.
fn first_passing(runs: &[SweepRun], passes: impl Fn(&SweepRun) -> bool, criterion: &str) -> f64 {
    let mut ordered = runs.to_vec();
    ordered.sort_by(|a, b| a.offset.total_cmp(&b.offset));
    assert!(ordered.iter().any(|r| !passes(r)), "{criterion}: every swept offset passes, so the sweep does not hold the boundary");
    let first = ordered.iter().position(&passes).unwrap_or_else(|| panic!("{criterion}: no swept offset passes"));
    if let Some(late) = ordered[first..].iter().find(|r| !passes(r)) {
        println!("{criterion}: offset {:.3} ps fails above the first pass at {:.3} ps", late.offset / PICOSECOND, ordered[first].offset / PICOSECOND);
    }
    ordered[first].offset
}

fn print_sweep(name: &str, runs: &[SweepRun], vdd: f64) {
    println!("{name} sweep: requested ps, pin offset ps, Q at window end V, delay ps, pass-fail, degradation");
    for r in runs {
        let delay = r.delay.map(|d| format!("{:.4}", d / PICOSECOND)).unwrap_or_else(|| "none".into());
        println!("  {:8.3} {:8.3} {:7.4} ({:+.4} V from the band) {:>9} {} {}", r.requested / PICOSECOND, r.offset / PICOSECOND, r.output_end, r.output_end - (1.0 - BAND) * vdd, delay, r.pass_fail as u8, r.degradation as u8);
    }
}

#[test]
fn setup_against_dense_sweep() {
    let guard = shared();
    let started = Instant::now();
    let Shared { setup, pool } = &*guard;
    let point = setup_point(setup, pool);
    let result = &point.result;
    let vdd = setup.context.thresholds.vdd;
    println!(
        "search: pass-fail {:.4} ps, degradation {:.4} ps, {} runs; reference delay {:.4} ps, output slew {:.4} ps, window {:.4} ps, early offset {:.1} ps",
        result.pass_fail / PICOSECOND,
        result.degradation / PICOSECOND,
        result.runs,
        result.reference.delay / PICOSECOND,
        result.reference.output_slew / PICOSECOND,
        result.reference.window() / PICOSECOND,
        result.reference.offset / PICOSECOND
    );
    for replay in &result.replays {
        println!("  replay {}", replay.describe());
    }
    println!("search and calibration: {:.1} s", started.elapsed().as_secs_f64());

    let runs = sweeps(setup, &point, &[result.pass_fail, result.degradation], setup.scratch.join("sweep"));
    let (pass_fail_runs, degradation_runs) = (&runs[0], &runs[1]);
    print_sweep("pass-fail", pass_fail_runs, vdd);
    print_sweep("degradation", degradation_runs, vdd);

    let pass_fail = first_passing(pass_fail_runs, |r| r.pass_fail, "pass-fail");
    let degradation = first_passing(degradation_runs, |r| r.degradation, "degradation");
    println!("pass-fail: first passing swept offset {:.4} ps, search {:.4} ps, difference {:+.4} ps", pass_fail / PICOSECOND, result.pass_fail / PICOSECOND, (pass_fail - result.pass_fail) / PICOSECOND);
    println!("degradation: first passing swept offset {:.4} ps, search {:.4} ps, difference {:+.4} ps", degradation / PICOSECOND, result.degradation / PICOSECOND, (degradation - result.degradation) / PICOSECOND);
    println!("setup_against_dense_sweep: {:.1} s", started.elapsed().as_secs_f64());
    let error = (pass_fail - result.pass_fail).abs().max((degradation - result.degradation).abs());
    common::listed_miss(
        "plan:miss:setup_against_dense_sweep",
        error / PICOSECOND,
        0.3,
        CONSTRAINT_BOUND_NS * 1e3,
        &format!(
            "pass-fail: sweep {:.4} ps against search {:.4} ps; degradation: sweep {:.4} ps against search {:.4} ps; limit 0.3 ps",
            pass_fail / PICOSECOND,
            result.pass_fail / PICOSECOND,
            degradation / PICOSECOND,
            result.degradation / PICOSECOND
        ),
    );
}

// ---------------------------------------------------------------- halting

#[test]
fn halted_and_full_runs_agree() {
    let guard = shared();
    let started = Instant::now();
    let Shared { setup, pool } = &*guard;
    let ctx = &setup.context;
    let point = setup_point(setup, pool);
    let result = &point.result;
    let plan = ConstraintPlan { cell: point.cell, constraint: point.constraint, arc: point.arc, clock: &point.clock, data: &point.data, degrade_pct: point.grid.degrade_pct, style: Style::SEARCH, copies: None };
    let boundary = result.replays.iter().find(|r| r.criterion == "pass-fail" && r.end == "passing").unwrap().requested;
    let offsets = [
        ("passing", result.liberty + 50.0 * PICOSECOND),
        ("failing", result.pass_fail.min(result.degradation) - 50.0 * PICOSECOND),
        ("near the boundary", boundary),
    ];

    let mut misses = Vec::new();
    for (name, offset) in offsets {
        let (halted, full) = pool.install(|| {
            let halted = plan.run(ctx, &result.reference, offset, true).unwrap_or_else(|error| panic!("{error:#}"));
            let full = plan.run(ctx, &result.reference, offset, false).unwrap_or_else(|error| panic!("{error:#}"));
            (halted, full)
        });
        let delay = |d: Option<f64>| d.map(|d| format!("{:.5} ps", d / PICOSECOND)).unwrap_or_else(|| "none".into());
        println!(
            "{name} ({:.3} ps requested): halted offset {:.5} ps, delay {}, {:?}, end {:.4} ns; full offset {:.5} ps, delay {}, {:?}, end {:.4} ns",
            offset / PICOSECOND,
            halted.offset / PICOSECOND,
            delay(halted.delay),
            halted.verdict,
            halted.end / NANOSECOND,
            full.offset / PICOSECOND,
            delay(full.delay),
            full.verdict,
            full.end / NANOSECOND
        );
        if (halted.offset - full.offset).abs() > 0.01 * PICOSECOND {
            misses.push(format!("{name}: offsets differ by {:.5} ps", (halted.offset - full.offset) / PICOSECOND));
        }
        match (halted.delay, full.delay) {
            (Some(a), Some(b)) if (a - b).abs() <= 0.01 * PICOSECOND => {}
            (None, None) => {}
            (a, b) => misses.push(format!("{name}: delays {} and {}", delay(a), delay(b))),
        }
        if halted.verdict != full.verdict {
            misses.push(format!("{name}: verdicts {:?} and {:?}", halted.verdict, full.verdict));
        }
        let expected = match name {
            "passing" => Some(true),
            "failing" => Some(false),
            _ => None,
        };
        if let Some(pass) = expected {
            assert_eq!(full.verdict.pass_fail, pass, "{name} offset {:.3} ps: pass-fail verdict", offset / PICOSECOND);
            assert_eq!(full.verdict.degradation, pass, "{name} offset {:.3} ps: degradation verdict", offset / PICOSECOND);
        }
    }
    println!("halted_and_full_runs_agree: {:.1} s", started.elapsed().as_secs_f64());
    assert!(misses.is_empty(), "halted and full runs disagree: {}", misses.join("; "));
}

// ---------------------------------------------------------------- data edge copy

/// The rendered bench with D's second inverter and shaping capacitor replaced by a PWL
/// source on the pin. The first inverter stays, so that the saved source node still exists.
fn with_data_copy(deck: &str, copy: &[(f64, f64)]) -> String {
    let mut replaced = 0;
    let mut out = String::new();
    for line in deck.lines() {
        if line.starts_with("xsecond_d ") {
            out.push_str(&format!("vcopy_d d 0 pwl({})\n", pwl_text(copy)));
            replaced += 1;
        } else if line.starts_with("cshape_d ") {
            replaced += 1;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    assert_eq!(replaced, 2, "the bench deck must hold D's second inverter and shaping capacitor once each:\n{deck}");
    out
}

/// Time scale that makes a copied shape's 20-80% time the calibrated slew.
fn shape_scale(calibration: &Calibration, shape: &[f64], levels: &[f64], setup: &Setup) -> f64 {
    let thresholds = setup.context.thresholds;
    let at = |share: f64| common::time_at(levels, shape, share);
    let (first, second) = match calibration.edge {
        Edge::Rise => (thresholds.slew_lower_rise, thresholds.slew_upper_rise),
        Edge::Fall => (1.0 - thresholds.slew_upper_fall, 1.0 - thresholds.slew_lower_fall),
    };
    calibration.slew * thresholds.derate / (at(second) - at(first))
}

/// What the D copy check reads from one deck.
struct DataRun {
    offset: f64,
    delay: f64,
    data_middle: f64,
}

fn data_run(text: &str) -> DataRun {
    let clock = common::required(text, "clock_middle");
    let data = common::required(text, "data_middle");
    DataRun { offset: clock - data, delay: common::required(text, "output_middle") - clock, data_middle: data }
}

#[test]
fn data_edge_copies_match_buffer_driven() {
    let guard = shared();
    let started = Instant::now();
    let Shared { setup, pool } = &*guard;
    let vdd = setup.context.thresholds.vdd;
    let cell = setup.catalogue.get(common::DFXTP).unwrap();
    let points = [setup_point_on(setup, pool, DataEdge::Rise), setup_point_on(setup, pool, DataEdge::Fall)];
    println!("searches and calibrations: {:.1} s", started.elapsed().as_secs_f64());

    // buffer-driven runs at each searched degradation boundary, where the setup pushes clock-to-Q out
    let offsets: Vec<f64> = points.iter().map(|p| p.result.degradation).collect();
    let decks: Vec<String> = points.iter().zip(&offsets).map(|(p, offset)| sweep_deck(setup, p, *offset)).collect();
    let texts = common::batch_all(&setup.scratch.join("data-copy-buffer"), &decks);
    let buffered: Vec<DataRun> = texts.iter().map(|t| data_run(t)).collect();

    // the D edge as recorded, and the waveform the Liberty names for that edge
    let written = characterise::waveforms(cell, &[points[0].clock.clone(), points[0].data.clone(), points[1].data.clone()]);
    let mut copies = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let rising = point.arc.edge == DataEdge::Rise;
        let name = if rising { "dfxtp_2_rise" } else { "dfxtp_2_fall" };
        let waveform = written.iter().find(|w| w.name == name).unwrap_or_else(|| panic!("no waveform {name}"));
        let row = waveform.slews.iter().position(|s| (s - point.data.target * 1e9).abs() < 1e-12).unwrap_or_else(|| panic!("{name} has no row at {} ns", point.data.target * 1e9));
        let liberty_shape: Vec<f64> = waveform.times[row].iter().map(|t| t * 1e-9).collect();
        let shapes = vec![("recorded D edge".to_string(), point.data.shape.clone(), drive::SHAPE_SHARES.to_vec()), (format!("Liberty {name}"), liberty_shape, waveform.voltages.clone())];
        for (label, shape, levels) in shapes {
            let scale = shape_scale(&point.data, &shape, &levels, setup);
            let mut wave = vec![(0.0, if rising { 0.0 } else { vdd })];
            wave.extend(copied_edge(&shape, &levels, scale, buffered[index].data_middle, rising, vdd));
            copies.push((index, label, scale, with_data_copy(&decks[index], &wave)));
        }
    }
    let decks: Vec<String> = copies.iter().map(|c| c.3.clone()).collect();
    let texts = common::batch_all(&setup.scratch.join("data-copy-pwl"), &decks);

    let mut misses = Vec::new();
    for ((index, label, scale, _), text) in copies.iter().zip(&texts) {
        let point = &points[*index];
        let (buffer, copy) = (&buffered[*index], data_run(text));
        let edge = format!("D {:?} {:.3} ns, CLK {:.3} ns", point.arc.edge, point.data.target * 1e9, point.clock.target * 1e9);
        let error = (copy.delay - buffer.delay) / buffer.delay * 100.0;
        println!(
            "{edge}, {label} (time scale {scale:.6}): offset {:.4} ps buffer-driven, {:.4} ps copy; clock-to-Q {:.4} ps against {:.4} ps ({error:+.3}%), {:+.2}% over the early reference",
            buffer.offset / PICOSECOND,
            copy.offset / PICOSECOND,
            copy.delay / PICOSECOND,
            buffer.delay / PICOSECOND,
            (buffer.delay / point.result.reference.delay - 1.0) * 100.0
        );
        assert!((copy.offset - buffer.offset).abs() <= 0.05 * PICOSECOND, "{edge}, {label}: the copy lands {:.4} ps from the buffer-driven offset", (copy.offset - buffer.offset) / PICOSECOND);
        if error.abs() > 1.0 {
            misses.push(format!("{edge}, {label}: {error:+.3}%"));
        }
    }
    println!("data_edge_copies_match_buffer_driven: {:.1} s", started.elapsed().as_secs_f64());
    assert!(misses.is_empty(), "PWL copy of the D edge against the buffer-driven run, beyond 1%: {}", misses.join("; "));
}

// ---------------------------------------------------------------- outcome with no output edge

/// A plain deck of edfxtp_1's DE setup_rising fall bench with DE falling `offset` (pin times)
/// before the measured clock edge. The clock, D and DE waves are placed here from the bench's
/// timeline constants: the preamble stores 0 with DE high, D rises once the preamble's hold
/// guard has passed, and DE falls half a clock span plus 0.5 ns after the preamble's falling
/// clock edge has completed. `meas` reads the output's extreme from the clock's 50% crossing
/// to the window end, every watched node at the window end, and each storage node's extreme
/// over the same span.
fn quiet_deck(setup: &Setup, plan: &ConstraintPlan, watched: &[(String, bool)], window: f64, offset: f64) -> String {
    let ctx = &setup.context;
    let thresholds = ctx.thresholds;
    let vdd = thresholds.vdd;
    let (clock, data) = (plan.clock, plan.data);
    let (clock_span, data_span) = (span(clock.target), span(data.target));

    // pin times of the preamble and the measured edge
    let first = 0.1e-9 + clock_span.max(data_span);
    let fall = first + clock_span + 0.6e-9;
    let moved = first + 0.5 * clock_span + 0.3e-9 + 0.5 * data_span;
    let de_middle = fall + clock_span + 0.5e-9 + 0.5 * data_span;
    assert!(de_middle - 0.5 * data_span >= moved + 0.5 * data_span + 0.25e-9, "at these slews the bench holds DE back further than this deck does");
    let second = de_middle + offset;

    let clock_wave = Wave { start: false, edges: vec![(first - clock.delay, true), (fall - clock.delay, false), (second - clock.delay, true)] };
    let d_wave = Wave { start: false, edges: vec![(moved, true)] };
    let de_wave = Wave { start: true, edges: vec![(de_middle - data.delay, false)] };
    let spec = plan.spec();
    let mut sources = BTreeMap::new();
    let mut shaping = BTreeMap::new();
    for pin in spec.rungs.keys() {
        let (wave, capacitor) = match pin.as_str() {
            "CLK" => (clock_wave.clone(), clock.shaping),
            "D" => (d_wave.clone(), 0.0),
            "DE" => (de_wave.clone(), data.shaping),
            other => panic!("edfxtp_1 has no input {other}"),
        };
        sources.insert(pin.clone(), wave.pwl(vdd).unwrap());
        shaping.insert(pin.clone(), capacitor);
    }
    let values = Values {
        sources,
        shaping,
        loads: spec.loads.keys().map(|o| (o.clone(), 0.0)).collect(),
        tran: Tran { step: 1e-12, stop: second + window + 20e-12, max_step: SWEEP_STEP, coarse: None },
    };
    let deck = ctx.render(&spec, &values).unwrap();

    let mut control = format!(
        ".control\nrun\n\
         meas tran clock_middle when v(clk)={} rise=2\n\
         meas tran data_middle when v(de)={} fall=1\n\
         let window_end = clock_middle + {}\n",
        number(thresholds.input(Edge::Rise)),
        number(thresholds.input(Edge::Fall)),
        number(window),
    );
    for (index, (node, high)) in watched.iter().enumerate() {
        control.push_str(&format!("meas tran node_{index}_extreme {} v({node}) from=$&clock_middle to=$&window_end\n", if *high { "min" } else { "max" }));
        control.push_str(&format!("meas tran node_{index}_end find v({node}) at=$&window_end\n"));
    }
    control.push_str(".endc\n");
    common::before_end(&deck, &control)
}

/// Both criteria of DE setup_rising fall at (0.025, 0.025) ns at one offset, against a plain
/// deck read by `meas`. At 300 ps the offset lies between the two criteria's common boundary
/// (about 138 ps) and the 367 ps that the glitch bound gave while it held the storage nodes
/// too. The master node a_986_413# is still settling when the clock rises and lies outside
/// its band there, while Q stays in its band and every node is back in band at the window end.
/// Pass-fail and the glitch bound must therefore both pass, with a negative storage margin.
#[test]
fn glitch_margin_against_plain_deck() {
    const OFFSET: f64 = 300e-12;
    const TOLERANCE: f64 = 0.01;
    let guard = shared();
    let started = Instant::now();
    let Shared { setup, pool } = &*guard;
    let ctx = &setup.context;
    let vdd = ctx.thresholds.vdd;
    let cell = setup.catalogue.get(common::EDFXTP).unwrap();
    let constraint = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
    let arc = constraint.arcs.iter().find(|a| a.timing_type == "setup_rising" && a.edge == DataEdge::Fall).unwrap();
    assert_eq!(arc.outcome, Outcome::NoEdge);
    let grid = setup.grid(&cell.name, "DE", "CLK", "setup_rising", arc.table_kind());
    let slew = 0.025;
    let drives = Drives::new(ctx, cell);
    pool.install(|| drives.prepare(&[("CLK".to_string(), Edge::Rise, slew), ("DE".to_string(), Edge::Fall, slew)])).unwrap_or_else(|error| panic!("{error:#}"));
    let (clock, data) = (drives.get("CLK", Edge::Rise, slew).unwrap(), drives.get("DE", Edge::Fall, slew).unwrap());

    // both at the sweep's step, so the two differ only in how they are placed and read
    let style = Style { start: Start::Clocked, max_step: Some(SWEEP_STEP) };
    let plan = ConstraintPlan { cell, constraint, arc, clock: &clock, data: &data, degrade_pct: grid.degrade_pct, style, copies: None };
    let (reference, judged) = pool.install(|| {
        let reference = plan.reference(ctx).unwrap_or_else(|error| panic!("{error:#}"));
        let judged = plan.run(ctx, &reference, OFFSET, false).unwrap_or_else(|error| panic!("{error:#}"));
        (reference, judged)
    });
    let glitch = judged.glitch_margin.expect("a run with no output edge gives a glitch margin");
    let storage = judged.storage_margin.expect("edfxtp_1 names storage nodes");

    // Q and the storage nodes hold 0: nodes that hold Q low, nodes that hold !Q high
    let mut watched = vec![("q".to_string(), false)];
    for (node, sense) in &cell.storage {
        watched.push((format!("xdut.{}", node.to_lowercase()), sense == "!Q"));
    }
    let text = common::batch(&setup.scratch.join("quiet"), &quiet_deck(setup, &plan, &watched, reference.window(), OFFSET));
    let margin = |value: f64, high: bool| if high { value - (1.0 - BAND) * vdd } else { BAND * vdd - value };
    let extremes: Vec<f64> = watched.iter().enumerate().map(|(index, (_, high))| margin(common::required(&text, &format!("node_{index}_extreme")), *high)).collect();
    let ends: Vec<f64> = watched.iter().enumerate().map(|(index, (_, high))| margin(common::required(&text, &format!("node_{index}_end")), *high)).collect();
    let worst = |margins: &[f64], from: usize| margins.iter().enumerate().skip(from).fold((from, f64::INFINITY), |best, (index, value)| if *value < best.1 { (index, *value) } else { best });
    let deck_glitch = extremes[0];
    let (kept_node, deck_kept) = worst(&ends, 0);
    let (storage_node, deck_storage) = worst(&extremes, 1);
    let deck_offset = common::required(&text, "clock_middle") - common::required(&text, "data_middle");

    println!("DE setup_rising fall at {:.3} ps (deck {:.3} ps), window {:.1} ps, judge against deck:", judged.offset / PICOSECOND, deck_offset / PICOSECOND, reference.window() / PICOSECOND);
    println!("  pass-fail band margin at the window end {:+.4} V against {:+.4} V ({})", judged.band_margin, deck_kept, watched[kept_node].0);
    println!("  glitch margin of Q {glitch:+.4} V against {deck_glitch:+.4} V");
    println!("  storage margin {storage:+.4} V against {deck_storage:+.4} V ({})", watched[storage_node].0);
    println!("  verdicts: pass-fail {}, degradation {}; {:.1} s", judged.verdict.pass_fail, judged.verdict.degradation, started.elapsed().as_secs_f64());

    assert!((deck_offset - judged.offset).abs() < 0.5 * PICOSECOND, "the deck's DE edge lies {:.3} ps from the judged one", (deck_offset - judged.offset) / PICOSECOND);
    assert!(judged.verdict.pass_fail && judged.verdict.degradation, "{:.1} ps must pass both criteria: {judged:?}", OFFSET / PICOSECOND);
    assert!(storage < 0.0 && deck_storage < 0.0, "a storage node must leave its band at {:.1} ps, or the storage margin is not tested: {storage:+.4} V, deck {deck_storage:+.4} V", OFFSET / PICOSECOND);
    assert!((judged.band_margin - deck_kept).abs() <= TOLERANCE, "band margin {:+.4} V against the deck's {deck_kept:+.4} V", judged.band_margin);
    assert!((glitch - deck_glitch).abs() <= TOLERANCE, "glitch margin {glitch:+.4} V against the deck's {deck_glitch:+.4} V");
    assert!((storage - deck_storage).abs() <= TOLERANCE, "storage margin {storage:+.4} V against the deck's {deck_storage:+.4} V");
}

// Second simulations of dfrtp_4's clear arc: the bench and its RESET_B drive against plain ngspice decks
mod common;

use anvil_window::bench::deck::{fill, number, pwl_text};
use anvil_window::bench::drive::Calibration;
use anvil_window::bench::timeline::{max_step, Wave};
use anvil_window::kit;
use anvil_window::measure::capacitance::pin_capacitance;
use anvil_window::measure::characterise::{self, Drives, LOAD_BUFFER};
use anvil_window::measure::flop::{clear_point, ClearPoint, Style};
use anvil_window::spice::Edge;
use common::Setup;
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_4";
const PICOSECOND: f64 = 1e-12;
const CLEAR_DECK: &str = include_str!("cases/second/clear.sp");
/// Largest relative difference between the bench and a plain deck.
const AGREEMENT: f64 = 0.01;
/// Off the kit's grid, on a driver with a shaping capacitor, and a load above the buf_1 input.
const SLEW_NS: f64 = 0.2;
const LOAD: f64 = 0.03e-12;
/// Pin times of the plain decks' own timeline: clock rise and fall, RESET_B source edge, end.
const CAPTURE: f64 = 0.2e-9;
const RELEASE: f64 = 1.2e-9;
const CLEAR: f64 = 2.5e-9;
const STOP: f64 = 5.0e-9;
/// Q is read this long before the RESET_B source edge, and every output crossing after it.
const BEFORE: f64 = CLEAR - 0.2e-9;

struct Shared {
    setup: Setup,
    run: OnceLock<BenchRun>,
}

/// The bench's point with the calibration it used.
struct BenchRun {
    reset: Calibration,
    buffer: f64,
    point: ClearPoint,
}

/// One test at a time on one context, so that the tests stay within two simulation threads
/// and share the calibration and the bench point.
fn shared() -> MutexGuard<'static, Shared> {
    static SHARED: OnceLock<Mutex<Shared>> = OnceLock::new();
    SHARED.get_or_init(|| Mutex::new(Shared { setup: common::setup("second-clear"), run: OnceLock::new() })).lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn bench_run(shared: &Shared) -> &BenchRun {
    shared.run.get_or_init(|| {
        let ctx = &shared.setup.context;
        let cell = shared.setup.catalogue.get(DFRTP).unwrap();
        let arc = cell.delay.iter().find(|d| d.timing_type == "clear").expect("dfrtp_4 states its clear arc");
        assert_eq!((arc.related_pin.as_str(), arc.pin.as_str(), arc.related_edge()), ("RESET_B", "Q", Edge::Fall));
        let drives = Drives::new(ctx, cell);
        let run = common::pool().install(|| {
            drives.prepare(&[("RESET_B".to_string(), Edge::Fall, SLEW_NS)]).unwrap_or_else(|error| panic!("{error:#}"));
            let reset = drives.get("RESET_B", Edge::Fall, SLEW_NS).unwrap();
            let buffer = pin_capacitance(ctx, LOAD_BUFFER, "A").unwrap_or_else(|error| panic!("{error:#}")).mean();
            let point = clear_point(ctx, cell, arc, &reset, LOAD, buffer, Style::SEARCH).unwrap_or_else(|error| panic!("{error:#}"));
            BenchRun { reset, buffer, point }
        });
        println!(
            "RESET_B fall calibration: target {:.1} ps, slew {:.3} ps, rung {:?}, shaping {:.3} fF; {LOAD_BUFFER} A {:.4} fF",
            run.reset.target / PICOSECOND,
            run.reset.slew / PICOSECOND,
            run.reset.rung,
            run.reset.shaping * 1e15,
            run.buffer * 1e15
        );
        println!("bench: cell_fall {:.4} ps, fall_transition {:.4} ps", run.point.cell_fall / PICOSECOND, run.point.fall_transition / PICOSECOND);
        assert!(LOAD > run.buffer, "the load {LOAD:e} F must lie above the buf_1 input {:e} F", run.buffer);
        run
    })
}

/// The bench's largest step at this point.
fn bench_step(run: &BenchRun) -> f64 {
    max_step(run.reset.target.min(15e-12 + 4.5e-12 * (LOAD / 1e-15)))
}

/// The plain deck with this clock source and RESET_B second stage.
fn deck(setup: &Setup, run: &BenchRun, clock: &Wave, second_stage: &str, step: f64) -> String {
    let ctx = &setup.context;
    let thresholds = ctx.thresholds;
    let vdd = thresholds.vdd;
    let netlists = ctx.netlists(DFRTP).unwrap();
    assert_eq!(kit::ports(&netlists.dut).unwrap(), ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "the deck's xdut line assumes this port order");
    let (upper, lower) = thresholds.slew_levels(Edge::Fall);
    fill(
        CLEAR_DECK,
        &[
            ("models", ctx.kit.models().display().to_string()),
            ("section", ctx.corner.process.clone()),
            ("subckts", format!("{}{}", netlists.dut, netlists.support)),
            ("temperature", format!("{}", ctx.corner.temperature)),
            ("vdd", format!("{vdd}")),
            ("clock", pwl_text(&clock.pwl(vdd).unwrap())),
            ("reset", pwl_text(&Wave { start: true, edges: vec![(CLEAR, false)] }.pwl(vdd).unwrap())),
            ("rung", run.reset.rung.cell().to_string()),
            ("second_stage", second_stage.to_string()),
            ("load", format!("xload_q q 0 0 vpwr vpwr far_q {LOAD_BUFFER}\ncload_q q 0 {}", number(LOAD - run.buffer))),
            ("tran", format!("{} {} 0 {}", number(1e-12), number(STOP), number(step))),
            ("before", number(BEFORE)),
            ("input_level", number(thresholds.input(Edge::Fall))),
            ("output_level", number(thresholds.output(Edge::Fall))),
            ("upper", number(upper)),
            ("lower", number(lower)),
        ],
    )
    .unwrap()
}

/// The rung and shaping capacitor, as the bench drives RESET_B.
fn buffered_stage(run: &BenchRun) -> String {
    format!("xsecond_reset_b middle_reset_b 0 0 vpwr vpwr reset_b {}\ncshape_reset_b reset_b 0 {}", run.reset.rung.cell(), number(run.reset.shaping))
}

/// What a plain deck measured: the figures and RESET_B's 50% crossing.
struct Plain {
    cell_fall: f64,
    fall_transition: f64,
    reset_middle: f64,
}

fn measured(setup: &Setup, text: &str) -> Plain {
    let vdd = setup.context.thresholds.vdd;
    let q_before = common::required(text, "q_before");
    assert!(q_before > 0.9 * vdd, "Q is {q_before:.3} V before RESET_B falls, so the clock did not capture 1");
    let reset_middle = common::required(text, "reset_middle");
    assert!(reset_middle > BEFORE, "RESET_B crossed 50% at {reset_middle:e} s, before {BEFORE:e} s");
    Plain {
        cell_fall: common::required(text, "output_middle") - reset_middle,
        fall_transition: (common::required(text, "output_lower") - common::required(text, "output_upper")) / setup.context.thresholds.derate,
        reset_middle,
    }
}

/// Each figure beyond AGREEMENT of its reference, printed either way.
fn misses(label: &str, figures: [(&str, f64, f64); 2]) -> Vec<String> {
    let mut out = Vec::new();
    for (figure, value, reference) in figures {
        let error = (value - reference) / reference;
        println!("{figure}: {label} {:.4} ps against {:.4} ps ({:+.3}%)", value / PICOSECOND, reference / PICOSECOND, error * 100.0);
        if error.abs() > AGREEMENT {
            out.push(format!("{figure} {label} {:+.3}%", error * 100.0));
        }
    }
    out
}

#[test]
fn clear_arc_against_a_plain_deck() {
    let guard = shared();
    let started = Instant::now();
    let run = bench_run(&guard);
    let setup = &guard.setup;
    let point = run.point;

    // the plain deck's own timeline with no .nodeset, at the bench's largest step and at 1 ps
    let clock_low = Wave { start: false, edges: vec![(CAPTURE, true), (RELEASE, false)] };
    let mut missed = Vec::new();
    for step in [bench_step(run), PICOSECOND] {
        let text = common::batch(&setup.scratch.join(format!("clock-low-{:.0}fs", step / 1e-15)), &deck(setup, run, &clock_low, &buffered_stage(run), step));
        let plain = measured(setup, &text);
        let label = format!("bench against the plain deck at a {:.3} ps step", step / PICOSECOND);
        missed.extend(misses(&label, [("cell_fall", point.cell_fall, plain.cell_fall), ("fall_transition", point.fall_transition, plain.fall_transition)]));
    }

    // the clock is low when RESET_B falls because that is the slower state; held high, the
    // master is cleared too and helps take the slave low
    let clock_high = Wave { start: false, edges: vec![(CAPTURE, true), (STOP - 0.1e-9, false)] };
    let high = measured(setup, &common::batch(&setup.scratch.join("clock-high"), &deck(setup, run, &clock_high, &buffered_stage(run), PICOSECOND)));
    println!("plain deck at a 1 ps step with the clock held high: cell_fall {:.4} ps, fall_transition {:.4} ps", high.cell_fall / PICOSECOND, high.fall_transition / PICOSECOND);
    println!("clear_arc_against_a_plain_deck: {:.1} s", started.elapsed().as_secs_f64());
    assert!(missed.is_empty(), "clear bench against the plain deck, beyond {}%: {}", AGREEMENT * 100.0, missed.join(", "));
    assert!(point.cell_fall > high.cell_fall && point.fall_transition > high.fall_transition, "the bench's clock-low figures are not the slower ones");
}

/// PWL points of one falling edge copied from a shape (times at the shares `levels` of the
/// swing), its 50% point at `middle`.
fn copied_fall(calibration: &Calibration, shape: &[f64], levels: &[f64], middle: f64, setup: &Setup) -> Vec<(f64, f64)> {
    let thresholds = setup.context.thresholds;
    let vdd = thresholds.vdd;
    let at = |share: f64| common::time_at(levels, shape, share);
    // the shape runs from the start of the edge, so the upper slew threshold comes first
    let scale = calibration.slew * thresholds.derate / (at(1.0 - thresholds.slew_lower_fall) - at(1.0 - thresholds.slew_upper_fall));
    let origin = middle - scale * at(0.5);
    let mut wave = vec![(0.0, vdd)];
    wave.extend(shape.iter().zip(levels).map(|(t, share)| (origin + scale * t, vdd * (1.0 - share))));
    assert!(wave.windows(2).all(|pair| pair[1].0 > pair[0].0), "copy times do not rise: {wave:?}");
    wave
}

#[test]
fn recorded_reset_edge_matches_buffer_driven() {
    let guard = shared();
    let started = Instant::now();
    let run = bench_run(&guard);
    let setup = &guard.setup;
    let cell = setup.catalogue.get(DFRTP).unwrap();
    let step = bench_step(run);
    let clock_low = Wave { start: false, edges: vec![(CAPTURE, true), (RELEASE, false)] };
    let buffered = measured(setup, &common::batch(&setup.scratch.join("copy-buffered"), &deck(setup, run, &clock_low, &buffered_stage(run), step)));

    // the waveform the Liberty names for falling edges, which holds RESET_B's recorded edge
    let written = characterise::waveforms(cell, std::slice::from_ref(&run.reset));
    let waveform = written.iter().find(|w| w.name == "dfrtp_4_fall").unwrap_or_else(|| panic!("no dfrtp_4_fall in {written:?}"));
    let row = waveform.slews.iter().position(|s| (s - SLEW_NS).abs() < 1e-12).unwrap_or_else(|| panic!("dfrtp_4_fall has no row at {SLEW_NS} ns"));
    let shape: Vec<f64> = waveform.times[row].iter().map(|t| t * 1e-9).collect();
    let copy = copied_fall(&run.reset, &shape, &waveform.voltages, buffered.reset_middle, setup);
    let stage = format!("vcopy_reset_b reset_b 0 pwl({})", pwl_text(&copy));
    let copied = measured(setup, &common::batch(&setup.scratch.join("copy-pwl"), &deck(setup, run, &clock_low, &stage, step)));
    println!("RESET_B 50% crossing: buffer-driven {:.4} ps, copy {:.4} ps", buffered.reset_middle / PICOSECOND, copied.reset_middle / PICOSECOND);
    assert!((copied.reset_middle - buffered.reset_middle).abs() <= 0.05 * PICOSECOND, "the copy lands {:.4} ps from the buffer-driven crossing", (copied.reset_middle - buffered.reset_middle) / PICOSECOND);
    println!("recorded_reset_edge_matches_buffer_driven: {:.1} s", started.elapsed().as_secs_f64());

    // a figure past 1% must stand in signoff/pending, and within the delay table bound
    for (kind, copy, buffer) in [("cell_fall", copied.cell_fall, buffered.cell_fall), ("fall_transition", copied.fall_transition, buffered.fall_transition)] {
        let figures = format!("{kind}: PWL copy {:.4} ps against buffer-driven {:.4} ps ({:+.3}%), limit {}%", copy / PICOSECOND, buffer / PICOSECOND, (copy / buffer - 1.0) * 100.0, AGREEMENT * 100.0);
        println!("{figures}");
        common::listed_miss(&format!("plan:miss:{DFRTP}/Q/clear/{kind}/recorded_waveform"), (copy - buffer) / PICOSECOND, AGREEMENT * buffer / PICOSECOND, characterise::delay_bound(buffer * 1e9) * 1e3, &figures);
    }
}

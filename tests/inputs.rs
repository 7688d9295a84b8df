// Inputs that must reach the cache key or fail: thresholds, supply, cell pins and run ends
use anvil_window::bench::run::Thresholds;
use anvil_window::bench::Context;
use anvil_window::cells::Catalogue;
use anvil_window::kit::{Corner, Kit};
use anvil_window::measure::capacitance;
use anvil_window::spice::{Cache, Full, Session, Tran};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

const RC: &str = "* rc low-pass\nvin in 0 pwl 0 0 1n 0 1.1n 1.8\nr1 in out 1k\nc1 out 0 1p\n.end\n";
const TRAN: Tran = Tran { step: 1e-12, stop: 5e-9, max_step: 1e-11, coarse: None };

const THRESHOLDS: Thresholds = Thresholds {
    vdd: 1.8,
    input_rise: 0.5,
    input_fall: 0.5,
    output_rise: 0.5,
    output_fall: 0.5,
    slew_lower_rise: 0.2,
    slew_upper_rise: 0.8,
    slew_lower_fall: 0.2,
    slew_upper_fall: 0.8,
    derate: 1.0,
};

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("inputs-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A context on the kit with the tree's benches and cells.toml; nothing is simulated.
fn context(name: &str) -> Context {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let folder = scratch(name);
    let catalogue = Catalogue::read(&root.join("cells.toml")).unwrap();
    let cache = Cache::open(&folder.join("cache")).unwrap();
    let kit = Kit::from_env().expect("the kit under $PDK_ROOT");
    Context::new(root, kit, Corner::parse("tt_025C_1v80").unwrap(), THRESHOLDS, cache, folder.join("run"), catalogue, "ngspice-test".into()).unwrap()
}

/// One simulation at a time.
fn serial() -> MutexGuard<'static, ()> {
    static SERIAL: Mutex<()> = Mutex::new(());
    SERIAL.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// A named change to the thresholds.
type Change = (&'static str, fn(&mut Thresholds));

#[test]
fn every_threshold_the_derate_and_the_supply_change_the_key() {
    let mut ctx = context("key");
    let key = |ctx: &Context| Cache::key(&ctx.key_text("* deck\n.end\n", "full", "delay"));
    let base = key(&ctx);
    assert_eq!(key(&ctx), base);
    let changes: [Change; 10] = [
        ("supply", |t| t.vdd = 1.62),
        ("input rise", |t| t.input_rise = 0.51),
        ("input fall", |t| t.input_fall = 0.51),
        ("output rise", |t| t.output_rise = 0.51),
        ("output fall", |t| t.output_fall = 0.51),
        ("slew lower rise", |t| t.slew_lower_rise = 0.1),
        ("slew upper rise", |t| t.slew_upper_rise = 0.9),
        ("slew lower fall", |t| t.slew_lower_fall = 0.1),
        ("slew upper fall", |t| t.slew_upper_fall = 0.9),
        ("slew derate", |t| t.derate = 0.6),
    ];
    let mut keys = vec![base.clone()];
    for (what, change) in changes {
        ctx.thresholds = THRESHOLDS;
        change(&mut ctx.thresholds);
        let changed = key(&ctx);
        assert!(!keys.contains(&changed), "{what} leaves the key as it was");
        keys.push(changed);
    }
    // the smallest step of a threshold still counts
    ctx.thresholds = THRESHOLDS;
    ctx.thresholds.input_rise = f64::from_bits(0.5f64.to_bits() + 1);
    assert_ne!(key(&ctx), base);
}

#[test]
fn buf_1_capacitance_bench_leaves_the_output_open() {
    let ctx = context("buffer");
    let point = capacitance::bench(&ctx, "sky130_fd_sc_hd__buf_1", "A").unwrap();
    let instance = point.deck.lines().find(|line| line.starts_with("xdut ")).unwrap();
    assert_eq!(instance, "xdut a 0 0 vpwr vpwr x_open sky130_fd_sc_hd__buf_1");
    assert!(!point.deck.lines().any(|line| line.split_whitespace().skip(1).take(2).any(|node| node == "x_open")), "{}", point.deck);

    let flop = capacitance::bench(&ctx, "sky130_fd_sc_hd__dfxtp_2", "D").unwrap();
    let instance = flop.deck.lines().find(|line| line.starts_with("xdut ")).unwrap();
    assert_eq!(instance, "xdut clk_held d 0 0 vpwr vpwr q_open sky130_fd_sc_hd__dfxtp_2");
    assert!(flop.deck.contains("vheld_clk clk_held 0 0\n"));
}

fn refused<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("accepted"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn unknown_cell_and_output_pin_fail() {
    let ctx = context("unknown");
    let error = refused(capacitance::bench(&ctx, "sky130_fd_sc_hd__nand3_1", "A"));
    assert!(error.contains("sky130_fd_sc_hd__nand3_1") && error.contains("cells.toml"), "{error}");
    assert!(capacitance::bench(&ctx, "nokit_cell", "A").is_err());
    let error = refused(capacitance::bench(&ctx, "sky130_fd_sc_hd__buf_1", "X"));
    assert!(error.contains("pin X is not an input"), "{error}");
    assert!(capacitance::bench(&ctx, "sky130_fd_sc_hd__nand2_1", "B").is_ok());
}

/// A run is simulated up to four steps past its end time and halted at the first point past it.
fn reached_its_end(end: f64) -> bool {
    end >= TRAN.stop && end <= TRAN.stop + 4.0 * TRAN.max_step
}

#[test]
fn watched_name_not_in_the_run_fails_with_the_name() {
    let _serial = serial();
    let mut session = Session::open(0, &scratch("watched")).unwrap();
    session.load(RC).unwrap();
    let watch = vec!["v(out)".to_string(), "v(nowhere)".to_string()];
    let error = format!("{:#}", session.transient(&TRAN, &watch, &mut Full, 100_000).unwrap_err());
    assert!(error.contains("v(nowhere)"), "{error}");
    let trace = session.transient(&TRAN, &["v(out)".to_string()], &mut Full, 100_000).unwrap();
    assert!(reached_its_end(trace.end()), "{}", trace.end());
}

#[test]
fn full_run_stopped_early_fails() {
    let _serial = serial();
    let mut session = Session::open(0, &scratch("early")).unwrap();
    session.load(RC).unwrap();
    let out = vec!["v(out)".to_string()];
    // a breakpoint pauses the analysis quietly, as nothing else in a run does
    session.command("stop when time > 2e-9").unwrap();
    let error = format!("{:#}", session.transient(&TRAN, &out, &mut Full, 100_000).unwrap_err());
    assert!(error.contains("before its end time"), "{error}");
    session.command("delete all").unwrap();
    let end = session.transient(&TRAN, &out, &mut Full, 100_000).unwrap().end();
    assert!(reached_its_end(end), "{end}");
}

#[test]
fn clear_point_refuses_another_arc_or_edge() {
    use anvil_window::bench::drive::Calibration;
    use anvil_window::bench::Rung;
    use anvil_window::measure::flop::{clear_bench, clear_point, Style};
    use anvil_window::spice::Edge;

    let ctx = context("clear");
    let cell = ctx.catalogue.get("sky130_fd_sc_hd__dfrtp_4").unwrap();
    let clock_arc = cell.delay.iter().find(|d| d.timing_type == "rising_edge").unwrap();
    let clear_arc = cell.delay.iter().find(|d| d.timing_type == "clear").unwrap();
    let calibration = |pin: &str, edge: Edge| Calibration { pin: pin.into(), edge, target: 0.1e-9, rung: Rung::Inv1, shaping: 10e-15, slew: 0.1e-9, delay: 50e-12, shape: vec![0.0; 11], runs: 1 };

    let error = refused(clear_point(&ctx, cell, clock_arc, &calibration("CLK", Edge::Rise), 5e-15, 1.6e-15, Style::SEARCH));
    assert!(error.contains("CLK->Q is a rising_edge arc, not a clear"), "{error}");
    let error = refused(clear_point(&ctx, cell, clear_arc, &calibration("RESET_B", Edge::Rise), 5e-15, 1.6e-15, Style::SEARCH));
    assert!(error.contains("needs RESET_B Fall, and the calibration is of RESET_B Rise"), "{error}");
    let error = refused(clear_point(&ctx, cell, clear_arc, &calibration("D", Edge::Fall), 5e-15, 1.6e-15, Style::SEARCH));
    assert!(error.contains("calibration is of D Fall"), "{error}");

    // RESET_B on its rung, every other input on the strongest, a plain load below the buf_1 input
    let bench = clear_bench(cell, clear_arc, Rung::Inv1, 1e-15, 1.6e-15).unwrap();
    let rungs: Vec<(&str, Rung)> = bench.rungs.iter().map(|(p, r)| (p.as_str(), *r)).collect();
    assert_eq!(rungs, [("CLK", Rung::Inv16), ("D", Rung::Inv16), ("RESET_B", Rung::Inv1)]);
    assert_eq!(bench.loads.values().copied().collect::<Vec<_>>(), [anvil_window::bench::deck::LoadStyle::Plain]);
    assert_eq!(bench.storage.len(), 4);
}

// Session behaviour on small decks without the kit
use anvil_window::spice::session::held_benches;
use anvil_window::spice::{with_bench, Full, Rule, Session, Trace, Tran};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

const RC: &str = "* rc low-pass\nvin in 0 pwl 0 0 1n 0 1.1n 1.8\nr1 in out 1k\nc1 out 0 1p\n.end\n";
const TRAN: Tran = Tran {
    step: 1e-12,
    stop: 5e-9,
    max_step: 1e-11,
    coarse: None,
};

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("spice-session-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// One test at a time, to stay within two simulation threads.
fn serial() -> MutexGuard<'static, ()> {
    static SERIAL: Mutex<()> = Mutex::new(());
    SERIAL
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn out() -> Vec<String> {
    vec!["v(out)".to_string()]
}

#[test]
fn unknown_subcircuit_fails_with_the_log_line() {
    let _serial = serial();
    let mut session = Session::open(0, &scratch("unknown")).unwrap();
    let deck = "* bad bench\nvin in 0 1.8\nx1 in out nokit_inverter\n.end\n";
    let error = format!("{:#}", session.load(deck).unwrap_err());
    assert!(
        error.to_ascii_lowercase().contains("nokit_inverter"),
        "{error}"
    );
    assert!(!session.is_usable());
    assert!(session.transient(&TRAN, &out(), &mut Full, 1000).is_err());
}

#[test]
fn second_load_fails() {
    let _serial = serial();
    let mut session = Session::open(0, &scratch("second")).unwrap();
    session.load(RC).unwrap();
    let error = format!("{:#}", session.load(RC).unwrap_err());
    assert!(error.contains("already loaded"), "{error}");
    // the first bench still runs
    let trace = session
        .transient(&TRAN, &out(), &mut Full, 100_000)
        .unwrap();
    assert!(trace
        .cross("v(out)", 0.9, anvil_window::spice::Edge::Rise, 0.0, 1)
        .is_some());
}

#[test]
fn one_copy_per_worker_folder() {
    let _serial = serial();
    let root = scratch("twice");
    let _first = Session::open(3, &root).unwrap();
    let error = format!("{:#}", Session::open(3, &root).err().unwrap());
    assert!(
        error.contains("already holds an open libngspice copy"),
        "{error}"
    );
    assert!(Session::open(4, &root).is_ok());
}

#[test]
fn reopened_copy_starts_clean() {
    let _serial = serial();
    let root = scratch("reopen");
    let mut session = Session::open(0, &root).unwrap();
    session.load(RC).unwrap();
    drop(session);
    // a copy that kept the old state would refuse nothing here but hold two circuits
    let mut session = Session::open(0, &root).unwrap();
    session.command("listing").unwrap_err();
    session.load(RC).unwrap();
    session
        .transient(&TRAN, &out(), &mut Full, 100_000)
        .unwrap();
}

#[test]
fn current_and_plain_node_names() {
    let _serial = serial();
    let deck = "* names\nvdut in 0 pwl 0 0 1n 0 1.1n 1.8\nr1 in out 1k\nc1 out 0 1p\n.end\n";
    let mut session = Session::open(0, &scratch("names")).unwrap();
    session.load(deck).unwrap();
    let watch: Vec<String> = ["out", "V(OUT)", "i(vdut)", "vdut#branch"]
        .iter()
        .map(|name| name.to_string())
        .collect();
    let trace = session
        .transient(&TRAN, &watch, &mut Full, 100_000)
        .unwrap();
    assert_eq!(
        trace.series("out").unwrap(),
        trace.series("V(OUT)").unwrap()
    );
    assert_eq!(
        trace.series("i(vdut)").unwrap(),
        trace.series("vdut#branch").unwrap()
    );
    // current into the source's positive node is negative while it charges c1
    assert!(trace.value_at("i(vdut)", 1.2e-9).unwrap() < -1e-4);
}

#[test]
fn dead_copy_is_replaced_then_worker_gives_up() {
    let _serial = serial();
    let root = scratch("dead");
    let deck = || RC.to_string();
    let run = |session: &mut Session| -> anyhow::Result<usize> {
        Ok(session
            .transient(&TRAN, &out(), &mut Full, 100_000)?
            .time
            .len())
    };
    let quit = |session: &mut Session| -> anyhow::Result<usize> {
        session.command("quit")?;
        Ok(0)
    };

    assert!(with_bench(&root, "rc", &deck, &mut { run }).unwrap() > 0);
    assert!(with_bench(&root, "rc", &deck, &mut { quit }).is_err());
    // the next point runs on a new copy
    assert!(with_bench(&root, "rc", &deck, &mut { run }).unwrap() > 0);

    // three new copies in a row may die; the fourth is not opened
    for _ in 0..4 {
        assert!(with_bench(&root, "rc", &deck, &mut { quit }).is_err());
    }
    let error = format!(
        "{:#}",
        with_bench(&root, "rc", &deck, &mut { run }).unwrap_err()
    );
    assert!(error.contains("gave up"), "{error}");

    let log = std::fs::read_to_string(root.join("worker-0-0/ngspice.log")).unwrap();
    assert_eq!(log.matches("* open ").count(), 5);
}

#[test]
fn bench_change_opens_a_fresh_copy() {
    let _serial = serial();
    let root = scratch("change");
    let other = "* rc slower\nvin in 0 pwl 0 0 1n 0 1.1n 1.8\nr1 in out 2k\nc1 out 0 1p\n.end\n";
    let cross = |session: &mut Session| -> anyhow::Result<f64> {
        let trace = session.transient(&TRAN, &out(), &mut Full, 100_000)?;
        Ok(trace
            .cross("v(out)", 0.9, anvil_window::spice::Edge::Rise, 0.0, 1)
            .unwrap())
    };
    let fast = with_bench(&root, "fast", &|| RC.to_string(), &mut { cross }).unwrap();
    let slow = with_bench(&root, "slow", &|| other.to_string(), &mut { cross }).unwrap();
    let fast_again = with_bench(&root, "fast", &|| RC.to_string(), &mut { cross }).unwrap();
    assert!(slow > fast + 0.5e-9);
    assert_eq!(fast, fast_again);
}

#[test]
fn singular_matrix_fails_the_run() {
    let _serial = serial();
    let deck = "* two sources on one node\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.end\n";
    let mut session = Session::open(0, &scratch("singular")).unwrap();
    session.load(deck).unwrap();
    let error = format!(
        "{:#}",
        session
            .transient(&TRAN, &["a".to_string()], &mut Full, 100_000)
            .unwrap_err()
    );
    assert!(error.to_ascii_lowercase().contains("singular"), "{error}");
}

struct Panicking;

impl Rule for Panicking {
    fn decided(&mut self, trace: &Trace) -> bool {
        if trace.time.len() > 10 {
            panic!("rule gave up at point {}", trace.time.len());
        }
        false
    }
    fn text(&self) -> String {
        "panics".into()
    }
}

#[test]
fn panic_in_a_rule_fails_the_run() {
    let _serial = serial();
    let mut session = Session::open(0, &scratch("panic")).unwrap();
    session.load(RC).unwrap();
    let error = format!(
        "{:#}",
        session
            .transient(&TRAN, &out(), &mut Panicking, 100_000)
            .unwrap_err()
    );
    assert!(error.contains("rule gave up at point 11"), "{error}");
    assert_eq!(
        session
            .transient(&TRAN, &out(), &mut Full, 100_000)
            .unwrap()
            .time
            .len(),
        517
    );
}

#[test]
fn a_worker_holds_at_most_eight_copies() {
    let _serial = serial();
    let root = scratch("copies");
    let open = |bench: &str| {
        let run = |session: &mut Session| -> anyhow::Result<usize> {
            Ok(session.transient(&TRAN, &out(), &mut Full, 100_000)?.time.len())
        };
        assert!(with_bench(&root, bench, &|| RC.to_string(), &mut { run }).unwrap() > 0);
    };
    let benches = |names: &[usize]| -> Vec<String> {
        names.iter().map(|n| format!("rc-{n}")).collect()
    };

    // eight copies are all held
    for n in 0..8 {
        open(&format!("rc-{n}"));
    }
    assert_eq!(held_benches(), benches(&[0, 1, 2, 3, 4, 5, 6, 7]));

    // the ninth replaces the least recently used, in its folder
    open("rc-8");
    assert_eq!(held_benches(), benches(&[1, 2, 3, 4, 5, 6, 7, 8]));
    assert!(!root.join("worker-0-8").exists());
    let log = std::fs::read_to_string(root.join("worker-0-0/ngspice.log")).unwrap();
    assert_eq!(log.matches("* open ").count(), 2);

    // a bench used again is no longer the least recently used
    open("rc-1");
    open("rc-9");
    assert_eq!(held_benches(), benches(&[3, 4, 5, 6, 7, 8, 1, 9]));
    let log = std::fs::read_to_string(root.join("worker-0-2/ngspice.log")).unwrap();
    assert_eq!(log.matches("* open ").count(), 2);
    let log = std::fs::read_to_string(root.join("worker-0-1/ngspice.log")).unwrap();
    assert_eq!(log.matches("* open ").count(), 1);
}

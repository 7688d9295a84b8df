// Session runs of a kit inverter chain, held against ngspice's own `meas`
use anvil_window::spice::{AlterValue, Edge, Full, Rule, Session, Trace, Tran};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

const DECK: &str = include_str!("cases/spice/inv_chain.spice");
const TRAN: Tran = Tran {
    step: 1e-12,
    stop: 2e-9,
    max_step: 1e-11,
    coarse: None,
};
const INPUT: &[(f64, f64)] = &[
    (0.0, 0.0),
    (100e-12, 0.0),
    (150e-12, 1.8),
    (1e-9, 1.8),
    (1.05e-9, 0.0),
];
const LOAD: f64 = 5e-15;
const PICOSECOND: f64 = 1e-12;

fn kit() -> (PathBuf, PathBuf) {
    let root =
        PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit folder"));
    let models = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let cells = root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    assert!(models.is_file(), "missing {}", models.display());
    assert!(cells.is_file(), "missing {}", cells.display());
    (models, cells)
}

fn deck(analysis: &str) -> String {
    let (models, cells) = kit();
    DECK.replace("{models}", &models.to_string_lossy())
        .replace("{cells}", &cells.to_string_lossy())
        .replace("{analysis}", analysis)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("spice-kit-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn watch() -> Vec<String> {
    ["v(out)", "xdut.n2", "i(vdut)", "in"]
        .iter()
        .map(|name| name.to_string())
        .collect()
}

/// One test at a time, with one loaded copy shared between them, to stay within
/// two simulation threads and to load the kit models once.
fn bench() -> MutexGuard<'static, Option<Session>> {
    static BENCH: OnceLock<Mutex<Option<Session>>> = OnceLock::new();
    let mut guard = BENCH
        .get_or_init(|| Mutex::new(None))
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    if guard.is_none() {
        let mut session = Session::open(0, &scratch("shared")).unwrap();
        let start = Instant::now();
        session.load(&deck("")).unwrap();
        eprintln!(
            "kit load into a fresh copy: {:.2} s",
            start.elapsed().as_secs_f64()
        );
        *guard = Some(session);
    }
    let session = guard.as_mut().unwrap();
    session
        .alter(&[
            ("vin".into(), AlterValue::Pwl(INPUT.to_vec())),
            ("cload".into(), AlterValue::Scalar(LOAD)),
        ])
        .unwrap();
    guard
}

fn crossings(trace: &Trace) -> [f64; 3] {
    [
        trace
            .cross("v(out)", 0.9, Edge::Rise, 0.0, 1)
            .expect("out rise"),
        trace
            .cross("v(out)", 0.9, Edge::Fall, 0.0, 1)
            .expect("out fall"),
        trace
            .cross("xdut.n2", 0.9, Edge::Fall, 0.0, 1)
            .expect("n2 fall"),
    ]
}

/// Halts once the output has made its nth crossing of mid-supply on `edge`.
struct AfterCrossing {
    edge: Edge,
    nth: usize,
}

impl Rule for AfterCrossing {
    fn decided(&mut self, trace: &Trace) -> bool {
        trace
            .cross("v(out)", 0.9, self.edge, 0.0, self.nth)
            .is_some()
    }
    fn text(&self) -> String {
        format!("after crossing {:?} {}", self.edge, self.nth)
    }
}

fn batch_meas(folder: &Path, analysis: &str) -> String {
    std::fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )
    .unwrap();
    std::fs::write(folder.join("deck.spice"), deck(analysis)).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.spice")
        .current_dir(folder)
        .output()
        .expect("ngspice must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice -b failed:\n{text}");
    text
}

fn measured(text: &str, name: &str) -> f64 {
    let line = text
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no {name} in ngspice output:\n{text}"));
    let value = line
        .split('=')
        .nth(1)
        .and_then(|rest| rest.split_whitespace().next())
        .unwrap();
    value
        .parse()
        .unwrap_or_else(|_| panic!("unparsed measurement line {line:?}"))
}

#[test]
fn crossings_agree_with_meas() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let start = Instant::now();
    let trace = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    let session_seconds = start.elapsed().as_secs_f64();
    let ours = crossings(&trace);

    // `meas` in a control block prints seven digits, where `.meas` prints six.
    let folder = scratch("batch");
    let control = ".control\ntran 1e-12 2e-9 0 1e-11\n\
                   meas tran out_rise when v(out)=0.9 rise=1\n\
                   meas tran out_fall when v(out)=0.9 fall=1\n\
                   meas tran n2_fall when v(xdut.n2)=0.9 fall=1\n.endc";
    let text = batch_meas(&folder, control);
    let version = Command::new("ngspice").arg("-v").output().unwrap();
    assert!(String::from_utf8_lossy(&version.stdout).contains(&format!("{} ", session.version())));

    let theirs = [
        measured(&text, "out_rise"),
        measured(&text, "out_fall"),
        measured(&text, "n2_fall"),
    ];
    for (our, their) in ours.iter().zip(theirs) {
        assert!(
            (our - their).abs() < 0.01 * PICOSECOND,
            "probe {our:e} against meas {their:e}"
        );
    }
    eprintln!("inverter chain transient through the session: {session_seconds:.4} s");
}

#[test]
fn halted_run_gives_full_run_crossing() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let full = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    let mut rule = AfterCrossing {
        edge: Edge::Fall,
        nth: 1,
    };
    let halted = session
        .transient(&TRAN, &watch(), &mut rule, 100_000)
        .unwrap();

    assert!(
        halted.end() < 1.3e-9,
        "run was not halted early: it ended at {:e}",
        halted.end()
    );
    assert!(halted.time.len() < full.time.len());
    let full_fall = full.cross("v(out)", 0.9, Edge::Fall, 0.0, 1).unwrap();
    let halted_fall = halted.cross("v(out)", 0.9, Edge::Fall, 0.0, 1).unwrap();
    assert!(
        (full_fall - halted_fall).abs() < 0.01 * PICOSECOND,
        "{full_fall:e} against {halted_fall:e}"
    );

    // a full run after a halted one is unchanged
    let again = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    assert_eq!(crossings(&again), crossings(&full));
}

#[test]
fn pwl_alter_moves_the_crossing() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let base = crossings(
        &session
            .transient(&TRAN, &watch(), &mut Full, 100_000)
            .unwrap(),
    );

    // same number of points, both edges 200 ps later
    let shift = 200e-12;
    let later: Vec<(f64, f64)> = INPUT
        .iter()
        .map(|&(time, value)| {
            if time > 0.0 {
                (time + shift, value)
            } else {
                (time, value)
            }
        })
        .collect();
    session
        .alter(&[("vin".into(), AlterValue::Pwl(later))])
        .unwrap();
    let moved = crossings(
        &session
            .transient(&TRAN, &watch(), &mut Full, 100_000)
            .unwrap(),
    );
    for (before, after) in base.iter().zip(moved) {
        assert!(
            (after - before - shift).abs() < 0.01 * PICOSECOND,
            "moved by {:e}",
            after - before
        );
    }

    // fewer points: the falling edge is dropped, so the output never falls
    session
        .alter(&[("vin".into(), AlterValue::Pwl(INPUT[..3].to_vec()))])
        .unwrap();
    let trace = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    assert!(
        (trace.cross("v(out)", 0.9, Edge::Rise, 0.0, 1).unwrap() - base[0]).abs()
            < 0.01 * PICOSECOND
    );
    assert_eq!(trace.cross("v(out)", 0.9, Edge::Fall, 0.0, 1), None);

    // more points: a second pulse
    let mut two = INPUT.to_vec();
    two.extend([(1.3e-9, 0.0), (1.35e-9, 1.8)]);
    session
        .alter(&[("vin".into(), AlterValue::Pwl(two))])
        .unwrap();
    let trace = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    assert!(
        (trace.cross("v(out)", 0.9, Edge::Fall, 0.0, 1).unwrap() - base[1]).abs()
            < 0.01 * PICOSECOND
    );
    let second = trace
        .cross("v(out)", 0.9, Edge::Rise, 0.0, 2)
        .expect("second rise");
    assert!(
        (second - (base[0] + 1.2e-9)).abs() < 1.0 * PICOSECOND,
        "second rise at {second:e}"
    );
}

#[test]
fn capacitor_alter_slows_the_edge() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let light = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();
    session
        .alter(&[("cload".into(), AlterValue::Scalar(20e-15))])
        .unwrap();
    let heavy = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap();

    let edge = |trace: &Trace| {
        trace.cross("v(out)", 1.44, Edge::Rise, 0.0, 1).unwrap()
            - trace.cross("v(out)", 0.36, Edge::Rise, 0.0, 1).unwrap()
    };
    assert!(
        edge(&heavy) > 1.5 * edge(&light),
        "20-80% rise {:e} at 20 fF against {:e} at 5 fF",
        edge(&heavy),
        edge(&light)
    );
    // the node before the load is barely touched
    let n2 = |trace: &Trace| trace.cross("xdut.n2", 0.9, Edge::Fall, 0.0, 1).unwrap();
    assert!((n2(&heavy) - n2(&light)).abs() < 1.0 * PICOSECOND);
}

#[test]
fn missing_vector_fails_with_its_name() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let watch = vec!["v(out)".to_string(), "xdut.nowhere".to_string()];
    let error = session
        .transient(&TRAN, &watch, &mut Full, 100_000)
        .unwrap_err();
    assert!(format!("{error:#}").contains("xdut.nowhere"), "{error:#}");
    // the copy stays usable
    session
        .transient(&TRAN, &self::watch(), &mut Full, 100_000)
        .unwrap();
}

#[test]
fn run_past_max_points_fails_with_the_count() {
    let mut guard = bench();
    let session = guard.as_mut().unwrap();
    let error = session
        .transient(&TRAN, &watch(), &mut Full, 50)
        .unwrap_err();
    assert!(
        format!("{error:#}").contains("passed 50 accepted points"),
        "{error:#}"
    );
    let points = session
        .transient(&TRAN, &watch(), &mut Full, 100_000)
        .unwrap()
        .time
        .len();
    // just past the limit fails, at the limit passes
    assert!(session
        .transient(&TRAN, &watch(), &mut Full, points - 1)
        .is_err());
    assert_eq!(
        session
            .transient(&TRAN, &watch(), &mut Full, points)
            .unwrap()
            .time
            .len(),
        points
    );
}

#[test]
fn two_sessions_at_once_match_one_alone() {
    let mut guard = bench();
    let alone = crossings(
        &guard
            .as_mut()
            .unwrap()
            .transient(&TRAN, &watch(), &mut Full, 100_000)
            .unwrap(),
    );

    // The shared copy stays idle while the two threads run.
    let root = scratch("pair");
    let results: Vec<[f64; 3]> = std::thread::scope(|scope| {
        let handles: Vec<_> = [1, 2]
            .into_iter()
            .map(|worker| {
                let root = root.clone();
                scope.spawn(move || {
                    let mut session = Session::open(worker, &root).unwrap();
                    session.load(&deck("")).unwrap();
                    let mut found = Vec::new();
                    for _ in 0..3 {
                        found.push(crossings(
                            &session
                                .transient(&TRAN, &watch(), &mut Full, 100_000)
                                .unwrap(),
                        ));
                    }
                    found
                })
            })
            .collect();
        handles
            .into_iter()
            .flat_map(|handle| handle.join().unwrap())
            .collect()
    });
    for pair in results {
        assert_eq!(pair, alone);
    }
}

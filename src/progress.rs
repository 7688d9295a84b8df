// Progress on standard error, and every simulation counted by what it was run for
use crate::spice::session::stats;
use indicatif::{ProgressBar, ProgressDrawTarget, ProgressState, ProgressStyle};
use std::cell::Cell;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::IsTerminal;
use std::sync::Mutex;
use std::time::Duration;

// Progress bar

/// Points done, runs made since the start and the time left, on standard error.
pub struct Bar {
    bar: ProgressBar,
}

impl Bar {
    /// A bar over `total` points. It draws nothing unless standard error is a terminal, so that
    /// logs and CI output stay free of escape codes.
    pub fn start(label: &str, total: u64) -> Bar {
        let terminal = std::io::stderr().is_terminal();
        let target = if terminal { ProgressDrawTarget::stderr() } else { ProgressDrawTarget::hidden() };
        let bar = Bar::to(label, total, target);
        if terminal {
            // runs and time move between points too
            bar.bar.enable_steady_tick(Duration::from_secs(1));
        }
        bar
    }

    fn to(label: &str, total: u64, target: ProgressDrawTarget) -> Bar {
        let first = stats::snapshot().transients;
        let runs = move |_: &ProgressState, out: &mut dyn std::fmt::Write| {
            let _ = write!(out, "{}", stats::snapshot().transients.saturating_sub(first));
        };
        let style = ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} points, {runs} runs, {elapsed} gone, {eta} left")
            .expect("the bar's template parses")
            .with_key("runs", runs)
            .progress_chars("=> ");
        let bar = ProgressBar::with_draw_target(Some(total), target).with_style(style).with_prefix(label.to_string());
        Bar { bar }
    }

    /// More points than first announced, as refinement adds them.
    pub fn grow(&self, points: u64) {
        self.bar.inc_length(points);
    }

    pub fn advance(&self, points: u64) {
        self.bar.inc(points);
    }

    /// Runs `print` with the bar taken off the terminal, so that printed lines stay whole.
    pub fn suspend<R>(&self, print: impl FnOnce() -> R) -> R {
        self.bar.suspend(print)
    }

    pub fn finish(&self) {
        self.bar.finish();
        ACTIVE.lock().unwrap().take();
    }

    pub fn is_silent(&self) -> bool {
        self.bar.is_hidden()
    }

    /// Makes this the bar that work items advance until it finishes.
    pub fn activate(&self) {
        *ACTIVE.lock().unwrap() = Some(self.bar.clone());
    }
}

static ACTIVE: Mutex<Option<ProgressBar>> = Mutex::new(None);

/// Work items handed to the workers, counted on the active bar, if any.
pub fn queued(items: u64) {
    if let Some(bar) = ACTIVE.lock().unwrap().as_ref() {
        bar.inc_length(items);
    }
}

pub fn done(items: u64) {
    if let Some(bar) = ACTIVE.lock().unwrap().as_ref() {
        bar.inc(items);
    }
}

// Run kinds

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    EarlyReference,
    HaltedSearch,
    RefinementCheck,
    Replay,
    DelayAndSlew,
    DriveCalibration,
    PinCapacitance,
    Validate,
    /// a `what` not listed below, shown so that no run goes uncounted
    Other,
}

impl Kind {
    pub const ALL: [Kind; 9] = [
        Kind::EarlyReference,
        Kind::HaltedSearch,
        Kind::RefinementCheck,
        Kind::Replay,
        Kind::DelayAndSlew,
        Kind::DriveCalibration,
        Kind::PinCapacitance,
        Kind::Validate,
        Kind::Other,
    ];

    pub fn label(self) -> &'static str {
        match self {
            Kind::EarlyReference => "Early references",
            Kind::HaltedSearch => "Halted search runs",
            Kind::RefinementCheck => "Refinement checks",
            Kind::Replay => "Replays",
            Kind::DelayAndSlew => "Delay and slew",
            Kind::DriveCalibration => "Drive calibration",
            Kind::PinCapacitance => "Pin capacitance",
            Kind::Validate => "Validate",
            Kind::Other => "Other",
        }
    }
}

// `what` of each simulate call, as the measurement code writes it
const EARLY_REFERENCE: &str = "early-reference clock-to-output";
/// The reference of an arc with no output edge, counted with the early references.
const PREAMBLE_REFERENCE: &str = "preamble clock-to-output";
const OFFSET_RUN: &str = " run at one offset";
const DELAY_AND_SLEW: &str = "flop clock-to-output delay and slew";
const CLEAR_DELAY_AND_SLEW: &str = "flop clear delay and slew";
const DRIVE_EDGE: &str = "drive edge at pin";
const CAPACITANCE: &str = "input capacitance, charge over swing";

/// What a thread's runs belong to. `grouped` hands its caller's scope to the work items it
/// runs on other threads, and rayon's own parallel iterators do not.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Scope {
    pub validating: bool,
}

#[derive(Clone, Copy, Debug, Default)]
struct Item {
    scope: Scope,
    /// a halted offset run came earlier in this work item
    halted: bool,
}

thread_local! {
    static ITEM: Cell<Item> = const { Cell::new(Item { scope: Scope { validating: false }, halted: false }) };
}

/// Puts the thread's item state back when a work item or scope ends, panics included.
struct Restore(Item);

impl Drop for Restore {
    fn drop(&mut self) {
        ITEM.with(|item| item.set(self.0));
    }
}

/// Runs `work` with every run it makes, on this thread and in `grouped` below it, counted as validate.
pub fn validating<R>(work: impl FnOnce() -> R) -> R {
    let _restore = Restore(ITEM.with(|item| item.replace(Item { scope: Scope { validating: true }, halted: false })));
    work()
}

pub fn current_scope() -> Scope {
    ITEM.with(|item| item.get().scope)
}

/// Runs one work item under `scope`, from a fresh item state.
pub fn in_item<R>(scope: Scope, work: impl FnOnce() -> R) -> R {
    let _restore = Restore(ITEM.with(|item| item.replace(Item { scope, halted: false })));
    work()
}

/// The kind of a run from its `what`, whether its rule halts it, the scope, and whether a
/// halted offset run came before it in the same work item.
///
/// Replays and refinement checks are both offset runs to the end of the window with the same
/// `what`. A replay follows its point's halted search in the same work item, and a refinement
/// check (`within`) makes no halted run, so the item state tells them apart.
pub fn classify(what: &str, halting: bool, scope: Scope, halted_before: bool) -> Kind {
    if scope.validating {
        return Kind::Validate;
    }
    match what {
        EARLY_REFERENCE | PREAMBLE_REFERENCE => Kind::EarlyReference,
        DELAY_AND_SLEW => Kind::DelayAndSlew,
        clear if clear.starts_with(CLEAR_DELAY_AND_SLEW) => Kind::DelayAndSlew,
        DRIVE_EDGE => Kind::DriveCalibration,
        CAPACITANCE => Kind::PinCapacitance,
        offset if offset.contains(OFFSET_RUN) => match (halting, halted_before) {
            (true, _) => Kind::HaltedSearch,
            (false, true) => Kind::Replay,
            (false, false) => Kind::RefinementCheck,
        },
        _ => Kind::Other,
    }
}

/// Classifies a run on this thread and moves the item state on: an early reference starts a
/// new point, and a halted offset run marks the point's search.
pub fn kind(what: &str, halting: bool) -> Kind {
    ITEM.with(|cell| {
        let mut item = cell.get();
        let kind = classify(what, halting, item.scope, item.halted);
        if what == EARLY_REFERENCE || what == PREAMBLE_REFERENCE {
            item.halted = false;
        } else if halting && what.contains(OFFSET_RUN) {
            item.halted = true;
        }
        cell.set(item);
        kind
    })
}

// Tally

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Row {
    pub runs: u64,
    pub hits: u64,
    /// from the start of each run to its return, summed over workers
    pub seconds: f64,
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct BenchRow {
    pub runs: u64,
    pub copies: u64,
    /// opening a library copy and loading the bench into it
    pub copy_seconds: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Summary {
    pub kinds: BTreeMap<Kind, Row>,
    pub benches: BTreeMap<String, BenchRow>,
}

/// Runs, cache hits and library copies counted as `Context::simulate_point` makes them.
pub struct Tally(Mutex<Summary>);

pub static TALLY: Tally = Tally::new();

impl Default for Tally {
    fn default() -> Self {
        Tally::new()
    }
}

impl Tally {
    pub const fn new() -> Tally {
        Tally(Mutex::new(Summary { kinds: BTreeMap::new(), benches: BTreeMap::new() }))
    }

    fn lock(&self) -> std::sync::MutexGuard<'_, Summary> {
        self.0.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    pub fn hit(&self, kind: Kind) {
        self.lock().kinds.entry(kind).or_default().hits += 1;
    }

    /// One run on `bench`, or none when its copy could not be had. `copy` holds the seconds to
    /// open and load a new library copy first.
    pub fn record(&self, kind: Kind, bench: &str, run: Option<f64>, copy: Option<f64>) {
        let mut summary = self.lock();
        if let Some(seconds) = run {
            let row = summary.kinds.entry(kind).or_default();
            row.runs += 1;
            row.seconds += seconds;
        }
        let bench = summary.benches.entry(bench.to_string()).or_default();
        bench.runs += u64::from(run.is_some());
        if let Some(copy) = copy {
            bench.copies += 1;
            bench.copy_seconds += copy;
        }
    }

    pub fn summary(&self) -> Summary {
        self.lock().clone()
    }
}

impl Summary {
    /// What happened between `earlier` and this summary.
    pub fn since(&self, earlier: &Summary) -> Summary {
        let kinds = self
            .kinds
            .iter()
            .map(|(kind, row)| {
                let before = earlier.kinds.get(kind).copied().unwrap_or_default();
                (*kind, Row { runs: row.runs - before.runs, hits: row.hits - before.hits, seconds: row.seconds - before.seconds })
            })
            .collect();
        let benches = self
            .benches
            .iter()
            .map(|(bench, row)| {
                let before = earlier.benches.get(bench).copied().unwrap_or_default();
                (bench.clone(), BenchRow { runs: row.runs - before.runs, copies: row.copies - before.copies, copy_seconds: row.copy_seconds - before.copy_seconds })
            })
            .filter(|(_, row)| row.runs > 0 || row.copies > 0)
            .collect();
        Summary { kinds, benches }
    }

    pub fn row(&self, kind: Kind) -> Row {
        self.kinds.get(&kind).copied().unwrap_or_default()
    }

    pub fn runs(&self) -> u64 {
        self.kinds.values().map(|row| row.runs).sum()
    }

    pub fn hits(&self) -> u64 {
        self.kinds.values().map(|row| row.hits).sum()
    }

    pub fn copies(&self) -> u64 {
        self.benches.values().map(|row| row.copies).sum()
    }

    pub fn copy_seconds(&self) -> f64 {
        self.benches.values().fold(0.0, |total, row| total + row.copy_seconds)
    }

    /// Benches that took at least one run.
    pub fn benches_run(&self) -> usize {
        self.benches.values().filter(|row| row.runs > 0).count()
    }

    /// Seconds of every run and every library copy.
    pub fn seconds(&self) -> f64 {
        self.kinds.values().fold(self.copy_seconds(), |total, row| total + row.seconds)
    }

    /// One line for the terminal.
    pub fn line(&self) -> String {
        format!("{} runs ({} from the cache), {} library copies for {} benches, {:.0} s in runs and copies", self.runs(), self.hits(), self.copies(), self.benches_run(), self.seconds())
    }

    /// Runs, hits and seconds by kind as a Markdown table.
    pub fn table(&self) -> String {
        let total = self.seconds();
        let share = |seconds: f64| if total > 0.0 { format!("{:.1}%", 100.0 * seconds / total) } else { "n/a".into() };
        let mut out = String::from("| Kind | Runs | Cache hits | Seconds | Share of seconds |\n|---|---:|---:|---:|---:|\n");
        for kind in Kind::ALL {
            let row = self.row(kind);
            if kind == Kind::Other && row.runs + row.hits == 0 {
                continue;
            }
            let _ = writeln!(out, "| {} | {} | {} | {:.1} | {} |", kind.label(), row.runs, row.hits, row.seconds, share(row.seconds));
        }
        let copies = self.copy_seconds();
        let _ = writeln!(out, "| Library copies ({} for {} benches) | | | {copies:.1} | {} |", self.copies(), self.benches_run(), share(copies));
        let _ = writeln!(out, "| Total | {} | {} | {total:.1} | {} |", self.runs(), self.hits(), share(total));
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::{Arc, Mutex as StdMutex};

    const OFFSET: &str = "setup_rising Rise run at one offset";

    #[test]
    fn kinds_from_what() {
        let plain = Scope::default();
        assert_eq!(classify(EARLY_REFERENCE, true, plain, false), Kind::EarlyReference);
        assert_eq!(classify(PREAMBLE_REFERENCE, false, plain, true), Kind::EarlyReference);
        assert_eq!(classify(DELAY_AND_SLEW, false, plain, false), Kind::DelayAndSlew);
        assert_eq!(classify("flop clear delay and slew; start v(q)=1 in band", false, plain, false), Kind::DelayAndSlew);
        assert_eq!(classify(DRIVE_EDGE, true, plain, false), Kind::DriveCalibration);
        assert_eq!(classify(CAPACITANCE, false, plain, false), Kind::PinCapacitance);
        assert_eq!(classify(OFFSET, true, plain, false), Kind::HaltedSearch);
        assert_eq!(classify(OFFSET, true, plain, true), Kind::HaltedSearch);
        assert_eq!(classify(OFFSET, false, plain, true), Kind::Replay);
        assert_eq!(classify(OFFSET, false, plain, false), Kind::RefinementCheck);
        assert_eq!(classify("hold_falling Fall run at one offset", false, plain, true), Kind::Replay);
        assert_eq!(classify("something new", false, plain, false), Kind::Other);
        assert_eq!(classify("run at one offset", true, plain, false), Kind::Other);
        assert_eq!(classify(OFFSET, true, Scope { validating: true }, false), Kind::Validate);
        assert_eq!(classify(DRIVE_EDGE, true, Scope { validating: true }, false), Kind::Validate);
    }

    #[test]
    fn every_listed_what_is_in_the_source() {
        // a `what` changed at its call would otherwise fall silently into Other
        let sources = [include_str!("measure/flop.rs"), include_str!("bench/drive.rs"), include_str!("measure/capacitance.rs")].concat();
        for what in [EARLY_REFERENCE, PREAMBLE_REFERENCE, DELAY_AND_SLEW, CLEAR_DELAY_AND_SLEW, DRIVE_EDGE, CAPACITANCE] {
            assert!(sources.contains(&format!("\"{what}\"")), "{what:?} is passed by no simulate call");
        }
        assert!(sources.contains(&format!("{{:?}}{OFFSET_RUN}; {{}}\"")), "no offset run has {OFFSET_RUN:?} in its what");
    }

    #[test]
    fn replay_follows_the_halted_search_of_its_item() {
        let kinds = in_item(Scope::default(), || {
            vec![kind(EARLY_REFERENCE, true), kind(EARLY_REFERENCE, true), kind(OFFSET, true), kind(OFFSET, true), kind(OFFSET, false), kind(OFFSET, false)]
        });
        assert_eq!(kinds, vec![Kind::EarlyReference, Kind::EarlyReference, Kind::HaltedSearch, Kind::HaltedSearch, Kind::Replay, Kind::Replay]);
        // a check item starts afresh, so its unhalted runs are not replays
        let check = in_item(Scope::default(), || vec![kind(OFFSET, false), kind(OFFSET, false)]);
        assert_eq!(check, vec![Kind::RefinementCheck, Kind::RefinementCheck]);
        // an early reference starts a new point inside one item too
        let next = in_item(Scope::default(), || vec![kind(OFFSET, true), kind(EARLY_REFERENCE, true), kind(OFFSET, false)]);
        assert_eq!(next, vec![Kind::HaltedSearch, Kind::EarlyReference, Kind::RefinementCheck]);
    }

    #[test]
    fn validating_reaches_grouped_items_and_ends() {
        let pool = rayon::ThreadPoolBuilder::new().num_threads(2).build().unwrap();
        let items: Vec<(String, usize)> = (0..6).map(|i| (format!("bench{}", i % 3), i)).collect();
        let kinds = pool.install(|| validating(|| crate::measure::work::grouped(&items, &|_| Ok(kind(DRIVE_EDGE, true)))));
        assert!(kinds.into_iter().all(|k| k.unwrap() == Kind::Validate));
        let after = pool.install(|| crate::measure::work::grouped(&items, &|_| Ok(kind(DRIVE_EDGE, true))));
        assert!(after.into_iter().all(|k| k.unwrap() == Kind::DriveCalibration));
        assert_eq!(current_scope(), Scope::default());
    }

    #[test]
    fn counts_add_up() {
        let tally = Tally::new();
        tally.record(Kind::EarlyReference, "a", Some(2.0), Some(6.0));
        tally.record(Kind::HaltedSearch, "a", Some(1.0), None);
        tally.record(Kind::HaltedSearch, "b", Some(0.5), Some(5.0));
        tally.hit(Kind::HaltedSearch);
        tally.hit(Kind::Replay);
        let earlier = tally.summary();
        tally.record(Kind::Replay, "b", Some(3.0), None);
        tally.record(Kind::Replay, "c", Some(1.5), Some(4.0));
        tally.hit(Kind::Replay);
        // a copy whose load failed: no run, but the copy counts
        tally.record(Kind::Replay, "d", None, Some(0.5));

        let all = tally.summary();
        assert_eq!((all.runs(), all.hits(), all.copies(), all.benches_run()), (5, 3, 4, 3));
        assert_eq!(all.runs(), Kind::ALL.iter().map(|k| all.row(*k).runs).sum::<u64>());
        assert_eq!(all.row(Kind::HaltedSearch), Row { runs: 2, hits: 1, seconds: 1.5 });
        assert!((all.seconds() - 23.5).abs() < 1e-12);

        let later = all.since(&earlier);
        assert_eq!((later.runs(), later.hits(), later.copies(), later.benches_run()), (2, 1, 2, 2));
        assert_eq!(later.row(Kind::Replay), Row { runs: 2, hits: 1, seconds: 4.5 });
        assert_eq!(later.row(Kind::EarlyReference), Row::default());
        assert!(!later.benches.contains_key("a"));
        assert!((later.seconds() - 9.0).abs() < 1e-12);
    }

    #[test]
    fn table_rows_and_shares() {
        let tally = Tally::new();
        tally.record(Kind::EarlyReference, "a", Some(30.0), Some(10.0));
        tally.record(Kind::HaltedSearch, "a", Some(60.0), None);
        tally.hit(Kind::Replay);
        let text = tally.summary().table();
        assert!(text.contains("| Early references | 1 | 0 | 30.0 | 30.0% |"), "{text}");
        assert!(text.contains("| Halted search runs | 1 | 0 | 60.0 | 60.0% |"), "{text}");
        assert!(text.contains("| Replays | 0 | 1 | 0.0 | 0.0% |"), "{text}");
        assert!(text.contains("| Library copies (1 for 1 benches) | | | 10.0 | 10.0% |"), "{text}");
        assert!(text.contains("| Total | 2 | 1 | 100.0 | 100.0% |"), "{text}");
        assert!(!text.contains("Other"), "{text}");
        tally.record(Kind::Other, "b", Some(0.0), None);
        assert!(tally.summary().table().contains("| Other | 1 | 0 | 0.0 | 0.0% |"));
        assert!(Summary::default().table().contains("| Total | 0 | 0 | 0.0 | n/a |"));
    }

    /// A terminal that keeps what is written to it.
    #[derive(Debug, Default, Clone)]
    struct Screen(Arc<StdMutex<String>>);

    impl indicatif::TermLike for Screen {
        fn width(&self) -> u16 {
            120
        }
        fn move_cursor_up(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }
        fn move_cursor_down(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }
        fn move_cursor_right(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }
        fn move_cursor_left(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }
        fn write_line(&self, line: &str) -> std::io::Result<()> {
            self.0.lock().unwrap().push_str(&format!("{line}\n"));
            Ok(())
        }
        fn write_str(&self, text: &str) -> std::io::Result<()> {
            self.0.lock().unwrap().push_str(text);
            Ok(())
        }
        fn clear_line(&self) -> std::io::Result<()> {
            Ok(())
        }
        fn flush(&self) -> std::io::Result<()> {
            Ok(())
        }
    }

    #[test]
    fn bar_shows_points_on_a_terminal() {
        let screen = Screen::default();
        let bar = Bar::to("dfxtp_2", 10, ProgressDrawTarget::term_like(Box::new(screen.clone())));
        bar.advance(3);
        bar.grow(5);
        bar.advance(1);
        bar.finish();
        let text = screen.0.lock().unwrap().clone();
        assert!(!bar.is_silent());
        assert!(text.contains("dfxtp_2") && text.contains("4/15 points") && text.contains(" runs, "), "{text}");
    }

    #[test]
    fn bar_is_silent_without_a_terminal() {
        let bar = Bar::to("dfxtp_2", 10, ProgressDrawTarget::hidden());
        bar.advance(4);
        assert!(bar.is_silent());
        // under the test harness standard error may or may not be a terminal
        let started = Bar::start("dfxtp_2", 10);
        assert_eq!(started.is_silent(), !std::io::stderr().is_terminal());
        started.finish();
    }
}

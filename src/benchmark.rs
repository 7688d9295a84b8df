// Timing of the session layer and of the dfxtp_2 flow on this machine.
use crate::bench::deck::{Rung, Values};
use crate::bench::run::Thresholds;
use crate::bench::timeline::Wave;
use crate::bench::Context;
use crate::cells::{Catalogue, DataEdge};
use crate::kit::{Corner, Kit};
use crate::liberty::view;
use crate::measure::capacitance::pin_capacitance;
use crate::measure::characterise::{self, one_constraint, Drives, Grids, LOAD_BUFFER};
use crate::measure::flop::{delay_bench, delay_point, Style};
use crate::pending;
use crate::progress::{self, Kind, Summary};
use crate::spice::session::{stats, Session};
use crate::spice::{Cache, Edge, Tran};
use anyhow::{bail, Context as _, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::{Instant, SystemTime, UNIX_EPOCH};

pub const CELL: &str = "sky130_fd_sc_hd__dfxtp_2";
/// Clock slews of the timed delay points (ns).
pub const SLEWS: [f64; 4] = [0.01, 0.025, 0.5, 1.5];
/// Output load of the timed delay points (pF).
pub const LOAD: f64 = 0.0042;
/// Fresh library copies whose load is timed.
pub const COPIES: usize = 3;
/// The constraint points: (related, constrained) slews in ns. The second starts from the first's result.
pub const FIRST_POINT: (f64, f64) = (0.025, 0.025);
pub const REFINED_POINT: (f64, f64) = (0.025, 0.5);
/// Simulation threads for calibration; every timed figure runs alone on one of them.
pub const THREADS: usize = 2;
/// Worker counts of the whole characterisation.
pub const WHOLE_WORKERS: [usize; 2] = [1, 2];

/// What the command line has read before the benchmark starts.
pub struct Inputs<'a> {
    pub root: PathBuf,
    pub kit: Kit,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub catalogue: Catalogue,
    pub ngspice: String,
    pub grids: &'a (dyn Grids + Sync),
}

#[derive(Clone, Debug, PartialEq)]
pub struct LoadFigure {
    pub copy: usize,
    pub open_seconds: f64,
    pub load_seconds: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SlewFigure {
    pub slew_ns: f64,
    pub runs: u64,
    /// inside Session::transient, all runs
    pub seconds: f64,
    /// from bg_tran to the end of ngspice's background thread, all runs
    pub analysis_seconds: f64,
    pub points: u64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintFigure {
    pub related_ns: f64,
    pub constrained_ns: f64,
    /// the search's starting estimate (ns); none for a table's first point
    pub estimate_ns: Option<f64>,
    /// every transient the point took: early reference, search and replays
    pub transients: u64,
    /// search and replay runs as the point counts them
    pub search_runs: usize,
    pub seconds: f64,
    pub analysis_seconds: f64,
    /// the Liberty value (ns)
    pub value_ns: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct WholeFigure {
    pub workers: usize,
    pub wall_seconds: f64,
    /// of the whole process, ngspice's threads included
    pub cpu_seconds: f64,
    pub transients: u64,
    /// library copies opened
    pub copies: u64,
    pub loads: u64,
    /// constraint points the characterisation measured
    pub constraint_points: usize,
    pub kinds: Summary,
}

impl WholeFigure {
    /// Early references, search runs and replays over the constraint points measured.
    pub fn runs_per_constraint_point(&self) -> Option<f64> {
        let runs: u64 = [Kind::EarlyReference, Kind::HaltedSearch, Kind::Replay].iter().map(|kind| self.kinds.row(*kind).runs).sum();
        (self.constraint_points > 0).then(|| runs as f64 / self.constraint_points as f64)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub command: String,
    pub date: String,
    pub loads: Vec<LoadFigure>,
    pub slews: Vec<SlewFigure>,
    pub constraints: Vec<ConstraintFigure>,
    /// every run and cache hit of the delay and constraint points, calibrations included
    pub kinds: Summary,
    /// None when the whole characterisation was not asked for
    pub whole: Option<Vec<WholeFigure>>,
}

impl Figures {
    /// (runs, seconds inside Session::transient, seconds of ngspice's analysis) of the timed points.
    pub fn overhead(&self) -> (u64, f64, f64) {
        let slews = self.slews.iter().map(|s| (s.runs, s.seconds, s.analysis_seconds));
        let constraints = self.constraints.iter().map(|c| (c.transients, c.seconds, c.analysis_seconds));
        slews.chain(constraints).fold((0, 0.0, 0.0), |total, row| (total.0 + row.0, total.1 + row.1, total.2 + row.2))
    }
}

/// Runs the benchmark, prints its table and writes it to build/reports/benchmark.md.
pub fn run(inputs: &Inputs, whole: bool) -> Result<Figures> {
    let command = command_line();
    let folder = inputs.root.join("build").join("benchmark");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("emptying {}", folder.display()))?;
    }
    let cell = inputs.catalogue.get(CELL)?;
    stats::reset();

    // delay and constraint points
    let pool = rayon::ThreadPoolBuilder::new().num_threads(THREADS).build()?;
    let points = context(inputs, &folder.join("points"))?;
    let kinds_before = progress::TALLY.summary();
    let (buffer, slews, constraints) = pool.install(|| -> Result<_> {
        let buffer = pin_capacitance(&points, LOAD_BUFFER, "A")?.mean();
        let drives = Drives::new(&points, cell);
        let constraint = cell.constraint.iter().find(|c| c.pin == "D" && c.related_pin == "CLK").with_context(|| format!("{CELL}: no D constraint against CLK in cells.toml"))?;
        let arc = constraint.arcs.iter().find(|a| a.timing_type == "setup_rising" && a.edge == DataEdge::Rise).with_context(|| format!("{CELL}: no setup_rising arc for rising D"))?;
        let clock = cell.clock.clone().context("a flop needs a clock")?;

        // calibrations first, so that the timed figures hold no calibration run
        let mut wanted: Vec<(String, Edge, f64)> = SLEWS.iter().map(|slew| (clock.clone(), Edge::Rise, *slew)).collect();
        for (related, constrained) in [FIRST_POINT, REFINED_POINT] {
            wanted.push((clock.clone(), Edge::Rise, related));
            wanted.push((constraint.pin.clone(), Edge::Rise, constrained));
        }
        drives.prepare(&wanted)?;

        let mut slews = Vec::new();
        for slew in SLEWS {
            let calibration = drives.get(&clock, Edge::Rise, slew)?;
            let (runs_before, stats_before) = (points.runs.load(Ordering::Relaxed), stats::snapshot());
            delay_point(&points, cell, &cell.delay[0], &calibration, LOAD * 1e-12, buffer, Style::SEARCH).with_context(|| format!("delay point at a clock slew of {slew} ns"))?;
            let spent = stats::snapshot().since(&stats_before);
            if points.runs.load(Ordering::Relaxed) - runs_before != 1 || spent.transients != 1 {
                bail!("the delay point at {slew} ns took {} transients; one run from an empty cache was expected", spent.transients);
            }
            slews.push(SlewFigure { slew_ns: slew, runs: spent.transients, seconds: spent.transient_seconds, analysis_seconds: spent.analysis_seconds, points: spent.points });
        }

        let grid = inputs.grids.grid(CELL, &constraint.pin, &constraint.related_pin, &arc.timing_type, arc.table_kind())?;
        let mut constraints = Vec::new();
        let mut estimate = None;
        for (related, constrained) in [FIRST_POINT, REFINED_POINT] {
            let before = stats::snapshot();
            let result = one_constraint(&points, cell, constraint, arc, &grid, &drives, related, constrained, estimate, Style::SEARCH, None)
                .with_context(|| format!("setup_rising point at ({related}, {constrained}) ns"))?;
            let spent = stats::snapshot().since(&before);
            constraints.push(ConstraintFigure {
                related_ns: related,
                constrained_ns: constrained,
                estimate_ns: estimate.map(|value| value * 1e9),
                transients: spent.transients,
                search_runs: result.runs,
                seconds: spent.transient_seconds,
                analysis_seconds: spent.analysis_seconds,
                value_ns: result.liberty * 1e9,
            });
            estimate = Some(result.liberty);
        }
        Ok((buffer, slews, constraints))
    })?;
    drop(pool);
    let kinds = progress::TALLY.summary().since(&kinds_before);

    // model loads, each in a fresh copy of its own
    let fastest = Rung::Inv16;
    let spec = delay_bench(cell, fastest, LOAD * 1e-12, buffer)?;
    let capacitor = if LOAD * 1e-12 >= buffer { LOAD * 1e-12 - buffer } else { LOAD * 1e-12 };
    let vdd = inputs.thresholds.vdd;
    let mut values = Values { sources: Default::default(), shaping: Default::default(), loads: Default::default(), tran: Tran { step: 1e-12, stop: 1e-9, max_step: 10e-12, coarse: None } };
    for pin in spec.rungs.keys() {
        values.sources.insert(pin.clone(), Wave::constant(false).pwl(vdd)?);
        values.shaping.insert(pin.clone(), 0.0);
    }
    for pin in spec.loads.keys() {
        values.loads.insert(pin.clone(), capacitor);
    }
    let deck = points.render(&spec, &values)?;
    let mut loads = Vec::new();
    for copy in 1..=COPIES {
        let before = stats::snapshot();
        let mut session = Session::open(0, &folder.join("loads").join(format!("copy-{copy}")))?;
        session.load(&deck).with_context(|| format!("loading the {CELL} bench into copy {copy}"))?;
        drop(session);
        let spent = stats::snapshot().since(&before);
        loads.push(LoadFigure { copy, open_seconds: spent.open_seconds, load_seconds: spent.load_seconds });
    }

    let mut figures = Figures { command, date: today(), loads, slews, constraints, kinds, whole: None };
    if whole {
        let rows = pending::read(&inputs.root.join("signoff").join("pending"))?;
        let lef = std::fs::read_to_string(inputs.kit.lef()).with_context(|| format!("reading {}", inputs.kit.lef().display()))?;
        let area = view::lef_area(&lef, CELL)?;
        let mut runs = Vec::new();
        let mut results = Vec::new();
        for workers in WHOLE_WORKERS {
            let ctx = context(inputs, &folder.join(format!("whole-{workers}")))?;
            let mut record = None;
            let figure = measure_whole(workers, || {
                let result = characterise::characterise(&ctx, cell, inputs.grids, area, &characterise::Constraints::All, &|key| pending::lists(&rows, key))?;
                let points = result.record.constraint_points.len();
                record = Some(result.record);
                Ok(points)
            })
            .with_context(|| format!("characterising {CELL} on {workers} workers"))?;
            println!("{workers} workers: {}", figure.kinds.line());
            // the record as characterise writes it to build/results, to compare across worker counts
            let text = serde_json::to_string_pretty(&record)?;
            write(&folder.join(format!("whole-{workers}")).join("results.json"), &text)?;
            results.push(text);
            runs.push(figure);
        }
        let identical = results.windows(2).all(|pair| pair[0] == pair[1]);
        let report = whole_report(&runs, &figures.command, &figures.date, &inputs.corner.name, &inputs.ngspice, identical);
        write(&inputs.root.join("reports").join(WHOLE_REPORT), &report)?;
        figures.whole = Some(runs);
    }

    let text = format(&figures);
    print!("{text}");
    write(&inputs.root.join("build").join("reports").join("benchmark.md"), &text)?;
    Ok(figures)
}

/// Name of the committed report of the whole characterisation, under reports/.
pub const WHOLE_REPORT: &str = "benchmark_dfxtp_2.md";

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

/// Runs `job` on a pool of `workers` threads and measures it. The job returns the number of
/// constraint points it measured. Other simulations in the process at the same time would be
/// counted too, so the benchmark runs nothing beside it.
pub fn measure_whole(workers: usize, job: impl FnOnce() -> Result<usize> + Send) -> Result<WholeFigure> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let (stats_before, kinds_before, cpu_before) = (stats::snapshot(), progress::TALLY.summary(), cpu_seconds()?);
    let started = Instant::now();
    let constraint_points = pool.install(job)?;
    let wall_seconds = started.elapsed().as_secs_f64();
    let cpu_seconds = cpu_seconds()? - cpu_before;
    let spent = stats::snapshot().since(&stats_before);
    let kinds = progress::TALLY.summary().since(&kinds_before);
    Ok(WholeFigure { workers, wall_seconds, cpu_seconds, transients: spent.transients, copies: spent.opens, loads: spent.loads, constraint_points, kinds })
}

/// CPU time of the whole process, every thread included.
fn cpu_seconds() -> Result<f64> {
    #[repr(C)]
    struct Timespec {
        seconds: i64,
        nanoseconds: i64,
    }
    extern "C" {
        fn clock_gettime(clock: i32, time: *mut Timespec) -> i32;
    }
    // CLOCK_PROCESS_CPUTIME_ID on Linux
    const PROCESS_CPU_TIME: i32 = 2;
    let mut time = Timespec { seconds: 0, nanoseconds: 0 };
    if unsafe { clock_gettime(PROCESS_CPU_TIME, &mut time) } != 0 {
        bail!("clock_gettime could not read the process CPU time: {}", std::io::Error::last_os_error());
    }
    Ok(time.seconds as f64 + time.nanoseconds as f64 * 1e-9)
}

/// A context as the command line builds one, with its cache and run folders under `folder`.
fn context(inputs: &Inputs, folder: &Path) -> Result<Context> {
    let cache = Cache::open(&folder.join("cache"))?;
    Context::new(
        inputs.root.clone(),
        inputs.kit.clone(),
        inputs.corner.clone(),
        inputs.thresholds,
        cache,
        folder.join("run"),
        inputs.catalogue.clone(),
        inputs.ngspice.clone(),
    )
}

fn command_line() -> String {
    let mut words: Vec<String> = std::env::args().collect();
    if let Some(program) = words.first_mut() {
        if let Some(name) = Path::new(program.as_str()).file_name() {
            *program = name.to_string_lossy().into_owned();
        }
    }
    words.join(" ")
}

/// Today's date in UTC as YYYY-MM-DD.
fn today() -> String {
    let seconds = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0);
    civil_date((seconds / 86_400) as i64)
}

/// Days since 1970-01-01 as a proleptic Gregorian date (H. Hinnant's civil_from_days).
fn civil_date(days: i64) -> String {
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let day_of_era = z.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

fn share(part: f64, whole: f64) -> String {
    if whole > 0.0 {
        format!("{:.1}%", 100.0 * part / whole)
    } else {
        "n/a".into()
    }
}

fn per(total: f64, count: u64) -> f64 {
    if count == 0 {
        f64::NAN
    } else {
        total / count as f64
    }
}

/// The benchmark's report as Markdown.
pub fn format(figures: &Figures) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# Benchmark of {CELL}\n");
    let _ = writeln!(out, "Made by `{}` on {} (UTC). Every figure comes from this one run, each part from an empty cache folder of its own.\n", figures.command, figures.date);

    let _ = writeln!(out, "## Model load per fresh library copy\n");
    let _ = writeln!(out, "| Copy | Open (s) | Load (s) |");
    let _ = writeln!(out, "|---:|---:|---:|");
    for row in &figures.loads {
        let _ = writeln!(out, "| {} | {:.2} | {:.2} |", row.copy, row.open_seconds, row.load_seconds);
    }

    let _ = writeln!(out, "\n## Transients by clock slew\n");
    let _ = writeln!(out, "CLK to Q delay point at {LOAD} pF, one run each.\n");
    let _ = writeln!(out, "| Clock slew (ns) | Runs | Seconds per run | Accepted points per run | Overhead per run (ms) | Overhead share |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|---:|");
    for row in &figures.slews {
        let overhead = row.seconds - row.analysis_seconds;
        let _ = writeln!(
            out,
            "| {} | {} | {:.3} | {:.0} | {:.1} | {} |",
            row.slew_ns,
            row.runs,
            per(row.seconds, row.runs),
            per(row.points as f64, row.runs),
            1e3 * per(overhead, row.runs),
            share(overhead, row.seconds)
        );
    }

    let _ = writeln!(out, "\n## Runs per constraint point\n");
    let _ = writeln!(out, "D setup_rising, rising data. Transients include the early-reference runs, which the point's own count leaves out.\n");
    let _ = writeln!(out, "| Related, constrained slew (ns) | Start | Transients | Search and replay runs | Seconds in transients | Setup (ps) |");
    let _ = writeln!(out, "|---|---|---:|---:|---:|---:|");
    for row in &figures.constraints {
        let start = match row.estimate_ns {
            Some(estimate) => format!("estimate {:.2} ps", estimate * 1e3),
            None => "no estimate".into(),
        };
        let _ = writeln!(out, "| {}, {} | {start} | {} | {} | {:.2} | {:.2} |", row.related_ns, row.constrained_ns, row.transients, row.search_runs, row.seconds, row.value_ns * 1e3);
    }

    let (runs, inside, analysis) = figures.overhead();
    let _ = writeln!(out, "\n## Overhead outside ngspice's analysis\n");
    let _ = writeln!(out, "Time inside `Session::transient` from sending `bg_tran` to its return, less the time to the end of ngspice's background thread, over every timed run above.\n");
    let _ = writeln!(out, "| Runs | Inside transient (s) | ngspice analysis (s) | Overhead per run (ms) | Overhead share |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|");
    let _ = writeln!(out, "| {runs} | {inside:.3} | {analysis:.3} | {:.1} | {} |", 1e3 * per(inside - analysis, runs), share(inside - analysis, inside));

    let _ = writeln!(out, "\n## Runs by kind\n");
    let _ = writeln!(out, "Every run and cache hit of the delay and constraint points above, their drive calibrations and the buffer's pin capacitance included.\n");
    out.push_str(&figures.kinds.table());

    let _ = writeln!(out, "\n## Whole characterisation\n");
    match &figures.whole {
        None => {
            let _ = writeln!(out, "Not run (`--whole` adds it).");
        }
        Some(rows) => {
            out.push_str(&whole_table(rows));
            let _ = writeln!(out, "\nRuns by kind are in reports/{WHOLE_REPORT}.");
        }
    }
    out
}

/// One row per worker count. The speed-up is against the first row.
fn whole_table(rows: &[WholeFigure]) -> String {
    let mut out = String::from("| Workers | Wall (min) | CPU (min) | Transients | Library copies | Benches run | Runs per constraint point | Speed-up |\n|---:|---:|---:|---:|---:|---:|---:|---:|\n");
    let first = rows.first().map(|row| row.wall_seconds);
    for row in rows {
        let per_point = row.runs_per_constraint_point().map_or("n/a".into(), |runs| format!("{runs:.1}"));
        let speed_up = first.filter(|_| row.wall_seconds > 0.0).map_or("n/a".into(), |first| format!("{:.2}", first / row.wall_seconds));
        let _ = writeln!(
            out,
            "| {} | {:.1} | {:.1} | {} | {} | {} | {per_point} | {speed_up} |",
            row.workers,
            row.wall_seconds / 60.0,
            row.cpu_seconds / 60.0,
            row.transients,
            row.copies,
            row.kinds.benches_run()
        );
    }
    out
}

/// The committed report of the whole characterisation: figures per worker count, the budgets
/// they are held to, and runs and seconds by kind.
pub fn whole_report(rows: &[WholeFigure], command: &str, date: &str, corner: &str, ngspice: &str, identical: bool) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# {CELL} from an empty cache\n");
    let _ = writeln!(
        out,
        "Generated by `{command}` on {date} (UTC) with {ngspice} at {corner}. Each worker count characterised the cell from an empty cache folder of its own under build/benchmark.\n"
    );
    out.push_str(&whole_table(rows));
    let _ = writeln!(
        out,
        "\nThe measured records of the worker counts (results.json beside each cache) are {}.",
        if identical { "byte-identical" } else { "not byte-identical" }
    );

    let _ = writeln!(out, "\n## Budgets\n");
    let _ = writeln!(out, "| Budget | Limit | Measured | Met |\n|---|---:|---:|---|");
    let met = |holds: bool| if holds { "yes" } else { "no" };
    if let Some(one) = rows.iter().find(|row| row.workers == 1) {
        let _ = writeln!(out, "| Transients, 1 worker | {BUDGET_TRANSIENTS} | {} | {} |", one.transients, met(one.transients <= BUDGET_TRANSIENTS));
        let minutes = one.cpu_seconds / 60.0;
        let _ = writeln!(out, "| CPU minutes, 1 worker | {BUDGET_CPU_MINUTES:.0} | {minutes:.1} | {} |", met(minutes <= BUDGET_CPU_MINUTES));
        match one.runs_per_constraint_point() {
            Some(per_point) => {
                let _ = writeln!(out, "| Runs per constraint point | {BUDGET_RUNS_PER_POINT:.0} | {per_point:.1} | {} |", met(per_point <= BUDGET_RUNS_PER_POINT));
            }
            None => {
                let _ = writeln!(out, "| Runs per constraint point | {BUDGET_RUNS_PER_POINT:.0} | no points | not measured |");
            }
        }
    }
    let one = rows.iter().find(|row| row.workers == 1);
    let two = rows.iter().find(|row| row.workers == 2).filter(|row| row.wall_seconds > 0.0);
    match (one, two) {
        (Some(one), Some(two)) => {
            let speed_up = one.wall_seconds / two.wall_seconds;
            let _ = writeln!(out, "| Speed-up of 2 workers over 1 | {BUDGET_SPEED_UP} | {speed_up:.2} | {} |", met(speed_up >= BUDGET_SPEED_UP));
        }
        _ => {
            let _ = writeln!(out, "| Speed-up of 2 workers over 1 | {BUDGET_SPEED_UP} | not run | not measured |");
        }
    }

    for row in rows {
        let _ = writeln!(out, "\n## Runs by kind on {} worker{}\n", row.workers, if row.workers == 1 { "" } else { "s" });
        out.push_str(&row.kinds.table());
    }
    let _ = writeln!(
        out,
        "\nA run's seconds go from its start to its return and are summed over workers. A worker waits while its ngspice thread computes, so with a core for each worker they are CPU-seconds. A replay is an unhalted offset run after its point's search, and a refinement check is one at a check point. Library copies are counted where a worker opened a copy for a bench it did not hold."
    );
    out
}

/// Budgets of dfxtp_2 from an empty cache.
pub const BUDGET_TRANSIENTS: u64 = 15_000;
pub const BUDGET_CPU_MINUTES: f64 = 35.0;
pub const BUDGET_RUNS_PER_POINT: f64 = 16.0;
pub const BUDGET_SPEED_UP: f64 = 1.8;

#[cfg(test)]
mod tests {
    use super::*;

    fn figures() -> Figures {
        Figures {
            command: "anvil-window benchmark".into(),
            date: "2026-01-02".into(),
            loads: vec![LoadFigure { copy: 1, open_seconds: 0.131, load_seconds: 6.404 }, LoadFigure { copy: 2, open_seconds: 0.25, load_seconds: 7.0 }],
            slews: vec![
                SlewFigure { slew_ns: 0.01, runs: 1, seconds: 0.08, analysis_seconds: 0.07, points: 900 },
                SlewFigure { slew_ns: 1.5, runs: 2, seconds: 0.5, analysis_seconds: 0.4, points: 3001 },
            ],
            constraints: vec![
                ConstraintFigure { related_ns: 0.025, constrained_ns: 0.025, estimate_ns: None, transients: 34, search_runs: 30, seconds: 3.0, analysis_seconds: 2.0, value_ns: 0.0523 },
                ConstraintFigure { related_ns: 0.025, constrained_ns: 0.5, estimate_ns: Some(0.0523), transients: 14, search_runs: 12, seconds: 1.0, analysis_seconds: 1.0, value_ns: 0.1 },
            ],
            kinds: Summary::default(),
            whole: None,
        }
    }

    #[test]
    fn rows_and_units() {
        let text = format(&figures());
        assert!(text.contains("Made by `anvil-window benchmark` on 2026-01-02 (UTC)"), "{text}");
        assert!(text.contains("| 1 | 0.13 | 6.40 |") && text.contains("| 2 | 0.25 | 7.00 |"), "{text}");
        // per run: 0.5 s over 2 runs, 3001 points over 2, 50 ms overhead each, 20% of the time
        assert!(text.contains("| 1.5 | 2 | 0.250 | 1500 | 50.0 | 20.0% |"), "{text}");
        assert!(text.contains("| 0.01 | 1 | 0.080 | 900 | 10.0 | 12.5% |"), "{text}");
        assert!(text.contains("| 0.025, 0.025 | no estimate | 34 | 30 | 3.00 | 52.30 |"), "{text}");
        assert!(text.contains("| 0.025, 0.5 | estimate 52.30 ps | 14 | 12 | 1.00 | 100.00 |"), "{text}");
        assert!(text.contains("Not run (`--whole` adds it)."), "{text}");
        assert!(text.contains("## Runs by kind\n") && text.contains("| Total | 0 | 0 | 0.0 | n/a |"), "{text}");
    }

    #[test]
    fn overhead_sums_every_timed_run() {
        let figures = figures();
        let (runs, inside, analysis) = figures.overhead();
        assert_eq!(runs, 1 + 2 + 34 + 14);
        assert!((inside - 4.58).abs() < 1e-12 && (analysis - 3.47).abs() < 1e-12);
        let text = format(&figures);
        // 1.11 s over 51 runs is 21.8 ms; 1.11 of 4.58 s is 24.2%
        assert!(text.contains("| 51 | 4.580 | 3.470 | 21.8 | 24.2% |"), "{text}");
    }

    fn whole(workers: usize, wall_seconds: f64, cpu_seconds: f64, transients: u64, constraint_points: usize) -> WholeFigure {
        let tally = progress::Tally::new();
        for (kind, runs) in [(Kind::EarlyReference, 100), (Kind::HaltedSearch, 1000), (Kind::Replay, 300), (Kind::RefinementCheck, 500)] {
            for run in 0..runs {
                tally.record(kind, &format!("bench{}", run % 3), Some(0.1), (run < 2).then_some(6.0));
            }
        }
        WholeFigure { workers, wall_seconds, cpu_seconds, transients, copies: 24, loads: 24, constraint_points, kinds: tally.summary() }
    }

    #[test]
    fn whole_rows_in_minutes() {
        let mut figures = figures();
        figures.whole = Some(vec![whole(1, 3600.0, 3540.0, 20_000, 100), whole(2, 1890.0, 3720.0, 20_010, 100)]);
        let text = format(&figures);
        // 1400 references, search runs and replays over 100 points; 3600 s over 1890 s
        assert!(text.contains("| 1 | 60.0 | 59.0 | 20000 | 24 | 3 | 14.0 | 1.00 |"), "{text}");
        assert!(text.contains("| 2 | 31.5 | 62.0 | 20010 | 24 | 3 | 14.0 | 1.90 |"), "{text}");
        assert!(text.contains("reports/benchmark_dfxtp_2.md") && !text.contains("Not run"), "{text}");
    }

    #[test]
    fn whole_report_budgets_just_past_each_limit() {
        let within = [whole(1, 1800.0, 35.0 * 60.0, 15_000, 100), whole(2, 1000.0, 2100.0, 15_000, 100)];
        let text = whole_report(&within, "anvil-window benchmark --whole", "2026-01-02", "tt_025C_1v80", "ngspice-45", true);
        assert!(text.starts_with("# sky130_fd_sc_hd__dfxtp_2 from an empty cache\n"), "{text}");
        assert!(text.contains("Generated by `anvil-window benchmark --whole` on 2026-01-02 (UTC) with ngspice-45 at tt_025C_1v80."), "{text}");
        assert!(text.contains("| Transients, 1 worker | 15000 | 15000 | yes |"), "{text}");
        assert!(text.contains("| CPU minutes, 1 worker | 35 | 35.0 | yes |"), "{text}");
        assert!(text.contains("| Runs per constraint point | 16 | 14.0 | yes |"), "{text}");
        assert!(text.contains("| Speed-up of 2 workers over 1 | 1.8 | 1.80 | yes |"), "{text}");
        assert!(text.contains("## Runs by kind on 1 worker\n") && text.contains("## Runs by kind on 2 workers\n"), "{text}");
        assert!(text.contains("| Halted search runs | 1000 | 0 | 100.0 |"), "{text}");
        assert!(text.contains("| Library copies (8 for 3 benches) |"), "{text}");

        let past = [whole(1, 1801.0, 35.0 * 60.0 + 6.1, 15_001, 87), whole(2, 1001.0, 2100.0, 15_001, 87)];
        let text = whole_report(&past, "anvil-window benchmark --whole", "2026-01-02", "tt_025C_1v80", "ngspice-45", true);
        assert!(text.contains("| Transients, 1 worker | 15000 | 15001 | no |"), "{text}");
        assert!(text.contains("| CPU minutes, 1 worker | 35 | 35.1 | no |"), "{text}");
        // 1400 runs over 87 points is 16.09
        assert!(text.contains("| Runs per constraint point | 16 | 16.1 | no |"), "{text}");
        assert!(text.contains("| Speed-up of 2 workers over 1 | 1.8 | 1.80 | no |"), "{text}");
    }

    #[test]
    fn no_constraint_points_gives_no_ratio() {
        let figure = whole(1, 10.0, 10.0, 1900, 0);
        assert_eq!(figure.runs_per_constraint_point(), None);
        let text = whole_report(&[figure], "anvil-window benchmark --whole", "2026-01-02", "tt_025C_1v80", "ngspice-45", true);
        assert!(text.contains("| n/a | 1.00 |"), "{text}");
        assert!(text.contains("| Runs per constraint point | 16 | no points | not measured |"), "{text}");
        assert!(text.contains("| Speed-up of 2 workers over 1 | 1.8 | not run | not measured |"), "{text}");
    }

    #[test]
    fn records_that_differ_are_named() {
        let rows = [whole(1, 10.0, 10.0, 1900, 10), whole(2, 6.0, 11.0, 1900, 10)];
        let same = whole_report(&rows, "anvil-window benchmark --whole", "2026-01-02", "tt_025C_1v80", "ngspice-45", true);
        assert!(same.contains("are byte-identical"), "{same}");
        let differ = whole_report(&rows, "anvil-window benchmark --whole", "2026-01-02", "tt_025C_1v80", "ngspice-45", false);
        assert!(differ.contains("are not byte-identical"), "{differ}");
    }

    #[test]
    fn process_cpu_time_moves() {
        let before = cpu_seconds().unwrap();
        let mut sum = 0u64;
        for i in 0..20_000_000u64 {
            sum = sum.wrapping_add(i * i);
        }
        assert!(sum > 0 && cpu_seconds().unwrap() > before);
    }

    #[test]
    fn no_runs_shows_no_share() {
        let mut figures = figures();
        figures.slews = vec![SlewFigure { slew_ns: 0.5, runs: 0, seconds: 0.0, analysis_seconds: 0.0, points: 0 }];
        figures.constraints.clear();
        let text = format(&figures);
        assert!(text.contains("| 0.5 | 0 | NaN | NaN | NaN | n/a |"), "{text}");
    }

    #[test]
    fn dates() {
        assert_eq!(civil_date(0), "1970-01-01");
        assert_eq!(civil_date(11_016), "2000-02-29");
        assert_eq!(civil_date(11_017), "2000-03-01");
        assert_eq!(civil_date(19_722), "2023-12-31");
    }
}

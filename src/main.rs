use anvil_window::bench::Context;
use anvil_window::cells::Catalogue;
use anvil_window::kit::{self, Corner, Kit};
use anvil_window::liberty::{self, parse::Group, view, Library};
use anvil_window::measure::characterise::{self, Grid, Grids};
use anvil_window::measure::flop::{Start, Style};
use anvil_window::measure::history;
use anvil_window::spice::session::{RunFolder, Session};
use anvil_window::spice::Cache;
use anvil_window::{method, pending, report, validate};
use anyhow::{bail, Context as _, Result};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::time::Instant;

#[derive(Parser)]
#[command(name = "anvil-window", about = "Transistor-level timing of sky130_fd_sc_hd sequential cells, written as Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Measure cells at a corner and write one Liberty fragment per cell
    Characterise {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// cells by full or short name, comma separated (every cell of cells.toml when absent)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// worker threads, one ngspice run each (the available cores when absent)
        #[arg(long)]
        jobs: Option<usize>,
        /// a sample: the delay tables and these constraint tables (pin/timing_type/kind), written
        /// under build/sample, where merge does not look
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// a sample of the delay tables alone, written under build/sample
        #[arg(long, conflicts_with = "tables")]
        delay_only: bool,
    },
    /// Join the fragments into the library users read
    Merge {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
    },
    /// Compare every written table with direct runs at unseen points
    Validate {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// cells by full or short name, comma separated (every cell of cells.toml when absent)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// the Liberty to check (the merged build/liberty/anvil_CORNER.lib when absent)
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// largest time step of every run, ps
        #[arg(long, default_value_t = 2, value_parser = clap::value_parser!(u32).range(1..=2))]
        step_ps: u32,
        /// exactly this many points per table, one of them in the last interval of each axis
        #[arg(long)]
        per_table: Option<usize>,
        /// check the setup and hold tables only
        #[arg(long)]
        constraints_only: bool,
        /// the unseen points alone, without the search under the Liberty's driver waveforms
        #[arg(long)]
        unseen_only: bool,
        /// where the report goes (build/reports/validate_CORNER.md when absent)
        #[arg(long)]
        report: Option<PathBuf>,
        #[arg(long)]
        jobs: Option<usize>,
        /// another seed gives a score, not the gate
        #[arg(long)]
        seed: Option<u64>,
    },
    /// Constraint tables from a clocked start against the DC operating point, never written to the Liberty
    History {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// cells by full or short name, comma separated (every cell of cells.toml when absent)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// tables as pin/timing_type/kind, comma separated (every constraint table when absent)
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// only the first grid points of each table, row by row, for a trial
        #[arg(long)]
        points: Option<usize>,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Print the deck of a cached point
    Deck { key: String },
    /// Print a cell's netlist as the benches draw it
    Netlist { cell: String },
    /// Print the method hash of each cell, or check the committed fragments against the tree
    Hash {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        check: bool,
    },
    /// Time the session layer and the dfxtp_2 flow on this machine
    Benchmark {
        /// also characterise dfxtp_2 whole on 1 and 2 workers (tens of minutes)
        #[arg(long)]
        whole: bool,
    },
    /// Check the pending list: no accuracy gate, and every listed miss within its table bound
    Pending {
        #[arg(long)]
        check: PathBuf,
    },
}

struct KitGrids {
    lib: Group,
    file: String,
}

impl Grids for KitGrids {
    fn grid(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<Grid> {
        kit::shipped_grid(&self.lib, &self.file, cell, pin, related_pin, timing_type, kind)
    }
}

struct Setup {
    root: PathBuf,
    kit: Kit,
    corner: Corner,
    catalogue: Catalogue,
    header: view::Header,
    grids: KitGrids,
    ngspice: String,
    run: RunFolder,
}

fn setup(corner: &str) -> Result<Setup> {
    let root = std::env::current_dir()?;
    if !root.join("cells.toml").is_file() {
        bail!("run from the project's root: {} has no cells.toml", root.display());
    }
    let corner = Corner::parse(corner)?;
    let kit = Kit::from_env()?;
    let catalogue = Catalogue::read(&root.join("cells.toml"))?;
    catalogue.check_kit(&kit)?;
    let file = kit.liberty(&corner);
    let text = std::fs::read_to_string(&file).with_context(|| format!("reading the kit's Liberty {}", file.display()))?;
    let file = file.display().to_string();
    let lib = liberty::parse::parse(&text, &file)?;
    let header = view::header(&lib, &file)?;
    if (header.seconds_per_time_unit - 1e-9).abs() > 1e-15 || (header.farads_per_capacitance_unit - 1e-12).abs() > 1e-18 {
        bail!("{file}: only ns and pF libraries are read");
    }
    let grids = KitGrids { lib, file };

    // every grid and p a cell takes, before any run
    for cell in &catalogue.cell {
        for d in &cell.delay {
            grids.grid(&cell.name, &d.pin, &d.related_pin, &d.timing_type, d.kinds()[0])?;
        }
        for c in &cell.constraint {
            for arc in &c.arcs {
                grids.grid(&cell.name, &c.pin, &c.related_pin, &arc.timing_type, arc.table_kind())?;
            }
        }
    }

    let run = RunFolder::claim(&root.join("build").join("run"))?;
    let ngspice = Session::open(0, &run.path().join("version"))?.version().to_string();
    Ok(Setup { root, kit, corner, catalogue, header, grids, ngspice, run })
}

/// The nearest folder at or above the working folder that holds `cells.toml`.
fn project_root() -> Result<PathBuf> {
    let work = std::env::current_dir().context("cannot read the working folder")?;
    match work.ancestors().find(|folder| folder.join("cells.toml").is_file()) {
        Some(root) => Ok(root.to_path_buf()),
        None => bail!("no cells.toml in {} or any folder above it; run from inside the project", work.display()),
    }
}

fn context(s: &Setup) -> Result<Context> {
    let cache = Cache::open(&s.root.join("build").join("cache"))?;
    Context::new(s.root.clone(), s.kit.clone(), s.corner.clone(), characterise::thresholds(&s.header), cache, s.run.path().to_path_buf(), s.catalogue.clone(), s.ngspice.clone())
}

fn pool(jobs: Option<usize>) -> Result<rayon::ThreadPool> {
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    Ok(rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?)
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

fn characterise(corner: &str, cells: &[String], jobs: Option<usize>, tables: &[String], delay_only: bool) -> Result<()> {
    let constraints = if delay_only {
        characterise::Constraints::None
    } else if tables.is_empty() {
        characterise::Constraints::All
    } else {
        characterise::Constraints::Only(tables.to_vec())
    };
    let sample = match &constraints {
        characterise::Constraints::All => String::new(),
        characterise::Constraints::Only(tables) => format!(" --tables {}", tables.join(",")),
        characterise::Constraints::None => " --delay-only".to_string(),
    };
    let s = setup(corner)?;
    let ctx = context(&s)?;
    let rows = pending::read(&s.root.join("signoff").join("pending"))?;
    let lef = std::fs::read_to_string(s.kit.lef())?;
    let chosen: Vec<_> = if cells.is_empty() { s.catalogue.cell.iter().collect() } else { cells.iter().map(|c| s.catalogue.get(c)).collect::<Result<_>>()? };
    let pool = pool(jobs)?;
    let mut unlisted = Vec::new();
    for cell in chosen {
        let started = Instant::now();
        let area = view::lef_area(&lef, &cell.name)?;
        let bar = anvil_window::progress::Bar::start(cell.short(), 0);
        bar.activate();
        let result = pool.install(|| characterise::characterise(&ctx, cell, &s.grids, area, &constraints, &|key| pending::lists(&rows, key)));
        bar.finish();
        let result = result?;
        let inputs = method::inputs(&s.root, &s.kit, &s.corner.process, &s.ngspice, cell, &s.grids.lib, &s.grids.file)?;
        let library = Library {
            name: format!("anvil_{}", s.corner.name),
            comment: std::iter::once(format!("generated by: anvil-window characterise --corner {} --cells {}{sample}", s.corner.name, cell.name))
                .chain(method::comment(&inputs))
                .collect(),
            waveforms: characterise::waveforms(cell, &result.record.calibrations),
            cells: vec![result.cell],
        };
        let text = liberty::write::write_library(&s.header, &library);
        // a sample goes where merge and validate never take it for the whole cell
        let out = if sample.is_empty() { s.root.join("build") } else { s.root.join("build").join("sample") };
        write(&out.join("liberty").join(&s.corner.name).join(format!("{}.lib", cell.name)), &text)?;
        write(&out.join("results").join(&s.corner.name).join(format!("{}.json", cell.name)), &serde_json::to_string_pretty(&result.record)?)?;
        write(&out.join("reports").join(format!("criteria_{}_{}.md", cell.short(), s.corner.name)), &report::criteria(&result.record, &s.corner.name))?;
        for d in &result.record.delays {
            println!("{} {}->{}: {}x{} grid, worst check {:.2} of the bound{}", cell.name, d.related_pin, d.pin, d.index_1.len(), d.index_2.len(), d.worst_check.iter().cloned().fold(0.0, f64::max), if d.limited { ", stopped by a refinement limit" } else { "" });
        }
        for c in &result.record.constraints {
            println!("{} {} {} {:?}: {}x{} grid{}", cell.name, c.pin, c.timing_type, c.edge, c.index_1.len(), c.index_2.len(), if c.limited { ", stopped by a refinement limit" } else { "" });
        }
        for (arc, whole) in result.record.delays.iter().map(|d| (format!("{}->{}", d.related_pin, d.pin), &d.whole)).chain(result.record.constraints.iter().map(|c| (format!("{} {} {:?}", c.pin, c.timing_type, c.edge), &c.whole))) {
            for interval in whole {
                println!("{} {arc}: {} interval {} to {} left whole at the point limit; validate places a point in it", cell.name, interval.axis, interval.low, interval.high);
            }
        }
        for miss in &result.record.misses {
            println!("miss {}: {}", miss.key, miss.error);
            if !pending::lists(&rows, &miss.key) {
                unlisted.push(miss.key.clone());
            }
        }
        println!(
            "{}: {} runs, {} from the cache, {:.1} s",
            cell.name,
            ctx.runs.load(std::sync::atomic::Ordering::Relaxed),
            ctx.hits.load(std::sync::atomic::Ordering::Relaxed),
            started.elapsed().as_secs_f64()
        );
        print!("{}", anvil_window::progress::TALLY.summary().table());
    }
    if !unlisted.is_empty() {
        bail!("{} arcs missed and are not in signoff/pending: {}", unlisted.len(), unlisted.join(", "));
    }
    Ok(())
}

fn merge(corner: &str) -> Result<()> {
    let root = std::env::current_dir()?;
    let corner = Corner::parse(corner)?;
    let catalogue = Catalogue::read(&root.join("cells.toml"))?;
    let rows = pending::read(&root.join("signoff").join("pending"))?;
    let mut fragments = Vec::new();
    for cell in &catalogue.cell {
        let fresh = root.join("build").join("liberty").join(&corner.name).join(format!("{}.lib", cell.name));
        let committed = root.join("liberty").join(&corner.name).join(format!("{}.lib", cell.name));
        let path = if fresh.is_file() { fresh } else { committed };
        if !path.is_file() {
            if pending::lists_cell(&rows, &cell.name, &corner) {
                println!("{}: no fragment; the cell is pending in signoff/pending", cell.name);
                continue;
            }
            bail!("{}: no fragment in build/liberty or liberty, and no row of signoff/pending holds the cell itself (plan:cell:CELL or NAME:liberty:CELL/CORNER/present)", cell.name);
        }
        println!("{}: {}", cell.name, path.strip_prefix(&root).unwrap_or(&path).display());
        fragments.push((path.display().to_string(), std::fs::read_to_string(&path)?));
    }
    let name = format!("anvil_{}", corner.name);
    let text = liberty::write::merge(&fragments, &name, &[format!("generated by: anvil-window merge --corner {}", corner.name)])?;
    write(&root.join("build").join("liberty").join(format!("{name}.lib")), &text)
}

struct ValidateArgs {
    corner: String,
    cells: Vec<String>,
    liberty: Option<PathBuf>,
    step_ps: u32,
    per_table: Option<usize>,
    constraints_only: bool,
    unseen_only: bool,
    report: Option<PathBuf>,
    jobs: Option<usize>,
    seed: Option<u64>,
}

fn run_validate(args: ValidateArgs) -> Result<()> {
    let options = validate::Options {
        seed: args.seed.unwrap_or(validate::SEED),
        style: Style { start: Start::Clocked, max_step: Some(f64::from(args.step_ps) * 1e-12) },
        per_table: args.per_table,
        constraints_only: args.constraints_only,
        drive: !args.unseen_only,
    };
    options.check()?;
    let s = setup(&args.corner)?;
    let ctx = context(&s)?;
    let rows = pending::read(&s.root.join("signoff").join("pending"))?;

    // library and cells
    let path = args.liberty.clone().unwrap_or_else(|| PathBuf::from("build").join("liberty").join(format!("anvil_{}.lib", s.corner.name)));
    let full = s.root.join(&path);
    let text = std::fs::read_to_string(&full).with_context(|| format!("reading {}{}", full.display(), if args.liberty.is_none() { "; run merge first" } else { "" }))?;
    let library = liberty::write::read_library(&liberty::parse::parse(&text, &full.display().to_string())?, &full.display().to_string())?;
    let scope: Vec<String> = if args.cells.is_empty() { s.catalogue.cell.iter().map(|c| c.name.clone()).collect() } else { args.cells.iter().map(|c| s.catalogue.get(c).map(|spec| spec.name.clone())).collect::<Result<_>>()? };
    let mut sources = Vec::new();
    let mut hashes = Vec::new();
    for cell in library.cells.iter().filter(|c| scope.contains(&c.name)) {
        sources.push((cell.name.clone(), validate::source(&s.root, &s.corner.name, &cell.name)?));
        hashes.push((cell.name.clone(), method::hash(&s.root, &s.kit, &s.corner.process, &s.ngspice, s.catalogue.get(&cell.name)?, &s.grids.lib, &s.grids.file)?));
    }
    if sources.is_empty() {
        bail!("{} holds none of the cells asked for", path.display());
    }

    let bar = anvil_window::progress::Bar::start("validate", 0);
    bar.activate();
    let outcome = pool(args.jobs)?.install(|| anvil_window::progress::validating(|| validate::validate(&ctx, &s.catalogue, &library, &s.grids, &rows, &scope, &sources, &options)));
    bar.finish();
    let outcome = outcome?;
    let command = std::iter::once("anvil-window".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let header = validate::Header { corner: &s.corner.name, command: &command, library: &path.display().to_string(), options: &options, hashes: &hashes };
    let text = validate::report(&outcome, &header);
    let report = args.report.unwrap_or_else(|| PathBuf::from("build").join("reports").join(format!("validate_{}.md", s.corner.name)));
    write(&s.root.join(&report), &text)?;
    print!("{text}");
    if !outcome.passes() {
        bail!("the unseen-point gate is not met");
    }
    Ok(())
}

fn history(corner: &str, cells: &[String], selection: &history::Selection, jobs: Option<usize>) -> Result<()> {
    let s = setup(corner)?;
    let ctx = context(&s)?;
    let chosen: Vec<_> = if cells.is_empty() { s.catalogue.cell.iter().collect() } else { cells.iter().map(|c| s.catalogue.get(c)).collect::<Result<_>>()? };
    let arcs = history::chosen(&chosen, selection)?;
    let mut command = format!("anvil-window history --corner {}", s.corner.name);
    if !cells.is_empty() {
        command.push_str(&format!(" --cells {}", cells.join(",")));
    }
    if !selection.tables.is_empty() {
        command.push_str(&format!(" --tables {}", selection.tables.join(",")));
    }
    if let Some(points) = selection.points {
        command.push_str(&format!(" --points {points}"));
    }

    let pool = pool(jobs)?;
    let started = Instant::now();
    let mut tables = Vec::new();
    let mut hashes = Vec::new();
    for cell in chosen {
        let mine: Vec<_> = arcs.iter().filter(|(c, _, _)| c.name == cell.name).map(|(_, c, arc)| (*c, *arc)).collect();
        if mine.is_empty() {
            continue;
        }
        tables.extend(pool.install(|| history::measure(&ctx, cell, &mine, &s.grids, selection))?);
        hashes.push((cell.name.clone(), method::hash(&s.root, &s.kit, &s.corner.process, &s.ngspice, cell, &s.grids.lib, &s.grids.file)?));
    }
    let text = history::report(&s.corner.name, &command, &hashes, &tables);
    write(&s.root.join("reports").join(format!("history_{}.md", s.corner.name)), &text)?;
    print!("{text}");
    println!(
        "{} runs, {} from the cache, {:.1} s",
        ctx.runs.load(std::sync::atomic::Ordering::Relaxed),
        ctx.hits.load(std::sync::atomic::Ordering::Relaxed),
        started.elapsed().as_secs_f64()
    );
    let failed: usize = tables.iter().map(|t| t.failures.len()).sum();
    if failed > 0 {
        bail!("{failed} runs of the history figure failed");
    }
    Ok(())
}

fn hash(corner: &str, check: bool) -> Result<()> {
    let s = setup(corner)?;
    let folder = s.root.join("liberty").join(&s.corner.name);
    let rows = if check { pending::read(&s.root.join("signoff").join("pending"))? } else { Vec::new() };
    let mut bad = Vec::new();
    for cell in &s.catalogue.cell {
        let inputs = method::inputs(&s.root, &s.kit, &s.corner.process, &s.ngspice, cell, &s.grids.lib, &s.grids.file)?;
        let expected = method::combine(&inputs);
        if !check {
            println!("{} {expected}", cell.name);
            for (name, hash) in &inputs {
                println!("  {hash} {name}");
            }
            continue;
        }
        let path = folder.join(format!("{}.lib", cell.name));
        if !path.is_file() && pending::lists_cell(&rows, &cell.name, &s.corner) {
            println!("{}: no committed fragment; the cell is pending in signoff/pending", cell.name);
            continue;
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: no committed fragment {}", cell.name, path.display()))?;
        let listed = method::written_inputs(&text).with_context(|| path.display().to_string())?;
        let Some(committed) = method::written(&text) else {
            bad.push(format!("{}: {} names no method hash", cell.name, path.display()));
            continue;
        };

        // the list must give the hash it stands beside, or it cannot name what moved
        if !listed.is_empty() && method::combine(&listed) != committed {
            bad.push(format!("{}: the inputs {} lists do not give its method hash {committed}", cell.name, path.display()));
        } else if committed == expected {
            println!("{}: method hash matches the tree", cell.name);
        } else if listed.is_empty() {
            bad.push(format!("{}: committed {committed}, tree {expected}; {} lists no inputs, so the one that moved is unknown", cell.name, path.display()));
        } else {
            bad.push(format!("{}: committed {committed}, tree {expected}; {}", cell.name, method::moved(&listed, &inputs).join(", ")));
        }
    }
    if !bad.is_empty() {
        bail!("committed fragments do not match the tree:\n{}", bad.join("\n"));
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Characterise { corner, cells, jobs, tables, delay_only } => characterise(&corner, &cells, jobs, &tables, delay_only),
        Command::Merge { corner } => merge(&corner),
        Command::Validate { corner, cells, liberty, step_ps, per_table, constraints_only, unseen_only, report, jobs, seed } => run_validate(ValidateArgs { corner, cells, liberty, step_ps, per_table, constraints_only, unseen_only, report, jobs, seed }),
        Command::History { corner, cells, tables, points, jobs } => history(&corner, &cells, &history::Selection { tables, points }, jobs),
        Command::Deck { key } => project_root()
            .and_then(|root| Cache::open_existing(&root.join("build").join("cache")))
            .and_then(|cache| cache.deck(&key))
            .map(|deck| print!("{deck}")),
        Command::Hash { corner, check } => hash(&corner, check),
        Command::Benchmark { whole } => setup("tt_025C_1v80").and_then(|s| {
            let inputs = anvil_window::benchmark::Inputs {
                root: s.root.clone(),
                kit: s.kit.clone(),
                corner: s.corner.clone(),
                thresholds: characterise::thresholds(&s.header),
                catalogue: s.catalogue.clone(),
                ngspice: s.ngspice.clone(),
                grids: &s.grids,
            };
            anvil_window::benchmark::run(&inputs, whole).map(|_| ())
        }),
        Command::Netlist { cell } => Kit::from_env().and_then(|kit| anvil_window::bench::netlist::dut_subckt(&kit, &cell)).map(|text| print!("{text}")),
        Command::Pending { check } => pending::read(&check).and_then(|rows| {
            let refused = pending::refusals(&rows);
            for refusal in &refused {
                println!("{}:{}: {} {}", check.display(), refusal.row.line, refusal.row.key, refusal.why);
            }
            if refused.is_empty() {
                println!("{}: {} rows, no accuracy gate, every listed miss within its table bound", check.display(), rows.len());
                Ok(())
            } else {
                bail!("{} rows may not stand on the pending list", refused.len())
            }
        }),
    };
    if let Err(error) = result {
        eprintln!("error: {error:#}");
        std::process::exit(1);
    }
}

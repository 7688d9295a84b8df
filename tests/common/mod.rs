// Context, kit grids and plain ngspice runs shared by the simulation tests
#![allow(dead_code)]

use anvil_window::bench::Context;
use anvil_window::cells::Catalogue;
use anvil_window::kit::{Corner, Kit};
use anvil_window::liberty::{self, parse::Group, view};
use anvil_window::measure::characterise::Grid;
use anvil_window::spice::{session::Session, Cache};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

pub const CORNER: &str = "tt_025C_1v80";
pub const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_2";
pub const EDFXTP: &str = "sky130_fd_sc_hd__edfxtp_1";
/// Simulation threads a test may use.
pub const THREADS: usize = 2;

pub struct Setup {
    pub context: Context,
    pub catalogue: Catalogue,
    pub lib: Group,
    pub file: String,
    pub scratch: PathBuf,
}

impl Setup {
    /// The kit's shipped grid of one table, with its group's degradation percentage.
    pub fn grid(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Grid {
        anvil_window::kit::shipped_grid(&self.lib, &self.file, cell, pin, related_pin, timing_type, kind).unwrap_or_else(|error| panic!("shipped {timing_type} {kind} of {cell} {related_pin}->{pin}: {error:#}"))
    }
}

/// A fresh folder under the target folder, emptied first.
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}


/// A context built as the command line builds one, with its cache and run folders in a fresh scratch folder.
pub fn setup(name: &str) -> Setup {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let scratch = scratch(name);
    let corner = Corner::parse(CORNER).unwrap();
    let kit = Kit::from_env().expect("the kit under $PDK_ROOT");
    let catalogue = Catalogue::read(&root.join("cells.toml")).unwrap();
    let path = kit.liberty(&corner);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    let file = path.display().to_string();
    let lib = liberty::parse::parse(&text, &file).unwrap();
    let header = view::header(&lib, &file).unwrap();
    let ngspice = Session::open(0, &scratch.join("version")).unwrap().version().to_string();
    let cache = Cache::open(&scratch.join("cache")).unwrap();
    let context = Context::new(root, kit, corner, anvil_window::measure::characterise::thresholds(&header), cache, scratch.join("run"), catalogue.clone(), ngspice).unwrap();
    Setup { context, catalogue, lib, file, scratch }
}

pub fn pool() -> rayon::ThreadPool {
    rayon::ThreadPoolBuilder::new().num_threads(THREADS).build().unwrap()
}

/// Runs `deck` with `ngspice -b` in `folder`, beside a .spiceinit holding the kit's settings.
/// Returns standard output and error together.
pub fn batch(folder: &Path, deck: &str) -> String {
    std::fs::create_dir_all(folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(folder.join("deck.spice"), deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg("deck.spice").current_dir(folder).output().expect("ngspice must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice -b failed in {}:\n{text}", folder.display());
    for line in text.lines() {
        let lower = line.to_lowercase();
        if lower.contains("timestep too small") || lower.contains("singular matrix") || lower.contains("could not find") {
            panic!("ngspice -b in {}: {line}", folder.display());
        }
    }
    text
}

/// Runs every deck with `ngspice -b`, at most two at a time, in its own folder under `folder`.
pub fn batch_all(folder: &Path, decks: &[String]) -> Vec<String> {
    let next = Mutex::new(0usize);
    let outputs: Mutex<Vec<Option<String>>> = Mutex::new(vec![None; decks.len()]);
    std::thread::scope(|scope| {
        for _ in 0..THREADS {
            scope.spawn(|| loop {
                let index = {
                    let mut next = next.lock().unwrap();
                    *next += 1;
                    *next - 1
                };
                if index >= decks.len() {
                    break;
                }
                let text = batch(&folder.join(format!("deck-{index}")), &decks[index]);
                outputs.lock().unwrap()[index] = Some(text);
            });
        }
    });
    outputs.into_inner().unwrap().into_iter().map(|text| text.expect("a deck was never run")).collect()
}

/// A `meas` result: Some(value), or None where ngspice reports that the measurement failed.
/// Any other absence is a test failure.
pub fn measured(text: &str, name: &str) -> Option<f64> {
    if let Some(line) = text.lines().find(|line| line.split_whitespace().next() == Some(name) && line.contains('=')) {
        let value = line.split('=').nth(1).and_then(|rest| rest.split_whitespace().next()).unwrap_or("");
        return Some(value.parse().unwrap_or_else(|_| panic!("unparsed measurement line {line:?}")));
    }
    let failed = text.lines().any(|line| line.split_whitespace().take(3).collect::<Vec<_>>() == ["meas", "tran", name] && line.trim_end().ends_with("failed!"));
    assert!(failed, "ngspice printed neither a value nor a failure for {name}:\n{text}");
    None
}

/// A measurement that must succeed.
pub fn required(text: &str, name: &str) -> f64 {
    measured(text, name).unwrap_or_else(|| panic!("measurement {name} failed:\n{text}"))
}

/// Puts `block` in front of the deck's `.end` line.
pub fn before_end(deck: &str, block: &str) -> String {
    let at = deck.rfind("\n.end").expect("the deck has no .end line");
    format!("{}\n{block}{}", &deck[..at], &deck[at..])
}

/// A case past its limit stays in as a listed miss: it passes only while signoff/pending lists
/// it by key and its error stays within the table bound, and a listed case that meets its limit
/// fails, so the row is taken out. All three figures are in ps.
pub fn listed_miss(key: &str, error: f64, limit: f64, table_bound: f64, figures: &str) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff").join("pending");
    let rows = anvil_window::pending::read(&path).unwrap_or_else(|error| panic!("{error:#}"));
    match anvil_window::pending::listed_miss(&rows, key, error, limit, table_bound) {
        Ok(true) => println!("listed miss {key}: {figures}"),
        Ok(false) => {}
        Err(error) => panic!("{error:#} ({figures})"),
    }
}

/// Time at which a shape, given as times at rising shares of the swing, reaches `share`:
/// linear between its points, as a tool reads a driver waveform.
pub fn time_at(shares: &[f64], times: &[f64], share: f64) -> f64 {
    assert_eq!(shares.len(), times.len(), "a shape needs one time per share");
    let after = shares.partition_point(|s| *s < share).clamp(1, shares.len() - 1);
    let (v0, v1, t0, t1) = (shares[after - 1], shares[after], times[after - 1], times[after]);
    t0 + (t1 - t0) * (share - v0) / (v1 - v0)
}

/// The committed fragment of one cell at CORNER.
pub fn committed(cell: &str) -> liberty::Library {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty").join(CORNER).join(format!("{cell}.lib"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    let file = path.display().to_string();
    liberty::write::read_library(&liberty::parse::parse(&text, &file).unwrap(), &file).unwrap()
}

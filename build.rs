// Measurement hash: the sources that turn simulator samples into stored results
// (session, probe and crossings, decision rules, integration, edge and slew
// measurement). It enters every cache key, so a change here re-measures. Code
// that only chooses which points to run (searches, refinement, scheduling) is
// left out: each stored run stands on its own deck text. A file's unit tests,
// from its `#[cfg(test)]` module on, are left out too.
use sha2::{Digest, Sha256};
use std::fs;
use std::path::Path;

const MEASUREMENT_SOURCES: &[&str] = &[
    "src/spice/session.rs",
    "src/spice/probe.rs",
    "src/spice/ffi.rs",
    "src/measure/flop.rs",
    "src/measure/capacitance.rs",
    "src/bench/drive.rs",
    "src/bench/run.rs",
];

fn visit(path: &Path, files: &mut Vec<std::path::PathBuf>) {
    if path.is_dir() {
        let mut entries: Vec<_> = fs::read_dir(path).unwrap().map(|e| e.unwrap().path()).collect();
        entries.sort();
        for entry in entries {
            visit(&entry, files);
        }
    } else if path.is_file() {
        files.push(path.to_path_buf());
    }
}

/// The text before the unit-test module.
fn without_tests(text: &str) -> &str {
    match text.find("#[cfg(test)]\nmod tests {") {
        Some(at) => &text[..at],
        None => text,
    }
}

fn main() {
    let mut files = Vec::new();
    for source in MEASUREMENT_SOURCES {
        println!("cargo:rerun-if-changed={source}");
        visit(Path::new(source), &mut files);
    }
    let mut hasher = Sha256::new();
    for file in &files {
        hasher.update(file.to_string_lossy().as_bytes());
        hasher.update(without_tests(&fs::read_to_string(file).unwrap()).as_bytes());
    }
    let digest = hasher.finalize();
    let hex: String = digest.iter().map(|b| format!("{b:02x}")).collect();
    println!("cargo:rustc-env=ANVIL_MEASUREMENT_HASH={hex}");
}

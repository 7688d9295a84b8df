// `anvil-window deck KEY` finds the project's cache from any folder inside it, and creates nothing
use anvil_window::spice::Cache;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DECK: &str = "* stored point\nvin in 0 1.8\nr1 in 0 1k\n.end\n";

fn fresh(folder: PathBuf) -> PathBuf {
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// A project root holding our cells.toml and, when asked, a cache with one entry.
fn project(name: &str, cached: bool) -> PathBuf {
    let root = fresh(Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("deck-{name}-{}", std::process::id())));
    fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml"), root.join("cells.toml")).unwrap();
    if cached {
        Cache::open(&root.join("build").join("cache")).unwrap().put(&Cache::key(DECK), DECK, &1.0).unwrap();
    }
    root
}

fn deck(folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_anvil-window")).args(["deck", &Cache::key(DECK)]).current_dir(folder).output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

#[test]
fn deck_from_a_subfolder_reads_the_root_cache() {
    let root = project("sub", true);
    let inner = root.join("reports").join("inner");
    fs::create_dir_all(&inner).unwrap();
    let output = deck(&inner);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert_eq!(text(&output.stdout), DECK);
    assert!(!inner.join("build").exists() && !root.join("reports").join("build").exists());
}

#[test]
fn deck_without_a_cache_fails_and_creates_none() {
    let root = project("empty", false);
    let output = deck(&root);
    assert!(!output.status.success());
    let error = text(&output.stderr);
    assert!(error.contains("no cache folder") && error.contains(&root.join("build").join("cache").display().to_string()), "{error}");
    assert!(!root.join("build").exists());
}

#[test]
fn deck_outside_a_project_fails_and_creates_nothing() {
    // outside the source tree, so no cells.toml lies above it
    let outside = fresh(std::env::temp_dir().join(format!("anvil-deck-outside-{}", std::process::id())));
    assert!(outside.ancestors().all(|folder| !folder.join("cells.toml").exists()), "a cells.toml lies above {}", outside.display());
    let output = deck(&outside);
    assert!(!output.status.success());
    let error = text(&output.stderr);
    assert!(error.contains("no cells.toml in") && error.contains(&outside.display().to_string()), "{error}");
    assert_eq!(fs::read_dir(&outside).unwrap().count(), 0);
    fs::remove_dir_all(&outside).unwrap();
}

// The pending list as merge, validate and `pending --check` read it
mod common;

use anvil_window::liberty::Library;
use anvil_window::measure::characterise::{Grid, Grids};
use anvil_window::measure::flop::{Start, Style};
use anvil_window::validate;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SECOND: &str = "sky130_fd_sc_hd__dfxtp_1";

fn anvil(folder: &Path, arguments: &[&str]) -> (bool, String) {
    let Output { status, stdout, stderr } = Command::new(env!("CARGO_BIN_EXE_anvil-window")).args(arguments).current_dir(folder).output().unwrap();
    (status.success(), String::from_utf8_lossy(&stdout).into_owned() + &String::from_utf8_lossy(&stderr))
}

fn check(name: &str, text: &str) -> (bool, String) {
    let folder = common::scratch(&format!("pending-{name}"));
    std::fs::write(folder.join("pending"), text).unwrap();
    anvil(&folder, &["pending", "--check", "pending"])
}

// ---------------------------------------------------------------- pending --check

#[test]
fn accuracy_key_fails_the_check() {
    let (passed, text) = check("accuracy", "plan:cell:sky130_fd_sc_hd__dlxtn_1  not characterised yet\nanvil:accuracy:sky130_fd_sc_hd__dfxtp_2/D/setup_rising  3.1 ps over the 2 ps bound\n");
    assert!(!passed, "{text}");
    assert!(text.contains("pending:2: anvil:accuracy:sky130_fd_sc_hd__dfxtp_2/D/setup_rising"), "{text}");
    assert!(!text.contains("pending:1:"), "{text}");
}

#[test]
fn measured_error_in_a_reason_fails_the_check() {
    let (passed, text) = check("reason", "plan:arc:sky130_fd_sc_hd__dfxtp_2/D/setup_rising  3.1 ps over the 2 ps bound\n");
    assert!(!passed, "{text}");
    assert!(text.contains("pending:1:"), "{text}");

    let allowed = "plan:cell:sky130_fd_sc_hd__dlxtn_1  not characterised yet (issue 4)\n\
                   plan:budget:ci_two_cores  on 2 cores CI would take about 100 min against the 45 min of issue 2\n\
                   anvil:logic:sky130_fd_sc_hd__dfxtp_2  tool: signoff drives CLK from the wrong rail\n";
    let (passed, text) = check("allowed", allowed);
    assert!(passed, "{text}");
}

#[test]
fn listed_miss_past_the_table_bound_fails_the_check() {
    let (passed, text) = check("miss-past", "plan:miss:setup_against_dense_sweep  the worst error 2.04 ps lies past the test's 0.3 ps limit\n");
    assert!(!passed, "{text}");
    assert!(text.contains("pending:1: plan:miss:setup_against_dense_sweep"), "{text}");

    let (passed, text) = check("miss-delay", "plan:miss:sky130_fd_sc_hd__dfxtp_2/Q/rising_edge/cell_rise  error 3.1 ps (5.2%) at one point\n");
    assert!(!passed, "{text}");

    let (passed, text) = check("miss-inside", "plan:miss:setup_against_dense_sweep  the worst error 1.96 ps lies past the test's 0.3 ps limit\nplan:miss:sky130_fd_sc_hd__dfxtp_2/Q/rising_edge/cell_rise  error 3.1 ps (4.8%)\n");
    assert!(passed, "{text}");

    let (passed, text) = anvil(Path::new(env!("CARGO_MANIFEST_DIR")), &["pending", "--check", "signoff/pending"]);
    assert!(passed, "{text}");
}

#[test]
fn garbled_key_fails_the_check_with_its_line() {
    let (passed, text) = check("garbled", "plan:cell:sky130_fd_sc_hd__dlxtn_1  not built\nplan:cell:sky130_fd_sc_hd__inv_1//A  not built\n");
    assert!(!passed, "{text}");
    assert!(text.contains("pending:2"), "{text}");
}

// ---------------------------------------------------------------- merge

/// A project folder with dfxtp_2 alone, its committed fragment, and a second cell that has none.
fn project(name: &str, pending: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = common::scratch(&format!("merge-{name}"));
    let cells = std::fs::read_to_string(root.join("cells.toml")).unwrap();
    let start = cells.find(&format!("[[cell]]\nname = \"{}\"", common::DFXTP)).unwrap();
    let end = cells[start + 1..].find("\n[[cell]]\n").map_or(cells.len(), |at| start + 1 + at);
    let block = &cells[start..end];
    std::fs::write(folder.join("cells.toml"), format!("{block}\n{}", block.replace(common::DFXTP, SECOND))).unwrap();
    let fragments = folder.join("liberty").join(common::CORNER);
    std::fs::create_dir_all(&fragments).unwrap();
    let fragment = format!("{}.lib", common::DFXTP);
    std::fs::copy(root.join("liberty").join(common::CORNER).join(&fragment), fragments.join(&fragment)).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::fs::write(folder.join("signoff").join("pending"), pending).unwrap();
    folder
}

#[test]
fn merge_skips_a_cell_only_by_its_own_row() {
    for (name, row, skipped) in [
        ("cell", format!("plan:cell:{SECOND}  not characterised yet"), true),
        ("liberty", format!("anvil:liberty:{SECOND}/tt/present  left out"), true),
        ("longer", format!("plan:cell:{SECOND}6  not characterised yet"), false),
        ("arc", format!("plan:arc:{SECOND}/D/setup_rising  not characterised yet"), false),
        ("mode", format!("plan:cell:{SECOND}/scan  scan path not characterised yet"), false),
        ("corner", format!("anvil:liberty:{SECOND}/ss/present  left out"), false),
    ] {
        let folder = project(name, &format!("{row}\n"));
        let (passed, text) = anvil(&folder, &["merge", "--corner", common::CORNER]);
        assert_eq!(passed, skipped, "{row}:\n{text}");
        if skipped {
            assert!(folder.join("build").join("liberty").join(format!("anvil_{}.lib", common::CORNER)).is_file(), "{row}");
        } else {
            assert!(text.contains(&format!("{SECOND}: no fragment")), "{row}:\n{text}");
        }
    }
}

// ---------------------------------------------------------------- validate

struct NoGrids;

impl Grids for NoGrids {
    fn grid(&self, cell: &str, _: &str, _: &str, _: &str, _: &str) -> anyhow::Result<Grid> {
        anyhow::bail!("{cell} is written, and this test writes no cell")
    }
}

/// Tables of dfxtp_2 that validate reports as neither written nor listed, with no cell written.
fn unlisted(setup: &common::Setup, pending: &str) -> Vec<String> {
    let rows = anvil_window::pending::parse(pending, "pending").unwrap();
    let library = Library { name: "empty".into(), comment: vec![], waveforms: vec![], cells: vec![] };
    let options = validate::Options { seed: validate::SEED, style: Style { start: Start::Clocked, max_step: Some(2e-12) }, per_table: None, constraints_only: false, drive: true };
    let scope = vec![common::DFXTP.to_string()];
    let outcome = validate::validate(&setup.context, &setup.catalogue, &library, &NoGrids, &rows, &scope, &[], &options).unwrap();
    outcome.unlisted
}

#[test]
fn validate_exempts_only_the_listed_arc() {
    let setup = common::setup("pending-validate");
    let all = unlisted(&setup, "");
    let tables = |prefix: &str| all.iter().filter(|t| t.starts_with(&format!("{}/{prefix}", common::DFXTP))).cloned().collect::<Vec<_>>();
    let setup_tables = tables("D/setup_rising/");
    assert!(!setup_tables.is_empty() && setup_tables.len() < all.len(), "{all:?}");

    let cell = common::DFXTP;
    let rest: Vec<String> = all.iter().filter(|t| !setup_tables.contains(t)).cloned().collect();
    assert_eq!(unlisted(&setup, &format!("plan:arc:{cell}/D/setup_rising  not characterised yet\n")), rest);
    assert_eq!(unlisted(&setup, &format!("anvil:miss:{}/tt_025C_1v80  error 0.5 ps\n", setup_tables[0])), all.iter().filter(|t| **t != setup_tables[0]).cloned().collect::<Vec<_>>());
    assert_eq!(unlisted(&setup, &format!("plan:cell:{cell}2  not characterised yet\n")), all);
    assert_eq!(unlisted(&setup, &format!("plan:cell:{cell}/scan  not characterised yet\n")), all);
    assert_eq!(unlisted(&setup, &format!("plan:arc:{cell}/D  not characterised yet\n")), all);
    assert!(unlisted(&setup, &format!("plan:cell:{cell}  not characterised yet\n")).is_empty());
    assert!(unlisted(&setup, &format!("anvil:liberty:{cell}/tt/present  left out\n")).is_empty());
}

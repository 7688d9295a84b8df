// cells.toml checked against the kit before any run, and hash --check naming what moved
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_2";
const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_4";

fn copy(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::copy(from, to).unwrap();
    }
}

/// A copy of the project's method tree in a fresh folder, its cells.toml edited.
fn tree(name: &str, edit: &dyn Fn(&str) -> String) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("statement-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for item in ["benches", "src", "Cargo.lock", "signoff"] {
        copy(&root.join(item), &folder.join(item));
    }
    let text = std::fs::read_to_string(root.join("cells.toml")).unwrap();
    std::fs::write(folder.join("cells.toml"), edit(&text)).unwrap();
    folder
}

fn run(folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_anvil-window")).args(args).current_dir(folder).output().unwrap()
}

/// The error of a run that must fail.
fn refused(folder: &Path, args: &[&str]) -> String {
    let output = run(folder, args);
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success(), "accepted: {}{stderr}", String::from_utf8_lossy(&output.stdout));
    stderr
}

/// The line of `text` that holds `needle`, which must occur once.
fn line_holding(text: &str, needle: &str) -> usize {
    assert_eq!(text.matches(needle).count(), 1, "{needle}");
    text[..text.find(needle).unwrap()].matches('\n').count() + 1
}

fn cells_toml(folder: &Path) -> String {
    std::fs::read_to_string(folder.join("cells.toml")).unwrap()
}

#[test]
fn a_side_pin_the_cell_lacks_fails_with_its_line() {
    let folder = tree("side", &|text| text.replacen("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\" }", 1));
    let line = line_holding(&cells_toml(&folder), "side = { SCE = 0 }\npreamble");
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{line}: cell {DFXTP}: side pin SCE is not a port")), "{error}");
}

#[test]
fn an_extra_output_fails_with_its_line() {
    let folder = tree("output", &|text| text.replacen("outputs = [\"Q\"]", "outputs = [\"Q\", \"Q_N\"]", 1));
    let line = line_holding(&cells_toml(&folder), "\"Q_N\"");
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{line}: cell {DFXTP}: output Q_N is not an output of the cell")), "{error}");
}

#[test]
fn an_unknown_storage_node_fails_with_its_line() {
    let folder = tree("storage", &|text| text.replacen("\"a_634_159#\" = \"Q\"", "\"a_634_158#\" = \"Q\"", 1));
    let line = line_holding(&cells_toml(&folder), "a_634_158#");
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{line}: cell {DFXTP}: storage node a_634_158# is no net")), "{error}");
}

/// The statement of the first cell, dfxtp_2, up to the next cell.
fn first_cell(text: &str) -> &str {
    let start = text.find("[[cell]]").unwrap();
    let end = text[start + 1..].find("\n[[cell]]\n").map_or(text.len(), |at| start + 1 + at);
    &text[start..end]
}

#[test]
fn a_side_state_that_asserts_the_clear_fails_with_its_line() {
    let folder = tree("clear", &|text| text.replacen("side = { RESET_B = 1 }", "side = { RESET_B = 0 }", 1));
    let line = line_holding(&cells_toml(&folder), "RESET_B = 0");
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{line}: cell {DFRTP}: side state RESET_B=0 contradicts the function: it asserts the ff's clear (!RESET_B)")), "{error}");
}

#[test]
fn an_unknown_pin_of_dfrtp_4_fails_with_its_line() {
    let folder = tree("unknown", &|text| text.replacen("side = { RESET_B = 1 }", "side = { RESET_B = 1, SET_B = 1 }", 1));
    let line = line_holding(&cells_toml(&folder), ", SET_B = 1");
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{line}: cell {DFRTP}: side pin SET_B is not a port of its .subckt")), "{error}");
}

#[test]
fn a_cell_given_twice_fails() {
    let folder = tree("twice", &|text| format!("{text}\n{}", first_cell(text)));
    let text = cells_toml(&folder);
    let names: Vec<usize> = text.lines().enumerate().filter(|(_, line)| *line == format!("name = \"{DFXTP}\"")).map(|(index, _)| index + 1).collect();
    let [first, second] = names.as_slice() else { panic!("{names:?}") };
    let error = refused(&folder, &["hash"]);
    assert!(error.contains(&format!("cells.toml:{second}: cell {DFXTP} is given again (first at line {first})")), "{error}");
}

/// A fragment for every cell whose first comment is what `hash` prints for the tree as it stands.
fn fragment(folder: &Path) {
    let output = run(folder, &["hash"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let mut cells: Vec<(String, String)> = Vec::new();
    for line in stdout.lines() {
        match line.strip_prefix("  ") {
            Some(input) => cells.last_mut().expect("an input line before any cell").1.push_str(&format!("/* input {input} */\n")),
            None => {
                let (cell, hash) = line.split_once(' ').unwrap();
                cells.push((cell.to_string(), format!("/* generated by: anvil-window characterise --cells {cell} */\n/* method hash {hash} */\n")));
            }
        }
    }
    assert_eq!(cells.first().map(|(cell, _)| cell.as_str()), Some(DFXTP));
    for (cell, mut text) in cells {
        text.push_str("library (\"anvil_tt_025C_1v80\") {\n}\n");
        let path = folder.join("liberty").join("tt_025C_1v80").join(format!("{cell}.lib"));
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }
}

#[test]
fn hash_check_names_the_files_that_moved() {
    let folder = tree("moved", &|text| text.to_string());
    fragment(&folder);
    let output = run(&folder, &["hash", "--check"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let source = folder.join("src").join("cells.rs");
    let text = std::fs::read_to_string(&source).unwrap();
    std::fs::write(&source, format!("{text}\n")).unwrap();
    std::fs::write(folder.join("src").join("extra.rs"), "\n").unwrap();
    std::fs::remove_file(folder.join("benches").join("load_plain.sp")).unwrap();
    let error = refused(&folder, &["hash", "--check"]);
    assert!(error.contains("src/cells.rs changed, src/extra.rs added, benches/load_plain.sp removed"), "{error}");
    assert!(!error.contains("src/main.rs"), "{error}");

    // a listed hash altered by hand no longer gives the method hash
    let path = folder.join("liberty").join("tt_025C_1v80").join(format!("{DFXTP}.lib"));
    let text = std::fs::read_to_string(&path).unwrap();
    let line = text.lines().find(|line| line.ends_with(" src/main.rs */")).unwrap();
    let digit = if line.as_bytes()[9] == b'0' { "1" } else { "0" };
    let altered = format!("/* input {digit}{}", &line[10..]);
    std::fs::write(&path, text.replace(line, &altered)).unwrap();
    let error = refused(&folder, &["hash", "--check"]);
    assert!(error.contains("do not give its method hash"), "{error}");
}

#[test]
fn a_fragment_without_a_list_cannot_name_what_moved() {
    let folder = tree("unlisted", &|text| text.to_string());
    fragment(&folder);
    let path = folder.join("liberty").join("tt_025C_1v80").join(format!("{DFXTP}.lib"));
    let text = std::fs::read_to_string(&path).unwrap();
    let kept: String = text.lines().filter(|line| !line.starts_with("/* input ")).map(|line| format!("{line}\n")).collect();
    std::fs::write(&path, kept).unwrap();
    let output = run(&folder, &["hash", "--check"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    std::fs::write(folder.join("src").join("extra.rs"), "\n").unwrap();
    let error = refused(&folder, &["hash", "--check"]);
    assert!(error.contains("lists no inputs, so the one that moved is unknown"), "{error}");

    std::fs::write(&path, text.replacen("/* input ", "/* input 12 ", 1)).unwrap();
    let error = refused(&folder, &["hash", "--check"]);
    assert!(error.contains("is not 'input HASH NAME'"), "{error}");
}

#[test]
fn hash_check_passes_over_a_pending_cell_only() {
    // edfxtp_1 has no committed fragment: it passes while signoff/pending holds the cell, and
    // fails once the row is gone
    let folder = tree("pending", &|text| text.to_string());
    fragment(&folder);
    std::fs::remove_file(folder.join("liberty").join("tt_025C_1v80").join("sky130_fd_sc_hd__edfxtp_1.lib")).unwrap();
    let output = run(&folder, &["hash", "--check"]);
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("sky130_fd_sc_hd__edfxtp_1: no committed fragment; the cell is pending in signoff/pending"), "{stdout}");

    let path = folder.join("signoff").join("pending");
    let rows = std::fs::read_to_string(&path).unwrap();
    let kept: String = rows.lines().filter(|line| !line.starts_with("plan:cell:sky130_fd_sc_hd__edfxtp_1 ")).map(|line| format!("{line}\n")).collect();
    assert_ne!(kept, rows, "signoff/pending holds no row for edfxtp_1");
    std::fs::write(&path, kept).unwrap();
    let error = refused(&folder, &["hash", "--check"]);
    assert!(error.contains("sky130_fd_sc_hd__edfxtp_1: no committed fragment"), "{error}");
}

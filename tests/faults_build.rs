// Each fault patch of signoff/anvil.toml, planted in a copy of the project, builds and produces its output.
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

const CORNER: &str = "tt_025C_1v80";
const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_2";
/// Compile jobs of every nested cargo run.
const JOBS: &str = "2";
/// Untracked paths that a copy takes along when they exist.
const UNTRACKED: [&str; 9] = ["src", "benches", "tests", "signoff", "liberty", "cells.toml", "Cargo.toml", "Cargo.lock", "build.rs"];

/// The copies share one target folder, and so one output binary: a build and the copy
/// of its binary must not interleave with another copy's build.
static BUILD: Mutex<()> = Mutex::new(());
static ALONE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn work_folder() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("faults_build")
}

fn shared_target() -> PathBuf {
    work_folder().join("target")
}

fn cargo() -> String {
    std::env::var("CARGO").unwrap_or_else(|_| "cargo".into())
}

fn shown(output: &Output) -> String {
    format!("status {}\n--- stdout\n{}\n--- stderr\n{}", output.status, String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn run(command: &mut Command, what: &str) -> Output {
    command.output().unwrap_or_else(|error| panic!("{what}: cannot start: {error}"))
}

fn git_files(arguments: &[&str]) -> Vec<String> {
    let output = run(Command::new("git").arg("-C").arg(root()).args(["ls-files", "-z"]).args(arguments), "git ls-files");
    assert!(output.status.success(), "git ls-files in {} failed; a fault copy needs the project's git checkout\n{}", root().display(), shown(&output));
    String::from_utf8(output.stdout).expect("git ls-files printed a path that is not UTF-8").split('\0').filter(|path| !path.is_empty()).map(String::from).collect()
}

/// A fresh copy of the project with one fault patch applied.
fn patched_copy(fault: &str) -> PathBuf {
    let copy = work_folder().join(format!("{fault}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&copy);
    std::fs::create_dir_all(&copy).unwrap();

    // tracked files, and the untracked ones of the listed paths
    let mut files = git_files(&[]);
    let mut untracked = vec!["--others", "--exclude-standard", "--"];
    untracked.extend(UNTRACKED);
    files.extend(git_files(&untracked));
    files.sort();
    files.dedup();
    let mut copied = 0;
    for file in &files {
        let source = root().join(file);
        // a tracked file deleted in the working tree stays out
        if !source.is_file() {
            continue;
        }
        let target = copy.join(file);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        std::fs::copy(&source, &target).unwrap_or_else(|error| panic!("copying {}: {error}", source.display()));
        copied += 1;
    }
    assert!(copy.join("Cargo.toml").is_file() && copied > 10, "the copy of {} holds only {copied} files", root().display());

    let patch = root().join("tests").join("faults").join(format!("{fault}.patch"));
    let text = std::fs::read(&patch).unwrap_or_else(|error| panic!("reading {}: {error}", patch.display()));
    let mut child = Command::new("patch")
        .args(["-p1", "--forward", "--batch"])
        .current_dir(&copy)
        .stdin(std::process::Stdio::piped())
        .stdout(std::process::Stdio::piped())
        .stderr(std::process::Stdio::piped())
        .spawn()
        .unwrap_or_else(|error| panic!("patch: cannot start: {error}"));
    std::io::Write::write_all(child.stdin.as_mut().unwrap(), &text).unwrap();
    let output = child.wait_with_output().unwrap();
    assert!(output.status.success(), "{} does not apply to the copy\n{}", patch.display(), shown(&output));
    copy
}

/// Removes a copy once its test has passed; a failing test leaves it for a look.
fn remove(copy: &Path) {
    let _ = std::fs::remove_dir_all(copy);
}

fn nested_cargo(copy: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(cargo());
    command.args(arguments).current_dir(copy).env("CARGO_TARGET_DIR", shared_target()).env("CARGO_BUILD_JOBS", JOBS);
    command
}

/// Builds the copy and takes its binary out of the shared target folder.
fn build(copy: &Path) -> PathBuf {
    let _guard = BUILD.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let output = run(&mut nested_cargo(copy, &["build", "--release", "--locked"]), "cargo build");
    assert!(output.status.success(), "the patched copy in {} does not build\n{}", copy.display(), shown(&output));
    let binary = copy.join("anvil-window.bin");
    std::fs::copy(shared_target().join("release").join("anvil-window"), &binary).expect("the build left no anvil-window binary");
    binary
}

/// Runs the copy's binary from the copy's root.
fn anvil(binary: &Path, copy: &Path, arguments: &[&str]) -> Output {
    let output = run(Command::new(binary).args(arguments).current_dir(copy), "anvil-window");
    assert!(output.status.success(), "anvil-window {} failed in {}\n{}", arguments.join(" "), copy.display(), shown(&output));
    output
}

/// The `timing` groups of one pin in a Liberty text, each as its lines.
fn timing_groups(text: &str, cell: &str, pin: &str) -> Vec<String> {
    let cell_start = text.find(&format!("cell (\"{cell}\")")).or_else(|| text.find(&format!("cell ({cell})"))).unwrap_or_else(|| panic!("no cell {cell} in the merged Liberty"));
    let cell_text = &text[cell_start..];
    let pin_start = cell_text.find(&format!("pin (\"{pin}\")")).or_else(|| cell_text.find(&format!("pin ({pin})"))).unwrap_or_else(|| panic!("no pin {pin} in {cell}"));
    let pin_text = &cell_text[pin_start..];
    // the pin group ends where its braces close
    let mut depth = 0;
    let mut end = pin_text.len();
    for (index, character) in pin_text.char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = index;
                    break;
                }
            }
            _ => {}
        }
    }
    pin_text[..end].split("timing (").skip(1).map(String::from).collect()
}

#[test]
fn related_pin_d_merges_with_d_on_the_q_timing() {
    // the three copies share one target folder, so each test runs alone
    let _alone = ALONE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let fragments = root().join("liberty").join(CORNER);
    let committed: Vec<PathBuf> = std::fs::read_dir(&fragments)
        .map(|entries| entries.filter_map(|entry| entry.ok().map(|entry| entry.path())).filter(|path| path.extension().is_some_and(|e| e == "lib")).collect())
        .unwrap_or_default();
    assert!(!committed.is_empty(), "no committed Liberty fragment in {}; merge in the fault copy needs one (liberty/{CORNER}/{DFXTP}.lib)", fragments.display());

    let copy = patched_copy("related_pin_d");
    let binary = build(&copy);
    anvil(&binary, &copy, &["merge", "--corner", CORNER]);

    let merged = copy.join("build").join("liberty").join(format!("anvil_{CORNER}.lib"));
    let text = std::fs::read_to_string(&merged).unwrap_or_else(|error| panic!("merge wrote no {}: {error}", merged.display()));
    let timings = timing_groups(&text, DFXTP, "Q");
    assert!(!timings.is_empty(), "the merged Liberty has no timing group on {DFXTP} Q");
    for timing in &timings {
        assert!(timing.contains("related_pin : \"D\""), "a Q timing group of the fault build does not name related_pin D:\n{timing}");
    }
    remove(&copy);
}

/// The values of one table kind in a timing group's text, as written.
fn table_values(timing: &str, kind: &str) -> String {
    let start = timing.find(&format!("{kind} (")).unwrap_or_else(|| panic!("no {kind} in\n{timing}"));
    let values = timing[start..].find("values(").map(|at| start + at).unwrap_or_else(|| panic!("{kind} has no values"));
    timing[values..values + timing[values..].find(");").unwrap()].to_string()
}

#[test]
fn sdfrtp_1_constraints_swapped_merges_with_rise_and_fall_swapped() {
    let _alone = ALONE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    const SCAN: &str = "sky130_fd_sc_hd__sdfrtp_1";
    const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_4";
    let copy = patched_copy("sdfrtp_1_constraints_swapped");
    let binary = build(&copy);

    // No sdfrtp_1 fragment is committed yet, so dfrtp_4's stands in under its name: its D pin
    // carries the setup and hold groups that the patch must swap.
    let fragments = copy.join("liberty").join(CORNER);
    let stand_in = std::fs::read_to_string(fragments.join(format!("{DFRTP}.lib"))).expect("the committed dfrtp_4 fragment");
    assert!(!stand_in.contains(SCAN));
    std::fs::write(fragments.join(format!("{SCAN}.lib")), stand_in.replace(&format!("cell (\"{DFRTP}\")"), &format!("cell (\"{SCAN}\")"))).unwrap();
    anvil(&binary, &copy, &["merge", "--corner", CORNER]);

    let merged = std::fs::read_to_string(copy.join("build").join("liberty").join(format!("anvil_{CORNER}.lib"))).expect("merge wrote no library");
    let scan = timing_groups(&merged, SCAN, "D");
    let plain = timing_groups(&merged, DFRTP, "D");
    assert_eq!((scan.len(), plain.len()), (2, 2), "D has not its setup and hold groups");
    for (swapped, kept) in scan.iter().zip(&plain) {
        assert_ne!(table_values(kept, "rise_constraint"), table_values(kept, "fall_constraint"), "rise and fall are equal, so a swap shows nothing");
        assert_eq!(table_values(swapped, "rise_constraint"), table_values(kept, "fall_constraint"), "sdfrtp_1's rise_constraint is not dfrtp_4's fall:\n{swapped}");
        assert_eq!(table_values(swapped, "fall_constraint"), table_values(kept, "rise_constraint"), "sdfrtp_1's fall_constraint is not dfrtp_4's rise:\n{swapped}");
    }

    // the entry's build is this merge, and the arcs check judges it
    let path = root().join("signoff").join("anvil.toml");
    let config: toml::Value = toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let entry = config["fault"].as_array().unwrap().iter().find(|f| f.get("name").and_then(|n| n.as_str()) == Some("sdfrtp_1_constraints_swapped")).expect("no sdfrtp_1_constraints_swapped entry");
    assert_eq!(entry.get("build").and_then(|b| b.as_str()), Some("cargo run --release --locked --quiet -- merge --corner tt_025C_1v80"));
    assert_eq!(entry.get("fails").and_then(|f| f.as_str()), Some("arcs"));
    remove(&copy);
}

/// Runs `deck` with ngspice in `folder`, which holds the kit's settings as a `.spiceinit`.
fn ngspice(folder: &Path, name: &str, deck: &str) -> Output {
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\n").unwrap();
    std::fs::write(folder.join(name), deck).unwrap();
    run(Command::new("ngspice").args(["-b", name]).current_dir(folder), "ngspice")
}

/// A short capture of D high by dfxtp_2 drawn as `netlist`.
fn capture_deck(netlist_file: &str) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    format!(
        "* dfxtp_2 capture with the netlist under test
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist_file}
vpwr vpwr 0 1.8
vclk clk 0 pulse(0 1.8 0.5n 20p 20p 0.5n 1n)
vd d 0 pulse(0 1.8 0.2n 20p 20p 1n 2n)
xdut clk d 0 0 vpwr vpwr q {DFXTP}
.tran 10p 3n
.control
run
meas tran qmax max v(q)
.endc
.end
"
    )
}

fn error_lines(output: &Output) -> Vec<String> {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    text.lines().filter(|line| line.to_ascii_lowercase().contains("error")).map(String::from).collect()
}

/// The `command` and `says` of a `[[fault]]` entry in signoff/anvil.toml, with the command's
/// arguments after `cargo run ... --`; the entry must have no build step.
fn fault_command(name: &str) -> (Vec<String>, String) {
    let path = root().join("signoff").join("anvil.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    let config: toml::Value = toml::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let faults = config.get("fault").and_then(|f| f.as_array()).unwrap_or_else(|| panic!("{} has no [[fault]] entries", path.display()));
    let entry = faults.iter().find(|f| f.get("name").and_then(|n| n.as_str()) == Some(name)).unwrap_or_else(|| panic!("{} has no fault {name}", path.display()));
    assert!(entry.get("build").is_none(), "fault {name} has a build step, so it characterises again");
    let command = entry.get("command").and_then(|c| c.as_str()).unwrap_or_else(|| panic!("fault {name} has no command"));
    let says = entry.get("says").and_then(|c| c.as_str()).unwrap_or_else(|| panic!("fault {name} has no says"));
    let arguments = command.strip_prefix("cargo run --release --locked --quiet -- ").unwrap_or_else(|| panic!("fault {name} does not run the binary through cargo run: {command}"));
    (arguments.split_whitespace().map(String::from).collect(), says.to_string())
}

#[test]
fn x18_length_doubled_draws_two_devices_that_validate_misses() {
    let _alone = ALONE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let copy = patched_copy("x18_length_doubled");
    let binary = build(&copy);
    let netlist = String::from_utf8(anvil(&binary, &copy, &["netlist", DFXTP]).stdout).unwrap();

    // X18 as two series devices of L = 0.15 um between the same ends
    let devices: Vec<Vec<&str>> = netlist.lines().map(|line| line.split_whitespace().collect()).filter(|words: &Vec<&str>| words.first().is_some_and(|name| name.starts_with("X18"))).collect();
    assert_eq!(devices.len(), 2, "X18 is not drawn as two devices:\n{netlist}");
    for device in &devices {
        assert!(device.contains(&"l=150000u"), "{} is not drawn at l=150000u: {}", device[0], device.join(" "));
        assert!(device.contains(&"sky130_fd_pr__special_nfet_01v8"), "{} changed its model: {}", device[0], device.join(" "));
    }
    let (first, second) = (&devices[0], &devices[1]);
    assert_eq!((first[1], first[2], second[3]), ("a_381_47#", "a_27_47#", "a_466_413#"), "X18's outer ends moved");
    assert_eq!(first[3], second[1], "the two halves of X18 do not share their middle node");
    assert_eq!(second[2], "a_27_47#", "the second half of X18 has another gate");

    // the fault netlist simulates and still captures
    let folder = copy.join("deck");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("doubled.sub"), &netlist).unwrap();
    let output = ngspice(&folder, "doubled.sp", &capture_deck("doubled.sub"));
    assert!(output.status.success() && error_lines(&output).is_empty(), "the fault netlist stops ngspice\n{}", shown(&output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let qmax = stdout
        .lines()
        .find_map(|line| line.trim().strip_prefix("qmax").and_then(|rest| rest.trim_start().strip_prefix('=')).and_then(|rest| rest.split_whitespace().next()).and_then(|value| value.parse::<f64>().ok()))
        .unwrap_or_else(|| panic!("ngspice printed no qmax\n{}", shown(&output)));
    assert!(qmax > 1.5, "Q reached only {qmax} V after D high was clocked in");

    // one plain device of L = 0.30 um has no model bin, and the same deck must stop
    let plain = netlist.lines().filter(|line| !line.starts_with("X18b")).map(|line| if line.starts_with("X18a") { line.replace("x18_middle", "a_466_413#").replace("l=150000u", "l=300000u") } else { line.to_string() }).collect::<Vec<_>>().join("\n");
    std::fs::write(folder.join("long.sub"), plain + "\n").unwrap();
    let output = ngspice(&folder, "long.sp", &capture_deck("long.sub"));
    assert!(!output.status.success() || !error_lines(&output).is_empty(), "a plain X18 of L = 0.30 um ran without error, so the deck check above shows nothing\n{}", shown(&output));

    // the entry's own command on the copy: validate against the committed fragment
    let (arguments, says) = fault_command("x18_length_doubled");
    assert_eq!(arguments.first().map(String::as_str), Some("validate"), "the x18 command is not a validate run: {arguments:?}");
    let fragment = root().join("liberty").join(CORNER).join(format!("{DFXTP}.lib"));
    assert!(fragment.is_file(), "no committed fragment {}", fragment.display());
    let output = run(Command::new(&binary).args(&arguments).current_dir(&copy), "anvil-window validate");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("{text}");
    assert!(!output.status.success(), "validate passed on the patched netlist\n{}", shown(&output));
    assert!(text.contains(&says), "validate on the patched netlist did not print {says:?}\n{}", shown(&output));
    assert!(!text.contains("- run failed:"), "a validate run failed on the patched netlist\n{}", shown(&output));
    remove(&copy);
}

#[test]
fn bisection_failing_bracket_fails_the_search_tests() {
    let _alone = ALONE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let copy = patched_copy("bisection_failing_bracket");
    let _guard = BUILD.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let output = run(&mut nested_cargo(&copy, &["test", "--release", "--locked", "--lib", "measure::search"]), "cargo test");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "the search tests pass with the fault planted\n{}", shown(&output));
    // a compile error would fail too, and show nothing about the search
    assert!(stdout.contains("test result: FAILED"), "the search tests did not run to a result\n{}", shown(&output));
    assert!(stdout.lines().any(|line| line.starts_with("test measure::search::") && line.ends_with("FAILED")), "no search test failed\n{}", shown(&output));
    remove(&copy);
}

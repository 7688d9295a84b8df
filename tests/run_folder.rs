// Run folders held by an flock: a killed run, runs side by side, and the command line's own folder
use anvil_window::spice::session::{RunFolder, Session};
use std::fs::{self, File};
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

/// Tells the `holder` helper which base folder to claim in.
const HOLD_IN: &str = "ANVIL_TEST_HOLD_IN";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("run-folder-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// The child process of the tests below, started as this test binary with
/// `$ANVIL_TEST_HOLD_IN` set: claims a run folder there, opens a libngspice copy, prints the
/// folder and holds both until its standard input closes. In the suite itself, where the
/// variable is unset, it returns at once.
#[test]
fn holder() {
    let Some(base) = std::env::var_os(HOLD_IN) else { return };
    let base = PathBuf::from(base);
    let run = RunFolder::claim(&base).unwrap();
    let session = Session::open(0, run.path()).unwrap();
    println!("held {}", run.path().display());
    let mut rest = String::new();
    let _ = std::io::stdin().read_line(&mut rest);
    drop(session);
}

struct Holder {
    child: Child,
    input: Option<ChildStdin>,
    output: std::io::Lines<BufReader<ChildStdout>>,
    folder: PathBuf,
}

impl Holder {
    fn start(base: &Path) -> Holder {
        let mut child = Command::new(std::env::current_exe().unwrap())
            .args(["holder", "--exact", "--nocapture", "--test-threads", "1"])
            .env(HOLD_IN, base)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .unwrap();
        let input = child.stdin.take();
        let mut output = BufReader::new(child.stdout.take().unwrap()).lines();
        let folder = loop {
            match output.next() {
                Some(line) => {
                    // the harness prints the test's name on the same line first
                    if let Some((_, path)) = line.unwrap().split_once("held ") {
                        break PathBuf::from(path);
                    }
                }
                None => panic!("the holder ended before it held a run folder: {:?}", child.wait()),
            }
        };
        Holder { child, input, output, folder }
    }

    fn pid(&self) -> u32 {
        self.child.id()
    }

    /// Closes the holder's input, so it ends normally. Its output is read to the end,
    /// because the test harness fails a child whose last lines meet a closed pipe.
    fn finish(mut self) {
        drop(self.input.take());
        for line in self.output.by_ref() {
            line.unwrap();
        }
        assert!(self.child.wait().unwrap().success());
    }

    /// SIGKILL, so nothing of ours runs on the way out.
    fn kill(mut self) {
        self.child.kill().unwrap();
        self.child.wait().unwrap();
    }
}

/// True when another open file description holds the folder's lock.
fn locked(folder: &Path) -> bool {
    let file = File::options().read(true).write(true).open(folder.join("lock")).unwrap();
    match file.try_lock() {
        Ok(()) => false,
        Err(fs::TryLockError::WouldBlock) => true,
        Err(fs::TryLockError::Error(error)) => panic!("cannot try the lock of {}: {error}", folder.display()),
    }
}

fn names(base: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(base).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// The id of a process that has already ended.
fn dead_pid() -> u32 {
    let mut child = Command::new("true").spawn().unwrap();
    let pid = child.id();
    child.wait().unwrap();
    pid
}

#[test]
fn killed_run_leaves_nothing_that_stops_a_restart() {
    let base = scratch("killed").join("run");
    let first = Holder::start(&base);
    let folder = first.folder.clone();
    assert_eq!(folder, base.canonicalize().unwrap().join(first.pid().to_string()));
    assert!(folder.join("worker-0").join("libngspice.so").is_file());
    assert!(locked(&folder));

    first.kill();
    assert!(folder.is_dir(), "the killed run's folder stays until the next start");
    assert!(!locked(&folder), "the lock must die with the process");

    let second = Holder::start(&base);
    assert!(!folder.exists(), "the restart must remove the killed run's folder");
    assert_eq!(names(&base), vec![second.pid().to_string()]);
    second.finish();
}

#[test]
fn two_runs_side_by_side_keep_their_own_folders() {
    let base = scratch("side").join("run");
    let first = Holder::start(&base);
    let second = Holder::start(&base);
    assert_ne!(first.folder, second.folder);
    for holder in [&first, &second] {
        assert!(holder.folder.join("worker-0").join("libngspice.so").is_file(), "{}", holder.folder.display());
        assert!(locked(&holder.folder));
    }

    // a run that ended normally leaves its folder for the next start to remove
    let (ended, live) = (first.folder.clone(), second.folder.clone());
    first.finish();
    assert!(ended.is_dir() && !locked(&ended));
    let third = Holder::start(&base);
    assert!(!ended.exists());
    assert!(live.join("worker-0").join("ngspice.log").is_file());
    assert_eq!(names(&base), {
        let mut expected = vec![second.pid().to_string(), third.pid().to_string()];
        expected.sort();
        expected
    });
    second.kill();
    third.kill();
}

#[test]
fn unlocked_and_half_removed_folders_go_and_our_own_is_emptied() {
    let base = scratch("stale").join("run");
    let dead = base.join(dead_pid().to_string());
    let older = base.join("worker-0");
    let half = base.join(".removing-17-18");
    let own = base.join(std::process::id().to_string());
    for folder in [&dead, &older, &half, &own] {
        fs::create_dir_all(folder.join("worker-1")).unwrap();
        fs::write(folder.join("worker-1").join("ngspice.log"), "* left behind\n").unwrap();
    }
    fs::write(dead.join("lock"), "").unwrap();
    fs::write(base.join("notes.txt"), "not a run folder\n").unwrap();

    let run = RunFolder::claim(&base).unwrap();
    assert_eq!(run.path(), own.canonicalize().unwrap());
    assert_eq!(names(&base), vec![std::process::id().to_string(), "notes.txt".to_string()]);
    assert_eq!(names(&own), vec!["lock".to_string()]);
}

#[test]
fn a_live_folder_is_kept_when_its_lock_is_held() {
    let base = scratch("live").join("run");
    let live = base.join(dead_pid().to_string());
    fs::create_dir_all(&live).unwrap();
    let lock = File::create(live.join("lock")).unwrap();
    lock.lock().unwrap();
    let _run = RunFolder::claim(&base).unwrap();
    assert!(live.join("lock").is_file());
    drop(lock);
}

#[test]
fn our_folder_locked_elsewhere_fails_plainly() {
    let base = scratch("taken").join("run");
    let own = base.join(std::process::id().to_string());
    fs::create_dir_all(&own).unwrap();
    let lock = File::create(own.join("lock")).unwrap();
    lock.lock().unwrap();
    let error = format!("{:#}", RunFolder::claim(&base).err().unwrap());
    assert!(error.contains("stayed locked by another process") && error.contains(&own.display().to_string()), "{error}");
    drop(lock);
    assert!(RunFolder::claim(&base).is_ok());
}

#[test]
fn one_claim_per_folder_in_a_process() {
    let base = scratch("twice").join("run");
    let run = RunFolder::claim(&base).unwrap();
    let error = format!("{:#}", RunFolder::claim(&base).err().unwrap());
    assert!(error.contains("already holds the run folder"), "{error}");
    drop(run);
    assert!(RunFolder::claim(&base).is_ok());
}

/// A scratch project that `anvil-window hash` can run in: our cells.toml, and the
/// sources that the method hash reads.
fn project(name: &str) -> PathBuf {
    let root = scratch(name);
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    fs::copy(here.join("cells.toml"), root.join("cells.toml")).unwrap();
    for item in ["src", "benches", "Cargo.lock"] {
        std::os::unix::fs::symlink(here.join(item), root.join(item)).unwrap();
    }
    root
}

#[test]
fn the_command_line_runs_in_its_own_folder() {
    let root = project("command");
    let base = root.join("build").join("run");
    let dead = base.join(dead_pid().to_string());
    let older = base.join("version").join("worker-0");
    for folder in [&dead, &older] {
        fs::create_dir_all(folder).unwrap();
    }
    fs::write(dead.join("lock"), "").unwrap();
    let live = Holder::start(&base);

    let command = Command::new(env!("CARGO_BIN_EXE_anvil-window")).arg("hash").current_dir(&root).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap();
    let pid = command.id();
    let output = command.wait_with_output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && printed.contains("sky130_fd_sc_hd__dfxtp_2 "), "anvil-window hash: {printed}{}", String::from_utf8_lossy(&output.stderr));

    let own = base.canonicalize().unwrap().join(pid.to_string());
    assert!(own.join("version").join("worker-0").join("ngspice.log").is_file(), "{}", own.display());
    assert!(!dead.exists() && !base.join("version").exists());
    assert!(live.folder.join("worker-0").join("libngspice.so").is_file());
    let mut expected = vec![live.pid().to_string(), pid.to_string()];
    expected.sort();
    assert_eq!(names(&base), expected);
    live.kill();
}

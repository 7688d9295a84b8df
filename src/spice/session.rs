// One private libngspice copy per worker
use super::ffi::{Api, VecInfoAll, VecValuesAll};
use super::probe::{Rule, Trace};
use anyhow::{anyhow, bail, Context, Result};
use std::cell::RefCell;
use std::collections::HashSet;
use std::ffi::{CStr, CString};
use std::fs::{self, File, OpenOptions};
use std::io::Write;
use std::os::unix::ffi::OsStrExt;
use std::os::unix::fs::MetadataExt;
use std::os::raw::{c_char, c_int, c_void};
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex, MutexGuard};
use std::time::{Duration, Instant};

/// Where the library is taken from unless ANVIL_LIBNGSPICE names another file.
pub const LIBRARY: &str = "/usr/local/lib/libngspice.so";

/// The kit's own settings, sent before any circuit.
pub const SETTINGS: &[&str] = &["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"];

#[derive(Clone, Debug, PartialEq)]
pub enum AlterValue {
    Scalar(f64),
    /// (time, value) pairs of a PWL source
    Pwl(Vec<(f64, f64)>),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tran {
    pub step: f64,
    pub stop: f64,
    /// largest step, from `coarse.until` on where a coarse schedule is given
    pub max_step: f64,
    pub coarse: Option<Coarse>,
}

/// A larger largest step before `until`, held by the step callback: ngspice's own `tmax`
/// is one value for the whole run.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Coarse {
    pub until: f64,
    pub max_step: f64,
}

impl Tran {
    pub fn line(&self) -> String {
        let largest = self.coarse.map_or(self.max_step, |coarse| coarse.max_step.max(self.max_step));
        format!("tran {:e} {:e} 0 {:e}", self.step, self.simulated_stop(), largest)
    }

    /// With the step callback in place, ngspice cuts the last step short of its end time by a
    /// hair and then fails with "timestep too small" one step later, so every run is given
    /// four more steps and halted once it passes `stop`.
    fn simulated_stop(&self) -> f64 {
        self.stop + 4.0 * self.max_step
    }

    /// The step schedule as a deck comment, so that a cache key tells the two schedules apart.
    pub fn schedule(&self) -> String {
        match self.coarse {
            Some(coarse) => format!("* largest step {:e} s until {:e} s, then {:e} s (step callback)\n", coarse.max_step, coarse.until, self.max_step),
            None => String::new(),
        }
    }

    /// The step the callback allows from `time`, given the step ngspice proposes.
    pub fn limit(&self, time: f64, proposed: f64) -> f64 {
        match self.coarse {
            Some(coarse) if time + proposed > coarse.until => proposed.min((coarse.until - time).max(self.max_step)),
            _ => proposed,
        }
    }
}

// Callback state

/// Shared between the controlling thread and ngspice's callbacks, which reach
/// it through the user pointer. It is boxed so that its address never moves.
struct Shared {
    state: Mutex<State>,
    changed: Condvar,
}

#[derive(Default)]
struct State {
    log: Option<File>,
    /// log lines that fail the current operation
    failures: Vec<String>,
    /// every line of the current command, when asked for
    capture: Option<Vec<String>>,
    dead: bool,
    thread_running: bool,
    thread_exits: u64,
    /// when the background thread last reported its end
    thread_ended: Option<Instant>,
    probe: Option<Probe>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Outcome {
    Running,
    Decided,
    Overrun,
    Missing,
}

struct Probe {
    tran: Tran,
    keys: Vec<String>,
    columns: Vec<usize>,
    scale: usize,
    ready: bool,
    trace: Trace,
    rule: RulePointer,
    max_points: usize,
    outcome: Outcome,
}

/// The run's rule, borrowed for the duration of one transient. `transient`
/// clears it under the lock before it returns, so the callbacks never see a
/// dangling pointer.
struct RulePointer(*mut (dyn Rule + 'static));
unsafe impl Send for RulePointer {}

impl Shared {
    fn lock(&self) -> MutexGuard<'_, State> {
        self.state
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    /// Condvar::wait_while gives up at the first wake-up once the lock is
    /// poisoned, so the loop is written out here.
    fn wait_while<'a>(
        &self,
        mut state: MutexGuard<'a, State>,
        waiting: impl Fn(&State) -> bool,
    ) -> MutexGuard<'a, State> {
        while waiting(&state) {
            state = self
                .changed
                .wait(state)
                .unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        state
    }
}

impl State {
    fn stop_wanted(&self) -> bool {
        let settled = self
            .probe
            .as_ref()
            .is_some_and(|probe| probe.outcome != Outcome::Running);
        settled || self.dead || !self.failures.is_empty()
    }

    fn log_line(&mut self, line: &str) {
        if let Some(log) = self.log.as_mut() {
            // a full disk must not stop the simulator, and the run's own checks still apply
            let _ = writeln!(log, "{line}");
        }
    }
}

/// True for a line that must fail the operation that printed it.
fn is_failure(text: &str) -> bool {
    let lower = text.trim_start().to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("cannot recover")
        || lower.contains("cannot execute")
        || lower.contains("simulation(s) aborted")
        || lower.contains("simulation not started")
}

/// True once a run has come to its stop time. ngspice ends a transient within 100 units in
/// the last place of it, so the same test is used here.
fn reached(end: f64, stop: f64) -> bool {
    end >= stop || (end > 0.0 && stop.to_bits() - end.to_bits() <= 100)
}

/// Vector name as compared: lower case, v(x) as x, i(x) as x#branch.
fn vector_key(name: &str) -> String {
    let lower = name.trim().to_ascii_lowercase();
    if let Some(inner) = lower
        .strip_prefix("v(")
        .and_then(|rest| rest.strip_suffix(')'))
    {
        inner.trim().to_string()
    } else if let Some(inner) = lower
        .strip_prefix("i(")
        .and_then(|rest| rest.strip_suffix(')'))
    {
        format!("{}#branch", inner.trim())
    } else {
        lower
    }
}

unsafe fn shared<'a>(user: *mut c_void) -> &'a Shared {
    &*(user as *const Shared)
}

unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        String::new()
    } else {
        CStr::from_ptr(pointer).to_string_lossy().into_owned()
    }
}

/// Runs a callback body. A panic must not unwind into C, so it fails the current run instead.
fn guarded(user: *mut c_void, name: &str, body: impl FnOnce(&Shared)) -> c_int {
    if user.is_null() {
        return 0;
    }
    let shared = unsafe { shared(user) };
    if let Err(panic) = catch_unwind(AssertUnwindSafe(|| body(shared))) {
        let message = panic
            .downcast_ref::<&str>()
            .map(|text| text.to_string())
            .or_else(|| panic.downcast_ref::<String>().cloned())
            .unwrap_or_default();
        let _ = catch_unwind(AssertUnwindSafe(|| {
            shared.state.clear_poison();
            let mut state = shared.lock();
            let line = format!("panic in {name} callback: {message}");
            state.log_line(&line);
            state.failures.push(line);
            shared.changed.notify_all();
        }));
    }
    0
}

unsafe extern "C" fn on_char(line: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    let line = text(line);
    guarded(user, "SendChar", |shared| {
        let mut state = shared.lock();
        state.log_line(&line);
        let content = line
            .strip_prefix("stdout ")
            .or_else(|| line.strip_prefix("stderr "))
            .unwrap_or(&line);
        if let Some(capture) = state.capture.as_mut() {
            capture.push(content.to_string());
        }
        if is_failure(content) {
            if content.to_ascii_lowercase().contains("cannot recover") {
                state.dead = true;
            }
            // The background thread runs on for a few steps after a run is decided, until
            // bg_halt reaches it, and may meet the end-time failure of the step callback
            // there. The trace stopped growing at the decision, so such a line is logged only.
            let decided = state.probe.as_ref().is_some_and(|probe| probe.outcome == Outcome::Decided);
            if decided && !state.dead {
                state.log_line("* the line above came after the run was decided and is not counted");
                return;
            }
            state.failures.push(content.to_string());
            shared.changed.notify_all();
        }
    })
}

unsafe extern "C" fn on_status(_status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_exit(
    status: c_int,
    _immediate: bool,
    quit: bool,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    guarded(user, "ControlledExit", |shared| {
        let mut state = shared.lock();
        let line = format!("ngspice asked to be detached (status {status}, quit {quit})");
        state.log_line(&line);
        state.dead = true;
        state.failures.push(line);
        shared.changed.notify_all();
    })
}

unsafe extern "C" fn on_data(
    values: *mut VecValuesAll,
    _count: c_int,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    guarded(user, "SendData", |shared| {
        let mut state = shared.lock();
        let failed = !state.failures.is_empty();
        let Some(probe) = state.probe.as_mut() else {
            return;
        };
        if failed || probe.outcome != Outcome::Running || !probe.ready || values.is_null() {
            return;
        }
        let all = unsafe { &*values };
        let value = |column: usize| -> Option<f64> {
            if column >= all.count.max(0) as usize {
                return None;
            }
            unsafe {
                let entry = *all.values.add(column);
                (!entry.is_null()).then(|| (*entry).real)
            }
        };

        // a point that lacks a watched vector fails the run rather than leave a gap in the trace
        let Some(time) = value(probe.scale) else {
            let line = format!("accepted point {} carries no time", probe.trace.time.len() + 1);
            state.failures.push(line);
            shared.changed.notify_all();
            return;
        };
        let mut point = Vec::with_capacity(probe.columns.len());
        let mut absent = None;
        for (&column, name) in probe.columns.iter().zip(&probe.trace.names) {
            match value(column) {
                Some(sample) => point.push(sample),
                None => {
                    absent = Some(name.clone());
                    break;
                }
            }
        }
        if let Some(name) = absent {
            state.failures.push(format!("accepted point at {time:e} s carries no value of {name}"));
            shared.changed.notify_all();
            return;
        }
        probe.trace.time.push(time);
        for (series, sample) in probe.trace.values.iter_mut().zip(point) {
            series.push(sample);
        }

        if probe.trace.time.len() > probe.max_points {
            probe.outcome = Outcome::Overrun;
        } else if time >= probe.tran.stop {
            probe.outcome = Outcome::Decided;
        } else if unsafe { (*probe.rule.0).decided(&probe.trace) } {
            probe.outcome = Outcome::Decided;
        }
        if probe.outcome != Outcome::Running {
            shared.changed.notify_all();
        }
    })
}

/// Holds the fine step from the schedule's switch time on; ngspice proposes the step in `delta`.
unsafe extern "C" fn on_sync(time: f64, delta: *mut f64, _last: f64, _redo: c_int, _id: c_int, _place: c_int, user: *mut c_void) -> c_int {
    guarded(user, "GetSyncData", |shared| {
        let state = shared.lock();
        let Some(probe) = state.probe.as_ref() else {
            return;
        };
        if !delta.is_null() {
            unsafe { *delta = probe.tran.limit(time, *delta) };
        }
    })
}

unsafe extern "C" fn on_init_data(info: *mut VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    guarded(user, "SendInitData", |shared| {
        let mut state = shared.lock();
        let Some(probe) = state.probe.as_mut() else {
            return;
        };
        if info.is_null() {
            return;
        }
        let all = unsafe { &*info };
        let mut names = Vec::new();
        for index in 0..all.count.max(0) as usize {
            let vector = unsafe { *all.vectors.add(index) };
            let name = if vector.is_null() {
                String::new()
            } else {
                unsafe { text((*vector).name) }
            };
            names.push(vector_key(&name));
        }

        let mut missing = Vec::new();
        let scale = names.iter().position(|name| name == "time");
        let mut columns = Vec::new();
        for (key, watched) in probe.keys.iter().zip(&probe.trace.names) {
            match names.iter().position(|name| name == key) {
                Some(column) => columns.push(column),
                None => missing.push(watched.clone()),
            }
        }
        if scale.is_none() {
            missing.push("time".into());
        }

        if missing.is_empty() {
            probe.scale = scale.unwrap_or(0);
            probe.columns = columns;
            probe.ready = true;
        } else {
            probe.outcome = Outcome::Missing;
            let line = format!("watched vector not in the plot: {} (the plot holds: {})", missing.join(", "), names.join(", "));
            state.log_line(&line);
            state.failures.push(line);
            shared.changed.notify_all();
        }
    })
}

unsafe extern "C" fn on_background(exited: bool, _id: c_int, user: *mut c_void) -> c_int {
    guarded(user, "BGThreadRunning", |shared| {
        let mut state = shared.lock();
        state.thread_running = !exited;
        if exited {
            state.thread_exits += 1;
            state.thread_ended = Some(Instant::now());
        }
        shared.changed.notify_all();
    })
}

// Session

/// ngSpice_nospiceinit crashes when it is called before ngSpice_Init in the
/// ngspice 45 library here, and ngSpice_Init then sources `.spiceinit` from the
/// working folder, or else from the home folder that getpwuid gives for the real
/// user id. `$HOME` plays no part, so a file in the user database's home is read
/// even when `HOME` is unset or points elsewhere. These are the two places.
pub fn spiceinit_places() -> Result<Vec<PathBuf>> {
    let work = std::env::current_dir().context("cannot read the working folder")?;
    Ok(vec![work.join(".spiceinit"), user_home()?.join(".spiceinit")])
}

/// The home folder of the real user id in the user database.
pub fn user_home() -> Result<PathBuf> {
    let user = unsafe { libc::getuid() };
    let mut entry: libc::passwd = unsafe { std::mem::zeroed() };
    let mut found: *mut libc::passwd = std::ptr::null_mut();
    let mut buffer: Vec<c_char> = vec![0; 4096];
    loop {
        let status = unsafe { libc::getpwuid_r(user, &mut entry, buffer.as_mut_ptr(), buffer.len(), &mut found) };
        if status == libc::ERANGE && buffer.len() < 1 << 20 {
            buffer.resize(buffer.len() * 2, 0);
            continue;
        }
        if status != 0 {
            bail!("cannot read user {user} from the user database: {}", std::io::Error::from_raw_os_error(status));
        }
        break;
    }
    // ngspice 45 takes pw_dir without a null check, so a missing entry is refused here
    if found.is_null() || entry.pw_dir.is_null() {
        bail!("user {user} has no entry in the user database, so the home folder libngspice reads is unknown");
    }
    let home = unsafe { CStr::from_ptr(entry.pw_dir) };
    Ok(PathBuf::from(std::ffi::OsStr::from_bytes(home.to_bytes())))
}

/// We refuse to start while a `.spiceinit` lies where ngSpice_Init reads one,
/// so that no stray setting enters a run.
fn refuse_spiceinit() -> Result<()> {
    for place in spiceinit_places()? {
        if place.exists() {
            let shown = place.canonicalize().unwrap_or(place);
            bail!("libngspice would read {} at start; move it away (the kit's settings are sent as commands)", shown.display());
        }
    }
    Ok(())
}

/// Worker folders whose library copy is open in this process. A second dlopen of
/// the same file would return the same copy and share its global state.
static OPEN_FOLDERS: Mutex<Option<HashSet<PathBuf>>> = Mutex::new(None);

/// One private copy of libngspice in `run_root/worker-N`, holding at most one bench.
pub struct Session {
    api: Option<Api>,
    shared: Box<Shared>,
    folder: PathBuf,
    version: String,
    loaded: bool,
    load_failed: bool,
    thread_stuck: bool,
    runs: usize,
}

impl Session {
    pub fn open(worker: usize, run_root: &Path) -> Result<Session> {
        Session::open_in(run_root, &format!("worker-{worker}"))
    }

    /// Opens a private copy in `run_root/name`.
    pub fn open_in(run_root: &Path, name: &str) -> Result<Session> {
        let started = Instant::now();
        let source = std::env::var_os("ANVIL_LIBNGSPICE")
            .map(PathBuf::from)
            .unwrap_or_else(|| PathBuf::from(LIBRARY));
        if !source.is_file() {
            bail!("libngspice not found at {}", source.display());
        }
        let folder = run_root.join(name);
        fs::create_dir_all(&folder)
            .with_context(|| format!("cannot create {}", folder.display()))?;
        let folder = folder
            .canonicalize()
            .with_context(|| format!("cannot resolve {}", folder.display()))?;

        {
            let mut open = OPEN_FOLDERS
                .lock()
                .unwrap_or_else(|poisoned| poisoned.into_inner());
            let open = open.get_or_insert_with(HashSet::new);
            if !open.insert(folder.clone()) {
                bail!(
                    "{} already holds an open libngspice copy in this process",
                    folder.display()
                );
            }
        }
        let shared = Box::new(Shared {
            state: Mutex::new(State::default()),
            changed: Condvar::new(),
        });
        let mut session = Session {
            api: None,
            shared,
            folder,
            version: String::new(),
            loaded: false,
            load_failed: false,
            thread_stuck: false,
            runs: 0,
        };
        session.start(&source)?;
        stats::opened(started.elapsed());
        Ok(session)
    }

    fn start(&mut self, source: &Path) -> Result<()> {
        // Copy beside and rename, so a copy still mapped elsewhere keeps its old file.
        let library = self.folder.join("libngspice.so");
        let partial = self.folder.join("libngspice.so.partial");
        fs::copy(source, &partial).with_context(|| {
            format!("cannot copy {} to {}", source.display(), partial.display())
        })?;
        fs::rename(&partial, &library)
            .with_context(|| format!("cannot rename {}", partial.display()))?;

        let log_path = self.folder.join("ngspice.log");
        let log = OpenOptions::new()
            .create(true)
            .append(true)
            .open(&log_path)
            .with_context(|| format!("cannot open {}", log_path.display()))?;
        {
            let mut state = self.shared.lock();
            state.log = Some(log);
            state.log_line(&format!(
                "* open {} from {}",
                library.display(),
                source.display()
            ));
        }

        refuse_spiceinit()?;
        let api = Api::open(&library).with_context(|| format!("{} is not a usable libngspice", source.display()))?;
        let user = &*self.shared as *const Shared as *mut c_void;
        unsafe {
            (api.init)(
                Some(on_char),
                Some(on_status),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_background),
                user,
            );
        }
        let mut id: c_int = 0;
        unsafe {
            (api.init_sync)(None, None, Some(on_sync), &mut id, user);
        }
        self.api = Some(api);
        self.check("ngSpice_Init")?;

        for setting in SETTINGS {
            self.command(setting)?;
        }
        self.version = self.read_version()?;
        Ok(())
    }

    fn read_version(&mut self) -> Result<String> {
        self.shared.lock().capture = Some(Vec::new());
        let sent = self.command("version");
        let lines = self.shared.lock().capture.take().unwrap_or_default();
        sent?;
        for line in &lines {
            let words = line.trim_matches(|c: char| c == '*' || c.is_whitespace());
            if let Some(word) = words
                .split_whitespace()
                .find(|word| word.starts_with("ngspice-"))
            {
                return Ok(word.to_string());
            }
        }
        bail!("`version` printed no ngspice version: {lines:?}")
    }

    fn api(&self) -> Result<&Api> {
        match &self.api {
            Some(api) if !self.is_dead() => Ok(api),
            _ => bail!(
                "libngspice copy in {} is dead; open a new one",
                self.folder.display()
            ),
        }
    }

    /// Starts an operation: failures seen so far belong to an earlier one.
    fn begin(&self, marker: Option<&str>) {
        let mut state = self.shared.lock();
        state.failures.clear();
        if let Some(marker) = marker {
            state.log_line(marker);
        }
    }

    /// Fails with the log lines that failed the operation, if any.
    fn check(&self, what: &str) -> Result<()> {
        let state = self.shared.lock();
        if state.failures.is_empty() && !state.dead {
            return Ok(());
        }
        let mut lines = state.failures.clone();
        if state.dead && lines.is_empty() {
            lines.push("ngspice asked to be detached".into());
        }
        bail!(
            "{what} failed in {}:\n  {}",
            self.folder.display(),
            lines.join("\n  ")
        )
    }

    /// Sends one command and fails on any error line it printed.
    pub fn command(&mut self, command: &str) -> Result<()> {
        self.begin(None);
        self.send(command)?;
        self.check(command)
    }

    fn send(&self, command: &str) -> Result<()> {
        let api = self.api()?;
        let line = CString::new(command)
            .map_err(|_| anyhow!("command contains a NUL byte: {command:?}"))?;
        self.shared.lock().log_line(&format!("> {command}"));
        let status = unsafe { (api.command)(line.as_ptr() as *mut c_char) };
        if status != 0 {
            let mut state = self.shared.lock();
            state
                .failures
                .push(format!("ngSpice_Command returned {status} for {command:?}"));
        }
        Ok(())
    }

    /// Loads the bench circuit. One bench per copy: every further circuit in the
    /// same copy loads more slowly, so a second load is refused.
    pub fn load(&mut self, deck: &str) -> Result<()> {
        if self.loaded {
            bail!(
                "a bench is already loaded in {}; open a new copy for another",
                self.folder.display()
            );
        }
        self.loaded = true;
        self.load_failed = true;

        let mut lines = Vec::new();
        for (number, line) in deck.lines().enumerate() {
            lines.push(
                CString::new(line)
                    .map_err(|_| anyhow!("deck line {} contains a NUL byte", number + 1))?,
            );
        }
        let mut pointers: Vec<*mut c_char> = lines
            .iter()
            .map(|line| line.as_ptr() as *mut c_char)
            .collect();
        pointers.push(std::ptr::null_mut());

        let api = self.api()?;
        self.begin(Some(&format!("* load ({} lines)", lines.len())));
        let started = Instant::now();
        let status = unsafe { (api.circ)(pointers.as_mut_ptr()) };
        stats::loaded(started.elapsed());
        if status != 0 {
            self.shared
                .lock()
                .failures
                .push(format!("ngSpice_Circ returned {status}"));
        }
        self.check("loading the deck")?;
        self.load_failed = false;
        Ok(())
    }

    pub fn alter(&mut self, changes: &[(String, AlterValue)]) -> Result<()> {
        for (name, value) in changes {
            let command = match value {
                AlterValue::Scalar(value) => format!("alter {name} = {value:e}"),
                AlterValue::Pwl(points) => {
                    let pairs: Vec<String> = points
                        .iter()
                        .map(|(time, value)| format!("{time:e} {value:e}"))
                        .collect();
                    format!("alter @{name}[pwl] = [ {} ]", pairs.join(" "))
                }
            };
            self.command(&command)?;
        }
        Ok(())
    }

    /// Runs a transient in ngspice's background thread and halts it as soon as
    /// `rule` decides. A run past `max_points` accepted points is an error.
    pub fn transient(
        &mut self,
        tran: &Tran,
        watch: &[String],
        rule: &mut dyn Rule,
        max_points: usize,
    ) -> Result<Trace> {
        if !self.loaded || self.load_failed {
            bail!("no bench loaded in {}", self.folder.display());
        }
        self.api()?;
        self.runs += 1;
        let command = format!("bg_{}", tran.line());

        let rule: *mut (dyn Rule + '_) = rule;
        // Lifetime erased here and cleared below before return.
        let rule: *mut (dyn Rule + 'static) = unsafe { std::mem::transmute(rule) };
        let exits_before = {
            let mut state = self.shared.lock();
            state.failures.clear();
            state.log_line(&format!("* run {}: {command}", self.runs));
            state.probe = Some(Probe {
                tran: *tran,
                keys: watch.iter().map(|name| vector_key(name)).collect(),
                columns: Vec::new(),
                scale: 0,
                ready: false,
                trace: Trace::new(watch),
                rule: RulePointer(rule),
                max_points,
                outcome: Outcome::Running,
            });
            state.thread_ended = None;
            state.thread_exits
        };

        let mut timer = stats::Timer::start();
        let waited = self
            .send(&command)
            .and_then(|()| self.wait_for_thread(exits_before));
        let probe = {
            let mut state = self.shared.lock();
            timer.analysis = state.thread_ended.map(|ended| ended.saturating_duration_since(timer.sent));
            state.probe.take()
        };
        timer.points = probe.as_ref().map_or(0, |probe| probe.trace.time.len());
        waited?;

        if !self.is_dead() {
            self.send("destroy all")?;
        }
        let Some(probe) = probe else {
            bail!("probe state lost during run {}", self.runs)
        };
        self.check(&format!("transient run {} ({})", self.runs, tran.line()))?;
        match probe.outcome {
            Outcome::Overrun => bail!(
                "transient run {} ({}) passed {} accepted points and was halted",
                self.runs,
                tran.line(),
                max_points
            ),
            Outcome::Missing => bail!("transient run {}: a watched vector is missing", self.runs),
            Outcome::Running | Outcome::Decided => {}
        }
        if !probe.ready {
            bail!(
                "transient run {} ({}) sent no vectors",
                self.runs,
                tran.line()
            );
        }
        if probe.outcome == Outcome::Running && !reached(probe.trace.end(), tran.stop) {
            bail!(
                "transient run {} ({}) stopped at {:e} s, before its end time, and its rule never halted it",
                self.runs,
                tran.line(),
                probe.trace.end()
            );
        }
        Ok(probe.trace)
    }

    /// Waits for the background thread to end, halting it once the run is decided or failed.
    fn wait_for_thread(&mut self, exits_before: u64) -> Result<()> {
        let ended = |state: &State| state.thread_exits > exits_before;
        {
            let state = self.shared.wait_while(self.shared.lock(), |state| {
                !ended(state) && !state.stop_wanted()
            });
            if ended(&state) {
                return Ok(());
            }
        }

        self.send("bg_halt")?;
        let state = self.shared.lock();
        if state
            .failures
            .iter()
            .any(|line| line.to_ascii_lowercase().contains("couldn't stop"))
        {
            drop(state);
            self.thread_stuck = true;
            self.shared.lock().dead = true;
            return self.check(&format!("halting run {}", self.runs));
        }
        // bg_halt returns once ngspice has flagged the thread as exited, so the
        // exit callback follows at once.
        let _state = self
            .shared
            .wait_while(state, |state| !ended(state) && state.thread_running);
        Ok(())
    }

    /// The ngspice version string (for example `ngspice-45`), part of every cache key.
    pub fn version(&self) -> &str {
        &self.version
    }

    /// False after ControlledExit or a stuck background thread.
    pub fn is_dead(&self) -> bool {
        self.thread_stuck || self.shared.lock().dead
    }

    /// True while the copy can take runs: alive and, once loaded, with a good bench.
    pub fn is_usable(&self) -> bool {
        !self.is_dead() && !self.load_failed
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        // dlclose leaves ngspice's heap behind, so the circuit is freed first.
        // This cut the growth per kit load from about 21 MB to 5 MB.
        if self.loaded
            && !self.thread_stuck
            && !self.shared.lock().thread_running
            && !self.is_dead()
        {
            let _ = self.send("remcirc");
        }
        if let Some(api) = self.api.take() {
            if self.thread_stuck || self.shared.lock().thread_running {
                // The background thread may still call back into this state, so
                // the copy and its state are leaked rather than unmapped under it.
                std::mem::forget(api);
                let shared = std::mem::replace(
                    &mut self.shared,
                    Box::new(Shared {
                        state: Mutex::new(State::default()),
                        changed: Condvar::new(),
                    }),
                );
                Box::leak(shared);
            } else {
                // The detached background thread returns through library code after
                // its last callback, so let it leave before unmapping.
                std::thread::sleep(Duration::from_millis(50));
                let _ = api.close();
            }
        }
        let mut open = OPEN_FOLDERS
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        if let Some(open) = open.as_mut() {
            open.remove(&self.folder);
        }
    }
}

// Run folders

/// The lock file that marks a run folder as live.
const LOCK: &str = "lock";
/// Tries at taking our own run folder before we give up on it.
const LOCK_ATTEMPTS: usize = 200;
const LOCK_PAUSE: Duration = Duration::from_millis(5);
/// Prefix of a dead run's folder while it is being removed.
const REMOVING: &str = ".removing-";

/// Run folders this process holds.
static CLAIMED: Mutex<Option<HashSet<PathBuf>>> = Mutex::new(None);

/// This process's own folder under `build/run/`, named by its process id, for its
/// library copies and logs. An flock on the folder's lock file marks it as live,
/// and the kernel drops the lock when the process ends, however it ends. Each
/// claim removes the folders whose lock nobody holds, so a killed run leaves
/// nothing that stops the next one, and two runs side by side share only the cache.
pub struct RunFolder {
    path: PathBuf,
    _lock: File,
}

impl RunFolder {
    pub fn claim(base: &Path) -> Result<RunFolder> {
        fs::create_dir_all(base).with_context(|| format!("cannot create {}", base.display()))?;
        let base = base.canonicalize().with_context(|| format!("cannot resolve {}", base.display()))?;
        let name = std::process::id().to_string();
        let path = base.join(&name);
        {
            let mut claimed = CLAIMED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
            if !claimed.get_or_insert_with(HashSet::new).insert(path.clone()) {
                bail!("this process already holds the run folder {}", path.display());
            }
        }
        let held = RunFolder::hold(&path).and_then(|lock| {
            clear_except_lock(&path)?;
            sweep(&base, &name)?;
            Ok(lock)
        });
        match held {
            Ok(lock) => Ok(RunFolder { path, _lock: lock }),
            Err(error) => {
                unclaim(&path);
                Err(error)
            }
        }
    }

    /// Takes the lock of `path`. A sweep in another process can remove the folder
    /// between our open and our lock, so the lock counts only while the file we
    /// locked is still the one at the path.
    fn hold(path: &Path) -> Result<File> {
        let lock_path = path.join(LOCK);
        for _ in 0..LOCK_ATTEMPTS {
            fs::create_dir_all(path).with_context(|| format!("cannot create {}", path.display()))?;
            let file = match OpenOptions::new().read(true).write(true).create(true).truncate(false).open(&lock_path) {
                Ok(file) => file,
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => continue,
                Err(error) => return Err(error).with_context(|| format!("cannot open {}", lock_path.display())),
            };
            match file.try_lock() {
                Ok(()) => {}
                Err(fs::TryLockError::WouldBlock) => {
                    std::thread::sleep(LOCK_PAUSE);
                    continue;
                }
                Err(fs::TryLockError::Error(error)) => {
                    return Err(error).with_context(|| format!("cannot lock {}", lock_path.display()))
                }
            }
            if still_at(&file, &lock_path)? {
                return Ok(file);
            }
        }
        bail!("{} stayed locked by another process over {LOCK_ATTEMPTS} attempts", lock_path.display())
    }

    pub fn path(&self) -> &Path {
        &self.path
    }
}

impl Drop for RunFolder {
    fn drop(&mut self) {
        unclaim(&self.path);
    }
}

fn unclaim(path: &Path) {
    let mut claimed = CLAIMED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    if let Some(claimed) = claimed.as_mut() {
        claimed.remove(path);
    }
}

/// True while `file` is the file at `path`.
fn still_at(file: &File, path: &Path) -> Result<bool> {
    let held = file.metadata().with_context(|| format!("cannot read {}", path.display()))?;
    match fs::metadata(path) {
        Ok(now) => Ok(now.dev() == held.dev() && now.ino() == held.ino()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(false),
        Err(error) => Err(error).with_context(|| format!("cannot read {}", path.display())),
    }
}

/// Empties our own folder but for its lock. A dead process that had our process id
/// leaves its copies and logs behind.
fn clear_except_lock(path: &Path) -> Result<()> {
    let listing = fs::read_dir(path).with_context(|| format!("cannot list {}", path.display()))?;
    for entry in listing {
        let entry = entry.with_context(|| format!("cannot list {}", path.display()))?;
        if entry.file_name() == LOCK {
            continue;
        }
        remove(&entry.path())?;
    }
    Ok(())
}

/// Removes every folder in `base` but `own` whose lock nobody holds.
fn sweep(base: &Path, own: &str) -> Result<()> {
    let listing = fs::read_dir(base).with_context(|| format!("cannot list {}", base.display()))?;
    for entry in listing {
        let entry = entry.with_context(|| format!("cannot list {}", base.display()))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if name == own || !entry.file_type().with_context(|| format!("cannot read {}", entry.path().display()))?.is_dir() {
            continue;
        }
        if name.starts_with(REMOVING) {
            sweep_removing(&entry.path())?;
        } else {
            sweep_one(base, &entry.path(), &name)?;
        }
    }
    Ok(())
}

/// Removes one folder if its process is gone. A folder without a lock file (from an
/// older layout, or half made) gets one, so that exactly one process can own it at a
/// time. Once we hold the lock, the folder is renamed before it is removed: a process
/// that takes this name again then starts in a new folder, never in one we are removing.
fn sweep_one(base: &Path, folder: &Path, name: &str) -> Result<()> {
    let lock_path = folder.join(LOCK);
    let file = match OpenOptions::new().read(true).write(true).create(true).truncate(false).open(&lock_path) {
        Ok(file) => file,
        // removed by another sweep since the listing
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(()),
        Err(error) => return Err(error).with_context(|| format!("cannot open {}", lock_path.display())),
    };
    match file.try_lock() {
        Ok(()) => {}
        Err(fs::TryLockError::WouldBlock) => return Ok(()),
        Err(fs::TryLockError::Error(error)) => {
            return Err(error).with_context(|| format!("cannot lock {}", lock_path.display()))
        }
    }
    if !still_at(&file, &lock_path)? {
        return Ok(());
    }
    // a process that had our id may have been killed while removing this same name
    let doomed = base.join(format!("{REMOVING}{name}-{}", std::process::id()));
    remove(&doomed)?;
    fs::rename(folder, &doomed).with_context(|| format!("cannot rename {} to {}", folder.display(), doomed.display()))?;
    remove(&doomed)
}

/// A folder left half removed by a sweep that was itself killed.
fn sweep_removing(folder: &Path) -> Result<()> {
    let lock_path = folder.join(LOCK);
    let _file = match OpenOptions::new().read(true).write(true).open(&lock_path) {
        Ok(file) => match file.try_lock() {
            Ok(()) => Some(file),
            Err(fs::TryLockError::WouldBlock) => return Ok(()),
            Err(fs::TryLockError::Error(error)) => {
                return Err(error).with_context(|| format!("cannot lock {}", lock_path.display()))
            }
        },
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => None,
        Err(error) => return Err(error).with_context(|| format!("cannot open {}", lock_path.display())),
    };
    remove(folder)
}

/// Removes a file or a folder. Another process's sweep may have removed it first.
fn remove(path: &Path) -> Result<()> {
    let removed = match fs::symlink_metadata(path) {
        Ok(meta) if meta.is_dir() => fs::remove_dir_all(path),
        Ok(_) => fs::remove_file(path),
        Err(error) => Err(error),
    };
    match removed {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error).with_context(|| format!("cannot remove {}", path.display())),
    }
}

// Worker pool

struct Worker {
    /// library copies this thread holds, one bench each, the most recently used last
    benches: Vec<Bench>,
    /// new copies opened in a row for the same bench after a copy died
    renewals: usize,
}

struct Bench {
    id: String,
    run_root: PathBuf,
    slot: usize,
    session: Session,
}

/// New copies a worker opens in a row after deaths before it gives up.
const MOST_RENEWALS: usize = 3;
/// Library copies one worker thread holds at once, each with its own bench. A copy holds
/// exactly one bench, since every further circuit loaded into a copy loads more slowly.
const MOST_COPIES: usize = 8;

thread_local! {
    static WORKER: RefCell<Worker> = const { RefCell::new(Worker { benches: Vec::new(), renewals: 0 }) };
}

/// Runs `work` on this thread's session for `bench_id`, opening a fresh copy
/// and loading `deck()` when the thread holds another bench or a dead copy.
pub fn with_bench<R>(
    run_root: &Path,
    bench_id: &str,
    deck: &dyn Fn() -> String,
    work: &mut dyn FnMut(&mut Session) -> anyhow::Result<R>,
) -> anyhow::Result<R> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let same = |bench: &Bench| bench.id == bench_id && bench.run_root == run_root;
    let held = WORKER.with(|cell| {
        let mut state = cell.borrow_mut();
        let index = state.benches.iter().position(|bench| same(bench));
        index.map(|index| state.benches.remove(index))
    });

    let mut bench = match held {
        Some(bench) if bench.session.is_usable() => bench,
        held => {
            let renewal = held.is_some();
            let freed = held.map(|bench| bench.slot);
            let renewals = WORKER.with(|cell| {
                let mut state = cell.borrow_mut();
                state.renewals = if renewal { state.renewals + 1 } else { 0 };
                state.renewals
            });
            if renewals > MOST_RENEWALS {
                WORKER.with(|cell| cell.borrow_mut().renewals = renewals - 1);
                bail!("worker {worker} gave up on bench {bench_id} after {MOST_RENEWALS} new libngspice copies in a row");
            }
            // the least recently used copy makes room, and its folder is used again
            let slot = WORKER.with(|cell| {
                let mut state = cell.borrow_mut();
                if state.benches.len() >= MOST_COPIES {
                    let oldest = state.benches.remove(0);
                    let slot = oldest.slot;
                    drop(oldest);
                    return slot;
                }
                match freed {
                    Some(slot) => slot,
                    None => (0..).find(|slot| !state.benches.iter().any(|bench| bench.slot == *slot)).unwrap_or(0),
                }
            });
            let mut session = Session::open_in(run_root, &format!("worker-{worker}-{slot}"))?;
            let loaded = session.load(&deck());
            let bench = Bench { id: bench_id.to_string(), run_root: run_root.to_path_buf(), slot, session };
            if let Err(error) = loaded {
                WORKER.with(|cell| cell.borrow_mut().benches.push(bench));
                return Err(error.context(format!("loading bench {bench_id} on worker {worker}")));
            }
            bench
        }
    };

    let result = work(&mut bench.session);
    WORKER.with(|cell| {
        let mut state = cell.borrow_mut();
        if result.is_ok() {
            state.renewals = 0;
        }
        state.benches.push(bench);
    });
    result
}

/// The benches this worker thread's library copies hold.
pub fn held_benches() -> Vec<String> {
    WORKER.with(|cell| cell.borrow().benches.iter().filter(|bench| bench.session.is_usable()).map(|bench| bench.id.clone()).collect())
}

// Run statistics

/// Process-wide counts and times of library copies and transients, for the benchmark.
pub mod stats {
    use std::sync::atomic::{AtomicU64, Ordering};
    use std::time::{Duration, Instant};

    static OPENS: AtomicU64 = AtomicU64::new(0);
    static OPEN_NANOS: AtomicU64 = AtomicU64::new(0);
    static LOADS: AtomicU64 = AtomicU64::new(0);
    static LOAD_NANOS: AtomicU64 = AtomicU64::new(0);
    static TRANSIENTS: AtomicU64 = AtomicU64::new(0);
    static TRANSIENT_NANOS: AtomicU64 = AtomicU64::new(0);
    static ANALYSIS_NANOS: AtomicU64 = AtomicU64::new(0);
    static POINTS: AtomicU64 = AtomicU64::new(0);

    /// Totals since the last reset. `transient_seconds` runs from sending `bg_tran` to the
    /// return of `Session::transient`, and `analysis_seconds` from sending `bg_tran` to the
    /// background thread's end, so the difference is our own overhead per run.
    #[derive(Clone, Copy, Debug, Default, PartialEq)]
    pub struct Stats {
        pub opens: u64,
        pub open_seconds: f64,
        pub loads: u64,
        pub load_seconds: f64,
        pub transients: u64,
        pub transient_seconds: f64,
        pub analysis_seconds: f64,
        pub points: u64,
    }

    impl Stats {
        /// What happened between `earlier` and this snapshot.
        pub fn since(&self, earlier: &Stats) -> Stats {
            Stats {
                opens: self.opens - earlier.opens,
                open_seconds: self.open_seconds - earlier.open_seconds,
                loads: self.loads - earlier.loads,
                load_seconds: self.load_seconds - earlier.load_seconds,
                transients: self.transients - earlier.transients,
                transient_seconds: self.transient_seconds - earlier.transient_seconds,
                analysis_seconds: self.analysis_seconds - earlier.analysis_seconds,
                points: self.points - earlier.points,
            }
        }
    }

    fn add(total: &AtomicU64, time: Duration) {
        total.fetch_add(time.as_nanos().min(u64::MAX as u128) as u64, Ordering::Relaxed);
    }

    fn seconds(total: &AtomicU64) -> f64 {
        total.load(Ordering::Relaxed) as f64 * 1e-9
    }

    pub fn snapshot() -> Stats {
        Stats {
            opens: OPENS.load(Ordering::Relaxed),
            open_seconds: seconds(&OPEN_NANOS),
            loads: LOADS.load(Ordering::Relaxed),
            load_seconds: seconds(&LOAD_NANOS),
            transients: TRANSIENTS.load(Ordering::Relaxed),
            transient_seconds: seconds(&TRANSIENT_NANOS),
            analysis_seconds: seconds(&ANALYSIS_NANOS),
            points: POINTS.load(Ordering::Relaxed),
        }
    }

    pub fn reset() {
        for total in [&OPENS, &OPEN_NANOS, &LOADS, &LOAD_NANOS, &TRANSIENTS, &TRANSIENT_NANOS, &ANALYSIS_NANOS, &POINTS] {
            total.store(0, Ordering::Relaxed);
        }
    }

    pub(super) fn opened(time: Duration) {
        OPENS.fetch_add(1, Ordering::Relaxed);
        add(&OPEN_NANOS, time);
    }

    pub(super) fn loaded(time: Duration) {
        LOADS.fetch_add(1, Ordering::Relaxed);
        add(&LOAD_NANOS, time);
    }

    /// One transient, counted when it is dropped so that every return path is timed.
    pub(super) struct Timer {
        pub sent: Instant,
        pub analysis: Option<Duration>,
        pub points: usize,
    }

    impl Timer {
        pub fn start() -> Timer {
            Timer { sent: Instant::now(), analysis: None, points: 0 }
        }
    }

    impl Drop for Timer {
        fn drop(&mut self) {
            TRANSIENTS.fetch_add(1, Ordering::Relaxed);
            add(&TRANSIENT_NANOS, self.sent.elapsed());
            add(&ANALYSIS_NANOS, self.analysis.unwrap_or_default());
            POINTS.fetch_add(self.points as u64, Ordering::Relaxed);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ulps_below(stop: f64, count: u64) -> f64 {
        f64::from_bits(stop.to_bits() - count)
    }

    #[test]
    fn stop_time_is_reached_within_100_ulps() {
        let stop = 3.3e-9;
        assert!(reached(stop, stop));
        assert!(reached(stop * 1.5, stop));
        assert!(reached(ulps_below(stop, 100), stop));
        assert!(!reached(ulps_below(stop, 101), stop));
        assert!(!reached(2.001e-9, stop));
        assert!(!reached(0.0, stop));
        assert!(!reached(f64::NAN, stop));
    }

    #[test]
    fn step_limit_before_at_and_after_the_switch() {
        let tran = Tran { step: 1e-12, stop: 2e-9, max_step: 5e-12, coarse: Some(Coarse { until: 1e-9, max_step: 20e-12 }) };
        // ngspice's own tmax is the coarse step, and the run ends four fine steps late
        assert_eq!(tran.line(), "tran 1e-12 2.02e-9 0 2e-11");
        assert_eq!(tran.limit(0.5e-9, 20e-12), 20e-12);
        assert_eq!(tran.limit(0.98e-9, 20e-12), 20e-12);
        // a step that would pass the switch stops at it, or takes one fine step from just before it
        assert!((tran.limit(0.99e-9, 20e-12) - 10e-12).abs() < 1e-24);
        assert_eq!(tran.limit(0.999e-9, 20e-12), 5e-12);
        assert_eq!(tran.limit(1e-9, 20e-12), 5e-12);
        assert_eq!(tran.limit(1.5e-9, 3e-12), 3e-12);
        let plain = Tran { coarse: None, ..tran };
        assert_eq!(plain.limit(1.5e-9, 20e-12), 20e-12);
        assert_eq!(plain.schedule(), "");
        assert!(tran.schedule().contains("until 1e-9 s"));
    }

    #[test]
    fn vector_keys() {
        assert_eq!(vector_key("V(Out)"), "out");
        assert_eq!(vector_key("i(vdut)"), "vdut#branch");
        assert_eq!(vector_key("xdut.a_561_413#"), "xdut.a_561_413#");
    }
}

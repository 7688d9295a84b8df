// One simulated point: render, look up the cache, run in the worker's session, measure, store.
use super::deck::{alters, BenchSpec, Frame, Netlists, Templates, Values};
use crate::cells::Catalogue;
use crate::kit::{Corner, Kit};
use crate::spice::{session, AlterValue, Cache, Edge, Rule, Trace, Tran};
use anyhow::{Context as _, Result};
use serde::{de::DeserializeOwned, Serialize};
use std::collections::HashMap;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};

/// Hash of the sources that turn simulator samples into stored results (build.rs).
pub const MEASUREMENT_HASH: &str = env!("ANVIL_MEASUREMENT_HASH");

/// Measurement thresholds from the library header, as fractions of the supply.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, serde::Deserialize)]
pub struct Thresholds {
    pub vdd: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub derate: f64,
}

impl Thresholds {
    pub fn input(&self, edge: Edge) -> f64 {
        self.vdd * if edge == Edge::Rise { self.input_rise } else { self.input_fall }
    }
    pub fn output(&self, edge: Edge) -> f64 {
        self.vdd * if edge == Edge::Rise { self.output_rise } else { self.output_fall }
    }
    /// (first, second) crossing levels of a slew measurement on this edge
    pub fn slew_levels(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.vdd * self.slew_lower_rise, self.vdd * self.slew_upper_rise),
            Edge::Fall => (self.vdd * self.slew_upper_fall, self.vdd * self.slew_lower_fall),
        }
    }

    /// Slew of the edge on `name` that starts after `after`: the time between the slew
    /// thresholds divided by the derate. Returns (slew, time of the 50% crossing).
    pub fn slew(&self, trace: &Trace, name: &str, edge: Edge, after: f64) -> Result<(f64, f64)> {
        let (first, second) = self.slew_levels(edge);
        let t1 = trace.cross(name, first, edge, after, 1).with_context(|| format!("{name} never crosses {first:.3} V after {after:e} s"))?;
        let t2 = trace.cross(name, second, edge, t1, 1).with_context(|| format!("{name} never crosses {second:.3} V after {t1:e} s"))?;
        let middle = trace.cross(name, self.vdd * 0.5, edge, after, 1).context("no 50% crossing")?;
        Ok(((t2 - t1) / self.derate, middle))
    }
}

pub struct Context {
    pub root: PathBuf,
    pub kit: Kit,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub cache: Cache,
    pub run_root: PathBuf,
    pub templates: Templates,
    pub catalogue: Catalogue,
    pub model_hash: String,
    /// the corner's model section, given in place in every deck
    pub model_section: String,
    pub ngspice: String,
    /// accepted time points one run may take
    pub max_points: usize,
    pub runs: AtomicUsize,
    pub hits: AtomicUsize,
    netlists: Mutex<HashMap<String, Arc<Netlists>>>,
}

impl Context {
    #[allow(clippy::too_many_arguments)]
    pub fn new(root: PathBuf, kit: Kit, corner: Corner, thresholds: Thresholds, cache: Cache, run_root: PathBuf, catalogue: Catalogue, ngspice: String) -> Result<Context> {
        let templates = Templates::read(&root.join("benches"))?;
        let model_hash = kit.model_hash(&corner.process)?;
        let model_section = kit.model_section(&corner.process)?;
        Ok(Context {
            root,
            kit,
            corner,
            thresholds,
            cache,
            run_root,
            templates,
            catalogue,
            model_hash,
            model_section,
            ngspice,
            max_points: 200_000,
            runs: AtomicUsize::new(0),
            hits: AtomicUsize::new(0),
            netlists: Mutex::new(HashMap::new()),
        })
    }

    pub fn netlists(&self, cell: &str) -> Result<Arc<Netlists>> {
        let mut map = self.netlists.lock().unwrap();
        if let Some(n) = map.get(cell) {
            return Ok(n.clone());
        }
        let n = Arc::new(Netlists::read(&self.kit, cell)?);
        map.insert(cell.to_string(), n.clone());
        Ok(n)
    }

    pub fn render(&self, spec: &BenchSpec, values: &Values) -> Result<String> {
        let netlists = self.netlists(&spec.cell)?;
        let frame = Frame {
            templates: &self.templates,
            netlists: &netlists,
            models: self.model_section.clone(),
            corner: self.corner.name.clone(),
            temperature: self.corner.temperature,
            vdd: self.thresholds.vdd,
        };
        frame.render(spec, values)
    }

    /// The name a worker's library copy holds a bench by; work is grouped by it.
    pub fn bench_key(&self, spec: &BenchSpec) -> String {
        format!("{} {}", self.corner.name, spec.id())
    }

    /// The text a point's cache key is the hash of: a runnable deck plus what else decides the result.
    pub fn key_text(&self, deck: &str, rule: &str, measure: &str) -> String {
        // destructured, so that a new threshold cannot be left out of the key
        let Thresholds { vdd, input_rise, input_fall, output_rise, output_fall, slew_lower_rise, slew_upper_rise, slew_lower_fall, slew_upper_fall, derate } = self.thresholds;
        format!(
            "{deck}* rule: {rule}\n* measure: {measure}\n* supply: {vdd} V\n* thresholds: input rise {input_rise} fall {input_fall}, output rise {output_rise} fall {output_fall}, slew rise {slew_lower_rise} to {slew_upper_rise} fall {slew_lower_fall} to {slew_upper_fall}, slew derate {derate}\n* models: {} {}\n* ngspice: {}\n* session: {}\n* measurement sources: {MEASUREMENT_HASH}\n",
            self.kit.models().display(),
            self.model_hash,
            self.ngspice,
            session::SETTINGS.join("; "),
        )
    }

    /// Runs one point of a cell bench, or reads it from the cache. `what` names the measurement made of the trace.
    ///
    /// A run that stops with "timestep too small" is run once more at a smaller largest step.
    /// ngspice stopped that way when its time stepping came within a few ULPs of a source
    /// corner after an `alter` of a PWL source (a preamble falling edge at 5.82 ns), and a
    /// different step sequence passes the corner. A second failure is an error.
    pub fn simulate<T: Serialize + DeserializeOwned>(&self, spec: &BenchSpec, values: &Values, rule: &mut dyn Rule, what: &str, measure: impl Fn(&Trace) -> Result<T>) -> Result<T> {
        let point = |values: &Values| -> Result<Point> {
            let deck = self.render(spec, values)?;
            let changes = alters(spec, values)?;
            Ok(Point { bench: spec.id(), deck, changes, watch: spec.watch(), tran: values.tran })
        };
        let first = point(values)?;

        // the failure is kept in the cache too, so that a warm rerun goes straight to the rerun
        let failed_text = format!("{}* outcome: {FAILED_STEP}\n", self.key_text(&first.deck, &rule.text(), what));
        let failed_key = Cache::key(&failed_text);
        let known = self.cache.get::<String>(&failed_key)?;
        with_retry(
            rule,
            known,
            |rule| self.simulate_point(&first, rule, what, &measure),
            |error| self.cache.put(&failed_key, &failed_text, &error.to_string()),
            |rule, error| {
                rule.reset();
                let mut smaller = values.clone();
                smaller.tran.max_step *= RETRY_STEP_SHARE;
                self.simulate_point(&point(&smaller)?, rule, what, &measure).with_context(|| format!("run again at a largest step of {:e} s after: {error}", smaller.tran.max_step))
            },
        )
    }

    /// Runs any bench's point, or reads it from the cache.
    pub fn simulate_point<T: Serialize + DeserializeOwned>(&self, point: &Point, rule: &mut dyn Rule, what: &str, measure: impl FnOnce(&Trace) -> Result<T>) -> Result<T> {
        use crate::progress;
        use std::time::Instant;

        let kind = progress::kind(what, rule.text() != crate::spice::Full.text());
        let key_text = self.key_text(&point.deck, &rule.text(), what);
        let key = Cache::key(&key_text);
        if let Some(hit) = self.cache.get::<T>(&key)? {
            self.hits.fetch_add(1, Ordering::Relaxed);
            progress::TALLY.hit(kind);
            return Ok(hit);
        }
        let bench_id = format!("{} {}", self.corner.name, point.bench);
        debug_assert!(!bench_id.is_empty());
        let max_points = self.max_points;

        // a new copy's open and load end where the closure starts
        let fresh = !session::held_benches().contains(&bench_id);
        let started = Instant::now();
        let mut began = None;
        let trace = session::with_bench(&self.run_root, &bench_id, &|| point.deck.clone(), &mut |s| {
            began = Some(Instant::now());
            s.alter(&point.changes)?;
            s.transient(&point.tran, &point.watch, rule, max_points)
        });
        let ended = Instant::now();
        let copy = fresh.then(|| began.unwrap_or(ended).duration_since(started).as_secs_f64());
        progress::TALLY.record(kind, &bench_id, began.map(|began| ended.duration_since(began).as_secs_f64()), copy);
        let trace = trace.with_context(|| format!("simulating {} ({what})", point.bench))?;
        self.runs.fetch_add(1, Ordering::Relaxed);
        let result = measure(&trace).with_context(|| format!("measuring {what} on {}; deck key {key}", point.bench))?;
        self.cache.put(&key, &key_text, &result)?;
        // the stored form goes on, so that a warm rerun reads the very values a cold run used
        self.cache.get::<T>(&key)?.with_context(|| format!("cache entry {key} missing after it was written"))
    }
}

/// Largest step of the one rerun after "timestep too small", as a share of the first.
pub const RETRY_STEP_SHARE: f64 = 0.9;

const FAILED_STEP: &str = "timestep too small";

/// The first run, or the rerun alone where the first is known to stop on its time step.
fn with_retry<S: ?Sized, T>(state: &mut S, known: Option<String>, first: impl FnOnce(&mut S) -> Result<T>, record: impl FnOnce(&str) -> Result<()>, again: impl FnOnce(&mut S, &str) -> Result<T>) -> Result<T> {
    let error = match known {
        Some(error) => error,
        None => match first(state) {
            Err(error) if timestep_too_small(&error) => {
                let error = format!("{error:#}");
                record(&error)?;
                error
            }
            other => return other,
        },
    };
    again(state, &error)
}

fn timestep_too_small(error: &anyhow::Error) -> bool {
    format!("{error:#}").to_lowercase().contains(FAILED_STEP)
}

/// A bench's deck at one point, and how a loaded copy of the bench is turned into it.
pub struct Point {
    pub bench: String,
    pub deck: String,
    pub changes: Vec<(String, AlterValue)>,
    pub watch: Vec<String>,
    pub tran: Tran,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_a_timestep_failure_is_run_again() {
        let stopped = anyhow::anyhow!("doAnalyses: TRAN:  Timestep too small; time = 5.82113e-09, timestep = 2.5e-24").context("simulating a bench");
        assert!(timestep_too_small(&stopped));
        assert!(!timestep_too_small(&anyhow::anyhow!("singular matrix: check node q")));
        assert!(RETRY_STEP_SHARE < 1.0 && RETRY_STEP_SHARE > 0.5);
    }

    #[test]
    fn a_known_step_failure_goes_straight_to_the_rerun() {
        use std::cell::Cell;
        let stopped = |_: &mut u32| Err::<f64, _>(anyhow::anyhow!("TRAN:  Timestep too small; time = 5.8e-09"));
        let (recorded, mut runs) = (Cell::new(false), 0u32);
        let value = with_retry(&mut runs, None, stopped, |_| Ok(recorded.set(true)), |runs, _| Ok(*runs += 1).map(|()| 2.0)).unwrap();
        assert!(recorded.get() && runs == 1 && value == 2.0);

        let mut first = false;
        let value = with_retry(&mut first, Some("timestep too small".into()), |first| Ok(*first = true).map(|()| 1.0), |_| panic!("recorded twice"), |_, error| Ok(if error.contains("timestep") { 2.0 } else { 0.0 })).unwrap();
        assert!(!first && value == 2.0);

        let mut state = 0u32;
        assert_eq!(with_retry(&mut state, None, |_| Ok(1.0), |_| panic!("no failure"), |_, _| panic!("no rerun")).unwrap(), 1.0);
        let other = with_retry(&mut state, None, |_| Err::<f64, _>(anyhow::anyhow!("singular matrix")), |_| panic!("not a step failure"), |_, _| panic!("no rerun"));
        assert!(format!("{:#}", other.unwrap_err()).contains("singular"));
        assert!(with_retry(&mut state, None, stopped, |_| Err(anyhow::anyhow!("disk full")), |_, _| panic!("no rerun")).is_err());
    }
}

// A small table characterised on one and on two workers, and again warm: the offsets a search
// visits depend on the point alone, so the results agree byte for byte and the warm rerun runs nothing
mod common;

use anvil_window::measure::characterise::{characterise, Constraints, Grid, Grids};
use std::sync::atomic::Ordering;

/// Two slews a side, at and above the extra slew, so the grid gains no extra point.
struct Small<'a> {
    setup: &'a common::Setup,
}

impl Grids for Small<'_> {
    fn grid(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> anyhow::Result<Grid> {
        let shipped = self.setup.grid(cell, pin, related_pin, timing_type, kind);
        let index_2 = if kind.ends_with("_constraint") { vec![0.025, 0.1] } else { vec![0.01, 0.03] };
        Ok(Grid { index_1: vec![0.025, 0.1], index_2, ..shipped })
    }
}

#[test]
fn one_and_two_workers_agree_and_a_warm_rerun_runs_nothing() {
    let tables = Constraints::Only(vec!["D/setup_rising/rise_constraint".into()]);
    let mut written = Vec::new();
    let mut setups = Vec::new();
    for workers in [1, 2] {
        let setup = common::setup(&format!("determinism-{workers}"));
        let cell = setup.catalogue.get(common::DFXTP).unwrap().clone();
        let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
        let done = pool.install(|| characterise(&setup.context, &cell, &Small { setup: &setup }, 20.0, &tables, &|_| false)).unwrap_or_else(|error| panic!("{workers} workers: {error:#}"));
        let runs = setup.context.runs.load(Ordering::Relaxed);
        println!("{workers} workers: {runs} runs, {} constraint points", done.record.constraint_points.len());
        written.push(serde_json::to_string_pretty(&(&done.cell, &done.record)).unwrap());
        setups.push((setup, cell, pool));
    }
    assert!(written[0] == written[1], "one and two workers differ");

    // warm, on the one-worker cache
    let (setup, cell, pool) = &setups[0];
    let before = setup.context.runs.load(Ordering::Relaxed);
    let done = pool.install(|| characterise(&setup.context, cell, &Small { setup }, 20.0, &tables, &|_| false)).unwrap();
    assert_eq!(setup.context.runs.load(Ordering::Relaxed), before, "the warm rerun ran new points");
    assert!(serde_json::to_string_pretty(&(&done.cell, &done.record)).unwrap() == written[0]);
}

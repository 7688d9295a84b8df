// Stub: the probe's trace, crossings and decision rules.
use anyhow::Result;

#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

/// Samples of the watched vectors at every accepted time point.
#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    /// values[vector][point]
    pub values: Vec<Vec<f64>>,
}

impl Trace {
    pub fn series(&self, _name: &str) -> Result<&[f64]> {
        unimplemented!()
    }
    /// Time of the nth (from 1) crossing of `level` on `edge` after `after`,
    /// by linear interpolation between accepted points, as `meas` does.
    pub fn cross(&self, _name: &str, _level: f64, _edge: Edge, _after: f64, _nth: usize) -> Option<f64> {
        unimplemented!()
    }
    pub fn value_at(&self, _name: &str, _time: f64) -> Result<f64> {
        unimplemented!()
    }
    pub fn integral(&self, _name: &str, _from: f64, _to: f64) -> Result<f64> {
        unimplemented!()
    }
    pub fn end(&self) -> f64 {
        self.time.last().copied().unwrap_or(0.0)
    }
}

/// Decides, from the trace so far, when the outcome of a run can no longer change.
pub trait Rule: Send {
    /// Called after every accepted point; true halts the run.
    fn decided(&mut self, trace: &Trace) -> bool;
    /// The rule as text, part of every cache key.
    fn text(&self) -> String;
}

/// Runs to the end of the analysis.
pub struct Full;

impl Rule for Full {
    fn decided(&mut self, _trace: &Trace) -> bool {
        false
    }
    fn text(&self) -> String {
        "full".into()
    }
}

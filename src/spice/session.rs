// Stub: one private libngspice copy per worker.
use super::probe::{Rule, Trace};
use anyhow::Result;
use std::path::Path;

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
    pub max_step: f64,
}

impl Tran {
    pub fn line(&self) -> String {
        format!("tran {:e} {:e} 0 {:e}", self.step, self.stop, self.max_step)
    }
}

pub struct Session {}

impl Session {
    pub fn open(_worker: usize, _run_root: &Path) -> Result<Session> {
        unimplemented!()
    }
    pub fn load(&mut self, _deck: &str) -> Result<()> {
        unimplemented!()
    }
    pub fn alter(&mut self, _changes: &[(String, AlterValue)]) -> Result<()> {
        unimplemented!()
    }
    pub fn transient(&mut self, _tran: &Tran, _watch: &[String], _rule: &mut dyn Rule, _max_points: usize) -> Result<Trace> {
        unimplemented!()
    }
    pub fn version(&self) -> &str {
        unimplemented!()
    }
}

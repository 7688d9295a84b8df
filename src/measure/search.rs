// Stub: bisection of the data offset on both criteria at once.
use anyhow::Result;
use serde::{Deserialize, Serialize};

/// Both criteria's outcome of one run at one offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Verdict {
    pub pass_fail: bool,
    pub degradation: bool,
}

#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// bracket width at which a search stops (s)
    pub resolution: f64,
    pub max_halvings: u32,
    /// doublings allowed when the start bracket does not straddle a boundary
    pub max_widenings: u32,
}

/// The two ends of a converged bracket; `pass` is the result.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Boundary {
    pub pass: f64,
    pub fail: f64,
    pub halvings: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Found {
    pub pass_fail: Boundary,
    pub degradation: Boundary,
    pub runs: usize,
}

/// Larger offsets are easier. `run` simulates one offset (s) and gives both verdicts.
pub fn search(_run: &mut dyn FnMut(f64) -> Result<Verdict>, _start: (f64, f64), _limits: &Limits) -> Result<Found> {
    unimplemented!()
}

// Stub: lookup tables and their interpolation.
use serde::{Deserialize, Serialize};

/// A Liberty lookup table in library units (ns, pF). A one-axis table has an empty index_2
/// and one row of values.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i1][i2]
    pub values: Vec<Vec<f64>>,
}

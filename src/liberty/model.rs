// What we write: one library of measured cells.
use super::table::Table;
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Library {
    pub name: String,
    /// First comment: the generating command and the method hash.
    pub comment: Vec<String>,
    pub waveforms: Vec<DriverWaveform>,
    pub cells: Vec<Cell>,
}

/// Liberty `normalized_driver_waveform`: index_1 slews (ns), index_2 normalized
/// voltages from 0 to 1 (share of the swing), values the times (ns) from the start of the edge.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub slews: Vec<f64>,
    pub voltages: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<Ff>,
    pub driver_waveform_rise: Option<String>,
    pub driver_waveform_fall: Option<String>,
    pub pins: Vec<Pin>,
    #[serde(default)]
    pub test_cell: Option<TestCell>,
}

/// Liberty's test_cell: the cell as a plain flop, with the scan pins marked by signal_type.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct TestCell {
    pub ff: Ff,
    pub pins: Vec<TestPin>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct TestPin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub signal_type: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ff {
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    /// pF
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timings: Vec<Timing>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    /// rising_edge, combinational, setup_rising, hold_rising, clear, ...
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<NamedTable>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct NamedTable {
    /// cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint
    pub kind: String,
    /// Liberty variable names of the axes, e.g. input_net_transition, total_output_net_capacitance
    pub variables: Vec<String>,
    pub table: Table,
}

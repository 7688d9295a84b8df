pub mod copy;
pub mod deck;
pub mod drive;
pub mod netlist;
pub mod run;
pub mod timeline;

pub use deck::{BenchSpec, LoadStyle, Rung, Templates, Values};
pub use run::Context;

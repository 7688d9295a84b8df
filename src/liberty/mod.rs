pub mod model;
pub mod parse;
pub mod table;
pub mod view;
pub mod write;

pub use model::*;
pub use table::Table;

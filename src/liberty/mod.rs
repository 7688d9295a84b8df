pub mod model;
pub mod parse;
pub mod table;
pub mod view;
pub mod write;

pub use model::*;
pub use parse::{parse, Attribute, Group};
pub use table::Table;
pub use view::{cell, header, lef_area, shipped_table, Header, ShippedTable};

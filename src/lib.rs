pub mod bench;
pub mod cells;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod spice;
pub mod validate;

pub mod refine;
pub mod search;

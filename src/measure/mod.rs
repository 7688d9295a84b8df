pub mod refine;
pub mod search;
pub mod flop;
pub mod capacitance;
pub mod work;
pub mod characterise;
pub mod history;

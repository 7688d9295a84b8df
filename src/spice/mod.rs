pub mod cache;
pub mod ffi;
pub mod probe;
pub mod session;

pub use cache::Cache;
pub use probe::{Edge, Full, Rule, Trace};
pub use session::{with_bench, AlterValue, Session, Tran};

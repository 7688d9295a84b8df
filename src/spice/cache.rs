// Stub: results keyed by the SHA-256 of the point's deck text.
pub struct Cache {}

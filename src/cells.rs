// Stub: cells.toml.

// Stub: the unseen-point gate.

// Stub: index refinement on cell centres and edge midpoints.

// Stub: the kit's files.

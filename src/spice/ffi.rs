// Stub: libngspice shared API declarations.

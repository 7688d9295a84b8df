// Stub: deck templates, drive calibration, loads.

# Constraint points at which a second bench, driven by PWL copies of the Liberty's own
# normalized_driver_waveform, found the committed tables more than 2 ps away. Slews in ns,
# values in ps; other_bench is that bench's figure at a 2 ps step.

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_2"
pin = "D"
timing_type = "setup_rising"
table = "fall_constraint"
related_slew = 0.04775
constrained_slew = 0.83121
liberty = 371.36
other_bench = 373.47

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
timing_type = "hold_rising"
table = "fall_constraint"
related_slew = 0.01083
constrained_slew = 0.05545
liberty = -63.13
other_bench = -65.49

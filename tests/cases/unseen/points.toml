# Constraint points off the grid at which a direct search found a committed table past its
# 2 ps bound. Slews in ns. A row stays once its table passes; a table that leaves the Liberty
# must stand in signoff/pending as a miss.

# 0.3 of the way across the CLK-slew interval 0.025 to 0.14375 ns that the fragment of commit
# cfbfd60 left whole, where the straight line between its grid values lies furthest from the
# curve: -2.400 ps at a 1 ps step under that fragment
[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
timing_type = "hold_rising"
table = "fall_constraint"
related_slew = 0.06137
constrained_slew = 0.01248
step_ps = 1.0

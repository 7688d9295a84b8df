# edfxtp_1 whose DE hold rising fall mirrors a pin its tables give no level

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
kind = "flop"
clock = "CLK"
outputs = ["Q"]
ff = { state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "(D&DE) | (IQ&!DE)" }
functions = { Q = "IQ" }
# Master (a_986_413#, a_1150_159#) and slave (a_1591_413#, a_791_264#) storage nodes.
storage = { "a_986_413#" = "!Q", "a_1150_159#" = "Q", "a_1591_413#" = "!Q", "a_791_264#" = "Q" }
initial = { "a_1591_413#" = "!Q", "a_791_264#" = "Q" }

# Q moves on a clock edge only while DE is asserted.
[[cell.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
side = { DE = 1 }

[[cell.constraint]]
pin = "D"
related_pin = "CLK"
side = { DE = 1 }
when = "DE"
preamble = { D = "opposite" }
arcs = [
    { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "setup_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
]

[[cell.constraint]]
pin = "DE"
related_pin = "CLK"
# The preamble stores 0 with DE asserted, then D moves to 1, so D differs from Q at the measured
# edge. DE asserted there captures 1, an output edge, and DE deasserted keeps 0, with no edge.
# The arcs with an output edge are run again with D's levels inverted (Q from 1 to 0), and the
# larger value is written, because the slower of the two changes across the grid. The arcs with
# no edge keep 0 against D at 1, which was the slower by 77 ps or more at the grid's four corners
# and at (0.025, 0.025) ns.
preamble = { DE = "1", D = "0" }
after = { D = "1" }
arcs = [
    { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output", after = { DE = "0" }, mirror = ["D"] },
    { timing_type = "setup_rising", edge = "fall", outcome = "no_edge", reference = "none" },
    { timing_type = "hold_rising", edge = "rise", outcome = "no_edge", reference = "none" },
    { timing_type = "hold_rising", edge = "fall", outcome = "edge", reference = "clock_to_output", mirror = ["CLK"] },
]

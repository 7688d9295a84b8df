# sdfrtp_1 whose SCE preamble names SCN, a pin the cell does not have

[[cell]]
name = "sky130_fd_sc_hd__sdfrtp_1"
kind = "flop"
clock = "CLK"
outputs = ["Q"]
ff = { state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "(D&!SCE) | (SCD&SCE)", clear = "!RESET_B" }
functions = { Q = "IQ" }
# The flop with scan enable low, for DFT tools. Every signal_type must name a pin of the cell.
test_cell = { next_state = "D", signal_type = { SCD = "test_scan_in", SCE = "test_scan_enable", Q = "test_scan_out" } }
side = { RESET_B = 1 }
# Master (a_1079_413#, a_1245_303#) behind the inverting scan mux at a_620_389#, and slave
# (a_1592_47#, a_1767_21#), whose NAND with RESET_B drives Q through an inverter.
storage = { "a_1079_413#" = "!Q", "a_1245_303#" = "Q", "a_1592_47#" = "Q", "a_1767_21#" = "!Q" }
initial = { "a_1592_47#" = "Q", "a_1767_21#" = "!Q" }

# CLK->Q is measured through each side of the mux, and the Liberty's one timing group
# carries the slower of the two at every entry.
[[cell.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
side = { SCE = 0 }

[[cell.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
side = { SCE = 1 }

[[cell.delay]]
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"
timing_sense = "positive_unate"

# The deselected data pin sits at the opposite of the value under test (SCD here, D on the
# SCD constraint), so a leak through the other side of the mux pushes the wrong way.
[[cell.constraint]]
pin = "D"
related_pin = "CLK"
side = { SCE = 0 }
when = "!SCE"
preamble = { D = "opposite", SCD = "opposite" }
arcs = [
    { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "setup_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
]

[[cell.constraint]]
pin = "SCD"
related_pin = "CLK"
side = { SCE = 1 }
when = "SCE"
preamble = { SCD = "opposite", D = "opposite" }
arcs = [
    { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "setup_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" },
    { timing_type = "hold_rising", edge = "fall", outcome = "edge", reference = "clock_to_output" },
]

# The preamble stores the side that SCE deselects at the measured edge, and D and SCD differ,
# so every SCE arc switches Q. Each arc is run again with D and SCD swapped and the larger
# value is written, because the cell must hold its setup and hold storing either level.
[[cell.constraint]]
pin = "SCE"
related_pin = "CLK"
preamble = { SCE = "opposite", D = "0", SCN = "1" }
arcs = [
    { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output", mirror = ["D", "SCD"] },
    { timing_type = "setup_rising", edge = "fall", outcome = "edge", reference = "clock_to_output", mirror = ["D", "SCD"] },
    { timing_type = "hold_rising", edge = "rise", outcome = "edge", reference = "clock_to_output", mirror = ["D", "SCD"] },
    { timing_type = "hold_rising", edge = "fall", outcome = "edge", reference = "clock_to_output", mirror = ["D", "SCD"] },
]

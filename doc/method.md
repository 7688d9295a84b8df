# anvil-window method

We characterise each cell with the method of the lab "Latch-Property Extraction and Design for 0.18 μm Devices" (Part 1). The cell sits in a bench with real kit drivers and loads, data is moved against the clock in fine steps until capture fails, and every figure is timed at the DUT's own pins. Every delay and constraint run first takes the cell through one whole clock cycle, so the edge we measure finds the cell in the state that a clocked flop is really in. All simulation runs in-process on private copies of libngspice, and every result is cached under the text of the deck that produced it. The method is built on sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80 first. The other cells, the energy figures and the slow and fast corners follow the same method and stand in `signoff/pending` until they are built.

## Kit inputs

The shipped Liberty of the corner gives us the supply, temperature, delay and slew thresholds, the slew derate, the units and `switching_power_split_model`, all from the library header. The index grids of every table we replace, and `violation_delay_degrade_pct` (p), come from the shipped timing group of that arc, because the header only declares p with `define`. The cell's `.subckt` is taken as text from the kit's SPICE netlist, and the device models from `libs.tech/combined/sky130.lib.spice`, section `tt`. No shipped value ever enters a measurement.

Inputs are checked before the first run. The library must be in ns and pF, and every grid and p that a cell of `cells.toml` takes is read up front, so a missing group or attribute stops the run before any simulation. `cells.toml` is then held against the kit:

- every clock, input, side pin, `preamble` pin and `after` pin must be a port of the cell's `.subckt` and an input in the kit's LEF,
- every output must be an output in the LEF, which is also where the outputs that get a load come from,
- every storage and `initial` node must be an internal net of the `.subckt`,
- a cell may be given only once.

Each error names the file and the line of `cells.toml`, and all problems are listed together.

## Drive and load

Every DUT input is driven by a kit buffer made of two kit inverters. An ideal 5 ps PWL ramp feeds the first inverter, the second drives the DUT pin, and a shaping capacitor on the pin sets the edge. The buffer is the weakest rung of a fixed ladder that reaches the target slew:

| Rung | First inverter | Second inverter |
|---|---|---|
| 1 | inv_16 | inv_16 |
| 2 | inv_4 | inv_4 |
| 3 | inv_1 | inv_1 |

The shaping capacitor is bracketed and then found by regula falsi (the Illinois variant, which keeps bisection's guarantee of a shrinking bracket) until the slew measured at the DUT pin is within 0.5% of the target, with the DUT attached in its arc's side state. Slew here is the 20–80% time divided by the library's slew derate. Before any measurement, a pre-check calibrates the smallest index slew (10 ps) on every pin. A target that no rung reaches is an error naming pin, edge and slew. Calibrations are cached like any other point.

Static side inputs (SCE, RESET_B, DE) are driven from a DC level through the same kind of driver. The DUT has its own supply source, so its energy will exclude the drivers and loads.

Every output drives the A input of a kit buf_1 plus a capacitor that makes up the rest of the index load. We measure buf_1's input capacitance ourselves as charge over swing, with an ideal ramp on A, the other inputs low and the output open. Only a cell of `cells.toml` or one of the six support cells (inv_1, inv_4, inv_16, buf_1, buf_2, nand2_1) is measured this way, and any other name is an error. An index load smaller than the buf_1 input is carried by a plain capacitor with no buf_1. The criteria report lists these loads for each delay arc, together with the buf_1 capacitance they fall under. `characterise` writes it to `build/reports/criteria_dfxtp_2_tt_025C_1v80.md`. It is not committed, because it holds every searched point (840 lines for dfxtp_2). On dfxtp_2 buf_1's A input measured 1.6453 fF, so the kit's two smallest loads (0.0005 and 0.00145455 pF) are carried by a plain capacitor. Constraint benches load every output with one buf_1 input and no extra capacitor.

The calibrated pin edges are recorded at every index slew, normalised, and written as a `normalized_driver_waveform` that each cell names in `driver_waveform_rise` and `driver_waveform_fall`. The rising waveform is recorded on the clock and the falling one on the constrained pins. OpenSTA and signoff then drive their own runs with the edge we used.

Each calibration records the time at which the pin passes every 1% of its swing, with the ends taken 0.2% from the rails. A tool draws the waveform as straight segments between the written points, so the Liberty keeps the fewest recorded points with which those segments pass within 0.01% of the swing (0.18 mV) of every recorded point of every row (`written_points`). An edge driven through an inverter bends most near its end, so the kept points gather there and at its start. On dfxtp_2 that keeps 95 of the 101 points of the rising waveform and 74 of the falling one. The earlier 11 points at 10% steps drew the last tenth of the swing as one straight segment and missed the recorded edge by up to 36 ps in time near its end at a 1.9 ns slew. A second bench driven by those 11-point copies put dfxtp_2's setup falling table up to 2.1 ps above ours at slow D edges and dfrtp_4's hold falling 2.4 ps below it.

A slow edge is sensitive to its shape well below a millivolt. At dfxtp_2's setup falling point of (0.04775, 0.83121) ns the drive check below gave these differences, copies less buffers at a 2 ps step, for waveforms thinned to a tolerance:

| Tolerance | Points (rise, fall) | Difference |
|---|---|---:|
| 10% steps, before | 11, 11 | +1.498 ps |
| 0.2% of the swing | 25, 23 | −0.627 ps |
| 0.05% | 56, 46 | +0.008 ps |
| 0.01%, written | 95, 74 | +0.258 ps |
| every recorded point | 101, 101 | +0.266 ps |

At a 1 ps step the 0.05% and full waveforms gave +0.059 and +0.313 ps, so the spread is in the waveforms and not in the step. The written table follows the recorded edge as closely as it was recorded, and the 0.26 ps that remains with it lies within the check's 0.5 ps. We have not taken that remainder apart. Its likely source is that a buffer is not an ideal source: the DUT pin's load changes while the clock switches the cell, and a buffer-driven edge bends with it while a copy does not.

To check that the waveform stands in for the buffer, every input edge that has an arc is run once more with a PWL copy of its recorded edge on the pin, and the two runs must agree within 1%. CLK rising is checked on a delay point. D rising and D falling are checked on a setup point at the searched degradation boundary, where the data edge pushes clock-to-Q out by about 10%. There the copy replaces the bench's second inverter and shaping capacitor, and it is placed at the 50% crossing that the buffer-driven run measured on D, so the two runs share their offset to within 0.05 ps. dfxtp_2 has no arc on CLK falling, so that edge has no check. Note that the Liberty's rising waveform comes from CLK and its falling waveform from D. D's rising edge is therefore checked twice, once with its own recorded shape and once with the rising waveform that the cell names, because the cell names that waveform for every rising input, D included.

## Timeline

Every delay and constraint run simulates a preamble clock cycle in full before the edge it measures. The preamble stores the opposite of the value under test, so a pass has an output edge to time, and it leaves the master and slave the way a real clock edge leaves them. Before the preamble, the slave nodes named under `initial` in `cells.toml` get a `.nodeset` at the operating point at that same opposite value. Every time in the timeline is computed from the point's slews and offsets, never fixed. We size each edge by its span, a generous rail-to-rail duration of 2.5 times its slew plus 50 ps (a 1.5 ns slew between 20% and 80% takes about 2.5 ns from rail to rail).

Offsets are measured at the DUT pins, from the clock pin's 50% crossing to the constrained pin's 50% crossing, as the probe sees them. The source timing is only the search variable, so driver delay never enters a constraint.

### Constraint runs

A constraint run places its edges with these constants of `src/measure/flop.rs`:

| Constant | Value | Use |
|---|---|---|
| `PREAMBLE_HIGH` | 1.0 ns | The clock stays high this long after its preamble edge has completed, so that Q and the slave settle. |
| `PREAMBLE_LOW` | 0.5 ns | The measured clock edge starts no earlier than this after the preamble's falling edge has completed. |
| `HOLD_GUARD` | 0.5 ns | Pins keep their preamble levels this long after the preamble edge has completed. |
| `REFERENCE_START` | 0.5 ns | For hold, the value to be captured is set up this long plus both spans before the measured edge. It also sets the early reference's first offset. |

The preamble edge has its 50% point 0.1 ns plus the longer of the clock and data spans into the run. At that moment every pin named in the constraint's `preamble` table sits at its level. Half a clock span plus `HOLD_GUARD` later, and half a data span after that, the pins named in `after` move to their levels, and for hold the constrained pin moves to the value to be captured. The clock falls one clock span plus `PREAMBLE_HIGH` after the preamble edge, and the measured edge follows at least a clock span plus `PREAMBLE_LOW` after that. For setup, the data edge lies at the offset before the measured edge, and the measured edge moves later when the data edge would otherwise start inside the hold guard. For hold, the data leaves the captured value at the offset after the measured edge. The run ends 20 ps after the pass-fail window. Before its measured edge a run therefore simulates at least 1.6 ns plus two clock spans and the longer of the two spans, about 1.8 ns at 10 ps slews and 13 ns at 1.5 ns slews.

The preamble's pin levels belong to the arc, not to the data pin alone, so `cells.toml` gives each constraint a `preamble` table (levels at the preamble edge) and an `after` table (levels the pins move to once the preamble has captured). A level is one of these words:

| Word | Level |
|---|---|
| `opposite` | the opposite of the value the measured edge must store |
| `captured` | the value the measured edge must store |
| `0`, `1` | a fixed level |

dfxtp_2 has `preamble = { D = "opposite" }` and no `after` table. A flop's constraint must give the constrained pin a preamble level, and the clock may appear in neither table. A setup arc whose preamble and moves leave the constrained pin at the value under test has no data edge to move, and it is refused before any run. edfxtp_1's DE arcs need DE=1 and D at the opposite value at the preamble edge, with D and DE moving afterwards, which is what the `after` table is for.

### Start-state check

Every constraint run, early references included, checks its start before anything is judged. While the preamble clock is still high (20 ps before its falling edge begins), the output and every storage node named in `cells.toml` must sit within 10% of VDD of the rail that the preamble stored. One clock span before the measured edge, the output must still sit there. A run that fails either check is an error that names the node, its voltage and the time, never a verdict. A search also needs both ends of its bracket to give different verdicts before it closes (see Setup and hold).

`planted_wrong_preamble_fails_the_start_check` in `tests/preamble.rs` plants `D = "captured"` on dfxtp_2 at 0.025 ns slews. With the planted preamble the hold_rising rise reference fails the start check, and the setup_rising rise reference is refused for having no data edge. With the right preamble both give a reference.

### Delay runs

The delay bench clocks three edges. The first captures 0, the second captures 1 and gives `cell_rise` and `rise_transition`, and the third captures 0 and gives `cell_fall` and `fall_transition`. Each cycle lasts 1 ns plus two clock spans plus 20 ps per fF of load, so that the output settles at every load. D rises three quarters of a cycle after the first edge and falls three quarters of a cycle after the second, and the output must sit in its band one clock span before each measured edge.

### Why the preamble is simulated in full

We simulate the preamble in every run instead of simulating it once and starting each point from its node voltages held by `.ic`. A library copy holds exactly one bench, and a point changes it only with `alter`, so one copy can take no per-point `.ic`. When this was decided a copy per snapshot cost a model load of about 4 s (3.94 to 4.74 s per fresh copy) for every clock slew, data rung and captured value. There is therefore no snapshot anywhere in the tool, and no test of a snapshot against the full preamble. Characterisation, `validate` and the history figure all start their clocked runs the same way.

Search runs take the preamble at a coarse step instead (see Simulation runs), which cuts their time points by about a third. A load now costs about 0.3 s, because the model section is given in place (see Simulation runs), so a snapshot per copy would be cheap too, but it has not been built.

### The history figure

A flop whose clock has been stopped for a long time is in a different state, close to the DC operating point. The middle nodes of the stacked pull-ups in the master and slave feedback (a_561_413# and a_975_413# in dfxtp_2) float while their stacks are off, so their voltages depend on what the flop did last. The Liberty carries the clocked figures. How far a constraint moves between the two starts is a figure of its own, which we call the history figure. It is reported beside the library and never written into it. This is the only use left for a start from the operating point. There the clock starts low, the `initial` nodes get their `.nodeset`, and the measured edge is the run's only clock edge.

`anvil-window history --corner tt_025C_1v80` measures it. For each constraint table of each cell in `cells.toml`, it takes the kit's own grid points with 0.025 ns added to each slew axis, as characterisation does, but no refinement points. Every point is searched twice, once from the clocked start and once from the operating point. Both searches start from the wide bracket with no estimate and take their own early reference, so neither borrows from the other or from a neighbouring point. The value compared is the one the Liberty would carry, the larger of the pass-fail and degradation criteria. The searches are grouped by bench and run in parallel like characterisation's, and `--jobs` sets the worker count.

The figure is the clocked value minus the operating-point value, in ps. A positive figure means the clocked flop needs the larger setup or hold. Each table gets one row in `reports/history_<corner>.md`:

| Column | Meaning |
|---|---|
| Points | grid points measured from both starts |
| Worst | the difference of largest magnitude, with its sign (the first in row order where two are equal) |
| At | related and constrained pin slews of the worst point (ns) |
| Clocked there | the clocked value at the worst point |
| Median | the signed median of the table's differences (the mean of the middle two for an even count) |

The report also gives the command that generated it and each cell's method hash. A run that fails at either start is listed under the table, the point is left out of the figure, and the command ends with an error. A table with no point measured from both starts gets no figure.

For dfxtp_2 the four constraint tables have 4 × 4 points each, so a full run makes 128 searches. For a quick look, `--tables D/hold_rising/fall_constraint` picks tables by pin, timing type and kind, and `--points 2` keeps only the first points of each table in row order. Both options are echoed in the report's command line, so a trial report cannot pass for the full figure. The figures for tt are in `reports/history_tt_025C_1v80.md`.

## Simulation runs

Each worker thread opens private copies of libngspice, each loaded with the models and exactly one bench. A further circuit loaded into the same copy loads more slowly each time, so a copy never takes a second bench. A worker holds up to 8 copies at once (the benches of one cell differ in their driver rungs, load style and start state) and closes the least recently used one to make room. After a copy dies, the worker opens a new one, and it gives up after 3 new copies in a row. A point changes only source and element values with `alter`, runs `tran` in ngspice's background thread, and ends with `destroy all`.

A deck does not name the kit's model library with `.lib FILE tt`. ngspice reads every section of a `.lib` file before it picks one, and each of the kit's corners includes the same 2 MB FET model file, so a load took about 5 s. The lines of section `tt` stand in the deck instead, with absolute paths, and the load takes about 0.3 s. `section_in_place_matches_lib_line` runs one flop bench both ways, and the two traces agree bit for bit. libngspice 45 reads a `.spiceinit` at start, so a session refuses to open while one lies in the working folder or in `$HOME`, and the kit's settings are sent as commands instead.

The largest time step of a run is set from its edges:

| Run | Largest time step |
|---|---|
| Search, replay and refinement check of a constraint | half the faster of the clock and data slews, from 0.5 ps up to 5 ps while that slew is under 50 ps and up to 10 ps otherwise |
| Early reference | as above, and at most 2 ps |
| Delay and slew | an eighth of the faster of the clock slew and the expected output slew (15 ps plus 4.5 ps per fF of load), from 0.5 ps to 10 ps |
| Drive calibration | an eighth of the expected pin slew, from 0.5 ps to 10 ps |
| Pin capacitance | 10 ps |
| `validate` | the step above, and at most 1 ps or 2 ps as asked, from time zero |

A 10 ps step on an 8 ps edge read its 20–80% time 34% long, which is why slew runs take an eighth of the edge. At the search's former 10 ps step on 25 ps edges, neighbouring constraint values carried about 0.24 ps of noise and a check point landed up to 0.36 ps from its requested offset, so intervals of 1.9 ps were split and every constraint axis of dfxtp_2 filled to 15 points. Early references need the output's 50% crossing to well under 0.25 ps, and at a 10 ps step it moved by 0.5 ps from run to run.

Search, replay, refinement and early-reference runs step at up to 20 ps through the preamble, and at the step in the table above from 100 ps before their measured clock and data source edges, less the longer of the two edge spans. ngspice's own `tmax` is one value for the whole run, so the coarse part is the `tmax` of the `tran` line and the fine step is held by the step callback that `ngSpice_Init_Sync` registers, which shortens any step that would pass the switch time. The schedule is written into the deck as a comment, so it is part of the cache key. `coarse_preamble_finds_the_same_constraints` holds the schedule to one fine step for the whole run at D setup rising and hold falling (0.025 ns slews): the references agree within 0.003 ps and both criteria within 0.05 ps, while a run takes 295 time points instead of 436. `validate` runs at one step from time zero, so it checks the schedule too.

With the step callback in place, ngspice cuts the last step of a run short of the end time by a hair and then stops one step later with "timestep too small". Every run is therefore given four more steps past its end and halted at the first point past its end time. ngspice's background thread runs on for a few steps after a run is decided, until `bg_halt` reaches it, and can meet that failure there, so a failure line printed after a run is decided is logged and not counted. The trace stopped growing at the decision, so the result does not depend on how far the thread ran.

A run that ngspice stops with "timestep too small" is run once more at 0.9 of its largest step, and a second failure is an error. ngspice stopped this way when its time stepping came within a few ULPs of a source corner after an `alter` of a PWL source (a preamble falling edge at 5.82 ns), and a different step sequence passes the corner. The rerun's deck differs in its step, so it is cached under its own key, and the failure is cached under the first deck's key, so a warm rerun goes straight to the rerun.

The probe watches a few nodes as SendData streams them and finds threshold crossings by linear interpolation between accepted points, as `meas` does. A crossing searched from a given time starts at the last point before it, so a fast edge whose crossing lies inside the first interval is still found. A watched node that is missing from the run is an error that names it. Each measurement gives the probe a decision rule, and the run is halted with `bg_halt` once the outcome can no longer change. A pass is decided only after the output and the storage nodes named in `cells.toml` have stayed in their settled band for one early-reference delay, because an output at the rail does not prove that the master has resolved. Halting never changes a figure, and `halted_and_full_runs_agree` runs the same points halted and to the end and holds them to 0.01 ps of each other. A run is limited by a count of accepted time points. A run past that count is an error, and so is a run meant to go to its end that stopped early.

### Work, tally and progress

Work items are whole searches, delay points and calibrations. They are grouped by the bench they use, and every bench's items go to one worker as a whole, so its library copy is opened once. A bench is split into runs of consecutive items only while there are fewer benches than workers. A free worker takes the largest remaining group of a bench it already holds, then one of a bench no other worker holds, then any. Results are collected in the items' own order, so the output does not depend on which worker finishes first.

A run's result goes on as the cache stores it. A value computed in memory and the same value read back from JSON had differed in the last bit (serde_json's fast float parser), so a warm rerun built a window end one ULP away from the cold run's, asked for other decks and made new runs. JSON is now read with exact round trips, and every fresh result is read back from its cache entry before it is used. Workers that ask for the same clock slew's shared reference wait for the first, so the two references are run once. `one_and_two_workers_agree_and_a_warm_rerun_runs_nothing` characterises a 2 × 2 setup table and the delay tables of dfxtp_2 on one and on two workers, each from an empty cache, and then warm on the first cache: the two records are byte-identical and the warm rerun makes no run.

Every run is counted by what it was made for:

| Kind | Runs |
|---|---|
| Early references | the runs of each early-reference test |
| Halted search runs | constraint runs stopped by their decision rule |
| Replays | unhalted runs after a point's halted search, in the same work item |
| Refinement checks | unhalted constraint runs with no halted search before them |
| Delay and slew | delay bench runs |
| Drive calibration | calibration runs |
| Pin capacitance | charge-over-swing runs |
| Validate | every run made under `validate` |

Each kind gets its runs, cache hits and seconds, and each bench its library copies and the seconds spent opening and loading them. `characterise` prints this table after each cell, and `benchmark --whole` writes it to its report. A bar on standard error shows points done, runs made, the time gone and the time left during `characterise` and `validate`. It draws nothing when standard error is not a terminal, so logs and CI output stay free of escape codes.

## Delay and slew

Delay runs from the input's 50% crossing to the output's 50% crossing. Slew is the 20–80% time divided by the derate, with the thresholds taken from the header. For a clock arc, `cell_rise` and `cell_fall` come from capturing 1 and 0.

dfxtp_2 has no side pin, so its CLK→Q arc has a single state and is measured once. A cell whose arc leaves a side pin free in its `when` (SCE on sdfrtp_1) states one arc per level, each is run, and the slower is written point by point (see The scan flop). `characterise` and `validate` take every delay arc that `cells.toml` gives a cell.

The tables keep every index value of the kit's table exactly as written there, and the slew axes gain 0.025 ns. Refinement (below) then adds points where interpolation is not good enough.

dfrtp_4's clear arc (RESET_B→Q, positive unate) has a bench of its own. D is held high, one clock edge captures 1, and the clock falls again. Half a cycle later RESET_B falls through the buffer calibrated for its falling edge, while CLK and D stay on the strongest rung and Q carries the load of the delay bench. When the RESET_B edge starts, Q and every storage node must hold 1 within 10% of VDD, or the run is an error. Both crossings are searched from the start of that edge, so a slow RESET_B that moves Q before its own midpoint gives a negative `cell_fall`. Only `cell_fall` and `fall_transition` are written. The clock is low during the clear because that is the slower state, since with the clock high the master is cleared too and helps pull the slave low. At a RESET_B slew of 0.2 ns and 0.03 pF, `clear_arc_against_a_plain_deck` measured 399.7 ps and 81.4 ps on the bench, 399.9 ps and 80.9 ps on a plain deck at a 1 ps step with its own timeline, and 385.0 ps and 61.4 ps on that deck with the clock held high. RESET_B's recorded falling edges join the cell's falling waveform at the slews that D does not have. In place of the buffer at that point, the written waveform gave a `cell_fall` 1.06% long (`recorded_reset_edge_matches_buffer_driven`), past the 1% that the other pins meet, because its 11 points draw the last tenth of the swing as one straight segment. That miss stands in `signoff/pending`.

## Setup and hold

For each constrained pin, data edge, constraint type and pair of slews (related pin, constrained pin), two criteria are searched.

| Criterion | Outcome with an output edge | Outcome with no output edge |
|---|---|---|
| Pass-fail | The output settles within 10% of the right rail before the window ends and stays there. A runt that turns back fails. | The state is kept: at the window end the output and every storage node lie within 10% of VDD of their held levels. An excursion that recovers passes. |
| Degradation | Pushout: the output crosses 50% no later than (1 + p/100) times its delay with data early. | Glitch: the output's excursion toward the wrong rail stays within 10% of VDD from the clock to the window end. |

The window ends 3 early-reference delays plus 2 output slews after the clock's 50% crossing, so it grows at slow corners. `cells.toml` states for each constraint whether its right outcome has an edge and which delay pushout times (clock to output for a flop, D→Q from D's 50% crossing for the latch, CLK→GCLK for the clock gate). `every_constraint_has_outcome_and_reference` checks that every constraint has both. Outcomes with no output edge are described under their own heading below.

### Early references

The early reference puts the data edge where the timed delay no longer moves. Its first offset is 0.5 ns plus the clock and data spans. A second run at half that offset must agree within 0.1%. Where it does not, the offset doubles, and after four offsets without agreement the point is an error.

A reference is shared across the data slews of a table where a test before the search allows it. For each table (pin, constraint type and data edge) and clock slew, the reference is run at the table's smallest and largest data slew. If the two delays agree within 0.1% of the first, the smallest-slew reference serves every point at that clock slew. Otherwise each point takes its own reference at its own data slew. Setup and hold are separate tables, so they never share. An arc whose pushout times D→Q from the data pin (the latch's setup) never shares across data slews, because its delay starts at the data edge and moves with the data slew. `references_share_within_a_tenth_of_a_percent` tests delays 0.09% and 0.11% apart in both orders, and `clock_slews_keep_their_own_references` tests two clock slews with unequal delays in both orders.

### The search

Larger offsets are easier, so a passing end lies above a failing one. A table's first point (its smallest slews) starts from ±1 ns around the clock. Later points start from an estimate ±4 ps. Each criterion's bracket is widened until its low end fails and its high end passes, by doubling the distance of the wrong end from the bracket's centre. The reach limit is twice the sum of the clock span, the data span and the window, plus 1 ns, which at ordinary slews reaches past 2.39 ns, the kit's ss setup of sdfrtp_1. A boundary past the limit is an error that names both ends and their verdicts. Every run at an offset gives both criteria's verdicts, and runs are kept by offset, so the two criteria share every run they both need.

Pushout is closed first, by a bracketed secant on g = 1/(delay − reference delay) against its value at the deadline. g is close to linear in the offset near the boundary. A step falls back to bisection when an end has no output crossing later than the reference, when the chord lands outside the bracket, or when too few runs remain for a bisection to finish after it. An end left behind twice in a row is scaled down by the Anderson–Björck factor, so the chord does not keep landing beside the end that moves. When two estimates in a row agree within 0.05 ps, the search runs 0.05 ps either side of the estimate, and if those two runs straddle the boundary the bracket is closed.

Pass-fail is closed by bisection, because the settling time diverges at the metastable point. Its bracket first narrows to the runs already made inside it. It closes to 0.5 ps only where its passing end lies more than 2 ps below the pushout bracket's failing end, because then it cannot be the larger criterion and only reaches the report. Everywhere else, above pushout included, it may be the value written and closes to 0.1 ps. `pass_fail_above_pushout_closes_fine` searches pass-fail edges 1.9, 2.1 and 3 ps above the pushout edge and holds each to 0.1 ps.

A search stops when its bracket is 0.1 ps wide (0.5 ps for a pass-fail far below pushout) or after 24 runs past the straddle, and the passing end is the result. `setup_against_dense_sweep` holds a searched point (D rising at 0.025 ns and 0.025 ns) to a sweep at a 1 ps step within 0.3 ps.

### Replays

Each result is checked at both ends of both criteria's brackets, without halting. The passing end must pass and the failing end must fail, and the criterion's margin (pushout in percent, band margin in volts) is written beside each. A passing end is always run again unless its search run went to the end of the window. A failing end's search run stands as its replay when it went to the end of the window or was halted only after the pushout deadline had passed, because then its verdict is final. A replay that disagrees stops the table with "replay miss" and all four replays' margins. The table is then left out of the Liberty and written to the misses list as `miss:CELL/PIN/TIMING_TYPE/KIND/CORNER`, and `characterise` exits non-zero unless the miss stands in `signoff/pending`.

Both criteria go to the criteria report with the gap between them. The Liberty carries the larger, more pessimistic of the two at each point. A report row is labelled with its pin, timing type and data edge, and a mirrored statement of an arc gets a row of its own, so cells whose pins share the kit's grid (edfxtp_1, sdfrtp_1) keep every table's rows.

### Estimates

Refinement hands the points of a table to the search in batches. The table's first point runs alone from the wide bracket. Every other point of a batch starts from an estimate made only from points of earlier batches, by bilinear interpolation on the nearest complete rectangle of measured points, or from the nearest measured point where there is none. The offsets a search visits are thus a function of its inputs alone, never of which worker finished first, and a warm rerun makes no new run.

### Outcomes with no output edge

DE falling in setup and DE rising in hold on edfxtp_1 are met when Q keeps its value, so these arcs have `outcome = "no_edge"` and nothing for an early reference to time. Their window and settling time come from the cell's own clock-to-output of the preamble edge instead. The bench starts the slave at the other value, so that the preamble edge switches Q, and one clocked run at the early offset times that edge at the reference's 2 ps step (233 ps at 0.025 ns slews).

Both criteria read the trace from the measured clock's 50% crossing to the window end:

| Criterion | Passes when |
|---|---|
| Pass-fail (state kept) | at the window end the output and every storage node lie within 10% of VDD of their held levels |
| Degradation (glitch bound) | the output stays within 10% of VDD of its held level over the whole span |

The storage nodes decide whether the cell kept its state, and the output alone decides the glitch, as it does for the cells that the output drives. The storage nodes' largest excursion over the span is written beside each point in the criteria report as a margin (mV, at the passing end of the criterion written), and it is never judged. Before the clock the master is open and follows the data, so it is not judged there. A halted run stops once every watched node has stayed in band for one reference delay. A run whose output leaves its band runs on, because the state can still be kept. The glitch bound has no delay behind it, so it is closed by bisection to 0.1 ps, and pass-fail follows as it does for an arc with an edge. The replay margin of pass-fail is the band margin at the window end, and that of the glitch bound is the output's worst distance inside its band.

Before this rule the glitch bound held the storage nodes in band too. On DE setup falling at 0.025 ns slews it then came to 367 ps, against 138 ps for the output alone and the kit's 229 ps at 0.01 ns, while Q never moved. Under the rule above both criteria land on one offset at the two points searched so far, because at the boundary Q either holds cleanly or flips:

| Arc at (0.025, 0.025) ns | Step | Pass-fail | Glitch bound |
|---|---|---:|---:|
| DE setup_rising fall | 0.5 ps from time zero | 137.597 ps | 137.597 ps |
| | search, 5 ps | 137.974 ps | 137.974 ps |
| | search, 2 ps | 137.768 ps | 137.768 ps |
| | search, 1 ps | 137.722 ps | 137.722 ps |
| DE hold_rising rise | 0.5 ps from time zero | −66.884 ps | −66.884 ps |
| | search, 5 ps | −67.001 ps | −67.001 ps |
| | search, 2 ps | −66.884 ps | −66.884 ps |
| | search, 1 ps | −66.885 ps | −66.885 ps |

"Search" is the search's own schedule, the preamble at up to 20 ps and then the step named. These runs keep a largest step of 2 ps (`NO_EDGE_STEP`), the coarsest that lies within 0.3 ps of the 0.5 ps search at both points. At the search's own 5 ps the setup point lay 0.38 ps off. About half of the 0.17 ps left at 2 ps comes from the 20 ps preamble step (2 ps from time zero gave +0.087 ps). `no_edge_step_against_fine_search` in `tests/no_edge_step.rs` holds the step and the preamble schedule to the 0.5 ps search within 0.3 ps at one point of each arc (+0.172 ps and −0.0001 ps).

Where the `after` table moves pins, the data edge starts only 0.5 ns after the preamble's falling clock edge has completed (`MOVED_SETTLE`), so the open master has taken the moved D level. In a deck with ideal 30 ps edges, 0.25 ns left the master node 5 mV short of where 2 ns leaves it, and 0.5 ns 1.7 mV. `glitch_margin_against_plain_deck` checks both criteria at one DE point against a plain deck that reads Q's extremes from the clock to the window end, every watched node at the window end, and each storage node's extremes, all with `meas`. At 300 ps on DE setup falling, where the master node a_986_413# is still outside its band when the clock rises while Q holds, the judge and the deck agreed to 0.1 mV: band margin +0.1795 V at the window end, glitch margin +0.1769 V and storage margin −0.0836 V, inside the test's 10 mV.

These tables are costly. Under the earlier rule, as a sample, `characterise --cells sky130_fd_sc_hd__edfxtp_1 --tables DE/setup_rising/fall_constraint --jobs 2` refined DE setup falling to 13 × 14 points in 6,068 runs and 143 minutes (the delay tables included), with the glitch bound the larger criterion at every point. That sample has not been run again under the rule above.

Every arc's levels are checked against the cell's `ff` next_state before any run. The preamble must store a state that does not depend on the flop's history, and the two ends of the search must store different values. A side state that contradicts the function (DE held at 0 while D is constrained), or a preamble that leaves D at Q, is therefore refused with its file and line, and `enable_preambles_give_both_verdicts_and_wrong_ones_are_refused` in `tests/preamble.rs` checks that such a statement makes no run. An arc may give its own `preamble` and `after` levels over the constraint's, and `mirror` names pins whose levels are inverted in a second measurement of the arc, with the larger value written. The slower D polarity of DE setup rising and DE hold falling changes across the grid, so both are measured. For example, DE setup rising gave 73 ps with Q rising and 191 ps with Q falling at (0.01, 0.01) ns, but 238 and 158 ps at (1.5, 1.5) ns. DE setup falling and DE hold rising keep 0 against D at 1, which was the slower by 77 ps or more at the grid's four corners and at (0.025, 0.025) ns.

### The scan flop

sdfrtp_1 is dfrtp's flop with an inverting mux in front of the master. SCE low selects D, and SCE high selects SCD. As on dfrtp_4, RESET_B is held at 1 in every run but the clear arc's.

CLK→Q is stated twice in `cells.toml`, with SCE held at 0 and at 1, and the delay bench toggles the pin that the held SCE selects (D, then SCD). The Liberty has one CLK→Q timing group with no `when`, so it must carry the slower side state, which is the one signoff runs. Characterisation runs both arcs at every point and writes the larger value of each entry (both delays and both transitions), and refinement and `validate` see only that larger value. Arcs share a timing group when they have the same related pin, pin and timing type and none of them has a `when`. An arc with a `when` keeps its own group.

The D constraint holds SCE at 0 and is written with `when : "!SCE"`, and SCD's holds SCE at 1 with `when : "SCE"`. In both, the other data pin sits at the opposite of the value under test for the whole run, so a leak through the deselected side of the mux pushes Q the wrong way.

SCE's arcs need D and SCD at different levels, or the mux output would not move. The preamble edge stores the side that SCE deselects at the measured edge, so every SCE arc has an output edge and its pushout is timed on clock-to-output. For example, SCE setup rising stores D=0 with SCE low, and the measured edge must store SCD=1. Each SCE arc is measured with D=0 and SCD=1 and again with both inverted, and the larger value is written, because the cell must meet its SCE setup and hold whichever level it stores.

The cell also gets a `test_cell` group: the ff with SCE at 0 (next_state `D`, with the clear) and these signal types.

| Pin | signal_type |
|---|---|
| SCD | test_scan_in |
| SCE | test_scan_enable |
| Q | test_scan_out |

`cells.toml` states them, and the reader refuses a test cell whose next state differs from the ff's with the enable at its inactive level, for any levels of the other names.

`scan_enable_setup_against_dense_sweep` in `tests/second_scan.rs` holds SCE setup rising at (0.025, 0.025) ns to plain decks that step the SCE offset 1 ps apart at a 1 ps time step, each statement on its own. Storing 1, the search gave 119.10 ps for pass-fail and 138.39 ps for degradation. Storing 0, it gave 194.44 and 209.33 ps. Every searched value lay inside the 1 ps interval where its swept verdict changed, or at most 0.07 ps below it, within the test's 0.3 ps. Storing 0 was the slower by 71 ps there, so the written value came from the mirrored statement.

## Refinement

Bilinear interpolation can miss a cell's centre by the sum of the two axes' misses, so edge midpoints alone are not enough. Refinement adds points where interpolation misses by more than 60% of the bound and leaves the rest for measurement error.

| Figure | Bound | Split when a miss exceeds |
|---|---|---|
| Delay, slew | 5% or 2 ps, whichever is larger | 60% of the bound (3% or 1.2 ps) |
| Setup, hold | 2 ps | 1.2 ps |

Each axis is first refined on one-dimensional cuts, because the constraint surfaces are close to separable. The midpoint of every interval is checked on the first, middle and last lines of the other axis, once, in the pass after the interval appears. An interval splits at its midpoint when a check misses, the worst misses first. There are at most four cut passes. One pass then checks the centre of every cell. Where a centre misses, the edge midpoints of its cell that no cut covered are checked too, and the centre splits the axes along which those edges also miss by at least a quarter of the centre's miss, or both axes when neither does. A flat axis is therefore not split for its neighbour's curvature.

An axis holds at most 15 points. No check is run on an axis that has reached 15 points, and a split it cannot take leaves its interval whole. `characterise` prints every such interval with its axis and ends, and the cell's record in `build/results/CORNER/CELL.json` keeps them under `whole` beside every split and the check that asked for it.

A delay check point costs one run, so it is measured like a grid point. A constraint check point would cost a whole search, so it is only tested against the interpolation. Two runs go to the end of the window at the interpolated value plus and minus 60% of the bound. The upper run must pass both criteria and the lower run must fail one, each judged at the offset the probe measured at the pins. Each run is asked for 0.1 ps inside its end, and once more, corrected by the difference between the measured and requested offsets, when it lands outside. A check run whose data edge was not measured is an error. A check that fails is then searched in full and judged by its search, as a delay check is judged by its run. Misses therefore rank by their size where the 15-point limit leaves room for only some splits, and a check whose search lies within 60% of the bound splits nothing. The record names each such check.

A corrected run can still land far inside its end where the offset at the pins does not follow the request. At dfxtp_2's hold falling point (0.875, 1.375) ns, a run asked for at the searched value came out 152 ps below it at the pins. Such a check fails and costs a search, but it never passes wrongly, because a run that lands inside its end and still passes (or, at the lower end, still fails) bounds the value more tightly than the end would.

## Validation

`anvil-window validate` is our own accuracy gate. It is a second simulation, not a repeat of the first. Its runs always simulate the preamble in full, at a largest step of 1 ps or 2 ps (`--step-ps`), below the search's 5 to 10 ps. Every constraint point is searched afresh from ±4 ps around the Liberty value, with its own early reference, and every delay point is a direct run. Each value is compared with what the Liberty gives by bilinear interpolation from the four grid points around it.

| Figure | Bound at the worst point |
|---|---|
| Delay, slew | 5% or 2 ps, whichever is larger |
| Setup, hold | 2 ps |
| Energy | the class bound below, once measured |

For each table a fixed list of points is drawn with a fixed seed (0x616e76696c000001) in the interiors of intervals, each 0.15 to 0.35 of the way across its interval from one end, away from every grid point and refinement midpoint.

| Cell | Points per table |
|---|---|
| Characterised in this tree (a fresh fragment in `build/liberty/CORNER/`, with its record) | 12, or one more than the intervals left whole where that is larger. The first lies in the last interval of each axis, the next ones in the intervals left whole, and the rest are drawn at random. |
| Taken from a committed fragment | 2, the first in the last interval of each axis |
| `--per-table N` | exactly N, the first in the last interval of each axis |

The main job runs `validate --step-ps 1` on the merged library and commits its report as `reports/validate_tt_025C_1v80.md`, with the seed and each cell's method hash. CI runs it at the default 2 ps step on every cell of the merged library. CI characterises only a sample from an empty cache, dfxtp_2's delay tables (`characterise --delay-only`, written under `build/sample/` and held by signoff's `[[rebuilt]]` to `liberty/tt_025C_1v80/sample/`), because the whole cell takes about two hours on two cores with the preamble simulated in full. Every committed fragment, dfxtp_2's included, is then validated at 2 points per table, so each constraint table is searched again from an empty cache in every CI run, and the method hash holds the whole fragment to the tree. The options are these:

| Option | Effect |
|---|---|
| `--cells A,B` | the cells checked (every cell of `cells.toml` when absent) |
| `--liberty FILE` | the Liberty checked (the merged `build/liberty/anvil_CORNER.lib` when absent) |
| `--step-ps 1` or `2` | largest time step of every run (2 when absent) |
| `--per-table N` | exactly N points per table |
| `--constraints-only` | setup and hold tables only |
| `--unseen-only` | the unseen points alone, without the search under the Liberty's driver waveforms (the fault commands' short runs) |
| `--report FILE` | where the report goes (`build/reports/validate_CORNER.md` when absent) |
| `--seed S` | another seed, which gives a score and not the gate |
| `--jobs N` | worker count |

A cell or arc that misses must be left out of the Liberty and stand in `signoff/pending` by name with its measured error. `validate` fails when a point misses its bound, when a run fails, when an arc of `cells.toml` is neither written nor listed in `signoff/pending`, and when nothing was checked. The report gives the worst point of each table and lists every miss.

A test holds our interpolation to OpenSTA's own. It reads the committed dfxtp_2 fragment when it runs, picks a point 0.37 of the way across an interval near the middle of the slew axis and 0.61 across one of the load axis, and has OpenSTA time a one-flop netlist with that clock slew and Q load (`report_dcalc` from CLK to Q). Our `cell_rise` and `cell_fall` must agree with OpenSTA's delays within 0.1 ps. The test also checks that every grid value around the point, and the value interpolated along either axis alone, lies more than 0.2 ps away, so a lookup that skips an axis cannot pass.

### The Liberty's drive

The unseen points are driven through the same kit buffers as the search, so they cannot see whether the Liberty's own driver waveforms reproduce its constraints. `validate` therefore searches each constraint table once more at its smallest related slew and largest constrained slew, where the data edge's shape counts most against a sharp clock. The point is searched twice in the same style, once through the buffers and once with the clock and the constrained pin driven by PWL copies of the waveforms that the cell names, read from the Liberty under check and interpolated to the point's slews as a tool reads them. The copies are ideal sources at the DUT pins, with no buffer and no shaping capacitor. Every other pin stays on its buffer, and each run still places its edges by the crossings it measures at the pins. The copied value must lie within 0.5 ps of the buffered one. A miss fails `validate`, and the arc must then leave the Liberty and stand in `signoff/pending` with its error.

libngspice 45 reads the first 1,023 characters of an `alter` command and holds the rest of a PWL vector at the last value it read, without a word (measured on vectors of 120 points: the waveform stopped at the last pair that ended within 1,024 characters). A copied edge takes one PWL point per written waveform point, so a pin's copy is split over twelve PWL sources in series, each of at most 32 points written with seven significant digits, and `alters` refuses any command longer than 1,000 characters. In the worker logs of the cold rerun below that were read (the first 40 of its library copies), the longest `alter` command of a buffered source had 898 characters, and the source's edges lie in its first points, ahead of the padding. A slow edge's tail can still run past the start of the pin's next edge, because the waveform runs to within 0.2% of the rail, and the next edge then cuts it there.

`second_bench_points_under_the_liberty_drive` in `tests/liberty_drive.rs` runs the same comparison on the committed fragments at the two points that a second bench, driven by the Liberty's waveforms, had found more than 2 ps away (`tests/cases/drive/points.toml`). With the earlier 11-point waveforms it gave, at validate's 2 ps step:

| Point | Buffers | Copies | Difference | Second bench |
|---|---:|---:|---:|---:|
| dfxtp_2 setup_rising fall at (0.04775, 0.83121) ns | 372.068 ps | 373.566 ps | +1.498 ps | 373.47 ps |
| dfrtp_4 hold_rising fall at (0.01083, 0.05545) ns | −63.484 ps | −65.198 ps | −1.714 ps | −65.49 ps |

The copies land within 0.3 ps of the second bench, so the gap came from the waveform's points and not from that bench's load, preamble or search. With the waveforms written now the same test gives +0.258 ps at dfxtp_2's point (372.068 ps through the buffers, 372.326 ps under the copies) and −0.442 ps at dfrtp_4's (−63.484 and −63.926 ps), both within 0.5 ps.

The main job's `validate --step-ps 1` (the committed report) gave these at the drive points:

| Cell | Table | Buffers | Copies | Difference |
|---|---|---:|---:|---:|
| dfxtp_2 | setup_rising rise | 143.486 ps | 143.852 ps | +0.366 ps |
| dfxtp_2 | setup_rising fall | 544.682 ps | 545.089 ps | +0.407 ps |
| dfxtp_2 | hold_rising rise | −92.409 ps | −92.660 ps | −0.251 ps |
| dfxtp_2 | hold_rising fall | −453.501 ps | −454.150 ps | −0.649 ps |
| dfrtp_4 | setup_rising rise | 149.844 ps | 150.224 ps | +0.380 ps |
| dfrtp_4 | setup_rising fall | 548.375 ps | 548.789 ps | +0.414 ps |
| dfrtp_4 | hold_rising rise | −102.284 ps | −102.550 ps | −0.266 ps |
| dfrtp_4 | hold_rising fall | −451.692 ps | −451.670 ps | +0.022 ps |

All lie at (0.01, 1.5) ns. Under the Liberty's drive a cell needs about 0.4 ps more setup and 0.25 ps less hold than through the buffers, whichever way D moves, so the clock's copy and not D's decides the sign. At dfxtp_2's hold falling point, driving only the clock by its copy gave −0.43 ps and only D by its copy −0.11 ps (2 ps step), and drawing the preamble's falling clock edge with another shape (the rising waveform mirrored, or the falling one at 25 ps) moved the result by less than 0.001 ps. The measured rising clock edge, a 10 ps edge from the strongest rung, therefore reaches the cell differently from its recorded shape, most likely because the cell loads its clock pin differently in the middle of a capture than during the calibration. A waveform per pin would not change this, because the clock already has its own. dfxtp_2's D hold falling table misses the 0.5 ps, so it is measured and left out of the Liberty and stands in `signoff/pending` with its error. The other seven lie within the bound, four of them by less than 0.15 ps. A drive with a lower output impedance at the clock pin, or a waveform recorded in the capture itself, is what could close the gap, and neither has been tried.

### The pending list

A constraint table whose key `signoff/pending` lists as a miss (`NAME:miss:CELL/PIN/TIMING_TYPE/KIND/CORNER`) is measured by `characterise` as usual and left out of the fragment while the row stands. `validate` still searches such a table's drive point under both drives, and it fails once the two agree within the bound, so that the table is written again and the row taken out.

A row of `signoff/pending` is a key and a reason. A key is `NAME:CHECK` or `NAME:CHECK:ITEM`, and the ITEM splits at `/` into parts. Keys are compared segment by segment and part by part, never as substrings, so `inv_1` never matches `inv_16`, and a `*` matches within one part only.

| Row | What it covers |
|---|---|
| `plan:cell:CELL`, or `NAME:liberty:CELL/CORNER/present` | the whole cell, which may then have no fragment |
| an ITEM `CELL/PIN/TIMING_TYPE`, with or without `/KIND` and the corner | that arc or table alone, never the cell's other arcs |
| `NAME:miss:CELL/PIN/TIMING_TYPE/KIND/CORNER` | a miss of `characterise`, under any NAME |

`anvil-window pending --check signoff/pending` decides by what a row holds whether it may stand. A key that names an accuracy check (accuracy, arcs, reference, validate, unseen, agreement or the kit median) is refused, and so is a reason that states a measured error against a bound ("3.1 ps over the 2 ps bound"). A listed miss (`NAME:miss:ITEM`) must give its error as `error N ps`, a delay also with its percentage, and that error must stay within the table bound of its kind (2 ps for a constraint, 5% or 2 ps for a delay or slew). A test with a tighter limit than its table, listed as a miss, still fails once the miss grows past the table bound. A row whose reason begins with `tool:` names a fault of the sign-off tool, so its reason is not read for figures, but its key is still refused when it names an accuracy check.

## Energy

Energy is not built yet. Energy per clock will be the integral of the DUT supply current times VDD over one period of the bench clock around the measured edge. The `internal_power` tables follow the header's `switching_power_split_model`. Each output-edge energy is the supply energy less half of C·VDD², less leakage over the window, and less the held-output energy of the input edges inside its window. Without that last term a power tool would count the clock and data edges twice, once in the pin tables and once in the output table. A test is planned that the summed tables for a full toggling cycle match the directly integrated supply energy. Input pins get `internal_power` by slew with the output held, leakage is a DC operating point per state, and pin capacitance is charge over swing.

Each energy arc class (clock pin, data pin, output) will have one absolute bound, measured from the spread of repeated runs under changed step settings and entered under Measured figures.

## Cache and method hash

Each point is written out as the key text it stands for. That text is a runnable deck (the bench with the point's source values, the DUT's `.subckt` text and the analysis line) followed by comment lines that hold everything else that decides the result:

| Line | Contents |
|---|---|
| rule | the probe's halting rule with its numbers |
| measure | what is made of the trace, and for a constraint run every number its judge uses (watched nodes and their levels, the band, the reference delay, the pushout deadline, the window, the clock, data and output levels, the start and when it is checked) |
| supply | VDD |
| thresholds | input, output and slew thresholds of both edges, and the slew derate |
| models | the model file's path and the SHA-256 of its files |
| ngspice | the version string |
| session | the settings sent as commands |
| measurement sources | a hash that `build.rs` takes over `src/spice/session.rs`, `probe.rs` and `ffi.rs`, `src/measure/flop.rs` and `capacitance.rs`, `src/bench/drive.rs` and `run.rs`, each up to its unit-test module |

The cache key is the SHA-256 of that text. Code that only chooses which points to run, such as the search and the refinement, is left out of the measurement hash, because each stored run stands on its own text. So are the unit tests at the end of each measurement source. A fix to the probe or a decision rule therefore measures every point again. Entries are JSON in `build/cache/`, each holding its key text. An entry is written to a temporary file named with the writer's process id and renamed, so a killed run leaves no half entry, and a temporary file whose writer is gone is removed when the cache is next opened. Every read checks that the stored text hashes to the key, and an entry under another key is an error. Only finished measurements are stored, and a failed run is never cached. `anvil-window deck KEY` prints the text behind an entry, which runs as it is with `ngspice -b`.

The method hash covers everything that can change a number of a cell's fragment. Each input is hashed on its own:

| Input | Hashed as |
|---|---|
| `benches/`, `cells.toml`, `src/`, `Cargo.lock` | each file's contents, by path |
| the cell's netlist | its `.subckt` as the benches draw it |
| the support cells' netlists (inv_1, inv_4, inv_16, buf_1, buf_2, nand2_1) | their `.subckt` text |
| the model library | its files, for the corner's section |
| ngspice | its version string |
| the corner Liberty's header | the library group without its cells |
| each shipped timing group that gives the cell a grid or p | that group, named by pin, timing type and related pin |

The Liberty parts are hashed as canonical text, so layout, comments, quoting and the spelling of numbers drop out. The method hash is the SHA-256 of one line per input, in name order. Each fragment names the command that generated it in its first comment, then the method hash, then every input with its hash. The fragments are committed in `liberty/tt_025C_1v80/`. `anvil-window hash` prints each cell's hash and inputs, and `hash --check` fails when a committed fragment's hash differs from the tree's, naming the inputs that moved (or saying that the fragment lists none). After a change that leaves the decks and the measurement sources alone (the Liberty writer, for example), a warm cache rewrites every fragment without new simulation.

## Liberty output

Each fragment is a whole library with the kit's header values and units, our driver waveforms, and the cell. Table values, capacitances and areas are written with ten decimals. Index values are rounded to ten decimals and written in their shortest form, so an added midpoint reads 0.14375 and not 0.14375000000000002, while the kit's own index values come out exactly as written there. Every distinct grid gets its own `lu_table_template`, named by its axes, its shape and a hash of its index text (`anvil_constraint_4x4_` and eight hex digits), so a table's template always holds the table's own index values. The driver waveform slews are rounded the same way, so the largest is 1.5 and stays within `default_max_transition`.

The reader refuses what the writer must never write: a table whose index values differ from its template, a waveform slew above `default_max_transition`, and index values that rounding would join. `every_index_reads_back_unchanged` writes a refined library and reads every index back. `merge` joins the fragments in any order, and it refuses a cell given twice, two waveforms of one name, and fragments whose headers differ, naming the difference.

## Faults

Each fault of the specification is a patch in `tests/faults/` that signoff plants in a copy of the project.

| Fault | Planted in | Caught by |
|---|---|---|
| `bisection_failing_bracket` | the search returns its pass-fail failing end | `validate` with one point per constraint table of the committed fragment, whose searches print "replay miss" with both ends' margins (a command entry). The clean copy passes the same command in about 4 minutes on two workers, where a characterisation would take half an hour |
| `x18_length_doubled` | the netlist reader draws dfxtp_2's X18 as two series devices of L = 0.15 µm | `validate` on the patched netlist against the committed fragment, one point per constraint table (`--constraints-only --per-table 1`), a command entry that must print "miss past the bound" |
| `related_pin_d` | the Liberty writer names D as the related pin of the CLK arcs | `[[rebuilt]]` on the fragment written again from the cache |
| `sdfrtp_1_constraints_swapped` | the Liberty writer swaps `rise_constraint` and `fall_constraint` in the setup and hold groups of sdfrtp_1's D and SCD | signoff's arcs check on the library that `merge` writes through the patched writer. sdfrtp_1 has no fragment yet, so nothing can catch it, and the entry stands in `signoff/pending` |

The X18 fault needs two series devices because special_nfet_01v8 has model bins only for L from 0.15 to 0.18 µm, and a plain L = 0.30 µm stops ngspice. Catching it with `validate` spares CI a characterisation of dfxtp_2. The plan had the related-pin fault caught by signoff's liberty and arcs checks. In a library of kind models the liberty check only notes an arc that is left out, and the arcs check stops with an error when no CLK arc is left to simulate, which signoff counts as no catch, so the fault's build writes the CI sample again and `[[rebuilt]]` catches it. `tests/faults_build.rs` checks that each patch applies to a copy, that the copy builds, and that the patched build gives what the entry needs.

## Measured figures

All figures below come from runs on 2026-12-20 on the 8-core development machine, with ngspice-45 and sky130A at tt_025C_1v80, and name the command that made them. The characterisation, warm rerun and validate figures of dfxtp_2 were made under the method hash 524a589d…e626, on a machine that ran other simulations beside them (up to 8 busy cores in all).

### Characterisation of dfxtp_2

`anvil-window characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_2 --jobs 4`, started with `build/cache` empty:

| Figure | Value |
|---|---|
| Wall time | 21 min 57 s, 63.2 CPU-minutes (user and system time of the process) |
| Transients run | 15,953 |
| CLK→Q delay and slew grid | 8 × 7 |
| D setup_rising rise / fall grid | 14 × 14 / 14 × 15 |
| D hold_rising rise / fall grid | 13 × 14 / 15 × 15, with 28 intervals of the hold fall table left whole at the 15-point limit |
| Constraint points searched | 813, at 15.8 search and replay runs each, and 376 early references for the whole cell |
| Library copies | 58 for 21 benches |

Runs and seconds by kind, from the run's own tally (seconds of the worker threads, so they add up to more than the wall time):

| Kind | Runs | Seconds | Share |
|---|---:|---:|---:|
| Early references | 376 | 275 | 6.5% |
| Halted search runs | 11,346 | 2,705 | 64.3% |
| Refinement checks | 2,302 | 560 | 13.3% |
| Replays | 1,506 | 342 | 8.1% |
| Delay and slew | 137 | 253 | 6.0% |
| Drive calibration | 283 | 44 | 1.0% |
| Library copies | | 29 | 0.7% |

A halted search run costs about 0.24 s. The model section given in place took the library copies from 21.8% of the time to 0.7%, and the coarse preamble step cut a search run's time points by about a third. The budget of 15,000 transients and 35 CPU-minutes is still not met, and stands in `signoff/pending`.

### The committed fragments

The fragments in `liberty/tt_025C_1v80/` were written on 2026-12-21 under measurement hash 972818…392f by `anvil-window characterise --cells sky130_fd_sc_hd__dfrtp_4 --jobs 5` and, beside it, `anvil-window characterise --cells sky130_fd_sc_hd__dfxtp_2 --jobs 2`. The cache held 1,897 entries from an interrupted start of the same two commands under the earlier rule, in which a failed check split like any other miss and every failed check weighed the same. dfxtp_2 took 12,275 runs (1,242 more from the cache) in 32 min 19 s and 3,477 thread-seconds, and dfrtp_4 13,120 runs (700 from the cache) in 40 min 37 s and 10,606 thread-seconds. Under the earlier rule the two cells had taken 15,966 and 16,008 runs.

| Table | dfxtp_2 | dfrtp_4 |
|---|---|---|
| CLK→Q delay and slew | 8 × 7 | 8 × 7 |
| RESET_B→Q clear (`cell_fall`, `fall_transition`) | | 8 × 8 |
| D setup_rising rise / fall | 10 × 12 / 12 × 12 | 11 × 11 / 12 × 12 |
| D hold_rising rise / fall | 9 × 11 / 12 × 12 | 9 × 11 / 12 × 12 |

No interval is left whole at the 15-point limit. The four setup tables still split in the last cut pass allowed, so their newest intervals are checked only at the cell centres. In the hold falling tables most failed checks were searched within 60% of the bound (103 of them in dfrtp_4's), so they split nothing.

Its delay tables alone (`--delay-only`) took 6 min 54 s on 2 workers of the development machine, longer than CI's dfxtp_2 sample step (5 min 32 s on two cores in the CI run timed before this change), so dfrtp_4 does not join the CI sample. CI validates its committed fragment at 2 points per table, and the method hash holds the fragment to the tree. edfxtp_1 and sdfrtp_1 have no fragment yet, so whether either joins the CI sample is decided once their main jobs have finished and their delay tables have been timed on 2 workers.

### Warm reruns

The same command with `--jobs 8` on the warm cache made no run, and wrote a fragment and a record byte-identical to the cold run's. `anvil-window benchmark --whole`, run on the same commit (4a9ae10), characterised the cell from empty caches on 1 and on 2 workers. Both records are byte-identical to each other and to the 4-worker record above. Its report, `reports/benchmark_dfxtp_2.md`, gives 15,950 transients and 71.0 CPU-minutes on 1 worker, 16.3 runs per constraint point counted with the early references, and a speed-up of 1.66 on 2 workers, all measured while other simulations shared the machine. None of the four budgets is met, and they stand in `signoff/pending`.

### Unseen-point gate

`anvil-window validate --corner tt_025C_1v80 --step-ps 1 --jobs 3` on the fragment above (seed 0x616e76696c000001), every point with its own preamble simulated in full at a largest step of 1 ps, in 14 min 19 s and 30 CPU-minutes:

| Table | Points | Worst error | Bound there |
|---|---:|---:|---:|
| cell_rise | 12 | −3.344 ps | 15.435 ps |
| cell_fall | 12 | −3.918 ps | 14.057 ps |
| rise_transition | 12 | +0.443 ps | 2.000 ps |
| fall_transition | 12 | +0.720 ps | 2.681 ps |
| setup_rising rise | 12 | +0.364 ps | 2 ps |
| setup_rising fall | 12 | +0.675 ps | 2 ps |
| hold_rising rise | 12 | −0.425 ps | 2 ps |
| hold_rising fall | 29 | −1.476 ps | 2 ps |

The error is the Liberty value less the run. The hold fall table has one point in each of its 28 intervals left whole at the 15-point limit, and its worst point lies in one of them. Before the model section and the coarse preamble step, the same command gave −3.344, −3.917, +0.438, +0.720, +0.363, +0.667, +0.455 and −1.477 ps in the same order.

The committed report, `reports/validate_tt_025C_1v80.md`, comes from `anvil-window validate --corner tt_025C_1v80 --step-ps 1 --jobs 7 --report reports/validate_tt_025C_1v80.md` on the two committed fragments, run on 2026-12-21 in 22 min 49 s and 93 CPU-minutes with the drive check. dfxtp_2's 84 points came from the cache of `validate --cells sky130_fd_sc_hd__dfxtp_2 --step-ps 1 --jobs 3` on the same fragment, run just before, and dfrtp_4's were simulated afresh. Neither fragment leaves an interval whole, so every table has 12 points.

| Table | dfxtp_2 | Bound there | dfrtp_4 | Bound there |
|---|---:|---:|---:|---:|
| CLK→Q cell_rise | −3.344 ps | 15.435 ps | −4.577 ps | 17.867 ps |
| CLK→Q cell_fall | −3.918 ps | 14.057 ps | −6.063 ps | 21.694 ps |
| CLK→Q rise_transition | +0.443 ps | 2.000 ps | +0.569 ps | 5.089 ps |
| CLK→Q fall_transition | +0.720 ps | 2.681 ps | −0.599 ps | 2.728 ps |
| RESET_B→Q cell_fall | | | −10.200 ps | 25.089 ps |
| RESET_B→Q fall_transition | | | −1.465 ps | 3.745 ps |
| setup_rising rise | +0.908 ps | 2 ps | +0.770 ps | 2 ps |
| setup_rising fall | +0.450 ps | 2 ps | +0.372 ps | 2 ps |
| hold_rising rise | −0.751 ps | 2 ps | −0.814 ps | 2 ps |
| hold_rising fall | left out | | −0.527 ps | 2 ps |

The figures are the worst errors of each table. No point of the 204 lies past its bound, and no drive point past its 0.5 ps except that of dfxtp_2's D hold falling table, which is left out of the Liberty for it.

### History figure

`anvil-window history --corner tt_025C_1v80 --jobs 6` on the two committed fragments' method, at the kit's grid points with 0.025 ns added to each slew axis (16 per table), in 13 min 7 s. The figure is the clocked value less the operating-point value, and `reports/history_tt_025C_1v80.md` holds it:

| Cell | Table | Worst | At (related, constrained ns) | Median |
|---|---|---:|---|---:|
| dfxtp_2 | setup_rising rise | +1.035 ps | (0.01, 1.5) | +0.315 ps |
| dfxtp_2 | setup_rising fall | +2.522 ps | (0.01, 1.5) | +1.790 ps |
| dfxtp_2 | hold_rising rise | +2.391 ps | (0.01, 1.5) | +1.110 ps |
| dfxtp_2 | hold_rising fall | +5.553 ps | (1.5, 1.5) | +3.106 ps |
| dfrtp_4 | setup_rising rise | +1.068 ps | (0.01, 1.5) | +0.422 ps |
| dfrtp_4 | setup_rising fall | +4.973 ps | (1.5, 1.5) | +3.759 ps |
| dfrtp_4 | hold_rising rise | +2.138 ps | (0.01, 0.01) | +1.154 ps |
| dfrtp_4 | hold_rising fall | +7.800 ps | (1.5, 1.5) | +4.281 ps |

A flop whose clock has just run needs the larger setup and hold at every table of both cells, so a table measured from the operating point would be optimistic by up to 7.8 ps. The same command on 2026-12-21, from an empty cache under the new measurement sources (22 min 1 s on 6 workers, beside `validate`), gave every row of the table above unchanged.

### Second simulations

From `cargo test --release --test second_simulation -- --test-threads 2 --nocapture`, `cargo test --release --test second_clear -- --test-threads 2 --nocapture` and `cargo test --release --test opensta_readback -- --nocapture`, run on 2026-12-20 on the tree of the committed fragments (the read-back on the committed dfxtp_2 fragment):

| Check | Figure |
|---|---|
| Buffer-driven delay point against a PWL copy of the recorded waveform (CLK 0.1224 ns, 4.2 fF) | `cell_rise` 234.22 ps against 233.86 ps (+0.155%), `rise_transition` 31.82 ps against 31.84 ps (−0.065%), inside 1% |
| Buffer-driven setup point against a PWL copy of the D edge (CLK and D 0.025 ns, at the searched degradation boundary) | D rising, own shape: clock-to-Q 212.41 ps against 211.05 ps (+0.644%). D rising, the Liberty's rising waveform: 211.90 ps (+0.403%). D falling: 197.65 ps against 197.09 ps (+0.282%). All inside 1% |
| D setup_rising rise at (0.025, 0.025) ns against a sweep of plain decks at a 1 ps step (`setup_against_dense_sweep`) | pass-fail 32.155 ps against 32.048 ps (−0.107 ps), degradation 35.984 ps against 35.847 ps (−0.137 ps), inside the test's 0.3 ps; the search took 18 runs |
| Our interpolation against OpenSTA 3.1.0's `report_dcalc` on the committed fragment (0.07879 ns, 0.009159 pF) | `cell_rise` 241.8707 ps against 241.8710 ps, `cell_fall` 216.4468 ps against 216.4470 ps, inside 0.1 ps |
| dfrtp_4's clear arc against a plain deck (RESET_B 0.2 ns, 0.03 pF, `clear_arc_against_a_plain_deck`) | `cell_fall` 399.74 ps against 399.85 ps at a 1 ps step, `fall_transition` 81.38 ps against 80.85 ps |

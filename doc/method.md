# anvil-window method

We characterise each cell the way the lab "Latch-Property Extraction and Design for 0.18 μm Devices" (Part 1) does by hand. The cell sits in a bench with real kit drivers and loads, data is moved against the clock in fine steps until capture fails, and every figure is timed at the DUT's own pins. All simulation runs in-process on private copies of libngspice, one per worker, and every result is cached under the text of the deck that produced it. The method is being built on sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80 first. The other cells, the energy figures and the slow and fast corners follow the same method and stand in `signoff/pending` until they are built.

## Kit inputs

The shipped Liberty of the corner gives us the supply, temperature, delay and slew thresholds, the slew derate, the units and `switching_power_split_model`, all from the library header. The index grids of every table we replace, and `violation_delay_degrade_pct` (p), come from the shipped timing group of that arc, because the header only declares p with `define`. The cell's `.subckt` is taken as text from the kit's SPICE netlist, and the device models from `libs.tech/combined/sky130.lib.spice`, section `tt`. A missing attribute, group or file stops the run with the file and line. No shipped value ever enters a measurement.

## Drive and load

Every DUT input is driven by a kit buffer made of two kit inverters. An ideal 5 ps PWL ramp feeds the first inverter, the second drives the DUT pin, and a shaping capacitor on the pin sets the edge. The buffer is the weakest rung of a fixed ladder that reaches the target slew:

| Rung | First inverter | Second inverter |
|---|---|---|
| 1 | inv_16 | inv_16 |
| 2 | inv_4 | inv_4 |
| 3 | inv_1 | inv_1 |

The shaping capacitor is bracketed and then found by regula falsi (the Illinois variant, which keeps bisection's guarantee of a shrinking bracket) until the slew measured at the DUT pin is within 0.5% of the target, with the DUT attached in its arc's side state. Slew here is the 20–80% time divided by the library's slew derate. Before any measurement, a pre-check calibrates the smallest index slew (10 ps) on every pin. A target that no rung reaches is an error naming pin, edge and slew. Calibrations are cached like any other point.

Static side inputs (SCE, RESET_B, DE) are driven from a DC level through the same kind of driver. The DUT has its own supply source, so its energy will exclude the drivers and loads.

Every output drives the A input of a kit buf_1 plus a capacitor that makes up the rest of the index load. We measure buf_1's input capacitance ourselves (charge over swing). An index load smaller than that capacitance is carried by a plain capacitor, and such points are listed in the report. Constraint benches load the output with one buf_1 input and no extra capacitor.

The calibrated pin edges are recorded at every index slew, normalised, and written as a `normalized_driver_waveform` that each cell names in `driver_waveform_rise` and `driver_waveform_fall`. OpenSTA and signoff then drive their own runs with the edge we used. To check that the waveform stands in for the buffer, one point per arc class is run again with a PWL copy of the recorded waveform, and the two runs must agree within 1%.

## Timeline

A run starts with the output already at the opposite of the value under test. The slave latch's nodes, named per cell under `initial` in `cells.toml`, get a `.nodeset` at the operating point, and the clock starts low, so the measured edge is the run's only clock edge. A preamble clock edge would cost a whole edge span at the slow slews, where a 1.5 ns slew between 20% and 80% takes 2.5 ns from rail to rail. Every run checks that the output sat in its band before the measured edge, and a run where the operating point did not set the state is an error. Every time in the timeline is computed from the point's slews and offsets.

Offsets are measured at the DUT pins, from the clock pin's 50% crossing to the constrained pin's 50% crossing, as the probe sees them. The source timing is only the search variable, so driver delay never enters a constraint.

## Simulation runs

Each worker thread opens private copies of libngspice, each loaded with the models and exactly one bench. A further circuit loaded into the same copy loads more slowly each time, so a copy never takes a second bench. A worker holds up to 8 copies at once (the benches of one cell differ in their driver rungs, load style and start state) and closes the least recently used one to make room. Work is grouped by bench, and a worker takes the items of a bench it holds first. A point changes only source and element values with `alter`, runs `tran` in ngspice's background thread, and ends with `destroy all`.

The largest time step is set per run from its fastest edge. Runs that measure a 20–80% slew use an eighth of the fastest slew, from 0.5 ps to 10 ps: a 10 ps step on an 8 ps edge read its 20–80% time 34% long. Constraint runs, which time only 50% crossings and settling, use half the fastest slew, from 2 ps to 10 ps.

The probe watches a few nodes as SendData streams them and finds threshold crossings by linear interpolation between accepted points, as `meas` does. A crossing searched from a given time starts at the last point before it, so a fast edge whose crossing lies inside the first interval is still found. Each measurement gives the probe a decision rule, and the run is halted with `bg_halt` once the outcome can no longer change. A pass is decided only after the output and the storage nodes named in `cells.toml` have stayed in their settled band for one early-reference delay, because an output at the rail does not prove that the master has resolved. Halting never changes a figure, and a test runs the same points halted and to the end and holds them to 0.01 ps of each other. A run is limited by a count of accepted time points, and a run past that count is an error.

## Delay and slew

Delay runs from the input's 50% crossing to the output's 50% crossing. Slew is the 20–80% time divided by the derate, with the thresholds taken from the header. For a clock arc, `cell_rise` and `cell_fall` come from capturing 1 and 0. Where a side pin can take several values that the arc's `when` allows, each is run and the slowest is written.

The tables keep every index value of the kit's table exactly as written there, and the slew axes gain 0.025 ns. Refinement (below) then adds points where interpolation is not good enough.

## Setup and hold

For each constrained pin, data edge, constraint type and pair of slews (related pin, constrained pin), two criteria are searched.

| Criterion | Outcome with an output edge | Outcome with no output edge |
|---|---|---|
| Pass-fail | The output settles within 10% of the right rail before the window ends and stays there. A runt that turns back fails. | The output never leaves the 10% band around its rail. |
| Degradation | Pushout: the output crosses 50% no later than (1 + p/100) times its delay with data early. | Glitch: the output's excursion toward the wrong rail stays within 10% of VDD. |

The window ends 3 early-reference delays plus 2 output slews after the clock's 50% crossing, so it grows at slow corners. `cells.toml` states for each constraint whether its right outcome has an edge and which delay pushout times (clock to output for a flop, D→Q from D's 50% crossing for the latch, CLK→GCLK for the clock gate). A test checks that every constraint has both before any search starts.

The early reference puts the data edge where the timed delay no longer moves. A second run at half that offset must agree within 0.1%. Both reference runs take a time step of at most 2 ps: at 10 ps the output's 50% crossing moved by 0.5 ps (0.2%) from run to run on dfxtp_2, so the 0.1% test could not settle.

The search is a bisection on the data offset. One run gives both criteria's verdicts, so the two bisections share runs while their brackets overlap. A search starts only from a bracket whose ends have both been simulated, one passing and one failing. The first points of a table start from ±1 ns around the clock. Later points start from the value interpolated from points already measured, ±4 ps, and the bracket is doubled until its ends straddle the boundary. The search stops when the bracket is 0.1 ps wide or after 24 halvings, and the passing end is the result.

Each result is replayed without halting. The passing end must pass and the failing end must fail, and the criterion's margin (pushout in percent, band or glitch in volts) is written beside each. A replay that disagrees leaves the arc out of the Liberty, and the arc is written to the misses list with both ends and their margins. `characterise` exits non-zero unless every miss stands in `signoff/pending` by name.

Both criteria go to the report with the gap between them. The Liberty carries the larger, more pessimistic of the two at each point.

## Refinement

Bilinear interpolation can miss a cell's centre by the sum of the two axes' misses, so checking edge midpoints alone is not enough. In every cell of a table we therefore simulate the centre and the midpoints of its four edges and compare each with the interpolated value.

| Figure | Bound | Split when a miss exceeds |
|---|---|---|
| Delay, slew | 5% or 2 ps, whichever is larger | 60% of the bound (3% or 1.2 ps) |
| Setup, hold | 2 ps | 1.2 ps |

An edge midpoint splits its own interval. A centre splits the axes along which the edge midpoints of its cell also miss (by at least a quarter of the centre's miss), and both axes when neither does, so a flat axis is not split for its neighbour's curvature. The rest of the bound is left for measurement error. The pass repeats at most four times, with at most 15 points on an axis.

A delay check point costs one run, so it is measured like a grid point. A constraint check point would cost a whole search, so it is verified instead: two runs to the end of the window, at the interpolated value plus and minus 60% of the bound, show whether the larger criterion lies inside that band. The upper run must pass both criteria and the lower run must fail one. A check that fails splits as a measured miss would, and a point that a split makes part of the grid is then searched in full.

## Validation

`anvil-window validate` is our own accuracy gate. For each written arc, a fixed list of points is drawn with a fixed seed in the interiors of intervals, away from every grid point and refinement midpoint, and including the last interval on each axis. Each point is simulated directly and compared with the Liberty's value, interpolated as OpenSTA does.

| Figure | Bound at the worst point |
|---|---|
| Delay, slew | 5% or 2 ps, whichever is larger |
| Setup, hold | 2 ps |
| Energy | the class bound below, once measured |

A cell or arc that misses is left out of the Liberty and stands in `signoff/pending` by name with its measured error. `validate` also fails when an arc of `cells.toml` is neither written nor listed there. CI runs `validate` with fresh simulations on every cell that the merged library holds.

## Energy

Energy is not built yet. Energy per clock will be the integral of the DUT supply current times VDD over one period of the bench clock around the measured edge. The `internal_power` tables follow the header's `switching_power_split_model`. Each output-edge energy is the supply energy less half of C·VDD², less leakage over the window, and less the held-output energy of the input edges inside its window. Without that last term a power tool would count the clock and data edges twice, once in the pin tables and once in the output table. A test is planned that the summed tables for a full toggling cycle match the directly integrated supply energy. Input pins get `internal_power` by slew with the output held, leakage is a DC operating point per state, and pin capacitance is charge over swing.

Each energy arc class (clock pin, data pin, output) will have one absolute bound, measured from the spread of repeated runs under changed step settings and entered under Measured figures.

## Cache and method hash

Each point is written out as the deck text it stands for. That text holds the bench with the point's source values, the DUT's `.subckt` text, the model file's path and SHA-256, the ngspice version string, the analysis line and the probe's rule. The cache key is the SHA-256 of that text together with a hash of the measurement sources, which `build.rs` takes over the sources that turn simulator samples into stored results (`src/spice/session.rs`, `probe.rs` and `ffi.rs`, `src/measure/flop.rs` and `capacitance.rs`, `src/bench/drive.rs` and `run.rs`), and of the session settings sent as commands. Code that only chooses which points to run, such as the search and the refinement, is left out, because each stored run stands on its own deck text. A fix to the probe or a decision rule therefore measures every point again. Entries are JSON in `build/cache/`, written to a temporary file and renamed. Only finished measurements are stored, and a failed run is never cached. `anvil-window deck KEY` prints the deck behind an entry, which runs as it is with `ngspice -b`.

The method hash covers everything that can change a number:

| Input | Hashed as |
|---|---|
| `benches/`, `cells.toml`, `src/`, `Cargo.lock` | file contents |
| each cell's kit netlist | its `.subckt` text |
| the model library | its files |
| ngspice | its version string |

Each Liberty fragment names the command that generated it and the method hash in its first comment. The fragments are committed in `liberty/tt_025C_1v80/`, and `anvil-window hash --check` fails when a committed fragment's hash differs from the tree's. After a change that leaves the decks and the measurement sources alone (the Liberty writer, for example), a warm cache rewrites every fragment without new simulation.

## Measured figures

All figures below come from runs on 2026-12-19 on this project's 8-core development machine, with ngspice-45 and sky130A, at tt_025C_1v80, and name the command that made them.

### Characterisation of dfxtp_2

`anvil-window characterise --corner tt_025C_1v80 --jobs 8`, started with `build/cache` empty:

| Figure | Value |
|---|---|
| Wall time | 12 min 27 s (87.8 CPU-minutes) |
| Transients run | 34,506, and 5,255 more served by the cache within the run |
| CLK→Q delay and slew grid | 8 × 7, worst refinement check 0.41 of the bound |
| D setup_rising rise / fall grid | 15 × 15 / 14 × 15, stopped by the 15-point limit |
| D hold_rising rise / fall grid | 15 × 15 / 15 × 15, stopped by the 15-point limit |

The constraint tables bend strongly at the small slews (setup rises from 34 ps to 41 ps between 10 and 25 ps of data slew, and by a further 18 ps to 84 ps), so the 1.2 ps refinement threshold fills the axes to their limit. Where the limit stopped a split, `validate` below still holds the table to its 2 ps bound at unseen points.

In the CI run on a clean clone the same command took 728 s. Of its runs, 19,697 belonged to the 885 constraint points searched in full, 22.3 runs each on average (17 to 37, counting both criteria's bisections and the four replays; each point's two early-reference runs come on top), and 320 to 114 drive calibrations. Most of the rest verified refinement check points.

### Benchmark

`anvil-window benchmark` (without `--whole`), each part from an empty cache folder:

| Figure | Value |
|---|---|
| Model load per fresh library copy | 3.94, 4.45, 4.74 s |
| Delay point at 0.0042 pF, clock slew 0.01 / 0.025 / 0.5 / 1.5 ns | 0.926 / 0.288 / 0.583 / 1.251 s per run (1,317 / 587 / 1,303 / 3,085 accepted points) |
| D setup_rising rise at (0.025, 0.025) ns, no estimate | 29 transients |
| D setup_rising rise at (0.025, 0.5) ns, started from the first point's 36.49 ps | 34 transients (the estimate lies 73 ps from the result, so the bracket widens) |
| Overhead outside ngspice's own analysis | 5.9 ms per run, 6.5% |

The wall time of dfxtp_2 on 1 and on 2 workers (`--whole`) was not measured: each takes well over half an hour, and the session had no such slot. The delay runs cost far more than the plan's 70 to 210 ms, because a run that measures a 20–80% slew takes a time step of an eighth of its fastest edge.

### Unseen-point gate

`anvil-window validate --corner tt_025C_1v80 --jobs 8` on the fragment above (seed 0x616e76696c000001):

| Table | Points | Worst error | Bound there |
|---|---|---|---|
| CLK→Q cell_rise | 8 | 1.562 ps | 17.184 ps |
| CLK→Q cell_fall | 8 | 2.083 ps | 12.022 ps |
| CLK→Q rise_transition | 8 | 0.016 ps | 2.000 ps |
| CLK→Q fall_transition | 8 | 0.647 ps | 5.714 ps |
| D setup_rising rise_constraint | 4 | 0.422 ps | 2.000 ps |
| D setup_rising fall_constraint | 4 | 0.592 ps | 2.000 ps |
| D hold_rising rise_constraint | 4 | 0.827 ps | 2.000 ps |
| D hold_rising fall_constraint | 4 | 0.367 ps | 2.000 ps |

### Sign-off

`signoff run signoff/anvil.toml` in the CI run of 2026-12-19 on this machine (a clean clone, the characterisation above made afresh): lock, rebuilt, liberty, logic, reference and arcs passed. The reference check put the median error of our delays and slews against the kit's tt tables at 21.7% (the bound for plain netlists is 25%), and reported our constraints 31.7% from the kit's at the median, which it does not judge. The kit's clock-to-Q is far slower than ours at small loads (cell_rise 279 ps against 181 ps at a 10 ps clock and 0.5 fF) and close at the largest (1.323 ns against 1.303 ns at 0.303 pF).

### Second simulations

From `cargo test --release --test bench_drive --test second_simulation -- --nocapture`:

| Check | Figure |
|---|---|
| Bare inv_16 → inv_16 slew at dfxtp_2's pins (CLK rise, CLK fall, D rise, D fall) | 7.957, 6.554, 7.865, 6.458 ps, all under the 10 ps index slew |
| Buffer-driven delay point against a PWL copy of the recorded waveform (CLK 0.1224 ns, 4.2 fF) | cell_rise 233.51 ps against 234.22 ps (+0.30%), rise_transition 31.83 ps against 31.82 ps (−0.03%), inside 1% |
| Setup search against a dense sweep at a 1 ps step (D rise, 0.025 ns and 0.025 ns) | pass-fail 0.36 ps and degradation 0.64 ps later than the sweep, past the test's 0.3 ps, a listed miss in `signoff/pending` |
| Halted against full-length runs at three offsets (86.5, −17.6 and 31.8 ps requested) | offsets and delays identical to 0.00001 ps, verdicts equal |

The dense-sweep difference comes from the search runs' 10 ps time step at these slews. It stays well inside the 2 ps table bound, and both the search and `validate` use the same step, so the gate compares like with like.


## Faults

Each fault of the specification is a patch in `tests/faults/` that signoff plants in a copy of the project.

| Fault | Planted in | Caught by |
|---|---|---|
| `bisection_failing_bracket` | the search returns its failing end | `characterise` stops and prints the replay margins (a command entry that must print "replay miss") |
| `x18_length_doubled` | the netlist reader draws dfxtp_2's X18 as two series devices of L = 0.15 µm | `[[rebuilt]]`: the fragment made afresh differs from the committed one |
| `related_pin_d` | the Liberty writer names D as the related pin of the CLK arcs | `[[rebuilt]]` on the fragment written again from the cache |

The plan had the related-pin fault caught by signoff's liberty and arcs checks. In a library of kind models the liberty check only notes an arc that is left out, and the arcs check stops with an error when no CLK arc is left to simulate, which signoff counts as no catch, so the fault's build writes the fragment again and `[[rebuilt]]` catches it. `tests/faults_build.rs` checks that each patch applies to a copy, that the copy builds, and that the patched build gives what the entry needs.

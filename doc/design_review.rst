Design review findings
======================

The plan in *anvil-window architecture* went through a design review in three parts, each hunting one kind of failure: ordinary operation, limits and errors, and budgets. A second review read the plan without simulating, and the plan's revision of 2026-12-20 went to one more reviewer. Each finding came with a worked case from ngspice runs or the kit's own tables, and each changed the plan without easing a requirement. The table gives our own account of each finding and the test or run that exercises its fix. Where that test or run is not built yet, the last column says pending, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 17 30 6 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The 10 ps index slew cannot be reached through a buf_2 → inv_16 driver.
     - buf_2 gives inv_16's 33 fF gate a 196 ps edge, so the DUT pin sees 20 ps rising and 29 ps falling with no shaping capacitor at all. A shaping capacitor can only slow the edge, so the 0.01 ns row and column of every table, and the falling 23 ps and 25 ps points, could never be calibrated.
     - high
     - The driver is a ladder of two kit inverters, starting with inv_16 → inv_16. The review measured 8.7 ps rising and 6.9 ps falling on dlclkp_2's CLK (4.1 fF, the largest input). On dfxtp_2 our own runs give 7.96 ps rising and 6.55 ps falling on CLK, and 7.87 and 6.46 ps on D, at a time step of an eighth of the slew (``fastest_rung_reaches_smallest_slew``). At a 10 ps step the same CLK edge reads 10.65 ps, past the 10 ps target, so slew-measuring runs take their step from the fastest edge. A pre-check calibrates the smallest index slew on every pin before any measurement. An unreachable target is an error that names pin, edge and slew.
     - ``fastest_rung_reaches_smallest_slew``, a pre-check inside ``characterise`` and a test in ``tests/bench_drive.rs``. The same check at ss_100C_1v60 comes with release 2 (pending).
   * - 2
     - Pushout has no meaning for the latch or for an outcome without an output edge.
     - In dlxtn_1 setup Q follows D through the open latch, so "clock-to-Q with data early" is −0.78 ns at 1 ns early and −0.28 ns at 0.5 ns, and the early reference never settles. dlxtn_1 hold, dlclkp_2 GATE falling in setup and rising in hold, and edfxtp_1 DE falling in setup and rising in hold have no output edge, so a search has no passing end. A GCLK runt had no pass-fail rule.
     - high
     - ``cells.toml`` gives each constraint its outcome kind and timed delay. The latch's pushout is D→Q from D's 50% crossing. Where the right outcome has no edge, a glitch bound of 10% of VDD applies. A runt fails pass-fail.
     - ``every_constraint_has_outcome_and_reference`` (test in ``src/cells.rs``). The sweeps of dlxtn_1 and dlclkp_2 across the boundary come with issue 4 (pending).
   * - 3
     - The minimum safe delay clamps to zero and was compared with a different quantity.
     - Hold of dfrtp_4 (−36 ps at 10 ps slews, +154 ps at most) less clock-to-Q of dfxtp_2 (184 ps) is negative at every point, so max(0, …) is 0, while the transistor run finds hold failing at a capture-clock delay above 220 ps. A 10% agreement with 0 can never be met, and a hold wrong by 100 ps would still give 0.
     - high
     - The unclamped hold margin (clock-to-Q + chain − hold) is compared with the run's failing capture-clock delay and with OpenSTA's hold slack. A variant without the chain is added. The period search judges capture by the criterion the Liberty carries.
     - The two-flop path, not built yet (pending).
   * - 4
     - Every circuit loaded into one libngspice copy loads more slowly than the last.
     - Loading the dfxtp_2 bench again and again into one copy took 4, 10, 18, 28, 43, 67, 97, 102 and 109 s (477 s for nine), with or without ``remcirc``. A worker holding 12 benches would spend about 13 min loading.
     - high
     - One bench per library copy. A worker holds up to 8 copies, one bench each, and closes the least recently used to make room, so a copy never takes a second circuit. Work is grouped by bench.
     - ``with_bench`` and the session tests in ``tests/spice_session.rs``. ``anvil-window benchmark`` reports the load time of each fresh copy.
   * - 5
     - Constraint work was undercounted about fourfold, and the whole library does not fit in CI.
     - A point takes 28 to 40 runs rather than 22, because neighbouring setup values lie 200 ps apart. A run costs 70 ms at 10 ps slews but 210 ms at 1.5 ns. Refinement to 2 ps adds whole rows and columns (56,000 to 88,000 runs) that were not counted. The library took over 41 min on 2 cores against a 15 min budget, and CI over 54 min against 60.
     - high
     - Both criteria share runs, and later points start from the interpolated value ± 4 ps. Budgets are derived from measured costs (main job 60 min on 2 cores, by benchmark). CI characterises a fixed sample from an empty cache, and the method hash holds the other committed fragments to the tree.
     - ``anvil-window benchmark`` on 2 cores, and the step times that CI prints. The main job on the whole library is pending.
   * - 6
     - Refining on edge midpoints alone does not bound the error inside a table cell.
     - On f = a·x² + b·y² with 0.95 ps misses at every edge midpoint no point is added, yet bilinear interpolation misses the centre by 1.9 ps, and by 2.2 ps on a log-shaped axis, past the 2 ps bound.
     - medium
     - Each axis is refined on one-dimensional cuts (edge midpoints on the first, middle and last lines of the other axis), and one pass then checks the centre of every cell. A missed centre also checks its cell's edge midpoints and splits the axes along which they miss too. A split comes where a miss exceeds 60% of the bound, leaving the rest for measurement error.
     - ``bowl_is_caught_at_the_centre`` (f = a·x² + b·y²), ``sharp_bend_splits_only_its_axis`` and the other refinement tests in ``src/measure/refine.rs``, and ``validate``.
   * - 7
     - Doubling the length of X18 stops ngspice instead of moving a figure.
     - special_nfet_01v8 has bins only for L from 0.15 to 0.18 µm, so L = 0.30 µm gives "could not find a valid modelname" and nothing runs. signoff counts a fault that crashes as no catch.
     - high
     - The fault draws X18 as two series devices of L = 0.15 µm with the same gate and W. In the review's runs the pass-fail setup moved from 28–32 ps to 40–44 ps and the 10% pushout point from about 34 ps to 47 ps, far past ``validate``'s 2 ps bound.
     - The ``[[fault]]`` entry ``x18_length_doubled``, a ``validate`` command on the patched netlist that must print a miss past the bound (see finding 13), and ``tests/faults_build.rs``, which checks that each fault's build gives what its entry needs.
   * - 8
     - A replay that disagreed dropped the arc silently, so the failing-bracket fault showed in no value.
     - The patched search returns the end 0.1 ps on the failing side, which neither ``validate`` (2 ps) nor ``[[rebuilt]]`` (0.5 ps) can see. Only the replay margin shows it (pushout 10.3% against 10%), but the arc was dropped and signoff only notes a missing setup for kind models.
     - high
     - A replay miss is written with both ends and their margins. ``characterise`` exits non-zero unless the miss stands by name in ``signoff/pending``, and ``validate`` fails when an arc of ``cells.toml`` is neither written nor listed there.
     - The ``[[fault]]`` entry ``bisection_failing_bracket``, a command that must print the replay margin.
   * - 9
     - ``violation_delay_degrade_pct`` is not a header value.
     - The header only declares it with ``define(...)``. The value 10 sits in each of the 480 timing groups, so stopping on a missing header attribute would stop every run.
     - low
     - p is read from each shipped timing group that we replace, and a group without it stops the run.
     - The parser test on a library without the attribute (``tests/liberty_*.rs``).
   * - 10
     - A fixed 1 ns pass-fail window fails at the slow corner.
     - At ss_100C_1v60 the kit gives dfrtp_4 a clock-to-Q of 0.91 ns at a 10 ps clock slew and 2.05 ns at 1.5 ns, so Q cannot settle inside 1 ns even with early data.
     - medium
     - The window ends 3 early-reference clock-to-Q delays plus 2 output slews after the clock's 50% crossing, so it grows with the corner.
     - The window rule in ``src/measure/flop.rs`` with its unit test ``window_is_three_delays_and_two_slews``. The ss run comes with release 2 (pending).

One rule changed while these findings were read. A pass used to be decided, and the run halted, as soon as Q reached its band, but a flop's output can sit at the rail while the master is still resolving. A pass is now decided only when Q and the storage nodes named in ``cells.toml`` have stayed in band for one early-reference delay, and replays run without halting.

Second review (issue 6)
-----------------------

A second review read the plan and the specification without simulating. Its three cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 57

   * - No.
     - Case
     - Status
     - What was done
   * - 1
     - The cache key left out the measurement code, so after a fix to the probe a warm cache would return the old verdicts, and the fragment would carry the new method hash.
     - fixed
     - The key text of every cached point holds, beside its deck, the probe's rule, every number its judge uses (watched nodes, band, reference delay, pushout deadline, window and levels), the supply, the header's thresholds and slew derate, the model files' hash, the ngspice version, the session settings sent as commands, and a hash of the measurement sources. ``build.rs`` hashes the sources that turn simulator samples into stored results: ``src/spice/session.rs``, ``probe.rs`` and ``ffi.rs``, ``src/measure/flop.rs`` and ``capacitance.rs``, ``src/bench/drive.rs`` and ``src/bench/run.rs``, where the key text is put together. ``every_threshold_the_derate_and_the_supply_change_the_key`` (``tests/inputs.rs``) changes each in turn.
   * - 2
     - Clock and data pin energy is counted twice when an output switches, because the output table keeps the energy of the input edges that the pin tables also carry.
     - not built yet
     - Energy is pending. *anvil-window method* (Energy) states the rule that each output-edge energy subtracts the held-output energy of the input edges inside its window. A test is planned that the summed tables for a full toggling cycle match the directly integrated supply energy.
   * - 3
     - CI ran the unseen-point gate on three cells only, and the method hash ignored the kit netlist and the ngspice version, so a changed kit or simulator could leave an old fragment unchecked.
     - fixed
     - CI runs ``validate`` with fresh simulations on every cell that the merged library holds. The method hash is taken input by input over the files of ``benches/``, ``cells.toml``, ``src/`` and ``Cargo.lock``, the cell's netlist and those of the six support cells, the model library's files, the ngspice version, the corner Liberty's header and every shipped timing group that gives the cell a grid or p. Each fragment lists its inputs with their hashes, and ``hash --check`` names the inputs that moved (``shipped_liberty_enters_the_hash`` and ``moved_inputs_are_named_both_ways`` in ``src/method.rs``, ``hash_check_names_the_files_that_moved`` in ``tests/statement_inputs.rs``).

Revision of 2026-12-20
----------------------

The plan was revised after dfxtp_2 was first built and measured, and one reviewer who had no part in it worked the revised plan with the kit's tt and ss Liberty and six short ngspice runs. The plan proposed to start each point from a snapshot of the preamble held by ``.ic``. We simulate the preamble in full in every run instead, because a library copy holds one bench and takes no per-point ``.ic``, and a copy per snapshot would cost a model load of about 4 s per clock slew, data rung and captured value. The rows below describe what was built on that basis.

.. list-table::
   :header-rows: 1
   :widths: 3 17 30 6 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - An early reference shared across data slews breaks the latch's setup.
     - dlxtn_1's setup pushout times D→Q from D's 50% crossing, and the kit's own D→Q ``cell_fall`` grows from 198 ps at a 10 ps D slew to 534 ps at 1.5 ns. A reference taken at 10 ps sets a 218 ps deadline that every slow-slew offset misses, so no search has a passing end. One taken at 1.5 ns lets a fast-slew point push out by 190%.
     - high
     - For each table and clock slew, the reference is run at the table's smallest and largest data slew, and the smallest-slew reference serves every data slew only where the two agree within 0.1%. Otherwise each point takes its own reference at its own data slew. An arc whose pushout times D→Q is never shared (``shareable``), and setup and hold keep their own references.
     - ``references_share_within_a_tenth_of_a_percent`` (0.09% and 0.11% apart, both orders) and ``clock_slews_keep_their_own_references`` (unequal delays at two clock slews, both orders) in ``src/measure/characterise.rs``, and ``shareable`` there. dlxtn_1's setup table comes with issue 4 (pending).
   * - 12
     - A preamble that only sets the data pin cannot make D≠Q for edfxtp_1's DE arcs.
     - DE hold rising with D=1: the preamble settles DE at 1, captures D and leaves Q=D, so both bracket ends pass. For DE setup rising the preamble captures nothing and Q is left to the operating point. The no-edge window was also defined from a reference these arcs do not have.
     - high
     - Every delay and constraint run simulates its preamble cycle in full. ``cells.toml`` gives each constraint its ``preamble`` levels at the capture edge and its ``after`` moves, as ``opposite``, ``captured``, 0 or 1. Every run checks that the output and storage nodes hold the preamble's value while its clock is still high, and that the output still holds it before the measured edge. A setup preamble that leaves the data pin at the value under test is refused, and a search needs its two bracket ends to give different verdicts. Outcomes with no output edge are refused until the cells that have them are built.
     - ``planted_wrong_preamble_fails_the_start_check`` in ``tests/preamble.rs`` and ``preamble_levels_are_checked`` in ``src/cells.rs``. edfxtp_1's DE tables come with issue 3 (pending).
   * - 13
     - A 1 ps, full-preamble ``validate`` run twice in CI breaks the CI limit.
     - In the review's runs a direct run cost 1.15 s at 10 ps slews and 4.98 s at a 1.5 ns clock at a 1 ps step (0.30 s and 0.89 s at 5 ps). About 600 runs for dfxtp_2 come to 11 to 50 CPU-minutes, twice with the X18 fault, and six cells need about 5,400 runs. The 30 CPU-minute budget for dfxtp_2 also did not follow from the measured breakdown (about 38 to 43).
     - high
     - ``validate`` always simulates the preamble in full. With the main job it runs at a 1 ps largest step, and its report is committed as ``reports/validate_tt_025C_1v80.md`` with the seed and method hash. CI's ``validate`` runs at 2 ps, with 12 points per table (one more than the intervals left whole where that is larger) on the cells CI characterises and 2 per table on every other committed cell. The X18 fault is a ``validate`` command on the patched netlist with one point per constraint table of the committed fragment, so CI characterises dfxtp_2 from an empty cache only once. Budgets: 15,000 transients and 35 CPU-minutes for dfxtp_2, CI 45 min on 2 cores.
     - ``validate``'s start, step and point rules (``twelve_and_two_just_past_the_limit``, ``last_interval_of_each_axis``, ``each_whole_interval_holds_a_point`` in ``src/validate/points.rs``, and ``report_gives_the_run_and_every_miss``), the ``x18_length_doubled`` entry in ``signoff/anvil.toml``, and CI timed on a clean clone pinned to two cores (``taskset -c 0,1 bash .ci/run``). The budget stands in ``signoff/pending`` until that run meets it.
   * - 14
     - The fixed ±1 ns first bracket cannot straddle at ss.
     - At ss_100C_1v60 the kit's dfxtp_2 setup fall is 1.97 ns at (0.01, 5.0) ns and sdfrtp_1's reaches 2.39 ns, so both ends of ±1 ns fail and every such first point is an error.
     - medium
     - Every bracket, the first included, widens by doubling the distance of its wrong end from its centre, up to a reach limit of twice the sum of the clock span, data span and window, plus 1 ns. A boundary past the limit is an error naming both ends. Each table starts at its smallest slews.
     - ``boundary_outside_first_bracket`` (2.39 ns bracketed from ±1 ns, and an error past a 2 ns limit), ``widening_reach`` and ``reach_limit_adds_spans_and_window`` in ``src/measure/search.rs``. The ss run comes with release 2 (pending).
   * - 15
     - A lock file in ``build/run/`` stops sharding and outlives a killed run.
     - Two shards run as two processes in one folder, and the second would stop at the first one's lock. After ``kill -9`` the lock file still names a dead process and blocks the next run.
     - medium
     - Each process works in its own run folder ``build/run/P/``, named by its process id, which holds its library copies (``worker-N-K/``), their logs and the version check's copy. The process holds an flock on ``build/run/P/lock`` for its whole life, and the kernel drops the lock when the process ends, however it ends. At start every run removes the folders whose lock nobody holds, the older ``build/run/worker-N-K/`` layout included, and leaves alone the folders of runs that are still alive. Two runs in one project therefore share only ``build/cache/``, whose entries are written beside and renamed, and whose deck text is hashed against the key on every read.
     - ``tests/run_folder.rs``. ``killed_run_leaves_nothing_that_stops_a_restart`` kills a process holding a run folder and a libngspice copy with SIGKILL, finds its lock free at once, and sees the next start remove its folder. ``two_runs_side_by_side_keep_their_own_folders`` runs two such processes on one ``build/run/``, and ``the_command_line_runs_in_its_own_folder`` runs ``anvil-window hash`` beside a live one. Two ``--shard`` runs merged byte for byte wait for sharding (pending).

Checked and found sound in this review: the new replay shortcuts still catch the failing-bracket fault, every constraint group of the six cells carries p = 10 at tt and ss, and negative hold values keep "the larger is the more pessimistic". The review's point that a cache warm from the old method gives no stale hit holds for the full preamble too, because the preamble's edges are in the deck text.

Revision of 2026-12-20 (second)
-------------------------------

The second revision of the plan went to one more reviewer, who read the plan, the built method and the kit's tt, ss and ff Liberty groups. The rows below are added as their fixes are built. Findings 17 to 21 belong to parts not built yet (energy, curves, the two-flop path, the snapshot start and the ss corner) and come with them.

.. list-table::
   :header-rows: 1
   :widths: 3 17 30 6 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The two criteria of an outcome with no output edge were one rule, and the built glitch bound judged the storage nodes as well.
     - The plan gave "the output never leaves its band" for pass-fail and "the output's excursion stays within 10% of VDD" for the glitch bound, so the gap between them was zero by construction. The built glitch bound held every storage node in band too: on edfxtp_1's DE setup falling at 0.025 ns slews it came to 367 ps, against 138 ps for the output alone and the kit's 229 ps at 0.01 ns, while Q never moved.
     - high
     - Pass-fail is the state kept: at the window end the output and every storage node lie within 10% of VDD of their held levels, so an excursion that recovers passes. The glitch bound holds the output alone within 10% of VDD from the clock to the window end. The storage nodes' largest excursion goes into the criteria report beside each point as a margin and is never judged. The halting rule no longer stops a run when the output leaves its band. The 2 ps step of these runs was measured again under the new rule against a 0.5 ps search and kept.
     - Synthetic traces in ``src/measure/flop.rs`` (``state_at_the_window_end_just_inside_and_just_past``, ``glitch_bound_just_inside_and_just_past``, ``storage_excursion_is_reported_and_never_judged``, ``storage_margin_over_two_nodes_in_both_orders``, ``glitch_window_runs_from_the_clock_to_the_window_end`` and the halting tests), ``glitch_margin_against_plain_deck`` in ``tests/second_simulation.rs`` (both criteria and the storage margin at one DE point against ``meas``), and ``no_edge_step_against_fine_search`` in ``tests/no_edge_step.rs``. edfxtp_1's DE tables come with its main job (pending).


Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 3 17 30 6 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - Failed refinement checks ranked equal.
     - dfrtp_4 D hold falling: straight CLK-slew intervals took the 15 points, and 0.025 to 0.14375 ns stayed whole, 2.4 ps off.
     - high
     - A failed check is searched and ranks by its miss.
     - ``tests/liberty_unseen.rs``

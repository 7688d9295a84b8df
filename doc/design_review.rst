Design review findings
======================

The plan in *anvil-window architecture* went through a design review in three parts, each hunting one kind of failure: ordinary operation, limits and errors, and budgets. Each finding came with a worked case from ngspice runs or the kit's own tables, and each changed the plan without easing a requirement. The table gives our own account of each finding and the test or run that exercises its fix. Where that test or run is not built yet, the last column says pending, and the part stands in ``signoff/pending``.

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
     - Refinement checks the centre and the four edge midpoints of every cell and splits where a miss exceeds 60% of the bound, leaving the rest for measurement error.
     - The refinement tests in ``src/measure/refine.rs``, and ``validate``.
   * - 7
     - Doubling the length of X18 stops ngspice instead of moving a figure.
     - special_nfet_01v8 has bins only for L from 0.15 to 0.18 µm, so L = 0.30 µm gives "could not find a valid modelname" and nothing runs. signoff counts a fault that crashes as no catch.
     - high
     - The fault draws X18 as two series devices of L = 0.15 µm with the same gate and W. In the review's runs the pass-fail setup moved from 28–32 ps to 40–44 ps and the 10% pushout point from about 34 ps to 47 ps, far past the 0.5 ps of ``[[rebuilt]]``.
     - The ``[[fault]]`` entry ``x18_length_doubled``, and ``tests/faults_build.rs``, which checks that each fault's build produces a Liberty.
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
     - Every cache key holds a hash of the measurement sources and of the session settings sent as commands. ``build.rs`` hashes the sources that turn simulator samples into stored results: ``src/spice/session.rs``, ``probe.rs`` and ``ffi.rs``, ``src/measure/flop.rs`` and ``capacitance.rs``, ``src/bench/drive.rs`` and ``run.rs``.
   * - 2
     - Clock and data pin energy is counted twice when an output switches, because the output table keeps the energy of the input edges that the pin tables also carry.
     - not built yet
     - Energy is pending. *anvil-window method* (Energy) states the rule that each output-edge energy subtracts the held-output energy of the input edges inside its window. A test is planned that the summed tables for a full toggling cycle match the directly integrated supply energy.
   * - 3
     - CI ran the unseen-point gate on three cells only, and the method hash ignored the kit netlist and the ngspice version, so a changed kit or simulator could leave an old fragment unchecked.
     - fixed
     - CI runs ``validate`` with fresh simulations on every cell that the merged library holds. The method hash covers ``benches/``, ``cells.toml``, ``src/``, ``Cargo.lock``, each cell's kit netlist text, the model library's files and the ngspice version.

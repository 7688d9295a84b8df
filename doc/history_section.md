## Start state and the history figure

Every delay and constraint point starts from the state that one real clock cycle leaves, as described under Timeline. A flop whose clock has been stopped for a long time is in a different state, close to the DC operating point, because the middle nodes of the stacked pull-ups in the master and slave feedback (a_561_413# and a_975_413# in dfxtp_2) float while their stacks are off, so their voltages depend on what the flop did last. The Liberty carries the clocked figures. How far a constraint moves between the two starts is a figure of its own, which we call the history figure. It is reported beside the library and never written into it.

`anvil-window history --corner tt_025C_1v80` measures it. For each constraint table of each cell in `cells.toml`, it takes the kit's own grid points with 0.025 ns added to each slew axis, as characterisation does, but no refinement points. Every point is searched twice, once from the clocked start and once from the operating point with the `.nodeset` levels that `cells.toml` gives under `initial`. Both searches start from the wide bracket with no estimate, so neither borrows a bracket from the other or from a neighbouring point. The value compared is the one the Liberty would carry, the larger of the pass-fail and degradation criteria. The searches are grouped by bench and run in parallel like characterisation's, and `--jobs` sets the worker count.

The figure is the clocked value minus the operating-point value, in ps. A positive figure means the clocked flop needs the larger setup or hold. Each table gets one row in `reports/history_<corner>.md`:

| Column | Meaning |
|---|---|
| Points | grid points measured from both starts |
| Worst | the difference of largest magnitude, with its sign (the first in row order where two are equal) |
| At | related and constrained pin slews of the worst point (ns) |
| Clocked there | the clocked value at the worst point |
| Median | the signed median of the table's differences (the mean of the middle two for an even count) |

The report also gives the command that generated it and each cell's method hash. A run that fails at either start is listed under the table, the point is left out of the figure, and the command ends with an error. A table with no point measured from both starts gets no figure.

For dfxtp_2 the four constraint tables have 4 × 4 points each, so a full run makes 128 searches. For a quick look, `--tables D/hold_rising/fall_constraint` picks tables by pin, timing type and kind, and `--points 2` keeps only the first points of each table in row order. Both options are echoed in the report's command line, so a trial report cannot pass for the full figure.

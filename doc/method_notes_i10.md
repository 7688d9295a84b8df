# Method text for issue 10, item 12

Each part below gives the sentences that `doc/method.md` should carry in the named section, and the sentence of today's text that they replace.

## Drive and load

Replaces "An index load smaller than that capacitance is carried by a plain capacitor, and such points are listed in the report."

> An index load smaller than that capacitance is carried by a plain capacitor with no buf_1. The criteria report lists these loads for each delay arc, together with the buf_1 capacitance they fall under. `characterise` writes it to `build/reports/criteria_dfxtp_2_tt_025C_1v80.md`, and the copy that goes with the committed fragment is `reports/criteria_dfxtp_2_tt_025C_1v80.md`. On dfxtp_2 buf_1's A input measured 1.6453 fF, so the kit's two smallest loads (0.0005 and 0.00145455 pF) are carried by a plain capacitor.

Replaces "To check that the waveform stands in for the buffer, one point per arc class is run again with a PWL copy of the recorded waveform, and the two runs must agree within 1%."

> To check that the waveform stands in for the buffer, every input edge that has an arc is run once more with a PWL copy of its recorded edge on the pin, and the two runs must agree within 1%. CLK rising is checked on a delay point. D rising and D falling are checked on a setup point at the searched degradation boundary, where the data edge pushes clock-to-Q out by about 10%. There the copy replaces the bench's second inverter and shaping capacitor, and it is placed at the 50% crossing that the buffer-driven run measured on D, so the two runs share their offset to within 0.05 ps. dfxtp_2 has no arc on CLK falling, so that edge has no check.
>
> Note that the Liberty's rising waveform is recorded on CLK and its falling waveform on D. D's rising edge is therefore checked twice, once with its own recorded shape and once with the rising waveform that the cell names, because the cell names that waveform for every rising input, D included.

## Delay and slew

Replaces "Where a side pin can take several values that the arc's `when` allows, each is run and the slowest is written."

> dfxtp_2 has no side pin, so its CLK→Q arc has a single state and is measured once. A cell whose arc leaves a side pin free in its `when` (SCE on sdfrtp_1) will have each value run and the slower written point by point. That pick comes with sdfrtp_1 and is not built yet. Until then `characterise` measures only the first delay arc that `cells.toml` gives a cell.

## Validation

Replaces "Each point is simulated directly and compared with the Liberty's value, interpolated as OpenSTA does."

> Each point is simulated directly and compared with the Liberty's value, interpolated bilinearly from the four grid points around it. A test holds this interpolation to OpenSTA's own. It reads the committed dfxtp_2 fragment when it runs, picks a point 0.37 of the way across an interval near the middle of the slew axis and 0.61 across one of the load axis, and has OpenSTA time a one-flop netlist with that clock slew and Q load (`report_dcalc` from CLK to Q). Our cell_rise and cell_fall must agree with OpenSTA's delays within 0.1 ps. The test also checks that every grid value around the point, and the value interpolated along either axis alone, lies more than 0.2 ps away, so a lookup that skips an axis cannot pass.

## Measured figures

Rows for the table under "Second simulations". The CLK row and the dense-sweep row replace today's, which this run no longer reproduces, and the other two are new. The CLK, D and dense-sweep rows come from `cargo test --release --test second_simulation -- --test-threads 2 --nocapture`, and the OpenSTA row from `cargo test --release --test opensta_readback -- --nocapture`.

| Check | Figure |
|---|---|
| Buffer-driven delay point against a PWL copy of the recorded waveform (CLK 0.1224 ns, 4.2 fF) | cell_rise 234.23 ps against 233.86 ps (+0.16%), rise_transition 31.83 ps against 31.85 ps (−0.06%), inside 1% |
| Buffer-driven setup point against a PWL copy of the D edge (CLK and D 0.025 ns, at the searched degradation boundary) | D rising, own shape: clock-to-Q 212.28 ps against 210.94 ps (+0.63%). D rising, the Liberty's rising waveform: 211.77 ps (+0.39%). D falling: 197.53 ps against 196.98 ps (+0.28%). All inside 1% |
| Our interpolation against OpenSTA 3.1.0's `report_dcalc` on the committed fragment (0.07879 ns, 0.009159 pF) | cell_rise 241.5089 ps against 241.5090 ps, cell_fall 216.4472 ps against 216.4470 ps, inside 0.1 ps |
| Setup search against a dense sweep at a 1 ps step (D rise, 0.025 ns and 0.025 ns) | pass-fail 0.11 ps and degradation 0.14 ps later than the sweep (search 32.03 and 36.02 ps, sweep 31.92 and 35.89 ps), inside the test's 0.3 ps |

The paragraph below that table then reads:

> The search runs step at 5 ps at these slews (half the fastest edge, at most 5 ps while an edge is under 50 ps), and the search lands within the test's 0.3 ps of the dense sweep, so this check is no longer a listed miss.

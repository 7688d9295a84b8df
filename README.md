# anvil-window

anvil-window re-measures the sequential timing of SkyWater's sky130_fd_sc_hd standard cells at transistor level and writes it as Liberty. It is meant for library and timing engineers who need to know where the kit's shipped tables can be trusted. The tool drives ngspice in-process through libngspice's shared API, with real kit buffers on every pin, clocks each cell through a full preamble cycle before every measured edge, and searches setup and hold by moving data against the clock until capture fails. The Liberty it writes is read by OpenSTA and Yosys, and every table in it is checked by `validate` against a second, finer simulation at points that the characterisation never visited.

The method is set out in *anvil-window method*, and the findings of the design reviews, each with the test or run that covers it, in *Design review findings*. Both are in the doc folder.

## What the machine needs

| Tool | Use |
|---|---|
| Rust toolchain (cargo) | builds the `anvil-window` binary |
| ngspice 45 with libngspice | every simulation, through the shared library loaded at run time |
| sky130A kit in `$PDK_ROOT` | cell netlists, the shipped Liberty, the LEF and the device models |
| OpenSTA (`sta`) | reads our Liberty, and times the two-flop path once it is built |
| Yosys | reads our Liberty, and maps a small design once the support cells are built |
| `signoff` | the sign-off command this project needs, which simulates again what we write |

libngspice is loaded from `/usr/local/lib/libngspice.so`, ngspice's install prefix, unless `ANVIL_LIBNGSPICE` names another file. A session refuses to start while a `.spiceinit` lies in the working folder or in `$HOME`, because libngspice would read it.

`signoff run signoff/anvil.toml` ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending` with its reason, which is how the parts not built yet are carried.

## Running

Every command runs from the project's root. The main job characterises every cell built so far at the typical corner, joins the results into one library, and runs the unseen-point gate at a 1 ps step:

```
cargo run --release -- characterise --corner tt_025C_1v80
cargo run --release -- merge --corner tt_025C_1v80
cargo run --release -- validate --corner tt_025C_1v80 --step-ps 1 --report reports/validate_tt_025C_1v80.md
```

Today that is sky130_fd_sc_hd__dfxtp_2 and sky130_fd_sc_hd__dfrtp_4. dfxtp_2's D hold falling table is measured but left out of its fragment, because under the Liberty's own driver waveforms it lies 0.65 ps from the buffer-driven value, past the 0.5 ps that `validate` allows; its row in `signoff/pending` gives the figures. sky130_fd_sc_hd__edfxtp_1 and sky130_fd_sc_hd__sdfrtp_1 are stated in `cells.toml` and their benches are built, but their main job has not finished yet, so they have no fragment. They and the other cells of the specification stand in `signoff/pending`. After the main job, the new fragment is copied to `liberty/tt_025C_1v80/` and committed with the main job's validate report and the history figure. The criteria report of every searched point stays in `build/reports/`.

The tests, as CI runs them:

```
bash .ci/run
```

It installs the Debian packages it uses, builds with `--locked`, runs `cargo test`, checks the method hash of the committed fragments, characterises the CI sample from an empty cache (dfxtp_2's delay tables, `characterise --delay-only`, written under `build/sample/`; signoff's `[[rebuilt]]` holds it to `liberty/tt_025C_1v80/sample/`), merges the committed fragments, runs `validate` at its default 2 ps step (2 points per table of a committed fragment, so every constraint table is searched again from an empty cache), runs `signoff`, and checks the pending list. Each step prints its wall time. For the 45 minute budget, CI is timed pinned to two cores with `taskset -c 0,1 bash .ci/run`.

## Subcommands

| Subcommand | What it does |
|---|---|
| `characterise --corner C [--cells A,B] [--jobs N]` | measures the cells and writes one Liberty fragment per cell, the cell's record and its criteria report, and prints the grids, the intervals left whole and the runs by kind |
| `merge --corner C` | joins the fragments (a fresh one in `build/liberty/C/`, else the committed one) into the library that users read |
| `validate --corner C [options]` | simulates every written table at points no step visited, searches one point per constraint table again under the Liberty's own driver waveforms, and fails on a miss (options below) |
| `history --corner C [--cells A,B] [--tables PIN/TYPE/KIND,...] [--points N] [--jobs N]` | searches each constraint table's kit grid points from the clocked start and from the DC operating point, and writes the difference to `reports/history_C.md` |
| `deck KEY` | prints the runnable ngspice deck behind a cache entry |
| `hash [--corner C] [--check]` | prints each cell's method hash with its inputs, or with `--check` fails when a committed fragment's hash differs from the tree's and names the inputs that moved |
| `pending --check FILE` | fails when a row of the pending list is a gate row or a listed miss past its table bound (below) |
| `netlist CELL` | prints the cell's `.subckt` as the benches draw it |
| `benchmark [--whole]` | times model loads, transients by slew and two constraint searches, and writes `build/reports/benchmark.md`. `--whole` adds dfxtp_2 from an empty cache on 1 and 2 workers and writes `reports/benchmark_dfxtp_2.md` |

`--jobs` defaults to the available cores. Each worker runs one single-threaded ngspice copy. `characterise` and `validate` show a progress bar on standard error when it is a terminal.

The options of `validate`:

| Option | Effect |
|---|---|
| `--cells A,B` | the cells checked (every cell of `cells.toml` when absent) |
| `--liberty FILE` | the Liberty checked (`build/liberty/anvil_C.lib` when absent) |
| `--step-ps 1` or `2` | largest time step of every run (2 when absent) |
| `--per-table N` | exactly N points per table, in place of 12 for a cell characterised here and 2 for a committed fragment |
| `--constraints-only` | setup and hold tables only |
| `--unseen-only` | the unseen points alone, without the search under the Liberty's driver waveforms (the fault commands' short runs) |
| `--report FILE` | where the report goes (`build/reports/validate_C.md` when absent) |
| `--seed S` | another seed, which gives a score and not the gate |
| `--jobs N` | worker count |

`pending --check` judges each row by what it holds. A key that names an accuracy check, or a reason that states a measured error against a bound, makes a gate row, which may never stand on the list. A listed miss (`NAME:miss:ITEM`) must give its error as `error N ps`, and that error must lie within its table's bound (2 ps for a constraint, 5% or 2 ps for a delay or slew). Keys are compared segment by segment, so `inv_1` never matches `inv_16`.

## Where things go

| Path | Contents | Committed |
|---|---|---|
| `build/liberty/tt_025C_1v80/CELL.lib` | one fragment per characterised cell | no |
| `build/liberty/anvil_tt_025C_1v80.lib` | the merged library | no |
| `build/results/tt_025C_1v80/CELL.json` | the cell's record, with every split and the intervals left whole that `validate` samples | no |
| `build/reports/` | the criteria report, the validate report and the benchmark of the last run | no |
| `build/cache/` | one JSON entry per simulated point, keyed by the SHA-256 of its key text | no |
| `build/run/P/` | the run folder of process P, held by a lock on `build/run/P/lock` for the process's life | no |
| `build/run/P/worker-N-K/` | worker thread N's library copy in slot K (up to 8, one bench each) and its log | no |
| `build/run/P/version/` | the copy that reads the ngspice version at start | no |
| `build/benchmark/` | the benchmark's own cache and run folders, emptied at each start | no |
| `liberty/tt_025C_1v80/` | the fragments that `merge` takes for cells CI does not rebuild | yes |
| `reports/` | the main job's validate report and the history figure (the whole benchmark of dfxtp_2 goes here once it is run) | yes |
| `signoff/` | signoff configuration, the locked limits and the pending list | yes |

Each process works in its own run folder, so two runs in one project share only `build/cache/`, whose entries are written to a temporary file and renamed. A run removes at start the folders whose lock nobody holds, such as the folder of a killed run. The Liberty fragments and reports under `build/` are still written in place, so two runs of the same cell at once overwrite each other's output. Deleting `build/cache/` forces every point to be simulated again.

## Packages

Every crate the project names is served by crates.io: nom, rayon, clap, libloading, sha2, serde, serde_json, toml, csv, anyhow and indicatif. They are pinned in `Cargo.lock`. indicatif draws the progress bar. csv is pinned but not used yet, because no report is written as CSV yet. The plan also names plotters, which is not a dependency, because nothing draws a plot yet.

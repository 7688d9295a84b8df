# anvil-window

anvil-window re-measures the sequential timing of SkyWater's sky130_fd_sc_hd standard cells at transistor level and writes it as Liberty. It is meant for library and timing engineers who need to know where the kit's shipped tables can be trusted. The tool drives ngspice in-process through libngspice's shared API, with real kit buffers on every pin, and searches setup and hold by moving data against the clock until capture fails. The Liberty it writes is read by OpenSTA and Yosys, and every table in it is checked by `validate` against our own direct simulations at points that the characterisation never visited.

The method is set out in *anvil-window method*, and the findings of the design review, each with the test or run that covers it, in *Design review findings*. Both are in the doc folder.

## What the machine needs

| Tool | Use |
|---|---|
| Rust toolchain (cargo) | builds the `anvil-window` binary |
| ngspice 45 with libngspice | every simulation; the shared library is loaded at run time |
| sky130A kit in `$PDK_ROOT` | cell netlists, the shipped Liberty and the device models |
| OpenSTA (`sta`) | reads our Liberty, and times the two-flop path once it is built |
| Yosys | reads our Liberty, and maps a small design once the support cells are built |
| `signoff` | the sign-off command this project needs; it simulates again what we write |

libngspice is loaded from `/usr/local/lib/libngspice.so`, ngspice's install prefix, unless `ANVIL_LIBNGSPICE` names another file.

`signoff run signoff/anvil.toml` ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending` with its reason, which is how the parts not built yet are carried.

## Running

On a fresh machine, the main job characterises every cell built so far at the typical corner and joins the results into one library:

```
cargo run --release -- characterise --corner tt_025C_1v80
cargo run --release -- merge --corner tt_025C_1v80
```

Today that is sky130_fd_sc_hd__dfxtp_2 alone. The other cells of the specification stand in `signoff/pending`.

The tests, as CI runs them:

```
bash .ci/run
```

It installs the Debian packages it uses, builds with `--locked`, runs `cargo test`, checks the method hash of the committed fragments, characterises dfxtp_2 from an empty cache, merges, runs `validate`, runs `signoff`, and checks the pending list. Each step prints its wall time.

## Subcommands

| Subcommand | What it does |
|---|---|
| `characterise --corner C [--cells A,B] [--jobs N]` | measures the cells and writes one Liberty fragment per cell |
| `merge --corner C` | joins the fragments into the library that users read |
| `validate --corner C` | simulates every written arc at points no step visited and fails on a miss |
| `deck KEY` | prints the runnable ngspice deck behind a cache entry |
| `hash --check` | fails when a committed fragment's method hash differs from the tree's |
| `pending --check FILE` | fails when a row of the pending list names an accuracy gate |
| `netlist CELL` | prints the cell's `.subckt` as the benches draw it |
| `benchmark [--whole]` | times model loads, transients by slew and constraint searches on this machine; `--whole` adds dfxtp_2 on 1 and 2 workers |

`--jobs` defaults to the available cores. Each worker runs one single-threaded ngspice copy.

## Where things go

| Path | Contents | Committed |
|---|---|---|
| `build/liberty/tt_025C_1v80/CELL.lib` | one fragment per characterised cell | no |
| `build/liberty/anvil_tt_025C_1v80.lib` | the merged library | no |
| `build/cache/` | one JSON entry per simulated point, keyed by the SHA-256 of its deck | no |
| `build/run/worker-N-K/` | worker N's library copy K (one bench each) and its log | no |
| `build/signoff/` | signoff's reports | no |
| `liberty/tt_025C_1v80/` | the fragments that `merge` takes for cells CI does not rebuild | yes |
| `reports/` | short reports | yes |
| `signoff/` | signoff configuration, the locked limits and the pending list | yes |

Nothing under `build/` is committed. Deleting `build/cache/` forces every point to be simulated again.

## Packages

Every crate the project names is served by crates.io: nom, rayon, clap, libloading, sha2, serde, serde_json, toml, csv and anyhow. csv is pinned but not used yet, because no report is written as CSV yet. They are pinned in `Cargo.lock`. The plan also names indicatif and plotters, but neither is used yet, because nothing draws a plot or shows progress yet.

# lucidrows

lucidrows is a quality kit for standard-cell libraries, written in Rust, together with lr_sc, a small SKY130 library of Schmitt-trigger cells that proves it. The cells sit in a dense 2.38 um row (seven met1 pitches) on a site of their own, `lr_site`, and every layout is drawn by the kit's own geometry core from the numbers in `template/lr_sc.toml`.

The library has its five central cells, all clean through sign-off in DRC, LVS, extraction, LEF, originality and abutment, and four fill cells. The four with logic have Liberty at tt_025C_1v80 and ss_100C_1v60 from our own ngspice runs on their extracted netlists, and timed Verilog views:

| Cell | Function | Sites | Area (um2) |
|---|---|---|---|
| lr_sc__staoi21_1 | Y = !((A1 & A2) \| B), Schmitt trigger on A1 and A2 | 15 | 16.422 |
| lr_sc__stinv_1 | Y = !A, Schmitt trigger, equal strengths | 7 | 7.6636 |
| lr_sc__stinvhg_1 | Y = !A, Schmitt trigger, gain-oriented | 28 | 30.654 |
| lr_sc__inv_1 | Y = !A | 3 | 3.2844 |
| lr_sc__tap_1 | well ties (VPWR to nwell, VGND to substrate) | 1 | 1.0948 |
| lr_sc__fill_1, _2, _4, _8 | rails, wells and implants only | 1, 2, 4, 8 | 1.0948, 2.1896, 4.3792, 8.7584 |

The areas are the `CELL.area_um2` figures of a `signoff run` of this tree. Every one of these cells is placed and routed in a small decoder block (`doc/block.rst`), whose DRC and LVS sign-off also judges. What is not built yet is listed, row by row, in `signoff/pending`.

The kit's own checks of the library (`make qa`, described in `doc/qa.rst`) pass every cell on its views, the 0.005 um grid, the site width, pins on the tracks, the well and implant edges, tap reach in the decoder's rows and in a test row of every cell, and the continuity of rails, nwell and implants across every abutted pair. Pin access passes every cell, with at least the two hit points on li1 that the template asks of each signal pin.

## Set-up on a fresh machine

The machine needs the sky130A kit under `$PDK_ROOT`, Rust 1.95, Magic, Netgen, KLayout with a Python that imports its `klayout` module (`$PYTHON_EXE`, default `python3`), ngspice, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), and the `signoff` command.

| Command | What it does |
|---|---|
| `make` | the main job: draws every cell, places and routes the decoder block, runs the kit's checks on our library and on the kit's sky130_fd_sc_hd, and prints where the views and verdicts are |
| `make qa` | `lucidrows check libraries/lr_sc.toml` on the views already built: a JSON verdict for every cell and check in `build/qa/lr_sc/verdicts.json` and a summary of what ran and what did not in `build/qa/lr_sc/summary.txt` (`doc/qa.rst`); it fails on any failing verdict that no row of `signoff/pending` holds open, and prints the checks that did not run without failing on them |
| `make qa-kit` | `lucidrows check --report-only libraries/sky130_fd_sc_hd.toml`: the kit's own library, read in place under `$PDK_ROOT`, with its abutted arrays handed to Magic's and KLayout's DRC first (`make kit-drc`); verdicts and summary in `build/qa/sky130_fd_sc_hd/`. Its findings are reported and never fail the step, which fails only where the run cannot read what it needs (`doc/qa.rst`, The kit's library) |
| `make bench-qa` | the whole check of the kit's library against KLayout reading the kit's GDS in the same run, and their ratio (figures in `doc/qa.rst`) |
| `make roundtrip` | Magic writes GDS from each cell's `build/mag/CELL.mag` and KLayout XORs it against `build/gds/CELL.gds`, one worker per cell in `build/roundtrip/CELL` (`doc/geometry.rst`) |
| `make read` | reads the kit's technology LEF, cell LEF and GDS and every view of ours, naming the reader used for each |
| `make bench-read` | read times of the kit's GDS and LEF with our readers, beside KLayout reading the same GDS (figures in `doc/geometry.rst`) |
| `make block` | the decoder block alone, in `build/block`, with its figures in `build/block/report.txt`; it fails when a net breaks the max_transition or max_capacitance of the tt_025C_1v80 Liberty, the only corner checked, naming the net |
| `make block-report` | the figures and the limit check of `make block` again, on the flow's results as they are |
| `make block-picture` | a PNG of the routed block in `build/doc/block.png`, for `doc/block.rst` |
| `make block-path` | writes the worst path of `build/block/report.txt` as an ngspice deck of the extracted cells, wired as the Liberty times each arc, and fails when its delay is more than 5% from OpenSTA's (`doc/block.rst`) |
| `make truth` | simulates `block/decoder.v` through every input vector against the truth table of `doc/block.rst` |
| `make lib` | extracts the logic cells with `signoff extract` and characterises them into `build/lib/lr_sc__CORNER.lib`, one worker for each corner |
| `make verilog` | timed Verilog views in `build/verilog` from the tt Liberty |
| `make tables` | the cell tables of `doc/datasheet.rst` in `build/doc/cell_tables.rst` |
| `make pictures` | a PNG of each drawn cell in `build/doc`, for `doc/datasheet.rst` |
| `make history` | the delay of every arc after an opposite edge of the same input against the tables, at both Liberty corners and several spacings, in `build/characterise/CORNER/history_SPACING.csv` (a study for `doc/datasheet.rst`, not part of `make check`) |
| `make mutants` | plants each bug of `tests/mutations` in its own copy of the tree and checks that the tests catch it (not part of `make check`) |
| `make check` | the tests: `cargo test` (the bench tests run ngspice on the kit's models, the round-trip tests Magic and KLayout), a rebuild of every cell and its Magic round trip, its Liberty and its views from source, the routed block, then `signoff run signoff/lucidrows.toml` whole, printing `signoff/pending`, then `make block-path`, then `make qa` with `--every-check`, which takes sign-off's LEF and abutment results from its report and fails when any verdict did not run, naming it, and last `make qa-kit` |

`.ci/run` runs `make check` with toolchain caches of its own, as CI does. On a fresh clone held to two cores (`taskset -c 0,1`), it took 15 min 9 s at 34dd614, with Rust builds from an empty cache, the place and route of the block, the worst path in ngspice, the thirteen faults of sign-off and the kit's library with the DRC of its arrays (`make qa-kit`, about 4 min of it) included.

## Mutation tests

`make mutants` checks that the tests of `geometry`, `characterise`, `checks` and `lucidrows` notice small bugs in the product code. Each patch in `tests/mutations/` plants one bug, a single changed line. For each patch, `tools/mutants.sh` copies the working tree (tracked files and new ones) into `build/mutants/NAME/`, applies the patch there with `patch -p1` and runs `cargo test --locked -p geometry -p characterise -p checks -p lucidrows`. The unpatched tree and every patch run the same four crates, including patches that touch only one of them. A patch is caught when the tests fail. The target fails if any patch survives, does not apply or does not build, and also if the unpatched tree fails its own tests first.

The first line of a patch must start with `Deliberate test bug:` and say what the bug breaks, otherwise the runner refuses it. The copies share one target folder, `build/mutants/target`, so only the crates that a patch touches are rebuilt. On two cores a caught mutant takes 25 to 60 s, and a surviving one longer, because cargo stops at the first test binary that fails. A patch of `crates/geometry` is among the slowest, and once one has run, every later copy rebuilds geometry and the crates above it. At 34dd614 the 32 patches were all caught and took 31 min 45 s with the unpatched tree, on two cores (`taskset -c 2,3`). The log of each is left in `build/mutants/NAME.log`.

## Sign-off

The project needs the machine's `signoff` command, which judges what we build. It is configured in `signoff/lucidrows.toml`, which includes the locked specification `signoff/lucidrows.limits.toml`. The last line of a run is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending`, and `make check` fails on any other verdict.

## Layout

| Path | Contents |
|---|---|
| crates/geometry | kit layers, shapes and regions in integer nanometres, the row template reader, GDS and LEF readers (gds21 and lef21, with our own parsers where they refuse a file), and the GDS, LEF and Magic writers |
| crates/cells | one layout generator for each cell |
| crates/checks | the kit's checks: library manifest, views, grid and wells checks, pin access, tap reach in placed rows with readers of DEF and row descriptions, abutment continuity of every pair, verdicts, summary, failures held open by the pending list, sign-off results taken from its report, and for a library that sign-off cannot judge, LEF against GDS and the abutted arrays with their DRC reports |
| libraries/ | library manifests that say where each view of each cell lives: `lr_sc.toml`, and `sky130_fd_sc_hd.toml` for the kit's library, written by `tools/kit_manifest.py` |
| crates/characterise | characterisation: ngspice decks and runs, waveform measurements, Liberty writer and reader, timed Verilog, datasheet tables, the gate-level netlist simulator with its truth-table reader, and the OpenSTA report reader and worst-path deck of the block |
| crates/lucidrows | the `lucidrows` binary (`draw`, `check MANIFEST`, `arrays MANIFEST`, `bench-qa MANIFEST`, `roundtrip`, `read`, `bench-read`, `characterise --corner NAME [CELL...]`, `history`, `verilog`, `tables`, `truth`, `block-limits`, `block-path`) |
| cells/NAME/ | schematic (`NAME.cdl`) and functional Verilog, written by hand |
| template/ | every number of the row: `lr_sc.toml` for ours, `sky130_fd_sc_hd.toml` for the kit's, each number with where it was read |
| lef/ | committed LEF, generated by `lucidrows draw` and held equal to a rebuild |
| lib/ | committed Liberty, generated by `lucidrows characterise` and held equal to a rebuild; `reference__CORNER.lib` holds the kit's inverter for comparison |
| views/verilog/ | committed timed Verilog, generated by `lucidrows verilog` and held equal to a rebuild |
| block/ | the decoder netlist, its SDC, the OpenROAD-flow-scripts design and platform (`block/platform/lr_sc`) and the report script |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | row template notes, the geometry core, the library checks, the datasheet, the decoder block and the design review table |
| benches/ | ngspice decks that `signoff` runs: the AOI21's static current (two spec rows of our own) and its switching thresholds (a design aid) |
| tools/ | KLayout scripts for the cell and block pictures, the round-trip XOR (`roundtrip_xor.py`) and the read benchmark (`bench_read.py`), the mutation runner `mutants.sh`, the kit's manifest writer (`kit_manifest.py`), and the abutted arrays' GDS writer (`arrays_gds.py`) and DRC runners (`drc_magic.tcl`, `drc_klayout.py`) |
| tests/cases/ | test inputs we wrote: stand-in cells and decks for the bench tests, LEF files for the readers (`read_*.lef`), and the OpenSTA report of a routed decoder (`block_report.txt`) |
| tests/faults/ | patches and damage scripts that plant the faults of `signoff/lucidrows.toml` |
| tests/mutations/ | patches that plant the bugs of `make mutants` |

`lucidrows draw` writes `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/mag/CELL.mag` and `build/lef/lr_site.lef`. After a change to a generator, copy the new LEF into `lef/` and commit it with the change. After a change that moves the cells' timing, do the same with `build/lib/*.lib` into `lib/`, `build/verilog/*.v` into `views/verilog/` and `build/doc/cell_tables.rst` into `doc/`. After a change to the block, copy `build/doc/block.png` into `doc/` and the figures of `build/block/report.txt` into `doc/block.rst`.

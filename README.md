# pavise

pavise is a standard-cell library for the SkyWater SKY130 process, with the generator that draws it. Its cells serve a keyed match network built from threshold-dependent camouflaged domino gates. A camouflaged gate is drawn once and has two personalities, AND and OR, which share every shape of diffusion, poly, contact and metal and differ only in the lvtn implant over the pass devices (nfet_01v8 against nfet_01v8_lvt).

## Set-up and build

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make` | installs the missing Debian packages (`make setup`), builds the generator, draws every cell, writes GDS, LEF, the track file and the extracted netlists, times the keyed match block, places and routes it and times it again with its routed wires (`make block-sta`, `make block-flow`, `make block-sta-routed`), characterises every logic cell, and runs `signoff run signoff/pavise.toml` |
| `make test` | `make setup`, the generator's unit tests, the Python tests, `make cell-sim` and `make block-sim`, then the rest of `make` |

`make setup` asks `dpkg` for each Debian package in the table below and runs `apt-get install` for those it does not find. That step needs root. When every package is present it installs nothing and needs no privilege. It also stops when a tool that comes with the machine is not on PATH. The package list is `DEBIAN_PACKAGES` in the Makefile.

Every Python script of the project runs under one interpreter, `$PYTHON_EXE` (default `/opt/eda/bin/python`), the machine's Python 3.11 with KLayout's module. The Makefile runs the checks, reports, characteriser and study scripts as modules from the repository's root (`$PYTHON_EXE -m checks.window`), so that they share `pavise/configuration.py`. That module reads the library's cell list and the simulator options from `signoff/pavise.toml`, the one place where both are written, and every ngspice deck of the project takes its `.option` line from it.

`make test` runs the Python tests in three stages: `unit` before the build, `views` once the GDS is written and `signoff` after the signoff run. `tests/stages.py` discovers every `tests/test_*.py`, and a test class that needs built views names its stage in a `stage` attribute. A stage runs its test modules in processes of their own, as many at once as `nproc` counts cores. A test class whose stage is unknown, a test module that does not import, a file of test cases that discovery would miss, or a stage without tests fails `make test`.

`bash .ci/run` installs make when it is missing, runs `make test` with an empty HOME, prints `signoff/pending` and the time of each stage, and fails when `signoff run` fails.

Sign-off is the command `signoff`, installed on the machine (`signoff help`); the project needs it and does not repeat its checks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

No release is cut unless `make release-check` passes. It runs the personality check, the whole switching window table on the extracted netlists, and signoff's release bars, under which nothing may be open.

## CI time

`bash .ci/run` prints the wall time of each stage. The specification holds CI to 60 minutes, also on a machine of two cores; the project keeps it within 45 minutes there, so that the keyed match block fits in the rest. Every stage runs as many jobs as `nproc` counts cores, which under `taskset` are the cores it leaves: `make -j` for the views, `ctest -j`, the test modules, the characteriser's ngspice processes and `signoff run -j`.

Stage times of `bash .ci/run` on clean clones, 2026-12-21, in seconds; two cores means `taskset -c 0,1`. The camouflaged pair is in the Liberty from 6a586a4 on.

| stage | 721da40, 2 cores | 107457b, 2 cores | 6a586a4, 2 cores | 051a681, 2 cores | 721da40, 8 cores | 107457b, 8 cores |
|---|---|---|---|---|---|---|
| unit | 185.2 | 74.6 | 58.3 | 46.8 | 99.9 | 41.1 |
| views | 26.9 | 14.6 | 14.0 | 6.5 | 15.4 | 8.0 |
| block | | | | 59.0 | | |
| characterise | 1829.4 | 369.8 | 639.9 | 552.6 | 346.4 | 138.8 |
| signoff | 2884.3 | 1139.6 | 791.5 | 644.7 | 1401.2 | 598.4 |
| signoff-tests | 159.8 | 47.5 | 27.0 | 19.4 | 145.6 | 38.1 |
| total | 5089 | 1649 | 1534 | 1331 | 2012 | 828 |

The two-core run at 721da40 shared the machine with other work on its other six cores, and ran eight characteriser processes and signoff's default number of jobs on its two. The other runs had the machine to themselves. The signoff checks that took longest on two cores were these:

| check | 721da40 | 107457b | 6a586a4 |
|---|---|---|---|
| spec | 1706 | 653 | 460 |
| faults | 1175 | 484 | 329 |
| arcs | 754 | 231 | 312 |
| logic | 622 | 255 | 202 |

The spec check runs the same decks at 107457b and 6a586a4, so its figure varies by about 200 s from run to run on this machine. The time went down from 721da40 for these reasons:

- Each ngspice deck of the project holds the lines of its corner's section of the kit's model library (`pavise/kit.py`), since a `.lib` line makes ngspice read the files of every section, about 10 s a process.
- The characteriser's leakage runs take time steps of up to 10 us, its tables settle for 10 ns after the input's ramp, and its setup, hold and pulse searches stop at 1.2 ps (`doc/characterisation.md`).
- The window bench's searches after the first start at the least margin so far (`doc/window.md`).
- The test modules of a stage run at once, and no stage runs more jobs than there are cores.

The pair's Liberty added 270 s to the characteriser on two cores: its CLK rise and fall share a process for each vector, and each point of a falling-input search after the first starts from a prediction out of the points before, whose window of 0.4 ns takes 7 halvings to reach 4 ps, where the whole range of 7 or 10 ns takes 11 or 12 (`doc/characterisation.md`). From c9b846a on, a stage block runs `make block-sta` after the views, in under 2 s, and the unit stage runs `make cell-sim` and `make block-sim` in about 5 s more. From 2132dbc on, the block stage also places and routes the block and times it again with its routed wires (`doc/block.md`, "Place and route").

## Cells

| cell | function | stick file |
|---|---|---|
| pavise_camo_and2_1 | camouflaged domino AND2, pass devices nfet_01v8; circuit in the window study | `cells/pavise_camo2_1/pavise_camo2_1.stick` |
| pavise_camo_or2_1 | camouflaged domino OR2, pass devices nfet_01v8_lvt | the same stick file |
| pavise_inv_8 | inverter, drive 8 | `cells/pavise_inv_8/pavise_inv_8.stick` |
| pavise_latch_high_1 | D latch, transparent while GATE is high | `cells/pavise_latch_high_1/pavise_latch_high_1.stick` |
| pavise_clock_gate_4 | clock gate, drive 4: a latch transparent while CLK is low, then CLK AND the latched GATE | `cells/pavise_clock_gate_4/pavise_clock_gate_4.stick` |
| pavise_tap_1 | n-well and substrate taps | `cells/pavise_tap_1/pavise_tap_1.stick` |
| pavise_fill_1 | one-site filler | `cells/pavise_fill_1/pavise_fill_1.stick` |

The template (`tech/template.toml`) fixes the row height and its horizontal tracks, the site pavise_site, the rails, the n-well edge, the implant bands and every design rule that the placer and router obey, each with the kit's rule name. The CDL and Verilog of each cell are written from the circuit in `cells/NAME/`. The circuits, sizes and areas of the inverter, latch and clock gate are in `doc/cells.md`. The stick syntax, long devices and fingers, the placer's rules for gate contacts and the router's own cases are in `doc/generator.md`.

## Using the library in a block

A block flow reads the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`), `lef/pavise_site.lef` and the cells' LEF in `lef/`. Its timing comes from `lib/pavise__tt_025C_1v80.lib`, `lib/pavise__ss_100C_1v60.lib` and `lib/pavise__ff_n40C_1v95.lib`, which hold every logic cell. The camouflaged pair's arcs and leakage states carry their input vector as `when`, and its inputs have setup and hold against CLK rising for a falling input only. The clock gate's hold of a falling GATE bounds GCLK's level, not its delay (`doc/characterisation.md`, "Tables"). Rows are made of pavise_site, 0.46 um by 5.10 um, with every other row flipped. A signal pin is the li1 of its net, with one node on which a via to met1 lands clear of the cell's met1, which the LEF writes as obstruction (`doc/generator.md`, "Pin landings").

The keyed match block (`doc/block.md`) is the library's first user, with its own flow configuration and platform in `block/`.

The routing tracks are those of the kit's hd platform. `tech/pavise_tracks.tcl` holds them as `make_tracks` commands, and an OpenROAD-flow-scripts design points `MAKE_TRACKS` at it. It is generated from `tech/template.toml` and the kit's technology LEF, and the generator stops when the kit's li1, met1 and met2 tracks leave the template's grid.

| layer | x offset, pitch (um) | y offset, pitch (um) | fixed by |
|---|---|---|---|
| li1 | 0.23, 0.46 | 0.17, 0.34 | the template's site and row tracks |
| met1 | 0.17, 0.34 | 0.17, 0.34 | the template's row tracks in y, the kit in x |
| met2 | 0.23, 0.46 | 0.23, 0.46 | the template's site tracks in x, the kit in y |
| met3 to met5 | as the kit's technology LEF | as the kit's technology LEF | the kit |

The pins sit on li1 track crossings in every flip only when the core origin lies a multiple of 0.46 um in x and 0.34 um in y from the die origin. OpenROAD's `initialize_floorplan` snaps the core to the site grid, which meets this. Rows made any other way must meet it too.

The cells are tapless, so pavise_tap_1 is placed with `tapcell -tapcell_master pavise_tap_1`, at a distance of at most 15 um. Above 15 um a diffusion can be further from a tap of its well than the kit allows. `tapcell` places the taps of the first and last rows one tap pitch apart, and alternates them in the rows between, so those rows have twice the room. The table gives the free sites between neighbouring taps. `tests/test_tracks.py` measures them on six rows of 120 sites in OpenROAD, and also checks the published tracks and the pins in every flip.

| tap distance | first and last rows | rows between |
|---|---|---|
| 14 um (the sky130hd platform's) | 29 sites | 59 sites |
| 14.72 um | 31 sites | 63 sites |

The inverter, latch and clock gate are at most 17 sites wide, so they fit in every row at either distance. The camouflaged cells are 61 sites (28.06 um) wide and tapless. They fit only in the rows between, at 14.72 um, so a block must keep them out of the first and last rows (`plan:width` rows of `signoff/pending`).

## Other targets

| command | what it does |
|---|---|
| `make speed-generator` | draws every cell into `build/speed-generator/` and prints the time each took |
| `make router` | prints the router's completion over its own cases in `tests/cases/router/` and lists each case that did not route |
| `make setup` | installs the missing Debian packages, as above |
| `make lef` | copies rebuilt LEF into `lef/` and the rebuilt track file into `tech/`, after a layout or template change |
| `make window` | runs the whole switching window table of the specification, with its mismatch samples, on the extracted netlists (`doc/window.md`), and fails on a point outside the rows' limits or without a value |
| `make liberty` | characterises every logic cell of the library at the three Liberty corners into `build/lib/` and their models' specify blocks into `build/verilog/` (`doc/characterisation.md`), after extraction; a logic cell without a recipe in `characterise/cells.py` stops it unless a `pavise:liberty` row of `signoff/pending` names the cell |
| `make signoff` | brings the views, the extracted netlists, the Liberty and the models in `build/` up to date, then runs `signoff run signoff/pavise.toml` on as many cores as `nproc` counts |
| `make lib` | copies the built Liberty and models into `lib/` and `cells/`, after a change of circuit or layout, and writes `doc/kit_comparison.md` (`reports/kit_compare.py`), each cell's area, delay, energy and leakage at tt beside its kit counterpart |
| `make speed-characterise` | characterises into `build/speed-characterise/` and prints the process count and time of each corner |
| `make personality` | XORs the GDS of the two personalities of each camouflaged cell, and of the generator's case `tests/cases/router/long_folded_camo.stick`, on every layer but lvtn (125/44), and fails on any difference, naming the cell, the layer and a box; `make test` runs it |
| `make release-check` | runs `make personality`, `make window` and `signoff run signoff/pavise.toml --release` |
| `make area` | prints each cell's area and width in sites beside its kit counterpart, from the last signoff run and the kit's Liberty (its LEF for the tap and filler) |
| `make sizing` | reruns the logic and supply current table of the camouflaged pair at five corners (`study/window/sizing.py`) |
| `make block-sim` | runs every key of the keyed match block (`block/keyed_match.v`) against its reference model (`block/reference.v`) in Icarus Verilog, with the models' specify path delays, and prints the count of keys that passed and failed and the number of distinct functions of a, b, c and d; it fails unless every key passes (`doc/block.md`) |
| `make cell-sim` | runs the domino cells' models in Icarus Verilog through precharge, evaluate, a rising input and a falling input in evaluate, prints a line for each case, and fails on any case, such as a Y that is not X from a falling input until CLK falls |
| `make block-flow` | places and routes the keyed match block with OpenROAD-flow-scripts on a platform made in `build/platform/`, checks that the routed netlist is the flattened one (`checks/block_netlist.py`), and writes `build/block/6_final.odb` and `build/block/6_final.gds` for signoff's routed check, with the routed netlist and the SPEF of its wires (`doc/block.md`) |
| `make block-sta` | times the block's two races with OpenSTA at the three Liberty corners, prints the slack and worst path of each, and fails on a slack that is not positive or a race that STA does not time |
| `make block-sta-routed` | the same on the routed netlist with the SPEF of its wires, and fails unless the SPEF annotates every driver |
| `$PYTHON_EXE -m study.window.candidates NAME` | runs the window bench on the schematic of a comparator candidate of the window study (`doc/window.md`) |
| `$PYTHON_EXE -m study.window.review CASE` | runs a case of the third circuit's review (arrival, stall or precharge) at all 45 points of the window, on a candidate's schematic (`--candidate`, default strobed) or on netlists in a folder (`--netlists`), and prints its table (`doc/window.md`, "Review") |

## Repository

| folder | contents |
|---|---|
| `generator/` | pavise, the layout generator, with its ctest tests |
| `tech/` | the template and the published track file |
| `cells/NAME/` | stick file, CDL and Verilog model of each cell (one stick for both personalities of the camouflaged pair) |
| `views/` | Magic and Python scripts that write GDS, LEF, the site LEF and the track file |
| `characterise/` | the characteriser |
| `benches/` | SPICE testbenches of the specification's rows, run by signoff and by the project's checks |
| `checks/` | pass or fail checks of the project's own (`make window`, `make personality`, `make block-sim`, `make cell-sim`, `make block-sta`) |
| `block/` | the keyed match block: its structural Verilog, reference model, testbenches, timing constraints and script, flow configuration and make fragments |
| `reports/` | reports that judge nothing (`make area`, `make router`, the kit comparison of `make lib`) |
| `study/window/` | the window study's scripts (`doc/window.md`) |
| `pavise/` | the configuration reader and the kit's model lines, which every script shares |
| `lef/`, `lib/` | committed LEF and Liberty |
| `signoff/` | signoff's configuration, the locked limits and the pending list |
| `tests/` | the Python tests and their stage runner, inputs written here in `tests/cases/` and deliberate test patches in `tests/faults/` |
| `doc/` | the cells, characterisation, generator, block and window study documents, the kit comparison and the design review table |

## Packages

| package | source | use |
|---|---|---|
| cmake, g++ (gcc 12), make, gawk | Debian | building the generator, the Makefile |
| libtomlplusplus-dev (toml++) | Debian | reading stick files and the template |
| catch2 | Debian | the generator's unit tests |
| Python 3.11 with KLayout's module (PYTHON_EXE) | the machine | every Python script and test |
| Magic, Netgen, KLayout, ngspice, OpenROAD | the machine | GDS and LEF, extraction, the views' tests, simulation, the track test |
| Icarus Verilog 13, Yosys, OpenSTA | the machine | the block's simulations, its flattened netlist and its static timing |
| sky130A (sky130_fd_pr) | the machine, in PDK_ROOT | devices, models and rules |
| signoff | the machine | sign-off |

No package was replaced by another.

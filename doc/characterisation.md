# Characterisation

`make liberty` (`$PYTHON_EXE -m characterise`) writes `build/lib/pavise__CORNER.lib` at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 and the models with their specify blocks in `build/verilog/`. `make lib` copies both into `lib/` and `cells/NAME/`, and signoff's rebuilt check holds the committed files to the built ones. Every simulation runs on the netlist that `signoff extract` writes, with the kit's models from `libs.tech/combined` at the corner's process, temperature and supply (`pavise/kit.py` writes the lines of the corner's section of `sky130.lib.spice` into each deck, since a `.lib` line makes ngspice read the files of every section, about 10 s a process), with the option line of `signoff/pavise.toml` (`[spice] options`) and one thread a process. The wells sit on the rails.

The characteriser takes the library's cells from `signoff/pavise.toml` and their pins and directions from each cell's CDL, and leaves out the tap and the filler, which have no logic pins. Each logic cell needs a recipe in `characterise/cells.py` (its functions, loads, arcs, leakage states and constraints). A logic cell without one stops the run, unless a `pavise:liberty` row of `signoff/pending` names it, in which case the run prints the cell and that row's reason. The deck instantiates each extracted netlist in the CDL's port order, and a netlist whose ports differ stops the run.

## Tables

| figure | how it is taken |
|---|---|
| delay | from the input's 50% crossing to the output's, at 5 input slews by 5 loads |
| transition | from 20% to 80% of the supply, or back, on the same runs |
| energy | charge from VPWR over the switching window, which ends 10 ns after the input's ramp, times the supply, less the leakage over the window and, for a rising output, the load's C V^2, in pJ |
| input capacitance | charge into the pin over its rise and over its fall at 0.15 ns, over the supply, with the other inputs at a state that lets the output follow |
| setup, hold | searched to 1.2 ps for each clock slew by each data slew of 0.01, 0.15 and 1.5 ns, for a rising and a falling data pin |
| pulse width | narrowest high pulse of the clock pin that still writes the latch (the wider over both written levels) or still lifts GCLK to 90% of the supply |
| leakage | mean supply current from 1 ms to 1.9 ms after each state is set, times the supply |

Input slews are 0.01, 0.05, 0.15, 0.5 and 1.5 ns, measured from 20% to 80% as in the kit's Liberty, so a straight ramp takes the slew over 0.6 from rail to rail. The loads follow the drive:

| cell | loads (pF) |
|---|---|
| pavise_inv_8 | 0.0005, 0.005, 0.02, 0.08, 0.29 |
| pavise_latch_high_1 | 0.0005, 0.002, 0.006, 0.02, 0.08 |
| pavise_clock_gate_4 | 0.0005, 0.004, 0.015, 0.06, 0.2 |
| pavise_camo_and2_1, pavise_camo_or2_1 | 0.0005, 0.002, 0.006, 0.02, 0.08 |

A setup passes when the new level reaches the output no more than 10% later than with the data 3 ns ahead, as in the kit. A hold passes when the output stays within a tenth of the supply of its old level, and for the clock gate when GCLK also keeps its latched level. For a falling GATE of the clock gate this bounds GCLK's level, not its delay, so the hold lies at the latch's decision point, and a GATE that falls near it gives a GCLK edge later than the tables' CLK to GCLK delay. The kit's clock gates take their hold by the setup's delay rule instead. The leakage runs last 2 ms because the node between two series devices that are both off settles through leakage alone, with time steps of up to 10 us once the state is set. A scratch run of 30 ns, not kept, gave about 1.3 nW for a stored state of the latch where the 2 ms run gives 32 pW.

## Arcs

| cell | arcs | constraints |
|---|---|---|
| pavise_inv_8 | A to Y, negative unate | |
| pavise_latch_high_1 | D to Q while GATE is high; GATE rising to Q | setup and hold of D against GATE falling; high pulse of GATE |
| pavise_clock_gate_4 | CLK to GCLK, with the enable latched high | setup and hold of GATE against CLK rising; high pulse of CLK |

| pavise_camo_and2_1 | CLK to Y, rise and fall, when A&B; A to Y rise when B&CLK, B to Y rise when A&CLK | setup and hold of a falling A and a falling B against CLK rising |
| pavise_camo_or2_1 | CLK to Y, rise and fall, when !A&B, A&!B and A&B; A to Y rise when !B&CLK, B to Y rise when !A&CLK | as pavise_camo_and2_1 |

The clock gate is written as `clock_gating_integrated_cell : "latch_posedge"` with the state function `(CLK*IQ)`. The specify blocks take each delay, setup, hold and width at the tt table's middle point.

## Domino cells

The camouflaged pair's Liberty function is `((A&B)&CLK)` or `((A|B)&CLK)`, and each personality has its own footprint, since no tool may swap one for the other. Each arc of the pair carries the state it was taken in as `when`, so the three vectors that read 1 in the OR cell have their own CLK arcs. The decks start in precharge from the operating point with the inputs at their levels.

| figure | how it is taken |
|---|---|
| CLK to Y | one run a point for each vector that reads 1: CLK rises at 0.5 ns, stays high for 10 ns after its ramp and falls, and the run ends 6 ns after the fall's ramp |
| input to Y | CLK rises at 0.5 ns with the other input at its side level (high in the AND cell, low in the OR cell), and the input rises 10 ns later |
| setup, hold | a falling input against CLK rising, with the other input at its side level and the load of the second index: at the setup Y stays below a tenth of the supply, and with the input held for the hold Y still rises past 90% of it; searched to 4 ps for each clock slew by each input slew of 0.01, 0.15 and 1.5 ns |
| precharge states | each vector with CLK low, over 1 ms to 1.9 ms as for the static cells |
| evaluate states | each vector with CLK high, the mean supply current from 10 ns to 50 ns after CLK rises out of a precharge |
| energy | supply energy less the states' currents, as below |

The evaluate states carry the comparator's current, which flows through every evaluate and falls as X creeps up. Liberty's model of a cycle is the energy of each arc plus each state's power over the time spent in it. The characteriser fixes the split for the block's 10 MHz, whose evaluate lasts 50 ns: the state's power is the mean from 10 ns to 50 ns, CLK's rise is charged with the supply energy from the start of its ramp to 10 ns after its midpoint less that power after the midpoint, CLK's fall with the energy from the start of its ramp to the end of the run less that power before its midpoint, and an input's rise with the energy from its ramp to the end of the run less the power of the state before its midpoint and after it. The precharge current before CLK rises and after it falls comes off too, and the load's C V^2 comes off each rising output.

The first search point of a setup or hold bisects from -4 ns to 3 ns (setup) or from -2 ns to 8 ns (hold), and each later point starts from a window of 0.4 ns around its prediction: the point before along the first row or column, extrapolated from the two before it, and inside the grid the sum of its two neighbours less their common neighbour. An end of the window that turns out to lie on the wrong side moves out by 0.4 ns. A point takes at most 40 runs, and its runs take time steps of at most 50 ps. signoff does not simulate these constraints, since the precharge condition lets no input fall in evaluate, so `tests/test_domino.py` checks them.

## Processes

Each table, each setup, hold or pulse search, the input capacitances of a cell and its leakage states take one ngspice process each, and a domino cell's CLK rise and fall for one vector share one: 24 a corner for the static cells, 9 for pavise_camo_and2_1 and 11 for pavise_camo_or2_1, 44 a corner and 132 in all, on one pool of as many workers as `nproc` counts cores. `make speed-characterise` runs the same into `build/speed-characterise/` and prints the process count of each corner, the time after the start at which its last process finished, and the whole wall time. In the two-core CI run at 6a586a4 (README, "CI time") the characteriser took 632 s: tt was done at 209 s, ss at 412 s and ff at 632 s.

## Results

`doc/kit_comparison.md` puts each characterised cell beside its kit counterpart at tt, and the two personalities of the pair beside each other. With an input high in evaluate the OR cell draws 40% to 50% less supply current than the AND cell at tt, a side channel far larger than their difference in delay or energy. The inverter's choice of pull-up is measured in `doc/cells.md`.

signoff's arcs check confirms every delay and transition table of the pair at one grid point, its capacitances, and the leakage states that it samples with CLK low. Two kinds of its items fail on the pair and are pending with reasons that start with 'tool:'. It solves a CLK-high state at DC, where X floats and gmin sets its level. It takes CLK's energy from an evaluate of 2 ns, less the supply current at the end of each phase, while the pair's current falls through evaluate, so that split moves with the evaluate's length.

## Tests

`tests/test_characterise.py` checks the cell list read from signoff's configuration and the CDL (a row part skipped, a logic cell without a recipe refused unless a pending row names it, outputs against the recipe, a missing or garbled CDL, a netlist whose ports differ from the CDL), the parsing of ngspice's lines, that a failed deck is named and that a garbled netlist stops its corner with no Liberty and no model written, the wider pulse width of the two written levels in either order, and the inverter's rise plus fall energy at 0.15 ns and 0.02 pF against a second deck that runs one whole cycle, within 5%. `tests/test_domino.py` checks the pair's recipes (the side level of each input, the vectors that read 1, a leakage state on either side of every arc), the start of each constraint search, the energy split against a hand calculation and a missing state, a short or garbled result, and the Liberty and specify lines of a domino cell. On the CDL at tt it checks a setup of the OR cell's falling A and a hold of the AND cell's against single runs 15 ps to either side, an evaluate state against the mean ground current of a second deck within 2%, and the OR cell's CLK rise plus fall energy with B high, at 0.15 ns and 0.006 pF, against a whole 50 ns evaluate less its state's power, within 5%. A setup of the wrong sense, the states of the clock's energy swapped and the power in the wrong unit each fail these cases (scratch copies, 2026-12-21). `tests/test_kit.py` checks that the lines of a section of the kit's model library give the same nfet current at ss as its `.lib` line, and that an unknown section, a missing library, a nested `.lib`, a missing include and a section without a model file fail. signoff's arcs check simulates the delays, transitions, constraints of the static cells, capacitances, three leakage states and each pin's rise plus fall energy again.

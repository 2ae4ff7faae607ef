# Keyed match block

The keyed match block is the first user of the library. It is the example of section IV-C of "Threshold-Dependent Camouflaged Cells to Secure Circuits Against Reverse Engineering Attacks", grown from two camouflaged gates to eight. Each gate is pavise_camo_and2_1 or pavise_camo_or2_1, which look the same on a delayered die, so the eight personalities form a key of 8 bits. `block/keyed_match.v` is the structural Verilog, with the key as the parameter KEY (bit n is gate n + 1, 0 for AND and 1 for OR). `make block-netlist` flattens it for the key `BLOCK_KEY` of `block/block.mk`, 01001011, into `build/block/keyed_match.v`.

| port | direction | function |
|---|---|---|
| clk | in | block clock, 10 MHz |
| enable | in | clock enable, taken by the clock gate while clk is low |
| a, b, c, d | in | data, taken by the input latches while clk is low |
| y | out | the network's output of the last evaluate, held while clk is low |

## Network

| part | cells | clock |
|---|---|---|
| clock gate | pavise_clock_gate_4 | gclk from clk and enable |
| clock inverter | pavise_inv_8 | clk_n from clk |
| input latches | four pavise_latch_high_1 | transparent while clk_n is high |
| complements | three pavise_inv_8, of a, b and d | switch only while the network precharges |
| domino network | eight camouflaged gates | precharge while gclk is low, evaluate while it is high |
| output latch | pavise_latch_high_1 | transparent while gclk is high |

The gates form four stages. Gates 1 to 4 take the latched inputs and their complements: (a, b), (not b, c), (c, not d) and (not a, d). Gate 5 takes gates 1 and 2, gate 6 takes gates 3 and 4, gate 7 takes gates 5 and 6, and gate 8 takes gate 7 and c. With the key 01001011, gates 1, 2, 4 and 7 are OR and the rest AND, and y is 1 for 7 of the 16 input vectors. Over the 256 keys the block computes 67 distinct functions of a, b, c and d. 48 functions depend on all four inputs, and each of these comes from one key only.

The input latches take the inverted block clock, not the inverted gated clock. An inverter after the clock gate closes them an inverter delay after the network starts to evaluate, so an input that changes just before they close would fall in evaluate and leave Y wrongly high (design review, R5). On the block clock they close before the clock gate's delay has passed. While enable is low they still follow the inputs, and the network stays in precharge.

The library has no buffer cell, so the block has no clock tree. The clock gate drives gclk to the eight gates and the output latch, and the clock inverter drives the input latches.

## Simulation

`make block-sim` runs all 256 keys in one Icarus Verilog run (`block/testbench.v`), each key's block beside the reference model `block/reference.v`. Each key goes through the 16 input vectors, a gated cycle with new inputs, in which y must keep its value, and one more enabled cycle. The cell models' specify path delays apply. Icarus skips `$setuphold` and `$width`, so the simulation checks the function and the static timing checks the races.

`make cell-sim` runs each domino model through 20 cases (`block/cell_testbench.v`): precharge and evaluate with each vector, an input rising in evaluate, an input falling in evaluate, after which Y must be X until CLK falls, and the cycle after that. The fault `model_keeps_y` (`tests/faults/model_keeps_y.patch`) makes the models keep Y on a falling input, and `make cell-sim` fails on it in signoff's faults check. `make block-sim` still passes on it, since no input falls in evaluate in a correctly clocked block.

## Static timing

`make block-sta` runs OpenSTA (`block/sta.tcl`) on the flattened netlist at the three Liberty corners, with `block/block.sdc` and propagated clocks, since the clock gate and the clock inverter are the whole clock network. `make block-sta-routed` runs the same on the routed netlist with the SPEF of its routed wires, and fails unless every driver is annotated from the SPEF. `checks/block_sta.py` reads the reports and fails on a slack that is not positive and on a race that has no timed path.

The input race takes each data input as late as its latch admits, at the latch's close less its setup, and checks the domino inputs' setup against CLK rising for a falling input. The output race checks the output latch's hold for a falling D against GATE falling, since a domino output falls when the network precharges.

The clean-clone CI run at 051a681 (2026-12-21, two cores), on the key 01001011, gave these slacks in ns:

| corner | input race, flattened | output race, flattened | input race, routed | output race, routed |
|---|---|---|---|---|
| tt_025C_1v80 | 0.1400 | 0.3505 | 0.1384 | 0.3705 |
| ss_100C_1v60 | 0.2030 | 0.5329 | 0.2048 | 0.5628 |
| ff_n40C_1v95 | 0.1088 | 0.2575 | 0.1078 | 0.2713 |

The worst input path runs from clk through the clock inverter, latch_d and complement_d to gate 3's B; the worst output path from clk through the clock gate and gate 8 to the output latch's D. The routed wires move the input race's slack by less than 2 ps and add 14 to 30 ps to the output race's, a hold check that a slower data path helps. An earlier run of the same day, with the input latches on the inverted gated clock, failed the input race by 0.16 ns to 0.33 ns.

## Place and route

`make block-flow` runs OpenROAD-flow-scripts (`$FLOW_HOME`) with the design configuration `block/config.mk`. The platform, pavise, is made in `build/platform/` from `block/platform/`, the LEF in `lef/`, `lib/pavise__tt_025C_1v80.lib`, the GDS in `build/gds/`, `tech/pavise_tracks.tcl`, the kit's technology LEF, KLayout technology and layer map, and the OpenRCX rules of the flow's sky130hd platform, which describe the kit's metal stack. The flattened netlist stands in for synthesis. The library has no buffer, so tie insertion, buffering, resizing and clock tree synthesis are off: the flow hands the placed design on through those two steps unchanged. After routing, `checks/block_netlist.py` fails the flow unless the routed netlist has the ports, instances, masters and nets of the flattened one. The detailed router's seed is fixed. OpenROAD's dead logic removal would take out a spare cell whose output drives nothing, so such a cell needs `dont_touch`.

| quantity | value |
|---|---|
| die | 84.64 um by 40.80 um |
| core | six rows of 160 pavise_site, 73.60 um by 30.60 um, origin at (5.52, 5.10) um |
| taps | pavise_tap_1 every 14.72 um, so each of the four rows between the first and last holds two camouflaged cells |
| filler | pavise_fill_1 in every gap |
| supply | met1 rails on the rows, joined by met4 straps 1.6 um wide at a pitch of 27.6 um, which carry VPWR and VGND |
| signal pins | met2 and met3 |
| signal routing | met1 to met4 |

A cell's signal pin in its LEF is the li1 of its net; the met1 of the net is obstruction, and the generator keeps a via landing free over one li1 node of each signal pin (`doc/generator.md`).

The same CI run placed and routed the block as follows.

| part | cells | area (um2) |
|---|---|---|
| camouflaged gates | 8 | 1144.85 |
| latches | 5 | 140.76 |
| inverters | 4 | 103.22 |
| clock gate | 1 | 39.88 |
| taps | 16 | 37.54 |
| fillers | 335 | 785.91 |
| all | 369 | 2252.16 |

The logic cells and taps take 1466 um2, 65% of the core. The router left no violation, with 579 um of signal wire: 91 um on met1, 344 um on met2 and 144 um on met3. The block stage, both timing runs and the flow together, took 59.0 s. Signoff's routed check passed 10 of 10 items: every row cell used as drawn, LVS of 558 devices, and Magic's and KLayout's DRC clean.

# Inverter, latch and clock gate

These are the static row cells of the first release. Each is drawn by pavise from its stick file, with a CDL and a Verilog model beside it in `cells/NAME/`. Every device has a length of 0.15 um. The latch and the clock gate use pfet_01v8_hvt for every pfet, so their p rows carry one hvtp band and no threshold boundary. The inverter uses pfet_01v8.

## pavise_inv_8

Y is the inverse of A. Eight fingers of nfet_01v8 (0.65 um) and eight of pfet_01v8 (1.0 um) share one diffusion in each row, as the kit's inv_8 does.

| port | direction |
|---|---|
| A | input |
| Y | output |

## pavise_latch_high_1

Q follows D while GATE is high and holds while GATE is low. D drives the storage node through an inverter and a transmission gate, and Q is taken from the storage node through its own inverter, so the load on Q never reaches the loop.

| port | direction |
|---|---|
| D | input |
| GATE | input, transparent while high |
| Q | output |

| devices | function | nfet W (um) | pfet W (um) |
|---|---|---|---|
| gate_inverter | gate_bar from GATE | 0.42 | 0.42 |
| input | d_bar from D | 0.42 | 0.42 |
| pass | d_bar to store, on while GATE is high | 0.42 | 0.42 |
| forward | loop from store | 0.42 | 0.42 |
| feedback_gate, feedback_loop | clocked inverter from loop to store, on while GATE is low | 0.42 | 0.42 |
| output | Q from store | 0.65 | 1.0 |

## pavise_clock_gate_4

GCLK is CLK AND enable, where enable is GATE as it was when CLK last rose. The latch is transparent while CLK is low, so GATE may change while CLK is high without moving GCLK, and GCLK stays low while the gate is off.

| port | direction |
|---|---|
| CLK | input |
| GATE | input, taken while CLK is low |
| GCLK | output |

| devices | function | nfet W (um) | pfet W (um) |
|---|---|---|---|
| clock_inverter | clock_bar from CLK | 0.42 | 0.42 |
| input | gate_bar from GATE | 0.42 | 0.42 |
| pass | gate_bar to store, on while CLK is low | 0.42 | 0.42 |
| forward | enable from store | 0.42 | 0.42 |
| feedback_clock, feedback_loop | clocked inverter from enable to store, on while CLK is high | 0.42 | 0.42 |
| nand_enable, nand_clock | NAND of enable and CLK | 0.65 (two in series) | 1.0 (two in parallel) |
| output_1 to output_4 | GCLK, four fingers | 0.65 | 1.0 |

## Layout

Each latch and clock gate holds its latch as one chain of six columns in each row: the clock or gate inverter, the input inverter, the pass gate, the two feedback devices and the storage inverter. The pass gate and the clocked feedback stand in neighbouring columns with their gates crossed between the rows, which needs the stepped gate contacts of `doc/generator.md`. The output stage stands two columns further on, since its devices are wider.

AREA_TABLE

The row is 5.10 um tall against the kit's 2.72 um, so a cell of as many sites as its kit counterpart has 1.88 times its area.

GLITCH_SECTION

# Inverter, latch and clock gate

These are the static row cells of the first release. Each is drawn by pavise from its stick file, with a CDL and a Verilog model beside it in `cells/NAME/`. Every device has a length of 0.15 um. Every pfet is pfet_01v8_hvt, as in the kit's counterparts, so each p row carries one hvtp band and no threshold boundary.

## pavise_inv_8

Y is the inverse of A. Eight fingers of nfet_01v8 (0.65 um) and eight of pfet_01v8_hvt (1.0 um) share one diffusion in each row, as the kit's inv_8 does.

| port | direction |
|---|---|
| A | input |
| Y | output |

The high-threshold pull-ups cost rise delay and save leakage. The table compares the two pull-ups at tt_025C_1v80, A to Y at an input slew of 0.15 ns and a load of 0.02 pF. The figures come from `make liberty` on the extracted netlists at commit 62c4ecc (pfet_01v8) and at commit 8b90778 (pfet_01v8_hvt), and the kit's from its tt Liberty, interpolated in its own index. The pull-ups' off current alone, from a deck of one pfet_01v8_hvt at 1.8 V times eight fingers, gives 0.0477 nW with A high, within 0.3% of the characterised figure.

| quantity | pfet_01v8 | pfet_01v8_hvt | sky130_fd_sc_hd__inv_8 |
|---|---|---|---|
| cell_rise (ns) | 0.0712 | 0.0973 | 0.0989 |
| cell_fall (ns) | 0.0496 | 0.0494 | 0.0488 |
| energy of a rise and a fall (pJ) | 0.0375 | 0.0341 | 0.0322 |
| leakage with A high (nW) | 4.061 | 0.048 | 0.008 |
| leakage with A low (nW) | 0.028 | 0.028 | 0.004 |
| cell_leakage_power (nW) | 2.044 | 0.038 | 0.006 |

The rise is 37% slower and matches the kit's. The fall and the input capacitance are unchanged within 4%. Leakage falls by a factor of 54 at tt and 224 at ss_100C_1v60, which is worth more in a gated-off block than the rise delay, so the hvt pull-ups are kept. The rest of the gap to the kit lies in both input states and has not been traced.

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

`make area` prints each cell's area from signoff's lvs figure beside its kit counterpart's area in the kit's Liberty (its LEF for the tap and filler). In the clean-clone CI run at f7c4ced it printed the table below.

| cell | sites | area (um2) | kit cell | kit sites | kit area (um2) | area / kit |
|---|---|---|---|---|---|---|
| pavise_camo_and2_1 | 61 | 143.11 | sky130_fd_sc_hd__and2_1 | 5 | 6.26 | 22.88 |
| pavise_camo_or2_1 | 61 | 143.11 | sky130_fd_sc_hd__or2_1 | 5 | 6.26 | 22.88 |
| pavise_inv_8 | 11 | 25.81 | sky130_fd_sc_hd__inv_8 | 9 | 11.26 | 2.29 |
| pavise_latch_high_1 | 12 | 28.15 | sky130_fd_sc_hd__dlxtp_1 | 12 | 15.01 | 1.88 |
| pavise_clock_gate_4 | 17 | 39.88 | sky130_fd_sc_hd__dlclkp_4 | 17 | 21.27 | 1.88 |
| pavise_tap_1 | 1 | 2.35 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1 | 1.25 | 1.88 |
| pavise_fill_1 | 1 | 2.35 | sky130_fd_sc_hd__fill_1 | 1 | 1.25 | 1.88 |

The row is 5.10 um tall against the kit's 2.72 um, so a cell of as many sites as its kit counterpart has 1.88 times its area.

## Clock gate glitch

`benches/glitch.sp` prints glitch.gclk_deviation_pct, the largest departure of GCLK from its latched level while GATE moves during the high phase of CLK, in % of the supply. GCLK carries 2 fF, since a light load filters least. CLK has a high phase of 4 ns and runs at slews of 0.1 ns and 1.5 ns, the second being the largest slew index of the kit's hd tables and of the project's Liberty. Slews run from 20% to 80% of the supply, as in the kit's Liberty, so a ramp takes the slew divided by 0.6 from rail to rail.

For each latched level and slew the deck first bisects the hold time, to under 1 ps, as the earliest move of GATE away from the latched level that no longer changes GCLK at the end of the high phase. GATE then moves at six times from 20 ps past the hold time to 0.2 ns before CLK falls. In one set of runs it moves away from the latched level and stays, and in the other it moves away just past the hold time and comes back at each later time.

| latched level | window |
|---|---|
| high | from GCLK's 50% crossing plus its 10% to 90% rise time until CLK's 50% fall |
| low | from 2.5 ns before CLK rises until 2 ns after CLK's 50% fall, after the reopened latch has settled |

The row gate_glitch holds at every corner of the specification. The figures below come from the signoff run of the clean-clone CI run at f7c4ced, on the extracted netlist. Each is set by the start of the latched-high window, where GCLK is still within about 2% of the supply of its final level. Departures caused by GATE are about 0.1% of the supply or less.

| corner | -40 C | 125 C |
|---|---|---|
| tt_025C_1v80 | 1.23% | 1.95% |
| ss_100C_1v60 | 1.51% | 1.70% |
| ff_n40C_1v95 | 1.93% | 2.07% |

The bisected hold times in the same run lie between -1160 ps and +49 ps. All but one are negative, because a GATE edge must pass the input inverter and the pass gate to reach the storage node, so most first moves fall before CLK's 50% crossing. The exception is +49 ps for the low level at the 1.5 ns slew at ss_100C_1v60 and -40 C.

The fault clock_gate_latchless, a deliberate test patch whose NAND takes GATE in place of the latched enable, gives 102.3% to 109.2% at the row's six points in the same run's faults check, where GCLK follows GATE and overshoots the supply.

`tests/test_glitch.py` runs the deck on behavioural clock gates with known answers. The cases are a latched gate, departures of 8% and 12% against the 10% limit, a gate without a latch, unequal departures of the two levels in both orders, a GCLK that never rises, and a cell that ngspice cannot read.

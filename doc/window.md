# Window study

The camouflaged pair must read AND with nfet_01v8 pass devices and OR with nfet_01v8_lvt at every corner, temperature and supply. The margins, offset, stage delay and input timings are those of the architecture's section "Switching window", and every simulation below runs at `.option reltol=1e-5`.

## Circuit

The netlists are `cells/pavise_camo_and2_1/pavise_camo_and2_1.cdl` and `cells/pavise_camo_or2_1/pavise_camo_or2_1.cdl`. They differ only in the model of the four pass devices.

| stage | devices | W/L (um) | during precharge | during evaluate |
|---|---|---|---|---|
| clock inverter | clock_n, clock_p | 0.42/0.15, 0.84/0.15 | clock_bar high | clock_bar low |
| header | header, pfet_01v8 on clock_bar | 1.0/0.18 | off | drains of every cascade and replica at VPWR |
| cascades into X | pass_a1, pass_a2, pass_b1, pass_b2, camouflaged | 0.42/0.15 | discharged | X rises to the level of the personality |
| replicas | and_a1 to and_b2 (nfet_01v8) into R_AND, or_a1 to or_b2 (nfet_01v8_lvt) into R_OR | 0.42/0.15 | discharged | R_AND and R_OR follow the two levels of X |
| discharge | nine nfet_01v8: on X, R_AND and R_OR gated by hold, on the six inner nodes by clock_bar | 0.42/0.15 | on | off; those on hold turn off when an input rises |
| hold gate | hold_clock, hold_a, hold_b (nfet), hold_clock_p, hold_a_p, hold_b_p (pfet): hold is NAND of CLK and A OR B | 0.42/0.15 | hold high | hold high until A or B rises, then low |
| input pairs | pair_and_x, pair_and_replica on tail_and; pair_or_x, pair_or_replica on tail_or; pfet_01v8 | 1.0/0.18 | sum nodes float up, no path to VGND | X against R_AND and X against R_OR, summed crosswise into sum_x and sum_replica |
| tails | tail_and, tail_or, pfet_01v8 with the gate on VGND | 0.42/0.18 | on, tails at VPWR | on |
| symmetric load | diode_x, diode_replica, mirror_x to foot; pull_up_diode, pull_up from VPWR | 0.84/0.18 | off, foot off | D is pulled up by the X side and down by the replica side |
| enable | mirror_replica into enable, enable_a and enable_b from enable to foot | 0.84/0.18, 0.84/0.15 | off | the replica side pulls D only while A or B is high |
| foot | foot on CLK | 0.84/0.15 | off | on |
| both-high path | both_a, both_b from D to foot | 0.84/0.15 | off | vector 11 reads 1 in both personalities |
| precharge | precharge on CLK | 0.84/0.15 | D high | off |
| output | output_n, output_p | 0.42/0.15, 0.84/0.18 | Y low | Y rises when D falls |

The cell has 50 devices, 33 nfets and 17 pfets, and no keeper. While X is below the midpoint of R_AND and R_OR, the X side of the pairs carries more current than the replica side, and the pull-up mirror holds D high. While no input is high, mirror_replica is off and the pull-up alone holds D.

Design points:

- The tails are always on. A tail switched by clock_bar floats down during precharge and jumps when evaluate starts, which kicks X and the replicas through the gate capacitance of the pairs and hides the gap at low levels (candidate `symmetric_clocked_tails`). With the tails on, the diodes and mirror_x go to the clocked foot, so that no current flows during precharge.
- The symmetric load balances the two summed currents at any level of D, so the inverter's threshold does not set the decision point. With one nfet mirror into D, the decision point moved with the output inverter's threshold, from 91 to 155 mV below the midpoint at sf to within 53 mV of it at fs (candidate `single_stage`).
- The diodes stay on during evaluate while mirror_replica waits for an input through the enable devices, so that a late input finds the comparator settled.
- The hold gate keeps X, R_AND and R_OR at 0 V until an input rises. An input that rises during evaluate couples charge into the wires of X and the replicas that lie beside its own, unequally in a generated layout, and a follower lifted above its level cannot pull down. Held at the input's edge, the nodes lose that charge (candidates `chosen_coupled` and `chosen_coupled_hold` below).
- The header and output_p are 0.18 um long. At 0.15 um their off current at ff, 125 C and 1.95 V put the precharge current above the 100 nA of row precharge_current2 (candidate `symmetric` below).

The layout is 61 sites (28.06 um) wide and 143.11 um2 in signoff's lvs figure. The n row holds the diodes, the foot and clock nfets, the mirror, enable and both-high devices, the output nfet and the AND replicas, the hold gate, the cascades into X between empty columns, and the OR replicas. Camouflaged and low-Vth devices keep an empty column from every other kind (lvtn.3b). The placement comes from a search over the order of the device chains and the columns of the p row, with the generator's router as the judge of each (scratch runs, not kept).

## Benches

`benches/window.sp` puts both cells in one deck, with 5 fF on each Y. CLK rises at 10 ns. In timing 0 the inputs rise at 2 ns, in timing 1 the last input rises at 46 ns (36 ns after CLK). For each timing and each vector (00, 10, 01, 11; timing 1 has no 00, which would repeat timing 0) an unforced run records X of each cell and measures the stage delay. Then X of each cell is forced through 1 ohm to the recording plus a shift, and the shifts of both cells are searched to 1 mV in the same runs. The first search bisects between -300 mV and 700 mV. A later search starts at the least margin found so far and stops if the cell passes there, since it cannot lower the figure; if the cell fails, the next run is 15 mV lower and the search bisects from there. Vector 01 goes first, since it gave the least AND margin at 28 of the 48 points of the signoff run at 721da40 (2026-12-21). A run in which only the OR cell is still searched ends 10 ns after the later of CLK and the last input. Time steps are at most 5 ns.

| figure | definition in the bench |
|---|---|
| `window.and2_margin_mv` | largest upward shift with Y of the AND cell below 10% of the supply from 0 to the end of the 500 ns evaluate, least over vectors 00, 10 and 01 and both timings |
| `window.or2_margin_mv` | largest downward shift with which Y of the OR cell reaches half the supply within 10 ns of the later of CLK and the last input, least over vectors 10 and 01 and both timings |
| `window.camo2_delay_ns` | from the later of CLK and the last input to Y at half the supply in the unforced run, greatest over the OR cell's vectors 10, 01 and 11 and the AND cell's 11, both timings; a Y that never rises counts the whole evaluate |
| `window.and2_offset_mv` | X less the midpoint of R_AND and R_OR when Y of the AND cell crosses 10% of the supply, in the last run past the margin, at the vector and timing of the least margin |
| `window.or2_offset_mv` | the same for the OR cell when Y crosses half the supply, in the last run within the margin |

A margin at a search bound is that bound, not a measurement. A cell whose X stays at 0 V with an input high has no net X for the bench to force, and the bench then prints an error and no figure.

`benches/precharge.sp` holds CLK low and both inputs high, puts each personality on its own supply, and prints the supply current of each and the greater as `precharge.camo2_max_na`.

`tests/test_benches.py` runs both decks on behavioural cells whose margins, offsets, delay and currents are known in closed form: margins 150 mV with the worst vector on either input, a threshold 2 mV inside and 10 mV past each limit, an output that never rises, a cell without X, and supply currents of 100 nA and 50 nA in both orders.

## Results

The signoff run of 2026-12-20 on the extracted netlists of the layout above (`signoff run signoff/pavise.toml`):

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| fs_025C_1v80 | -40 | 1.60 | 74.0 | 47.7 | 3.86 | -15.8, 11.9 |
| fs_025C_1v80 | -40 | 1.80 | 90.6 | 75.0 | 1.48 | -4.0, 6.6 |
| fs_025C_1v80 | -40 | 1.95 | 104.3 | 72.1 | 1.12 | 5.7, 14.1 |
| fs_025C_1v80 | 27 | 1.60 | 98.4 | 56.4 | 3.12 | -8.8, 24.0 |
| fs_025C_1v80 | 27 | 1.80 | 116.0 | 63.3 | 1.79 | 9.7, 24.4 |
| fs_025C_1v80 | 27 | 1.95 | 127.7 | 61.3 | 1.44 | 19.2, 30.5 |
| fs_025C_1v80 | 125 | 1.60 | 134.6 | 28.1 | 5.43 | 0.5, 63.2 |
| fs_025C_1v80 | 125 | 1.80 | 152.1 | 42.8 | 3.44 | 12.1, 55.8 |
| fs_025C_1v80 | 125 | 1.95 | 163.9 | 46.7 | 2.65 | 37.1, 57.1 |
| sf_025C_1v80 | -40 | 1.60 | 27.1 | 95.5 | 2.20 | -78.0, -21.9 |
| sf_025C_1v80 | -40 | 1.80 | 39.8 | 95.5 | 1.64 | -72.9, -15.7 |
| sf_025C_1v80 | -40 | 1.95 | 50.6 | 90.6 | 1.50 | -67.4, -6.6 |
| sf_025C_1v80 | 27 | 1.60 | 45.7 | 91.6 | 1.95 | -74.0, -11.6 |
| sf_025C_1v80 | 27 | 1.80 | 58.4 | 87.7 | 1.63 | -70.9, -1.8 |
| sf_025C_1v80 | 27 | 1.95 | 68.2 | 84.8 | 1.66 | -66.9, 5.6 |
| sf_025C_1v80 | 125 | 1.60 | 76.0 | 82.8 | 2.02 | -64.1, 7.7 |
| sf_025C_1v80 | 125 | 1.80 | 88.7 | 79.9 | 1.91 | -60.2, 17.0 |
| sf_025C_1v80 | 125 | 1.95 | 97.5 | 76.0 | 2.02 | -59.5, 25.0 |

| row | printed by signoff |
|---|---|
| window_and2 | met, 27.1 mV at sf_025C_1v80, -40 C, 1.60 V |
| window_or2 | met, 28.1 mV at fs_025C_1v80, 125 C, 1.60 V |
| stage_delay2 | met, 5.43 ns at fs_025C_1v80, 125 C, 1.60 V |
| window_and2_mismatch | -212.0847 mV (mean less three standard deviations of 30 samples at tt_025C_1v80); mean 57.5 mV, standard deviation 89.9 mV |
| window_or2_mismatch | -114.5272 mV; mean 83.0 mV, standard deviation 65.8 mV |
| precharge_current2 | met, 22.6855 nA at ff_n40C_1v95, 125 C, both personalities |

Every one of the 18 CI points holds. The offset runs from -78.0 mV (AND cell, sf, -40 C, 1.60 V) to +63.2 mV (OR cell, fs, 125 C, 1.60 V). signoff's logic check passes both cells at all five corners on the extracted netlists, and so does `study/window/sizing.py --extracted` at reltol 1e-5 (2026-12-20), which stands in for it while signoff's logic decks run at 1e-3. That run also gives the supply current through evaluate, which the comparator draws as long as CLK is high: 65.7 to 154.0 uA a cell, least at ss_100C_1v60 and greatest at ff_n40C_1v95.

The mismatch rows fail. Minimum cascade devices (0.42 by 0.15 um) and a comparator at 0.84 to 1.0 by 0.18 um leave the margins a standard deviation of 66 to 90 mV. Devices up to 1.0 by 0.18 um did not close them on the schematic (see Also tried); larger ones need a longer gate than a contacted column holds (0.18 um) or folded devices.

### First layout, without the hold gate

The first layout of the same comparator had no hold gate, 44 devices and 54 sites. The signoff run of 2026-12-20 at commit 12a1acd printed:

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| fs_025C_1v80 | -40 | 1.60 | -71.5 | -107.6 | 454.94 | -20.8, 1.7 |
| fs_025C_1v80 | -40 | 1.80 | -12.9 | -56.8 | 79.20 | 0.4, 6.8 |
| fs_025C_1v80 | -40 | 1.95 | 43.8 | -26.6 | 22.62 | 10.3, 16.5 |
| fs_025C_1v80 | 27 | 1.60 | 35.9 | -15.8 | 13.41 | 11.2, 17.5 |
| fs_025C_1v80 | 27 | 1.80 | 124.8 | 33.0 | 4.51 | 9.4, 24.7 |
| fs_025C_1v80 | 27 | 1.95 | 136.5 | 47.7 | 2.53 | 21.9, 31.4 |
| fs_025C_1v80 | 125 | 1.60 | 148.2 | 9.6 | 7.66 | 4.2, 64.5 |
| fs_025C_1v80 | 125 | 1.80 | 164.8 | 26.2 | 4.80 | 31.5, 53.5 |
| fs_025C_1v80 | 125 | 1.95 | 175.6 | 27.1 | 3.70 | 46.4, 57.0 |
| sf_025C_1v80 | -40 | 1.60 | 39.8 | 43.8 | 6.11 | -72.5, 7.5 |
| sf_025C_1v80 | -40 | 1.80 | 53.5 | 83.8 | 2.74 | -68.0, -15.6 |
| sf_025C_1v80 | -40 | 1.95 | 64.3 | 78.9 | 1.92 | -61.0, -6.7 |
| sf_025C_1v80 | 27 | 1.60 | 61.3 | 78.9 | 3.61 | -68.5, -10.4 |
| sf_025C_1v80 | 27 | 1.80 | 74.0 | 74.0 | 2.29 | -64.6, -3.2 |
| sf_025C_1v80 | 27 | 1.95 | 83.8 | 70.1 | 2.03 | -60.7, 4.9 |
| sf_025C_1v80 | 125 | 1.60 | 94.5 | 63.3 | 2.79 | -55.9, 10.1 |
| sf_025C_1v80 | 125 | 1.80 | 106.2 | 59.4 | 2.67 | -56.3, 20.3 |
| sf_025C_1v80 | 125 | 1.95 | 115.0 | 55.5 | 2.68 | -54.2, 28.4 |

| row | printed by signoff |
|---|---|
| window_and2 | -71.4844 mV at fs_025C_1v80, -40 C, 1.6 V; 18 values from -71.484 to 175.59, 2 outside |
| window_or2 | -107.617 mV at fs_025C_1v80, -40 C, 1.6 V; 18 values from -107.62 to 83.789, 4 outside |
| stage_delay2 | 454.942 ns at fs_025C_1v80, -40 C, 1.6 V; 18 values from 1.9245 to 454.94, 4 outside |
| window_and2_mismatch | -194.4743 mV; mean 86.9 mV, standard deviation 93.8 mV |
| window_or2_mismatch | -175.6207 mV; mean 32.3 mV, standard deviation 69.3 mV |

Its fs failures came from the wiring. In its extracted netlist input A coupled 1.42 fF into R_AND against 0.50 fF into X and 0.46 fF into R_OR, and input B 1.38 fF into X against 0.25 fF and 0.17 fF. At every failing point the worst case was the one with the last input late, where the charge of the input's edge lifted one follower above its own level. In the drawn layout A couples 0.40 fF into R_AND against 0.08 fF into X, and B 0.43 fF into X against 0.17 fF into R_AND (`build/extracted/pavise_camo_and2_1.spice` from `signoff extract`), and the hold gate takes that charge.

## Whole table

`make window` (`checks/window.py`) runs `benches/window.sp` at every point of the specification on the netlists that `signoff extract` writes, in the project's own ngspice runs at reltol 1e-5. It reads the corners, temperatures, supplies, sample count and limits from `signoff/pavise.limits.toml`. Each point and each of the 30 mismatch samples (tt_mm models, seeds 1 to 30, tt_025C_1v80) takes an ngspice process of its own. The command ran the three supplies of a process and temperature in one process until 2026-12-21, changing the supply with `alterparam` and setting the temperature again after each `reset`. On the third circuit such a grouped run twice failed to start the transient at its third point (timestep too small at the initial timepoint), where the same point run alone held, and loading the models takes under a second against about half a minute for a point. The command prints the table, the worst vector and timing of each figure, the spread of the samples and the extracted capacitance of X, R_AND and R_OR, and exits non-zero on a margin under the rows' 1 mV, a delay over the 12 ns stage budget, or a point or sample that gave no value.

`tests/test_window.py` checks the limits just inside and past each bound, a point with no value or an error, garbled and missing ngspice output, the worst sample in both orders, the spread and the capacitance sums against hand calculations, and that the second point of a process equals the same point run alone on behavioural cells whose levels move with temperature and supply. `tests/test_window_signoff.py` runs sf at 27 C and 1.80 V and compares the point with signoff's spec figure there, within 2 mV and 0.1 ns. CI runs it after signoff as the stage signoff-tests.

The run of `make window` of 2026-12-20 on the extracted netlists of the layout above (45 processes on 7 jobs, 713 s beside a CI run) held at every point. At 1.80 V:

| process | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | offset AND, OR (mV) | delay (ns) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.80 | 77.9 | 80.9 | -29.9, -2.0 | 1.23 |
| tt | 27 | 1.80 | 93.6 | 76.0 | -31.2, 9.7 | 1.34 |
| tt | 125 | 1.80 | 118.9 | 67.2 | -31.5, 30.2 | 1.75 |
| ss | -40 | 1.80 | 85.7 | 80.9 | -21.2, -0.8 | 1.56 |
| ss | 27 | 1.80 | 103.3 | 74.0 | -18.3, 10.4 | 1.67 |
| ss | 125 | 1.80 | 128.7 | 63.3 | -16.8, 30.9 | 2.14 |
| ff | -40 | 1.80 | 75.0 | 83.8 | -37.7, -0.3 | 1.01 |
| ff | 27 | 1.80 | 90.6 | 77.9 | -44.4, 13.0 | 1.13 |
| ff | 125 | 1.80 | 119.9 | 70.1 | -48.5, 34.5 | 1.55 |
| sf | -40 | 1.80 | 39.8 | 95.5 | -72.9, -15.7 | 1.64 |
| sf | 27 | 1.80 | 58.4 | 87.7 | -70.9, -1.8 | 1.63 |
| sf | 125 | 1.80 | 88.7 | 79.9 | -60.2, 17.0 | 1.91 |
| fs | -40 | 1.80 | 90.6 | 75.0 | -4.0, 6.6 | 1.48 |
| fs | 27 | 1.80 | 116.0 | 63.3 | 9.6, 24.4 | 1.79 |
| fs | 125 | 1.80 | 152.1 | 42.8 | 12.1, 55.8 | 3.44 |

All 45 points:

| process | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | offset AND, OR (mV) | delay (ns) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 58.4 | 83.8 | -41.6, -10.1 | 1.62 |
| tt | -40 | 1.80 | 77.9 | 80.9 | -29.9, -2.0 | 1.23 |
| tt | -40 | 1.95 | 92.6 | 76.0 | -20.6, 6.5 | 1.09 |
| tt | 27 | 1.60 | 74.0 | 79.9 | -42.6, -0.4 | 1.61 |
| tt | 27 | 1.80 | 93.6 | 76.0 | -31.2, 9.7 | 1.34 |
| tt | 27 | 1.95 | 108.2 | 70.1 | -21.9, 18.8 | 1.26 |
| tt | 125 | 1.60 | 100.4 | 72.1 | -41.6, 19.4 | 1.92 |
| tt | 125 | 1.80 | 118.9 | 67.2 | -31.5, 30.2 | 1.75 |
| tt | 125 | 1.95 | 131.6 | 62.3 | -25.7, 38.8 | 1.73 |
| ss | -40 | 1.60 | 66.2 | 65.2 | -32.4, 1.4 | 2.64 |
| ss | -40 | 1.80 | 85.7 | 80.9 | -21.2, -0.8 | 1.56 |
| ss | -40 | 1.95 | 99.4 | 79.9 | -15.4, 5.0 | 1.31 |
| ss | 27 | 1.60 | 83.8 | 74.0 | -31.5, 3.8 | 2.33 |
| ss | 27 | 1.80 | 103.3 | 74.0 | -18.3, 10.4 | 1.67 |
| ss | 27 | 1.95 | 116.0 | 72.1 | -13.9, 17.1 | 1.48 |
| ss | 125 | 1.60 | 111.1 | 65.2 | -26.7, 22.4 | 2.65 |
| ss | 125 | 1.80 | 128.7 | 63.3 | -16.8, 30.9 | 2.14 |
| ss | 125 | 1.95 | 140.4 | 61.3 | -12.2, 37.4 | 2.00 |
| ff | -40 | 1.60 | 52.5 | 93.6 | -55.6, -14.2 | 1.24 |
| ff | -40 | 1.80 | 75.0 | 83.8 | -37.7, -0.3 | 1.01 |
| ff | -40 | 1.95 | 90.6 | 75.0 | -26.0, 10.8 | 0.94 |
| ff | 27 | 1.60 | 70.1 | 88.7 | -57.9, -1.6 | 1.26 |
| ff | 27 | 1.80 | 90.6 | 77.9 | -44.4, 13.0 | 1.13 |
| ff | 27 | 1.95 | 106.2 | 69.1 | -33.2, 24.3 | 1.12 |
| ff | 125 | 1.60 | 101.4 | 77.9 | -57.6, 21.3 | 1.57 |
| ff | 125 | 1.80 | 119.9 | 70.1 | -48.5, 34.5 | 1.55 |
| ff | 125 | 1.95 | 133.6 | 62.3 | -41.5, 45.3 | 1.62 |
| sf | -40 | 1.60 | 27.1 | 95.5 | -78.0, -21.9 | 2.20 |
| sf | -40 | 1.80 | 39.8 | 95.5 | -72.9, -15.7 | 1.64 |
| sf | -40 | 1.95 | 50.6 | 90.6 | -67.4, -6.6 | 1.50 |
| sf | 27 | 1.60 | 45.7 | 91.6 | -74.0, -11.6 | 1.95 |
| sf | 27 | 1.80 | 58.4 | 87.7 | -70.9, -1.8 | 1.63 |
| sf | 27 | 1.95 | 68.2 | 84.8 | -66.9, 5.6 | 1.66 |
| sf | 125 | 1.60 | 76.0 | 82.8 | -64.1, 7.7 | 2.02 |
| sf | 125 | 1.80 | 88.7 | 79.9 | -60.2, 17.0 | 1.91 |
| sf | 125 | 1.95 | 97.5 | 76.0 | -59.5, 25.0 | 2.02 |
| fs | -40 | 1.60 | 74.0 | 47.7 | -15.8, 11.9 | 3.86 |
| fs | -40 | 1.80 | 90.6 | 75.0 | -4.0, 6.6 | 1.48 |
| fs | -40 | 1.95 | 104.3 | 72.1 | 5.7, 14.1 | 1.12 |
| fs | 27 | 1.60 | 98.4 | 56.4 | -8.8, 24.0 | 3.12 |
| fs | 27 | 1.80 | 116.0 | 63.3 | 9.6, 24.4 | 1.79 |
| fs | 27 | 1.95 | 127.7 | 61.3 | 19.2, 30.5 | 1.44 |
| fs | 125 | 1.60 | 134.6 | 28.1 | 0.5, 63.2 | 5.43 |
| fs | 125 | 1.80 | 152.1 | 42.8 | 12.1, 55.8 | 3.44 |
| fs | 125 | 1.95 | 163.9 | 46.7 | 37.1, 57.1 | 2.65 |

The worst AND margin is 27.1 mV (sf, -40 C, 1.60 V), the worst OR margin 28.1 mV and the longest delay 5.43 ns (both fs, 125 C, 1.60 V), all at points that CI's signoff rows cover. The offset runs from -78.0 to +37.1 mV in the AND cell and from -21.9 to +63.2 mV in the OR cell.

The mismatch samples of the same run give an AND margin of mean 21.2 mV, standard deviation 99.6 mV and worst -300 mV (seed 21, the search's lower bound), and an OR margin of mean 66.0 mV, standard deviation 75.0 mV and worst -52.0 mV (seed 14). Both fail by the mismatch rows' measure, as in signoff. The numbers differ from signoff's because the two draw their samples through different model files, so the same seed gives different devices.

The extracted capacitance is 2.61 fF on X, 5.12 fF on R_AND and 1.57 fF on R_OR, the same in both personalities.

## Keeper

`benches/keeper.sp` holds CLK low for 10 ns, raises the high input of the vector at 2 ns, and then evaluates for 500 ns. Every low input carries a triangular pulse of 20% of the supply with a 1 ns base at the middle of the evaluate, both inputs at once at 00. The AND cell is judged at 00, 10 and 01 and the OR cell at 00. keeper.dynamic_min_pct is the lowest level of any dynamic node from the rise of CLK to the end of the evaluate and keeper.output_max_pct the highest level of Y, both in % of the supply and worst over the judged cells and vectors; keeper.dynamic_worst_node gives the node. The dynamic nodes are one line of the deck, `set dynamic_nodes = ( d )` for the drawn pair, and the study's runs of the third circuit set it to `( d_sense d_both )`. A node that is not precharged to 90% of the supply when CLK rises, or that a cell lacks, is an error and gives no figure. `tests/test_keeper.py` checks the deck on behavioural cells with known droops and levels either side of both limits, in both orders of the two cells.

At ff, 125 C and 1.95 V (`signoff sim`, extracted netlists) keeper_output holds at 1.48% and keeper_dynamic fails at 66.5%, both in the AND cell at 01. With an input high, D dips as CLK rises, while X and the replicas start from 0 V and the comparator has no gap to decide on, and then settles at 86% to 90% of the supply. The noise pulse costs about 2% of the supply. At 00 D stays above 99.8% after the first 10 ns. A pull_up of 0.42 um in place of 0.84 um leaves D at 49% and lifts Y to 12.5% on the schematic, and with pull_up off D falls to 1.3%. These schematic runs are scratch runs and are not kept.

## Evaluate current

`benches/evaluate.sp` puts each personality on its own supply, raises the high inputs of the vector at 2 ns, and holds CLK high for 500 ns. evaluate.camo2_max_ua is the charge drawn from the supply between the half-supply crossings of CLK's rise and fall, divided by that time, in uA, worst over the four vectors and both cells, with the vector and cell beside it. A supply that carries less than 0.1 fC in the precharge after the evaluate feeds no cell, and the deck then prints an error and no figure. `tests/test_evaluate.py` runs it on behavioural cells drawing 4.9 uA and 5.1 uA, with unequal cells and vectors in both orders, on a cell whose run fails and on a cell that draws nothing, and compares the mean of a current decaying with a 100 ns time constant with its integral by hand, within 0.1%.

On the extracted drawn pair at tt_025C_1v80 the bench gives 107.0 uA, at AB 00 in both cells, where the comparator's diodes and tails run with no input high (row evaluate_current2 is pending).

## Candidates

Each table below was printed on 2026-12-20 by `study/window/candidates.py NAME`, which runs `benches/window.sp` through `signoff sim --schematic` at sf_025C_1v80 and fs_025C_1v80, with the candidate's netlist in place of the cells' CDL. Every candidate has the header, cascades, replicas, discharge devices, enable, foot, both-high path and precharge of the chosen circuit, with the header and output pfet at 0.15 um unless its section says otherwise.

### Skewed inverter of the method

The first pair sensed X with two low-Vth nfets against a three-device hvt keeper, a fixed switching point. `study/window/sizing.py --extracted` on its extracted netlists at commit 288bb9d (2026-12-20) printed:

| corner | AND 00 10 01 11 | OR 00 10 01 11 | X AND 10 01 11 (V) | X OR 10 01 11 (V) | OR 10 delay (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass pass pass pass | pass FAIL FAIL pass | 0.491 0.472 1.001 | 0.659 0.645 1.125 | 9.76 |
| ss_100C_1v60 | pass pass pass pass | pass FAIL FAIL pass | 0.334 0.315 0.784 | 0.493 0.472 0.901 | 48.42 |
| ff_n40C_1v95 | pass pass pass pass | pass pass pass pass | 0.607 0.591 1.153 | 0.826 0.809 1.299 | 1.47 |
| sf_025C_1v80 | pass pass pass pass | pass pass pass pass | 0.602 0.595 1.107 | 0.807 0.792 1.228 | 1.26 |
| fs_025C_1v80 | pass pass pass pass | pass FAIL FAIL pass | 0.346 0.329 0.889 | 0.526 0.506 1.019 | 214.74 |

X of the AND cell at sf (0.60 V) lies close to X of the OR cell at tt (0.66 V) and above it at ss (0.49 V), so no fixed switching point serves every corner. The window bench needs R_AND and R_OR, so it has no table for this circuit.

### single_stage

Two p-input pairs summed into one nfet mirror whose output is D, tails switched by clock_bar, and a pfet gate load on each replica in place of the second pair input that X has.

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | -40 | 1.6 | 22.3 | 137.5 | 0.69 | -91.2, -38.8 |
| sf_025C_1v80 | -40 | 1.8 | 10.5 | 151.2 | 0.47 | -110.5, -49.6 |
| sf_025C_1v80 | -40 | 1.95 | 0.8 | 159.0 | 0.39 | -109.0, -56.1 |
| sf_025C_1v80 | 27 | 1.6 | 19.3 | 151.2 | 0.56 | -111.2, -44.0 |
| sf_025C_1v80 | 27 | 1.8 | 8.6 | 163.9 | 0.43 | -128.5, -53.2 |
| sf_025C_1v80 | 27 | 1.95 | -1.2 | 171.7 | 0.37 | -131.5, -59.6 |
| sf_025C_1v80 | 125 | 1.6 | 18.4 | 177.5 | 0.50 | -134.0, -52.3 |
| sf_025C_1v80 | 125 | 1.8 | 10.5 | 190.2 | 0.42 | -148.1, -60.9 |
| sf_025C_1v80 | 125 | 1.95 | 2.7 | 198.0 | 0.38 | -154.6, -66.6 |
| fs_025C_1v80 | -40 | 1.6 | 94.5 | 59.4 | 1.62 | 5.8, 40.1 |
| fs_025C_1v80 | -40 | 1.8 | 92.6 | 96.5 | 0.58 | -6.2, 19.2 |
| fs_025C_1v80 | -40 | 1.95 | 91.6 | 118.0 | 0.42 | 2.7, 11.0 |
| fs_025C_1v80 | 27 | 1.6 | 94.5 | 77.0 | 1.65 | -11.8, 33.0 |
| fs_025C_1v80 | 27 | 1.8 | 93.6 | 111.1 | 0.67 | -21.8, 13.2 |
| fs_025C_1v80 | 27 | 1.95 | 89.6 | 129.7 | 0.48 | -4.8, 4.6 |
| fs_025C_1v80 | 125 | 1.6 | 93.6 | 101.4 | 1.91 | -41.2, 26.7 |
| fs_025C_1v80 | 125 | 1.8 | 91.6 | 136.5 | 0.87 | -52.5, 4.4 |
| fs_025C_1v80 | 125 | 1.95 | 88.7 | 154.1 | 0.61 | -19.1, -5.1 |

The decision point sits 91 to 155 mV below the midpoint at sf and within 53 mV of it at fs: D rests between the levels of the pairs' tails and the mirror, close to the output inverter's threshold, so the inverter sets the decision.

### symmetric_clocked_tails

The symmetric load of the chosen circuit, with tails switched by clock_bar and a third pair (R_AND against R_OR, drains to VGND) that loads each replica as X is loaded.

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | -40 | 1.6 | 30.1 | 138.5 | 1.12 | -76.5, -44.9 |
| sf_025C_1v80 | -40 | 1.8 | 41.8 | 134.6 | 0.79 | -74.6, -34.4 |
| sf_025C_1v80 | -40 | 1.95 | 50.6 | 129.7 | 0.68 | -73.0, -24.9 |
| sf_025C_1v80 | 27 | 1.6 | 51.6 | 134.6 | 0.99 | -71.3, -30.8 |
| sf_025C_1v80 | 27 | 1.8 | 63.3 | 130.7 | 0.79 | -70.2, -20.0 |
| sf_025C_1v80 | 27 | 1.95 | 71.1 | 126.8 | 0.72 | -72.3, -11.5 |
| sf_025C_1v80 | 125 | 1.6 | 83.8 | 125.8 | 1.03 | -59.5, -8.0 |
| sf_025C_1v80 | 125 | 1.8 | 94.5 | 122.9 | 0.92 | -60.7, 2.1 |
| sf_025C_1v80 | 125 | 1.95 | 101.4 | 119.9 | 0.89 | -64.4, 10.4 |
| fs_025C_1v80 | -40 | 1.6 | -4.1 | 11.5 | 1.70 | 2.1, 8.9 |
| fs_025C_1v80 | -40 | 1.8 | 19.3 | 0.8 | 9.05 | 22.4, 27.9 |
| fs_025C_1v80 | -40 | 1.95 | 37.9 | 11.5 | 5.98 | 35.9, 41.1 |
| fs_025C_1v80 | 27 | 1.6 | 22.3 | -2.1 | 11.33 | 23.7, 29.9 |
| fs_025C_1v80 | 27 | 1.8 | 45.7 | 9.6 | 7.39 | 42.1, 48.1 |
| fs_025C_1v80 | 27 | 1.95 | 65.2 | 29.1 | 4.48 | 58.3, 58.6 |
| fs_025C_1v80 | 125 | 1.6 | 78.9 | 11.5 | 7.74 | 62.6, 64.6 |
| fs_025C_1v80 | 125 | 1.8 | 100.4 | 34.0 | 4.67 | 81.4, 76.8 |
| fs_025C_1v80 | 125 | 1.95 | 116.0 | 40.8 | 3.25 | 87.4, 84.9 |

At fs the tails' jump at the rise of CLK lifts X and both replicas above their own levels, and at -40 C and 1.60 V the gap stays closed for tens of nanoseconds.

### symmetric

The chosen comparator on the schematic, with the header and output pfet at 0.15 um.

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | -40 | 1.6 | 38.9 | 132.6 | 0.97 | -76.9, -52.2 |
| sf_025C_1v80 | -40 | 1.8 | 49.6 | 133.6 | 0.75 | -73.1, -42.7 |
| sf_025C_1v80 | -40 | 1.95 | 57.4 | 131.6 | 0.67 | -65.6, -33.8 |
| sf_025C_1v80 | 27 | 1.6 | 62.3 | 128.7 | 0.92 | -63.0, -39.6 |
| sf_025C_1v80 | 27 | 1.8 | 72.1 | 128.7 | 0.79 | -56.3, -30.6 |
| sf_025C_1v80 | 27 | 1.95 | 77.9 | 127.7 | 0.74 | -53.9, -23.0 |
| sf_025C_1v80 | 125 | 1.6 | 96.5 | 119.9 | 0.99 | -46.4, -20.8 |
| sf_025C_1v80 | 125 | 1.8 | 105.3 | 120.9 | 0.91 | -45.9, -12.2 |
| sf_025C_1v80 | 125 | 1.95 | 110.2 | 120.9 | 0.88 | -24.2, -5.9 |
| fs_025C_1v80 | -40 | 1.6 | 78.9 | 91.6 | 0.81 | -25.9, -13.8 |
| fs_025C_1v80 | -40 | 1.8 | 95.5 | 91.6 | 0.56 | -12.0, -4.1 |
| fs_025C_1v80 | -40 | 1.95 | 108.2 | 91.6 | 0.47 | -2.3, 5.6 |
| fs_025C_1v80 | 27 | 1.6 | 106.2 | 84.8 | 0.96 | -20.9, 1.4 |
| fs_025C_1v80 | 27 | 1.8 | 122.9 | 85.7 | 0.68 | 0.5, 9.6 |
| fs_025C_1v80 | 27 | 1.95 | 132.6 | 85.7 | 0.58 | 10.0, 18.1 |
| fs_025C_1v80 | 125 | 1.6 | 143.4 | 72.1 | 1.71 | -20.1, 26.6 |
| fs_025C_1v80 | 125 | 1.8 | 160.9 | 77.0 | 1.10 | -14.1, 30.7 |
| fs_025C_1v80 | 125 | 1.95 | 170.7 | 77.0 | 0.87 | 23.8, 38.3 |

Its supply current with every input high during precharge, at ff, 125 C and 1.95 V, is 333.3 nA on the schematic (`study/window/candidates.py symmetric --precharge`), almost all of it the off current of the header and of output_p. At 0.18 um they leave 22.7 nA in the drawn cell after extraction.

Mismatch of the same schematic, `study/window/candidates.py symmetric --mismatch`:

| figure | mean | standard deviation | least | mean less three deviations |
|---|---|---|---|---|
| and2_margin_mv | 57.6 | 75.3 | -175.0 | -168.2 |
| or2_margin_mv | 96.5 | 80.5 | -76.4 | -145.1 |

### chosen_coupled and chosen_coupled_hold

The chosen circuit on the schematic with the two largest input couplings of its layout added as capacitors (A to R_AND 1.42 fF, B to X 1.38 fF), without and with a hold gate. The hold gate is a NAND of CLK and A OR B (three nfets and three pfets at 0.42 by 0.15 um) whose output drives the discharge devices of X, R_AND and R_OR in place of clock_bar, so that these nodes stay at 0 V until an input rises and the input's edge finds them held.

chosen_coupled:

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | -40 | 1.6 | -79.3 | -74.4 | 70.62 | -61.7, 54.6 |
| sf_025C_1v80 | -40 | 1.8 | 1.8 | -1.2 | 10.02 | -44.3, 29.2 |
| sf_025C_1v80 | -40 | 1.95 | 56.4 | 49.6 | 3.64 | -67.4, 12.5 |
| sf_025C_1v80 | 27 | 1.6 | 5.7 | 22.3 | 7.09 | -43.8, 17.3 |
| sf_025C_1v80 | 27 | 1.8 | 64.3 | 77.9 | 3.11 | -32.3, -1.9 |
| sf_025C_1v80 | 27 | 1.95 | 77.0 | 95.5 | 2.04 | -62.0, -18.2 |
| sf_025C_1v80 | 125 | 1.6 | 48.6 | 83.8 | 3.68 | -23.1, -3.5 |
| sf_025C_1v80 | 125 | 1.8 | 102.3 | 89.6 | 2.43 | -53.2, -10.6 |
| sf_025C_1v80 | 125 | 1.95 | 110.2 | 85.7 | 1.83 | -37.0, -2.7 |
| fs_025C_1v80 | -40 | 1.6 | -269.7 | -150.6 | 500.00 | -20.5, -26.7 |
| fs_025C_1v80 | -40 | 1.8 | -182.8 | -127.1 | 500.00 | -6.6, -3.9 |
| fs_025C_1v80 | -40 | 1.95 | -116.4 | -101.8 | 500.00 | -7.3, 9.8 |
| fs_025C_1v80 | 27 | 1.6 | -138.9 | -108.6 | 275.98 | 7.0, 7.2 |
| fs_025C_1v80 | 27 | 1.8 | -41.2 | -73.4 | 91.67 | 22.4, 20.3 |
| fs_025C_1v80 | 27 | 1.95 | 28.1 | -41.2 | 36.25 | 22.7, 29.0 |
| fs_025C_1v80 | 125 | 1.6 | 53.5 | -28.5 | 16.74 | 79.1, 35.0 |
| fs_025C_1v80 | 125 | 1.8 | 139.5 | 13.5 | 7.49 | 71.9, 42.6 |
| fs_025C_1v80 | 125 | 1.95 | 182.4 | 42.8 | 3.98 | 21.4, 45.4 |

chosen_coupled_hold:

| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | -40 | 1.6 | 39.8 | 127.7 | 1.15 | -73.3, -54.9 |
| sf_025C_1v80 | -40 | 1.8 | 49.6 | 133.6 | 0.89 | -66.3, -47.3 |
| sf_025C_1v80 | -40 | 1.95 | 54.5 | 132.6 | 0.78 | -66.1, -36.3 |
| sf_025C_1v80 | 27 | 1.6 | 62.3 | 123.8 | 1.12 | -65.5, -44.0 |
| sf_025C_1v80 | 27 | 1.8 | 72.1 | 125.8 | 0.94 | -57.4, -31.8 |
| sf_025C_1v80 | 27 | 1.95 | 77.0 | 124.8 | 0.87 | -56.9, -20.3 |
| sf_025C_1v80 | 125 | 1.6 | 96.5 | 115.0 | 1.21 | -54.4, -25.1 |
| sf_025C_1v80 | 125 | 1.8 | 105.3 | 115.0 | 1.10 | -51.8, -11.4 |
| sf_025C_1v80 | 125 | 1.95 | 110.2 | 109.2 | 1.05 | -45.5, -0.2 |
| fs_025C_1v80 | -40 | 1.6 | 66.2 | 71.1 | 1.33 | -20.9, -1.0 |
| fs_025C_1v80 | -40 | 1.8 | 107.2 | 75.0 | 0.74 | -5.2, 2.6 |
| fs_025C_1v80 | -40 | 1.95 | 120.9 | 74.0 | 0.56 | 3.6, 10.2 |
| fs_025C_1v80 | 27 | 1.6 | 116.0 | 64.3 | 1.53 | -16.9, 11.9 |
| fs_025C_1v80 | 27 | 1.8 | 135.5 | 67.2 | 0.94 | 5.0, 16.5 |
| fs_025C_1v80 | 27 | 1.95 | 144.3 | 67.2 | 0.73 | 16.2, 23.4 |
| fs_025C_1v80 | 125 | 1.6 | 153.1 | 48.6 | 3.01 | -16.1, 36.8 |
| fs_025C_1v80 | 125 | 1.8 | 171.7 | 55.5 | 1.76 | -8.3, 38.0 |
| fs_025C_1v80 | 125 | 1.95 | 182.4 | 55.5 | 1.29 | 35.7, 44.4 |

The couplings alone fail 7 of the 9 fs points and the two sf points at -40 C and 1.60 or 1.80 V, with no other parasitic in the netlist. With the hold gate all 18 points hold, the least AND margin 39.8 mV and the least OR margin 48.6 mV. Its precharge current is 22.5 nA (`study/window/candidates.py chosen_coupled_hold --precharge`). The drawn cell has this gate.

### Also tried

Scratch runs that are not kept in the repository also tried a keeper of two or three series pfet_01v8_hvt on Y, which raised the decision point at every corner and failed the OR cell at fs, a skewed output inverter, a shorter mirror diode, wider tails, cascades and replicas at 1.0 by 0.18 um, and a larger comparator. None of them closed both the sf and the fs side, and none brought the mismatch rows near passing.

## Third circuit

The third circuit keeps the front end of the drawn pair (clock inverter, header, hold gate, cascades, replicas and discharge devices) and replaces the continuous comparator with a latch that a strobe fires once. Its schematic is written by `study/window/strobed.py`, and `study/window/candidates.py strobed` puts it in place of the cells' CDL for the project's benches. It is not drawn yet.

| stage | devices | W/L (um) | during precharge | during evaluate |
|---|---|---|---|---|
| clock inverter, header | clock_n, clock_p; header on clock_bar | 0.42/0.15, 0.84/0.15; header two fingers of 1.0/0.18 | header off | drains of the cascades and replicas at VPWR |
| hold gate | as the drawn pair: hold is NAND of CLK and A OR B | 0.42/0.15 | high | falls with the later of CLK and the first input |
| cascades into X, replicas | pass_a1 to pass_b2 (camouflaged), and_a1 to and_b2 (nfet_01v8), or_a1 to or_b2 (nfet_01v8_lvt) | two fingers of 1.0/0.5 each | discharged | X, R_AND and R_OR rise to their levels |
| discharge | nine nfet_01v8, those on X, R_AND and R_OR gated by hold | 0.42/0.15 | on | off |
| strobe delay | delay_1 to delay_4 from hold to strobe_bar; delay_2 falls through an nfet and delay_3 rises through a pfet_01v8_hvt, each loaded by a 1.0/1.0 capacitor | 0.42/0.15 to 0.84/0.15; slow devices 0.42/1.0 | strobe_bar high | strobe_bar falls once hold has fallen and the delay has run |
| reset window | window, NOR of hold and delay_3 | 0.42/0.15, 0.84/0.15 (hvt) | low | high from the fall of hold to the strobe |
| input pairs | pair_and_x and pair_and_replica on tail_and, pair_or_x and pair_or_replica on tail_or, summed crosswise into inner_x and inner_replica; dummy_and (gate R_AND) on tail_or and dummy_or (gate R_OR) on tail_and | four fingers of 1.0/0.15 each | pairs on at X = 0 V, inner nodes at VPWR, no current | from the fall of hold the window holds the inner nodes low and the pairs conduct; after the strobe they charge the inner nodes |
| tails | tail_and, tail_or on VGND | 0.84/0.15 | on | on |
| latch | latch_p_x, latch_p_replica (pfet), latch_n_x, latch_n_replica (nfet) on latch_foot; latch_foot on delay_1 | 0.84/0.15 | outputs held high by rest_out_x and rest_out_replica (hvt, 0.42/0.15), foot off | reset low by the window, then regenerate: the side with the larger pair current rises |
| resets | on out_x, out_replica, inner_x, inner_replica and the two dummy drains, gated by the window | 0.42/0.15 | off | on from the fall of hold to the strobe |
| sense | out_x_bar = NOT out_x; D_sense = NAND of out_replica, out_x_bar and delay_3 | 0.84/0.15 nfets, 0.42/0.15 hvt pfets | D_sense high | D_sense falls when the replica side wins, that is when X lies above the decision point |
| both-high path | precharge_both on CLK, both_a, both_b, foot on CLK | 0.84/0.15 | D_both high | D_both falls with A and B high |
| keeper | keeper pfet from VPWR to D_both, gate Y | 0.42/1.0 | on | on until Y rises |
| output | NAND of D_sense and D_both | pfets 0.84/0.18 (hvt), nfets 0.84/0.15 | Y low | Y rises when either node falls |

The cell has 82 devices with 24.44 um2 of gate (`python -m study.window.strobed` lists them with their fingers). Every pfet that rests off across the supply in precharge is pfet_01v8_hvt.

Design points, each from a scratch run of 2026-12-21 that is not kept:

| tried | what the run showed |
|---|---|
| tails switched by the strobe | the tails' rise kicked X up by 290 to 390 mV at tt; a follower cannot pull down, and X, with two pair gates, rose more than the replicas, so the AND cell read 1 in 14 of 18 tt runs |
| tails switched by hold | the kick came while X and the replicas were still rising and lifted R_AND about 0.3 V above its own course; with the inputs before CLK the gap at the sense time fell to 24 to 97 mV at tt, ss and fs, against 95 to 284 mV with the last input late |
| nfet pairs, tails switched by the strobe | the kick went down, where the followers recover, but at ss and fs, -40 C, 1.60 V X sat at 0.42 V and R_AND at 0.19 V, under the nfets' threshold, and the latch never fired |
| pfet pairs of 1.0/0.5 um | at sf a pfet of 0.5 um has a threshold of 1.01 V (0.72 V at 0.15 um), so with X and R_OR at 1.1 to 1.3 V the X side never conducted, and the OR cell read 0 at 1.80 and 1.95 V with the last input late |
| the six reset nodes on one shared foot | the nodes were joined through the resets in precharge, the latch rested half-way, and the cell drew 54 uA in precharge and 21 uA through evaluate with no input high |
| svt pfets in the delay and the latch, no latch foot | 149 nA in precharge, most of it through the off nfet of the resting latch and the first delay stage |
| outputs floating in precharge | ngspice found no initial operating point at ss, -40 C, 1.95 V |

The tails therefore stay on and the inner nodes rest high, so the pairs carry no current until the window pulls the inner nodes low. That edge and the tails' settling kick X and the replicas downwards, where the followers recover. Each replica couples to both tails, as X does, so the kick is common to the three nodes. The strobe only ends the window, and the latch decides on the pair currents.

### Results on the schematic

Every figure below is from the schematic of 2026-12-21, with the netlist that `study/window/strobed.py` writes today. The rows are the locked limits.

| row | limit | third circuit | run |
|---|---|---|---|
| window_and2 | at least 1 mV at the 18 CI points | 53.1 mV (sf, -40 C, 1.60 V) | `candidates.py strobed` |
| window_or2 | at least 1 mV at the 18 CI points | 153.1 mV (sf, 125 C, 1.60 V) | `candidates.py strobed` |
| stage_delay2 | at most 12 ns | 3.93 ns (sf, -40 C, 1.60 V) | `candidates.py strobed` |
| whole window, 45 points | both margins at least 1 mV, delay at most 12 ns | every point holds; AND at least 61.4 mV (sf, -40 C, 1.60 V), OR at least 164.4 mV (fs, 125 C, 1.60 V), delay at most 3.93 ns (ss, -40 C, 1.60 V) | `python -m checks.window --netlists DIR` (`make window`'s command) on the netlists of `candidates.py strobed --netlists DIR`, 10 fF on X, R_AND and R_OR |
| window_and2_mismatch | mean less three sigma at least 1 mV (25 mV asked of the schematic) | mean 80.1, sigma 16.3, 31.1 mV | `candidates.py strobed --mismatch` (signoff's 30 samples) |
| window_or2_mismatch | the same | mean 173.7, sigma 13.0, 134.8 mV | the same |
| keeper_dynamic | at least 80% | 96.8%, D_sense of the AND cell at AB 01 | `candidates.py strobed --bench keeper` |
| keeper_output | at most 10% | 0.23% | the same |
| precharge_current2 | at most 100 nA | 11.6 nA | `candidates.py strobed --bench precharge` |
| evaluate_current2 | at most 5 uA | 0.98 uA, AND cell at AB 11 | `candidates.py strobed --bench evaluate` |

The whole table of that run (2026-12-21, 75 ngspice processes in 265 s on 7 jobs):

| process | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | offset AND, OR (mV) | delay (ns) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 69.1 | 183.6 | -67.2, -60.4 | 3.18 |
| tt | -40 | 1.80 | 79.1 | 204.0 | -35.6, -63.0 | 2.23 |
| tt | -40 | 1.95 | 82.9 | 207.8 | -47.4, -45.6 | 1.83 |
| tt | 27 | 1.60 | 78.9 | 183.3 | -56.3, -52.9 | 3.13 |
| tt | 27 | 1.80 | 87.0 | 207.0 | -28.4, -54.6 | 2.34 |
| tt | 27 | 1.95 | 90.8 | 203.9 | -39.0, -38.2 | 1.97 |
| tt | 125 | 1.60 | 90.8 | 183.4 | -16.5, -46.0 | 3.04 |
| tt | 125 | 1.80 | 98.7 | 210.8 | -20.0, -43.7 | 2.43 |
| tt | 125 | 1.95 | 103.4 | 204.9 | -28.3, -28.7 | 2.13 |
| ss | -40 | 1.60 | 65.2 | 169.7 | -55.5, -52.9 | 3.93 |
| ss | -40 | 1.80 | 68.2 | 188.1 | -70.9, -56.4 | 2.69 |
| ss | -40 | 1.95 | 77.4 | 205.9 | -40.0, -43.9 | 2.21 |
| ss | 27 | 1.60 | 72.1 | 168.6 | -24.7, -46.9 | 3.83 |
| ss | 27 | 1.80 | 77.9 | 190.6 | -61.5, -50.3 | 2.82 |
| ss | 27 | 1.95 | 85.1 | 217.6 | -35.2, -37.5 | 2.39 |
| ss | 125 | 1.60 | 82.0 | 169.0 | -17.3, -42.7 | 3.69 |
| ss | 125 | 1.80 | 90.7 | 193.7 | -20.4, -45.6 | 2.92 |
| ss | 125 | 1.95 | 95.8 | 221.0 | -26.9, -45.5 | 2.57 |
| ff | -40 | 1.60 | 77.0 | 197.6 | -63.9, -52.2 | 2.63 |
| ff | -40 | 1.80 | 86.9 | 210.7 | -39.0, -47.2 | 1.87 |
| ff | -40 | 1.95 | 89.5 | 216.6 | -54.3, -47.6 | 1.56 |
| ff | 27 | 1.60 | 87.7 | 197.8 | -57.1, -54.9 | 2.60 |
| ff | 27 | 1.80 | 96.2 | 205.9 | -31.9, -40.2 | 1.96 |
| ff | 27 | 1.95 | 99.3 | 209.8 | -45.5, -39.3 | 1.68 |
| ff | 125 | 1.60 | 101.6 | 198.9 | -14.7, -44.5 | 2.56 |
| ff | 125 | 1.80 | 109.8 | 208.8 | -19.1, -30.9 | 2.06 |
| ff | 125 | 1.95 | 113.9 | 202.0 | -27.9, -28.0 | 1.82 |
| sf | -40 | 1.60 | 61.4 | 200.0 | -59.2, -55.6 | 3.70 |
| sf | -40 | 1.80 | 65.1 | 210.8 | -74.9, -58.7 | 2.45 |
| sf | -40 | 1.95 | 65.6 | 221.5 | -94.4, -58.8 | 2.00 |
| sf | 27 | 1.60 | 71.4 | 190.2 | -47.9, -46.6 | 3.44 |
| sf | 27 | 1.80 | 75.4 | 201.0 | -64.0, -50.1 | 2.49 |
| sf | 27 | 1.95 | 75.9 | 211.7 | -83.8, -50.8 | 2.10 |
| sf | 125 | 1.60 | 84.2 | 185.4 | -33.2, -36.3 | 3.19 |
| sf | 125 | 1.80 | 89.3 | 189.3 | -45.0, -35.1 | 2.51 |
| sf | 125 | 1.95 | 91.3 | 197.1 | -63.9, -34.6 | 2.21 |
| fs | -40 | 1.60 | 80.9 | 172.8 | -17.9, -50.0 | 2.84 |
| fs | -40 | 1.80 | 87.7 | 183.0 | -54.9, -48.2 | 2.05 |
| fs | -40 | 1.95 | 91.7 | 201.0 | -61.8, -53.5 | 1.72 |
| fs | 27 | 1.60 | 87.9 | 168.2 | -11.2, -42.7 | 2.89 |
| fs | 27 | 1.80 | 95.6 | 183.9 | -9.7, -44.5 | 2.20 |
| fs | 27 | 1.95 | 101.4 | 203.6 | -51.9, -50.0 | 1.89 |
| fs | 125 | 1.60 | 97.8 | 164.4 | -6.1, -34.8 | 2.92 |
| fs | 125 | 1.80 | 106.5 | 184.1 | -3.7, -38.4 | 2.35 |
| fs | 125 | 1.95 | 112.4 | 204.9 | -6.7, -43.1 | 2.07 |

The 30 samples of the same run (its own seeds, with the wiring) give a mean of 84.8 mV, a sigma of 15.6 mV and 38.1 mV of mean less three sigma on the AND margin, and 204.5 mV, 19.1 mV and 147.0 mV on the OR margin.

An earlier run of the table, which ran the three supplies of a process and temperature in one ngspice process, found no initial operating point at ff, 125 C, 1.95 V (timestep too small at the initial timepoint). That group held in eight later runs of the same netlists. The same failure came at tt, -40 C, 1.95 V, the third point of a grouped run of the review's arrival case with the late input 0.2 ns before CLK, where the point held alone and as the second point after 1.80 V. `make window` therefore gives every point a process of its own (see Whole table). A version whose latch outputs floated in precharge failed in the same way at ss, -40 C, 1.95 V, and holding the outputs high cured it there.

`python -m study.window.strobe` runs vector 10 of both cells at all 45 points and both input timings, without wiring, and measures the strobe from the later of CLK and the input to the fall of strobe_bar, the replica gap (R_OR less R_AND) at the strobe and at the sense time, the largest move of X, R_AND and R_OR in the 1 ns after the strobe, and X less its own replica at the sense time. Every one of the 90 runs read the right function in both cells.

| corner | strobe delay (ns) | least share of the gap at the strobe (%) | at | largest move after the strobe X, R_AND, R_OR (mV) | X less its own replica (mV) |
|---|---|---|---|---|---|
| tt | 1.37 to 2.46 | 96.3 | 27 C, 1.95 V, last input late | 256, 256, 247 | -4.4 to 3.0 |
| ss | 1.63 to 3.07 | 96.7 | 125 C, 1.95 V, inputs before CLK | 261, 263, 230 | -6.7 to 3.7 |
| ff | 1.18 to 2.11 | 94.2 | -40 C, 1.95 V, last input late | 267, 265, 254 | -1.5 to 4.0 |
| sf | 1.37 to 2.60 | 90.8 | 125 C, 1.95 V, last input late | 260, 260, 248 | -3.6 to 4.0 |
| fs | 1.35 to 2.45 | 99.2 | 125 C, 1.95 V, inputs before CLK | 306, 307, 283 | -5.2 to 1.6 |

The strobe comes 1.18 ns to 3.07 ns after the later of CLK and the input, and the gap at the strobe is at least 90.8% of the gap at the sense time. The moves after the strobe come from the release of the reset and the latch's regeneration, after the decision. They are common to the three nodes within 25 mV, and X stays within 7 mV of its own replica at the sense time.

With tails of 0.84/0.5 um (`candidates.py strobed_long_tails`), the margins at the 18 CI points fall to 50.9 mV (AND, sf, -40 C, 1.60 V) and 148.3 mV (OR, sf, 125 C, 1.60 V), and the delay rises to 4.71 ns.

### Review

One reviewer who had no part in the circuit was given the architecture's section on the gate, the third review round, the locked rows and the candidate, and tried to break it with decks of its own, which are not kept. It worked on the candidate as it stood at 15:54 on 2026-12-21, with pfet pairs of 2.0/0.5 um on tails of 0.42/1.0 um, no latch foot and latch outputs that floated in precharge. The chosen circuit differs in those parts (see the table of what was tried). The review found four faults, U1 to U4 in the design review table, and each was run again on the chosen schematic.

| finding | reviewed candidate | chosen circuit | run |
|---|---|---|---|
| U1, a late input leaves the latch slow to resolve | the latch resolved up to 19.0 ns after the strobe, and the OR delay passed 12 ns at 7 of the 45 points, up to 23.5 ns (sf, 125 C, 1.60 V) | OR delay at most 4.03 ns (ss, -40 C, 1.60 V) over 180 runs, the latch resolving within 0.98 ns of the strobe; the AND cell's Y under 0.40% of the supply at 10 and 01; vector 11 with B late rising within 0.31 ns of B | the reviewer's delay deck at all 45 points, vectors 10, 01 and 11, both timings (scratch) |
| U2, a stalled latch draws static current | mean over the 500 ns evaluate of 15.6 uA (AND) and 6.5 uA (OR) at ff, 125 C, 1.95 V, last input late | at most 1.767 uA with the inputs before CLK and 1.453 uA with them 36 ns after CLK, both in the AND cell at AB 11, ff, 125 C, 1.95 V | `study/window/review.py stall` |
| U3, the precharge bench's `op` lands on the latch's metastable point | 47 of 360 solutions read 237 nA to 34.5 uA | all 360 solutions at most 10.20 nA (ff, 125 C, 1.95 V, AB 11), each within 0.005 nA of the settled precharge | `study/window/review.py precharge` |
| U4, an input that rises with CLK costs AND margin | at ff, 125 C, 1.95 V, 76.7 mV with A 8 ns before CLK, 48.1 mV with A 50 ps before it, and a stalled latch with A at CLK | least AND margin 56.4 mV (sf, -40 C, 1.60 V, input 50 ps before CLK), against 61.4 mV at the bench's two timings; no point fails | `study/window/review.py arrival` |

`study/window/review.py` runs each case at all 45 points on the netlists that `candidates.py --netlists` writes (10 fF on X, R_AND and R_OR), each point in its own ngspice process, and fails on a point that gives no value.

- `arrival` runs `benches/window.sp` with its late timing moved to a given time after CLK, or with the inputs' edges slowed to 0.5 ns or 2 ns, and judges each point as `make window` does. The early timing is left out, since it does not change. With the input before CLK the bench still counts the sense time and the delay from the input, which can only lower the OR margin and lengthen the delay, and a slow edge counts from the start of its ramp.
- `stall` runs `benches/evaluate.sp` as it stands and with the inputs rising 36 ns after CLK.
- `precharge` solves each vector at DC with CLK low, and takes the mean supply current from 1 ms to 1.9 ms of a precharge that follows a 50 ns evaluate of the same vector. A metastable solution at DC would differ from the settled state.

`tests/test_review.py` runs all three on behavioural cells: margins and delays against closed forms at three arrivals and edges, a margin past its limit in every arrival case, the mean current of a late input against its share of the evaluate, vector currents in precharge against their values, a node that floats in precharge so that the DC and settled figures differ, the greatest cell in both orders, and netlists that are missing or whose runs stop early.

The arrival case, run on 2026-12-21 (`python -m study.window.review arrival`):

| late input after CLK, edge | least AND margin (mV) | at | least OR margin (mV) | at | greatest delay (ns) | at | points failing |
|---|---|---|---|---|---|---|---|
| -0.2 ns, edge 0.1 ns | 61.4 | sf, -40 C, 1.60 V | 186.3 | sf, 125 C, 1.60 V | 4.13 | ss, -40 C, 1.60 V | 0 |
| -0.1 ns, edge 0.1 ns | 60.4 | sf, -40 C, 1.60 V | 187.4 | fs, 125 C, 1.60 V | 4.03 | ss, -40 C, 1.60 V | 0 |
| -0.05 ns, edge 0.1 ns | 56.4 | sf, -40 C, 1.60 V | 178.6 | fs, 125 C, 1.60 V | 3.98 | ss, -40 C, 1.60 V | 0 |
| +0 ns, edge 0.1 ns | 57.4 | sf, -40 C, 1.80 V | 165.9 | fs, 125 C, 1.60 V | 3.94 | ss, -40 C, 1.60 V | 0 |
| +0.05 ns, edge 0.1 ns | 61.3 | sf, -40 C, 1.60 V | 164.8 | fs, 125 C, 1.60 V | 3.93 | ss, -40 C, 1.60 V | 0 |
| +0.1 ns, edge 0.1 ns | 61.3 | sf, -40 C, 1.60 V | 164.9 | fs, 125 C, 1.60 V | 3.93 | ss, -40 C, 1.60 V | 0 |
| +0.2 ns, edge 0.1 ns | 61.3 | sf, -40 C, 1.60 V | 164.9 | fs, 125 C, 1.60 V | 3.93 | ss, -40 C, 1.60 V | 0 |
| +36 ns, edge 0.5 ns | 59.4 | sf, -40 C, 1.80 V | 167.8 | fs, 125 C, 1.60 V | 4.23 | ss, -40 C, 1.60 V | 0 |
| +36 ns, edge 2 ns | 64.3 | ss, -40 C, 1.60 V | 154.1 | fs, -40 C, 1.95 V | 5.28 | ss, -40 C, 1.60 V | 0 |

The least AND margin falls by 5.0 mV with the input 50 ps before CLK, and the latch resolves at every arrival. The 2 ns edge lengthens the greatest delay to 5.28 ns and lowers the least OR margin to 154.1 mV, since the bench counts the delay and the sense time from the start of the ramp, 1 ns before the input reaches half the supply.

The reviewer also advised adding timings around CLK and slower edges to the window bench. The window rows keep the architecture's two timings, and the arrival case stands beside them in the study. It has not been run on an extracted netlist, since the third circuit is not drawn; `--netlists build/extracted` runs it on the drawn cells.

Its other decks held on the reviewed candidate. A triangular pulse of 40% of the supply on every low input kept Y under 0.3% of the supply at ff, fs and tt (60% read 1, three times the specification's pulse). CLK and the late input slowed to 30 ns edges kept Y under 0.3%. Vector 11 with B anywhere from 0.5 ns before to 2 ns after the strobe rose in 0.18 ns to 0.22 ns from B. A 500 ns evaluate at ff, sf and fs, 125 C, kept both cells' readings. Its decks of 20% pulses at five times in the evaluate, of the keeper against the both-high path, of latches started in the wrong state and of metastability (a time constant of about 0.27 ns) found no fault.

### Choice

The strobed latch with tails of 0.84/0.15 um is the third circuit. On the schematic it meets every row asked of it and holds at all 45 points of the window, and the review's four faults do not recur on it. Its 82 devices are 32 more than the drawn pair's 50, so drawing it needs the long devices and fingers of the generator, and its width is the open question of the drawing.

## Open

| item | state | what it needs |
|---|---|---|
| window_and2_mismatch, window_or2_mismatch | fail on the drawn pair, see Results; the third circuit meets them on the schematic | the third circuit drawn, with long devices and fingers |
| width | 61 sites, tapless; the case of `tests/test_tracks.py` that fits the widest cell between taps is a listed miss (expected failure) | taps at the same x in every row and a template of two or four rows (architecture, "Size") |
| keeper_dynamic | fails at 66.5% on the drawn pair, see Keeper; the third circuit meets it on the schematic | the third circuit drawn |
| evaluate_current2 | 107.0 uA on the drawn pair, see Evaluate current; the third circuit meets it on the schematic | the third circuit drawn |
| matched group | X, R_AND and R_OR carry different extracted capacitance (see Whole table), and the offset carries the difference | the placement work of the dense pair |
| review cases on the drawn third pair | run on the schematic only, see Review | the third circuit drawn, then `study/window/review.py CASE --netlists build/extracted` |

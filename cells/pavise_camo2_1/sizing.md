# Sizing of the two-input camouflaged domino gate

pavise_camo_and2_1 and pavise_camo_or2_1 share one netlist. Only the six pass devices change model, nfet_01v8 in the AND cell and nfet_01v8_lvt in the OR cell, at the same width and length. Every other device below is the same in both cells. The netlists are `cells/pavise_camo_and2_1/pavise_camo_and2_1.cdl` and `cells/pavise_camo_or2_1/pavise_camo_or2_1.cdl`.

## Devices

| device | model | drain, gate, source | W (um) | L (um) | count |
|---|---|---|---|---|---|
| header_1 to header_3 | nfet_01v8_lvt | header, CLK, VPWR | 1.15 | 0.15 | 3 |
| pass_full_a | camouflaged | full, A, header | 0.42 | 0.15 | 1 |
| pass_full_b | camouflaged | X, B, full | 0.42 | 0.15 | 1 |
| pass_a1, pass_b1 | camouflaged | cascade_a (cascade_b), A (B), header | 0.42 | 0.15 | 2 |
| pass_a2, pass_b2 | camouflaged | X, cascade_a (cascade_b), header | 1.15 | 0.15 | 2 |
| discharge_x, discharge_full, discharge_a, discharge_b | nfet_01v8_lvt | X (full, cascade_a, cascade_b), clock_bar, VGND | 0.42 | 0.15 | 4 |
| clock_n | nfet_01v8_lvt | clock_bar, CLK, VGND | 0.42 | 0.15 | 1 |
| clock_p | pfet_01v8 | clock_bar, CLK, VPWR | 0.42 | 0.15 | 1 |
| precharge | pfet_01v8 | D, CLK, VPWR | 0.42 | 0.15 | 1 |
| sense_1, sense_2 | nfet_01v8_lvt | D, X, foot | 1.15 | 0.18 | 2 |
| foot | nfet_01v8_lvt | foot, CLK, VGND | 1.15 | 0.15 | 1 |
| keeper_lower, keeper_middle, keeper_upper | pfet_01v8_hvt | D to keep to keep2 to VPWR, gate Y | 0.42 | 0.15 | 3 |
| output_n | nfet_01v8_lvt | Y, D, VGND | 0.42 | 0.15 | 1 |
| output_p | pfet_01v8 | Y, D, VPWR | 0.84 | 0.15 | 1 |

The cell has 24 devices, 18 in the n row and 6 in the p row. nfet bodies are on VNB and pfet bodies on VPB.

The header is low-Vth so that the first cascade device, not the header, limits the level of cascade_a. X then differs between the personalities by two threshold differences instead of one, which roughly doubles the gap between the AND and OR levels of X. Three headers in parallel charge the header node fast enough to leave the OR cell some margin within a 6 ns step at tt. With one header it does not rise in time.

The first cascade devices and the full branch are at minimum width, and the second cascade devices are at the widest single device. Narrow first devices lower X of the AND cell more than that of the OR cell. A narrow full branch keeps the capacitance of node full small, since it loads X whenever B alone is high.

The sense devices are low-Vth, because with standard devices the switching point at tt lies above X of the OR cell. They are drawn at 0.18 um, because the longer gate makes the switching point rise from tt to ff, which the ff corner needs. At 0.15 um the AND cell rises within the step at ff. The keeper is three hvt devices in series, the weakest keeper at the standard gate length, which keeps the switching point as low as the OR cell needs.

Every nfet that is not a pass device is low-Vth, so the OR cell has no standard nfet and the lvtn band covers its whole n row. In the AND cell the six pass devices are the only standard nfets, and Magic requires 0.36 um between their gates and any low-Vth gate (lvtn.3a), and 0.415 um in the source-drain direction (lvtn.3b). The hvt keeper likewise needs 0.36 um to the other pfet gates (hvtp.4), for which the p row has room.

## Results

The table below was printed by `python3 cells/pavise_camo2_1/sizing.py` on 2026-12-20. Each corner simulates both cells through nine vectors (AB = 00 10 01 11 10 00 11 01 00), each a 6 ns precharge followed by a 6 ns evaluate, with inputs set during precharge, 80 ps edges and 5 fF on Y. A vector passes when Y is below 10% of the supply at the end of precharge and within 10% of the correct rail at the end of evaluate. X is read at the end of evaluate, as the highest value over repeated vectors in the AND cell and the lowest in the OR cell. Supply currents are averages over the last nanosecond of the phase. The last two columns come from a separate 500 ns evaluate with A high and B low in each cell. The deck runs at `.option reltol=1e-5`. At ngspice's default tolerance the same runs gave the same verdicts in both tables, and no X level moved by more than 1 mV.

| corner | AND 00 10 01 11 | OR 00 10 01 11 | X AND 10 01 11 (V) | X OR 10 01 11 (V) | OR 10 delay (ns) | precharge 11 AND, OR (nA) | evaluate max AND, OR (uA) | AND 10 over 500 ns |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass pass pass pass | pass pass pass pass | 0.570 0.569 1.028 | 0.694 0.691 1.152 | 3.75 | 10.9, 8.8 | 3.16, 0.26 | rises at 54.4 ns, X 0.837 V at 500 ns |
| ss_100C_1v60 | pass pass pass pass | pass FAIL FAIL pass | 0.425 0.420 0.822 | 0.589 0.583 0.938 | 17.51 | 16.5, 13.5 | 0.28, 3.55 | rises at 219.4 ns, X 0.705 V at 500 ns |
| ff_n40C_1v95 | pass pass pass pass | pass pass pass pass | 0.668 0.674 1.176 | 0.899 0.894 1.319 | 0.64 | 5.9, 5.6 | 24.38, 0.08 | rises at 10.5 ns, X 0.919 V at 500 ns |
| sf_025C_1v80 | pass FAIL FAIL pass | pass pass pass pass | 0.700 0.704 1.133 | 0.873 0.865 1.255 | 0.64 | 10.6, 11.3 | 0.14, 0.10 | rises at 2.4 ns, X 0.992 V at 500 ns |
| fs_025C_1v80 | pass pass pass pass | pass FAIL FAIL pass | 0.428 0.423 0.920 | 0.625 0.623 1.047 | 60.91 | 13.0, 10.9 | 0.10, 2.74 | low, Y max 0.002 V, X 0.681 V at 500 ns |

The logic holds at tt and ff. At ss and fs the OR cell reads 0 for a single high input, and at sf the AND cell reads 1. Once the OR cell has switched, the sense devices pull X down through their gate-drain capacitance, so its X in the table is a little below the level it would reach otherwise.

No fixed switching point can pass all five corners. X follows the supply and the nfet corner, while the switching point of the sense stage is set by the sense nfet against the keeper and moves the other way at sf and fs. X of the OR cell at ss (0.58 V) lies below X of the AND cell at sf (0.70 V) and at ff (0.67 V). The margins at the passing corners are small. At tt the OR cell rises 3.75 ns after CLK, and at ff the AND cell with one input high rises 10.5 ns after CLK, against the 6 ns step.

With both inputs high during precharge the header is off, and the supply current is the leakage of the three low-Vth headers into the discharged branches (5.6 nA to 16.5 nA). During evaluate, the AND cell with one input high leaves X near the switching point, so the keeper holds D against partly conducting sense devices and draws up to 24 uA at ff until Y rises. The OR cell at ss and fs draws 3.6 uA and 2.7 uA for the same reason. The remaining evaluate currents, below 0.3 uA, come from X and the cascade nodes still charging, and they decay through the evaluate.

Through a 500 ns evaluate with one input high, Y of the AND cell rises at every corner except fs, because X keeps rising by subthreshold conduction. These runs use the schematic without wiring capacitance, and signoff simulates the extracted netlist.

## On the extracted netlist

The same deck was run on the netlists that `signoff extract signoff/pavise.toml` writes from the generated layout, with `python3 cells/pavise_camo2_1/sizing.py --extracted` on 2026-12-20. The extracted netlists carry the wiring capacitance (26.8 fF in all) and the junctions of the drawn diffusion, which the CDL leaves out.

| corner | AND 00 10 01 11 | OR 00 10 01 11 | X AND 10 01 11 (V) | X OR 10 01 11 (V) | OR 10 delay (ns) | precharge 11 AND, OR (nA) | evaluate max AND, OR (uA) | AND 10 over 500 ns |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass pass pass pass | pass FAIL FAIL pass | 0.491 0.472 1.001 | 0.659 0.645 1.125 | 9.76 | 2.9, 0.4 | 0.74, 12.22 | rises at 160.3 ns, X 0.759 V at 500 ns |
| ss_100C_1v60 | pass pass pass pass | pass FAIL FAIL pass | 0.334 0.315 0.784 | 0.493 0.472 0.901 | 48.42 | 6.4, 6.4 | 0.25, 0.88 | low, Y max 0.007 V, X 0.636 V at 500 ns |
| ff_n40C_1v95 | pass pass pass pass | pass pass pass pass | 0.607 0.591 1.153 | 0.826 0.809 1.299 | 1.47 | 0.3, 0.1 | 8.51, 0.18 | rises at 32.9 ns, X 0.851 V at 500 ns |
| sf_025C_1v80 | pass pass pass pass | pass pass pass pass | 0.602 0.595 1.107 | 0.807 0.792 1.228 | 1.26 | 0.8, 0.8 | 18.16, 0.20 | rises at 6.4 ns, X 0.912 V at 500 ns |
| fs_025C_1v80 | pass pass pass pass | pass FAIL FAIL pass | 0.346 0.329 0.889 | 0.526 0.506 1.019 | 214.74 | 1.6, 2.2 | 0.20, 0.46 | low, Y max 0.005 V, X 0.621 V at 500 ns |

The parasitics slow the charging of X, so that after extraction the OR cell fails at tt as well, while the AND cell passes at all five corners. signoff's logic check gives the same verdicts. Lowering the switching point to rescue the OR cell at tt makes the AND cell at sf rise inside the step, because its X at sf (0.60 V) is close to that of the OR cell at tt (0.66 V). The skewed sense stage therefore stays as sized here, and the OR cell's logic at tt, ss and fs is on the pending list until the window study replaces the fixed switching point.

## Rerunning

`python3 cells/pavise_camo2_1/sizing.py` runs the five corners in parallel, one ngspice process each, in `build/sizing/CORNER/`, and exits with status 1 when a vector fails. With `--extracted` it simulates `build/extracted/` instead, in `build/sizing/extracted/CORNER/`. Corner names may be given as arguments. The deck can also be run alone with `ngspice -b` from any folder that holds a `corner.spice` (the `.lib` line, `.temp` and `.param vdd`), a `netlist.spice` that includes the two cells and a `.spiceinit` with `set num_threads=1`.

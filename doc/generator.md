# Generator

`pavise --template tech/template.toml --out DIR STICK` draws one Magic layout for each personality of a stick file. The placer lays diffusion, contacts, gates, wells and implant hints from the stick's columns; the router then joins the nets on li1 and met1 over the template's track grid. Every rule that either obeys is a rule of `tech/template.toml` and carries the kit's rule name.

## Gate contacts

Each gate column gets one poly contact on a track row between the n and p diffusions. An n and a p device in one column that share a gate net share one contact; otherwise each has its own, the n device's below the p device's. The contacts are assigned by a search over the rows, n contacts from the lowest row up and p contacts from the highest row down.

| limit | value (um) | rule |
|---|---|---|
| poly pad around the licon | 0.27 wide, 0.33 tall | licon.1, licon.8, licon.8a |
| licon to n diffusion | 0.19 | licon.14 |
| licon to p diffusion | 0.235 | licon.9 |
| pad to pad and to a neighbouring gate | 0.21 | poly.2 |

Two pads centred on neighbouring columns, 0.46 um apart, leave 0.19 um between them, under poly.2. Centred pads of neighbouring columns therefore stand two track rows apart, and crossed gates (an n and a p device of one column on different nets, with their neighbours' gates crossed over them) need four contact rows, each two tracks above the last, between the diffusions of a pair of columns. When no centred assignment exists, the search runs again with each pad free to step 0.02 um left or right of its gate, the least step that gives poly.2. Pads of neighbouring columns may then stand one track row apart. A cell whose contacts fit centred is drawn as it was before the step existed.

The crossed transmission-gate pair of `tests/cases/generator/transmission-mux2.stick` (nfet and pfet in two neighbouring columns, gates crossed) places and routes at every width of the table below in the ctest case "the transmission-gate pair places and routes at every width of the review's table". With centred pads only, seven of these twenty placed.

| nfet W (um) | pfet W 0.70 | 0.80 | 0.90 | 1.00 | 1.15 |
|---|---|---|---|---|---|
| 0.42 | places | places | places | places | places |
| 0.55 | places | places | places | places | places |
| 0.65 | places | places | places | places | places |
| 0.76 | places | places | places | places | places |

The limit moves to four neighbouring columns of crossed gates: at nfet 1.0 um they place with pfets up to 1.105 um (five contact rows) and are refused at 1.11 um (four rows), in the ctest case "four columns of crossed gates place up to five contact rows and are refused at four". A refused cell stops with "no legal row for the gate contact of column N (gate NET); spread the columns".

## Pin landings

A block's router reaches a signal pin with an li1-to-met1 via dropped onto the pin's li1, and the cell's LEF writes the met1 of every signal net as obstruction (`views/pins.tcl`). One li1 node of each input and output is therefore a landing: no met1 of the cell on the node, no via on it or on the nodes one track above and below, since a via's met1 pad (0.29 by 0.23 um: ct.1, m1.4 and m1.5) keeps 0.14 um from other met1 (m1.2). The router first routes without landings and takes for each signal net the terminal node nearest the middle track that the wires left free. A net left without one gets its landing kept before routing, on the node where the last routing put the fewest met1 nodes and vias that a landing must not have, and the cell is routed again, until every signal net has one. When that routing fails, the net last given a landing moves to its next node. The label of the port stands on its landing. A port whose every node lies under met1 or within its spacing stops with "port NET has no li1 node with a free met1 landing above it".

| case (ctest) | what it holds |
|---|---|
| every signal pin of the library cells keeps a via landing clear of the cell's met1 | the pad on each label of the pair, the inverter, the latch and the clock gate clears every met1 shape by m1.2 |
| a landing takes the node whose neighbour met1 just clears the via pad | a met1 wire 0.17 um wide on the next track leaves the landing |
| a pin whose every node lies under met1 or within its spacing is refused | at 0.18 um it does not |
| a landing that blocks the routing moves to the net's next node | the pair's devices as the fault header_left_out moves them (`tests/cases/generator/landing-moves.stick`): Y's first four landings leave the cell unroutable, and its fifth routes |

The landings moved the labels of the pair and the inverter, and rerouted pavise_latch_high_1 and pavise_clock_gate_4, whose D and GATE lay under met1 of other nets. The latch's D to Q delay at tt, 0.15 ns and 0.006 pF, went from 0.2969 ns to 0.3050 ns (`doc/kit_comparison.md`).

## Router cases

`make router` draws each stick of `tests/cases/router/` and prints the share that routes. With the pair in, `make router` prints 7 of 8 cases routed (87.5%); crossing_rows does not route (net a2), and stays in as a listed miss.

# Generator

`pavise --template tech/template.toml --out DIR STICK` draws one Magic layout for each personality of a stick file. The placer lays diffusion, contacts, gates, wells and implant hints from the stick's columns; the router then joins the nets on li1 and met1 over the template's track grid. Every rule that either obeys is a rule of `tech/template.toml` and carries the kit's rule name.

## Stick files

A stick file is TOML. Lengths are in um on the template's 0.005 um grid. A complaint names the file and the line.

| table | key | meaning |
|---|---|---|
| `[cell]` | `inputs`, `outputs` | signal ports, in port order; the ports run inputs, VGND, VNB, VPB, VPWR, outputs |
| | `class` | LEF class, CORE unless given |
| | `sites` | width in sites; as narrow as the columns allow unless given |
| | `well_ports` | false for a cell that ties its wells to the rails (the tap cell) |
| `[[personality]]` | `name` | the drawn cell's name; the first personality is the reference |
| | `camo` | svt or lvt, the class that the camo devices take in this personality |
| `[[device]]` | `name` | unique in the file |
| | `row` | n or p |
| | `column` | first gate column, 2 or more; gate column N lies on the boundary between sites N - 1 and N |
| | `gate`, `source`, `drain` | nets |
| | `width` | width of one finger |
| | `length` | gate length, in steps of 0.01 um |
| | `vth` | svt, hvt (p only), lvt or camo (n only) |
| | `fingers` | parallel fingers sharing diffusion, 1 unless given |
| `[[tap]]` | `row`, `track` | a substrate tap (n row) or well tap (p row) on a site's track |

Devices in neighbouring columns share diffusion and one contact stack where their nets meet. One empty column between them gives two contact stacks of the shared net; two empty columns break the diffusion.

The loader refuses a device left of column 2, a width below difftap.2 or beyond the template's diffusion band, a length below poly.1a or in odd steps of the grid, a low-Vth device below the model's minimum, a finger count below 1, a device whose columns overlap another's in its row, and a camo device in a file whose personalities set no camo class.

## Long devices and fingers

A gate whose length a contacted column cannot hold spans as many columns as its length needs: N columns hold a gate of up to 0.46 N - 0.17 - 2 x 0.055 um between its contact stacks (licon.1, licon.11).

| columns | longest gate (um) | gate centre |
|---|---|---|
| 1 | 0.18 | on the site boundary |
| 2 | 0.64 | on the track between the columns |
| 3 | 1.10 | on the middle site boundary |

The device's diffusion contacts stand on the tracks left of its first column and right of its last, shared with its neighbours as for any device. Its gate contact stands on the gate's centre on a track row between the diffusions. A contact on a site boundary takes an li1 pad over the two tracks beside it; a contact on a track takes a pad on that track, 0.33 um wide, which encloses the contact by li.5 and meets li.6. The lvtn and hvtp bands enclose a long gate as any other (lvtn.4b, hvtp.3). Two gates of 0.5 um on two columns each, with one contact stack between, stand 0.42 um apart, past lvtn.3b (0.415 um), so a long camouflaged device needs no empty column beside a long plain one; gates of one column do.

`fingers = N` draws N devices of the given width and length side by side from the first column, each as many columns wide as its length needs, with source and drain alternating so that neighbouring fingers share a contact stack. An odd count has the source at one end and the drain at the other; an even count has the source at both ends. Each finger has its own gate contact; an n and a p finger on one centre with one gate net share it, and the router joins the fingers' gates, sources and drains as any other terminals.

Neighbours of unequal width need the wider diffusion to reach poly.7 beyond its gate while keeping poly.4 from the narrower gate. Gates of one column at 0.46 um never leave that room; long gates may: two 0.5 um gates centred 0.92 um apart leave 0.345 um.

| case (ctest) | what it holds |
|---|---|
| a gate spans as many columns as its length and the contact rules need | 0.5 and 0.64 um span two columns, 0.66 and 1.0 um three (`tests/cases/generator/long-devices.stick`) |
| a long gate is centred on the columns it spans | channel centre, width and length of every device of the same case |
| long devices share diffusion with their neighbours and keep licon.11 and poly.7 | one contact stack between each pair of neighbours; every diffusion contact 0.055 um from every gate; diffusion 0.25 um beyond each gate |
| a long gate's contact stands on its centre, on a track with li1 enclosing it by li.5 | the four gates of two columns take a one-track pad of at least li.6 |
| HVTP covers long high-Vth gates by hvtp.3 and clears the gate beside them | a 0.5 um hvt pfet beside a 0.5 um svt pfet with one contact stack between |
| LVTN covers long folded camo gates by lvtn.4b and keeps lvtn.3b from the plain gate beside them | `tests/cases/router/long_folded_camo.stick`, both personalities |
| fingers share diffusion with source and drain alternating, and the router joins them | three n and four p fingers (`tests/cases/router/folded_device.stick`) |
| a long device places and routes with one to four fingers | 0.5 um n and p gates, 1.0 um wide |
| long neighbours of unequal width place while the wider diffusion keeps poly.7 | lengths 0.59 and 0.60 um leave 0.25 um and place; 0.59 and 0.61 um leave 0.245 um and are refused |
| the two personalities differ only in the camouflaged channels and the LVTN hint | the library pair and the long folded camo case |
| a length in odd steps of the grid is refused, a finger count of zero is refused, a device in a column of its long neighbour's gate is refused, fingers that reach a neighbour's column are refused | each at its file and line |

`make personality` draws the long folded camo case to GDS beside the library and XORs its two personalities on every layer but lvtn.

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

`make router` draws each stick of `tests/cases/router/` and prints the share that routes. On 2026-12-21, with the long and folded cases in, it printed 10 of 11 cases routed (90.9%); crossing_rows does not route (net a2), and stays in as a listed miss.

| case | what it holds | sites |
|---|---|---|
| long_device | a domino AND2 with a two-column foot and a three-column keeper, each sharing diffusion with its neighbours | 10 |
| folded_device | a buffer whose output stage has three n and four p fingers | 10 |
| long_folded_camo | a 0.5 um svt foot beside two camouflaged pass devices of two 0.5 um fingers each, with one contact stack between the foot and the first pass device; two personalities | 17 |

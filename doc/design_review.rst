Design review
=============

The design review of the architecture found R1 to R13 in its first round and R14 to R18 in its second, on the replica comparator. A second reading of the plan and the specification, without simulation, found S1 to S3. The third round, on the strobed latch, found T1 to T5, and the review of the third circuit's candidate found U1 to U4. Each finding is one row below. The last column names what covers it in the repository today: a test, a check of ``signoff`` in the run of ``bash .ci/run``, or a row of ``signoff/pending`` that stays until the part that answers it lands.

The severities are these.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - severity
     - meaning
   * - blocks function
     - a cell or the block computes a wrong value, or draws current it must not
   * - blocks the block
     - the block cannot be placed, routed or clocked as planned
   * - blocks sign-off
     - a check fails on a correct design, or cannot run in CI
   * - hides a fault
     - a faulty design passes every check
   * - weakens a figure
     - a reported figure does not measure what its row claims

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - label
     - failing case
     - severity
     - fix
     - covered today by
   * - R1
     - X moves with the supply about four times as fast as a ratioed switching point, so a gate centred at 1.80 V reads the wrong function at ss_100C_1v60 and ff_n40C_1v95.
     - blocks function
     - The window rows hold at 1.60, 1.80 and 1.95 V, ``make window`` covers all three supplies, and the sense stage tracks the supply through the replicas.
     - The window rows run in signoff at 1.60, 1.80 and 1.95 V at sf and fs on the extracted netlists, and all 18 points hold (``doc/window.md``, signoff run of 2026-12-20): the replicas follow the supply. ``make window`` runs all 45 points of the five corners, and its run of 2026-12-20 held at every one (``doc/window.md``, Whole table).
   * - R2
     - An OR gate whose X sits just above its switching point passes the margin while Y rises hundreds of nanoseconds late, and three domino levels do not fit one evaluate.
     - blocks the block
     - The block clock is 1 MHz to 10 MHz, a chain holds at most four domino stages, and each stage has 12 ns from the later of CLK and its last input to Y, held by the stage delay rows.
     - Row stage_delay2 runs in signoff (``benches/window.sp``) and holds at 1.1 to 5.4 ns over the 18 points (``doc/window.md``, signoff run of 2026-12-20). The keyed match block chains four domino stages in one evaluate of its 10 MHz clock, and ``make block-sim`` passes every key with the models' path delays from the Liberty (``doc/block.md``). ``make block-flow`` places and routes the block in CI, and signoff's routed check passes on it (``doc/block.md``, "Place and route").
   * - R3
     - A gate centred at ss and ff passes CI, while its OR margin at fs and its AND margin at sf are over 100 mV worse.
     - hides a fault
     - sf_025C_1v80 and fs_025C_1v80 are corners of the locked limits, and the window rows run there.
     - The locked limits, whose five corners signoff's logic check runs for every cell, and the window rows, which run at sf and fs in every CI run and hold there (``doc/window.md``).
   * - R4
     - A tapless cell cannot be checked between taps or routed without a tap, and a gap of one or two sites leaves n-wells closer than the kit allows.
     - blocks sign-off
     - pavise_tap_1 and pavise_fill_1 are drawn with the first cells.
     - signoff's drc check, which places row cells between taps, and its abutment check.
   * - R5
     - An input latch on the inverted gated clock is still open when the domino starts to evaluate, so a falling input leaves Y wrongly high, and rise-only arcs never time it.
     - blocks function
     - Each domino input has setup and hold against the rising CLK for a falling input, and the block's STA times both latch races at the three Liberty corners.
     - The Liberty gives each input of the pair a setup and a hold against CLK rising for a falling input at the three corners, and the specify blocks carry them (``doc/characterisation.md``, "Domino cells"). signoff does not simulate them, since the precharge condition lets no input fall in evaluate, so the FallingInput cases of ``tests/test_domino.py`` run a setup of the OR cell and a hold of the AND cell, each against single runs 15 ps to either side. ``make block-sta`` times both races at the three corners, and ``make block-sta-routed`` again with the routed wires' SPEF (``doc/block.md``, "Static timing"). With the input latches on the inverted gated clock, as this finding describes, the input race failed by 0.16 to 0.33 ns, so they take the inverted block clock, and both races pass.
   * - R6
     - With rip-up off, ``make router`` only prints a lower completion, and with a Verilog model that keeps Y on a falling input the block simulation still passes every key.
     - hides a fault
     - A ctest case routes only with rip-up, and ``make cell-sim`` drops an input while CLK is high and expects X on Y.
     - Router part: the fault ``router_without_rip_up``, caught by the ctest case "rip-up is needed to complete" in signoff's faults check. Model part: the fault ``model_keeps_y``, which keeps Y on a falling input in both domino models and fails ``make cell-sim`` in signoff's faults check, while ``make block-sim`` still passes on it (``doc/block.md``).
   * - R7
     - Inputs from transparent latches stay high through precharge while the discharge devices hold the cascades low, so a gated-off block draws a static current that depends on the personality.
     - blocks function
     - A clocked header, the same device in both personalities, feeds every branch, and the precharge current of each vector is a Liberty leakage state.
     - The pair has a pfet_01v8 header on clock_bar, and row precharge_current2 passes at 22.7 nA (signoff run of 2026-12-20). The Liberty gives the supply power of each vector with CLK low and with CLK high as leakage states at the three corners (``doc/characterisation.md``, "Domino cells"), and signoff's arcs check compares the states it samples. The CLK-high states that it solves at DC are pending as ``pavise:arcs:pavise_camo_*/*/leakage/*&CLK`` (tool), with the EvaluateCurrent case of ``tests/test_domino.py`` in their place.
   * - R8
     - Pins on a 0.34 um grid in x land at 23 different offsets from the block's 0.46 um tracks, and a contacted gate pitch needs about 0.43 um.
     - blocks the block
     - The cell grid is 0.46 um on the site tracks by 0.34 um on the row tracks, pins sit on both, and ``tech/pavise_tracks.tcl`` publishes the track set.
     - The ctest case "the camo cell routes and labels every logic port on a grid node", ``tests/test_tracks.py`` (pins on li1 track crossings in every flip under the published tracks in OpenROAD), and signoff's lef check.
   * - R9
     - One ngspice process for each table point loads the kit's models about 1,100 times a corner, which takes about 90 minutes for two corners on 2 cores.
     - blocks sign-off
     - One ngspice process covers a whole table or bisection, and CI prints each stage's time.
     - ``make liberty`` runs each delay table, each setup, hold and pulse-width search and each cell's leakage states in one ngspice process, 132 processes for the five logic cells at three corners on one pool of workers (``doc/characterisation.md``). A domino cell's CLK rise and fall share a process, and its falling-input searches start each point from a prediction out of the points before. Each deck holds the lines of its corner's section of the kit's model library, since a ``.lib`` line made ngspice read the files of every section, about 10 s a process. ``.ci/run`` prints the time of each stage, characterisation included; the README's section "CI time" gives them on 2 and 8 cores.
   * - R10
     - Sixteen row cells give 528 junctions, above the 500 that signoff lays outside a release, so some pairs are never checked in CI.
     - hides a fault
     - One filler width, fourteen row cells, and at most 15 row cells a configuration.
     - signoff's abutment check, which lays every pair of the four row cells drawn today in every flip.
   * - R11
     - Magic grows lvtn, hvtp and the select layers from the device types, so the template's bands never reach the GDS and the band clearances fall short by the growth.
     - blocks sign-off
     - The .mag writer writes the bands as Magic mask hints, and lvtn covers only the columns of low-Vth devices: the OR replica in both personalities and the pass devices in the OR one, so the personalities differ in lvtn over the pass devices alone.
     - ``tests/test_views.py``: LibraryHints (each band in the GDS that Magic writes), PairHints (the OR personality adds lvtn to the AND one) and HintCases (both on planted cases). signoff's abutment check. ``make personality``, run by ``make test``, XORs the two personalities' GDS on every layer but lvtn and finds them equal (``checks/personality.py``, tested by ``tests/test_personality.py``), and the fault ``licon_moved`` fails it in signoff's faults check.
   * - R12
     - Read literally, the glitch limit covers GCLK's own rise after CLK rises and fails at every corner.
     - blocks sign-off
     - The window runs from GCLK settled after CLK rises until CLK falls, with GATE moved from just past the hold time.
     - ``benches/glitch.sp`` opens the latched-high window at GCLK's 50% crossing plus its 10% to 90% rise time and closes it at CLK's 50% fall, and moves GATE from 20 ps past the hold time that it bisects. Row gate_glitch passes in signoff's spec check at 1.23% to 2.07% of the supply (``doc/cells.md``), and the fault ``clock_gate_latchless`` fails it in the faults check. ``tests/test_glitch.py`` checks the deck on behavioural clock gates.
   * - R13
     - Against a reference that rises with X, the lowest constant X that flips Y comes out near zero, so a gate that holds 90 to 160 mV on both sides shows a negative AND margin.
     - weakens a figure
     - Each margin is the largest shift of X's own waveform toward the wrong side that the gate tolerates, with X forced by a source.
     - ``benches/window.sp`` forces X of each cell to its own recorded waveform plus a bisected shift through a source; ``tests/test_benches.py`` checks the margins against behavioural cells with known thresholds.
   * - R14
     - The comparator balances currents, so its decision point sits off the midpoint of R_AND and R_OR by an offset that moved from -50 mV at sf to +89 mV at fs, and fs failed at 1.60 V. Wiring that differs between X and a replica adds 15 to 25 mV.
     - blocks function
     - Two equal pairs summed crosswise, the offset reported beside the margins, and X, R_AND and R_OR drawn as one matched group whose extracted capacitances ``make window`` reports. The margins, offset included, stay the gate.
     - The pair has two equal pfet pairs summed crosswise into a symmetric load, and ``benches/window.sp`` prints both offsets: -78.0 to +63.2 mV on the extracted netlists at sf and fs (``doc/window.md``). A hold gate keeps X and the replicas discharged until an input rises, so that the inputs' unequal coupling into their wires does not lift one of them. X, R_AND and R_OR are not yet a matched group; ``make window`` reports their extracted capacitances (``doc/window.md``, Whole table).
   * - R15
     - At minimum sizes 2 of 30 mismatch samples read 1 in the AND cell, while CI ran the window rows without samples.
     - hides a fault
     - Locked rows at tt_025C_1v80 with 30 samples: the mean less three standard deviations of each margin must be at least 1 mV.
     - The mismatch rows run in signoff with 30 samples and fail: -212.1 mV and -114.5 mV (signoff run of 2026-12-20, ``doc/window.md``), pending as ``pavise:spec:window_and2_mismatch`` and ``pavise:spec:window_or2_mismatch``; the three-input pair's are pending with that cell.
   * - R16
     - At the rise of CLK, X and both replicas start at 0 V and an enabled comparator decides on its offset alone. Y can rise to 0.8 V and fall back, which passes the AND margin while the next stage's both-high path discharges its D for good.
     - blocks function
     - The AND margin requires Y below 10% of the supply at every moment of the evaluate, and the comparator must not decide before the replica gap opens.
     - ``benches/window.sp`` fails the AND margin on any Y above 10% of the supply from the start of the run to the end of the 500 ns evaluate, with X shifted from the start. The comparator's diodes stay on through evaluate, its tails never switch, and the hold gate keeps X and the replicas at 0 V until an input rises, so it settles before an input enables it (``doc/window.md``).
   * - R17
     - With the header left out, a high input draws tens of uA in precharge while evaluate is unchanged, and Liberty characterised from that netlist agrees with it. A both-high path of A and B alone also fights the precharge pfet while latched inputs are high.
     - hides a fault
     - Locked rows precharge_current2 and precharge_current3 hold the supply current under 100 nA with CLK low and every input high at ff, 125 C and 1.95 V, and the header fault names them. The both-high path pulls D through the comparator's clocked foot.
     - Row precharge_current2 passes in signoff at 22.7 nA (``benches/precharge.sp``), and the fault ``header_left_out`` (the header's gate on VGND, so it stays on through precharge) fails it in signoff's faults check. The both-high path ends on the clocked foot. ``pavise:spec:precharge_current3`` waits for the three-input pair.
   * - R18
     - At least 27 nfets must sit in the p-well and a low-Vth device cannot share diffusion with one of another threshold, so one n row needs 31 sites for the two-input gate, which is more than tapcell leaves between taps in the first and last rows at the platform's 14 um (README, "Using the library in a block").
     - blocks the block
     - A second n device row below the well edge, or the cell's own well and substrate taps and no place in the first and last rows. lvtn covers only the columns of low-Vth devices.
     - Pending rows ``plan:width:pavise_camo_and2_1`` and ``plan:width:pavise_camo_or2_1``. ``tests/test_tracks.py`` measures the gaps between taps at 14 um and at 14.72 um.
   * - S1
     - The window and delay rows fixed no input time, so a reference that starts at CLK meets an X that started up to 36 ns later, about 52 mV per follower further at 125 C, and a first-stage gate's delay had no start.
     - weakens a figure
     - The OR margin and the stage delay are measured with every input high before CLK rises (delay from CLK) and with the last input 36 ns after CLK, and the worse is reported.
     - ``benches/window.sp`` runs every vector with the inputs high before CLK and with the last input 36 ns after CLK and reports the worse, with the delay from the later of CLK and the last input; ``tests/test_benches.py`` checks the delay against an RC of known time constant.
   * - S2
     - ``make test`` runs neither ``make personality`` nor ``make window``, so a licon moved in one personality or a negative margin outside sf and fs stops nothing.
     - hides a fault
     - ``make test`` runs ``make personality``, and a release requires ``make window`` to pass on the released extracted netlists.
     - ``make test`` runs ``make personality``. ``make release-check`` runs ``make personality``, ``make window`` and ``signoff run signoff/pavise.toml --release``, and the README makes it the condition of a release. ``make window`` runs the 45 points and exits non-zero on a margin under 1 mV, an overrun or a point without a value, and held at every point in its run of 2026-12-20 (``doc/window.md``).
   * - S3
     - With a low latched level, GATE rising late in the high phase under a slow falling CLK, or just past the hold time, gives a GCLK pulse outside the measured window, which opens the output latches while the domino outputs are low.
     - blocks function
     - For a low latched level the 10% limit holds from before CLK rises until CLK has fallen and the latch has settled, and the bench also runs at the slowest characterised CLK slew.
     - ``benches/glitch.sp`` holds a low latched level from 2.5 ns before CLK rises until 2 ns after CLK's 50% fall, and runs at CLK slews of 0.1 ns and 1.5 ns, the largest index of the kit's hd tables. The characteriser's slowest input slew is also 1.5 ns (``doc/characterisation.md``). Row gate_glitch passes at both slews in signoff's spec check (``doc/cells.md``).
   * - T1
     - The replica gap at the sense time runs from 243 mV to 407 mV over the window, so a strobe from a detector on the replicas that waits for 80% of the gap at ff never fires at fs, -40 C.
     - blocks function
     - The strobe is a delay, not a detector.
     - The third circuit delays the fall of hold through four stages, two of them through long devices, into strobe_bar (``study/window/strobed.py``). ``study/window/strobe.py`` measures the gap at the strobe against the gap at the sense time at all 90 points and timings (``doc/window.md``, "Third circuit").
   * - T2
     - A delay started by an input that is already high when CLK rises runs out before CLK, so the latch decides while X and the replicas are still at 0 V.
     - blocks function
     - The delay starts at the fall of hold, the later of CLK and the first input, and covers the replicas' settling at every point of the window.
     - The delay starts at hold. ``study/window/strobe.py`` runs both input timings at every point and reports the least share of the gap at the strobe (``doc/window.md``, "Third circuit").
   * - T3
     - With A high before CLK and B rising 36 ns after it, the both-high path of the AND cell fights a latch that has already read 0, and loses at fs, 125 C, 1.60 V.
     - blocks function
     - The both-high path has its own node D_both with a keeper gated by Y, and Y is the NAND of D_sense and D_both.
     - The third circuit has D_both, its keeper and the output NAND. ``benches/window.sp`` runs vector 11 with the last input 36 ns after CLK at every point, and ``benches/keeper.sp`` takes the lower of D_sense and D_both (``doc/window.md``, "Third circuit"). The drawn pair has neither yet (``pavise:spec:keeper_dynamic``).
   * - T4
     - Long devices make the gate about 60 sites, a second n row does not fit, and current-limited tails that meet 5 uA leave 0.72 uA at sf, -40 C, 1.60 V and need a long keeper.
     - blocks the block
     - A latch that fires once in place of a continuous comparator; long devices and fingers in the generator; the pair placed in the rows between the first and last at 14.72 to 15 um.
     - The third circuit draws 0.98 uA through a 500 ns evaluate on the schematic (``benches/evaluate.sp``); row evaluate_current2 runs in signoff on the drawn pair and is pending. Long devices and fingers are the generator's open work, and the width stays in ``plan:width`` rows.
   * - T5
     - Mean less three sigma of +6 mV over 30 samples is within the 12.6 mV draw noise of the figure.
     - weakens a figure
     - The schematic is sized for at least 25 mV on both margins, and the extracted cell is sampled again.
     - The third circuit meets 25 mV on both margins on the schematic, in signoff's 30 samples (``study/window/candidates.py strobed --mismatch``) and in ``make window``'s own (``doc/window.md``, "Third circuit"). The extracted cell waits for the drawn pair (``pavise:spec:window_and2_mismatch``, ``pavise:spec:window_or2_mismatch``).
   * - U1
     - With the last input 36 ns after CLK, the candidate as first handed to the reviewer (pfet pairs of 2.0/0.5 um on tails of 0.42/1.0 um) resolved up to 19.0 ns after the strobe, so the OR cell's delay passed the 12 ns budget at 7 of the 45 points, up to 23.5 ns at sf, 125 C, 1.60 V.
     - blocks function
     - Pairs of 4.0/0.15 um on tails of 0.84/0.15 um, whose pfets conduct at the high levels of X at sf; a latch foot and high resting outputs in precharge.
     - The reviewer's delay deck, run again on the chosen netlist, gives an OR delay of at most 4.03 ns (ss, -40 C, 1.60 V) over its 180 runs, the latch resolving within 0.98 ns of the strobe, the AND cell's Y under 0.40% of the supply at 10 and 01, and vector 11 with B late rising within 0.31 ns of B. ``make window``'s command on the chosen netlist holds every one of the 45 points, with a stage delay of at most 3.93 ns (``doc/window.md``, "Third circuit").
   * - U2
     - With the last input 36 ns after CLK at ff, 125 C, 1.95 V, the reviewed candidate's latch stalled at the high levels of X and drew a mean of 15.6 uA (AND) and 6.5 uA (OR) over the 500 ns evaluate, where row evaluate_current2 allows 5 uA.
     - blocks function
     - As U1: pairs that conduct at the high levels of X, so that the latch resolves, and inner nodes that rest high, so that the pairs carry current only from the fall of hold to the strobe.
     - ``study/window/review.py stall`` runs the evaluate bench on the chosen schematic at all 45 points, with the inputs before CLK and 36 ns after it (``doc/window.md``, "Review"). Row evaluate_current2 runs in signoff on the drawn pair and is pending (``pavise:spec:evaluate_current2``).
   * - U3
     - The precharge bench solves its state with ``op``. For the reviewed candidate, whose latch outputs floated in precharge, 47 of 360 solutions (45 points, four vectors, two cells) landed on the latch's metastable point and read 237 nA to 34.5 uA, so the figure depended on where the solver started.
     - weakens a figure
     - The latch's outputs rest high through pfet_01v8_hvt devices in precharge and its foot is off, so the precharge state has one solution.
     - ``study/window/review.py precharge`` solves each of the 360 states at DC and again late in a 2 ms precharge that follows an evaluate of the same vector, on the chosen schematic (``doc/window.md``, "Review").
   * - U4
     - The window bench raises an input 8 ns before CLK or 36 ns after it, never with CLK. At ff, 125 C, 1.95 V the reviewed candidate's AND margin fell from 76.7 mV with A 8 ns before CLK to 48.1 mV with A 50 ps before CLK, and with A at CLK its latch stalled.
     - hides a fault
     - The window rows keep the two input timings of the architecture. The study runs the late input from 0.2 ns before CLK to 0.2 ns after it, and on edges of 0.5 ns and 2 ns, at every point of the window.
     - ``study/window/review.py arrival`` on the chosen schematic (``doc/window.md``, "Review"). The drawn third pair is not run yet; the same command takes its extracted netlists with ``--netlists build/extracted``.

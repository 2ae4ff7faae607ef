# Design review findings

The design review of the plan raised thirteen findings. Each is answered by a test or a run of the project. The table gives the answer and whether it exists yet.

| finding | answered by | exists |
|---|---|---|
| R1, window only at 1.80 V | window rows at 1.60, 1.80 and 1.95 V (`benches/window.sp`) and `make window` | no, window study |
| R2, no speed bound on the OR side | stage delay rows, block clock of 10 MHz | no, window study and block |
| R3, CI corners not the worst | window rows at sf_025C_1v80 and fs_025C_1v80, which are corners of `signoff/pavise.limits.toml` | corners yes, rows no |
| R4, tap and fill missing | pavise_tap_1 and pavise_fill_1 drawn with the pair; signoff's drc places every row cell between taps, and its abutment check lays them beside every other row cell | yes |
| R5, falling domino inputs never timed | domino setup and hold in Liberty, both races in the block's STA | no, Liberty and block |
| R6, faults that nothing catches | router part: the ctest case "rip-up is needed to complete" and the fault router_without_rip_up; model part: `make cell-sim` | router yes, model no |
| R7, crowbar current in precharge | circuit part: the clocked header (three nfet_01v8_lvt in parallel, the same in both personalities); precharge current as a Liberty leakage state | circuit yes, Liberty no |
| R8, grid against sites | the template's grid of site tracks by horizontal tracks; pins labelled on li1 at a grid node, checked by the ctest case "the camo cell routes and labels every logic port on a grid node" and by signoff's lef check | yes |
| R9, characterisation run count | whole tables in one ngspice process | no, Liberty |
| R10, row cells against junctions | one filler width; four row cells now, and signoff laid 36 side-by-side junctions in 10 rows (`make`, 2026-12-20) | yes |
| R11, implant bands never reach the GDS | bands written as Magic mask hints; `tests/test_views.py` checks each band in the GDS Magic writes (LibraryHints), that the OR personality adds lvtn to the AND one (PairHints), and both on planted cases (HintCases) | yes |
| R12, glitch window | glitch bench from GCLK settled to CLK falling | no, clock gate |
| R13, margins against a fixed switching point | margins as the tolerated shift of X's own waveform | no, window study |

The pair's sizing puts every nfet that is not a pass device under lvtn in both personalities (`cells/pavise_camo2_1/sizing.md`), so the AND personality carries lvtn too. The two personalities therefore differ in lvtn over the pass devices alone, and the R11 test checks exactly that difference rather than the absence of lvtn in the AND cell.

# pavise

pavise is a standard-cell library for the SkyWater SKY130 process, with the generator that draws it. Its cells serve a keyed match network built from threshold-dependent camouflaged domino gates. A camouflaged gate is drawn once and has two personalities, AND and OR, which share every shape of diffusion, poly, contact and metal and differ only in the lvtn implant over the pass devices (nfet_01v8 against nfet_01v8_lvt).

## Set-up and build

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make` | builds the generator, draws every cell, writes GDS, LEF and the extracted netlists, and runs `signoff run signoff/pavise.toml` |
| `make test` | the generator's unit tests and the Python tests, then `make` |

`bash .ci/run` installs the Debian packages below, runs `make test` with an empty HOME, prints `signoff/pending` and the time of each stage, and fails when `signoff run` fails.

Sign-off is the command `signoff`, installed on the machine (`signoff help`); the project needs it and does not repeat its checks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Cells

| cell | function | stick file |
|---|---|---|
| pavise_camo_and2_1 | camouflaged domino AND2, pass devices nfet_01v8 | `cells/pavise_camo2_1/pavise_camo2_1.stick` |
| pavise_camo_or2_1 | camouflaged domino OR2, pass devices nfet_01v8_lvt | the same stick file |
| pavise_tap_1 | n-well and substrate taps | `cells/pavise_tap_1/pavise_tap_1.stick` |
| pavise_fill_1 | one-site filler | `cells/pavise_fill_1/pavise_fill_1.stick` |

The template (`tech/template.toml`) fixes the row height and its horizontal tracks, the site pavise_site, the rails, the n-well edge, the implant bands and every design rule that the placer and router obey, each with the kit's rule name. The CDL and Verilog of each cell are written from the circuit in `cells/NAME/`.

## Other targets

| command | what it does |
|---|---|
| `make bench-generator` | draws every cell and prints the time each took |
| `make router` | prints the router's completion over its own cases in `tests/cases/router/` and lists each case that did not route |
| `make lef` | copies rebuilt LEF into `lef/` after a layout change |
| `make sizing` | reruns the sizing table of the camouflaged pair at five corners |

## Packages

| package | source | use |
|---|---|---|
| cmake, g++ (gcc 12), make, gawk | Debian | building the generator, the Makefile |
| libtomlplusplus-dev (toml++) | Debian | reading stick files and the template |
| catch2 | Debian | the generator's unit tests |
| python3 (3.11 or later, tomllib) | the machine | view scripts and tests |
| Magic, Netgen, KLayout with its Python module, ngspice | the machine | GDS and LEF, extraction, the views' tests, simulation |
| sky130A (sky130_fd_pr) | the machine, in PDK_ROOT | devices, models and rules |
| signoff | the machine | sign-off |

No package was replaced by another.
